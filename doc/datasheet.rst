ludlow-bias datasheet
=====================

ludlow-bias is a constant-transconductance bias generator for SKY130 (sky130A).
It holds the gm of matched nfet_01v8 devices at fck·Cs: 200 uS with Cs = 10 pF
(high range) or 100 uS with Cs = 5 pF (low range), where fck is the 20 MHz
system clock. Because Cs is a MIM capacitor, the gm/C of a client's gm-C stage
with a MIM load holds over process, supply and temperature, which a client's own
res_high_po beta multiplier cannot do.

Two K = 4 constant-gm cores set the gm. The resistor of each core is a switched
cap_mim_m3_1 array with a shunt capacitor CB, and the two cores run on
anti-phase clocks so that their switching ripple cancels in the summed current.
A cascoded mirror behind an RC filter copies the sum to four sink outputs, each
the tail current of a client pair.

The en pin shuts the generator down: the clock is gated off at the input of
clk_nov while the system clock keeps running, and every branch is pulled to
its off rail (Shutdown, wake and sleep). The ready pin tells the system when the
outputs can be used (Ready).

::

   clk ─▶ clk_nov ─ ph1, ph2 ─┬──────────────────────────────┐
   en ──▶ (clock gate,        ▼                              ▼
           en buffer)  sc_res A (con=ph1, dis=ph2)    sc_res B (con=ph2, dis=ph1)
             │             │ src                          │ src
             │         cgm_core A ◀─ cgm_startup A    cgm_core B ◀─ cgm_startup B
             │ en_buf,     │ out (I1)   started_a ─┐      │ out (I1)  started_b ─┐
             │ en_n to     └──────────────┬────────┼──────┘                      │
             │ every leaf                 ▼ 2·I1   ▼                             │
             └─────────────▶ bias_dist         ready_seq ◀───────────────────────┘
                       (RC bias-line filter)       │    also ready_clk and clock_good
                                  ▼                │    from clk_nov, en_buf, range_high
               iout1  iout2  iout3  iout4          ▼
               (sinks, 2·I1 each)                ready

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - input
     - 20 MHz system clock, CMOS levels (see Clock requirements)
   * - range_high
     - input
     - static; 1 selects Cs = 10 pF (200 uS), 0 selects Cs = 5 pF (100 uS)
   * - en
     - input
     - 1 runs the generator, 0 shuts it down with clk running; one inverter,
       no current at either level
   * - iout1 to iout4
     - output
     - current sinks, each the tail of one client pair
   * - ready
     - output
     - CMOS at vdd; 1 once every output has settled within 1% of its value,
       0 in shutdown, during start-up, after a range change until the
       outputs settle again, and while the clock is lost. At power-up this
       holds for a 5 us supply ramp, not for a slower one (Ready)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Clock
     - 20 MHz, 50% duty cycle, edges of about 0.5 ns
   * - Sink compliance
     - tested with each sink's replica tail at 0.32 to 0.55 V over the five corners (replica drains at 1.2 V, gates at 1.3 V; steady bench, CI 1e54f7f)
   * - Client device
     - nfet_01v8, W = 14 um, L = 4 um, sa = sb = 0.29 um (see Unit device)

The generator is judged at five corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, res and cap high), ss_hot (ss, 1.62 V, 125 C, res and cap high), ff_cold
(ff, 1.98 V, -40 C, res and cap low) and ff_hot (ff, 1.98 V, 125 C, res and cap
low).

Specification
-------------

Every row of the specification is in the table below, from the sign-off of
the clean-clone CI run of commit 1e54f7f on 2026-12-25 (``signoff run
signoff/cgm_bias.toml``), the first with the ready flag, which ends SIGNOFF
PASS. Every row runs with en high. The core pair is the drawn
layout extracted with capacitance and the clock generator, bias_dist and top
level are schematics, so "extraction" below means that mixture. The plots of
start-up, range step, ripple, wake and ready are drawn from the same run, the
mismatch plot from ``make mc`` and the model sweeps from ``make sweeps`` on the
tree of commit e4787d7, before the en input. The margin is
the distance from the worst figure to the nearest limit, in the row's unit.

