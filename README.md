# ludlow-bias

ludlow-bias is a constant-transconductance bias generator for SKY130 (sky130A). It holds the gm of matched nfet_01v8 devices at fck·Cs, 200 uS with Cs = 10 pF or 100 uS with Cs = 5 pF, where fck is the 20 MHz system clock. Its clients are gm-C filters and error-amplifier input pairs, whose poles then stay put over process, supply and temperature. The generator runs from 1.62 to 1.98 V and -40 to 125 C.

Two identical K = 4 constant-gm cores set the gm. The resistor of each core is a switched cap_mim_m3_1 capacitor with a shunt capacitor CB, and the two cores run on anti-phase clocks so that their switching ripple cancels in the summed current. A static pin switches Cs and the core mirror ratio between the two ranges. A cascoded mirror behind an RC filter copies the sum to four sink outputs, each the tail current of a client pair. The en pin shuts the generator down: the clock is gated off at the input of clk_nov, and every branch is pulled to its off rail.

```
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
```

## Results

The figures below come from the sign-off in the clean-clone `.ci/run` of commit 1e54f7f on 2026-12-25, the first with the ready flag, with an empty HOME. Both configurations end SIGNOFF PASS with nothing of theirs in `signoff/pending`, and the logs are `build/signoff_cgm_bias.log` and `build/signoff_cgm_corepair.log`. The core pair (both cores, their arrays, start-up circuits, shutdown devices and the ready logic's input cells) is simulated from its drawn layout, extracted with capacitance. The clock generator, bias_dist and the top level are simulated from their schematics, so signoff marks the rows of `signoff/cgm_bias.toml` as met on the schematic, and the ready logic runs as RTL in ngspice's d_cosim. Each gm figure is the worst of the four replicas against fck·Cs, with Cs measured at the corner on the netlist under test. Every row of the specification runs with en high. The margin is the distance from the worst figure to the nearest limit, in the row's unit, and the column "Before ready" gives the worst figure of the clean-clone run of commit 97dabd3, before the ready flag.

| Row | Limit | Worst figure | Corner | Margin | Before ready | Source |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical | ±10% | -1.22% (+0.85% in the high range) | tt, low range | 8.78 points | -1.23% | extracted pair |
| gm_accuracy | ±10% | +7.31% (-6.21% at ss_hot) | ff_cold, high range | 2.69 points | +7.31% | extracted pair |
| ripple | 1% pk-pk | 0.042% | ss_hot, high range | 0.958 points | 0.042% | extracted pair |
| ripple_stretch | 0.3% pk-pk | 0.042% | ss_hot, high range | 0.258 points | 0.042% | extracted pair |
| power | 1.0 mW | 0.413 mW | tt, high range | 0.587 mW | 0.411 mW | extracted pair |
| supply | 2% | 1.69% | ss_hot, high range | 0.31 points | 1.74% | extracted pair |
| startup | 15 us | 10.86 us | ss_hot, low range | 4.14 us | 10.90 us | extracted pair |
| range_settle | 10 us | 3.6 us | ss_cold | 6.4 us | 3.6 us | extracted pair |
| loop_stability | 10% | 0.43% | ff_hot | 9.57 points | 0.42% | extracted pair |
| startup_mismatch | ±15%, 20 seeds a range | -10.59% | ss_cold, low range, sample 4 | 4.41 points | -10.40% | extracted pair |
| mismatch_stretch | 1% sigma | 0.86% | ss_cold, low range, 20 samples | 0.14 points | 0.68% | extracted pair |
| model_agreement | 3% | 1.65% (model below the transistors) | ff_hot, high range, at 16 MHz | 1.35 points | 1.68% | model against extracted pair |

The mismatch rows moved, and mismatch_stretch lost more than a tenth of its margin. The input cells add two devices to each core's detector, and ngspice draws mismatch in device order, so the samples draw other values, as they did when the en input added devices (failure note Mismatch margins shrank with new draws). No run without the cells was made to confirm it. The supply row gained 0.05 points. The other rows moved by less than a tenth of their margins.

The rows of the project's own for the en and ready pins are in the same configuration, unlocked:

| Row | Limit | Worst figure | Corner | Margin |
| --- | --- | --- | --- | --- |
| shutdown | 1 uA at tt | 0.037 uA | tt, high range | 0.963 uA |
| shutdown_stretch | 0.1 uA at tt | 0.037 uA | tt, high range | met |
| wake | 15 us | 11.83 us | ss_hot, low range | 3.17 us |
| wake_stretch | 5 us | 11.83 us | ss_hot, low range | missed at every corner (5.44 us at best, ff_cold, high range) |
| sleep | 2 us | 0.33 us | ff_hot, low range | 1.67 us |
| sleep_peak | 110% | 100.3% | ff_cold, low range | 9.7 points |
| pulse | ±1% after a 100 ns en-low pulse | -0.093% | ss_hot, high range | 0.907 points |
| ready_margin_startup | ready after the last output's 1% settle | 3.09 us after it | ss_hot, low range | 3.09 us |
| ready_rise_startup | 25 us after the ramp | 14.95 us | ss_cold | 10.05 us |
| ready_early_startup | no sample with ready high and an output outside 1% | 0 | every corner, both ranges | met |
| ready_margin_wake | ready after the last output's 1% settle | 3.13 us after it | ss_hot, low range | 3.13 us |
| ready_rise_wake | 25 us after en | 15.60 us | ss_cold | 9.40 us |
| ready_early_wake | no sample with ready high and an output outside 1% | 0 | every corner, both ranges | met |
| ready_fall_sleep | 1 us after en falls | 8.8 ns | ss_cold | 0.99 us |
| ready_margin_range | ready after the last output's 1% settle | 1.35 us after it | ss_hot | 1.35 us |
| ready_early_range | no sample with ready high and an output outside 1% | 0 | every corner | met |
| ready_logic_rtl, ready_logic_gate | no failing check of the ready testbench | 0 and 0 | RTL and routed netlist | met |
| ready_setup_slow, ready_setup_fast | slack at least 0 | 8.42 and 9.47 ns | slow and fast Liberty | met |
| ready_hold_slow, ready_hold_fast | slack at least 0 | 0.31 and 0.11 ns | slow and fast Liberty | met |
| ready_drc_router, ready_drc_magic, ready_lvs | no DRC error, LVS matched | 0, 0, matched | routed ready flag | met |

The planted faults are caught in the same run: timer_pullup_on (the clock-loss timers' pull-ups left on in shutdown) reads 1.51 uA, sink_unit_count (three units in one sink) gives -17.95% of gm at tt, pair_phases_shorted draws 5.03 mW at tt against 1 mW, ready_reset_synchronous (the ready logic's reset taken on a clock edge) fails 6 checks of the ready testbench, and m2d_pocket_on_vss fails LVS of the drawn pair.

`signoff/cgm_corepair.toml` holds the drawn pair's own rows in the same run: gm_accuracy +7.31% at ff_cold and ripple 0.041% at ss_hot, both in the high range, with zero DRC errors in both decks and an LVS match (208 devices, 10 ports). It ends SIGNOFF PASS.

The start-up from a 5 us ramp at ss_hot (res high, 125 C), the case of the slowest bias_dist filter, is also the slowest start-up above, 10.86 us after the ramp ends against 15 us, and the slowest wake, 11.83 us after en rises.

The clients must use the unit device of the replica, an nfet_01v8 of W = 14 um and L = 4 um drawn as the core draws it, with its diffusion ending 0.29 um from each gate edge (sa = sb = 0.29 um), because the generator holds gm at fck·Cs for that device only.

CI run time: the clean-clone `.ci/run` of commit 1e54f7f spent 93.1 CPU-minutes of user time and 14.7 minutes of wall time on 8 cores, within the budget of 100 CPU-minutes. The sign-off of `signoff/cgm_bias.toml` took 737 s of wall time and that of `signoff/cgm_corepair.toml` 67 s. The clean-clone `.ci/run` of commits f844782 and 7def84b, whose changes after 1e54f7f are documents and the sharing of bench helpers, gave every figure of both sign-offs equal to the digit and spent 90.8 and 89.7 CPU-minutes (14.4 and 14.2 minutes). That leaves 7 to 10% of the budget, not the 15% that it asks for (85 CPU-minutes), and the cost table of the Benches document (Run time, Cost of a CI run) sums the same benches at tt, one run at a time, to more. The shortfall stays open in `signoff/pending` with the attempts made on it. The clean-clone run of commit 97dabd3, before the ready flag, spent 89.8 CPU-minutes and 15.0 minutes. The host's speed drifts by tens of percent over a day here, so a single run is a loose measure. The clean-clone `.ci/run` of commit 9e9e036 on 2026-12-25, whose changes after 7def84b are documents alone, ended SIGNOFF PASS on both configurations with every sign-off figure equal to that of 7def84b at the digits given above, but spent 159.4 CPU-minutes of user time and 24.8 minutes of wall time, over the budget: on that host the steady bench of the drawn pair at tt (`signoff sim signoff/cgm_corepair.toml steady --corner tt -j 1`) took 74.8 s of CPU against the 43.1 s of the cost table, and the sign-off of `signoff/cgm_corepair.toml` 116 s against 67 s.

## Layout

The core pair is drawn by `layout/cgm_corepair.tcl` and described in `doc/layout.rst`. It covers 260 x 294.4 um, 76,544 um² (the area figure of the sign-off above). That is above the 0.05 mm² estimate of the plan, because the varactors of CG and CB alone take 40,000 um² of gate under the MIM arrays. The extraction holds 7,291 fF of wiring capacitance (the wiring figure of the same sign-off), mostly on src (the CB plates and varactor wiring) and gate_n, which both carry tens of picofarads of their own (1.73 and 0.55 pF a core in the extraction of commit a0abf2b, before the shutdown devices). Only the picture `doc/cgm_corepair.png` is committed, never the GDS.

The ready logic is placed and routed by `make flow` on a 60 x 60 um sky130hd die with 851 um² of cells (the ready_flow figure of the CI run of commit 1e54f7f, `doc/ready_logic.rst`). Its GDS stays in `build/flow` and is not drawn into a top cell yet.

![cgm_corepair](doc/cgm_corepair.png)

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 20 MHz system clock, CMOS levels. If it stops, clk_nov drives the phases from its own ring at 5.7 to 14.5 MHz within 0.7 us: the outputs fall to between 4.6% and 66% of their value and come back within 1% in at most 5.8 us once clk returns (Mode changes document) |
| range_high | input | static. 1 selects Cs = 10 pF (200 uS), 0 selects Cs = 5 pF (100 uS) |
| en | input | 1 runs the generator, 0 shuts it down with clk still running (Shutdown, below). It drives one inverter, so it draws no current at either level |
| iout1 to iout4 | output | sinks of 2·I1 each, about 50 uA in the high range and 13 uA in the low range at typical |
| ready | output | CMOS at vdd. 1 once every output has settled within 1%; 0 in shutdown, during start-up, after a range change until the outputs settle again, and while the clock is lost; at power-up this holds for a 5 us supply ramp, not for a slower one (Ready, below) |

## Shutdown

With en low the clock is gated off at the input of clk_nov while the system clock keeps running, ph2 stays on and ph1 off, each core's gate_p and cascode bias sit at vdd and its gate_n, cascode bias and src at vss, the start-up detectors and clock-loss timers have their pull-ups off and their nodes clamped, and bias_dist's input and cascode bias are pulled to vss. The generator then draws 0.037 uA at tt (0.032 uA of it the leakage of clk_nov) and up to 7.1 uA at ff_hot, where the short pfets of the clock generator leak. When en rises, each start-up detector kicks its core and the outputs are within 1% of their value after 5.4 to 11.8 us. When en falls they are below 1% within 0.33 us and never rise above 100.3% of their value on the way. A 100 ns en-low pulse at ss_hot pulls gate_n from 0.91 V to 5 mV, so the core restarts through its detector and settles 0.09% from its value before. Every figure is from the clean-clone CI run of commit 1e54f7f, and the datasheet gives them at every corner.

![wake and sleep](doc/plots/enable.png)

## Ready

ready rises once every output has settled within 1% of its value (at power-up this holds for a 5 us supply ramp; from a 50 us ramp at ff_hot ready rose before the outputs settled, so it is no power-good signal for a slower supply), and falls in shutdown, at a range change and when the clock is lost. The logic, `ready_seq`, counts 262 periods of the gated clock from the release of its one reset (en low, the clock-loss flag, or either start-up detector reporting zero current), or 107 periods after a range change, and drops ready at once when range_high moves. In the clean-clone CI run of commit 1e54f7f ready rose 3.09 to 8.67 us after the last output settled after the supply ramp or en, within 14.95 us of the ramp and 15.60 us of en, 1.35 to 2.07 us after the outputs settled after a range step, and was never high while an output was outside 1%. It fell 6 to 9 ns after en fell and 3 ns after a range step. The datasheet gives the timing at every corner, and `doc/ready_logic.rst` describes the logic, its testbench and its place and route. The routed block has 78 cells on 851 um² of sky130hd, with 8.42 ns of setup slack at the slow corner and 0.11 ns of hold slack at the fast one.

![ready at start-up](doc/plots/ready.png)

## Blocks

| Cell | Source | Content |
| --- | --- | --- |
| cgm_core | `xschem/cgm_core.sch` | M1 and the four units of M2 (body on its source), the cascode MC2 in M2's pocket with its bias branch MPN and MBD, wide-swing cascoded pfet_01v8_lvt mirror with the range-switched unit, cascode bias, CG, and the shutdown pulls on gate_p, vcp, gate_n, vcn and src |
| sc_res | `xschem/sc_res.sch` (written by `scripts/sc_res_schematic.py`) | two 5 pF halves of Cs with equal connect and discharge switches, range gating, CB |
| clk_nov | `xschem/clk_nov.sch` (written by `scripts/clk_nov_schematic.py`, which `make netlists` runs again when the script changes) | en input and buffer, glitch-free clock gate, non-overlapping two-phase clock, with two clock-loss timers and a fallback ring that drives the phases while clk is stopped, and the gated clock and clock-loss flag buffered for the ready logic |
| cgm_startup | `xschem/cgm_startup.sch` | zero-current detector made of two copies of M1, kick on gate_p, pull-up off and detect clamped in shutdown, and an inverter that gives the ready logic its started input |
| bias_dist | `xschem/bias_dist.sch` | cascoded input diode, res_high_po filter, four cascoded sinks, shutdown pulls on the input, cascode bias and pbias |
| cgm_corepair | `xschem/cgm_corepair.sch`, drawn by `layout/cgm_corepair.tcl` | both cores with their resistors and start-up circuits |
| ready_seq | `rtl/ready_seq.sv`, placed and routed by `make flow` (`flow/ready_seq/`) | ready flag logic: one asynchronous reset released through a two-flop synchroniser, range_high synchroniser, terminal counts (`doc/ready_logic.rst`) |
| cgm_bias | `spice/cgm_bias.spice` | top level |
| model | `model/cgm_bias.sv` | real-number SystemVerilog model of gm and the sink currents with their start-up after en, and of ready with the counts of the ready logic, calibrated at each corner by the model bench (`doc/datasheet.rst`, Model) |

Each size is explained by the text beside its device in the schematic. The leaf cells are netlisted by `scripts/netlist.py`, which runs xschem with the kit's xschemrc and checks the port order against the symbol.

## Using it

The project needs ngspice (with its d_cosim support for Icarus), xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), Yosys, OpenROAD and `signoff` on the PATH, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib (for the plots). `signoff` is the sign-off tool of the project. It simulates the benches at every corner of `signoff/cgm_bias.limits.toml` and `signoff/cgm_corepair.limits.toml`, checks the drawn pair's DRC and LVS, and holds each figure to the specification, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only items listed in `signoff/pending`. That file also holds the project's own open items, which CI prints: today the solver errors of the bias_dist block deck in `make crossings` and the CPU margin of the cost table.

