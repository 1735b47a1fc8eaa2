Transients too slow with many varactor units
============================================

With CG drawn as 16 cap_var_lvt units of 500 um2 per core, 20 us of the core
pair (both cores with their resistors and start-up, ideal clocks) took 50 s of
CPU, and the steady bench at tt took over 7 minutes.

Cause
-----
Each varactor is a behavioural charge source that ngspice evaluates at every
iteration, so the unit count, not the capacitance, set the run time. A
maximum step of 0.2 ns in the transient command made it worse.

Fix
---
CG is two units of 4000 um2 per core (the same area), which brought the core
pair to 15 s for 20 us. The benches let the step follow the truncation error
(print step 2 ns), with the clock edges as breakpoints of the bench source.
