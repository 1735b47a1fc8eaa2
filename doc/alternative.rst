Resistor alternative
====================

A client block can also bias itself with its own beta multiplier, a constant-gm
core whose resistor is a res_high_po poly resistor. This document compares that
approach with the generator over the five locked corners. The alternative is
the generator's own core pair with each sc_res replaced by ``rs_poly``
(``spice/rs_poly.spice``), so the cores, start-up circuits, bias_dist and the
replica loads are the same, and only the resistor differs.

rs_poly
-------

rs_poly stands in for sc_res between src and vss. It is sized for
Rs = 1/(fck·Cs) at tt and 27 C, 10 kOhm in the low range and 5 kOhm in the high
range.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - vss
     - ground, and the body of both resistors
   * - node
     - the core's src
   * - range_high
     - 1 switches in the second leg for 5 kOhm

.. list-table:: Devices
   :header-rows: 1
   :widths: 18 34 48

   * - Device
     - Size
     - Function
   * - xr_low
     - res_high_po_1p41, l = 42.215 um
     - low range leg, 10.00 kOhm at tt
   * - xr_high
     - res_high_po_1p41, l = 42.02 um
     - high range leg, shortened by the switch's 45 Ohm at tt
   * - xm_switch
     - nfet_01v8, W = 20 um, L = 0.15 um
     - switch of the high range leg, gate at range_high

The 1.41 um width keeps the contact heads near 2% of each leg. In ngspice the
kit's res_high_po carries its temperature coefficient (+0.05%/K at 27 C, so a
segment of 9.95 kOhm at 27 C reads 9.67 kOhm at -40 C and 10.55 kOhm at 125 C) and makes thermal noise
(12.84 nV/√Hz for a 9.95 kOhm segment against 12.87 from 4kTR). Both were checked
with single-device decks at tt. The res corners of the kit move the sheet
resistance from 325 to 370 Ohm/sq (high) and 277 Ohm/sq (low).

Running it
----------

The bench is ``benches/alternative/alternative.py`` and its configuration
``benches/alternative/alternative.toml``, which stays outside ``signoff/`` so
that CI does not run it. After ``make netlists``, type::

    signoff run benches/alternative/alternative.toml -j 2 --out build/signoff/alternative

The bench copies ``build/xschem/cgm_corepair.spice`` into its run folder with
xres_a and xres_b made rs_poly instances, and runs the whole top level through
the shared harness with the clock held low. The operating point is found first
with the varactors open, as in the steady bench, and its node voltages start
the real deck's operating point as ``.nodeset`` lines. An AC run at 1 kHz with
1 V of differential drive on the replica gates then gives gm as the difference
of replica 1's drain currents. A second AC run measures a load of four
cap_mim_m3_1 of 24.85 x 24.85 um, the devices of one 5 pF half of Cs in
sc_res. The figures are stretch rows, except the voltage across the range
switch, which must stay under 1% of its leg's. The ten runs take about 20 s of
CPU.

.. list-table:: Figures
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - ``gm_us``
     - replica gm
   * - ``gm_error_pct``
     - gm against 100 uS (low range) or 200 uS (high range)
   * - ``mim_pf``
     - the MIM load at the corner
   * - ``gm_per_c_per_us``
     - gm over the MIM load, the pole of a gm-C stage in rad/us
   * - ``rs_kohm``
     - rs_poly at core A's src voltage
   * - ``switch_pct``
     - voltage across the switch in percent of its leg's, high range only

Results
-------

The figures below come from one run of the command above on 2026-12-24, on the
uncommitted working tree of commit 25f5b0a, which ended SIGNOFF PASS with all
ten runs measured. The switch took between 0.33% (ff_cold) and 0.58% (ff_hot)
of its leg's voltage.

