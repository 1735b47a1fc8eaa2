#!/usr/bin/env python3
"""Ready flag layout: slack, DRC, LVS and size"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import bench                               # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "ready_seq"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
SDC = ROOT / "flow" / DESIGN / "constraint.sdc"
FLOW = ROOT / "build" / "flow"
RESULTS = FLOW / "results" / "sky130hd" / DESIGN / "base"
ODB = RESULTS / "6_final.odb"
SPEF = RESULTS / "6_final.spef"
GDS = RESULTS / "6_final.gds"
ROUTE_LOG = FLOW / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.log"
ROUTE_DRC = FLOW / "reports" / "sky130hd" / DESIGN / "base" / "5_route_drc.rpt"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBRARIES = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CELL_SPICE = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
NETGEN_SETUP = PDK / "libs.tech" / "netgen" / "sky130A_setup.tcl"
CORNERS = ("slow", "fast")
TIMEOUT = 600


def run(command, folder, name):
    return bench.run_tool(command, folder, name, TIMEOUT, r"^\[?ERROR")


def openroad(script, folder, name):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    return run(["openroad", "-exit", "-no_init", "-threads", "1", str(path)], folder, name)


def number(pattern, text, what):
    match = re.search(pattern, text, re.M)
    if not match:
        raise bench.BenchError(f"found no {what}")
    return float(match.group(1))


def corner_library(corner):
    """The Liberty file that the flow's config gives this corner."""
    key = f"{corner.upper()}_LIB_FILES"
    match = re.search(rf"^export {key}\s*=\s*\$\(READY_LIB_DIR\)/(\S+)\s*$", CONFIG.read_text(), re.M)
    if not match:
        raise bench.BenchError(f"{CONFIG} gives no single {key} under READY_LIB_DIR")
    path = LIBRARIES / match.group(1)
    if not path.is_file():
        raise bench.BenchError(f"missing {path}")
    return path


def slack(corner, folder):
    """Worst setup and hold slack with one corner's Liberty loaded."""
    script = f"""read_db {ODB}
read_liberty {corner_library(corner)}
read_sdc {SDC}
set_propagated_clock [all_clocks]
read_spef {SPEF}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""
    log = openroad(script, folder, f"sta_{corner}")

    # Refuse a figure from a design with unconstrained endpoints or other setup faults
    findings = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.M | re.S)
    if findings is None or findings.group(1).strip():
        raise bench.BenchError(f"check_setup at the {corner} corner is not clean, see sta_{corner}.log")
    setup = number(r"^worst slack max (\S+)$", log, f"setup slack at the {corner} corner")
    hold = number(r"^worst slack min (\S+)$", log, f"hold slack at the {corner} corner")
    return setup, hold


def size_and_netlist(folder):
    """Count and area of the logic cells, and the netlist with power pins for LVS."""
    netlist = folder / f"{DESIGN}_powered.v"
    script = f"""read_db {ODB}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    if {{[$master getType] ne "CORE"}} continue
    incr count
    set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}}]
}}
puts "logic cells $count area $area"
write_verilog -include_pwr_gnd {netlist}
"""
    log = openroad(script, folder, "size")
    match = re.search(r"^logic cells (\d+) area (\S+)$", log, re.M)
    if not match:
        raise bench.BenchError("found no cell count and area, see size.log")
    if not netlist.is_file():
        raise bench.BenchError(f"openroad wrote no {netlist}")
    return int(match.group(1)), float(match.group(2)), netlist


def router_violations():
    """Violations left by the detailed router, from its log and its report."""
    counts = re.findall(r"Number of violations = (\d+)", ROUTE_LOG.read_text())
    if not counts:
        raise bench.BenchError(f"{ROUTE_LOG} gives no number of violations")
    reported = len(re.findall(r"^\s*violation type:", ROUTE_DRC.read_text(), re.M))
    if int(counts[-1]) != reported:
        raise bench.BenchError(f"the router's log gives {counts[-1]} violations and "
                               f"{ROUTE_DRC} lists {reported}")
    return reported


def magic(folder):
    """Magic's DRC of the flattened GDS and its extraction of the hierarchical one."""
    magic_folder = folder / "magic"
    magic_folder.mkdir(exist_ok=True)
    for stale in magic_folder.glob("*"):
        stale.unlink()
    extracted = magic_folder / f"{DESIGN}_extracted.spice"

    # Check the flattened copy, so that errors inside the kit's cells count too
    script = f"""gds read {GDS}
load {DESIGN}
select top cell
extract no all
extract all
ext2spice lvs
ext2spice -o {extracted}
flatten {DESIGN}_flat
load {DESIGN}_flat
select top cell
drc style drc(full)
drc check
drc catchup
puts "magic drc errors [drc list count total]"
quit -noprompt
"""
    path = magic_folder / "magic.tcl"
    path.write_text(script)
    log = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)], magic_folder, "magic")
    errors = number(r"^magic drc errors (\d+)$", log, "Magic's DRC count")
    if not extracted.is_file():
        raise bench.BenchError(f"Magic wrote no {extracted}")
    return int(errors), extracted


def lvs(extracted, netlist, folder):
    """1 when netgen matches Magic's extraction to the flow's netlist, else 0."""
    report = folder / "lvs_report.txt"
    script = f"""set layout [readnet spice {extracted}]
set source [readnet spice {CELL_SPICE}]
readnet verilog {netlist} $source
lvs "$layout {DESIGN}" "$source {DESIGN}" {NETGEN_SETUP} {report}
"""
    path = folder / "lvs.tcl"
    path.write_text(script)
    run(["netgen", "-batch", "source", str(path)], folder, "netgen")
    if not report.is_file():
        raise bench.BenchError(f"netgen wrote no {report}")
    text = report.read_text()
    results = re.findall(r"^Final result: (.*)$", text, re.M)
    if not results:
        raise bench.BenchError(f"{report} has no final result")
    matched = (re.fullmatch(r"Circuits match (uniquely|correctly)\.", results[-1].strip()) is not None
               and "do not match" not in text and "Property errors" not in text)
    print(f"netgen: {results[-1].strip()}", file=sys.stderr)
    return int(matched)


def main():
    for path in (CONFIG, SDC, ODB, SPEF, GDS, ROUTE_LOG, ROUTE_DRC, CELL_SPICE, MAGICRC, NETGEN_SETUP):
        if not path.is_file():
            raise bench.BenchError(f"missing {path}; run make flow")

    folder = bench.work_folder("ready_flow")

    for corner in CORNERS:
        setup, hold = slack(corner, folder)
        bench.emit(f"setup_slack_{corner}_ns", setup)
        bench.emit(f"hold_slack_{corner}_ns", hold)

    count, area, netlist = size_and_netlist(folder)
    bench.emit("cell_count", count)
    bench.emit("cell_area_um2", area)

    bench.emit("drc_router_violations", router_violations())
    errors, extracted = magic(folder)
    bench.emit("drc_magic_violations", errors)
    bench.emit("lvs_matched", lvs(extracted, netlist, folder))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError) as error:
        print(f"ready_flow: {error}", file=sys.stderr)
        sys.exit(1)
