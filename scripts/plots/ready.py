#!/usr/bin/env python3
"""ready at start-up plot"""

import common
from benches import startup_post
from cgmbias import measure, probes

TOLERANCE = 0.01


def main():
    args = common.arguments("ready against the four output currents during start-up from the supply ramp",
                            "startup run folder of one corner (startup.txt and its deck)")
    folder = args.source
    corner, range_high = common.corner_of(folder)
    waves = common.load_waves(folder, "startup.txt", startup_post.VECTORS)
    time = waves["time"]
    ramp_end = startup_post.RAMP_END
    threshold = probes.LOGIC_THRESHOLD

    # settle each output as the bench does, in percent of its final value
    settled = startup_post.settled_outputs(time, waves, TOLERANCE)
    outputs = [(output.centres, 100 * output.averaged / output.final) for output in settled]
    settled_at = ramp_end + max(output.settle for output in settled)

    # ready's rise and the reset's release, checked against the bench
    ready = waves[probes.READY]
    rise = measure.last_rise(time, ready, threshold)
    release = measure.reset_release(time, [waves[name] for name in probes.RESET_INPUTS], threshold)
    common.check_figure(folder, "post.log", "ready_rise_us", (rise - ramp_end) * 1e6, 0.005)
    common.check_figure(folder, "post.log", "ready_margin_us", (rise - settled_at) * 1e6, 0.005)

    # draw the outputs, their band and ready
    fig, axis = common.figure()
    common.style(axis)
    axis.axhspan(100 * (1 - TOLERANCE), 100 * (1 + TOLERANCE), color=common.BAND_COLOUR,
                 label="±1% of the final value")
    for k, (centres, percent) in enumerate(outputs, start=1):
        axis.plot(centres * 1e6, percent, color=common.COLOURS[k - 1], linewidth=1.0, label=f"iout{k}")
    axis.axvline(ramp_end * 1e6, color="#888888", linewidth=0.8, linestyle=":")
    axis.axvline(release * 1e6, color="#888888", linewidth=0.8, linestyle="-.", label="reset released")
    axis.axvline(settled_at * 1e6, color="black", linewidth=0.8, linestyle="--", label="last output settled")
    axis.set_xlim(0, time[-1] * 1e6)
    axis.set_ylim(0, 130)
    axis.set_xlabel("time (us)", fontsize=9)
    axis.set_ylabel("output current, one clock period mean (% of final)", fontsize=9)

    ready_axis = axis.twinx()
    ready_axis.plot(time * 1e6, ready, color="#444444", linewidth=1.2, label="ready")
    ready_axis.plot(time * 1e6, waves["v(vdd)"], color="#777777", linewidth=1.0, linestyle="--", label="vdd")
    ready_axis.set_ylim(0, 2.6)
    ready_axis.set_ylabel("ready, vdd (V)", fontsize=9)
    ready_axis.tick_params(labelsize=8)
    ready_axis.spines["top"].set_visible(False)

    lines, labels = axis.get_legend_handles_labels()
    more_lines, more_labels = ready_axis.get_legend_handles_labels()
    axis.legend(lines + more_lines, labels + more_labels, fontsize=7, loc="lower right", ncol=2, frameon=False)

    range_name = common.range_name(range_high, folder)
    title = (f"ready at start-up, {corner}, {range_name}: {(rise - settled_at) * 1e6:.2f} us "
             "after the last output settles")
    caption = (f"{common.netlist_note(folder)}. {args.run}, {folder.parent.name}/{folder.name}.")
    common.finish(fig, title, caption, args.output)


if __name__ == "__main__":
    common.run("ready", main)
