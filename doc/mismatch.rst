Start-up under mismatch
=======================

CI starts the generator under 20 fixed mismatch samples in each range at
ss_cold (1.62 V, -40 C) and reads the replica gm 10 us after the end of a 1 us
supply ramp (5 us in the runs recorded below). ``make mc`` runs the same startup_mc bench with 60 fixed samples
in each range, outside CI::

    make mc MC_JOBS=8

which runs ``signoff sim signoff/cgm_bias.toml startup_mc --corner ss_cold
--samples 60``. The samples are drawn by signoff from its fixed seeds, so the
first 20 of each range are the ones that CI runs. The figures below come from
that run on the schematic netlists of the tree that holds this document.

Results
-------

Every one of the 120 samples started, and every replica reached gm within
±15% of fck·Cs by 10 us after the ramp. No seed failed.

.. list-table:: 60 samples a range at ss_cold
   :header-rows: 1
   :widths: 34 33 33

   * -
     - Low range (100 uS)
     - High range (200 uS)
   * - Samples run, samples with figures
     - 60, 60
     - 60, 60
   * - gm error, mean
     - -3.11%
     - +2.24%
   * - gm error, sigma
     - 2.27%
     - 1.43%
   * - gm error, lowest and highest
     - -8.36% (sample 4), +3.85% (sample 8)
     - -1.88% (sample 4), +6.28% (sample 8)
   * - Margin of the worst sample to ±15%
     - 6.64 points
     - 8.72 points
   * - Current difference of outputs 1 and 2, sigma
     - 0.72%
     - 0.63%
   * - Largest current difference of outputs 1 and 2
     - 1.75%
     - 1.54%
   * - Samples outside ±15%
     - none
     - none

The mean of each range is the offset that the steady bench reads at ss_cold
(-3.25% and +1.68%). The spread is largest in the low range, where the
overdrive of M1 and M2 is smallest, so their threshold mismatch weighs most.
The same samples set the extremes in both ranges (4 lowest, 8 highest). The
sigma of the current
difference stays below the 1% of the stretch row with 60 samples too (CI reads
0.66% from its 20).

First run
---------

The first ``make mc``, at MC_JOBS=3, gave no figure for 10 of the 120 samples
(low range 5, 9, 32, 33, 34, 40, 44; high range 14, 47, 58). In each of them
the AC deck that measures Cs stopped on the varactor model's cosh limit before
the transient began, so those runs say nothing about the circuit. Sample 5
and sample 9 are among CI's 20, so CI would have failed on them. The deck now
holds the pair's supply at zero (the failure note Varactor model overflows in
the operating point), and the run above is the second, with that deck.
