Magic's full rules flag every lvt varactor
==========================================

The first passive field used cap_var_lvt for CG, as the schematic did. Its
DRC in Magic's full rules reported 42 licon.16 errors (all taps must be
contacted) on the CG fingers of both cores, while the KLayout deck was clean.

Cause
-----
Magic's sky130A technology composes the lvt varactor from poly and nsd, while
the hvt varactor is decomposed into its own layers. Its licon.16 check then
never counts the lvt device's n-tap as contacted. A bare cap_var_lvt from the
kit's own generator shows the same errors, so no drawing of the device can
pass.

Fix
---
CG is a cap_var_hvt, like CB's varactor. At gate_n's operating voltages
(0.6 to 1.0 V) its capacitance lies within 3% of the lvt device's at tt, ss
and ff, -40 and 125 C, from an AC run of a 400 x 10 um device of each kind.
The passive field passes both decks and LVS with it.