.. list-table::
   :header-rows: 1
   :widths: 17 14 20 17 11 10 11

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Margin
     - Source
     - Run
   * - function_typical
     - ±10%
     - -1.22%
     - tt, low range
     - 8.78 points
     - extraction
     - CI 1e54f7f
   * - gm_accuracy
     - ±10%
     - +7.31%
     - ff_cold, high range
     - 2.69 points
     - extraction
     - CI 1e54f7f
   * - ripple
     - 1% pk-pk
     - 0.042%
     - ss_hot, high range
     - 0.958 points
     - extraction
     - CI 1e54f7f
   * - ripple_stretch
     - 0.3% pk-pk
     - 0.042%
     - ss_hot, high range
     - 0.258 points
     - extraction
     - CI 1e54f7f
   * - power
     - 1.0 mW
     - 0.413 mW
     - tt, high range
     - 0.587 mW
     - extraction
     - CI 1e54f7f
   * - supply
     - 2%
     - 1.69%
     - ss_hot, high range
     - 0.31 points
     - extraction
     - CI 1e54f7f
   * - startup
     - 15 us
     - 10.86 us
     - ss_hot, low range
     - 4.14 us
     - extraction
     - CI 1e54f7f
   * - range_settle
     - 10 us
     - 3.6 us
     - ss_cold
     - 6.4 us
     - extraction
     - CI 1e54f7f
   * - loop_stability
     - 10%
     - 0.43%
     - ff_hot
     - 9.57 points
     - extraction
     - CI 1e54f7f
   * - startup_mismatch
     - ±15%, 20 seeds a range
     - -10.59%
     - ss_cold, low range, sample 4
     - 4.41 points
     - extraction
     - CI 1e54f7f
   * - mismatch_stretch
     - 1% sigma
     - 0.86%
     - ss_cold, low range
     - 0.14 points
     - extraction
     - CI 1e54f7f
   * - model_agreement
     - 3%
     - 1.65%
     - ff_hot, high range
     - 1.35 points
     - model against extraction
     - CI 1e54f7f

The drawn pair's own configuration, ``signoff/cgm_corepair.toml``, holds
gm_accuracy (+7.31%, ff_cold) and ripple (0.041%, ss_hot) in the high range on
the same extraction, with zero DRC errors and an LVS match, in the same run.
The two mismatch rows draw other values since the en input and the ready
logic's input cells added devices (failure note Mismatch margins shrank with
new draws). Under mismatch,
``make mc`` with 200 fixed seeds a range at ss_cold gives a worst gm error of
-9.36% (low range, sample 188) and sigmas of 2.18% (low) and 1.37% (high), as
the Mismatch document records.

Typical figures
---------------

.. list-table:: At tt, 1.8 V and 27 C (steady bench, CI 1e54f7f, extraction)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Low range
     - High range
   * - Switched capacitance Cs
     - 5.32 pF
     - 10.56 pF
   * - Replica gm (target fck·Cs)
     - 105.06 uS (106.36 uS)
     - 213.00 uS (211.21 uS)
   * - Sink current
     - 14.8 uA
     - 55.0 uA
   * - Power from vdd
     - 0.135 mW
     - 0.413 mW
   * - Supply current with en low (shutdown bench)
     - 0.036 uA
     - 0.037 uA

Shutdown, wake and sleep
------------------------

en low shuts the generator down while the system clock keeps running at
20 MHz. A set-reset latch at the input of clk_nov, set or reset only while clk
is low, gates the clock, so its phases stop with ph1 off and ph2 on. Each
core's gate_p and cascode bias vcp are pulled to vdd and its gate_n, cascode
bias vcn and src to vss, which with ph2 on also grounds the plates of both
arrays. The start-up detectors and clock-loss timers have their pull-ups
turned off at the gate and their nodes clamped to vss, and bias_dist's input,
cascode bias and pbias go to their off rails, so no node that a gate reads
floats. en drives one inverter, and clk_nov buffers it as en_buf and en_n for
every leaf.

