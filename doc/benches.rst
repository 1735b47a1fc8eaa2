Benches
=======

Every bench simulates the whole top level ``cgm_bias`` in ngspice, with the
leaf cells as transistors. The harness in ``benches/harness.spice`` is shared
by all of them. It feeds the supply through 0.5 ohm, brings the 20 MHz clock
through a kit ``sky130_fd_sc_hd__buf_2`` driven with 0.5 ns edges, drives
range_high through 1 kOhm, and loads each output with a replica of its client
pair. A replica is two nfet_01v8 of M1's size (W = 14, L = 4) with their
bodies at vss, gates at a 1.3 V common mode through 1 kOhm each, drains held
at 1.2 V and the common source on the output. Two bench copies of M1, biased
at each core's gate_n, read the current of each core.

The startup and startup_mc benches start from zero with the supply ramping,
because the start-up is what they judge. The steady, supply, range_step and
model benches start from the operating point at their first supply and range (see
Operating-point start below). No bench reuses the result of another.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Bench
     - Run
     - Figures
   * - ``steady``
     - 4.5 us from the operating point at the corner's supply. The replica
       input is a square wave of +10 mV and -10 mV differential with 0.5 us
       halves. An AC run of the array's switched nets (top1 and top2,
       switches open) in the netlist under test gives Cs at the corner.
     - ``gm_error_pct`` (the replica farthest from fck·Cs, from the halves
       between 2.5 and 4.5 us, whole clock periods after a 200 ns guard),
       ``gm_drift_pct`` (gm of the halves from 3.5 to 4.5 us against those
       from 2.5 to 3.5 us; above 0.3% the bench fails as not settled),
       ``ripple_pct`` (largest peak-to-peak of any clock period of any output
       current, in percent of its mean), ``power_mw`` (from the vdd pin),
       ``replica_tail_v``, ``src_v``, ``m2_vgs_v``, ``m2_vds_v``, and on the
       schematic core ``margin_<device>_v`` for core A's mirror, cascodes,
       MPN, M2 and MC2 (source-drain voltage less saturation voltage)
   * - ``supply``
     - from the operating point at 1.62 V, 1.62 V until 4 us, then a 1 us
       step to 1.98 V, at the corner's process and temperature
     - ``change_pct`` (worst output, mean of 3 to 4 us against 8 to 9 us),
       ``m2_vds_low_supply_v``
   * - ``startup``
     - 5 us supply ramp, then 16 us, in both ranges
     - ``settle_us`` (from the end of the ramp until every output, averaged
       over one clock period, stays within 1% of its mean over 19 to 21 us),
       ``release_us``, ``gate_n_at_release_v``, ``gate_n_final_v``,
       ``detect_final_v``, and the ready figures (Ready in the transistor
       benches below)
   * - ``range_step``
     - from the operating point in the high range, high range until 2 us,
       low range until 8 us, high range until 14 us. The replica square
       wave has 200 ns halves, so gm is read every 400 ns.
     - ``settle_us`` (until every replica gm stays within 1% of its mean over
       the last 1 us of the range), ``overshoot_pct`` (of each core's current,
       averaged over one clock period, in percent of the change), and the
       ready figures of both steps (Ready in the transistor benches below)
   * - ``startup_mc``
     - one mismatch sample: 1 us supply ramp, then the replica gm over 0.5 us
       either side of ramp end + 10 us
     - ``gm_error_pct`` against fck·Cs, ``out_mismatch_pct`` (outputs 1 and
       2, in percent of their mean)
   * - ``model``
     - both ranges. Calibration: Cs by the AC run of each range, then one
       ngspice run of operating points with each array replaced by its
       resistance 1/(fck·Cs), the varactors open and both phases held low
       (every switch of the arrays open), at 10, 20 and 40 MHz,
       -40, 27 and 125 C and 1.62, 1.8 and 1.98 V, each with a 1 kHz AC run
       of the replica, a supply sweep down from the corner's supply, an
       AC run of the sink current's response to a current into src, and a
       wake run (see Model start-up delay below).
       Comparison: the calibrated model in Icarus, and the whole circuit at
       a 16 MHz clock for 2 us from its operating point, with 0.5 us halves
       of the replica square wave
     - ``gm_agreement_pct`` (largest \|model - transistors\| / transistors
       of both ranges, gm from the halves between 1 and 2 us), and the
       calibration figures ``kappa_<range>``, ``tau_<range>_us``,
       ``cs_<range>_pf``, ``vdd_on_v``, ``wake_<range>_us`` (from en
       rising until the sink current of the wake run stays within 1% of
       the reference point's current), ``delay_<range>_us``
       (``wake_<range>_us`` less tau·ln 100) and ``release_<range>_us``
       (see Model ready flag below), with each range's gm of both sides and
       its signed agreement
   * - ``shutdown``
     - the first part of the enable run below: a 1 us supply ramp with en
       low and the clock running, until 3 us, each leaf's supply through an
       ammeter of its own in a copy of the top level
     - ``shutdown_ua`` (supply current over the last microsecond before 3 us,
       integrated over the simulator's own time points), and
       ``shutdown_<leaf>_ua`` for the pair, bias_dist and the clock generator
       (and ``shutdown_ready_ua``, always 0, because the ready logic runs as
       RTL; the datasheet gives its leakage from the kit's Liberty)
   * - ``enable``
     - a 1 us supply ramp with en low and the clock running, en high from
       3 us to 19.5 us, then en low until 21.7 us
     - ``shutdown_ua`` (as above, on the top level as it is), ``wake_us``
       (from en rising until every output, averaged over one clock period,
       stays within 1% of its mean over the microsecond that ends 0.1 us
       before en falls; the bench fails when that mean differs by more than
       0.3% from the microsecond before it), ``sleep_us`` (from en falling
       until every output stays below 1% of that mean, sample by sample),
       ``sleep_peak_pct`` (the highest sample of any output after en falls,
       in percent of its mean)
   * - ``enable_pulse``
     - from the operating point with en high, en low for 100 ns at 3.5 us,
       then 13 us
     - ``settled_error_pct`` (the output farthest from its value before the
       pulse, each the mean of its last microsecond against that of the
       microsecond before the pulse), ``recovery_us`` (from the pulse until
       every output stays within 1% of its value before), ``gate_n_before_v``,
       ``gate_n_pulse_end_v``, ``detect_peak_v``

The nets of the pair that a bench reaches are named only in
``cgmbias/probes.py``, and each is labelled at the cgm_corepair level, so the
same names hold in the schematic and in a flat extraction. The array deck
holds the pair's supply at zero, so that every net sits at 0 V with the
switches open, because an operating point at full supply can reach the
varactor model's cosh limit.

The en pin of the harness is tied to the supply through 1 kOhm, as a client
that never sleeps ties it. The three en benches drop that tie and drive en
through the same 1 kOhm with 1 ns edges. In every en run the system clock runs
at 20 MHz from start to end. The enable and enable_pulse runs take steps of up
to 5 ns, with trtol 30, as the other settling benches do. Against 2 ns steps
at ss_hot in the low range, the wake moved from 11.825 to 11.838 us, the
shutdown current from 0.1549 to 0.1545 uA, and the sleep not at all, and the
run took 81 s of CPU in place of 94 s (``signoff sim signoff/cgm_bias.toml
enable --corner ss_hot --at range_high=0`` on commit ad5f60f with 2 ns steps
and on 8d6b094 with 5 ns, two runs at a time).

The gm, ripple, settling and overshoot figures come from ``cgmbias/measure.py``,
whose tests are in ``tests/``. A bench fails on any ngspice error line, on a
missing or garbled waveform file, and on a window that the record does not
cover.

Operating-point start
---------------------

At full supply, Newton's search for the operating point drives the varactor
nets far enough that the kit model's ``log(cosh(v/0.15))`` overflows (see the
failure note Varactor model overflows in the operating point). A varactor carries no DC current, so a
copy of the deck with every varactor replaced by an open ``open_varactor``
has the same operating point and none of the overflow. In that copy each
core's src is loaded by 1/(fck·Cs), the resistance that its switched array
stands for, because the clock does not move in an operating point. Cs is the
value of the bench's own array deck. The copy's node voltages go into the real
deck as ``.ic`` lines, which hold each node during the real deck's operating
point and let go at the first time step (``bench.operating_point`` in
``cgmbias/bench.py``). The zero-supply nodesets of the harness are left out
of these decks.

From there the loop settles within about 3 us. The ripple takes longest,
because the bias_dist filter starts without the ripple of a running clock.
The first runs read the steady figures from 2 us, and ripple at ss_cold in
the low range came out 66% above the run from zero supply (0.0121 against
0.0073%), so the bench read them from 4 us. It now reads them from 2.5 us,
within 0.03 points of gm and 0.002 points of ripple of the 4 us reading (see
Cheaper benches under Run time). The table compares the
operating-point start with the earlier runs from zero supply on the same
extraction, before fingers were joined (runs of ``signoff sim
signoff/cgm_bias.toml steady`` and ``supply`` on commit 484f10c and on this
bench).

.. list-table:: Operating-point start against the start from zero supply
   :header-rows: 1
   :widths: 30 24 23 23

   * - Case
     - Figure
     - From zero supply
     - From the operating point
   * - steady, tt, high range
     - gm, ripple
     - 212.99 uS, 0.0343%
     - 212.99 uS, 0.0343%
   * - steady, ss_cold, low range
     - gm, ripple
     - 114.45 uS, 0.0073%
     - 114.45 uS, 0.0081%
   * - steady, ss_cold, high range
     - gm, ripple
     - 241.26 uS, 0.0357%
     - 241.27 uS, 0.0367%
   * - steady, ff_hot, low range
     - gm, ripple
     - 97.615 uS, 0.0050%
     - 97.617 uS, 0.0053%
   * - steady, ff_hot, high range
     - gm, ripple
     - 185.93 uS, 0.0275%
     - 185.93 uS, 0.0275%
   * - supply, ss_hot, high range
     - change_pct
     - 1.708%
     - 1.704%
   * - supply, ss_cold, high range
     - change_pct
     - 1.605%
     - 1.592%
   * - supply, ff_hot, high range
     - change_pct
     - 0.743%
     - 0.739%

The steady figures in the table were read from 3 us in 1 us halves. gm moved
by at most 0.004% and the ripple by at most 11% (ss_cold, low range, 0.0008
points against a limit of 1%). The range_step figures at tt, ss_cold and
ff_hot (settling 3.4 to 3.8 us, overshoot at most 0.46%) match those of the
clean-clone run of commit 8f7c304 (3.8 us and 0.45% worst, at ff_hot).

Model start-up delay
--------------------

The wake run of the model bench is one ngspice run of the whole generator
from shutdown at the corner's supply, first in the low range and then in the
high range, each 15 us long with en rising at 0.1 us. The pair's phases are
tied to vss, which holds every switch of both arrays open, and each src is
loaded by 1/(fck·Cs), so each array is replaced by its resistance. The clock
then moves no charge, so clk_nov is replaced by its own en input inverter and
buffer, the same four devices copied from its netlist, with ph1 and ph2 held
at vss. The run uses trtol 30 as the enable bench does, with 10 ns steps.

Each array is replaced by its resistance because the delay needs the whole
regeneration of the cores, about 9 us after en at tt, and the enable bench,
which runs the switched generator through the same wake, takes about
2 minutes of CPU a range at tt (``signoff sim signoff/cgm_bias.toml enable
--corner tt --at range_high=0,1``, commit a013b48). A run only until the
start-up detector releases, 1.3 us after en at tt in that run, is cheaper but
cannot give the delay, because the cores leave the kick far below their
current and regenerate for several microseconds more. A first form of the
run kept the whole of clk_nov with the clock held still. Its fallback ring
then ran, needed the 10 ns steps against ringing of the trapezoidal
integration, and took most of the run's 28.7 s at tt (commit 9951369).

Ready in the transistor benches
-------------------------------

The top level holds the ready logic as ``xready``, an instance of
``ready_seq``. In the transistor benches its RTL runs in ngspice's d_cosim
with Icarus (``benches/ready_cosim.spice``), so none of its kit cells is
simulated. ``make netlists`` compiles ``rtl/ready_seq.sv`` with the bench
wrapper ``benches/ready_seq_cosim.sv`` into ``build/rtl/ready_seq_cosim.vvp``.
The wrapper's input bridges switch at 0.81 V, half the lowest supply, so that
the logic never sees an unknown level, and its output drives the ready pin at
vdd times the logic level. The logic is fed as on silicon: the gated clock
``ready_clk`` and the clock-loss flag ``clock_good`` from clk_nov, ``en_buf``,
and ``started_a`` and ``started_b`` from the inverters on each start-up
detector, all transistor cells.

Any XSPICE device makes ngspice lower trtol to 1 for the whole circuit,
which would have cost the benches most of the savings of trtol 30. Every deck
therefore sets the control variable ``xtrtol`` to its own trtol (30 or the
kit's 7). A deck that starts from the operating point passes ``+settled`` to
the logic, which then starts with its count ended and ready high, the state of
a generator in operation. The operating point itself holds the clock-loss
timers at vss, where the running clock keeps them (failure note
Operating-point start flagged the clock as lost). A deck that runs more than
one analysis holds ready at vss in place of the logic, because the Icarus run
cannot be restarted (failure note Ready logic could not run a second
analysis). A bench fails when the log shows that d_cosim did not load the
logic.

The ready figures are read on the same waveforms as the settling. The reset's
release is the last time at which en_buf, clock_good, started_a and
started_b are all above 0.81 V. An early sample is a point of the outputs'
one-period mean, every quarter period, at which ready is high while an output
lies outside 1% of its final value.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Ready figures
   * - ``startup``
     - ``reset_release_us`` (from time zero), ``release_to_settle_us``,
       ``ready_rise_us`` (from the end of the ramp), ``ready_margin_us``
       (ready's rise less the last output's settle), ``ready_early_samples``
   * - ``enable``
     - the same from en rising, with the early samples counted while en is
       high, and ``ready_fall_us`` (from en falling)
   * - ``range_step``
     - ``ready_fall_<range>_ns`` (from each step), ``change_to_settle_us``
       (from the step until gm and every output current are settled, the
       later of both steps), ``ready_rise_us``, ``ready_margin_us`` (the
       smaller of both steps) and ``ready_early_samples`` (both steps)

The startup run is 1 us longer than before, and en stays high 1.5 us longer
in the enable run, so that ready rises inside the run at every corner with
about a microsecond of samples after it. Each range of the range step keeps
its 6 us, because the count after a range change ends 5.5 us after the step.

The terminal counts were sized on these figures, on the sign-off netlist with
the drawn pair. ``SETTLE_COUNT`` is 262 periods, 1.3 times the worst
release-to-settle time, 10.07 us at ss_hot in the low range after the supply
ramp (10.04 us after en), and ``RANGE_COUNT`` is 107 periods, 1.3 times the
worst change-to-settle time of the range step, 4.09 us at ss_hot. Those worst
cases come from the clean-clone ``.ci/run`` of commit 700ab6b, which ran the
counts at 282 and 106, sized the same way on the pair's schematic (10.82 and
4.08 us, ``signoff sim signoff/cgm_bias.toml startup enable range_step
--schematic`` at every corner, on working trees between commits 3947545 and
6238cad). The first counts of the plan were too short (failure note Ready rose
before the outputs settled).

Model ready flag
----------------

The model's ready output follows the count of ``rtl/ready_seq.sv`` on the
model's own clk. Its reset is held while en is low, while the supply is below
vdd_on_v, while the clock is lost, and until the start-up detectors release,
which they do release_s after en rises (or after the supply reaches vdd_on_v
with en high). ready then rises on rising edge SETTLE_COUNT + 2 after the
release. A change of range_high drops ready at once, and ready rises again on
edge RANGE_COUNT + 3 after the pin moved, or on edge SETTLE_COUNT + 3 if it
had not risen since the reset. A clock with no rising edge for 0.5 us
(CLOCK_LOSS_NS, against 0.27 to 0.68 us in the transistors) is taken as lost,
which drops ready, and its first edge back releases the reset.

SETTLE_COUNT and RANGE_COUNT are parameters of the model with no default, and
the model stops at time zero without them. The model bench, ``make sweeps``
and ``tests/test_model.py`` read them from the RTL and pass them with
``iverilog -P`` (``model_parameters`` in ``cgmbias/calibration.py``). If you
compile the model into a testbench of your own, pass the RTL's values the same
way.

release_s of each range comes from the wake run above, which saves started_a
and started_b at the top level. The release is the last time both rise above
the logic threshold of 0.81 V together after en, counted from en. Only the
detectors count there, because the held clock generator keeps clock_good low.
Note that both detectors read high in shutdown, fall 0.15 to 0.18 us after
en (ff_hot and tt), and rise again once the cores carry current. With the two
detectors saved, the wake run still takes 5.3 s of CPU alone at tt, and the
whole model bench about 50 s.

The calibration, response and wake decks hold ready at vss in place of the
ready logic's d_cosim, because its Icarus run cannot be restarted and these
decks run more than one analysis. The response deck also holds the clock-loss
timers at vss, as the operating point that gives its nodesets does. Left free,
they flag the still clock as lost and Newton meets the varactor model's cosh
limit.

.. list-table:: Reset release and model agreement (``signoff sim signoff/cgm_bias.toml model --corner tt --schematic``, and ``--corner ff_hot``, on commit f47a76e)
   :header-rows: 1

   * - Corner
     - release_low_us
     - release_high_us
     - gm_agreement_pct
   * - tt
     - 1.205
     - 1.193
     - 0.639
   * - ff_hot
     - 0.984
     - 0.965
     - 1.138

Block benches
-------------

``benches/blocks/`` holds one plain deck a leaf cell, used while the cell was
designed. Each loads the kit's combined library at one corner and prints its
figures. Run one after ``make netlists``, for example::

    ngspice -b benches/blocks/clk_nov_tb.spice

``clk_loss_tb.spice`` is a second deck of clk_nov: the clock stops high for
6 us, runs, stops low for 6 us and runs again, and the deck prints how long
clk_nov takes to see each stop, the fallback ring's frequency, how fast the
phases go back to clk, and the largest overlap of the phases over the whole
run. ``make crossings`` runs it with the other block decks.

Tolerances
----------

The steady and supply benches run at the kit's default transient tolerances.
The startup, range_step and startup_mc benches set ``trtol=30``, because their
figures are settling times and gm values that hold at that tolerance. Each
setting was compared with the default on copies of the tree that differed only
in the option, in runs of ``signoff sim signoff/cgm_bias.toml`` at the five
corners in both ranges. A change is taken only where gm stays within 0.1% and
ripple within 10% of the default run.

.. list-table:: steady bench against the default tolerance
   :header-rows: 1
   :widths: 28 24 24 24

   * - Setting
     - Largest gm change
     - Largest ripple change
     - Ripple cases over 10%
   * - trtol 50, step limit 10 ns
     - 0.118% (ss_hot, high)
     - 36% (tt, low)
     - 3 of 10
   * - step limit 10 ns
     - 0.006% (ff_hot, high)
     - 27% (ss_cold, low)
     - 6 of 9
   * - trtol 20
     - 0.110% (ff_cold, low)
     - 20% (ff_cold, low)
     - 3 of 10
   * - trtol 30
     - 0.091% (ss_cold, high)
     - 33% (ff_hot, low)
     - 2 of 10

No setting held the ripple, so the steady bench keeps the default. The step
limit run at ff_hot in the low range stopped on the varactor error of the
array deck, since fixed, so that setting has nine cases.

The ripple of the low range (0.003 to 0.007%) is close to the solver's own
resolution, so the default run was also compared with a tighter one. The
steady and supply decks of the clean-clone CI run were run again at
``reltol=1e-4`` at every corner in both ranges, and the supply decks at trtol
30 as well. The steady runs at trtol 30 are those of the table above. Their records
were read with the benches' windows, gm from the first replica's halves and
ripple from all four outputs.

.. list-table:: Against runs at reltol 1e-4
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Default tolerance
     - trtol 30
   * - steady, largest gm change
     - 0.126% (ff_cold, low)
     - 0.133% (ff_cold, low)
   * - steady, largest ripple change
     - 23% (ff_cold, low)
     - 9% (ff_hot, low)
   * - supply, largest change of the low-supply current
     - 0.134% (ff_cold, low)
     - 0.204% (ss_cold, high)
   * - supply, change_pct at ss_cold, high range
     - 1.63% (1.58% at reltol 1e-4)
     - 1.80%

Against the tighter runs, trtol 30 holds the ripple of the steady bench but
not its gm within 0.1%, and on the supply bench it is farther off than the
default. Both benches therefore keep the default.

For the other benches, trtol 30 moved the range_step gm by at most 0.074%
(ss_cold, high range), the startup_mc gm by at most 0.063% (two seeds in each
range at ss_cold) and the final startup current by at most 0.07%, and left
every settling time within 0.07 us of the default. On the supply
bench it moved the low-supply current at ss_cold in the high range by 0.18%
and the change from 1.63 to 1.84%, so the supply bench keeps the default.
trtol 30 with a 10 ns step limit stopped at ff_cold in the high range with
``Timestep too small`` during the supply ramp and was not used.

The startup, range_step and startup_mc benches also take steps of at most
5 ns, where the others take 2 ns (see Cheaper benches under Run time).

Run time
--------

The budget of the whole ``.ci/run`` is 100 CPU-minutes of user time, and 150 s
of CPU for each transient run. Both were met in the clean-clone ``.ci/run``
of commit d94245e, which spent 85.2 CPU-minutes of user time and 12.5 minutes
of wall time on 8 cores, its longest run 131 s. That of commit 1d912c1, the
same benches before the clock generator gained its fallback ring, spent
62.7 CPU-minutes and 9.7 minutes of wall time, its longest run 106 s.

The clean-clone ``.ci/run`` of commit a0abf2b, which adds the model bench and
the two circuit faults, spent 92.4 CPU-minutes of user time and 15.3 minutes
of wall time on 8 cores. Its longest run was a start-up run of 106 s (from
the span of its run folder, eight runs side by side). The model bench spans
78 s a corner, most of it its calibration deck (see Cheaper benches below).
Its first calibration deck took 58 s alone at tt, for a supply sweep upwards
from zero, which now runs downwards (see the failure note Model gm not
proportional to the clock).

The wake run that gives the model's start-up delay takes 5.5 s of CPU alone
at tt for both ranges (the deck of ``signoff sim signoff/cgm_bias.toml model
--corner tt -j 1`` run again alone, commit b0d1a95), and gives the
delays of the first form, which ran the whole clk_nov with its ring, within
0.01 us (4.93 and 4.45 us against 4.94 and 4.45 us).

Part of the difference is the clock generator and part is the host. Run side
by side from two trees, the steady bench at tt in the high range took 66.3 s
of CPU with the clock generator of commit 1d912c1 and 75.6 s with that of
commit d94245e (``signoff sim signoff/cgm_bias.toml steady --corner tt --at
range_high=1``), 14% more for its 40 more devices. The DRC, LVS and extraction
of the drawn pair, which do not see the clock generator, took 17, 12 and 12 s
in the later run against 14, 10 and 10 s in the earlier one, so the host was
about a fifth slower as well. The CPU time of a run on this machine moves with
the load of the host: the same steady deck (tt, 125 C, high range, from zero
supply) once took 97.6 s of CPU alone at one time of the day and 137.8 s
later. The clean-clone ``.ci/run`` of commit 9e9e036, whose benches equal
those of commit 7def84b (89.7 CPU-minutes), spent 159.4 CPU-minutes of user
time, over the budget, with the same figures; on that host the drawn pair's
steady bench at tt (``signoff sim signoff/cgm_corepair.toml steady --corner tt
-j 1``) took 74.8 s of CPU alone, against 43.1 s in the cost table below.

The table gives the time of each run in the sign-off of commit d94245e, which
ran eight runs at a time, from the first to the last file of its run folder.
Each run is one single-threaded ngspice process with its post-processing, so
the time is close to its CPU time.

.. list-table:: Runs of the sign-off of commit d94245e, eight at a time
   :header-rows: 1
   :widths: 30 12 22 22 24

   * - Bench
     - Runs
     - Mean a run
     - Longest run
     - Sum
   * - steady
     - 10
     - 61 s
     - 71 s
     - 610 s
   * - steady (cgm_corepair)
     - 5
     - 63 s
     - 71 s
     - 313 s
   * - supply
     - 10
     - 85 s
     - 96 s
     - 849 s
   * - startup
     - 5
     - 114 s
     - 131 s
     - 570 s
   * - range_step
     - 5
     - 98 s
     - 110 s
     - 490 s
   * - startup_mc
     - 40
     - 56 s
     - 73 s
     - 2240 s

The runs of commit 8f7c304, before the start from the operating point and the
joined fingers, took 133 s (steady), 219 s (supply), 144 s (startup), 133 s
(range_step) and 58 s (startup_mc) a run on average, and its ``.ci/run``
131.1 CPU-minutes.

These attempts were made on the budget:

1. Tolerances, recorded under Tolerances above. Only the benches without a
   ripple figure took trtol 30. A 10 ns step limit on the supply deck at
   ss_hot in the high range saved 5% of its time and moved change_pct from
   1.699 to 1.718%, and was not taken.
2. Shorter runs. The startup_mc bench ramps the supply over 1 us in place of
   5 us and reads gm over the same window, 9.5 to 10.5 us after the ramp
   ends, which shortens each of its forty runs from 15.5 to 11.5 us. A supply
   step at 14 us in place of 20 us and steady windows from 12 us were tried in
   a clean-clone run and dropped: the low range at ff_hot was still rising by
   4.3% between 12 and 14 us, and the supply row read 4.15% there.
3. A start from the operating point. The steady, supply and range_step benches
   were run from an operating point at full supply, with each src loaded by
   1/(fck·Cs) through a bench switch that opened 1 ns into the run. At tt the
   steady bench reached the gm of the 18 us run (212.99 uS) within 3 us and
   spent 67 s a run in place of about 156 s. At ss_cold the operating point at
   full supply overflowed the varactor model's cosh in every setting tried
   (nodesets near the operating values, noopiter, gminfactor 2 and 4, gmin
   1e-10 and 1e-9, rshunt 1e10 and 1e12, source stepping alone), and an
   ngspice error voids the run, so the benches still start from zero supply.
4. Fewer devices. The drawn pair's netlist joins each varactor's fingers into
   one device and leaves the dummies out (Layout of the core pair,
   Extraction). Before the joining, a steady run on the extraction spent
   381 s at tt.
5. Fewer runs at a time. A clean-clone ``.ci/run`` of commit bd7f174 ran the
   sign-off three runs at a time and spent 173.5 CPU-minutes and 60.0 minutes
   of wall time, its supply runs 260 s each. The host was slower then (the
   second time above), so the setting was not kept.
6. A start from the operating point of a copy with open varactors (see
   Operating-point start above). The steady run shrinks from 18 to 8 us, the
   supply run from 26 to 11 us and the range step from 25 to 18 us. A steady
   run on the extraction at ff_cold took 55 s of CPU alone, with its array
   and operating-point decks, and gave the gm of the clean-clone run of
   commit 8f7c304 (+7.31%).
7. Joined fingers. The drawn pair's netlist runs parallel fingers of the same
   size on the same nets as one instance of m=N (180 transistor instances
   become 100). A 4 us run from zero supply at tt took 18.7 s in place of
   26.2 s with the same 5,821 time points, and its replica current matched to
   seven digits.

Attempts 6 and 7 met the budget: the next clean-clone ``.ci/run``, of commit
1d912c1, spent 62.7 CPU-minutes of user time.

Cheaper benches
~~~~~~~~~~~~~~~

To make room for further benches in the budget, the benches below were made
cheaper where no figure moves by more than a tenth of its row's margin (the
margins of the Results table in the README). Each cut was compared with the
bench before it on two copies of the tree that differed only in the cut, at
the corner where its row binds and at tt, in runs of::

    signoff sim signoff/cgm_bias.toml BENCH --corner CORNER --at range_high=R -j 1

(``--at`` only for the ranged benches). The CPU time is the user time of one
such run at tt from ``/usr/bin/time``, with no other run of the comparison
beside it. Other work shared the host, so these times compare runs with each
other and are not a forecast of the CI host.

.. list-table:: Cuts, with the figure before and after each, and CPU seconds a run at tt
   :header-rows: 1
   :widths: 25 21 20 18 16

   * - Cut
     - Figure, and a tenth of its margin
     - Binding corner
     - tt
     - CPU a run at tt
   * - model: calibration with both phases held low
     - gm_agreement_pct, 0.136
     - ff_hot: 1.6410 to 1.6437
     - 0.88119 to 0.88118
     - 89.2 to 52.0 s
   * - model: comparison runs of 2 us in place of 2.5 us
     - gm_agreement_pct, 0.136
     - ff_hot: 1.6437 to 1.6712
     - 0.88118 to 0.93644
     - 52.0 to 43.3 s
   * - steady: figures from 2.5 to 4.5 us in 0.5 us halves, in place of 4 to 8 us in 1 us halves
     - gm_error_pct, 0.269 (0.878 at tt); ripple_pct, 0.026; power_mw, 0.059
     - ff_cold, high: 7.3066 to 7.3062%; ss_hot, high: ripple 0.04136 to 0.04251%
     - high: 0.84676 to 0.84726%, ripple 0.03554 to 0.03509%, 0.40968 to 0.40970 mW; low: -1.2248 to -1.2127%
     - 67.7 to 40.2 s
   * - supply: step at 4 us, means of 3 to 4 us and 8 to 9 us, in place of 5 us, 3 to 5 us and 9 to 11 us
     - change_pct, 0.029
     - ss_hot, high: 1.7083 to 1.7017%
     - high: 1.0175 to 1.0158%
     - 82.2 to 70.3 s
   * - startup: run of 20 us, final value over 18 to 20 us, in place of 25 us and 23 to 25 us
     - settle_us, 0.405
     - ss_hot, low: 10.95 to 10.925 us
     - low: 8.3 to 8.3 us
     - 120.6 to 102.1 s
   * - range_step: 6 us a range after 2 us in the high range, in place of 7 and 8 us after 3 us
     - settle_us, 0.62; overshoot_pct, 0.955
     - ff_hot: 3.8 to 3.6 us, 0.4543 to 0.4203%
     - 3.4 to 3.4 us, 0.0405 to 0.0511%
     - 106.3 to 79.1 s
   * - startup_mc: steps of at most 5 ns in place of 2 ns
     - gm_error_pct, 0.614; out_mismatch_pct sigma, 0.043
     - ss_cold, low, sample 2: -8.8631 to -8.8545%; sigma 0.57463 to 0.57463% (low), 0.49802 to 0.49801% (high)
     - sample 1, low: -3.4026 to -3.3848%
     - 53.7 to 45.4 s
   * - startup: steps of at most 5 ns in place of 2 ns
     - settle_us, 0.405
     - ss_hot, low: 10.925 to 10.925 us
     - low: 8.3 to 8.2875 us
     - 102.1 to 90.7 s
   * - range_step: steps of at most 5 ns in place of 2 ns
     - settle_us, 0.62; overshoot_pct, 0.955
     - ff_hot: 3.6 to 3.6 us, 0.4203 to 0.5346%
     - 3.4 to 3.4 us, 0.0511 to 0.0809%
     - 79.1 to 67.3 s

The calibration deck of the model bench now holds both phases low in place of
clk_nov. With the clock still, clk_nov's fallback ring has only its unstable
equilibrium at mid-supply, and under signoff's ngspice settings Newton's
method failed there at every step of the two supply sweeps and fell back to
gmin stepping. The deck took 33.3 s of CPU at tt and now takes 5.3 s (the
deck of each run folder, run again alone with ``ngspice -b``). With the
phases held every switch of the arrays is open, so the resistance alone loads
src. The gm and current of every calibration point moved by at most 0.0074%
(ff_hot), and vdd_on_v did not move. The calibration never saw the clock
running, so the fault pair_phases_shorted is still caught (model_agreement
81.3% at tt with the fault planted).

The two comparison runs at 16 MHz read gm from the halves between 1 and 2 us
in place of 1.5 to 2.5 us, and stop at 2 us. The transistor gm then reads
0.03 to 0.08% higher (ff_hot and tt, both ranges), because gm is still
falling by that much. The largest move of an agreement figure was 0.082
points, in the low range at tt.

The steady bench runs 4.5 us in place of 8 us and reads its four halves of the
replica square wave from 2.5 us, each 0.5 us long, so each half averages six
clock periods after its 200 ns guard. The largest move in the five cases
compared (the binding corners, tt in both ranges and ss_cold in the low range)
was 0.021 points of gm (ss_cold, low range, -3.6023 to -3.5810%) and 0.0012
points of ripple (ss_hot, high range). The ripple of the low range is still
falling at 2.5 us (ss_cold, 0.00873 to 0.00967%), far below its limits, and
gm_drift_pct reached 0.028% against the bench's bar of 0.3%. Reading from 3 us
in 0.5 us halves moved every figure less but saved about 5 s less a run.
Reading from 2 us was dropped: the low range's ripple came out 40% above the 4
us reading at ss_cold (0.0122%) and 38% above at tt, the unsettled ripple that
first moved the bench to 4 us.

The supply run ends at 9 us in place of 11 us. Each window is now 1 us long.
The low one still starts 3 us after the start from the operating point, and
the high one 3 us after the step ends. At ss_hot both means still drift, by
about 0.01% over the first half of each window, the low one down and the high
one up (the slow tail of the bias_dist filter), so the shorter windows read
change_pct 0.0066 points lower. A shorter run, stepping at 3.5 us with windows
from 2.5 and 7.5 us, moved change_pct by 0.026 points at ss_hot (1.6827%), too
close to the tenth of its margin, and was dropped.

The start-up run now ends 15 us after the ramp, at the row's limit, and
takes the final value over its last 2 us. An output still outside the band at
the end of the run fails the bench as not settled. The final value moves by
0.03% at ss_hot in the low range (23.618 to 23.612 uA), the slowest start-up,
where the outputs settle 11 us after the ramp.

The range step runs 14 us in place of 18 us. Each range lasts 6 us, and its
final gm is still the mean over its last 1 us. The low range's gm at ff_hot
still rises by 0.09% from the sixth to the seventh microsecond after the
step, so its final value reads that much lower and the settling time one
200 ns stamp shorter. The overshoot is read against the mean over 1 to 2 us
after the start from the operating point, in place of 2 to 3 us.

The start-up under mismatch takes steps of at most 5 ns in place of 2 ns
(``tran 5n``). The bench's deck of sample 2 at ss_cold in the low range, run
again with ``rusage all``, took 10,667 time points and 56,813 Newton
iterations in place of 12,687 and 62,476. Over the 40 samples that CI runs
(``signoff sim signoff/cgm_bias.toml startup_mc --corner ss_cold --samples 20
-j 3`` on both trees), no sample's gm moved by more than 0.05 points (sample
19, high range) and each range's sigma by less than 0.0001 points. Steps of at
most 10 ns saved as much, with more rejected points (743 against 568). The CPU
time at tt is half that of one run of two samples (``--samples 2``), the
fewest that signoff takes. A looser reltol does not hold the figure: at 2e-3
the gm of that sample moved by 0.24 points with 2 ns steps, and by 0.69 points
with trtol 60 and 10 ns steps, because gm 10 us after the ramp is still
settling and follows the accuracy of the whole start-up. Gear integration took
more points than the trapezoidal rule, and abstol 1e-10 with vntol 1e-5 saved
2% of the iterations.

