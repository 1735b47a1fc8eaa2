#!/usr/bin/env python3
"""Shutdown current, wake and sleep of the whole generator"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import bench, measure, probes              # noqa: E402
from cgmbias.waveform import read_wrdata                # noqa: E402

PERIOD = 1 / bench.FCK
EDGE = 1e-9
BAND = 0.01
DRIFT_LIMIT_PCT = 0.3

# supply ramp with en low, then en high, then en low again
RAMP = 1e-6
EN_RISE = 3e-6
# en stays high until ready has risen at every corner, at most 15.6 us after en
EN_FALL = EN_RISE + 16.5e-6
END = EN_FALL + 2.2e-6
SHUTDOWN = (EN_RISE - 1e-6, EN_RISE)
SETTLED = (EN_FALL - 1.1e-6, EN_FALL - 0.1e-6)
EARLIER = (EN_FALL - 2.1e-6, EN_FALL - 1.1e-6)

# a short en-low pulse in operation, from the operating point
PULSE_START = 3.5e-6
PULSE_WIDTH = 100e-9
PULSE_END = PULSE_START + PULSE_WIDTH
PULSE_STOP = PULSE_END + 13e-6
BEFORE = (PULSE_START - 1e-6, PULSE_START)
AFTER = (PULSE_STOP - 1e-6, PULSE_STOP)

REPLICA_VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]
GATE_N, DETECT = probes.voltage("gate_n_a"), probes.voltage("detect_a")

# option lines of the transient decks, with their reason
OPTIONS = """* Truncation tolerance 30 (kit default 7) and steps of up to 5 ns, as in the
* other settling benches (see Tolerances in the Benches document).
.option trtol=30
"""

def ramp_sources(setup, en):
    vdd, high = setup["vdd"], setup["range_high"]
    return f""".param vid=0 half_period=1u
vsupply supply 0 pwl(0 0 {RAMP} {vdd})
vrange range_drive 0 pwl(0 0 {RAMP} {high * vdd})
ven en_drive 0 {en}"""


def metered_top(text):
    """The top level with an ammeter in the supply of each leaf."""
    lines, leaves = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            if words[1] != "vdd":
                raise bench.BenchError(f"{words[0]} of the top level has no vdd as its first port")
            leaves.append(words[0])
            line = " ".join([words[0], f"vdd_{words[0]}", *words[2:]])
        lines.append(line)
    if not leaves:
        raise bench.BenchError("the top level has no leaf to meter")
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    meters = [f"v{leaf}_supply vdd vdd_{leaf} 0" for leaf in leaves]
    return "\n".join(lines[:end] + meters + lines[end:]), leaves


def shutdown_deck(setup):
    """The supply ramp with en low, each leaf's supply through its own ammeter."""
    leaves = []

    def metered(top):
        text, names = metered_top(top)
        leaves.extend(names)
        return text

    text = bench.with_top(bench.harness(setup, en_driven=True), metered)
    meters = [f"i(v.xdut.v{leaf}_supply)" for leaf in leaves]
    vectors = ["i(vsupply)", *meters]
    saved = " ".join(vectors)
    deck = f"""* shutdown current of cgm_bias with the clock running
.include {setup['header']}
.include {setup['netlist']}
{text}
{OPTIONS}{ramp_sources(setup, 0)}
.control
set num_threads=1
set xtrtol=30
save {saved}
tran 2n {EN_RISE} {SHUTDOWN[0] - 0.1e-6}
wrdata shutdown.txt {saved}
.endc
.end
"""
    return deck, leaves, vectors


def wake_deck(setup):
    vdd = setup["vdd"]
    en = f"pwl(0 0 {EN_RISE} 0 {EN_RISE + EDGE} {vdd} {EN_FALL} {vdd} {EN_FALL + EDGE} 0)"
    vectors = REPLICA_VECTORS + ["i(vsupply)", GATE_N, DETECT, probes.READY, *probes.RESET_INPUTS]
    saved = " ".join(vectors)
    deck = f"""* wake and sleep of cgm_bias
.include {setup['header']}
.include {setup['netlist']}
{bench.harness(setup, en_driven=True)}
{OPTIONS}{ramp_sources(setup, en)}
.control
set num_threads=1
set xtrtol=30
save {saved}
tran 2n {END} {SHUTDOWN[0] - 0.1e-6} 5n
wrdata enable.txt {saved}
.endc
.end
"""
    return deck, vectors


def shutdown_current(time, supply_current):
    return -measure.sample_mean(time, supply_current, *SHUTDOWN)


def run_shutdown(setup):
    folder = setup["folder"]
    deck, leaves, vectors = shutdown_deck(setup)
    bench.run(deck, folder, "shutdown")
    waves = read_wrdata(folder / "shutdown.txt", vectors)
    time = waves["time"]

    # supply current with en low, the whole pin and each leaf
    bench.emit("shutdown_ua", shutdown_current(time, waves["i(vsupply)"]) * 1e6)
    for leaf, vector in zip(leaves, vectors[1:]):
        bench.emit(f"shutdown_{leaf[1:]}_ua", measure.sample_mean(time, waves[vector], *SHUTDOWN) * 1e6)


def sleep_time(time, value, settled):
    """Time after en falls until value stays below 1% of its settled value."""
    after = time >= EN_FALL
    above = np.nonzero(after & (value > BAND * settled))[0]
    if len(above) == 0:
        return 0.0
    if above[-1] == len(time) - 1:
        raise measure.MeasureError("an output is still above 1% at the end of the record")
    return float(time[above[-1] + 1] - EN_FALL)