When en rises, each start-up detector finds its core at zero current and kicks
it, and the core regenerates to its operating point. The kick briefly drives
the outputs to several times their value before the cores settle, as in a
start-up from the supply (the picture below), so a client should not rely on
its bias until the wake time has passed. When en falls, the outputs die
within a few hundred nanoseconds without overshoot.

.. list-table:: Shutdown, wake and sleep, low / high range (``enable`` bench, CI 1e54f7f)
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Corner
     - Supply current, en low
     - Wake to 1%
     - Sleep to 1%
     - Highest after en falls
   * - tt
     - 0.051 / 0.052 uA
     - 9.08 / 7.61 us
     - 0.29 / 0.18 us
     - 100.1 / 100.0%
   * - ss_cold
     - 0.040 / 0.040 uA
     - 9.85 / 8.69 us
     - 0.27 / 0.16 us
     - 100.1 / 100.0%
   * - ss_hot
     - 0.160 / 0.183 uA
     - 11.83 / 10.59 us
     - 0.33 / 0.25 us
     - 100.0 / 100.0%
   * - ff_cold
     - 0.060 / 0.060 uA
     - 6.59 / 5.44 us
     - 0.29 / 0.16 us
     - 100.3 / 100.0%
   * - ff_hot
     - 6.15 / 7.08 uA
     - 9.31 / 7.88 us
     - 0.33 / 0.22 us
     - 100.1 / 100.0%

The limits of the project's own rows are 1 uA of supply current at tt (goal
0.1 uA), 15 us of wake (goal 5 us), 2 us of sleep and 110% after en falls.
Every corner meets them except the wake goal. The wake follows the start-up
from the supply, which is as slow: 10.86 us after a 5 us ramp at ss_hot in the
low range. The enable bench reads the supply current with steps of up to 5 ns,
which counts the charge of the clock pin's gates less finely than the
shutdown bench's 2 ns steps. At tt that bench gives 0.036 uA (low range) and
0.037 uA (high range), against 0.051 and 0.052 uA here, and it is the one that
the shutdown rows judge. The current at ff_hot is the off current of clk_nov's
L = 0.15 pfets at 125 C.

.. list-table:: Supply current with en low at tt, each leaf through its own ammeter (``shutdown`` bench, CI 1e54f7f, high range)
   :header-rows: 1
   :widths: 40 30 30

   * - Leaf
     - Budget
     - Measured
   * - clk_nov (clock gate, timers, ring, en buffer, ready outputs)
     - 0.5 uA
     - 0.032 uA
   * - cgm_corepair (both cores, arrays, detectors and input cells)
     - 0.4 uA
     - 0.0056 uA
   * - bias_dist
     - 0.1 uA
     - 0.00002 uA
   * - ready_seq (kit cells, estimate)
     - in the total
     - 0.0002 uA
   * - Total
     - 1.0 uA
     - 0.037 uA

The ready logic runs as RTL in the transient benches, so its line is the
leakage of its routed cells in the kit's tt Liberty, 0.38 nW at 1.8 V, from
OpenSTA (``report_power`` with every activity at zero on the flow's
``6_final.v``, built by ``make flow`` on commit f844782). Its clock is gated
off with en low, so it draws no switching current.

A 100 ns en-low pulse in operation at ss_hot in the high range, where gate_n
is highest and the pulls weakest, brings gate_n from 0.911 V to 5 mV within
the pulse. The detector then kicks the core (detect rises to 1.62 V), the
outputs are back within 1% after 10.7 us and settle 0.093% below their value
before the pulse (``enable_pulse`` bench, CI 1e54f7f). en pulsed low during a
supply ramp ends in the same settled state within 11.5 us of the ramp's end at
every corner (Mode changes document).

.. image:: plots/enable.png
   :alt: wake and sleep at ss_hot, low range

Ready
-----

