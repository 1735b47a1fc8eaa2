#!/usr/bin/env python3
"""Output current change over the supply step"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import bench, measure, probes              # noqa: E402
from cgmbias.waveform import read_wrdata                # noqa: E402

PERIOD = 1 / bench.FCK
LOW_SUPPLY, HIGH_SUPPLY = 1.62, 1.98
STEP, STEP_END = 4e-6, 5e-6
LOW = (3e-6, 4e-6)
HIGH = (8e-6, 9e-6)

REPLICA_VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]
GATE_P, SRC = probes.voltage("gate_p_a"), probes.voltage("src_a")
VECTORS = REPLICA_VECTORS + [GATE_P, SRC]


def sources(setup):
    high = setup["range_high"]
    return f""".param vid=0 half_period=1u
vsupply supply 0 pwl(0 {LOW_SUPPLY} {STEP} {LOW_SUPPLY} {STEP_END} {HIGH_SUPPLY})
vrange range_drive 0 pwl(0 {high * LOW_SUPPLY} {STEP} {high * LOW_SUPPLY} {STEP_END} {high * HIGH_SUPPLY})"""


def transient_deck(setup, initial):
    return bench.transient_from_operating_point(
        setup, "supply step of cgm_bias from 1.62 to 1.98 V", sources(setup), initial, VECTORS,
        f"tran 2n {HIGH[1]} {LOW[0] - 0.1e-6}", "supply")


def main():
    setup = bench.corner()
    folder = setup["folder"]

    # start from the operating point at the low supply
    cs = bench.array_capacitance(setup, setup["range_high"], folder)
    initial = bench.operating_point(setup, sources(setup), cs, folder)
    bench.run(transient_deck(setup, initial), folder, "supply")
    waves = read_wrdata(folder / "supply.txt", VECTORS)
    time = waves["time"]

    # each output's change over the step
    changes = []
    for k in range(1, 5):
        tail = waves[f"i(v.xreplica{k}.vdrain_p)"] + waves[f"i(v.xreplica{k}.vdrain_n)"]
        low = measure.window_mean(time, tail, PERIOD, *LOW)
        high = measure.window_mean(time, tail, PERIOD, *HIGH)
        changes.append(measure.error_pct(high, low))
        if k == 1:
            bench.emit("iout1_low_supply_ua", low * 1e6)
            bench.emit("iout1_high_supply_ua", high * 1e6)
    bench.emit("change_pct", abs(measure.worst(changes)))

    # M2 drain-source voltage at the low supply
    vds = waves[GATE_P] - waves[SRC]
    bench.emit("m2_vds_low_supply_v", measure.window_mean(time, vds, PERIOD, *LOW))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
