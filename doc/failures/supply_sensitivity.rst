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

Attempt 2
---------
R1 came first. The core mirror went to W/L 24 (48/2), its cascodes got their
bodies on their own sources, and the cascode bias diode MBP went to 5.5/4, so
that vcp sits inside the window between the cascodes' and the mirror's
saturation limits. M2 then got an NMOS cascode MC2 (28/1) inside its own
pocket with its body on src. Its gate vcn comes from MBD, a 1.5/4 diode to vss
fed with I1/4 by MPN, a quarter-size copy of the mirror. The overdrive of MBD
tracks M1's, so M2's drain follows gate_n and no longer follows vdd.

With MC2 as an nfet_01v8, M2 kept only 0.02 to 0.03 V beyond saturation in the
low range and the low range still moved 1.4%. MC2 is therefore an
nfet_01v8_lvt. Its gate-source voltage sits about 0.15 V below MBD's, which
leaves M2 about 0.1 V beyond saturation in both ranges at every corner.

The operating point of one core with a resistor for Rs
(``python3 benches/blocks/core_op.py``) now moves 0.41 to 1.13% over the
supply range. The whole-circuit supply bench moved 0.46 to 1.64% before the
last centring of the mirror ratio (``signoff sim signoff/cgm_bias.toml supply
--corner ss_hot,ss_cold`` and ``--corner tt,ff_cold,ff_hot``, worst at ss_cold
in the high range). The switched capacitor adds about 0.5 to 1% to the
operating-point figure, most at the cold corners. That difference was not
traced further. The channel charge of the switches, which grows with their
gate drive, is the likely source. The row is met at every corner in both
ranges.
