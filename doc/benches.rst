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

Each run starts from zero with the supply ramping, because the switched
capacitor leaves src without a DC path and the operating point search upsets
the varactor model. No bench reuses the result of another.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Bench
     - Run
     - Figures
   * - ``steady``
     - 1 us supply ramp, then 18 us. The replica input is a square wave of
       +10 mV and -10 mV differential with 1 us halves. An AC run of the
       array's switched nets (top1 and top2, switches open) in the netlist
       under test gives Cs at the corner.
     - ``gm_error_pct`` (the replica farthest from fck·Cs, from the halves
       between 14 and 18 us, whole clock periods after a 200 ns guard),
       ``ripple_pct`` (largest peak-to-peak of any clock period of any output
       current, in percent of its mean), ``power_mw`` (from the vdd pin),
       ``replica_tail_v``, ``src_v``, ``m2_vgs_v`` and ``m2_vds_v``
   * - ``supply``
     - 1.62 V until 24 us, then a 1 us step to 1.98 V, at the corner's process
       and temperature. The start-up from 1.62 V is still moving at 16 us, so
       the first window waits until 22 us.
     - ``change_pct`` (worst output, mean of 22 to 24 us against 28 to 30 us),
       ``m2_vds_low_supply_v``
   * - ``startup``
     - 5 us supply ramp, then 20 us
     - ``settle_us`` (from the end of the ramp until every output, averaged
       over one clock period, stays within 1% of its mean over 23 to 25 us),
       ``release_us``, ``gate_n_at_release_v``, ``gate_n_final_v``,
       ``detect_final_v``
   * - ``range_step``
     - high range until 10 us, low range until 22 us, high range until 34 us.
       The replica square wave has 200 ns halves, so gm is read every 400 ns.
     - ``settle_us`` (until every replica gm stays within 1% of its mean over
       the last 1 us of the range), ``overshoot_pct`` (of each core's current,
       averaged over one clock period, in percent of the change)
   * - ``startup_mc``
     - one mismatch sample: 5 us supply ramp, then the replica gm over 0.5 us
       either side of ramp end + 10 us
     - ``gm_error_pct`` against fck·Cs, ``out_mismatch_pct`` (outputs 1 and
       2, in percent of their mean)

The gm, ripple, settling and overshoot figures come from ``cgmbias/measure.py``,
whose tests are in ``tests/``. A bench fails on any ngspice error line, on a
missing or garbled waveform file, and on a window that the record does not
cover.

Block benches
-------------

``benches/blocks/`` holds one plain deck a leaf cell, used while the cell was
designed. Each loads the kit's combined library at one corner and prints its
figures. Run one after ``make netlists``, for example::

    ngspice -b benches/blocks/clk_nov_tb.spice
