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

The figures below come from the sign-off in the clean-clone `.ci/run` of commit 97dabd3 on 2026-12-24, the first with the en input, with an empty HOME. Both configurations end SIGNOFF PASS with nothing of theirs in `signoff/pending`, and the logs are `build/signoff_cgm_bias.log` and `build/signoff_cgm_corepair.log`. The core pair (both cores, their arrays, start-up circuits and shutdown devices) is simulated from its drawn layout, extracted with capacitance. The clock generator, bias_dist and the top level are simulated from their schematics, so signoff marks the rows of `signoff/cgm_bias.toml` as met on the schematic. Each gm figure is the worst of the four replicas against fck·Cs, with Cs measured at the corner on the netlist under test. Every row of the specification runs with en high. The margin is the distance from the worst figure to the nearest limit, in the row's unit, and the column "Before en" gives the worst figure of the clean-clone run of commit a0abf2b, before the en input.

| Row | Limit | Worst figure | Corner | Margin | Before en | Source |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical | ±10% | -1.23% (+0.84% in the high range) | tt, low range | 8.77 points | -1.22% | extracted pair |
| gm_accuracy | ±10% | +7.31% (-6.22% at ss_hot) | ff_cold, high range | 2.69 points | +7.31% | extracted pair |
| ripple | 1% pk-pk | 0.042% | ss_hot, high range | 0.958 points | 0.041% | extracted pair |
| ripple_stretch | 0.3% pk-pk | 0.042% | ss_hot, high range | 0.258 points | 0.041% | extracted pair |
| power | 1.0 mW | 0.411 mW | tt, high range | 0.589 mW | 0.410 mW | extracted pair |
| supply | 2% | 1.74% | ss_hot, high range | 0.26 points | 1.71% | extracted pair |
| startup | 15 us | 10.90 us | ss_hot, low range | 4.10 us | 10.95 us | extracted pair |
| range_settle | 10 us | 3.6 us | ss_cold | 6.4 us | 3.8 us | extracted pair |
| loop_stability | 10% | 0.42% | ff_hot | 9.58 points | 0.45% | extracted pair |
| startup_mismatch | ±15%, 20 seeds a range | -10.40% | ss_cold, low range, sample 13 | 4.60 points | -8.86% | extracted pair |
| mismatch_stretch | 1% sigma | 0.68% | ss_cold, low range, 20 samples | 0.32 points | 0.57% | extracted pair |
| model_agreement | 3% | 1.68% (model below the transistors) | ff_hot, high range, at 16 MHz | 1.32 points | 1.64% | model against extracted pair |

The two mismatch rows lost more than a tenth of their margin. Their samples draw other values since the en input added devices, while their mean and sigma stayed where they were (failure note Mismatch margins shrank with new draws). The supply row lost 0.03 points, just under a tenth of its margin. The range step reads its settled gm earlier since the benches were shortened (Benches document, Run time), which moved its worst case from ff_hot to ss_cold.

The rows of the project's own for the en pin are in the same configuration, unlocked:

| Row | Limit | Worst figure | Corner | Margin |
| --- | --- | --- | --- | --- |
| shutdown | 1 uA at tt | 0.037 uA | tt, high range | 0.963 uA |
| shutdown_stretch | 0.1 uA at tt | 0.037 uA | tt, high range | met |
| wake | 15 us | 11.84 us | ss_hot, low range | 3.16 us |
| wake_stretch | 5 us | 11.84 us | ss_hot, low range | missed at every corner (5.45 us at best, ff_cold, high range) |
| sleep | 2 us | 0.33 us | ff_hot, low range | 1.67 us |
| sleep_peak | 110% | 100.3% | ff_cold, low range | 9.7 points |
| pulse | ±1% after a 100 ns en-low pulse | -0.094% | ss_hot, high range | 0.906 points |