The start-up run takes steps of at most 5 ns, as the start-up under mismatch
does. The final current moved by 0.013% at ss_hot in the low range (23.612 to
23.615 uA) and the detector's release at tt by 3 ns.

The range step takes steps of at most 5 ns as well. The settling times did
not move. The overshoot of the cycle-averaged core current rose by 0.11
points at ff_hot and 0.03 points at tt, within a tenth of its margin of 9.55
points, and the final gm of each range moved by at most 0.02%.

Cost of a CI run
~~~~~~~~~~~~~~~~

The table gives the CPU time of one run of each bench at tt after the cuts
above, and before them, one run at a time on this host. They are the runs of
the table above, one more run in the other range for the steady and supply
benches and the start-up under mismatch, and::

    signoff sim signoff/cgm_corepair.toml steady --corner tt -j 1

for the drawn pair's configuration. A ranged bench gives the mean of its two
ranges, and startup_mc half of a run of two samples. A fault's time is that
of its bench on a copy of the tree with the fault's patch applied (and ``make
netlists`` for sink_unit_label, the fault that sink_unit_count has since replaced). The corners cost more or less than tt, so the
total estimates the benches' share of a CI run. It leaves out the build,
the tests, DRC, LVS and the extraction, about a minute in all.

.. list-table:: CPU seconds of the benches of a CI run, one run at a time at tt
   :header-rows: 1
   :widths: 30 14 14 12 15 15

   * - Bench
     - Before, a run
     - After, a run
     - Runs a CI
     - Total before
     - Total after
   * - steady (cgm_bias)
     - 62.1 s
     - 41.9 s
     - 10
     - 621 s
     - 419 s
   * - steady (cgm_corepair)
     - 62.2 s
     - 43.1 s
     - 5
     - 311 s
     - 216 s
   * - supply
     - 81.9 s
     - 71.5 s
     - 10
     - 819 s
     - 715 s
   * - startup
     - 120.6 s
     - 90.7 s
     - 5
     - 603 s
     - 454 s
   * - range_step
     - 106.3 s
     - 67.3 s
     - 5
     - 532 s
     - 336 s
   * - startup_mc
     - 53.6 s
     - 47.7 s
     - 40
     - 2,143 s
     - 1,910 s
   * - model
     - 89.2 s
     - 43.3 s
     - 5
     - 446 s
     - 217 s
   * - fault pair_phases_shorted (model)
     - 93.5 s
     - 50.3 s
     - 5
     - 467 s
     - 251 s
   * - fault sink_unit_label (steady, tt)
     - 61.0 s
     - 39.7 s
     - 2
     - 122 s
     - 79 s
   * - Total
     -
     -
     - 87
     - 6,063 s (101.0 min)
     - 4,597 s (76.6 min)

