#!/usr/bin/env python3
"""Range step plot"""

import numpy as np

import common
from benches import range_step
from cgmbias import measure

TOLERANCE = 0.01
BEFORE = 1e-6
DIRECTIONS = {"low": "high to low range", "high": "low to high range"}


def main():
    args = common.arguments("Replica gm after each range change",
                            "range_step run folder of one corner (range_step.txt and its deck)")
    folder = args.source
    corner, _ = common.corner_of(folder)
    waves = common.load_waves(folder, "range_step.txt", range_step.VECTORS)
    time = waves["time"]

    # track gm across each step as the bench does
    panels = []
    for step_time, end, name in range_step.STEPS:
        tracks = []
        for k in range(1, 5):
            current_p = waves[f"i(v.xreplica{k}.vdrain_p)"]
            current_n = waves[f"i(v.xreplica{k}.vdrain_n)"]
            stamps, gm = range_step.gm_track(time, current_p, current_n, step_time, end)
            final = float(np.mean(gm[stamps > end - 1e-6]))
            settle = measure.settle_time(stamps, gm, final, TOLERANCE, step_time)
            before_stamps, before_gm = range_step.gm_track(time, current_p, current_n,
                                                           step_time - BEFORE, step_time)
            tracks.append((np.concatenate([before_stamps, stamps]),
                           np.concatenate([before_gm, gm]), final, settle))
        panels.append((step_time, end, name, tracks))
    worst = max(track[3] for panel in panels for track in panel[3])
    common.check_figure(folder, "command.log", "settle_us", worst * 1e6, 0.005)

    # draw one panel a direction
    fig, axes = common.figure(1, 2, sharey=True)
    fig.subplots_adjust(left=0.1, right=0.97, wspace=0.08)
    for axis, (step_time, end, name, tracks) in zip(axes, panels):
        common.style(axis)
        slowest = max(range(4), key=lambda index: tracks[index][3])
        final, settle = tracks[slowest][2], tracks[slowest][3]
        axis.axhspan(final * (1 - TOLERANCE) * 1e6, final * (1 + TOLERANCE) * 1e6,
                     color=common.BAND_COLOUR, label=f"±1% of gm{slowest + 1} final")
        for k, (stamps, gm, _, _) in enumerate(tracks, start=1):
            axis.plot((stamps - step_time) * 1e6, gm * 1e6, color=common.COLOURS[k - 1],
                      linewidth=1.0, marker=".", markersize=2.5, label=f"replica {k}")
        axis.axvline(0, color="#888888", linewidth=0.8, linestyle=":")
        axis.axvline(settle * 1e6, color="black", linewidth=0.8, linestyle="--")
        axis.text(settle * 1e6 + 0.2, 0.5, f"settled\n{settle * 1e6:.2f} us",
                  transform=axis.get_xaxis_transform(), fontsize=8, va="center")
        axis.set_xlim(-BEFORE * 1e6, (end - step_time) * 1e6)
        axis.set_title(DIRECTIONS[name], fontsize=9)
        axis.set_xlabel("time after the range change (us)", fontsize=9)
    axes[0].set_ylabel("replica gm (uS)", fontsize=9)
    axes[1].legend(fontsize=7, loc="lower right", frameon=False)

    title = f"Replica gm after a range change, {corner}"
    caption = f"{common.netlist_note(folder)}. {args.run}, {folder.parent.name}/{folder.name}."
    common.finish(fig, title, caption, args.output)


if __name__ == "__main__":
    common.run("range_step", main)
