#!/usr/bin/env python3
"""Settling of replica gm and core overshoot after each range change"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import measure                      # noqa: E402
from cgmbias.bench import FCK, emit              # noqa: E402
from cgmbias.waveform import read_wrdata         # noqa: E402

PERIOD = 1 / FCK
HALF = 200e-9
VID = 0.01
GUARD = PERIOD
STEPS = [(10e-6, 17e-6, "low"), (17e-6, 25e-6, "high")]
VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]
VECTORS += ["i(vsense_a)", "i(vsense_b)"]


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
    waves = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "range_step.txt", VECTORS)
    time = waves["time"]
    settles, overshoots = [], []
    for step_time, end, name in STEPS:

        # replica gm within 1% of its new value
        for k in range(1, 5):
            stamps, gm = gm_track(time, waves[f"i(v.xreplica{k}.vdrain_p)"],
                                  waves[f"i(v.xreplica{k}.vdrain_n)"], step_time, end)
            final = float(np.mean(gm[stamps > end - 1e-6]))
            settles.append(measure.settle_time(stamps, gm, final, 0.01, step_time))
            if k == 1:
                emit(f"gm1_{name}_us", final * 1e6)

        # overshoot of each core's cycle-averaged current
        for core in "ab":
            current = waves[f"i(vsense_{core})"]
            centres, averaged = measure.moving_period_mean(time, current, PERIOD, PERIOD / 4)
            before = measure.window_mean(time, current, PERIOD, step_time - 1e-6, step_time)
            after = measure.window_mean(time, current, PERIOD, end - 1e-6, end)
            inside = centres < end
            overshoots.append(measure.overshoot_pct(centres[inside], averaged[inside],
                                                    step_time, before, after))
    emit("settle_us", max(settles) * 1e6)
    emit("overshoot_pct", max(overshoots))


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"range_step: {error}", file=sys.stderr)
        sys.exit(1)
