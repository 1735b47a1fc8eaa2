#!/usr/bin/env python3
"""Wake and sleep plot"""

import numpy as np

import common
from benches import enable
from cgmbias import bench, measure

TOLERANCE = 0.01


def main():
    args = common.arguments("Output currents as en rises and falls",
                            "enable run folder of one corner (enable.txt and its deck)")
    folder = args.source
    corner, range_high = common.corner_of(folder)
    names = enable.REPLICA_VECTORS
    waves = common.load_waves(folder, "enable.txt", names)
    time = waves["time"]
    period = enable.PERIOD
    outputs = bench.output_currents(waves)

    # wake and sleep as the bench reads them
    awake = time <= enable.EN_FALL
    wake, settled = measure.outputs_settle(time[awake], [tail[awake] for tail in outputs], period,
                                           enable.SETTLED, enable.EN_RISE)
    sleep = max(enable.sleep_time(time, tail, final) for tail, final in zip(outputs, settled))
    common.check_figure(folder, "command.log", "wake_us", wake * 1e6, 0.005)
    common.check_figure(folder, "command.log", "sleep_us", sleep * 1e6, 0.005)

    # draw the period means of the outputs and the en level
    fig, axis = common.figure()
    common.style(axis)
    top = max(settled)
    axis.axhspan(top * (1 - TOLERANCE) * 1e6, top * (1 + TOLERANCE) * 1e6, color=common.BAND_COLOUR,
                 label="±1% of the settled value")
    for k, tail in enumerate(outputs, start=1):
        centres, averaged = measure.moving_period_mean(time, tail, period, period / 4)
        axis.plot(centres * 1e6, averaged * 1e6, color=common.COLOURS[k - 1], linewidth=1.0,
                  label=f"iout{k}")
    woke_at = (enable.EN_RISE + wake) * 1e6
    slept_at = (enable.EN_FALL + sleep) * 1e6
    axis.axvline(woke_at, color="black", linewidth=0.8, linestyle="--")
    axis.axvline(slept_at, color="black", linewidth=0.8, linestyle=":")
    axis.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    axis.set_ylim(0, top * 1.6e6)
    axis.set_xlabel("time (us)", fontsize=9)
    axis.set_ylabel("output current, one clock period mean (uA)", fontsize=9)
    axis.text(woke_at, top * 1.2e6, f"awake {wake * 1e6:.2f} us after en ", fontsize=7, ha="right")
    axis.text(slept_at, top * 0.3e6, f"asleep {sleep * 1e6:.2f} us\nafter en falls ", fontsize=7,
              ha="right")

    en_axis = axis.twinx()
    en_level = np.where((time >= enable.EN_RISE) & (time < enable.EN_FALL), 1.0, 0.0)
    en_axis.plot(time * 1e6, en_level, color="#777777", linewidth=1.0, linestyle="--", label="en")
    en_axis.set_ylim(-0.1, 3.0)
    en_axis.set_yticks([0, 1])
    en_axis.set_ylabel("en", fontsize=9)
    en_axis.tick_params(labelsize=8)
    en_axis.spines["top"].set_visible(False)

    lines, labels = axis.get_legend_handles_labels()
    more_lines, more_labels = en_axis.get_legend_handles_labels()
    axis.legend(lines + more_lines, labels + more_labels, fontsize=7, loc="upper left",
                bbox_to_anchor=(0.2, 1.0), ncol=3, frameon=False)

    range_name = common.range_name(range_high, folder)
    title = f"Wake and sleep, {corner}, {range_name}"
    caption = (f"{common.netlist_note(folder)}. The clock runs at 20 MHz throughout. "
               f"{args.run}, {folder.parent.name}/{folder.name}.")
    common.finish(fig, title, caption, args.output)


if __name__ == "__main__":
    common.run("enable", main)
