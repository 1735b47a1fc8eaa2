Crossings
=========

The locked corners pair slow transistors with the low supply and fast ones
with the high supply. The crossings put each block against the other pairings:
slow transistors at 1.98 V and -40 C, fast ones at 1.62 V and 125 C, typical
transistors at both temperature ends, and the passives against the
transistors (slow with res and cap low, fast with res and cap high).

``make crossings`` runs them, outside CI. ``benches/crossings/blocks.py``
rewrites the corner lines of each block testbench under ``benches/blocks`` and
runs the copies, and ``signoff run benches/crossings/crossings.toml`` runs the
steady bench of the whole generator (the cores with their arrays) at the same
six corners in both ranges. clk_nov holds no resistor or capacitor, so it is
not run at the two passive crossings.

.. list-table:: Crossing corners
   :header-rows: 1
   :widths: 18 14 12 12 12 12

   * - Name
     - Process
     - Supply
     - Temperature
     - res
     - cap
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 125 C
     - low
     - low
   * - tt_cold
     - tt
     - 1.8 V
     - -40 C
     - typical
     - typical
   * - tt_hot
     - tt
     - 1.8 V
     - 125 C
     - typical
     - typical
   * - ss_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
     - low
   * - ff_rchigh
     - ff
     - 1.98 V
     - 125 C
     - high
     - high

Results
-------

The figures come from one ``make crossings`` of 2026-12-24 on commit d4f0397,
the first with the en input and its clock gate, on the schematic netlists (the
block decks through ``python3 benches/crossings/blocks.py build/crossings/blocks``,
the whole generator through ``signoff run benches/crossings/crossings.toml -j
3``). The whole generator met both of its rows at every crossing. The block
decks printed every figure, but two of the twenty runs, bias_dist at tt_cold
and at ss_rclow, are marked failed: in the operating point of each analysis
Newton's first steps overflow the varactor model's cosh in the bias_dist copy
that the deck sweeps, ngspice prints the error, and gmin stepping then finds
the operating point. The same deck on commit 009195b, before the en input,
prints the same errors at tt_cold, so the failure is the deck's and not the en
input's, and its figures agree with those of the other runs. The deck is not
mended yet and the failure stays listed in ``signoff/pending``. The record
made before the clock gate is in the history of this file.

.. list-table:: Block testbenches (``python3 benches/crossings/blocks.py build/crossings/blocks``)
   :header-rows: 1
   :widths: 14 50 36

   * - Block
     - Figure
     - Range over the crossings
   * - clk_nov
     - non-overlap gap between ph1 and ph2
     - 1.08 ns (ss_cold_1v98) to 1.30 ns (ff_hot_1v62)
   * - clk_nov
     - width of each phase
     - 23.7 to 24.0 ns
   * - clk_nov
     - largest overlap of the two phases
     - 0.9 mV (ff_hot_1v62)
   * - clk_nov
     - supply current with the clock running
     - 10.6 uA (tt_cold) to 12.2 uA (ss_cold_1v98, clock-loss deck)
   * - clk_nov (clock loss)
     - time from a stopped clock to the fallback ring
     - 0.33 us (ss_cold_1v98, held low) to 0.49 us (ff_hot_1v62, held high)
   * - clk_nov (clock loss)
     - fallback ring frequency
     - 7.4 MHz (ff_hot_1v62) to 11.4 MHz (ss_cold_1v98)
   * - clk_nov (clock loss)
     - time from the clock's return to the phases following it
     - 4.2 to 4.7 ns after clk's first edge (the deck's back_high_ns less
       the 25.2 ns from 8 us to that edge, and back_low_ns)
   * - clk_nov (clock loss)
     - largest overlap of the two phases, changes of clock included
     - 0.9 mV (ff_hot_1v62)
   * - sc_res
     - equivalent resistance against 1/(fck·Cs), high range at 25 uA
     - -0.42% (ff_hot_1v62) to +0.77% (ss_cold_1v98)
   * - sc_res
     - same, low range at 6.25 uA
     - -0.29% (ff_hot_1v62) to +0.26% (ss_rclow)
   * - sc_res
     - connect switch time constant Ron·Cs
     - 0.71 ns (tt_cold) to 1.06 ns (tt_hot)
   * - bias_dist
     - output against input ratio error, 8 and 80 uA
     - -0.069% (ss_rclow) to +0.078% (ff_hot_1v62)
   * - bias_dist
     - filter time constant
     - 0.52 us (ss_rclow) to 0.83 us (ff_rchigh)
   * - bias_dist
     - drain-source voltage of a sink unit
     - at least 0.10 V (tt_cold, low range)
   * - bias_dist
     - settling to 1% after an input step
     - at most 4.4 us (ff_rchigh)

.. list-table:: Whole generator (``signoff run benches/crossings/crossings.toml``)
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - gm error, low / high range
     - Ripple, low / high range
     - Output 1, low / high range
   * - ss_cold_1v98
     - -2.36% / +3.03%
     - 0.013% / 0.045%
     - 12.6 / 45.1 uA
   * - ff_hot_1v62
     - +3.60% / -0.91%
     - 0.008% / 0.029%
     - 16.1 / 55.9 uA
   * - tt_cold
     - -1.55% / +4.81%
     - 0.009% / 0.037%
     - 10.6 / 36.9 uA
   * - tt_hot
     - +0.12% / -3.30%
     - 0.009% / 0.037%
     - 18.7 / 72.3 uA
   * - ss_rclow
     - -1.41% / +5.35%
     - 0.007% / 0.041%
     - 9.0 / 29.9 uA
   * - ff_rchigh
     - +0.03% / -4.03%
     - 0.012% / 0.031%
     - 22.6 / 93.9 uA

The limits of the configuration are those of the locked rows, ±10% on gm and
1% on ripple. The worst gm error is +5.35% at ss_rclow in the high range, and
the largest ripple 0.045% at ss_cold_1v98 in the high range. The steady bench
starts from the operating point and reads from 2.5 us, and the largest gm
drift that it printed between its two windows was 0.032% (ss_cold_1v98, low
range), so every case had settled in its window.
