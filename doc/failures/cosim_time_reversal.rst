Clock-stop bench failed on a message of the logic's simulator
=============================================================

The first run of the clock stop with ready high (``signoff sim
benches/modes/modes.toml clock_stop --corner ss_hot --at range_high=0``,
commit 49b4494) gave no figure. Its log held "Error: time reversal
(2.587039e-06->2.586877274e-06) in Icarus Shim VPI!", and the bench fails on
any line with "error".

Cause
-----
ngspice rejected a time step after the ready logic in d_cosim had already run
to its end. Icarus cannot go back, so its shim reports the reversal and waits
until the analog time catches up. The logic then sees the events of that step
up to one step early, here 0.16 ns, while the clock-loss flag fell and the
fallback ring started.

Fix
---
``bench.run`` reads the size of each reversal. Up to 5 ns, the largest time
step of the settling benches and a tenth of a clock period, the run goes on
and the bench prints how many reversals there were and their largest size;
beyond it the run fails. The same run on commit 256609c measured every figure
with one reversal of 0.162 ns (Mode changes document). A deck that signoff
runs itself (startup) still fails on the message, which none of its runs has
printed so far.
