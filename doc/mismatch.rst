Start-up under mismatch
=======================

CI starts the generator under 20 fixed mismatch samples in each range at
ss_cold (1.62 V, -40 C) and reads the replica gm 10 us after the end of a 1 us
supply ramp, with the core pair simulated from its drawn and extracted
layout. ``make mc`` runs the same startup_mc bench with more fixed samples in
each range, outside CI (60 by default). The run recorded here took 200::

    make mc MC_SAMPLES=200 MC_JOBS=8

which runs ``signoff sim signoff/cgm_bias.toml startup_mc --corner ss_cold
--samples 200 -j 8`` on the extracted pair. The samples are drawn by signoff
from its fixed seeds, so the first 20 of each range are the ones that CI
runs: their figures in this run equal those of the clean-clone CI run of
commit d94245e (worst -8.86%, sample 2, low range; sigma of the current
difference 0.57% low and 0.50% high). The figures below come from that run,
on 2026-12-24, on the tree that holds this document.

Results
-------

Every one of the 400 samples started, and every replica reached gm within
±15% of fck·Cs by 10 us after the ramp. No seed failed.

.. list-table:: 200 samples a range at ss_cold, extracted pair
   :header-rows: 1
   :widths: 34 33 33

   * -
     - Low range (100 uS)
     - High range (200 uS)
   * - Samples run, samples with figures
     - 200, 200
     - 200, 200
   * - gm error, mean
     - -4.25%
     - +2.46%
   * - gm error, sigma
     - 2.18%
     - 1.37%
   * - gm error, lowest and highest
     - -9.36% (sample 188), +2.01% (sample 170)
     - -1.14% (sample 2), +6.00% (sample 170)
   * - Margin of the worst sample to ±15%
     - 5.64 points
     - 9.00 points
   * - Current difference of outputs 1 and 2, sigma
     - 0.70%
     - 0.60%
   * - Largest current difference of outputs 1 and 2
     - 2.12%
     - 1.83%
   * - Samples outside ±15%
     - none
     - none

The sigma is the standard deviation over the samples (n - 1), as signoff
computes it. The mean of each range lies near the offset that the steady
bench reads at ss_cold in the same CI run (-3.60% and +2.25%); the low range
lies 0.65 points below it, a difference that was not looked into. The spread is
largest in the low range, where the overdrive of M1 and M2 is smallest, so
their threshold mismatch weighs most. The worst sample of the low range,
-9.36%, lies 2.3 sigma below its mean. The sigma of the current difference
stays below the 1% of the stretch row with 200 samples too (CI reads 0.57%
from its 20).

The drawn pair's netlist joins parallel fingers into one instance of m = N
(Layout of the core pair, Extraction). The kit's mismatch term divides by the
square root of W·L·mult, so the joined instance draws one sample with the
spread of N fingers' mean, but not the same numbers as N separate fingers.
The clock generator's fallback ring changed the draws as well: the CI runs of
commits 1d912c1 and d94245e, which differ only in the clock generator, read
-7.15% (sample 16) and -8.86% (sample 2) as their worst. Both changes moved
the draws of every seed against the earlier record (60 samples a range on the schematic, worst -8.36%, sigma 2.27% in the
low range), which is in the history of this file.

Earlier runs
------------

The first ``make mc``, at MC_JOBS=3, gave no figure for 10 of the 120 samples
(low range 5, 9, 32, 33, 34, 40, 44; high range 14, 47, 58). In each of them
the AC deck that measures Cs stopped on the varactor model's cosh limit before
the transient began, so those runs say nothing about the circuit. The deck now
holds the pair's supply at zero (the failure note Varactor model overflows in
the operating point); the second run, with that deck, gave a figure for every
sample.
