Slow recovery after a held clock
================================

After the clock is held for 20 us and restored, the output current must be
back within 1% of its value before the hold in at most 15 us. With the first
clock generator, which had no fallback, the low range took 15.8 to 15.9 us at
ss_cold and 15.2 us at ss_hot
(``signoff sim benches/modes/modes.toml clk_hold_high clk_hold_low slow_ramp``).
Every other case recovered in 8.4 to 13.7 us.

Cause
-----
While the clock is held, neither array moves charge, so Rs is open in both
cores. src charges up until M2 carries no current, gate_p rises towards vdd,
and gate_n, with its tens of picofarads, discharges slowly through M1 alone.
A copy of the clock-hold bench that also saved the nodes of core A (held low,
ss_cold, low range, on the schematic netlists of the first clock generator)
shows gate_n falling from 0.705 V to 0.545 V over the 20 us hold, src rising
from 0.061 V to 0.121 V, and the output falling to 0.3% of its value. The
start-up detector's output had only reached 0.05 V at the end of the hold, so
the detector did not kick: gate_n was still above its trip point. When the
clock returned, the core had to recharge gate_n from that state on a current
of tens of nanoamperes. Below threshold, the loop's charging current grows
with the current itself, so the climb takes longest at its start: the output
stayed under 0.1 uA for 3 us after the clock returned, and the clock-hold
bench timed the return to within 1% at 15.9 us. The start-up after the supply ramp is faster
(8.7 us at ss_cold), because there the detector sees gate_n at zero and kicks
gate_p with its full strength.

Making the detector fire earlier was not tried, because its trip point lies below
M1's threshold so that it releases at ff_cold in the low range, where gate_n
sits only 0.09 V above that threshold.

Attempt 1: a fallback ring in the clock generator (adopted)
-----------------------------------------------------------
clk_nov now watches its clock. Two timers, a 0.6/20 pfet charging an 8/8
pfet gate, are reset by each level of clk; when either is not reset for 0.27
to 0.68 us, clock_lost rises and a five-stage ring of L = 6 devices drives
the phase generator in place of clk. The ring runs at 5.7 MHz at ss_hot to
14.5 MHz at ff_cold, under the 20 MHz clock at every corner, so Rs stays
finite and higher than in running: while the clock is held, the output falls
to between 4.6% (ss_hot, high range) and 66% (ff_cold, low range) of its value
and never rises above it. When clk
returns, clock_lost falls 3 to 7 ns after clk's first edge and the select
gates hand the phases back to clk; the phase generator's own feedback
keeps the phases apart through the change (largest overlap 1.0 mV).

Block figures at the locked corners come from ``benches/blocks/clk_loss_tb.spice``
(one ngspice run a corner, with the section, vsup and .temp set to the
corner). The whole generator then recovers in 5.7 us (held high, ss_hot, low
range) and 5.8 us (held low, ss_cold, low range), from
``signoff sim benches/modes/modes.toml clk_hold_low --corner ss_cold --at range_high=0``
and the same with ``clk_hold_high --corner ss_hot``, at the truncation
tolerance of 30 that the clock-hold bench then used.

A first ``make modes`` after the change gave a figure in 19 of its 20
clock-hold runs. The run held low at ss_cold in the high range stopped 4.9 us
into the hold with ``out of range`` errors in the charge source of a CB
varactor (``xres_a.xcbv1``) and a time step too small. A copy of that deck
that saved the core's nodes up to 26 us ran through the same instant with
every node in its normal range (src 0.04 to 0.15 V, gate_n 0.66 to 0.80 V),
and the full deck ran to its end at ngspice's default tolerances (277 s of
CPU, recovery 4.19 us) and at trtol 30 with a 10 ns step limit (143 s,
4.13 us). The stop is the solver's, not the circuit's, and the clock-hold
bench now runs at the default tolerances. Every corner and both ranges are in
the Mode changes document, from the ``make modes`` run after that.

The price is 1.9 uA more supply current in clk_nov at tt (10.3 uA against
8.4 uA, from ``benches/blocks/clk_nov_tb.spice``), two gate delays more in the
clock path, and 40 more devices (78 against 38), all in the clock generator, which is not
part of the drawn pair. The normal phases are unchanged: gaps of 1.21 ns and
phase widths of 23.7 to 23.8 ns at tt, as before.

Status
------
Mended, see the Mode changes document for the figures at every corner.
