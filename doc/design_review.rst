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
     - CG is an accumulation-mode varactor (cap_var_hvt since the layout) with its well at vss,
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

Review of the first build
-------------------------

The first build ran at every corner and was reviewed again on its measured
figures. The findings R1 to R8 below were fixed in the schematics, benches
and layout. Unless a row says otherwise, each figure comes from the sign-off run of
``.ci/run`` on a clean clone of commit b280fce (``signoff run
signoff/cgm_bias.toml``, schematic netlists, before the pair was drawn).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Shown by
   * - R1
     - ss_hot, 1.62 V, high range. The cascode bias vcp of the core mirror fell
       to 0.23 V, MPCB went into triode and drain_a and drain_b were 36 mV
       apart.
     - The mirror devices are pfet_01v8_lvt at W/L 24 (MPA 47.7/2, MPB and MPO
       48/2), the cascodes 48/1 with their bodies on their own sources, and
       the bias diode MBP 5.5/4 fed by MBN 3.5/4, so vcp sits between the
       cascodes' and the mirror's saturation limits.
     - ``steady`` prints ``margin_<device>_v`` (source-drain voltage less the
       saturation voltage) for MPA, MPB, MPO, the three cascodes, MPN, M2 and
       MC2. At ss_cold and ss_hot in both ranges the smallest is 0.044 V (MPA,
       ss_cold, low range). At ff_hot, 1.98 V, MPCA sits 0.11 V inside triode
       in the high range and 0.04 V in the low range. It only shifts drain_a,
       and gm there is within -1.6% and +3.5%.
   * - R2
     - Every corner. M2's drain followed vdd, and the output current moved 1.7
       to 4.1% over 1.62 to 1.98 V.
     - MC2, an nfet_01v8_lvt cascode of 28/1, sits in M2's pocket with its body
       on src. Its gate vcn comes from MBD, a 1.5/4 diode fed with a quarter of
       the core current by MPN. The attempts are in the failure note on
       supply sensitivity (Output current follows the supply).
     - ``supply`` at every corner in both ranges, worst 1.63% (ss_cold, high
       range) against 2%. The new bias
       branch has no current while the core is off, and the kick on gate_p
       turns MPN on with the mirror. Every start-up run starts from zero
       supply (``startup`` at five corners, ``startup_mc`` with 20 seeds in
       each range).
   * - R3
     - Any run on a flat extraction. The Cs probe, the nodesets and the saved
       detector net reached into child cells by path.
     - The nets that benches reach are labelled at the cgm_corepair level
       (top1_a, top2_a, detect_a, gate_n_a and their core B twins) and listed
       once in ``cgmbias/probes.py``. Cs is measured on the netlist under test,
       the drawn pair once it exists.
     - ``tests/test_probes.py`` fails when a listed net is missing from either
       form of the pair netlist or when a bench names a path of its own.
       ``steady`` prints ``cs_pf`` from the netlist under test.
   * - R4
     - Drawing. The top plate of cap_mim_m3_1 is met4, the bottom plate of
       cap_mim_m3_2, so stacking CB on Cs shorts top1 to vss.
     - Cs and CB's MIM units lie side by side over the varactors, not
       stacked, and Cs's metal3 bottom plate at vss shields its top plate
       (Layout of the core pair, Floorplan).
     - ``signoff run signoff/cgm_corepair.toml``: LVS match, 198 devices and
       6 ports, and zero DRC errors in both decks (204 devices and 8 ports
       with the shutdown devices, in the clean-clone CI run of commit
       97dabd3).
   * - R5
     - Silicon. M1 and M2 cannot share a diffusion strip, and sa and sb were
       zero in every run.
     - Every M1, M2 and detector unit sits in a p-well region of its own with
       the same dummies and well distance, and ends its diffusion 0.29 um
       from each gate. The schematics, the replica devices and the drawn
       netlist carry sa = sb = 0.29 um (Layout of the core pair, Matching).
     - ``steady`` at ff_cold in the low range on the extracted pair with the
       drawn sa and sb: -0.27% of gm error (Cs 4.73 pF) in the clean-clone
       run of commit d94245e that the README names.
   * - R6
     - CI on a 2-core machine would pass its 120-minute limit.
     - The steady, supply and range_step benches start from the operating
       point of a copy with open varactors (runs of 8, 11 and 18 us), the
       startup, range_step and startup_mc benches run at trtol 30 while the
       steady and supply benches keep the default tolerance, the startup_mc
       bench ramps over 1 us, and the drawn pair's netlist joins varactor
       fingers and parallel transistor fingers and leaves the dummies out.
     - Met. The clean-clone ``.ci/run`` of commit d94245e spent
       85.2 CPU-minutes of user time and 12.5 minutes of wall time, its
       longest run 131 s (startup at ff_cold); that of commit 1d912c1 spent
       62.7 CPU-minutes. Before the operating-point start and the joined
       fingers, commit 8f7c304 spent 131.1. The runs and the attempts are
       under Run time in the Benches document.
   * - R7
     - gm_accuracy. +8.9% at ff_cold and -7.9% at ss_hot in the high range.
     - After R1 and R2 each range was centred again (MPA 47.7/2, MPX 3.8/2).
       The worst error stayed inside ±8%, so the unit device was not widened.
     - ``steady``. High range -6.79% at ss_hot and +6.62% at ff_cold, low
       range -3.25% at ss_cold and +3.49% at ff_hot.
   * - R8
     - The slow filter corner is res high and hot, not cold.
     - The locked ss_hot corner (res high, 125 C) is the slow filter's case.
     - ``startup`` at ss_hot settles 9.66 us after the end of the ramp,
       against 15 us.

