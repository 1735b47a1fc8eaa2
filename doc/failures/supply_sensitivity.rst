Output current follows the supply
=================================

The supply row misses its 2% at seven of the ten corner and range cases. The
output current moves 1.7 to 4.1% from 1.62 to 1.98 V, worst at ss_hot in the
high range (``signoff run signoff/cgm_bias.toml``, supply bench).

Cause
-----
M2's drain is gate_p, which sits one mirror source-gate voltage below vdd. Its
drain-source voltage therefore moves 0.36 V over the supply range while M1's
stays at its own gate-source voltage. The loop turns the resulting change of
the M2 current into a change of the mirror ratio, with a sensitivity of about
1.5 on gm and 3 on current. An operating point of ``cgm_core`` and
``cgm_startup`` with a 10088 ohm resistor for Rs moves 2.3% at tt in the low
range, and a supply step on the whole circuit with the same resistor moves
about as much as with the switched capacitor, so the switched capacitor is not
the source. At ss_hot, 1.62 V, M2 keeps only 0.43 V of drain-source voltage,
which is why that case is the worst.

Attempt 1
---------
An nfet_01v8_lvt cascode of 40/1 between gate_p and M2, with its gate on
gate_n, was tried in the same operating-point test (resistor for Rs). The
change fell to 0.65 to 1.8% over tt, ss_cold, ss_hot and ff_cold. It also left
M2 only 0.10 to 0.12 V of drain-source voltage, in triode at ss_hot, where the
current fell by a quarter. It was not put in the schematic.

Next step
---------
The cascode gate needs about 0.2 V more than gate_n at every corner, within
the 0.56 V that the M2 branch has between src and gate_p at ss_hot. A bias
branch that stacks a small diode on a copy of M1 is the candidate.
