Output noise
============

The figures in this document are an estimate of the current noise at each
sink output, not a simulation of the clocked circuit. ngspice has no periodic
noise analysis, and its devices make no noise in a transient run, so the noise
of the generator is taken from a ``.noise`` run of the whole top level in
which each core's switched array is stood in for by its equivalent resistance
Rs = 1/(fck·Cs). The noise that the sampling itself adds is estimated by hand
under Switched-capacitor noise below.

Running it
----------

To run the estimate at the five locked corners in both ranges, type:

    make noise

The target runs ``signoff run benches/noise/noise.toml -j 2 --out
build/signoff/noise``. Its configuration stays outside ``signoff/``, so CI
does not run it. The bench ``benches/noise/noise.py`` does the following at
each corner and range:

1. It measures Cs of core A's array at the corner (``bench.array_capacitance``).
2. It finds the operating point with the varactors open and each core's src
   loaded by Rs (``bench.operating_point``).
3. It runs ``.noise`` on the real deck, varactors included, with Rs on each src
   and the operating point given as ``.nodeset`` lines. iout1's replica is fed
   through a zero-volt source, whose current a 1 ohm transresistance turns into
   the noise output. The sweep runs from 1 kHz to 10 MHz at 50 points a decade.

The input of ``.noise`` is the supply source ``vsupply``, because ngspice needs
one, and only the output noise is used. The run uses the sparse solver, since
KLU breaks ``.noise``, and the bench fails if the log names another solver. It
also fails if the operating point of the noise run moves more than 1 mV from
that of the open-varactor copy at src_a, src_b, gate_n_a or bias_dist's gate,
if its own integral of the spectrum differs from ngspice's ``onoise_total`` by
more than 2%, or if the res_high_po resistors, the nfet devices, the pfet
devices or Rs make no noise. The one binding row of the configuration,
``noise_filter_resistors``, asks for at least 1% of the band power from the
res_high_po resistors, so a poly resistor model without noise would show.

