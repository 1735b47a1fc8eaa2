Mode changes
============

The generator expects a running clock and a static range pin. These runs show
what it does when either assumption is broken, and how it comes up from a slow
supply. ``make modes`` runs them at every corner of the locked configuration,
outside CI, with ``signoff run benches/modes/modes.toml``. The benches are
``benches/modes/clk_hold.py``, ``range_during_ramp.spice`` and
``slow_ramp.spice``. They run at a truncation tolerance of 30, as the start-up
benches do.

Each figure below names its run. The range-switch run comes from the first
``make modes``. That run also had the clock-hold bench fail at once (it built
its deck without the corner setup) and the slow ramp stop on a final window
that ended a rounding step past its record. Both benches were mended, the
clock-hold bench was changed to hold the clock after the low range has settled
and to measure recovery against the value before the hold, and the two benches
were run again with
``signoff sim benches/modes/modes.toml clk_hold_high clk_hold_low slow_ramp``.
Two earlier runs of the mended clock-hold bench were stopped part way. The
first held the clock from 15 to 35 us, before the low range at ff_hot had
settled. The second measured recovery against a final window 15 us after the
hold, where the low range at ss_cold was still recovering.

Held clock
----------

After a 5 us supply ramp the clock is held high, or held low, from 20 to 40 us
and then restored. With the clock held, neither array moves charge, so each
core loses its resistor and its current falls close to zero. Nothing rises
while the clock is held. When the clock returns, the generator climbs back as
it does after the supply ramp.

.. list-table:: Clock held high and held low for 20 us
   :header-rows: 1
   :widths: 16 10 20 20 17 17

   * - Corner
     - Range
     - Highest while held, high / low
     - Lowest while held, high / low
     - Recovery, held high
     - Recovery, held low
   * - tt
     - low
     - 100.0% / 100.0%
     - 0.25% / 0.25%
     - 13.4 us
     - 13.4 us
   * - tt
     - high
     - 100.0% / 100.0%
     - -0.03% / -0.03%
     - 11.4 us
     - 11.5 us
   * - ss_cold
     - low
     - 100.0% / 100.0%
     - 0.28% / 0.28%
     - 15.8 us
     - 15.9 us
   * - ss_cold
     - high
     - 100.0% / 100.0%
     - 0.05% / 0.05%
     - 12.2 us
     - 12.1 us
   * - ss_hot
     - low
     - 100.0% / 100.0%
     - 0.25% / 0.25%
     - 15.2 us
     - 15.2 us
   * - ss_hot
     - high
     - 100.0% / 100.0%
     - 0.03% / 0.03%
     - 12.1 us
     - 12.1 us
   * - ff_cold
     - low
     - 100.0% / 100.0%
     - 1.15% / 1.15%
     - 11.9 us
     - 12.0 us
   * - ff_cold
     - high
     - 100.0% / 100.0%
     - 0.13% / 0.13%
     - 8.4 us
     - 8.4 us
   * - ff_hot
     - low
     - 100.0% / 100.0%
     - 1.16% / 1.16%
     - 13.7 us
     - 13.7 us
   * - ff_hot
     - high
     - 100.0% / 100.0%
     - 0.28% / 0.28%
     - 10.7 us
     - 10.7 us

The highest and lowest are cycle averages of the worst output, in percent of
its value before the hold. Recovery is the time from the clock's return until
every output stays within 1% of its value before the hold. The low range at
ss_cold and ss_hot misses the 15 us that the recovery is held to. That case is
open, with its note under ``doc/failures`` (Slow recovery after a held clock)
and a row in ``signoff/pending``.

Range switched during the supply ramp
-------------------------------------

The range pin starts in the other range, follows the supply, and switches to
its final value halfway up a 5 us ramp. Settling is timed from the end of the
ramp, until every output stays within 1% of its final value.

.. list-table:: Range switched at 2.5 us of a 5 us ramp (first ``make modes``)
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Low range
     - High range
   * - tt
     - 8.5 us
     - 6.8 us
   * - ss_cold
     - 8.7 us
     - 7.4 us
   * - ss_hot
     - 9.7 us
     - 8.6 us
   * - ff_cold
     - 6.2 us
     - 4.8 us
   * - ff_hot
     - 10.4 us
     - 8.4 us

Every case settles well within the 15 us of the start-up row, and the low
range settles exactly as in the start-up bench, so the change of range during
the ramp leaves no trace.

Slow supply ramp
----------------

A 50 us ramp in the low range, at the two start-up extremes. Settling is timed
from the end of the ramp, until every output stays within 1% of its final
value. The generator settles 4.8 us after the ramp at ss_cold and 7.4 us after
it at ff_hot. The slow ramp is the easier case, since the start-up bench's
5 us ramp leaves 8.7 and 10.4 us there.
