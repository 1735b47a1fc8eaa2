Replica gm read twice too high
==============================

The first steady run at tt (``signoff sim signoff/cgm_bias.toml steady --corner
tt`` in the high range) printed a replica gm of 380 uS against a target of
201.6 uS.

Cause
-----
The replica input swings from +vid to -vid, so the difference of the drain
currents steps by 2 gm vid. The measurement divided that step by vid alone.

Fix
---
``square_gm`` divides by 2 vid, and its test checks a pair of known gm to
0.1%, which catches a factor of 2 either way. The same run then read 190 uS.