With en
^^^^^^^

The table below gives the same cost for the tree with the en input, its clock
gate and the three en benches, run by ``signoff sim ... --corner tt -j 1``
one bench at a time on commit 8d6b094, as above. The host's speed drifts by
tens of percent over a day here, so the run was framed by two runs of one
fixed start-up deck of the earlier circuit, which took 42.0 and 40.5 s, against
37.9 s alone earlier the same day. A fault's time is that of its bench and
rows at tt. enable_pulse runs at ss_hot in CI and is costed at tt.

.. list-table:: CPU seconds of the benches of a CI run with en, one run at a time at tt
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - A run
     - Runs a CI
     - Total
   * - steady (cgm_bias)
     - 48.0 s
     - 10
     - 480 s
   * - steady (cgm_corepair)
     - 44.5 s
     - 5
     - 222 s
   * - supply
     - 71.0 s
     - 10
     - 710 s
   * - startup
     - 91.7 s
     - 5
     - 458 s
   * - range_step
     - 80.7 s
     - 5
     - 404 s
   * - startup_mc
     - 51.0 s
     - 40
     - 2,040 s
   * - model
     - 54.7 s
     - 5
     - 274 s
   * - enable
     - 91.7 s
     - 10
     - 917 s
   * - shutdown
     - 21.3 s
     - 2
     - 43 s
   * - enable_pulse
     - 94.4 s
     - 1
     - 94 s
   * - fault pair_phases_shorted (model)
     - 54.7 s
     - 5
     - 274 s
   * - fault sink_unit_count (steady, tt)
     - 48.0 s
     - 2
     - 96 s
   * - fault timer_pullup_on (shutdown, tt)
     - 21.3 s
     - 2
     - 43 s
   * - Total
     -
     - 102
     - 6,054 s (100.9 min)

