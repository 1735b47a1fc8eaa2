#!/usr/bin/env python3
"""en pulsed low during the supply ramp"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cgmbias import bench, measure                      # noqa: E402
from cgmbias.waveform import read_wrdata                # noqa: E402

PERIOD = 1 / bench.FCK
RAMP_END = 5e-6
EN_LOW, EN_HIGH = 1.5e-6, 3.0e-6
EDGE = 1e-9
FINAL = (RAMP_END + 18e-6, RAMP_END + 20e-6)
VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]


def deck(setup):
    vdd, high = setup["vdd"], setup["range_high"]
    saved = " ".join(VECTORS)

    # en follows the supply, drops while the supply is at a third of its
    # value, and returns before the ramp ends
    low_supply = vdd * EN_LOW / RAMP_END
    high_supply = vdd * EN_HIGH / RAMP_END
    en = (f"pwl(0 0 {EN_LOW} {low_supply:.6g} {EN_LOW + EDGE} 0 {EN_HIGH} 0 "
          f"{EN_HIGH + EDGE} {high_supply:.6g} {RAMP_END} {vdd})")
    return f"""* cgm_bias with en pulsed low during the supply ramp
.include {setup['header']}
.include {setup['netlist']}
{bench.harness(setup, en_driven=True)}
* Truncation tolerance 30, as in the start-up benches, to shorten these long runs.
.option trtol=30
.param vid=0 half_period=1u
vsupply supply 0 pwl(0 0 {RAMP_END} {vdd})
vrange range_drive 0 pwl(0 0 {RAMP_END} {high * vdd})
ven en_drive 0 {en}
.control
set num_threads=1
set xtrtol=30
save {saved}
tran 2n {FINAL[1]} {RAMP_END - 0.1e-6}
wrdata en_during_ramp.txt {saved}
.endc
.end
"""


def main():
    setup = bench.corner()
    folder = setup["folder"]
    bench.run(deck(setup), folder, "en_during_ramp")
    waves = read_wrdata(folder / "en_during_ramp.txt", VECTORS)
    time = waves["time"]

    # every output within 1% of its final value, from the end of the ramp
    tails = bench.output_currents(waves)
    settle, finals = measure.outputs_settle(time, tails, PERIOD, FINAL, RAMP_END)
    for k, final in enumerate(finals, start=1):
        bench.emit(f"iout{k}_final_ua", final * 1e6)
    bench.emit("settle_us", settle * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"en_during_ramp: {error}", file=sys.stderr)
        sys.exit(1)