def run_wake(setup):
    folder = setup["folder"]
    deck, vectors = wake_deck(setup)
    bench.run(deck, folder, "enable")
    waves = read_wrdata(folder / "enable.txt", vectors)
    time = waves["time"]
    bench.emit("shutdown_ua", shutdown_current(time, waves["i(vsupply)"]) * 1e6)

    # each output settled before en falls
    outputs = bench.output_currents(waves)
    for k, tail in enumerate(outputs, start=1):
        settled = measure.window_mean(time, tail, PERIOD, *SETTLED)
        drift = measure.error_pct(settled, measure.window_mean(time, tail, PERIOD, *EARLIER))
        if abs(drift) > DRIFT_LIMIT_PCT:
            raise bench.BenchError(f"output {k} moved {drift:.3g}% in the last 2 us before en "
                                   "fell, so the wake has not settled")

    # wake: en rising to every output within 1%
    awake = time <= EN_FALL
    wake, settled = measure.outputs_settle(time[awake], [tail[awake] for tail in outputs], PERIOD,
                                           SETTLED, EN_RISE)
    bench.emit("iout1_ua", settled[0] * 1e6)
    bench.emit("wake_us", wake * 1e6)

    # sleep: en falling to every output below 1%, and the highest on the way
    asleep = time >= EN_FALL
    sleeps = [sleep_time(time, tail, final) for tail, final in zip(outputs, settled)]
    peaks = [100.0 * float(np.max(tail[asleep])) / final for tail, final in zip(outputs, settled)]
    bench.emit("sleep_us", max(sleeps) * 1e6)
    bench.emit("sleep_peak_pct", max(peaks))
    ready_timing(time, waves, EN_RISE + wake, outputs, settled)


def ready_timing(time, waves, settled_at, outputs, finals):
    """ready against the wake of the outputs, and its fall after en falls."""
    threshold = probes.LOGIC_THRESHOLD
    ready = waves[probes.READY]
    awake = time <= EN_FALL
    release, rise, early = measure.ready_against_reset(
        time[awake], ready[awake], [waves[name][awake] for name in probes.RESET_INPUTS], threshold,
        [tail[awake] for tail in outputs], finals, PERIOD, EN_RISE)
    bench.emit("reset_release_us", (release - EN_RISE) * 1e6)
    bench.emit("release_to_settle_us", (settled_at - release) * 1e6)
    bench.emit("ready_rise_us", (rise - EN_RISE) * 1e6)
    bench.emit("ready_margin_us", (rise - settled_at) * 1e6)
    bench.emit("ready_early_samples", early, digits=6)
    bench.emit("ready_fall_us", (measure.first_fall(time, ready, threshold, EN_FALL) - EN_FALL) * 1e6)


def pulse_sources(setup):
    vdd, high = setup["vdd"], setup["range_high"]
    return f""".param vid=0 half_period=1u
vsupply supply 0 dc {vdd}
vrange range_drive 0 dc {high * vdd}"""


def run_pulse(setup):
    folder = setup["folder"]
    vdd = setup["vdd"]

    # operating point with en high, which the harness ties to the supply
    cs = bench.array_capacitance(setup, setup["range_high"], folder)
    initial = bench.operating_point(setup, pulse_sources(setup), cs, folder)

    # en low for 100 ns once the outputs have settled
    en = (f"ven en_drive 0 pwl(0 {vdd} {PULSE_START} {vdd} {PULSE_START + EDGE} 0 "
          f"{PULSE_END} 0 {PULSE_END + EDGE} {vdd})")
    vectors = REPLICA_VECTORS + [GATE_N, DETECT]
    deck = bench.transient_from_operating_point(
        setup, "100 ns en-low pulse of cgm_bias", f"{pulse_sources(setup)}\n{en}", initial, vectors,
        f"tran 2n {PULSE_STOP} {BEFORE[0] - 0.1e-6} 5n", "pulse", OPTIONS, en_driven=True)
    bench.run(deck, folder, "pulse")
    waves = read_wrdata(folder / "pulse.txt", vectors)
    time = waves["time"]

    # settled error against the value before the pulse, then the time back within 1%
    outputs = bench.output_currents(waves)
    errors = [measure.error_pct(measure.window_mean(time, tail, PERIOD, *AFTER),
                                measure.window_mean(time, tail, PERIOD, *BEFORE)) for tail in outputs]
    bench.emit("settled_error_pct", measure.worst(errors))
    recovery, _ = measure.outputs_settle(time, outputs, PERIOD, BEFORE, PULSE_START)
    bench.emit("recovery_us", recovery * 1e6)

    # gate_n at the end of the pulse, and the kick that follows
    bench.emit("gate_n_before_v", measure.window_mean(time, waves[GATE_N], PERIOD, *BEFORE))
    bench.emit("gate_n_pulse_end_v", float(np.interp(PULSE_END, time, waves[GATE_N])))
    bench.emit("detect_peak_v", float(np.max(waves[DETECT][time >= PULSE_START])))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", nargs="?", default="wake", choices=("shutdown", "wake", "pulse"))
    part = parser.parse_args().part
    setup = bench.corner()
    {"shutdown": run_shutdown, "wake": run_wake, "pulse": run_pulse}[part](setup)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"enable: {error}", file=sys.stderr)
        sys.exit(1)