The clean-clone ``.ci/run`` of commit 97dabd3, with these benches, spent
89.8 CPU-minutes of user time and 15.0 minutes of wall time on 8 cores, under
the budget of 100. By the table it leaves no margin, against the 15% (85
CPU-minutes) that the budget asks for, and the shortfall is listed in
``signoff/pending``. These attempts were made on it, after the cuts above:

1. Parallel units as mult devices. The en input first made a steady run 20%
   slower at tt on the schematic pair and 30% slower on the extracted pair
   (55.6 against 66.8 s and 47.5 against 61.7 s, two runs side by side),
   mostly for the devices of the clock gate. bias_dist's sink, cascode and
   input units and clk_nov's phase drivers now run as one device each with
   mult, which the kit's mismatch scales as for separate units, and the
   steady figures at ff_cold in the high range stayed equal to five digits
   (gm error 7.3071%, ripple 0.029061%). The extracted steady run then took
   53.7 s against 47.5 s without en, and in a second pair of runs 50.9 s
   against 48.5 s of the simulator's own analysis time.
2. A still clock in the model's wake run. clk_nov is replaced there by its
   own en buffer, which took the run from 28.7 to 5.5 s at tt (Model start-up
   delay above).
3. KLU in place of Sparse 1.3 (``.option klu``). A start-up run gave the
   same waveforms to eight digits in 2.5% less CPU, but KLU cannot take the
   ``.ic`` lines of the operating-point start ("KLU mode cannot create a new
   element"), so the steady, supply, range_step, model and pulse decks stop.
4. Steps of up to 10 ns in the enable bench. It saved 5% of the run and
   moved the shutdown current at ss_hot by 3% (0.211 to 0.204 uA, the first
   clock gate), so 5 ns was kept.
5. A shorter shutdown part. With en rising 1 us after the ramp in place of
   2 us, the shutdown current at tt read 0.041 uA against 0.037 uA a
   microsecond later, still settling, so the bench keeps 2 us.

The benches of a CI run cost 24% less, 24.4 CPU-minutes at this host's speed.
startup_mc is now 42% of the total.

With ready
^^^^^^^^^^

The ready flag adds the startup runs in the high range, a longer startup run
(21 us in place of 20 us) and a longer enable run (21.7 us in place of
20.2 us), the flow and its two benches, the ready logic's fault, and the
d_cosim runs of the ready logic in every transient bench. The table gives each
bench of a CI run at tt, alone, by ``signoff sim ... --corner tt -j 1``: the
startup, enable and cgm_corepair steady runs on commit 1e54f7f with the
shortened runs, the others on commit 0cbccc8, and ``make flow`` from an empty
``build/flow`` as its own run. A fault's time is that of its bench and rows at
tt.

.. list-table:: CPU seconds of the benches of a CI run with ready, one run at a time at tt
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - A run
     - Runs a CI
     - Total
   * - steady (cgm_bias)
     - 52.8 s
     - 10
     - 528 s
   * - steady (cgm_corepair)
     - 41.1 s
     - 5
     - 206 s
   * - supply
     - 93.4 s
     - 10
     - 934 s
   * - startup
     - 89.0 s
     - 10
     - 890 s
   * - range_step
     - 80.0 s
     - 5
     - 400 s
   * - startup_mc
     - 54.1 s
     - 40
     - 2,164 s
   * - model
     - 52.4 s
     - 5
     - 262 s
   * - enable
     - 83.1 s
     - 10
     - 831 s
   * - shutdown
     - 22.4 s
     - 2
     - 45 s
   * - enable_pulse
     - 91.8 s
     - 1
     - 92 s
   * - ready_logic
     - 1.6 s
     - 1
     - 2 s
   * - ready_flow
     - 5.0 s
     - 1
     - 5 s
   * - make flow
     - 75 s
     - 1
     - 75 s
   * - fault pair_phases_shorted (steady, tt, high range)
     - 52.8 s
     - 1
     - 53 s
   * - fault sink_unit_count (steady, tt)
     - 52.8 s
     - 2
     - 106 s
   * - fault timer_pullup_on (shutdown, tt)
     - 22.4 s
     - 2
     - 45 s
   * - fault ready_reset_synchronous (ready_logic)
     - 1.6 s
     - 1
     - 2 s
   * - Total
     -
     - 109
     - 6,638 s (110.6 min)

The host drifted while the table was taken. The supply run above took 93.4 s,
while the supply deck of commit 97dabd3 took 72.5 s by the same command within
the same half hour, and its own transient run alone took 52.7 s and then
58.3 s a few minutes apart. Run alone, the transient deck of the supply bench
took 56.6 s with the ready logic in d_cosim and 56.9 s with ready held at vss
in its place (commit 0cbccc8), so the d_cosim runs cost no measurable time.

The clean-clone ``.ci/run`` of commit 1e54f7f, with these benches, spent
93.1 CPU-minutes of user time and 14.7 minutes of wall time on 8 cores, and
those of commits f844782 and 7def84b, with the same benches and figures,
90.8 and 89.7 CPU-minutes and 14.4 and 14.2 minutes. The run before them, of commit 700ab6b, spent 100.0 CPU-minutes, over the budget,
and these attempts brought it down:

1. The phase-wiring fault pair_phases_shorted is caught on the power row by
   one steady run at tt, where it drew 5.03 mW against 1 mW, in place of the
   model bench at five corners (274 s at tt). On function_typical, its
   first target here, the low range's steady run stopped as not settled,
   which is no catch.
2. The terminal counts were sized on the sign-off netlist with the drawn pair
   in place of the pair's schematic, 262 and 107 periods in place of 282 and
   106, which let the startup run end at 21 us in place of 22 us and en fall
   16.5 us after it rises in place of 18 us.
3. Fewer runs at a time. Eight transient runs of the same supply deck side by
   side took 56.1 to 61.5 s each against 56.6 s alone, so running the
   sign-off with fewer jobs would save little, and CI keeps all 8 cores.
4. A clock without breakpoints. A sine wave into the kit clock buffer made a
   startup_mc sample three times faster but moved its gm by 17% (112.09 to
   93.60 uS), so the harness keeps its pulse clock.

The 15% margin of the budget (85 CPU-minutes) is still not met by the CI run
or by the table, and the shortfall stays in ``signoff/pending``.

Both configurations were also signed off whole on this host before and after
the cuts, three runs at a time (``signoff run signoff/cgm_bias.toml -j 3`` and
``signoff run signoff/cgm_corepair.toml -j 3``, on a copy of commit 009195b
and on the tree with every cut). Both runs end SIGNOFF PASS. They spent
98.1 CPU-minutes of user time before the cuts (5,546 s for cgm_bias and 343 s
for cgm_corepair) and 71.8 after (4,112 and 194 s), 27% less, and 38.2 and
26.9 minutes of wall time. The table gives the largest move of each row over
all its figures in the two runs (105 for cgm_bias, 10 for cgm_corepair).

.. list-table:: Largest move of each row between the sign-offs before and after the cuts
   :header-rows: 1
   :widths: 26 22 32 20

   * - Row
     - Largest move
     - Where, before and after
     - A tenth of the margin
   * - function_typical
     - 0.012 points
     - tt, low: -1.2248 to -1.2127%
     - 0.878
   * - gm_accuracy
     - 0.021 points
     - ss_cold, low: -3.6023 to -3.5810%
     - 0.269
   * - ripple, ripple_stretch
     - 0.0024 points
     - ss_cold, high: 0.03714 to 0.03950%
     - 0.026
   * - power
     - 0.00002 mW
     - tt, high: 0.40968 to 0.40970 mW
     - 0.059
   * - supply
     - 0.013 points
     - ss_cold, low: 1.3455 to 1.3327%
     - 0.029
   * - startup
     - 0.025 us
     - ss_hot, low: 10.95 to 10.925 us
     - 0.405
   * - range_settle
     - 0.2 us
     - ff_hot: 3.8 to 3.6 us
     - 0.62
   * - loop_stability
     - 0.080 points
     - ff_hot: 0.4543 to 0.5346%
     - 0.955
   * - startup_mismatch
     - 0.050 points
     - ss_cold, high, sample 19: 2.6192 to 2.5692%
     - 0.614
   * - mismatch_stretch
     - 0.00001 points
     - ss_cold, low: 0.57463 to 0.57463%
     - 0.043
   * - model_agreement
     - 0.111 points
     - ss_cold: 0.3834 to 0.4939%
     - 0.136
   * - gm_accuracy and ripple of cgm_corepair
     - 0.0072 and 0.0008 points
     - ss_cold: 2.2201 to 2.2273%; ss_hot: 0.04061 to 0.04139%
     - 0.269 and 0.026

The move of model_agreement at ss_cold comes close to a tenth of its margin.
That corner was not among those compared for the model's cuts above, so a
further shortening of the comparison runs must be checked there first.
