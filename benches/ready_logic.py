#!/usr/bin/env python3
"""Ready flag testbench on the RTL and the routed netlist"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import bench                               # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "ready" / "ready_seq_tb.sv"
RTL = ROOT / "rtl" / "ready_seq.sv"
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "ready_seq" / "base"
GATE_NETLIST = FLOW_RESULTS / "6_final.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
TIMEOUT = 300


def terminal_counts():
    """The terminal counts of the RTL, which the netlist was synthesised with."""
    text = RTL.read_text()
    values = {}
    for name in ("SETTLE_COUNT", "RANGE_COUNT"):
        match = re.search(rf"\bparameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise bench.BenchError(f"no {name} parameter in {RTL}")
        values[name] = int(match.group(1))
    return values


def run(command, folder, name):
    return bench.run_tool(command, folder, name, TIMEOUT)


def failing_checks(label, sources, options, folder):
    """Compile and run the testbench on one view; the count of its failing checks."""
    program = folder / f"{label}.vvp"
    parameters = [f"-Pready_seq_tb.{name}={value}" for name, value in terminal_counts().items()]
    run(["iverilog", "-g2012", *parameters, *options,
         "-o", str(program), str(TESTBENCH), *map(str, sources)], folder, f"{label}_compile")
    log = run(["vvp", "-n", str(program)], folder, f"{label}_run")
    counts = re.findall(r"^failing checks: (\d+)\s*$", log, re.M)
    if len(counts) != 1:
        raise bench.BenchError(f"the {label} run printed {len(counts)} 'failing checks:' lines, "
                               f"expected one; see {folder / (label + '_run.log')}")
    for line in log.splitlines():
        if line.startswith("failed: "):
            print(f"{label} {line}", file=sys.stderr)
    return int(counts[0])


def main():
    if not GATE_NETLIST.is_file():
        raise bench.BenchError(f"missing {GATE_NETLIST}; run make flow")
    for path in (CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            raise bench.BenchError(f"missing {path}")

    folder = bench.work_folder("ready_logic")

    bench.emit("rtl_failing_checks", failing_checks("rtl", [RTL], [], folder))

    # Take the routed netlist without power pins, to match the kit's models
    # compiled without USE_POWER_PINS.
    gate_sources = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v", GATE_NETLIST]
    bench.emit("gate_failing_checks",
               failing_checks("gate", gate_sources, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], folder))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError) as error:
        print(f"ready_logic: {error}", file=sys.stderr)
        sys.exit(1)