The planted faults are caught in the same run: timer_pullup_on (the clock-loss timers' pull-ups left on in shutdown) reads 1.50 uA, sink_unit_count (three units in one sink) gives -17.96% of gm at tt, pair_phases_shorted misses model_agreement by up to 88.8%, and m2d_pocket_on_vss fails LVS of the drawn pair.

`signoff/cgm_corepair.toml` holds the drawn pair's own rows in the same run: gm_accuracy +7.31% at ff_cold and ripple 0.041% at ss_hot, both in the high range, with zero DRC errors in both decks and an LVS match (204 devices, 8 ports). It ends SIGNOFF PASS.

The start-up from a 5 us ramp at ss_hot (res high, 125 C), the case of the slowest bias_dist filter, is also the slowest start-up above, 10.90 us after the ramp ends against 15 us, and the slowest wake, 11.84 us after en rises.

The clients must use the unit device of the replica, an nfet_01v8 of W = 14 um and L = 4 um drawn as the core draws it, with its diffusion ending 0.29 um from each gate edge (sa = sb = 0.29 um), because the generator holds gm at fck·Cs for that device only.

CI run time: the clean-clone `.ci/run` of commit 97dabd3 spent 89.8 CPU-minutes of user time and 15.0 minutes of wall time on 8 cores, within the budget of 100 CPU-minutes. The sign-off of `signoff/cgm_bias.toml` took 807 s of wall time and that of `signoff/cgm_corepair.toml` 72 s. The cost table of the Benches document (Run time, Cost of a CI run) sums the same benches at tt, one run at a time, to 100.9 CPU-minutes, so by that table the run does not keep the 15% margin that the budget asks for (85 CPU-minutes). The shortfall stays open in `signoff/pending` with the attempts made on it. The clean-clone run of commit a0abf2b, before the en input and before the benches were shortened, spent 92.4 CPU-minutes and 15.3 minutes. The host's speed drifts by tens of percent over a day here, so a single run is a loose measure.

## Layout

The core pair is drawn by `layout/cgm_corepair.tcl` and described in `doc/layout.rst`. It covers 260 x 294.4 um, 76,544 um² (the area figure of the sign-off above). That is above the 0.05 mm² estimate of the plan, because the varactors of CG and CB alone take 40,000 um² of gate under the MIM arrays. The extraction holds 7,275 fF of wiring capacitance (the wiring figure of the same sign-off), mostly on src (the CB plates and varactor wiring) and gate_n, which both carry tens of picofarads of their own (1.73 and 0.55 pF a core in the extraction of commit a0abf2b, before the shutdown devices). Only the picture `doc/cgm_corepair.png` is committed, never the GDS.

![cgm_corepair](doc/cgm_corepair.png)

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 20 MHz system clock, CMOS levels. If it stops, clk_nov drives the phases from its own ring at 5.7 to 14.5 MHz within 0.7 us: the outputs fall to between 4.6% and 66% of their value and come back within 1% in at most 5.8 us once clk returns (Mode changes document) |
| range_high | input | static. 1 selects Cs = 10 pF (200 uS), 0 selects Cs = 5 pF (100 uS) |
| en | input | 1 runs the generator, 0 shuts it down with clk still running (Shutdown, below). It drives one inverter, so it draws no current at either level |
| iout1 to iout4 | output | sinks of 2·I1 each, about 50 uA in the high range and 13 uA in the low range at typical |
| ready | output | CMOS at vdd. 1 once every output has settled within 1%; 0 in shutdown, during start-up, after a range change until the outputs settle again, and while the clock is lost (Ready, below) |

## Shutdown

With en low the clock is gated off at the input of clk_nov while the system clock keeps running, ph2 stays on and ph1 off, each core's gate_p and cascode bias sit at vdd and its gate_n, cascode bias and src at vss, the start-up detectors and clock-loss timers have their pull-ups off and their nodes clamped, and bias_dist's input and cascode bias are pulled to vss. The generator then draws 0.037 uA at tt (0.031 uA of it the leakage of clk_nov) and up to 6.9 uA at ff_hot, where the short pfets of the clock generator leak. When en rises, each start-up detector kicks its core and the outputs are within 1% of their value after 5.5 to 11.8 us. When en falls they are below 1% within 0.33 us and never rise above 100.3% of their value on the way. A 100 ns en-low pulse at ss_hot pulls gate_n from 0.91 V to 5 mV, so the core restarts through its detector and settles 0.09% from its value before. Every figure is from the clean-clone CI run of commit 97dabd3, and the datasheet gives them at every corner.

![wake and sleep](doc/plots/enable.png)

## Blocks

| Cell | Source | Content |
| --- | --- | --- |
| cgm_core | `xschem/cgm_core.sch` | M1 and the four units of M2 (body on its source), the cascode MC2 in M2's pocket with its bias branch MPN and MBD, wide-swing cascoded pfet_01v8_lvt mirror with the range-switched unit, cascode bias, CG, and the shutdown pulls on gate_p, vcp, gate_n, vcn and src |
| sc_res | `xschem/sc_res.sch` (written by `scripts/sc_res_schematic.py`) | two 5 pF halves of Cs with equal connect and discharge switches, range gating, CB |
| clk_nov | `xschem/clk_nov.sch` (written by `scripts/clk_nov_schematic.py`, which `make netlists` runs again when the script changes) | en input and buffer, glitch-free clock gate, non-overlapping two-phase clock, with two clock-loss timers and a fallback ring that drives the phases while clk is stopped |
| cgm_startup | `xschem/cgm_startup.sch` | zero-current detector made of two copies of M1, kick on gate_p, pull-up off and detect clamped in shutdown |
| bias_dist | `xschem/bias_dist.sch` | cascoded input diode, res_high_po filter, four cascoded sinks, shutdown pulls on the input, cascode bias and pbias |
| cgm_corepair | `xschem/cgm_corepair.sch`, drawn by `layout/cgm_corepair.tcl` | both cores with their resistors and start-up circuits |
| cgm_bias | `spice/cgm_bias.spice` | top level |
| model | `model/cgm_bias.sv` | real-number SystemVerilog model of gm and the sink currents with their start-up after en, calibrated at each corner by the model bench (`doc/datasheet.rst`, Model) |

Each size is explained by the text beside its device in the schematic. The leaf cells are netlisted by `scripts/netlist.py`, which runs xschem with the kit's xschemrc and checks the port order against the symbol.

## Using it

The project needs ngspice, xschem, Magic, Icarus Verilog (iverilog and vvp) and `signoff` on the PATH, the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib (for the plots). `signoff` is the sign-off tool of the project. It simulates the benches at every corner of `signoff/cgm_bias.limits.toml` and `signoff/cgm_corepair.limits.toml`, checks the drawn pair's DRC and LVS, and holds each figure to the specification, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only items listed in `signoff/pending`. That file also holds the project's own open items, which CI prints: today the solver errors of the bias_dist block deck in `make crossings` and the CPU margin of the cost table.

To run the whole circuit at typical in both ranges and print gm and ripple, type:

    make typical

To run the tests of the measurement code, type:

    make test

The datasheet, `doc/datasheet.rst`, gathers every row with its worst figure, the clock requirements, the model, the plots, the noise estimate, the sinks' output characteristic and the comparison with a resistor beta multiplier.

`make layout` draws the core pair into `build/layout/cgm_corepair.gds`, and `make extract` writes the netlist of the drawn pair that the benches simulate (`doc/layout.rst`). `make signoff` runs every configuration whole, and `.ci/run` does all of it from a clean build as CI does. The benches are described in `doc/benches.rst`, the design review in `doc/design_review.rst`, and the design failures met so far in `doc/failures/`.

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
