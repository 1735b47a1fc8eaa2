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

Second case in the extraction
-----------------------------
The drawn varactors are fingers (CG as ten fingers of 80 um, CB as five of
120 um in each core), and Magic's extraction gives one device a finger. The
steady bench on the first extraction spent 381 s of CPU at tt in the high
range, against about 100 s on the schematic. Joining the fingers of each
varactor into one device of their summed width brought the same run to 161 s.
The schematics now hold CG and CB as one varactor each (800 x 10 and
600 x 20 um), and ``scripts/drawn_netlist.py`` joins the fingers of the
extraction in the same way, so both netlists evaluate four varactors in the
pair. The kit's model is linear in width but for a constant of about 7 fF a
device, against 32 pF and more.
