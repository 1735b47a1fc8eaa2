#!/usr/bin/env python3
"""Settling of the output currents after the supply ramp"""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import bench, measure, probes       # noqa: E402
from cgmbias.bench import FCK, emit              # noqa: E402
from cgmbias.waveform import read_wrdata         # noqa: E402

PERIOD = 1 / FCK
RAMP_END = 5e-6
FINAL = (19e-6, 21e-6)
VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]
GATE_N = probes.voltage("gate_n_a")
DETECT = probes.voltage("detect_a")
VECTORS += [GATE_N, DETECT, "v(vdd)", probes.READY, *probes.RESET_INPUTS]


Output = namedtuple("Output", "tail final centres averaged settle")


def settled_outputs(time, waves, tolerance=0.01):
    """Each output's current, final value, one-period mean and settle time after the ramp."""
    outputs = []
    for tail in bench.output_currents(waves):
        final = measure.window_mean(time, tail, PERIOD, *FINAL)
        centres, averaged = measure.moving_period_mean(time, tail, PERIOD, PERIOD / 4)
        settle = measure.settle_time(centres, averaged, final, tolerance, RAMP_END)
        outputs.append(Output(tail, final, centres, averaged, settle))
    return outputs


def ready_timing(time, waves, settled, outputs, finals):
    """ready against the settling of the outputs after the ramp."""
    release, rise, early = measure.ready_against_reset(
        time, waves[probes.READY], [waves[name] for name in probes.RESET_INPUTS],
        probes.LOGIC_THRESHOLD, outputs, finals, PERIOD)
    emit("reset_release_us", release * 1e6)
    emit("release_to_settle_us", (settled - release) * 1e6)
    emit("ready_rise_us", (rise - RAMP_END) * 1e6)
    emit("ready_margin_us", (rise - settled) * 1e6)
    emit("ready_early_samples", early, digits=6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run_log = folder / "run.log"
    if not run_log.is_file():
        raise measure.MeasureError(f"missing {run_log}")
    faults = bench.cosim_faults(run_log.read_text())
    if faults:
        raise measure.MeasureError(f"the ready logic did not load: {faults[0]}")
    waves = read_wrdata(folder / "startup.txt", VECTORS)
    time = waves["time"]

    # every output within 1% of its final value
    settled = settled_outputs(time, waves)
    outputs = [output.tail for output in settled]
    finals = [output.final for output in settled]
    settles = [output.settle for output in settled]
    emit("iout1_final_ua", finals[0] * 1e6)
    emit("settle_us", max(settles) * 1e6)

    # detector release against the core's own gate_n
    detect = waves[DETECT]
    high = np.nonzero(detect > 0.5 * waves["v(vdd)"])[0]
    if len(high) == 0:
        raise measure.MeasureError("the start-up detector never asserted")
    release = high[-1]
    if release == len(time) - 1:
        raise measure.MeasureError("the start-up detector never released")
    gate_n = waves[GATE_N]
    emit("release_us", time[release] * 1e6)
    emit("gate_n_at_release_v", gate_n[release])
    emit("gate_n_final_v", measure.window_mean(time, gate_n, PERIOD, *FINAL))
    emit("detect_final_v", measure.window_mean(time, detect, PERIOD, *FINAL))

    # ready against the same settling
    ready_timing(time, waves, RAMP_END + max(settles), outputs, finals)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
