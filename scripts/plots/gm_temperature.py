#!/usr/bin/env python3
"""gm error against temperature, model curves with transistor corners"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import common

sys.path.insert(0, str(common.ROOT / "scripts"))
import model_sweeps                                         # noqa: E402

PROCESSES = {"tt": ("tt",), "ss": ("ss_cold", "ss_hot"), "ff": ("ff_cold", "ff_hot")}
PROCESS_COLOURS = {"tt": common.COLOURS[2], "ss": common.COLOURS[0], "ff": common.COLOURS[1]}
TEMPERATURES = range(-40, 126, 5)


def transistor_error(steady_run, corner, range_high):
    """gm error that the steady bench printed at one corner and range."""
    log = steady_run / f"{corner}_range_high_{range_high}" / "command.log"
    if not log.is_file():
        raise common.PlotError(f"no steady log {log}")
    found = re.findall(r"^gm_error_pct\s*=\s*(\S+)", log.read_text(), re.M)
    if len(found) != 1:
        raise common.PlotError(f"{log} holds {len(found)} values of gm_error_pct")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("calibrations", type=Path, help="model bench folder holding CORNER/calibration.txt")
    parser.add_argument("steady", type=Path, help="steady bench folder holding CORNER_range_high_R/command.log")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--run", required=True, help="the model bench run, as the caption names it")
    parser.add_argument("--steady-run", required=True, help="the steady bench run, as the caption names it")
    args = parser.parse_args()

    fig, axes = common.figure(1, 2, sharey=True)
    fig.subplots_adjust(left=0.1, right=0.98, wspace=0.08)
    with tempfile.TemporaryDirectory() as scratch:
        program = model_sweeps.compile_model(Path(scratch))
        for range_high, axis in enumerate(axes):
            common.style(axis)
            label = ("low", "high")[range_high]
            for process, corners in PROCESSES.items():
                colour = PROCESS_COLOURS[process]
                for index, corner in enumerate(corners):
                    path = args.calibrations / corner / "calibration.txt"
                    if not path.is_file():
                        raise common.PlotError(f"no calibration file {path}")
                    values = model_sweeps.calibration.read_calibration(path.read_text())
                    capacitance = values[f"{label}_cs_f"]
                    target = model_sweeps.NOMINAL_HZ * capacitance

                    # model curve of this corner's calibration
                    print(f"gm_temperature: model at {corner}, {label} range", flush=True)
                    errors = []
                    for temperature in TEMPERATURES:
                        gm, _ = model_sweeps.model_point(program, path, range_high, model_sweeps.NOMINAL_HZ,
                                                         values["reference_v"], temperature)
                        errors.append(100 * (gm - target) / target)
                    name = f"model, {process} ({corner})" if range_high == 0 else None
                    axis.plot(list(TEMPERATURES), errors, color=colour, linewidth=1.0,
                              linestyle="-" if index == 0 else "--", label=name)

                    # transistor point at the corner
                    error = transistor_error(args.steady, corner, range_high)
                    axis.plot([values["reference_c"]], [error], marker="o", color=colour, markersize=5,
                              linestyle="none")
            axis.axhline(10, color="#888888", linewidth=0.8, linestyle=":")
            axis.axhline(-10, color="#888888", linewidth=0.8, linestyle=":")
            axis.set_title(f"{label} range", fontsize=9)
            axis.set_xlabel("temperature (C)", fontsize=9)
        axes[0].set_ylabel("gm error at 20 MHz (%)", fontsize=9)
        axes[0].legend(fontsize=6, loc="lower left")

    title = "gm error against temperature: model curves, transistor corners as dots"
    caption = (f"Lines: real-number model calibrated at each corner ({args.run}), at that corner's supply. "
               f"Dots: transistors, extracted pair ({args.steady_run}). Limits at +-10%.")
    common.finish(fig, title, caption, args.output)


if __name__ == "__main__":
    common.run("gm_temperature", main)
