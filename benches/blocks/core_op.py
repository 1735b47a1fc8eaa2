#!/usr/bin/env python3
"""Operating point of one core with a resistor for Rs"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FCK = 20e6

# process, supply, temperature and res/cap corner of each case
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ss_hot": ("ss", 1.62, 125, "high"),
    "ff_cold": ("ff", 1.98, -40, "low"),
    "ff_hot": ("ff", 1.98, 125, "low"),
}

# switched capacitance of the high range at each process, from the steady bench
CS_HIGH = {"tt": 10.09e-12, "ss": 11.33e-12, "ff": 8.92e-12}

DEVICES = {
    "m1": "nfet_01v8", "m2a": "nfet_01v8", "mc2": "nfet_01v8_lvt", "mbd": "nfet_01v8",
    "mbn": "nfet_01v8", "mpa": "pfet_01v8_lvt", "mpb": "pfet_01v8_lvt",
    "mpo": "pfet_01v8_lvt", "mpca": "pfet_01v8_lvt", "mpcb": "pfet_01v8_lvt",
    "mpco": "pfet_01v8_lvt", "mpn": "pfet_01v8_lvt", "mbp": "pfet_01v8_lvt",
}


def header(process, vdd, temp, rescap):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    rescap_file = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
                   "low": "res_low__cap_low"}[rescap]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{rescap}.spice",
             f".include {kit}/continuous/parameters_cap_{rescap}.spice"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in
              ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap_file}.spice",
              f".include {kit}/rescap/{rescap_file}__lin.spice",
              f".temp {temp}"]
    return "\n".join(lines)


def deck(corner, high, vdd):
    process, _, temp, rescap = CORNERS[corner]
    resistance = 1 / (FCK * CS_HIGH[process] * (1 if high else 0.5))
    probes = "\n".join(f"print @m.xcore.x{name}.msky130_fd_pr__{model}[vds] "
                       f"@m.xcore.x{name}.msky130_fd_pr__{model}[vdsat]"
                       for name, model in DEVICES.items())
    return f"""* core operating point
{header(process, vdd, temp, rescap)}
.include {ROOT}/build/xschem/cgm_core_dc.spice
.include {ROOT}/build/xschem/cgm_startup.spice
vdd vdd 0 {vdd}
vrange range 0 {vdd if high else 0}
xcore vdd 0 src gate_n gate_p out range vdd 0 cgm_core
xstart vdd 0 gate_n gate_p detect 0 cgm_startup
rs src 0 {resistance}
vout out held 0
vheld held 0 0.6
* bench replica: two unit devices share twice the core current
ftail tail 0 vout 2
vreplica_drain drain 0 1.2
vreplica_gate gate 0 1.3
xreplica1 drain gate tail 0 sky130_fd_pr__nfet_01v8 W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xreplica2 drain gate tail 0 sky130_fd_pr__nfet_01v8 W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* start every node near its operating point
.nodeset v(gate_n)=0.7 v(gate_p)={vdd - 0.8} v(src)=0.12 v(detect)=0
.nodeset v(xcore.vcp)={vdd - 1.1} v(xcore.vcn)=0.9 v(xcore.d2)=0.35
.nodeset v(xcore.drain_a)={vdd - 0.3} v(xcore.drain_b)={vdd - 0.3} v(xcore.drain_o)={vdd - 0.3}
.control
set num_threads=1
op
print i(vout)
print @m.xreplica1.msky130_fd_pr__nfet_01v8[gm]
{probes}
.endc
.end
""", resistance


def dc_core():
    """cgm_core without its varactors, which carry no DC current.

    The varactor charge model overflows in Newton's first steps, so CG is
    left out of this operating point.
    """
    source = ROOT / "build" / "xschem" / "cgm_core.spice"
    if not source.is_file():
        raise RuntimeError(f"missing {source}; run make netlists")
    lines = source.read_text().splitlines()
    kept = [line for line in lines if "sky130_fd_pr__cap_var" not in line]
    if len(lines) - len(kept) != 2:
        raise RuntimeError(f"expected the two CG varactors in {source}")
    (ROOT / "build" / "xschem" / "cgm_core_dc.spice").write_text("\n".join(kept) + "\n")


def simulate(corner, high, vdd, folder):
    text, resistance = deck(corner, high, vdd)
    path = folder / f"core_{corner}_{high}_{vdd}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))
    if result.returncode != 0 or "i(vout)" not in values or re.search(r"\berror\b", result.stdout + result.stderr, re.I):
        raise RuntimeError(f"ngspice failed on {path}")
    gm = float(next(value for key, value in values.items() if key.endswith("[gm]")))
    margins = {}
    for name in DEVICES:
        vds = [float(v) for k, v in values.items() if f".x{name}." in k and k.endswith("[vds]")]
        vdsat = [float(v) for k, v in values.items() if f".x{name}." in k and k.endswith("[vdsat]")]
        if len(vds) != 1 or len(vdsat) != 1:
            raise RuntimeError(f"no margin of {name} in {path}")
        margins[name] = abs(vds[0]) - abs(vdsat[0])
    return abs(float(values["i(vout)"])), gm * resistance, margins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=",".join(CORNERS))
    arguments = parser.parse_args()
    corners = arguments.corner.split(",")
    cases = [(corner, high, vdd) for corner in corners for high in (1, 0)
             for vdd in sorted({1.62, 1.98, CORNERS[corner][1]})]

    # run every case
    dc_core()
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(2) as pool:
        results = dict(zip(cases, pool.map(lambda case: simulate(*case, Path(folder)), cases)))

    # print each corner and range
    print("corner   range  I1_uA  gm_error_pct  supply_pct  worst_margin_v")
    for corner in corners:
        for high in (1, 0):
            current, gm_rs, _ = results[(corner, high, CORNERS[corner][1])]
            low, _, low_margins = results[(corner, high, 1.62)]
            top, _, top_margins = results[(corner, high, 1.98)]
            margins = {name: min(low_margins[name], top_margins[name]) for name in DEVICES}
            worst = min(margins, key=margins.get)
            print(f"{corner:8s} {'high' if high else 'low':5s} {current * 1e6:6.2f} "
                  f"{100 * (gm_rs - 1):+12.2f} {100 * (top / low - 1):+10.2f}  "
                  f"{worst} {margins[worst]:+.3f}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"core_op: {error}", file=sys.stderr)
        sys.exit(1)
