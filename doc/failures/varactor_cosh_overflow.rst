Varactor model overflows in the operating point
===============================================

The first steady run stopped with ``Error: 3877.86 out of range for cosh`` in
``xcg2.bcg``, the charge source of a cap_var_lvt unit in CG.

Cause
-----
The kit models cap_var_lvt with a behavioural charge that contains
``log(cosh(v/0.125))``. While ngspice searched for the operating point at
t = 0 (supply at zero, switched capacitor with no DC path), its Newton
iterations tried node voltages of several hundred volts and the cosh
overflowed. gmin stepping recovered, but the error line voids the run.

Fix
---
Every bench starts from zero with the supply ramping and runs its transient
with ``uic``, which is the real power-up and needs no operating point. The
benches fail on any ngspice error line, so the case cannot pass unseen.
