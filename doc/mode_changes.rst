Mode changes
============

The generator expects a running clock and a static range pin. These runs show
what it does when either assumption is broken, how it comes up when en moves
during the supply ramp, and how it comes up from a slow supply. ``make modes`` runs them at every corner of the locked configuration,
outside CI, with ``signoff run benches/modes/modes.toml``. The benches are
``benches/modes/clk_hold.py``, ``clock_stop.py``, ``range_during_ramp.spice``,
``en_during_ramp.py`` and ``slow_ramp.spice``, on the schematic netlists. The
three ramp benches run at a truncation tolerance of 30, as the start-up
benches do; the clock-hold bench runs at ngspice's default tolerances.

Every figure below, except those of the clock stopped with ready high (which
name their own run), comes from one run of 2026-12-24, ``make modes`` (that is
``signoff run benches/modes/modes.toml -j 3``) on commit b73a754, the first
with the en input and its clock gate. It ended SIGNOFF PASS with all 42 runs
measured. The clock-hold, range and slow-ramp figures equal those of the run
before the en input, which had the same benches, within 0.1 us and 0.1 points.
The runs of the first clock generator, without the fallback, and the first run
after the change, in which one clock-hold run stopped on a solver error, are
described in the failure note Slow recovery after a held clock.

Held clock
----------

After a 5 us supply ramp the clock is held high, or held low, from 20 to 40 us
and then restored. clk_nov sees the stopped clock within 0.27 to 0.68 us and
drives the phases from its own ring at 5.7 MHz (ss_hot) to 14.5 MHz
(ff_cold), below the 20 MHz clock at every corner (``benches/blocks/clk_loss_tb.spice``
at the five corners). Rs then rises by the ratio of the two frequencies, so
each core's current falls, to between 4.6% (ss_hot, high range, held low) and
66% (ff_cold, low range) of its value, and nothing rises above its value
before the hold. When the clock returns, the phases follow it within 7 ns of its first edge
and the cores climb back from that current.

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
     - 36.2% / 35.5%
     - 5.3 us
     - 5.2 us
   * - tt
     - high
     - 100.0% / 100.0%
     - 23.0% / 20.7%
     - 3.7 us
     - 3.8 us
   * - ss_cold
     - low
     - 100.0% / 100.0%
     - 22.3% / 21.2%
     - 5.7 us
     - 5.8 us
   * - ss_cold
     - high
     - 100.0% / 100.0%
     - 11.3% / 9.7%
     - 4.1 us
     - 4.2 us
   * - ss_hot
     - low
     - 100.0% / 100.0%
     - 18.9% / 18.1%
     - 5.7 us
     - 5.7 us
   * - ss_hot
     - high
     - 100.0% / 100.0%
     - 6.0% / 4.6%
     - 4.7 us
     - 4.7 us
   * - ff_cold
     - low
     - 100.0% / 100.0%
     - 65.8% / 64.0%
     - 4.2 us
     - 4.1 us
   * - ff_cold
     - high
     - 100.0% / 100.0%
     - 52.2% / 48.9%
     - 2.8 us
     - 2.8 us
   * - ff_hot
     - low
     - 100.0% / 100.0%
     - 45.0% / 44.6%
     - 4.5 us
     - 4.5 us
   * - ff_hot
     - high
     - 100.0% / 100.0%
     - 30.8% / 28.5%
     - 3.3 us
     - 3.3 us

The highest and lowest are cycle averages of the worst output, in percent of
its value before the hold. Recovery is the time from the clock's return until
every output stays within 1% of its value before the hold. Every case is back
within 5.8 us (ss_cold, low range, held low) against the 15 us that the
recovery is held to. The first clock generator, whose output fell to under
1.2% while held, took up to 15.9 us there.

Clock stopped with ready high
-----------------------------

