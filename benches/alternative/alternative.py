#!/usr/bin/env python3
"""Generator with res_high_po resistors in place of sc_res"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cgmbias import bench, measure, probes              # noqa: E402

RS_POLY = bench.ROOT / "spice" / "rs_poly.spice"
RESISTORS = {"xres_a": "src_a", "xres_b": "src_b"}
TARGETS = {0: 100e-6, 1: 200e-6}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
AC_FREQUENCY = 1e3
MIM_FREQUENCY = 1e6

HARNESS_DRIVE = re.compile(r"^(vgate_[pn]) (gate_[pn]_drive) 0 pulse\(.*\)$", re.M)


def ports(netlist_text, name):
    """Port names of one subcircuit."""
    header = bench.subcircuit(netlist_text, name)[0].split()
    return [word for word in header[2:] if "=" not in word]


def replace_resistors(pair_text, sc_res_ports, rs_poly_ports):
    """The pair's text with xres_a and xres_b made rs_poly instances.

    Each rs_poly port takes the net of the sc_res port of the same name.
    """
    missing = [port for port in rs_poly_ports if port not in sc_res_ports]
    if missing:
        raise bench.BenchError(f"sc_res has no port {', '.join(missing)} for rs_poly")

    lines = pair_text.splitlines()
    for instance, src in RESISTORS.items():
        found = [index for index, line in enumerate(lines)
                 if line.split() and line.split()[0].lower() == instance]
        if len(found) != 1:
            raise bench.BenchError(f"the pair holds {len(found)} instances named {instance}, not one")
        index = found[0]
        words = lines[index].split()

        # check the instance before rewriting it
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise bench.BenchError(f"{instance} runs on to a continuation line")
        if words[-1].lower() != "sc_res":
            raise bench.BenchError(f"{instance} is a {words[-1]}, not an sc_res")
        nets = words[1:-1]
        if len(nets) != len(sc_res_ports):
            raise bench.BenchError(f"{instance} has {len(nets)} nets for the {len(sc_res_ports)} "
                                   "ports of sc_res")
        connection = dict(zip(sc_res_ports, nets))
        if connection.get("node") != src:
            raise bench.BenchError(f"{instance} has {connection.get('node')} on its node port, not {src}")

        lines[index] = " ".join([instance, *(connection[port] for port in rs_poly_ports), "rs_poly"])
    return "\n".join(lines) + "\n"


def load_capacitor(sc_res_text):
    """Instances of one 5 pF half of Cs, the MIM devices on top1, moved to a load net."""
    body = bench.subcircuit(sc_res_text, "sc_res")
    devices = []
    for line in body[1:-1]:
        words = line.split()
        models = [word.lower() for word in words]
        if len(words) >= 4 and models[1] == "top1" and MIM_MODEL in models:
            parameters = words[models.index(MIM_MODEL) + 1:]
            devices.append(" ".join([f"xload{len(devices) + 1}", "load", "0", MIM_MODEL, *parameters]))
    if not devices:
        raise bench.BenchError(f"sc_res has no {MIM_MODEL} on top1")
    return "\n".join(devices)


def still_harness(harness_text):
    """The harness with the clock held low and an AC drive on the replica gates."""
    text, clocks = bench.HARNESS_CLOCK.subn("vclock_in clock_in 0 dc 0", harness_text)
    if clocks != 1:
        raise bench.BenchError("the harness has no single vclock_in pulse line to replace")

    # split 1 V of differential drive evenly between the gates
    def drive(match):
        sign = "" if match.group(1) == "vgate_p" else "-"
        return f"{match.group(1)} {match.group(2)} 0 dc {{vcm}} ac {sign}0.5"
    text, drives = HARNESS_DRIVE.subn(drive, text)
    if drives != 2:
        raise bench.BenchError(f"the harness has {drives} replica gate sources, not two")
    return text


def alternative_netlist(setup, folder):
    """The cells under test with rs_poly and the changed pair, in the run folder."""
    if not bench.PAIR_SCHEMATIC.is_file():
        raise bench.BenchError(f"missing {bench.PAIR_SCHEMATIC}; run make netlists")
    if not RS_POLY.is_file():
        raise bench.BenchError(f"missing {RS_POLY}")
    cells = setup["netlist"].read_text()
    if bench.defines(cells, probes.PAIR_CELL):
        raise bench.BenchError(f"the netlist under test holds {probes.PAIR_CELL}; "
                               "list its leaf cells so that the schematic pair is changed")
    rs_poly = RS_POLY.read_text()
    pair = replace_resistors(bench.PAIR_SCHEMATIC.read_text(), ports(cells, "sc_res"),
                             ports(rs_poly, "rs_poly"))
    path = folder / "alternative_netlist.spice"
    path.write_text(f"{cells}\n{rs_poly}\n{pair}")
    return path


def mim_capacitance(setup, folder):
    """Capacitance of one 5 pF half of Cs as a bare load at the corner."""
    deck = f"""* MIM load capacitance
