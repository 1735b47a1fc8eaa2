Ready rose before the outputs settled
=====================================

With the terminal count of the plan, 135 periods (6.75 us) from the reset's
release, ready rose before the last output settled in 13 of the 20 start-up
and wake runs. The worst was the start-up at ss_hot in the low range: ready
rose 4.01 us early, with 320 samples of ready high while an output was outside
1% of its final value (``signoff sim signoff/cgm_bias.toml startup enable
--schematic`` at every corner and in both ranges, on the tree of commit
3947545 with the ready logic and its benches added, before commit f68a0a9).

Cause
-----
The plan's 6.75 us was 1.3 × (10.95 − 5.76) us, the start-up row's settle
time less the detector's release. The settle time is counted from the end of
the 5 us ramp, and the release from time zero, so the difference was 5 us too
short. Counted from the same origin, the release-to-settle time at ss_hot in
the low range was 10.82 us after the ramp and 10.72 us after en.

Fix
---
The counts are now sized on measured release-to-settle times. On the pair's
schematic the worst was 10.82 us, which gave 282 periods (1.3 × 10.82 us).
The range step settles within about 4.1 us, and a count of that length after
it would have needed a range step bench 2.3 times as long, so a synchronised
range change restarts the count with ``RANGE_COUNT`` in its place, sized the
same way on the range step. A change that arrives before ready has risen
keeps the longer count, because the start-up may still be under way. On the
drawn pair, the sign-off netlist, the worst cases of the clean-clone CI run
of commit 700ab6b were 10.07 us and 4.09 us, so the counts are now 262 and
107 periods. Each bench prints its release-to-settle time, and the startup,
enable and range_step rows need ready to rise after the last output settles,
with no early sample.
