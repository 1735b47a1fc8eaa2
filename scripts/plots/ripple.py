#!/usr/bin/env python3
"""Output ripple plot"""

import common
from benches import steady
from cgmbias import measure

PERIODS = 5


def main():
    args = common.arguments("Output current ripple over a few clock periods",
                            "steady run folder of one corner and range (steady.txt and its deck)")
    folder = args.source
    corner, range_high = common.corner_of(folder)
    waves = common.load_waves(folder, "steady.txt", steady.REPLICA_VECTORS)
    time = waves["time"]
    period = steady.PERIOD

    # find the worst output and half as the bench does
    tails = {k: waves[f"i(v.xreplica{k}.vdrain_p)"] + waves[f"i(v.xreplica{k}.vdrain_n)"]
             for k in range(1, 5)}
    cases = []
    for k, tail in tails.items():
        for half in steady.HALVES:
            start = half * steady.HALF + steady.GUARD
            stop = (half + 1) * steady.HALF
            cases.append((measure.peak_to_peak_pct(time, tail, period, start, stop), k, start, stop))
    ripple, worst, start, stop = max(cases)
    common.check_figure(folder, "command.log", "ripple_pct", ripple, 5e-4 * ripple)

    # centre the window on the worst period of that half
    count = int((stop - start) / period * (1 + 1e-9))
    spans = [measure.peak_to_peak_pct(time, tails[worst], period, start + index * period,
                                      start + (index + 1) * period) for index in range(count)]
    first = min(max(spans.index(max(spans)) - PERIODS // 2, 0), count - PERIODS)
    if first < 0:
        raise common.PlotError(f"the half from {start:g} s holds fewer than {PERIODS} periods")
    window_start = start + first * period
    window_stop = window_start + PERIODS * period

    # draw the worst output about its mean
    # The four outputs lie within a line width of each other, so only the worst is drawn.
    fig, axis = common.figure()
    common.style(axis)
    inside = (time >= window_start) & (time <= window_stop)
    mean = measure.window_mean(time, tails[worst], period, start, stop)
    axis.plot((time[inside] - window_start) * 1e9, 100 * (tails[worst][inside] / mean - 1),
              color=common.COLOURS[0], linewidth=1.0)
    for edge in range(PERIODS + 1):
        axis.axvline(edge * period * 1e9, color="#bbbbbb", linewidth=0.6, linestyle=":")
    axis.set_xlim(0, PERIODS * period * 1e9)
    axis.set_xlabel(f"time from {window_start * 1e6:.3f} us (ns)", fontsize=9)
    axis.set_ylabel(f"iout{worst} less its mean (% of mean)", fontsize=9)
    axis.set_title(f"iout{worst}, mean {mean * 1e6:.2f} uA, largest peak-to-peak "
                   f"in a clock period {ripple:.3f}%", fontsize=8)

    range_name = common.range_name(range_high, folder)
    title = f"Output current ripple over {PERIODS} clock periods, {corner}, {range_name}"
    caption = f"{common.netlist_note(folder)}. {args.run}, {folder.parent.name}/{folder.name}."
    common.finish(fig, title, caption, args.output)


if __name__ == "__main__":
    common.run("ripple", main)
