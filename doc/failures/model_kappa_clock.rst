Model gm not proportional to the clock
======================================

The first plan of the model held gm = κ·fck·Cs with one κ a range, taken at
20 MHz. A trial of the whole circuit at 16 MHz on transistors (tt and ff_cold,
high range, 4 us from the operating point, 2026-12-24) gave gm 4.4% and 10.4%
above fck·Cs, against +0.85% and +7.3% at 20 MHz. κ had moved by 3.5% and 3.0%
for a 20% change of the clock, so a model with one κ would have missed the 3%
of model_agreement at 16 MHz.

Cause. A K = 4 constant-gm core holds gm·Rs = 1 only in strong inversion, and
gm·Rs tends to ln 4 in weak inversion. A slower clock raises Rs and lowers the
current as 1/Rs², so the core moves towards moderate inversion and κ rises.
Operating points of the generator with each array replaced by its resistance
showed the same trend (κ 1.23 at 5 MHz, 1.00 at 20 MHz and 0.94 at 40 MHz at
tt, high range), within 1.5% of the running circuit at 16 and 20 MHz.

Fix. The model takes κ as a power of fck/f0 with one exponent below and one
above 20 MHz, calibrated from operating points at 10, 20 and 40 MHz. The
model bench then agrees with the transistors at 16 MHz within 1.64% at every
corner.

A first calibration deck also swept the supply upwards from 0 V at 20 mV steps
to find the supply at which the loop holds its current. Each step below about
0.3 V, where every device is off, needed seconds of gmin stepping, and the
deck took 58 s of its bench's 114 s at tt. The sweep now runs downwards from
the corner's supply in 50 mV steps, so each step starts from its neighbour's
solution. Under signoff's own ngspice settings each step still fell back to
gmin stepping, at the clock generator's fallback ring, until the deck held
both phases low in place of clk_nov (Benches document, Cheaper benches).