ready tells the system when the four outputs can be used. It is 1 once every
output has settled within 1% of its value, and 0 in shutdown, during start-up,
after a range change until the outputs settle again, and while the clock is
lost. It is driven by ``ready_seq``, a block of 78 sky130hd cells (851 um²)
clocked by the gated clock. The block has one reset, asserted at once on every
flip-flop and released through a two-flop synchroniser: en low, clk_nov's
clock-loss flag, or either start-up detector reporting zero current. The
detectors cannot release until the supply carries the cores, so they also
serve as the power-on reset with en tied high. The counts were sized on a
5 us supply ramp. From the 50 us ramp at ff_hot in the low range, ready rose
before the ramp ended, while the outputs were still far below their value.
With a slower supply, do not use ready as a power-good signal. ready rises
262 clock periods (13.1 us) after the reset releases. A change of range_high
drops ready at once and restarts the count with 107 periods (5.35 us), or with
the full 262 if ready had not risen since the reset. range_high must hold each
level for at least two clock periods to be seen.

The counts are 1.3 times the worst time from the reset's release to the 1%
settle of every output (10.07 us, ss_hot, low range, after the supply ramp)
and from a range change to the settle (4.09 us at ss_hot in the run that sized it, 4.10 us in the run below). The table gives
ready's timing at every corner. The margin is the time from the last output's
settle to ready's rise. In every run no sample had ready high while an output
was outside 1% of its final value.

.. list-table:: ready after the supply ramp, en and a range step, low / high range (CI 1e54f7f)
   :header-rows: 1
   :widths: 12 16 16 16 16 12 12

   * - Corner
     - Rise after the ramp
     - Margin after the ramp
     - Rise after en
     - Margin after en
     - Fall after en falls
     - Margin after a range step
   * - tt
     - 13.60 / 13.60
     - 5.43 / 6.92
     - 14.55 / 14.55
     - 5.48 / 6.94
     - 7 / 7 ns
     - 1.77 us
   * - ss_cold
     - 14.95 / 14.95
     - 5.77 / 6.92
     - 15.60 / 15.60
     - 5.75 / 6.92
     - 9 / 9 ns
     - 1.68 us
   * - ss_hot
     - 13.95 / 13.95
     - 3.09 / 4.32
     - 14.95 / 14.95
     - 3.13 / 4.37
     - 9 / 9 ns
     - 1.35 us
   * - ff_cold
     - 13.15 / 13.15
     - 7.18 / 8.47
     - 14.10 / 14.10
     - 7.52 / 8.67
     - 6 / 6 ns
     - 2.07 us
   * - ff_hot
     - 13.00 / 13.00
     - 3.89 / 5.50
     - 14.30 / 14.25
     - 4.99 / 6.38
     - 6 / 6 ns
     - 1.44 us

Times are in microseconds unless marked. After a range step ready falls 2.8 to
3.0 ns after range_high moves and rises 5.45 us after it, in both directions.
With the clock stopped in operation at ss_hot, ready falls 5 ns after the
clock-loss flag, which comes 0.58 us after the last edge, and rises again
14.2 us after the clock returns, 7.9 us after the outputs are back within 1%
(Mode changes document). The limits of the project's own rows are a margin of
at least 0, a rise within 25 us of the ramp or en, and a fall within 1 us of
en falling. A client that sequences its error amplifiers on ready therefore
waits at most 15.6 us after en at any corner.

.. image:: plots/ready.png
   :alt: ready against the four outputs at start-up, ss_hot, low range

The block was placed and routed by OpenROAD-flow-scripts on sky130hd
(``make flow``). At the kit's slow Liberty (ss, 100 C, 1.60 V) its worst setup
slack is 8.42 ns and its worst hold slack 0.31 ns, and at the fast Liberty
(ff, -40 C, 1.95 V) 9.47 and 0.11 ns. The router and Magic's full DRC find no
error, and its extraction matches the flow's netlist in netgen (CI 1e54f7f,
the ``ready_flow`` bench). The Ready logic document gives the details.

Area
----

The drawn core pair covers 260 x 294.4 um (76,544 um²), its shutdown devices and the ready logic's input cells included. The ready logic is placed and routed on a 60 x 60 um die, with 851 um² of cells. The clock generator and
bias_dist are not drawn yet. The layout is described in the Layout document.

