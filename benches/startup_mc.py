#!/usr/bin/env python3
"""Replica gm 10 us after a supply ramp, one mismatch sample"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import bench, measure                      # noqa: E402
from cgmbias.waveform import read_wrdata                # noqa: E402

PERIOD = 1 / bench.FCK
RAMP = 1e-6
HALF = 0.5e-6
HALVES = [21, 22]
GUARD = 2 * PERIOD
VID = 0.01
VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]


def transient_deck(setup):
    vdd = setup["vdd"]
    high = setup["range_high"]
    saved = " ".join(VECTORS)
    stop = (HALVES[-1] + 1) * HALF
    return f"""* start-up of cgm_bias under mismatch
.include {setup['header']}
.include {setup['netlist']}
{bench.harness(setup)}
* Truncation tolerance 30 (kit default 7) cuts the run's CPU time by a third.
* Its figures stayed within 0.1% of gm of a run at the default tolerance (see
* Tolerances in the Benches document); steady and supply keep the default.
.option trtol=30
* The print step of tran (5 ns) is also the largest time step. A 2 ns step
* took a tenth more Newton iterations for gm within 0.05 points.
.param vid={VID} half_period={HALF}
vsupply supply 0 pwl(0 0 {RAMP} {vdd})
vrange range_drive 0 pwl(0 0 {RAMP} {high * vdd})
.control
set num_threads=1
set xtrtol=30
save {saved}
tran 5n {stop} {HALVES[0] * HALF - 0.1e-6}
wrdata startup_mc.txt {saved}
.endc
.end
"""


def main():
    setup = bench.corner()
    folder = setup["folder"]
    target = bench.FCK * bench.array_capacitance(setup, setup["range_high"], folder)
    bench.run(transient_deck(setup), folder, "startup_mc")
    waves = read_wrdata(folder / "startup_mc.txt", VECTORS)
    time = waves["time"]

    # gm of every replica at ramp end + 10 us
    errors = []
    for k in range(1, 5):
        gm = measure.square_gm(time, waves[f"i(v.xreplica{k}.vdrain_p)"],
                               waves[f"i(v.xreplica{k}.vdrain_n)"], VID, HALF, HALVES,
                               PERIOD, GUARD)
        errors.append(measure.error_pct(gm, target))
    bench.emit("gm_error_pct", measure.worst(errors))

    # current difference between outputs 1 and 2
    start, stop = HALVES[0] * HALF, (HALVES[-1] + 1) * HALF
    tails = [measure.window_mean(time, waves[f"i(v.xreplica{k}.vdrain_p)"] +
                                 waves[f"i(v.xreplica{k}.vdrain_n)"], PERIOD, start, stop)
             for k in (1, 2)]
    bench.emit("out_mismatch_pct", 200.0 * (tails[0] - tails[1]) / (tails[0] + tails[1]))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, RuntimeError) as error:
        print(f"startup_mc: {error}", file=sys.stderr)
        sys.exit(1)
