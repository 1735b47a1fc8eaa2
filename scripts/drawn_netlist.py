#!/usr/bin/env python3
"""Simulation netlist of the drawn pair from Magic's extraction"""

import re
import sys
from collections import defaultdict
from pathlib import Path

# Every matched unit (M1, M2A to M2D, MS1, MS2 of each core) is drawn with its
# diffusion ending 0.29 um from each gate edge. Magic writes no sa or sb, so
# the extraction would otherwise run with the stress effect off.
UNIT = re.compile(r"\bsky130_fd_pr__nfet_01v8\s(?=.*\bw=14(?![\d.]))(?=.*\bl=4(?![\d.]))")
STRESS = "sa=0.29 sb=0.29"
UNITS = 14

# A varactor drawn as fingers extracts as one device a finger. Fingers on the
# same nets are joined into one device of their summed width, as drawn in the
# schematic, because ngspice evaluates each varactor's charge expression at
# every step. The kit's model is linear in width but for a constant of about
# 7 fF a device.
VARACTOR = re.compile(
    r"^(?P<name>X\S+) (?P<gate>\S+) (?P<well>\S+) (?P<body>\S+) "
    r"(?P<model>sky130_fd_pr__cap_var_\w+) w=(?P<w>[\d.]+) l=(?P<l>[\d.]+)\s*$")
VARACTORS = 4

# Dummies have drain, gate and source on one net, as LVS drops them. They are
# left out of the simulation: their capacitance sits on a supply or on src,
# which carries CB, and each one costs a BSIM evaluation at every step.
MOS = re.compile(r"^X\S+ (?P<drain>\S+) (?P<gate>\S+) (?P<source>\S+) \S+ sky130_fd_pr__[np]fet_")

# Fingers drawn side by side extract as one device a finger. Fingers on the
# same nets with the same size are joined into one instance of m=N, whose
# diffusion areas and perimeters are the fingers' mean, so the junctions are
# unchanged. mult=N scales the kit's mismatch as for N fingers, the
# convention of the schematic netlists.
FINGER = re.compile(
    r"^(?P<name>X\S+) (?P<drain>\S+) (?P<gate>\S+) (?P<source>\S+) (?P<body>\S+) "
    r"(?P<model>sky130_fd_pr__[np]fet_\w+) (?P<params>(?:\w+=\S+ ?)+)$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "sa": "sb", "sb": "sa"}
SUMMED = ("ad", "as", "pd", "ps")


def join_fingers(lines):
    """MOS lines with parallel fingers joined; other lines kept in place."""
    groups, order = {}, []
    for line in lines:
        match = FINGER.match(line)
        if not match:
            order.append(line)
            continue
        params = dict(word.split("=", 1) for word in match.group("params").split())
        if "m" in params or "mult" in params:
            raise ValueError(f"an extracted device already has m or mult: {line}")
        drain, source = match.group("drain"), match.group("source")
        if source < drain:
            drain, source = source, drain
            renamed = {SWAPPED.get(key, key): value for key, value in params.items()}
            params = {key: renamed.pop(key) for key in params if key in renamed} | renamed
        fixed = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED))
        summed = tuple(sorted(key for key in params if key in SUMMED))
        key = (match.group("model"), drain, match.group("gate"), source, match.group("body"),
               fixed, summed)
        if key not in groups:
            groups[key] = {"name": match.group("name"), "keys": list(params), "fingers": []}
            order.append(key)
        groups[key]["fingers"].append(params)
    joined = []
    for item in order:
        if isinstance(item, str):
            joined.append(item)
            continue
        model, drain, gate, source, body, _, _ = item
        fingers = groups[item]["fingers"]
        count = len(fingers)
        words = [groups[item]["name"], drain, gate, source, body, model]
        for key in groups[item]["keys"]:
            if key in SUMMED:
                mean = sum(float(finger[key]) for finger in fingers) / count
                words.append(f"{key}={mean:.6g}")
            else:
                words.append(f"{key}={fingers[0][key]}")
        if count > 1:
            words += [f"mult={count}", f"m={count}"]
        joined.append(" ".join(words))
    return joined


def drawn_netlist(text):
    lines, units, dummies = [], 0, 0
    groups = defaultdict(float)
    first = {}
    for line in text.splitlines():
        mos = MOS.match(line)
        if mos and mos.group("drain") == mos.group("gate") == mos.group("source"):
            dummies += 1
            continue
        if UNIT.search(line):
            if re.search(r"\bs[ab]=", line):
                raise ValueError(f"a unit already has sa or sb: {line}")
            line = f"{line} {STRESS}"
            units += 1
        match = VARACTOR.match(line)
        if match:
            key = tuple(match.group(k) for k in ("gate", "well", "body", "model", "l"))
            if key not in first:
                first[key] = (len(lines), match.group("name"))
                lines.append(None)
            groups[key] += float(match.group("w"))
            continue
        lines.append(line)
    if units != UNITS:
        raise ValueError(f"found {units} matched units, expected {UNITS}")
    if len(groups) != VARACTORS:
        raise ValueError(f"found {len(groups)} varactor groups, expected {VARACTORS}")
    for key, (index, name) in first.items():
        gate, well, body, model, length = key
        lines[index] = f"{name} {gate} {well} {body} {model} w={groups[key]:g} l={length}"
    return "\n".join(join_fingers(lines)) + "\n", dummies


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: drawn_netlist.py EXTRACTED OUT")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"drawn_netlist: missing {source}; run signoff extract first")
    try:
        text, dummies = drawn_netlist(source.read_text())
    except ValueError as error:
        sys.exit(f"drawn_netlist: {error}")
    target.write_text(text)
    devices = sum(1 for line in text.splitlines() if FINGER.match(line))
    print(f"drawn_netlist: wrote {target}, sa and sb on {UNITS} units, "
          f"{VARACTORS} varactor groups joined, {dummies} dummies left out, "
          f"{devices} transistor instances after joining fingers")


if __name__ == "__main__":
    main()