.. image:: cgm_corepair.png
   :alt: layout of cgm_corepair

Unit device
-----------

The generator holds gm at fck·Cs for one device only, which the clients must
use for every matched pair: nfet_01v8 with W = 14 um and L = 4 um, drawn as the
core draws its units, with its diffusion ending 0.29 um from each gate edge
(sa = sb = 0.29 um). A device of another size or layout gets a gm that scales
with its own W/L and stress, and loses the tracking with Cs.

Clock requirements
------------------

The generator needs the 20 MHz clock running. gm scales with fck (the model's
gm against the clock is in the Model sweeps document). If clk stops, clk_nov
sees it within 0.27 to 0.68 us and drives the phases from its own ring at 5.7
to 14.5 MHz, below 20 MHz at every corner. The outputs then fall to between
4.6% and 66% of their value and never rise above it. When the clock returns,
the phases follow it within 7 ns of its first edge, and every output is back
within 1% in at most 5.8 us. These figures come from ``make modes`` on
2026-12-24, as the Mode changes document records. ready falls as soon as the
clock is flagged as lost and rises again once the ready logic's count has run
after the clock returns (Ready).

Model
-----

``model/cgm_bias.sv`` is a real-number SystemVerilog model of the generator
for system simulation. It measures fck from clk's rising edges and computes

* Rs = 1/(fck·Cs), with Cs of the selected range,
* gm = κ/Rs, where κ = kappa·(fck/f0)^-nu·(1 + kappa_t1·dT + kappa_t2·dT²)·(1 + kappa_v1·dV + kappa_v2·dV²),
* the sink current I = current_a·(gm/gm0)^m·(1 + current_t1·dT + current_t2·dT²)·(1 + current_v1·dV + current_v2·dV²),

with dT and dV taken from the reference point (f0 = 20 MHz and the corner's
temperature and supply), nu and m chosen below or above the reference, and
gm0 = kappa·f0·Cs. Both outputs settle to these values with the time constant
tau_s of the range, after a range change and after the supply rises above
vdd_on_v. Every parameter is read from a calibration file of "name value"
lines, and a missing, garbled or short file stops the simulation.

.. list-table:: Ports of the model
   :header-rows: 1
   :widths: 18 16 66

   * - Port
     - Type
     - Function
   * - clk
     - logic input
     - system clock; fck is taken from its last two rising edges
   * - en
     - logic input
     - 1 runs the generator; 0, X or Z holds gm and every sink at zero
   * - range_high
     - logic input
     - 1 selects the high range
   * - vdd
     - real input
     - supply in V
   * - temp
     - real input
     - temperature in C
   * - iout1 to iout4
     - real output
     - sink current in A, equal in all four
   * - gm
     - real output
     - gm of a client device in S
   * - ready
     - logic output
     - the ready flag, with the timing of the ready logic (Ready)

The model takes the ready logic's two counts as the parameters SETTLE_COUNT
and RANGE_COUNT, which have no default: compile it with the values of
``rtl/ready_seq.sv`` (``iverilog -P``), as the model bench does. Its ready is
held low while en is low, while the supply is below vdd_on_v and while clk has
had no rising edge for 0.5 us, and until release_s of the range after en
rises. ready then rises on clk's rising edge SETTLE_COUNT + 2 after the
release, drops at once on a range change, and rises again on edge
RANGE_COUNT + 3 after it (SETTLE_COUNT + 3 if it had not risen since the
reset). release_s comes from the model bench's wake run (Benches document,
Model ready flag).

While en is low, gm and every sink are exactly zero. When en rises they stay
at zero for the start-up delay delay_s of the selected range and then settle
with tau_s, so one tau_s after the delay they are 1 - 1/e of the way to their
values. When en falls they return to zero at once. A supply that rises above
vdd_on_v while en is high starts the outputs without a delay.

