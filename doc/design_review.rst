Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked
concrete cases by hand from the kit's model cards (headroom, range, stability
and start-up at the worst corner, and the CPU time of the longest run). Each
finding below was fixed in the plan, and no requirement was eased. The last
column names the bench and the figure that shows the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss_hot, high range. The replica tail sits at 0.10 to 0.20 V because the
       replica's body effect, the cap-high corner and the kit's mobility
       exponent push M1's overdrive to 0.60 to 0.74 V. The sink drops into
       triode and gm falls.
     - blocks gm_accuracy
     - M1's overdrive is set to 0.25 V at typical (0.47 V at ss_hot), and the
       headroom budget carries the body effect and the cap corner.
     - ``steady`` at ss_hot, high range: ``replica_tail_v`` beside ``gm_error_pct``
   * - DR2
     - ss_hot high against ff_cold low. The overdrive spans about 7:1 and the
       replica's own body factor adds 1 to 5% to its gm. One mirror ratio
       leaves about 10% before any other error.
     - blocks gm_accuracy
     - The core mirror ratio m is switched with range_high by one gated PMOS
       unit (MPX behind MSW in ``cgm_core``), and each range is centred on the
       measured replica gm.
     - ``steady`` (``gm_error_pct``) at ff_cold low and ss_hot high
   * - DR3
     - ss_hot, 1.62 V, high range. Switches sized at ss_cold reach 540 to
       900 ohm, so each transfer is 4 to 10% short and the current moves 4 to
       13% over the supply range.
     - blocks gm_accuracy and supply
     - Switches sized for Ron times Cs at most 3 ns at ss_hot, 1.62 V, with the
       source at 0.40 V and Cs at cap high. Connect and discharge switches are
       equal.
     - ``supply`` (``change_pct``) and ``steady`` at ss_hot
   * - DR4
     - ss_hot and ss_cold, 1.62 V. The M2 branch was missing from the headroom
       table. With pfet_01v8 the drain of M2 sits near 0.55 V against the 0.59
       to 0.68 V it needs.
     - blocks supply and gm_accuracy
     - Both core branches are in the headroom rule with 0.1 V left, and the
       core mirror is pfet_01v8_lvt.
     - ``steady`` (``m2_vds_v``, ``m2_vgs_v``, ``src_v``) and ``supply``
       (``m2_vds_low_supply_v``) at ss_hot and ss_cold
   * - DR5
     - ff_cold, 1.98 V, low range. A fixed-voltage detector placed for ff_hot
       trips about 0.1 V above gate_n at -40 C and never releases, and the
       kick then doubles gm.
     - blocks startup and gm_accuracy
     - The detector is two copies of M1 on gate_n against a pull-up of 0.25 to
       0.5 uA, so its trip point lies below M1's own threshold.
     - ``startup`` (``release_us``, ``gate_n_at_release_v``,
       ``gate_n_final_v``, ``detect_final_v``) at ff_cold, and ``startup_mc``
   * - DR6
     - ff_cold, high-to-low range step. An inversion NMOS capacitor on gate_n
       gives 0.74 to 0.82 of Cox, and Cs adds to CB while connected, so the
       overshoot reaches about 7% against 10%.
     - erodes loop_stability
     - CG is an accumulation-mode varactor (cap_var_lvt) with its well at vss,
       at least CB + Cs/2 at its worst corner.
     - ``range_step`` (``overshoot_pct``) at ff_cold
   * - DR7
     - ss_cold and ss_hot, low-range start-up. The budget left out the
       regeneration after release, the 0.15 V that a CB tied to vdd leaves on
       src, and the filter resistor's corner: 10.8 to 14.3 us against 15 us.
     - erodes startup
     - CB goes to vss, the filter is 0.7 us nominal in res_high_po, and the
       regeneration has its own budget line.
     - ``startup`` (``settle_us``) at ss_cold and ss_hot
   * - DR8
     - The range step simulates about 34 us, 106 to 139 s of CPU against 90 s
       a run, and the count left out the extracted-core and model runs.
     - costs CI time
     - Each run is budgeted at 150 s, the count includes the extracted and
       model runs, and no bench caches another's operating point.
     - the signoff wall time in the CI log, recorded in the README
