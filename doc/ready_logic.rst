Ready flag
==========

``ready_seq`` (``rtl/ready_seq.sv``) tells the system when the four sink
currents can be used. It counts periods of the generator's gated 20 MHz clock
from the moment every reset condition has cleared, and raises ``ready`` once the
count reaches ``SETTLE_COUNT`` (262 periods, 13.1 us). After a change of
range_high it counts ``RANGE_COUNT`` (107 periods, 5.35 us) instead. Each count
covers the worst settling time of its case over the corners and both ranges,
plus 30%: the 5 us supply ramp and the en wake for the first, the range step
for the second (Benches document, Ready in the transistor benches).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - the generator's gated 20 MHz clock
   * - ``en``
     - input
     - enable of the generator
   * - ``clock_good``
     - input
     - low while the clock generator flags the clock as lost
   * - ``started_a``
     - input
     - low while core A's start-up detector sees no current, and at a low supply
   * - ``started_b``
     - input
     - the same for core B
   * - ``range_high``
     - input
     - the range pin of the cores
   * - ``ready``
     - output
     - high when the sink currents have settled in the range that ``range_high`` selects

Reset and count
---------------

The block has one reset, the AND of ``en``, ``clock_good``, ``started_a`` and
``started_b``. Because the detectors are low at a low supply, they also serve
as the power-on reset for a 5 us supply ramp. The reset is asserted at once
on every flip-flop and is released through a two-flop synchroniser. ``ready``
therefore falls as soon as any of the four inputs falls, with or without a
clock.

After the release the count starts, and ``ready`` rises on the clock edge
``SETTLE_COUNT`` periods after the synchroniser's release. Counted from the
last reset input to rise, that is rising edge ``SETTLE_COUNT + 2``.

Range changes
-------------

``range_high`` passes through its own two-flop synchroniser, and
``range_last`` holds the value that the count was started for. When the
synchronised pin differs from ``range_last``, the count restarts with
``RANGE_COUNT`` and ``ready`` stays low until it ends. The restart comes on
the third rising edge after the pin moves, so ``ready`` rises again on edge
``RANGE_COUNT + 3``. A change that comes before ``ready`` has risen since the
reset restarts the count with ``SETTLE_COUNT``, because the outputs may still
be starting up. The pin must hold each level for at least two periods to be
seen by the synchroniser.

``ready`` is also gated by the pin itself, so it drops within a gate delay
when ``range_high`` leaves the counted value, without waiting for the
synchroniser.

Changes are ignored until the pin's first sample after the release has
reached ``range_last``. The reset leaves ``range_last`` low, and without this
a release in the high range would restart the count and make ``ready`` three
periods late.

Testbench
---------

``benches/ready/ready_seq_tb.sv`` is a self-checking Icarus testbench. It
drives a 50 ns clock whose first rising edge is at 20 ns, and it changes every
input 10 ns after a rising edge. Each case is a named check, and the testbench
runs every case whatever the result of the earlier ones. It ends with the line
``failing checks: N`` and one ``failed: NAME`` line for each failing check.

Where a case expects ``ready`` to rise, it must rise after the expected edge
and within half a period of it. The flip-flop switches on that edge, and the
gate model adds 1 ns for each cell, while a count that is one off moves the
rise by a whole period.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Check
     - What must hold
   * - ``reset``
     - ``ready`` is 0 at 15 ns, before the first clock edge, and is never X or
       Z after that
   * - ``power_on``
     - with ``en`` high from time zero and both detectors low, ``ready`` stays
       low while either detector is low and rises after both have risen
   * - ``count``
     - ``ready`` rises on edge ``SETTLE_COUNT + 2`` after the last reset input
       rises, at power-on in the low range and after a clock loss in the high
       range
   * - ``range_change_ready_high``
     - with ``ready`` high, a change of ``range_high`` drops ``ready`` within
       5 ns with no clock edge between, and ``ready`` rises again on edge
       ``RANGE_COUNT + 3``
   * - ``range_change_during_count``
     - a second change 40 periods into that count restarts it, so ``ready``
       rises on edge ``RANGE_COUNT + 3`` after the second change
   * - ``clock_stopped``
     - with the clock stopped and ``ready`` high, ``clock_good`` falling drops
       ``ready`` within 5 ns, and ``ready`` stays low for 200 ns with no clock
       edge
   * - ``detector_stuck``
     - with ``started_b`` held low, ``ready`` stays low for
       ``SETTLE_COUNT + 50`` periods
   * - ``en_low_during_count``
     - ``en`` low for ten periods, 50 periods into a count, keeps ``ready``
       low, and ``ready`` rises on edge ``SETTLE_COUNT + 2`` after ``en``
       returns
   * - ``range_change_during_startup``
     - a change 40 periods after a reset's release keeps the start-up count,
       so ``ready`` stays low until edge ``SETTLE_COUNT + 3`` after the change
       and rises there

The command bench ``benches/ready_logic.py`` compiles and runs the testbench
twice. The first run uses the RTL. The second uses the routed netlist
``build/flow/results/sky130hd/ready_seq/base/6_final.v``, which has no power
pins, with the kit's ``primitives.v`` and ``sky130_fd_sc_hd.v`` compiled with
``-DFUNCTIONAL -DUNIT_DELAY=#1``. It takes both counts from the RTL and
prints ``rtl_failing_checks`` and ``gate_failing_checks``. It exits non-zero
when a compile or a run fails, when the netlist is missing, or when the
``failing checks:`` line is missing. To run it on its own, type::

    python3 benches/ready_logic.py