Review of the plan for enable and shutdown
------------------------------------------

The plan for the en pin was reviewed against the built design before it was
drawn in. The findings below were fixed in the schematics, the layout and the
benches. The figures come from the sign-off run of ``.ci/run`` on a clean
clone of commit 97dabd3 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Shown by
   * - E3
     - tt, 27 C, en low, clk running at 20 MHz. Any flip-flop or latch that
       the running clock still moves draws about 0.46 uA at 20 MHz, and the
       always-on pull-ups of the start-up detectors and of the clock-loss
       timers draw 0.25 to 0.5 uA each, against 1 uA.
     - en gates clk at the input of clk_nov through a set-reset latch, set
       and reset only while clk is low and each input gate held off by the
       latch's own state, then an AND, so no node follows the running clock
       in shutdown (failure note Clock gate drew current from the running
       clock in shutdown). The pull-ups of the detectors and the timers are
       turned off at their gates by en_n, and their nodes are clamped to
       vss. With en low, ph1 is off and ph2 on, gate_p and vcp are at vdd,
       gate_n, vcn, src and detect at vss, and bias_dist's input, cascode
       bias and pbias at their off rails.
     - ``shutdown`` at tt: 0.036 and 0.037 uA in both ranges against 1 uA,
       0.031 uA of it in the clock generator. ``enable`` prints it
       at every corner (the datasheet's Shutdown table). The fault
       timer_pullup_on, the timers' pull-ups left on, reads 1.50 uA and
       fails the row.
   * - E4
     - CI cost. The last CI run spent 92.4 of 100 CPU-minutes, and the en
       circuit and its benches come on top.
     - Parallel sink units and phase drivers run as mult devices, the
       clock generator is instantiated last, every bench's run was
       shortened where no figure moved by more than a tenth of its margin,
       the model bench holds the phases in its calibration, and the shutdown
       current is read from a short run of its own (Benches document, Run
       time).
     - Met on the CI run: 89.8 CPU-minutes of user time in the run above,
       under 100. Not met by the cost table of the Benches document, which
       sums 100.9 CPU-minutes at tt, one run at a time, against 85; the
       shortfall is listed in ``signoff/pending``.
   * - M2
     - ss_hot, high range, a 100 ns en-low pulse. A standard-cell pull
       brings gate_n (CG about 53 pF) only to about 0.5 V, the detector reads
       the core as running, and with both phases low src and the array plates
       float.
     - MEN, 4/0.15, pulls gate_n to vss within the pulse. ph2 is held on in
       shutdown, and MES clamps src, because with anti-phase clocks ph2 is
       core B's connect phase and ties its plates to its src.
     - ``enable_pulse`` at ss_hot in the high range: gate_n falls from
       0.910 V to 0.005 V within the pulse, the detector kicks
       (detect up to 1.62 V), and the outputs come back within 1% in
       10.7 us, settling -0.094% from their value before.

Review of the plan for the ready flag
-------------------------------------

The plan for the ready pin was reviewed with that for the en pin. The
findings below were fixed in the ready logic, the leaf cells and the benches,
S1 in the documents alone. The figures come from the sign-off run of
``.ci/run`` on a clean clone of commit 1e54f7f unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Shown by
   * - E1
     - ss_hot, low range, 5 us ramp, en tied high. A power-of-two count
       cannot hold both 30% of margin on the settle and the 25 us cap, and a
       count started by the clock-loss flag alone starts 2 to 2.5 us before
       the ramp ends, so ready rises before the outputs settle.
     - One reset for the whole block, whose release is the last of en high,
       clock present and both detectors released, starts the count. The
       terminal count is 262 periods, 1.3 times the worst release-to-settle
       time on the drawn pair (10.07 us, ss_hot, low range), and a
       synchronised range change restarts it with 107 periods, 1.3 times the
       worst change-to-settle time (4.09 us). The plan's 135 periods rose
       early (failure note Ready rose before the outputs settled).
     - ``startup``, ``enable`` and ``range_step`` at every corner and in
       both ranges: ready rises at least 3.09 us (supply ramp), 3.13 us (en)
       and 1.35 us (range step) after the last output settles, all at
       ss_hot, within 14.95 us of the ramp and 15.60 us of en (ss_cold), with
       no sample of ready high while an output is outside 1%.
   * - E2
     - A: power-up with en tied high, where the flip-flops leave the ramp in
       any state and ready can rise when the detectors release. B: the clock
       stops with ready high, and a reset tested only inside the clocked
       process does nothing.
     - The reset is asserted asynchronously on every flip-flop, the
       synchronisers and the ready flop included, and released through a
       two-flop synchroniser. Each detector reaches the logic through an
       inverter in cgm_startup (started_a, started_b). A detector asserts
       while the supply rises and releases only once its core carries
       current, so the detectors serve as the power-on reset. clk_nov gives
       the clock-loss flag as clock_good through an inverter.
     - Testbench cases ``reset`` (no X or Z on ready after the first
       reset), ``power_on`` and ``clock_stopped``, 0 failing checks on the
       RTL and on the routed netlist. The planted fault
       ready_reset_synchronous fails 6 checks. ``startup``: no early sample
       at any corner. The clock stop in operation (Mode changes document):
       ready falls 5 ns after the flag at ss_hot.
   * - M1
     - A range change. The synchroniser takes 2 to 3 periods, while the
       sinks leave their 1% band within about 25 ns, so ready stays high for
       about 100 ns with every output out of band.
     - ready is ANDed with the equality of range_high and the value that
       the count was started for, so it drops at once, with no clock edge.
     - ``range_step`` at every corner: ready falls 2.8 to 3.0 ns after
       each step and has no early sample. Testbench case
       ``range_change_ready_high``: ready falls within 5 ns with no clock
       edge between.
   * - E4
     - CI cost of the ready flag: the d_cosim runs, the longer startup and
       enable runs, the startup runs in the high range and the flow.
     - The ready logic runs as RTL in d_cosim, with the benches' own trtol
       kept through ``xtrtol``. Ready is checked inside the startup, enable
       and range_step runs. The counts were sized on the drawn pair, which
       shortened those runs, and the phase-wiring fault moved from five model
       runs to one steady run.
     - 93.1 CPU-minutes of user time in the run above, and 90.8 and 89.7
       in those of commits f844782 and 7def84b with the same figures, under
       100. The 15% margin is not
       met, and the shortfall stays in ``signoff/pending``
       (Benches document, Run time).
   * - S1
     - 50 us supply ramp, ff_hot, low range: ready rose before the ramp
       ended, outputs far below their value.
     - None: no requirement sets ready or the ramp; the power-on claim is
       limited to a 5 us ramp.
     - Datasheet, Ready.