The generator starts in operation from its operating point, with ready high,
and the clock is held low from 2 to 6 us. This run is made at one corner,
ss_hot in the low range, where the clock-loss timers are slowest and the
outputs recover last, by ``benches/modes/clock_stop.py`` with the ready logic
in d_cosim (Benches document, Ready in the transistor benches), on the
schematic netlists.

.. list-table:: Clock held low for 4 us with ready high, ss_hot, low range
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - clock-loss flag (clock_good falling) after the last clock edge
     - 0.58 us
     -
   * - ready falling after the flag
     - 4.9 ns
     - 1 us
   * - outputs back within 1% of their value before the stop, after the clock returns
     - 6.31 us
     -
   * - ready rising after the clock returns
     - 14.20 us
     -
   * - ready's rise after the outputs are back
     - 7.89 us
     - at least 0
   * - samples with ready high and an output outside 1%
     - 0
     - 0

ready falls within a few gate delays of the flag, because the flag resets the
ready logic asynchronously with no clock running. When the clock returns the
flag clears, the reset is released through the synchroniser and the full
start-up count runs again (282 periods in this run), so ready comes back well after the
outputs. The run logged one rejected analog step after the logic had run
0.16 ns ahead, which the bench allows up to one 5 ns step. These figures come
from ``signoff sim benches/modes/modes.toml clock_stop --corner ss_hot --at
range_high=0`` on commit 256609c.

Range switched during the supply ramp
-------------------------------------

The range pin starts in the other range, follows the supply, and switches to
its final value halfway up a 5 us ramp. Settling is timed from the end of the
ramp, until every output stays within 1% of its final value.

.. list-table:: Range switched at 2.5 us of a 5 us ramp
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Low range
     - High range
   * - tt
     - 8.8 us
     - 7.1 us
   * - ss_cold
     - 9.7 us
     - 8.2 us
   * - ss_hot
     - 11.4 us
     - 10.0 us
   * - ff_cold
     - 6.9 us
     - 5.2 us
   * - ff_hot
     - 10.4 us
     - 8.5 us

Every case settles within the 15 us of the start-up row. The slowest is the
low range at ss_hot, 11.4 us, the corner at which the start-up bench also
settles slowest (10.91 us on the extracted pair, ss_hot, low range, from
``signoff sim signoff/cgm_bias.toml startup --corner ss_hot`` on commit
b73a754's circuit).

en pulsed low during the supply ramp
------------------------------------

en follows the supply, falls to zero 1.5 us into a 5 us ramp, and rises
again at 3 us, with the supply at 0.3 and 0.6 of its final value
(``benches/modes/en_during_ramp.py``). Settling is timed from the end of the
ramp, until every output stays within 1% of its final value.

.. list-table:: en low from 1.5 to 3 us of a 5 us ramp
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Low range
     - High range
   * - tt
     - 8.9 us
     - 7.1 us
   * - ss_cold
     - 9.7 us
     - 8.2 us
   * - ss_hot
     - 11.5 us
     - 10.0 us
   * - ff_cold
     - 6.9 us
     - 5.1 us
   * - ff_hot
     - 10.0 us
     - 8.2 us

Every case settles within 15 us of the ramp's end, to the final currents of
the range-switch runs above (21.846 uA at ss_hot in the low range and
30.356 uA at ff_cold in the high range in both). The times equal those of the
range switch within 0.1 us, since both runs start their cores from the
same zero-current state.

Slow supply ramp
----------------

A 50 us ramp in the low range, at the two start-up extremes. Settling is timed
from the end of the ramp, until every output stays within 1% of its final
value. The generator settles 6.0 us after the ramp at ss_cold and 7.2 us after
it at ff_hot. The slow ramp is the easier case: after the 5 us ramp of the
range-switch run above, the low range settles 9.7 us after the ramp at ss_cold
and 10.4 us after it at ff_hot. At ff_hot, ready rose before the ramp ended,
before the outputs had settled (failure note Ready after a slow supply ramp).
This bench saves the outputs and does not read ready.
