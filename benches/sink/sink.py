#!/usr/bin/env python3
"""Output characteristic of sink iout1"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cgmbias import bench, compliance, probes           # noqa: E402
from cgmbias.compliance import ComplianceError          # noqa: E402

START_V, STOP_V, STEP_V = 0.0, 1.8, 0.005
REFERENCE_V = 0.9
TOLERANCE = 0.01
RESISTANCE_SPAN_V = 0.1
OTHER_OUTPUT_LIMIT_PCT = 0.1
ARRAY_NETS = ("src_a", "src_b")

SWEEP_FILE = "sink_sweep.txt"
SINK_CURRENT = "sink_current"
OTHER_CURRENT = "iout2_current"
VECTORS = [SINK_CURRENT, OTHER_CURRENT]

OUTPUT_LOAD = re.compile(r"^xreplica1 iout1 .*\n", re.M)


def sources(setup):
    vdd = setup["vdd"]
    return f""".param vid=0 half_period=1u
vsupply supply 0 dc {vdd}
vrange range_drive 0 dc {setup['range_high'] * vdd}"""


def array_loads(capacitance):
    resistance = 1 / (bench.FCK * capacitance)
    return "\n".join(f"rswitched_{net} {probes.path(net)} 0 {resistance:.6g}" for net in ARRAY_NETS)


def sink_harness(setup):
    """The harness with iout1's replica taken out, so that a source can drive iout1."""
    text, count = OUTPUT_LOAD.subn("", bench.harness(setup, nodesets=False))
    if count != 1:
        raise bench.BenchError("the harness has no single xreplica1 line on iout1 to remove")
    return text


def nodesets(voltages):
    """Nodesets from the operating point, less iout1 and the nodes of its removed replica."""
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())
                     if node != "iout1" and not node.startswith("xreplica1."))


def sweep_deck(setup, netlist, capacitance, voltages):
    # A varactor carries no DC current, so the sweep runs on the copy with the
    # varactors open, which keeps Newton away from the varactor model's cosh limit.
    harness = bench.without_varactors(bench.inline_includes(sink_harness(setup)))
    return f"""* output characteristic of iout1, switched arrays as resistors
.include {setup['header']}
.include {netlist}
{harness}
{sources(setup)}
{array_loads(capacitance)}
vsink iout1 0 dc {REFERENCE_V}
{nodesets(voltages)}
.option reltol=1e-6 abstol=1e-15
.control
set num_threads=1
set xtrtol=7
dc vsink {START_V:g} {STOP_V:g} {STEP_V:g}
let {SINK_CURRENT} = -i(vsink)
let {OTHER_CURRENT} = i(v.xreplica2.vdrain_p) + i(v.xreplica2.vdrain_n)
wrdata {SWEEP_FILE} {' '.join(VECTORS)}
.endc
.end
"""


def check_sweep(voltage):
    count = round((STOP_V - START_V) / STEP_V) + 1
    if len(voltage) != count:
        raise bench.BenchError(f"the sweep holds {len(voltage)} points, not {count}")
    if abs(voltage[0] - START_V) > 1e-9 or abs(voltage[-1] - STOP_V) > 1e-9:
        raise bench.BenchError(f"the sweep runs from {voltage[0]:g} to {voltage[-1]:g} V, "
                               f"not {START_V:g} to {STOP_V:g} V")


def main():
    setup = bench.corner()
    folder = setup["folder"]

    # measure Cs and find the operating point with the replica on iout1
    capacitance = bench.array_capacitance(setup, setup["range_high"], folder)
    voltages = bench.open_varactor_voltages(
        setup, bench.harness(setup, nodesets=False),
        f"{sources(setup)}\n{array_loads(capacitance)}", folder,
        "operating point of cgm_bias with its varactors open")
    if "iout1" not in voltages:
        raise bench.BenchError("the operating point has no voltage on iout1")
    replica_v = voltages["iout1"]

    # sweep iout1 on the open-varactor netlist that the operating point wrote
    netlist = folder / "operating_point_netlist.spice"
    if not netlist.is_file():
        raise bench.BenchError(f"missing {netlist}")
    bench.run(sweep_deck(setup, netlist, capacitance, voltages), folder, "sink")
    voltage, current = compliance.read_sweep(folder / SWEEP_FILE, SINK_CURRENT, VECTORS)
    _, other = compliance.read_sweep(folder / SWEEP_FILE, OTHER_CURRENT, VECTORS)
    check_sweep(voltage)

    # measure the curve
    reference = compliance.current_at(voltage, current, REFERENCE_V)
    knee = compliance.compliance_voltage(voltage, current, REFERENCE_V, TOLERANCE)
    resistance = compliance.output_resistance(voltage, current, REFERENCE_V, RESISTANCE_SPAN_V)
    at_replica = compliance.current_at(voltage, current, replica_v)

    # check that the other outputs hold still while iout1 moves
    other_reference = compliance.current_at(voltage, other, REFERENCE_V)
    if other_reference <= 0:
        raise bench.BenchError(f"iout2 sinks {other_reference:g} A, so the generator is off")
    other_change = 100 * float(np.max(np.abs(other - other_reference))) / other_reference
    if other_change > OTHER_OUTPUT_LIMIT_PCT:
        raise bench.BenchError(f"iout2 moves {other_change:.3g}% while iout1 is swept, "
                               f"over {OTHER_OUTPUT_LIMIT_PCT:g}%")

    # print the figures
    bench.emit("cs_pf", capacitance * 1e12)
    bench.emit("reference_ua", reference * 1e6)
    bench.emit("compliance_v", knee, 4)
    bench.emit("rout_mohm", resistance * 1e-6, 4)
    bench.emit("replica_v", replica_v, 4)
    bench.emit("headroom_mv", (replica_v - knee) * 1e3, 4)
    bench.emit("replica_error_pct", 100 * (at_replica - reference) / reference, 4)
    bench.emit("iout2_ua", other_reference * 1e6)
    bench.emit("iout2_change_pct", other_change, 3)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ComplianceError) as error:
        print(f"sink: {error}", file=sys.stderr)
        sys.exit(1)