delay_s is chosen so that the model's sink current enters the band of 1%
around its settled value at the same time as the transistors' after en rises.
A first-order output that starts after delay_s enters that band at
delay_s + tau_s·ln 100, so delay_s = t_wake - tau_s·ln 100, where t_wake is
the time from en rising until the sink current of the wake run (below) stays
within 1% of its settled value. A circuit faster than tau_s·ln 100 would get a
delay of zero, which no corner needs. Only that point is matched. The
transistors' sink current rises to 4 (high range) and 16 (low range) times its
final value while the start-up detector kicks the cores, until 1.3 us after en
at tt, then falls back and climbs to its value as the cores regenerate. The
model's output stays at zero and then rises smoothly. These shapes are from
the enable bench run named below.

.. list-table:: Start-up and ready release after en, from the model bench at each corner (CI 1e54f7f)
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - tau_s low
     - t_wake low
     - delay_s low
     - release_s low
     - tau_s high
     - t_wake high
     - delay_s high
     - release_s high
   * - tt
     - 0.949 us
     - 9.27 us
     - 4.90 us
     - 1.37 us
     - 0.725 us
     - 7.76 us
     - 4.42 us
     - 1.35 us
   * - ss_cold
     - 0.945 us
     - 9.97 us
     - 5.62 us
     - 2.42 us
     - 0.757 us
     - 8.71 us
     - 5.22 us
     - 2.42 us
   * - ss_hot
     - 0.941 us
     - 11.95 us
     - 7.62 us
     - 1.78 us
     - 0.832 us
     - 10.68 us
     - 6.85 us
     - 1.76 us
   * - ff_cold
     - 0.962 us
     - 6.78 us
     - 2.35 us
     - 0.93 us
     - 0.658 us
     - 5.62 us
     - 2.59 us
     - 0.92 us
   * - ff_hot
     - 0.905 us
     - 9.49 us
     - 5.32 us
     - 1.11 us
     - 0.638 us
     - 8.09 us
     - 5.15 us
     - 1.09 us

The delay differs between the ranges by 0.2 to 0.8 us, more than the wake
run's own error, so each range has its own. The wake run replaces each
switched array by its resistance (see the Benches document). On the switched
generator, the enable bench of the same run gives a wake 0.02 to 0.21 us
shorter at every corner and range (9.08 and 7.61 us at tt, 11.83 and 10.59 us
at ss_hot), so the model enters the 1% band that much after the
transistors.

The model bench (``benches/model.py``) writes the calibration file at each
corner from block simulations through the netlists under test: Cs of each
range from an AC run of the array, κ and the sink current from operating
points of the generator with each array replaced by its resistance and both
phases held low at 10, 20 and 40 MHz, -40, 27 and 125 C and 1.62, 1.8 and 1.98 V, tau_s from the -3 dB
frequency of the sink current's response to a current into src, vdd_on_v
from a supply sweep, and delay_s from the wake run. It then runs the whole
generator on transistors at 16 MHz, a clock that no calibration point uses,
and compares gm. The model reads 0.44 to 1.65% below the transistors at every
corner and range but one (ss_hot, high range, 0.07% above), in the run named
under the table above, because the switched array of the running circuit
moves a little more charge than fck·Cs, which an operating point cannot show.

With en high, the model's start-up from the supply is the loop's small-signal
settling from the moment the supply passes vdd_on_v, so it is faster than the
transistors' start-up, which includes the start-up circuit's kick. The
fallback ring is not modelled, so with clk stopped the outputs hold their
last values.

.. image:: plots/gm_temperature.png
   :alt: gm error against temperature, model and transistors

The plot above is made by ``make gm_temperature`` from the calibrations of
``make sweeps`` and the steady bench of CI e4787d7. The model curves at ss and
ff, calibrated at the cold corner, pass near the transistor figure at the hot
corner.

Dynamic behaviour
-----------------

.. image:: plots/startup.png
   :alt: start-up from a 5 us supply ramp, ss_hot, low range

.. image:: plots/range_step.png
   :alt: range step, ff_hot

.. image:: plots/ripple.png
   :alt: output ripple over five clock periods, ss_hot, high range

