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

Every block ran at every crossing, and the whole generator met both of its
rows there. The figures come from one ``make crossings`` on the schematic
netlists of the tree that holds this document.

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
     - 1.1 mV (ff_hot_1v62)
   * - sc_res
     - equivalent resistance against 1/(fck·Cs), high range at 25 uA
     - +0.55% (ff_hot_1v62) to +1.32% (ss_cold_1v98)
   * - sc_res
     - same, low range at 6.25 uA
     - +0.14% (ff_hot_1v62) to +0.49% (ss_rclow)
   * - sc_res
     - connect switch time constant Ron·Cs
     - 0.72 ns (tt_cold) to 1.06 ns (tt_hot)
   * - bias_dist
     - output against input ratio error, 8 and 80 uA
     - -0.069% (ss_rclow) to +0.079% (ff_hot_1v62)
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
     - -2.29% / +2.51%
     - 0.007% / 0.031%
     - 12.7 / 45.1 uA
   * - ff_hot_1v62
     - +3.07% / -1.83%
     - 0.101% / 0.014%
     - 16.1 / 55.5 uA
   * - tt_cold
     - -1.54% / +4.21%
     - 0.005% / 0.024%
     - 10.7 / 36.9 uA
   * - tt_hot
     - -0.21% / -4.16%
     - 0.006% / 0.020%
     - 18.7 / 71.6 uA
   * - ss_rclow
     - -1.32% / +4.91%
     - 0.005% / 0.031%
     - 9.1 / 30.0 uA
   * - ff_rchigh
     - -0.50% / -5.24%
     - 0.004% / 0.016%
     - 22.6 / 92.0 uA

The limits of the configuration are those of the locked rows, ±10% on gm and
1% on ripple. The worst gm error is -5.24% at ff_rchigh in the high range.

ff_hot_1v62 in the low range is the slowest case. The detector releases while
gate_n is still far below its final value at hot corners, so the loop climbs
the rest of the way by itself, and at 1.62 V the current is still 0.3% below
its final value in the steady window (16.07 uA against the 16.12 uA that the
supply bench reads at ff_hot, 1.62 V, between 22 and 24 us). That is also why its
ripple figure is ten times the others. Both rows are met there. The steady and supply
benches have since started from the operating point, which removes this slow
climb from their windows.

The signoff run reported its lock item as failed, because the tree did not
yet hold the locked limits of the drawn pair, which have been copied in since.
Its two rows passed.
