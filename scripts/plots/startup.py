#!/usr/bin/env python3
"""Start-up plot"""

import common
from benches import startup_post

TOLERANCE = 0.01


def main():
    args = common.arguments("Output currents and supply during start-up from the supply ramp",
                            "startup run folder of one corner (startup.txt and its deck)")
    folder = args.source
    corner, range_high = common.corner_of(folder)
    waves = common.load_waves(folder, "startup.txt", startup_post.VECTORS)
    time = waves["time"]
    ramp_end = startup_post.RAMP_END

    # settle each output as the bench does
    outputs = [(output.centres, output.averaged, output.final, output.settle)
               for output in startup_post.settled_outputs(time, waves, TOLERANCE)]
    worst = max(range(4), key=lambda index: outputs[index][3])
    settle, final = outputs[worst][3], outputs[worst][2]
    common.check_figure(folder, "post.log", "settle_us", settle * 1e6, 0.005)

    # draw currents, band and supply
    fig, axis = common.figure()
    common.style(axis)
    axis.axhspan(final * (1 - TOLERANCE) * 1e6, final * (1 + TOLERANCE) * 1e6,
                 color=common.BAND_COLOUR, label=f"±1% of iout{worst + 1} final")
    for k, (centres, averaged, _, _) in enumerate(outputs, start=1):
        axis.plot(centres * 1e6, averaged * 1e6, color=common.COLOURS[k - 1],
                  linewidth=1.0, label=f"iout{k}")
    axis.axvline(ramp_end * 1e6, color="#888888", linewidth=0.8, linestyle=":")
    settled_at = (ramp_end + settle) * 1e6
    axis.axvline(settled_at, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlim(0, time[-1] * 1e6)
    axis.set_ylim(0, final * 1.3e6)
    axis.set_xlabel("time (us)", fontsize=9)
    axis.set_ylabel("output current, one clock period mean (uA)", fontsize=9)

    # zoom on the band around the settle time
    zoom = axis.inset_axes([0.6, 0.1, 0.37, 0.42])
    zoom.axhspan(final * (1 - TOLERANCE) * 1e6, final * (1 + TOLERANCE) * 1e6,
                 color=common.BAND_COLOUR)
    for k, (centres, averaged, _, _) in enumerate(outputs, start=1):
        zoom.plot(centres * 1e6, averaged * 1e6, color=common.COLOURS[k - 1], linewidth=1.0)
    zoom.axvline(settled_at, color="black", linewidth=0.8, linestyle="--")
    zoom.set_xlim(settled_at - 3, time[-1] * 1e6)
    zoom.set_ylim(final * (1 - 3 * TOLERANCE) * 1e6, final * (1 + 2 * TOLERANCE) * 1e6)
    zoom.tick_params(labelsize=7)
    zoom.set_title(f"settled {settle * 1e6:.2f} us after the ramp", fontsize=8)

    supply_axis = axis.twinx()
    supply_axis.plot(time * 1e6, waves["v(vdd)"], color="#777777", linewidth=1.0,
                     linestyle="--", label="vdd")
    supply_axis.set_ylim(0, 2.6)
    supply_axis.set_ylabel("vdd (V)", fontsize=9)
    supply_axis.tick_params(labelsize=8)
    supply_axis.spines["top"].set_visible(False)

    lines, labels = axis.get_legend_handles_labels()
    more_lines, more_labels = supply_axis.get_legend_handles_labels()
    axis.legend(lines + more_lines, labels + more_labels, fontsize=7, loc="upper left",
                bbox_to_anchor=(0.27, 1.0), ncol=2, frameon=False)

    range_name = common.range_name(range_high, folder)
    title = f"Start-up from a {ramp_end * 1e6:g} us supply ramp, {corner}, {range_name}"
    caption = (f"{common.netlist_note(folder)}. {args.run}, {folder.parent.name}/{folder.name}.")
    common.finish(fig, title, caption, args.output)


if __name__ == "__main__":
    common.run("startup", main)