.. list-table:: Alternative at the locked corners
   :header-rows: 1
   :widths: 14 10 16 16 14 14 16

   * - Corner
     - Range
     - Rs
     - gm
     - gm error
     - MIM load
     - gm/C
   * - tt
     - low
     - 10.000 kOhm
     - 99.26 uS
     - -0.74%
     - 5.000 pF
     - 19.85 /us
   * - ss_cold
     - low
     - 10.979 kOhm
     - 89.82 uS
     - -10.18%
     - 5.617 pF
     - 15.99 /us
   * - ss_hot
     - low
     - 11.973 kOhm
     - 85.35 uS
     - -14.65%
     - 5.617 pF
     - 15.19 /us
   * - ff_cold
     - low
     - 8.356 kOhm
     - 116.49 uS
     - +16.50%
     - 4.416 pF
     - 26.38 /us
   * - ff_hot
     - low
     - 9.111 kOhm
     - 109.79 uS
     - +9.79%
     - 4.416 pF
     - 24.86 /us
   * - tt
     - high
     - 5.000 kOhm
     - 201.46 uS
     - +0.73%
     - 5.000 pF
     - 40.29 /us
   * - ss_cold
     - high
     - 5.488 kOhm
     - 191.87 uS
     - -4.06%
     - 5.617 pF
     - 34.16 /us
   * - ss_hot
     - high
     - 5.989 kOhm
     - 166.12 uS
     - -16.94%
     - 5.617 pF
     - 29.57 /us
   * - ff_cold
     - high
     - 4.175 kOhm
     - 245.96 uS
     - +22.98%
     - 4.416 pF
     - 55.70 /us
   * - ff_hot
     - high
     - 4.559 kOhm
     - 208.75 uS
     - +4.37%
     - 4.416 pF
     - 47.27 /us

gm follows 1/Rs, with gm·Rs between 0.95 (ff_hot, high range) and 1.05
(ss_cold, high range). At the slow corners the resistor and the MIM are both high, and at
the fast corners both low, so their errors add in gm/C.

Side by side
------------

The generator's figures come from the steady bench of the clean-clone CI run of
commit e4787d7 on 2026-12-24 (``gm1_us`` and ``cs_pf`` in
``/work/runs/ci_e4787d7_cgm_bias_spec/steady/CORNER_range_high_R/command.log``).
The generator's gm/C for a MIM load is gm/Cs up to a constant, because its load
and its Cs are the same kind of capacitor, so gm/Cs stands for it. Only the
spreads are compared, because the two designs' gm/C have different constants.
Each spread is the largest value over the smallest across the five corners, and
the range is that of the smallest and largest values about the value at tt.

.. list-table:: Spread over the five locked corners
   :header-rows: 1
   :widths: 14 12 8 12 18 18 9 18

   * - Design
     - Figure
     - Range
     - tt
     - Smallest
     - Largest
     - Spread
     - About tt
   * - alternative
     - gm
     - low
     - 99.26 uS
     - 85.35 uS (ss_hot)
     - 116.49 uS (ff_cold)
     - 1.365
     - -14.0 to +17.4%
   * - alternative
     - gm
     - high
     - 201.46 uS
     - 166.12 uS (ss_hot)
     - 245.96 uS (ff_cold)
     - 1.481
     - -17.5 to +22.1%
   * - alternative
     - gm/C
     - low
     - 19.85 /us
     - 15.19 /us (ss_hot)
     - 26.38 /us (ff_cold)
     - 1.736
     - -23.5 to +32.9%
   * - alternative
     - gm/C
     - high
     - 40.29 /us
     - 29.57 /us (ss_hot)
     - 55.70 /us (ff_cold)
     - 1.883
     - -26.6 to +38.2%
   * - generator
     - gm
     - low
     - 105.05 uS
     - 94.39 uS (ff_cold)
     - 114.68 uS (ss_hot)
     - 1.215
     - -10.1 to +9.2%
   * - generator
     - gm
     - high
     - 213.00 uS
     - 185.92 uS (ff_hot)
     - 241.27 uS (ss_cold)
     - 1.298
     - -12.7 to +13.3%
   * - generator
     - gm/Cs
     - low
     - 19.75 /us
     - 19.28 /us (ss_cold)
     - 20.62 /us (ff_hot)
     - 1.069
     - -2.4 to +4.4%
   * - generator
     - gm/Cs
     - high
     - 20.17 /us
     - 18.76 /us (ss_hot)
     - 21.46 /us (ff_cold)
     - 1.144
     - -7.0 to +6.4%

The generator's gm moves with the MIM capacitance, by design, so its gm alone
spreads by 1.2 to 1.3. The pole of a client's gm-C stage holds within 1.07 to
1.14, where the alternative's spreads by 1.74 to 1.88.

Note that the two columns were not made the same way. The generator's figures
come from the drawn and extracted core pair in an 8 us transient with the clock
running, and its Cs includes the array's wiring and switch capacitance. The
alternative is the schematic pair in an operating point and AC run. In the CI
run, Cs over the bare MIM of this run moves by 1.3 to 1.4% across the corners,
so against a bare 5 pF MIM load the generator's gm/C spreads by 1.085 (low
range) and 1.158 (high range) in place of 1.069 and 1.144. Mismatch was not run
for either design.