To run the whole circuit at typical in both ranges and print gm and ripple, type:

    make typical

To run the tests of the measurement code, type:

    make test

The datasheet, `doc/datasheet.rst`, gathers every row with its worst figure, the clock requirements, the model, the plots, the noise estimate, the sinks' output characteristic and the comparison with a resistor beta multiplier.

`make layout` draws the core pair into `build/layout/cgm_corepair.gds`, and `make extract` writes the netlist of the drawn pair that the benches simulate (`doc/layout.rst`). `make flow` places and routes the ready logic on sky130hd into `build/flow` (`doc/ready_logic.rst`). `make signoff` runs every configuration whole, and `.ci/run` does all of it from a clean build as CI does. The benches are described in `doc/benches.rst`, the design review in `doc/design_review.rst`, and the design failures met so far in `doc/failures/`.

Longer runs stay outside CI, and their results are recorded in `doc/`:

| Target | What it runs | Record |
| --- | --- | --- |
| `make crossings` | the block testbenches and the whole circuit at supply, temperature and passive corners that cross the locked ones | `doc/crossings.rst` |
| `make modes` | the clock held high and low, the clock stopped with ready high, the range switched and en pulsed low during the supply ramp, and a 50 us supply ramp | `doc/mode_changes.rst` |
| `make mc` | the start-up under mismatch with 60 fixed seeds in each range at ss_cold (200 in the recorded run, `make mc MC_SAMPLES=200`) | `doc/mismatch.rst` |
| `make sweeps` | the model bench at every corner, then the calibrated real-number model over clock (5 to 40 MHz), temperature and supply | `doc/model_sweeps.rst` (generated) |
| `make alternative` | the same core pair on a res_high_po resistor in place of each switched array, at every corner | `doc/alternative.rst` |
| `make noise` | the output current noise estimate, `.noise` with each array replaced by its resistance | `doc/noise.rst` |
| `make sink` | the current of iout1 against its voltage from 0 to 1.8 V at tt, ss_hot and ff_cold, DC with each array replaced by its resistance, and the 1% compliance voltage | `doc/sink.rst` and `doc/plots/sink.png` (generated) |
| `make plots` | the datasheet plots from a kept sign-off run, `make sweeps` and `make mc` | `doc/plots/` |