Every value in ``build/signoff/noise/spec/noise/*/command.log`` is printed as
``name = number``, and the largest devices over the band and at 1 kHz, 10 kHz,
100 kHz and 1 MHz are listed below the figures.

Results
-------

All the figures below come from one run of
``signoff run benches/noise/noise.toml -j 2 --out build/signoff/noise`` on
2026-12-24, on the uncommitted working tree of commit 25f5b0a. It ended
SIGNOFF PASS with all 10 runs measured. The core pair and every other block
were simulated from their schematics. The extracted pair was not run.

The DC current is that of the Rs operating point. At tt it agrees with the
running circuit. A run of ``signoff sim signoff/cgm_bias.toml steady --corner
tt --schematic -j 2`` into a scratch folder, on the same day and tree, gave 49.37 uA in the high range and
13.65 uA in the low range, against 49.04 and 13.61 uA here.

.. list-table:: Output current noise of iout1, 1 kHz to 10 MHz
   :header-rows: 1
   :widths: 11 8 9 10 12 12 12 11 11

   * - Corner
     - Range
     - Cs (pF)
     - iout1 (uA)
     - 1 kHz (pA/√Hz)
     - 100 kHz (pA/√Hz)
     - 1 MHz (pA/√Hz)
     - rms (nA)
     - rms (ppm)
   * - tt
     - low
     - 5.013
     - 13.61
     - 35.5
     - 12.4
     - 3.85
     - 11.5
     - 843
   * - tt
     - high
     - 10.03
     - 49.04
     - 110.8
     - 36.4
     - 10.3
     - 29.4
     - 600
   * - ss_cold
     - low
     - 5.632
     - 12.40
     - 37.1
     - 12.2
     - 3.57
     - 10.8
     - 871
   * - ss_cold
     - high
     - 11.26
     - 44.67
     - 112.6
     - 35.6
     - 9.56
     - 27.8
     - 623
   * - ss_hot
     - low
     - 5.633
     - 21.90
     - 47.9
     - 17.8
     - 5.21
     - 15.8
     - 720
   * - ss_hot
     - high
     - 11.27
     - 91.92
     - 172.4
     - 57.8
     - 13.1
     - 43.0
     - 467
   * - ff_cold
     - low
     - 4.428
     - 9.02
     - 27.4
     - 8.87
     - 2.90
     - 8.57
     - 950
   * - ff_cold
     - high
     - 8.855
     - 30.02
     - 77.8
     - 24.3
     - 7.46
     - 20.6
     - 688
   * - ff_hot
     - low
     - 4.430
     - 16.03
     - 35.3
     - 13.1
     - 4.23
     - 12.5
     - 783
   * - ff_hot
     - high
     - 8.860
     - 55.19
     - 110.2
     - 37.4
     - 10.9
     - 31.1
     - 564

The rms current is at most 950 ppm of the DC current (ff_cold, low range) and
at most 43 nA (ss_hot, high range).

Where the noise comes from
--------------------------

At every corner the same devices lead. At 1 kHz the flicker noise of the two
cores' M1 devices leads, each giving 16 to 22% of the power density. From
10 kHz to 1 MHz the thermal noise of bias_dist's filter resistor RG
(res_high_po, W = 0.35 um, L = 67 um) leads, with 27 to 40% of the density at
10 kHz and 52 to 72% at 100 kHz. At 1 MHz RG is followed by the channel noise
of iout1's sink devices MS1_1 to MS1_4 (one device MS1 of mult 4 since the en input), or in two runs (ss_cold and ff_cold,
high range) by the flicker noise of bias_dist's cascode bias device MBC.

Over the band, the groups give these shares of the output noise power:

.. list-table:: Shares of the band's output noise power, over the ten runs
   :header-rows: 1
   :widths: 50 25

   * - Group
     - Share
   * - nfet_01v8 and nfet_01v8_lvt devices of the generator
     - 46.7 to 69.8%
   * - res_high_po resistors of bias_dist (RG and RCAS)
     - 25.5 to 48.7%
   * - pfet devices of the generator
     - 3.0 to 4.4%
   * - the two Rs resistors
     - 0.59 to 0.86%
   * - replicas, sense copies and supply of the harness
     - at most 0.07%

The noise of the cores, of RG and of bias_dist's input devices is common to
the four outputs. Only that of each output's own sink and cascode devices is not (at tt in
the high range, MS1_1 to MS1_4 give 35% of iout1's band power). If your client
adds the noise of two outputs, treat most of it as correlated.

Switched-capacitor noise
------------------------

The resistor Rs gives a white current noise of 4kT/Rs at each src. The switched
array makes a noise of its own. In every clock period the charge that Cs takes
from src carries two independent errors of variance kT·Cs, one left by the
discharge switch and one sampled when the connect switch opens. At fck this is
a white current noise of 2·(2kT·Cs)·fck = 4kT·fck·Cs = 4kT/Rs up to fck/2,
which is the resistor's density. The replacement therefore holds the array's
own noise in the band, to first order.

.. list-table:: Hand estimate of each array's noise at src, 27 C, Cs of the tt runs
   :header-rows: 1
   :widths: 25 25 25 25

   * - Range
     - Cs
     - √(4kT·fck·Cs)
     - √(kT/Cs) on Cs
   * - low
     - 5.013 pF
     - 1.29 pA/√Hz
     - 28.8 uV
   * - high
     - 10.03 pF
     - 1.82 pA/√Hz
     - 20.3 uV

What the estimate leaves out is the folding. The sampling folds the noise at
src from above fck/2 into the band, and an array that does not settle fully
samples part of its switches' noise. Neither is in the ``.noise`` run. The two
Rs give at most 0.86% of the band power, so even if the array made twice the
noise of its resistor, the rms figure would rise by less than 0.5%.

Limits of the estimate
----------------------

Note the following when you use these figures:

- The clock stands still in the ``.noise`` run. With the clock input low, ph1
  is low and ph2 high at every corner, so core A's array sits on its discharge
  switches and core B's array is connected to src_b, adding Cs to that core's
  CB.
- Rs stands for the array only well below fck/2, and the band ends at fck/2
  (10 MHz). The densities near 1 MHz and the upper part of the rms figure are
  the least certain.
- The clock ripple at 20 MHz and its harmonics is deterministic and is not
  noise. Its size is given by the steady bench (``doc/benches.rst``).
- The figures are on the schematic pair, not on the extracted pair of the
  sign-off.
