Slow recovery after a held clock
================================

After the clock is held for 20 us and restored, the output current must be
back within 1% of its value before the hold in at most 15 us. In the low range
it takes 15.8 to 15.9 us at ss_cold and 15.2 us at ss_hot
(``signoff sim benches/modes/modes.toml clk_hold_high clk_hold_low slow_ramp``).
Every other case recovers in 8.4 to 13.7 us.

Cause
-----
While the clock is held, neither array moves charge, so Rs is open in both
cores. src then charges up to where M2 carries no current, and the output
falls to between -0.03% and 1.2% of its value. When the clock returns, each
core climbs back as it does after the supply ramp, and the low range at the
slow corners is the slowest climb (the start-up bench settles 8.7 us after the
ramp at ss_cold and 9.7 us at ss_hot in the low range). Whether the start-up
detector fires during the hold was not read from these runs, because the
clock-hold bench saves the output currents only.

Status
------
Not mended yet. The case stays in ``signoff/pending`` with its figure. A mend
would either keep a DC path on src while the clock is missing or shorten the
climb at low current, and must leave the locked rows as they are.