.. image:: plots/mismatch.png
   :alt: gm error under mismatch, make mc, ss_cold

The first three plots show the transistor runs (extraction) of CI 1e54f7f at
the worst corner of their rows, and the last the 400 samples of ``make mc``
(extraction). ``make plots`` remakes them; each plot names its run.

Output characteristic
---------------------

Each output holds its current within 1% of its value at 0.9 V from its
compliance voltage up to 1.8 V. ``make sink`` sweeps iout1 from 0 to 1.8 V on
the whole generator at DC, with each switched array replaced by its resistance
1/(fck·Cs), the other three outputs on their replicas and the core pair from
its extraction. The replica voltage is the voltage of iout1 with its own
replica in place (gates at 1.3 V).

.. list-table:: Output characteristic of iout1 (make sink of 2026-12-24 on commit 34d38ae)
   :header-rows: 1
   :widths: 14 12 18 18 18 20

   * - Corner
     - Range
     - At 0.9 V (uA)
     - Compliance (V)
     - Rout (MOhm)
     - Replica voltage (V)
   * - tt
     - low
     - 14.75
     - 0.147
     - 25.5
     - 0.521
   * - tt
     - high
     - 53.85
     - 0.185
     - 11.9
     - 0.419
   * - ss_hot
     - low
     - 23.62
     - 0.187
     - 22.2
     - 0.505
   * - ss_hot
     - high
     - 101.82
     - 0.266
     - 9.9
     - 0.319
   * - ff_cold
     - low
     - 9.85
     - 0.124
     - 28.9
     - 0.526
   * - ff_cold
     - high
     - 32.93
     - 0.145
     - 12.8
     - 0.460

The compliance voltage is highest at ss_hot in the high range, where the sink
carries the most current. There the replica's tail sits only 53 mV above it,
and its current is 0.37% below the current at 0.9 V. If your client holds its
tail below the compliance voltage, its current falls more than 1% below these
figures. The Sink output characteristic document gives the definitions and the
run, and the plot below is made from the same run.

.. image:: plots/sink.png
   :alt: current of iout1 against its voltage, tt, ss_hot and ff_cold, both ranges

Output noise
------------

The output noise is an estimate, because ngspice has no periodic noise
analysis and its devices make no noise in a transient run. ``make noise`` runs
``.noise`` on the whole generator with each switched array replaced by its
equivalent resistance. From 1 kHz to 10 MHz a sink carries 8.6 to 43 nA rms,
at most 950 ppm of its current (ff_cold, low range). Flicker noise of the cores'
M1 devices leads at 1 kHz and the bias_dist filter resistor from 10 kHz to
1 MHz. The sampled kT/C noise of the array has, by hand, the density of the
resistor that replaces it, which makes under 1% of the total. The Output noise
document has the figures at every corner and the run that made them.

Against a resistor beta multiplier
----------------------------------

``make alternative`` runs the same core pair with each switched array replaced
by a res_high_po resistor of 1/(20 MHz·Cs) at typical, at the five corners. The
spread is the largest value over the smallest across the five corners.

.. list-table:: Spread over the five corners
   :header-rows: 1
   :widths: 28 18 27 27

   * - Figure
     - Range
     - Resistor core
     - This generator
   * - gm
     - low
     - 1.365 (-14.0 to +17.4%)
     - 1.215 (-10.1 to +9.2%)
   * - gm
     - high
     - 1.481 (-17.5 to +22.1%)
     - 1.298 (-12.7 to +13.3%)
   * - gm/C, MIM load
     - low
     - 1.736 (-23.5 to +32.9%)
     - 1.069 (-2.4 to +4.4%)
   * - gm/C, MIM load
     - high
     - 1.883 (-26.6 to +38.2%)
     - 1.144 (-7.0 to +6.4%)

The resistor core's figures come from ``signoff run
benches/alternative/alternative.toml -j 2`` on 2026-12-24 (schematic pair,
operating point and AC run), and this generator's from the steady bench of CI
e4787d7 (extraction, gm/C as gm/Cs). The Resistor alternative document gives
the figures at every corner.
