#!/usr/bin/env python3
"""Settling of replica gm and core overshoot after each range change"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import bench, measure, probes              # noqa: E402
from cgmbias.waveform import read_wrdata                # noqa: E402

PERIOD = 1 / bench.FCK
HALF = 200e-9
VID = 0.01
GUARD = PERIOD
TO_LOW, TO_HIGH, END = 2e-6, 8e-6, 14e-6
STEPS = [(TO_LOW, TO_HIGH, "low"), (TO_HIGH, END, "high")]
EDGE = 0.5e-9

VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]
VECTORS += ["i(vsense_a)", "i(vsense_b)", probes.READY]


def sources(setup):
    vdd = setup["vdd"]
    return f""".param vid={VID} half_period={HALF}
vsupply supply 0 dc {vdd}
vrange range_drive 0 pwl(0 {vdd} {TO_LOW} {vdd} {TO_LOW + EDGE} 0 {TO_HIGH} 0 {TO_HIGH + EDGE} {vdd})"""


# option lines of the deck, with their reason
OPTIONS = """* Truncation tolerance 30 (kit default 7) cuts the run's CPU time by a third.
* Its figures stayed within 0.1% of gm of a run at the default tolerance (see
* Tolerances in the Benches document); steady and supply keep the default.
.option trtol=30
* The print step of tran (5 ns) is also the largest time step. A 2 ns step
* took a sixth more CPU time for the same settling times.
"""


def transient_deck(setup, initial):
    return bench.transient_from_operating_point(
        setup, "range change of cgm_bias, high to low and back", sources(setup), initial,
        VECTORS, f"tran 5n {END} {TO_LOW - 1.1e-6}", "range_step", OPTIONS)


def gm_track(time, current_p, current_n, start, stop):
    """gm from each pair of neighbouring halves, stamped at their boundary."""
    first = int(round(start / HALF))
    last = int(round(stop / HALF)) - 1
    stamps, values = [], []
    for half in range(first, last):
        gm = measure.square_gm(time, current_p, current_n, VID, HALF,
                               [half, half + 1], PERIOD, GUARD)
        stamps.append((half + 1) * HALF)
        values.append(gm)
    return np.array(stamps), np.array(values)


def main():
    setup = bench.corner(ranged=False)
    folder = setup["folder"]

    # start from the operating point in the high range
    cs = bench.array_capacitance(setup, 1, folder)
    initial = bench.operating_point(setup, sources(setup), cs, folder)
    bench.run(transient_deck(setup, initial), folder, "range_step")
    waves = read_wrdata(folder / "range_step.txt", VECTORS)
    time = waves["time"]

    settles, overshoots, margins, rises, early = [], [], [], [], 0
    outputs = bench.output_currents(waves)
    for step_time, end, name in STEPS:
        step_settles = []

        # replica gm within 1% of its new value
        for k in range(1, 5):
            stamps, gm = gm_track(time, waves[f"i(v.xreplica{k}.vdrain_p)"],
                                  waves[f"i(v.xreplica{k}.vdrain_n)"], step_time, end)
            final = float(np.mean(gm[stamps > end - 1e-6]))
            step_settles.append(measure.settle_time(stamps, gm, final, 0.01, step_time))
            if k == 1:
                bench.emit(f"gm1_{name}_us", final * 1e6)

        # overshoot of each core's cycle-averaged current
        for core in "ab":
            current = waves[f"i(vsense_{core})"]
            centres, averaged = measure.moving_period_mean(time, current, PERIOD, PERIOD / 4)
            before = measure.window_mean(time, current, PERIOD, step_time - 1e-6, step_time)
            after = measure.window_mean(time, current, PERIOD, end - 1e-6, end)
            inside = centres < end
            overshoots.append(measure.overshoot_pct(centres[inside], averaged[inside],
                                                    step_time, before, after))
        settles += step_settles

        # ready against the settling of gm and of each output current
        finals = [measure.window_mean(time, tail, PERIOD, end - 1e-6, end) for tail in outputs]
        inside = (time >= step_time) & (time < end)
        current_settles = []
        for tail, final in zip(outputs, finals):
            centres, averaged = measure.moving_period_mean(time[inside], tail[inside], PERIOD, PERIOD / 4)
            current_settles.append(measure.settle_time(centres, averaged, final, 0.01, step_time))
        settled_at = step_time + max(step_settles + current_settles)
        ready = waves[probes.READY][inside]
        rise = measure.last_rise(time[inside], ready, probes.LOGIC_THRESHOLD, step_time)
        rises.append(rise - step_time)
        margins.append(rise - settled_at)
        early += measure.early_ready(time[inside], ready, probes.LOGIC_THRESHOLD,
                                     [tail[inside] for tail in outputs], finals, PERIOD)
        bench.emit(f"ready_fall_{name}_ns",
                   (measure.first_fall(time, waves[probes.READY], probes.LOGIC_THRESHOLD,
                                       step_time - PERIOD) - step_time) * 1e9)
    bench.emit("settle_us", max(settles) * 1e6)
    bench.emit("overshoot_pct", max(overshoots))
    bench.emit("change_to_settle_us", max(rise - margin for rise, margin in zip(rises, margins)) * 1e6)
    bench.emit("ready_rise_us", max(rises) * 1e6)
    bench.emit("ready_margin_us", min(margins) * 1e6)
    bench.emit("ready_early_samples", early, digits=6)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"range_step: {error}", file=sys.stderr)
        sys.exit(1)