Place and route
---------------

To place and route the block, type::

    make flow

The target runs OpenROAD-flow-scripts from its own tree (``$FLOW_HOME``) on
sky130hd with ``flow/ready_seq/config.mk`` and writes everything under
``build/flow``. The flow repairs at two corners of the kit's Liberty. The kit
has no library at 1.62 V or 125 C, so the nearest ones are used.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Setting
     - Value
   * - slow corner
     - ``sky130_fd_sc_hd__ss_100C_1v60.lib``
   * - fast corner
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
   * - hold margin
     - 0.1 ns
   * - die and core
     - 60 x 60 um, core from 5 um to 55 um, placement density 0.4
   * - excluded cells
     - the ``clkdlybuf4s``, ``dlygate`` and ``dlymetal`` delay cells and
       ``a2111oi_0``

The die holds one met4 and one met5 pair of the platform's power grid. The
cells are excluded because the layouts of ``clkdlybuf4s15_1`` and
``a2111oi_0`` break licon.8a in Magic's DRC of the kit (failure note Kit
cells failed Magic's DRC in the ready flag).

``flow/ready_seq/constraint.sdc`` sets a 50 ns clock with 0.2 ns of setup and
0.05 ns of hold uncertainty. The inputs have no timing relation to ``clk``, so
every path from an input, and every path to ``ready``, is bounded by a 10 ns
``set_max_delay`` with no hold check. The paths inside the clock domain are
timed as usual, including recovery and removal from the reset synchroniser to
the other flip-flops' clear pins.

Results
-------

The command bench ``benches/ready_flow.py`` reads the flow's results. It loads
one Liberty corner at a time in OpenROAD, with the committed constraints and
the flow's SPEF of the routed design (``6_final.spef``). Note that the flow
extracts one set of nominal wire parasitics, which serves at both corners. The
bench refuses a figure when ``check_setup`` reports an unconstrained endpoint.
Setup slack covers setup, recovery and the ``set_max_delay`` bounds, and hold
slack covers hold and removal.

DRC is counted twice. The first count is the router's final count, from its
log and its report. The second is Magic's full sky130A rule deck on the
flattened ``6_final.gds``, so that errors inside the kit's cells count too.
For LVS, Magic extracts the GDS, OpenROAD writes the routed netlist with power
pins, and netgen compares the two with the kit's ``sky130A_setup.tcl``. Cell
count and area take every cell of class CORE, which leaves out tap and fill
cells.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Figure
     - Value
     - Path or source
   * - setup slack, slow
     - 8.42 ns
     - ``range_last`` to ``ready``, against the 10 ns bound
   * - hold slack, slow
     - 0.31 ns
     - removal from ``reset_sync[1]`` at ``count[2]``
   * - setup slack, fast
     - 9.47 ns
     - ``ready_q`` to ``ready``
   * - hold slack, fast
     - 0.11 ns
     - removal from ``reset_sync[1]`` at ``count[2]``
   * - router DRC violations
     - 0
     - ``5_2_route.log`` and ``5_route_drc.rpt``
   * - Magic DRC errors
     - 0
     - ``drc(full)`` on the flattened GDS
   * - LVS
     - matched
     - netgen, "Circuits match uniquely"
   * - cell area
     - 851 um²
     - 78 cells
   * - flip-flops
     - 19
     - reset synchroniser 2, range synchroniser 2, range_last, range_fill 3,
       count 9, ready_q, from_reset
   * - failing checks, RTL
     - 0
     - ``ready_logic``
   * - failing checks, routed netlist
     - 0
     - ``ready_logic``

Inside the clock domain the worst setup slack at the slow corner is 46.5 ns,
from ``count[1]`` to ``count[8]``.

Every figure comes from the sign-off of the clean-clone ``.ci/run`` of commit
1e54f7f, which runs ``make flow`` and then both benches. ``make flow`` took
70 to 81 s of user CPU time in three runs on this host from an empty
``build/flow`` (``NUM_CORES=2``), while the counts were being sized, and the
two benches 1.6 s and 5.0 s (``signoff sim signoff/cgm_bias.toml ready_logic --corner tt`` and the
same for ``ready_flow``, commit 0cbccc8).

Sign-off
--------

Both benches are listed in ``signoff/cgm_bias.toml`` and run once, at tt,
because no device corner enters them. The rows ``ready_logic_rtl`` and
``ready_logic_gate`` allow no failing check. ``ready_setup_slow``,
``ready_hold_slow``, ``ready_setup_fast`` and ``ready_hold_fast`` need a slack
of at least 0 ns. ``ready_drc_router`` and ``ready_drc_magic`` allow no
violation, and ``ready_lvs`` needs a match.

The planted fault ``tests/faults/ready_reset_synchronous.patch`` takes every
reset of the block on a clock edge. On the RTL it fails the checks
``reset``, ``power_on``, ``clock_stopped``, ``detector_stuck``,
``en_low_during_count`` and ``range_change_during_startup`` (a run of the
testbench on a patched copy of commit 6238cad), so the row
``ready_logic_rtl`` must fail. The routed
netlist in ``build`` is not rebuilt for it.

CI runs ``make flow`` after the core pair's layout and extraction, so both
benches find the flow's results.
