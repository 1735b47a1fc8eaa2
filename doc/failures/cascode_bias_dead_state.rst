Core stays off with the kick asserted
=====================================

In the first transient of the core pair at tt the start-up detector held its
kick on for 20 us, yet the output stayed at 80 nA and gate_n at 0.22 V.

Cause
-----
The cascode bias vcp is made by MBN, whose gate is gate_n, pulling on the
diode MBP. With the core off, MBN carries nothing and vcp floats up to about
vdd minus one threshold. The PMOS cascodes then have no gate drive, so pulling
gate_p low turns on the mirror devices but no current reaches M1. The cascode
bias has a zero-current state of its own that the kick on gate_p cannot leave.

Fix
---
MVK, a small pfet_01v8 (0.42/1) from vcp to vss with its gate on gate_p, was
added to ``cgm_core``. While the kick holds gate_p low it pulls vcp down, and
the cascodes conduct. In operation vcp sits below gate_p (by 0.15 V at
ff_cold and 0.4 V at ss_hot in the resistor-loaded prototype), so MVK is off.
After the fix the pair started and settled at 44 uA of summed output at tt.

Second case at ss_cold
----------------------
The first MVK was a pfet_01v8 with its body at vdd. At ss_cold (1.62 V,
-40 C) its threshold, raised by the body effect, kept it off, and the core
hung at 0.6 uA with gate_p held at src by the kick. MVK is now a
pfet_01v8_lvt of 1/0.5 in its own n-well tied to vcp. After the change the
steady bench at ss_cold in the low range read -1.9% of gm error and the
start-up bench settled 8.9 us after the ramp (``signoff sim`` of each bench
at ss_cold).