.include {setup['header']}
vload load 0 dc 0 ac 1
{load_capacitor(setup['netlist'].read_text())}
.control
set num_threads=1
set xtrtol=7
ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}
let mim_f = -imag(i(vload)) / (2*pi*{MIM_FREQUENCY:g})
print mim_f
.endc
.end
"""
    capacitance = bench.measured(bench.run(deck, folder, "mim"), "mim_f")
    if not 1e-12 < capacitance < 10e-12:
        raise bench.BenchError(f"MIM load capacitance {capacitance:g} F is not plausible")
    return capacitance


def sources(setup):
    vdd = setup["vdd"]
    return f"""vsupply supply 0 dc {vdd}
vrange range_drive 0 dc {setup['range_high'] * vdd}

* copy of rs_poly at core A's src voltage, to read its resistance
erprobe rprobe 0 {probes.path('src_a')} 0 1
vrprobe rprobe rprobe_node 0
xrprobe 0 rprobe_node range_drive rs_poly"""


def nodesets(setup, folder):
    """.nodeset lines for every node, from the operating point with open varactors.

    Newton's search from zero drives the varactor model's cosh out of range, as in
    the steady bench, so the real deck starts its search from this solution.
    """
    harness = still_harness(bench.harness(setup, nodesets=False))
    voltages = bench.open_varactor_voltages(setup, harness, sources(setup), folder,
                                            "operating point of cgm_bias with rs_poly and its varactors open")
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items()))


def gm_deck(setup, initial):
    """Operating point and replica gm of the whole circuit, clock still."""
    src = probes.voltage("src_a")
    return f"""* cgm_bias with rs_poly in place of sc_res
.include {setup['header']}
.include {setup['netlist']}
{still_harness(bench.without_ready_logic(bench.harness(setup, nodesets=False)))}
{sources(setup)}
{initial}
.control
set num_threads=1
set xtrtol=7
op
let src_v = {src}
let rs_ohm = {src} / i(vrprobe)
let switch_pct = 100 * v(xrprobe.leg) / {src}
let iout1_a = i(v.xreplica1.vdrain_p) + i(v.xreplica1.vdrain_n)
print src_v rs_ohm switch_pct iout1_a
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let gm_s = real(i(v.xreplica1.vdrain_p) - i(v.xreplica1.vdrain_n))
let gm_phase = imag(i(v.xreplica1.vdrain_p) - i(v.xreplica1.vdrain_n))
print gm_s gm_phase
.endc
.end
"""


def main():
    setup = bench.corner()
    folder = setup["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    range_high = setup["range_high"]
    if range_high not in TARGETS:
        raise bench.BenchError(f"range_high is {range_high}, not 0 or 1")

    # MIM load at this corner
    mim = mim_capacitance(setup, folder)

    # whole circuit with rs_poly, operating point and AC gm
    print("alternative: building the pair with rs_poly", file=sys.stderr, flush=True)
    alternative = dict(setup, netlist=alternative_netlist(setup, folder))
    initial = nodesets(alternative, folder)
    log = bench.run(gm_deck(alternative, initial), folder, "alternative")
    gm = bench.measured(log, "gm_s")
    if not gm > 0.25 * TARGETS[range_high]:
        raise bench.BenchError(f"replica gm {gm:g} S is under a quarter of its target, "
                               "so the operating point is the zero-current state")
    if abs(bench.measured(log, "gm_phase")) > 1e-3 * gm:
        raise bench.BenchError("the replica current is not in phase with its drive at "
                               f"{AC_FREQUENCY:g} Hz")

    bench.emit("gm_us", gm * 1e6)
    bench.emit("gm_error_pct", measure.error_pct(gm, TARGETS[range_high]))
    bench.emit("mim_pf", mim * 1e12)
    bench.emit("gm_per_c_per_us", gm / mim * 1e-6)
    bench.emit("rs_kohm", bench.measured(log, "rs_ohm") / 1e3)
    bench.emit("src_v", bench.measured(log, "src_v"))
    bench.emit("iout1_ua", bench.measured(log, "iout1_a") * 1e6)

    # the switch carries current in the high range only
    if range_high:
        bench.emit("switch_pct", bench.measured(log, "switch_pct"))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"alternative: {error}", file=sys.stderr)
        sys.exit(1)
