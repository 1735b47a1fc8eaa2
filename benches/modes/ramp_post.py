#!/usr/bin/env python3
"""Settling of the output currents after a supply ramp"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cgmbias import measure                      # noqa: E402
from cgmbias.bench import FCK, emit              # noqa: E402
from cgmbias.waveform import read_wrdata         # noqa: E402

PERIOD = 1 / FCK
VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]


def main():
    if len(sys.argv) != 3:
        raise measure.MeasureError("usage: ramp_post.py BENCH RAMP_END_SECONDS")
    name, ramp_end = sys.argv[1], float(sys.argv[2])
    waves = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.txt", VECTORS)
    time = waves["time"]

    # final value over 18 to 20 us after the ramp
    final_window = (ramp_end + 18e-6, ramp_end + 20e-6)

    # every output within 1% of its final value
    settles = []
    for k in range(1, 5):
        tail = waves[f"i(v.xreplica{k}.vdrain_p)"] + waves[f"i(v.xreplica{k}.vdrain_n)"]
        final = measure.window_mean(time, tail, PERIOD, *final_window)
        centres, averaged = measure.moving_period_mean(time, tail, PERIOD, PERIOD / 4)
        settles.append(measure.settle_time(centres, averaged, final, 0.01, ramp_end))
        emit(f"iout{k}_final_ua", final * 1e6)
    emit("settle_us", max(settles) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"ramp_post: {error}", file=sys.stderr)
        sys.exit(1)
