#!/usr/bin/env python3
"""Mismatch histogram"""

import csv
import math
import re
import statistics

import numpy as np

import common

ROW = "startup_mismatch"
LIMIT_PCT = 15
BIN_PCT = 0.5
WHERE = re.compile(r"(\w+) range_high=([01]) sample (\d+)")
TARGETS = {0: "100 uS", 1: "200 uS"}


def read_samples(path):
    """gm errors of the startup_mismatch row, by range, and their corner."""
    if not path.is_file():
        raise common.PlotError(f"no values file {path}")
    samples = {0: {}, 1: {}}
    corners = set()
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise common.PlotError(f"{path} has no column {', '.join(sorted(missing))}")
        for number, record in enumerate(reader, start=2):
            if record["row"] != ROW:
                continue
            match = WHERE.fullmatch(record["where"] or "")
            if not match:
                raise common.PlotError(f"{path}:{number}: cannot read where {record['where']!r}")
            if record["unit"] != "%":
                raise common.PlotError(f"{path}:{number}: unit {record['unit']!r}, expected %")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise common.PlotError(f"{path}:{number}: value {record['value']!r} "
                                       "is not a number") from None
            if not math.isfinite(value):
                raise common.PlotError(f"{path}:{number}: value {value} is not finite")
            corner, range_high, sample = match.group(1), int(match.group(2)), int(match.group(3))
            if sample in samples[range_high]:
                raise common.PlotError(f"{path}:{number}: sample {sample} of range_high="
                                       f"{range_high} appears twice")
            corners.add(corner)
            samples[range_high][sample] = value
    for range_high, values in samples.items():
        if not values:
            raise common.PlotError(f"{path} holds no {ROW} value at range_high={range_high}")
    if len(corners) != 1:
        raise common.PlotError(f"{path} mixes corners {', '.join(sorted(corners))}")
    return samples, corners.pop()


def run_netlist(path):
    """The netlist note of the sample folders beside the values file."""
    folders = sorted(path.parent.glob("startup_mc/*/"))
    if not folders:
        raise common.PlotError(f"no startup_mc sample folders beside {path}")
    notes = {common.netlist_note(folder) for folder in folders}
    if len(notes) != 1:
        raise common.PlotError(f"the sample folders beside {path} simulated different netlists")
    return notes.pop()


def main():
    args = common.arguments("Histogram of the start-up gm error under mismatch",
                            "values.csv of a startup_mc run with mismatch samples")
    samples, corner = read_samples(args.source)
    note = run_netlist(args.source)

    # draw one histogram a range
    fig, axis = common.figure()
    common.style(axis)
    every = [value for values in samples.values() for value in values.values()]
    low = min(-LIMIT_PCT - 1, math.floor(min(every)))
    high = max(LIMIT_PCT + 1, math.ceil(max(every)))
    edges = np.arange(low, high + BIN_PCT / 2, BIN_PCT)
    for range_high, colour in ((0, common.COLOURS[0]), (1, common.COLOURS[1])):
        values = list(samples[range_high].values())
        sigma = statistics.stdev(values) if len(values) > 1 else 0.0
        label = (f"{common.RANGE_NAMES[range_high]} ({TARGETS[range_high]}), {len(values)} samples, "
                 f"mean {statistics.mean(values):+.2f}%, sigma {sigma:.2f}%")
        axis.hist(values, bins=edges, histtype="stepfilled", alpha=0.35, color=colour)
        axis.hist(values, bins=edges, histtype="step", color=colour, linewidth=1.0, label=label)
        print(f"range_high={range_high}: {len(values)} samples, {min(values):.3f} to "
              f"{max(values):.3f}%", flush=True)
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        axis.axvline(limit, color="black", linewidth=1.0, linestyle="--")
    axis.text(LIMIT_PCT - 0.3, 0.97, f"±{LIMIT_PCT}% limit", transform=axis.get_xaxis_transform(),
              fontsize=8, ha="right", va="top")
    axis.set_xlim(edges[0], edges[-1])
    axis.set_xlabel("replica gm against fck·Cs, 10 us after the supply ramp (%)", fontsize=9)
    axis.set_ylabel(f"samples in {BIN_PCT:g}% bins", fontsize=9)
    axis.legend(fontsize=7, loc="upper left", frameon=False)
    axis.set_ylim(0, axis.get_ylim()[1] * 1.3)

    title = f"Start-up gm error under mismatch, {corner}"
    caption = f"{note}. {args.run}."
    common.finish(fig, title, caption, args.output)


if __name__ == "__main__":
    common.run("mismatch", main)
