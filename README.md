# ludlow-bias

ludlow-bias is a constant-transconductance bias generator for SKY130 (sky130A). It holds the gm of matched nfet_01v8 devices at fck·Cs, 200 uS with Cs = 10 pF or 100 uS with Cs = 5 pF, where fck is the 20 MHz system clock. Its clients are gm-C filters and error-amplifier input pairs, whose poles then stay put over process, supply and temperature. The generator runs from 1.62 to 1.98 V and -40 to 125 C.

Two identical K = 4 constant-gm cores set the gm. The resistor of each core is a switched cap_mim_m3_1 capacitor with a shunt capacitor CB, and the two cores run on anti-phase clocks so that their switching ripple cancels in the summed current. A static pin switches Cs and the core mirror ratio between the two ranges. A cascoded mirror behind an RC filter copies the sum to four sink outputs, each the tail current of a client pair.

```
 clk ─▶ clk_nov ─ ph1, ph2 ─┬──────────────────────────────┐
                            ▼                              ▼
                     sc_res A (con=ph1, dis=ph2)    sc_res B (con=ph2, dis=ph1)
 range_high ──────────▶  │ src                          │ src        ◀── range_high
                     cgm_core A ◀─ cgm_startup A    cgm_core B ◀─ cgm_startup B
                         │ out (I1)                     │ out (I1)
                         └──────────────┬───────────────┘
                                        ▼ 2·I1
                           bias_dist (RC bias-line filter)
                                        ▼
                       iout1  iout2  iout3  iout4   (sinks, 2·I1 each)
```

## Results

The figures below come from the schematic netlists (no layout is drawn yet), in one `signoff run signoff/cgm_bias.toml` on 8 cores. In `.ci/run` on a clean clone the sign-off took 1134 s and the whole of CI about 23 minutes. Each gm figure is the worst of the four replicas against fck·Cs, with Cs measured at the corner. A figure marked as a miss stands in `signoff/pending` with its reason.

| Row | Limit | Worst figure | Where | Source |
| --- | --- | --- | --- | --- |
| function_typical | ±10% | +0.92% (high range), -0.25% (low range) | tt | schematic |
| gm_accuracy | ±10% | +8.93% (ff_cold, high), -7.94% (ss_hot, high) | every corner, both ranges | schematic |
| ripple | 1% pk-pk | 0.014% | ss_cold, high range | schematic |
| ripple_stretch | 0.3% pk-pk | 0.014% | ss_cold, high range | schematic |
| power | 1.0 mW | 0.335 mW | tt, high range | schematic |
| supply | 2% | 4.14%, a miss | ss_hot, high range | schematic |
| startup | 15 us | 9.78 us | ff_hot, low range | schematic |
| range_settle | 10 us | 3.6 us | ss_cold, ss_hot, ff_hot | schematic |
| loop_stability | 10% | 0.39% | ff_hot | schematic |
| startup_mismatch | ±15%, 20 seeds | -5.40% | ss_cold, low range, seed 4 | schematic |
| mismatch_stretch | 1% sigma | 0.72% | ss_cold, low range | schematic |
| model_agreement | 3% | not built | | |

The same run printed the figures of the design review. At ss_hot in the high range the replica tail sits at 0.35 V and M2 keeps 0.43 V of drain-source voltage at 1.62 V (DR1, DR4). The start-up detector released 4.8 to 6.3 us after the start of the 5 us ramp with gate_n 0.41 to 0.57 V, below its final value of 0.61 to 0.70 V, and its output ends within 3.3 mV of vss at every corner (DR5).

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 20 MHz system clock, CMOS levels. It must run whenever the generator is powered |
| range_high | input | static. 1 selects Cs = 10 pF (200 uS), 0 selects Cs = 5 pF (100 uS) |
| iout1 to iout4 | output | sinks of 2·I1 each, about 50 uA in the high range and 13 uA in the low range at typical |

## Blocks

| Cell | Source | Content |
| --- | --- | --- |
| cgm_core | `xschem/cgm_core.sch` | M1 and the four units of M2 (body on its source), wide-swing cascoded pfet_01v8_lvt mirror with the range-switched unit, cascode bias, CG |
| sc_res | `xschem/sc_res.sch` (written by `scripts/sc_res_schematic.py`) | two 5 pF halves of Cs with equal connect and discharge switches, range gating, CB |
| clk_nov | `xschem/clk_nov.sch` (written by `scripts/clk_nov_schematic.py`) | non-overlapping two-phase clock |
| cgm_startup | `xschem/cgm_startup.sch` | zero-current detector made of two copies of M1, kick on gate_p |
| bias_dist | `xschem/bias_dist.sch` | cascoded input diode, res_high_po filter, four cascoded sinks |
| cgm_corepair | `xschem/cgm_corepair.sch` | both cores with their resistors and start-up circuits |
| cgm_bias | `spice/cgm_bias.spice` | top level |

Each size is explained by the text beside its device in the schematic. The leaf cells are netlisted by `scripts/netlist.py`, which runs xschem with the kit's xschemrc and checks the port order against the symbol.

## Using it

The project needs ngspice, xschem and `signoff` on the PATH, the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy and pytest. `signoff` is the sign-off tool of the project. It simulates the benches at every corner of `signoff/cgm_bias.limits.toml` and holds each figure to the specification, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only items listed in `signoff/pending`.

To run the whole circuit at typical in both ranges and print gm and ripple, type:

    make typical

To run the tests of the measurement code, type:

    make test

`make signoff` runs every configuration whole, and `.ci/run` does all of it from a clean build as CI does. The benches are described in `doc/benches.rst`, the design review in `doc/design_review.rst`, and the design failures met so far in `doc/failures/`.
