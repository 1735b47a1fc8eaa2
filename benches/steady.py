#!/usr/bin/env python3
"""Steady-state gm, ripple and power of the whole generator"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import bench, measure, probes              # noqa: E402
from cgmbias.waveform import read_wrdata                # noqa: E402

PERIOD = 1 / bench.FCK
HALF = 0.5e-6
HALVES = [5, 6, 7, 8]
DRIFT_LIMIT_PCT = 0.3
GUARD = 4 * PERIOD
VID = 0.01

REPLICA_VECTORS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]
SRC, GATE_N, GATE_P = (probes.voltage(net) for net in ("src_a", "gate_n_a", "gate_p_a"))
NODE_VECTORS = ["v(vdd)", "i(vsupply)", "v(iout1)", SRC, GATE_N, GATE_P]

# core A's mirror, M2 and their cascodes
MARGIN_DEVICES = {
    "mpa": "pfet_01v8_lvt", "mpb": "pfet_01v8_lvt", "mpo": "pfet_01v8_lvt",
    "mpca": "pfet_01v8_lvt", "mpcb": "pfet_01v8_lvt", "mpco": "pfet_01v8_lvt",
    "mpn": "pfet_01v8_lvt", "m2a": "nfet_01v8", "mc2": "nfet_01v8_lvt",
}


def device_vector(device, quantity):
    return probes.device(device, MARGIN_DEVICES[device], quantity)


def margin_vectors(setup):
    """Drain-source and saturation voltages, on the schematic core only.

    An extracted pair renumbers its devices, so these names exist only while
    cgm_core is simulated from its schematic.
    """
    if not bench.defines(setup["netlist"].read_text(), "cgm_core"):
        return []
    return [device_vector(device, quantity)
            for device in MARGIN_DEVICES for quantity in ("vds", "vdsat")]


def sources(setup):
    return f""".param vid={VID} half_period={HALF}
vsupply supply 0 dc {setup['vdd']}
vrange range_drive 0 dc {setup['range_high'] * setup['vdd']}"""


def transient_deck(setup, initial):
    stop = (HALVES[-1] + 1) * HALF
    vectors = REPLICA_VECTORS + NODE_VECTORS + margin_vectors(setup)
    return bench.transient_from_operating_point(
        setup, "steady state of cgm_bias", sources(setup), initial, vectors,
        f"tran 2n {stop} {HALVES[0] * HALF - 0.1e-6}", "steady")


def main():
    setup = bench.corner()
    folder = setup["folder"]

    # switched capacitance at this corner
    cs = bench.array_capacitance(setup, setup["range_high"], folder)
    target = bench.FCK * cs

    # whole circuit from its operating point, with Rs standing for the array
    initial = bench.operating_point(setup, sources(setup), cs, folder)
    bench.run(transient_deck(setup, initial), folder, "steady")
    margins = margin_vectors(setup)
    waves = read_wrdata(folder / "steady.txt", REPLICA_VECTORS + NODE_VECTORS + margins)
    time = waves["time"]

    # replica gm against fck*Cs
    errors = []
    for k in range(1, 5):
        current_p = waves[f"i(v.xreplica{k}.vdrain_p)"]
        current_n = waves[f"i(v.xreplica{k}.vdrain_n)"]
        gm = measure.square_gm(time, current_p, current_n, VID, HALF, HALVES, PERIOD, GUARD)
        bench.emit(f"gm{k}_us", gm * 1e6)
        errors.append(measure.error_pct(gm, target))

    # settled: gm of the first two halves against the last two
    current_p, current_n = waves["i(v.xreplica1.vdrain_p)"], waves["i(v.xreplica1.vdrain_n)"]
    early = measure.square_gm(time, current_p, current_n, VID, HALF, HALVES[:2], PERIOD, GUARD)
    late = measure.square_gm(time, current_p, current_n, VID, HALF, HALVES[2:], PERIOD, GUARD)
    drift = measure.error_pct(late, early)
    bench.emit("gm_drift_pct", drift)
    if abs(drift) > DRIFT_LIMIT_PCT:
        raise bench.BenchError(f"gm moved {drift:.3g}% between the halves, so the run has not settled")

    # output ripple inside each half, away from the square-wave edges
    ripples = []
    for k in range(1, 5):
        tail = waves[f"i(v.xreplica{k}.vdrain_p)"] + waves[f"i(v.xreplica{k}.vdrain_n)"]
        for half in HALVES:
            start = half * HALF + GUARD
            ripples.append(measure.peak_to_peak_pct(time, tail, PERIOD, start, (half + 1) * HALF))
    tail1 = waves["i(v.xreplica1.vdrain_p)"] + waves["i(v.xreplica1.vdrain_n)"]
    start, stop = HALVES[0] * HALF, (HALVES[-1] + 1) * HALF

    # supply power at the pin
    power = waves["v(vdd)"] * -waves["i(vsupply)"]

    bench.emit("cs_pf", cs * 1e12)
    bench.emit("target_us", target * 1e6)
    bench.emit("iout1_ua", measure.window_mean(time, tail1, PERIOD, start, stop) * 1e6)
    bench.emit("gm_error_pct", measure.worst(errors))
    bench.emit("ripple_pct", max(ripples))
    bench.emit("power_mw", measure.window_mean(time, power, PERIOD, start, stop) * 1e3)

    # design-review figures: replica tail, M2 drain-source voltage
    bench.emit("replica_tail_v", measure.window_mean(time, waves["v(iout1)"], PERIOD, start, stop))
    src = measure.window_mean(time, waves[SRC], PERIOD, start, stop)
    gate_n = measure.window_mean(time, waves[GATE_N], PERIOD, start, stop)
    gate_p = measure.window_mean(time, waves[GATE_P], PERIOD, start, stop)
    bench.emit("src_v", src)
    bench.emit("m2_vgs_v", gate_n - src)
    bench.emit("m2_vds_v", gate_p - src)

    # saturation margin of each mirror and cascode device
    if not margins:
        print("steady: device margins are printed for the schematic core only", file=sys.stderr)
        return
    for device in MARGIN_DEVICES:
        vds = measure.window_mean(time, waves[device_vector(device, "vds")], PERIOD, start, stop)
        vdsat = measure.window_mean(time, waves[device_vector(device, "vdsat")], PERIOD, start, stop)
        bench.emit(f"margin_{device}_v", abs(vds) - abs(vdsat))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"steady: {error}", file=sys.stderr)
        sys.exit(1)
