Ready logic could not run a second analysis
===========================================

After the ready logic joined the top level, the model bench gave no figure
(``signoff sim signoff/cgm_bias.toml model --corner tt --schematic``, commit
6238cad). Its calibration, response and wake decks each run several analyses
in one ngspice session, and from the second one on d_cosim stopped with
"This VVP simulation has already run and can not be reused".

Cause
-----
d_cosim loads the compiled RTL into Icarus once for each session, and Icarus
cannot rewind a finished simulation. Every deck that includes the bench
harness holds the ready logic, so any deck with more than one ``op``,
``tran``, ``ac``, ``noise`` or ``dc`` analysis fails.

Fix
---
A deck that runs several analyses and takes nothing from ready replaces the
logic with ready held at vss (``bench.without_ready_logic``). The model
bench's calibration, response and wake decks, the noise bench and the
whole-circuit deck of the resistor comparison do so. Every bench that times
ready runs one transient a deck.
