Ready after a slow supply ramp
==============================

In a run of the whole generator on transistors (the core pair's schematic,
clk_nov, bias_dist and the top level, with the ready logic's RTL behind its
input cells), at ff_hot in the low range with en tied high and the supply
ramped from 0 over 50 us, both start-up detectors released while the supply
was still low. The cores then fell back to a low current as the supply rose,
a detector fell again and restarted the count, and ready rose before the ramp
ended, with every output far below its final value. It stayed high while the
outputs were outside 1% of their value.

The project's slow-ramp bench (Mode changes document, Slow supply ramp) saves
the outputs and does not read ready. The ready rows run from the 5 us ramp,
from en and from range steps.

Cause
-----
``SETTLE_COUNT`` is 1.3 times the worst time from the reset's release to the
1% settle after the 5 us ramp and after en (Ready flag document). With a
slower supply the detectors release at a lower supply at ff_hot, and the
cores then take longer than the count to reach their current while the supply
is still rising.

Fix
---
None in the circuit: no requirement sets ready or the rate of the supply
ramp. The datasheet (Pins, Ready), the README (Pins, Ready) and the Ready flag
document limit ready's meaning at power-up to a 5 us supply ramp, and the
datasheet says not to use ready as a power-good signal with a slower supply.
