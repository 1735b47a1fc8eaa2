#!/usr/bin/env python3
"""Netlist xschem cells to SPICE subcircuits"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_DIR = ROOT / "xschem"


def symbol_ports(cell):
    text = (XSCHEM_DIR / f"{cell}.sym").read_text()
    return re.findall(r"^B 5 .*\{name=(\S+)", text, re.M)


PIN_DIRECTIONS = {"ipin.sym": "in", "opin.sym": "out", "iopin.sym": "inout"}


def check_pin_directions(cell):
    """xschem exits 10 when a pin's direction differs between the two views."""
    schematic = (XSCHEM_DIR / f"{cell}.sch").read_text()
    symbol = (XSCHEM_DIR / f"{cell}.sym").read_text()
    wanted = dict(re.findall(r"^B 5 .*\{name=(\S+) dir=(\w+)", symbol, re.M))
    for kind, label in re.findall(r"^C \{(i?o?pin\.sym)\} .*\blab=(\S+?)\}", schematic, re.M):
        if wanted.get(label) != PIN_DIRECTIONS[kind]:
            sys.exit(f"netlist: pin {label} of {cell} is {PIN_DIRECTIONS[kind]} in the "
                     f"schematic but {wanted.get(label)} in the symbol")


def run_xschem(cell, out_dir):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        sys.exit(f"netlist: no xschemrc at {rcfile}")
    home = Path(os.environ.get("HOME", "/tmp"))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    raw_dir = out_dir / "raw"
    raw_dir.mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory", "-o", str(raw_dir),
               str(XSCHEM_DIR / f"{cell}.sch")]
    result = subprocess.run(command, cwd=XSCHEM_DIR, capture_output=True, text=True)
    raw = raw_dir / f"{cell}.spice"
    if result.returncode != 0 or not raw.is_file():
        sys.exit(f"netlist: xschem failed on {cell}\n{result.stdout}{result.stderr}")
    return raw.read_text()


def top_subcircuit(cell, text):
    """Keep the top cell only; child cells are netlisted on their own."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.startswith(f"**.subckt {cell} ") or line == f"**.subckt {cell}"), None)
    if start is None:
        sys.exit(f"netlist: xschem wrote no subcircuit header for {cell}")
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("**.ends")), None)
    if end is None:
        sys.exit(f"netlist: the subcircuit {cell} has no end")
    body = [line for line in lines[start + 1:end] if not line.startswith("*.")]
    return lines[start][2:], body


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: netlist.py OUT_DIR CELL...")
    out_dir = Path(sys.argv[1]).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell in sys.argv[2:]:
        print(f"netlist: {cell}")
        check_pin_directions(cell)
        header, body = top_subcircuit(cell, run_xschem(cell, out_dir))
        ports = header.split()[2:]
        expected = symbol_ports(cell)
        if ports != expected:
            sys.exit(f"netlist: {cell} has ports {ports} in its schematic "
                     f"but {expected} in its symbol")
        if any(re.search(r"\bm\s*=\s*(?!1\b)\S+", line) for line in body
               if line.startswith("x") and not re.search(r"sky130_f[dc]_", line)):
            sys.exit(f"netlist: {cell} puts m= on a subcircuit of the project's own")
        if any(re.search(r"\bnf\s*=\s*(?!1\b)\S+", line) for line in body):
            sys.exit(f"netlist: {cell} has a device with nf other than 1, whose model bin "
                     "ngspice picks from the total width")
        text = [f"* {cell}, netlisted from xschem/{cell}.sch by scripts/netlist.py",
                header, *body, f".ends {cell}", ""]
        (out_dir / f"{cell}.spice").write_text("\n".join(text))


if __name__ == "__main__":
    main()
