#!/usr/bin/env python3
"""Sink output characteristic plot"""

import common
from benches.sink import sink
from cgmbias import compliance

CORNERS = ("tt", "ss_hot", "ff_cold")
RANGES = (1, 0)


def corner_folder(source, corner, range_high):
    folder = source / f"{corner}_range_high_{range_high}"
    if not folder.is_dir():
        raise common.PlotError(f"no run folder {folder}")
    return folder


def curve(folder):
    """Swept voltage and sink current of one run, with its compliance checked against the log."""
    waves = common.load_waves(folder, sink.SWEEP_FILE, [sink.SINK_CURRENT])
    voltage, current = waves["time"], waves[sink.SINK_CURRENT]
    knee = compliance.compliance_voltage(voltage, current, sink.REFERENCE_V, sink.TOLERANCE)
    common.check_figure(folder, "command.log", "compliance_v", knee, 1e-3 * knee)
    replica = common.logged_figure(folder, "command.log", "replica_v")
    if replica is None:
        raise common.PlotError(f"no command.log in {folder} to give the replica's voltage")
    return voltage, current, knee, replica


def main():
    args = common.arguments("Output characteristic of sink iout1 at three corners",
                            "sink bench folder holding CORNER_range_high_R run folders")
    source = args.source
    if not source.is_dir():
        raise common.PlotError(f"no run folder {source}")

    # draw one panel a range, three corners in each
    fig, axes = common.figure(1, 2)
    fig.subplots_adjust(wspace=0.3, left=0.09, right=0.97)
    notes = set()
    for axis, range_high in zip(axes, RANGES):
        common.style(axis)
        for colour, corner in zip(common.COLOURS, CORNERS):
            folder = corner_folder(source, corner, range_high)
            notes.add(common.netlist_note(folder))
            voltage, current, knee, replica = curve(folder)
            axis.plot(voltage, current * 1e6, color=colour, linewidth=1.2,
                      label=f"{corner}, compliance {knee:.3f} V")
            axis.plot(knee, compliance.current_at(voltage, current, knee) * 1e6, "o",
                      color=colour, markersize=5)
            axis.plot(replica, compliance.current_at(voltage, current, replica) * 1e6, "v",
                      color=colour, markersize=5, markerfacecolor="white")
        axis.axvline(sink.REFERENCE_V, color="#888888", linewidth=0.8, linestyle=":")
        axis.set_xlim(0, sink.STOP_V)
        axis.set_ylim(0, axis.get_ylim()[1] * 1.25)
        axis.set_xlabel("iout1 voltage (V)", fontsize=9)
        axis.set_ylabel("iout1 current (uA)", fontsize=9)
        axis.set_title(common.RANGE_NAMES[range_high], fontsize=9)
        axis.legend(fontsize=7, loc="upper right", frameon=False)
    if len(notes) != 1:
        raise common.PlotError(f"the runs in {source} simulated different netlists")

    title = "Sink output characteristic, 1% compliance (dots) and replica voltage (triangles)"
    caption = (f"{notes.pop()}, arrays as 1/(fck·Cs).\n"
               f"Reference at {sink.REFERENCE_V:g} V (dotted). {args.run}.")
    common.finish(fig, title, caption, args.output)


if __name__ == "__main__":
    common.run("sink", main)
