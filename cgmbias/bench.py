"""Running ngspice for the command benches"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from cgmbias import probes

ROOT = Path(__file__).resolve().parent.parent
FCK = 20e6
PAIR_SCHEMATIC = ROOT / "build" / "xschem" / f"{probes.PAIR_CELL}.spice"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def corner(ranged=True):
    """Header, netlist, run folder and the corner's values.

    A bench that sets the range itself passes ranged=False.
    """
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return {
        "header": header,
        "netlist": netlist,
        "folder": Path(environment("SIGNOFF_DIR")),
        "vdd": float(environment("SIGNOFF_VDD")),
        "range_high": int(float(environment("SIGNOFF_RANGE_HIGH"))) if ranged else None,
    }


def defines(netlist_text, name):
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", netlist_text, re.M | re.I) is not None


BLOCK_INCLUDE = re.compile(r"^\.include\s+\$ROOT/build/xschem/(\w+)\.spice\s*$", re.I)


# the ready logic's d_cosim wrapper names its compiled RTL from $ROOT, so it is written out
COSIM_INCLUDE = re.compile(r"^\.include\s+(\S*/benches/ready_cosim\.spice)\s*$", re.M)
COSIM_ARGUMENTS = re.compile(r'(sim_args=\["[^"\]]*\.vvp")\]')

HARNESS_CLOCK = re.compile(r"^vclock_in clock_in 0 pulse\(.*\)$", re.M)


def clock_pulse(frequency):
    """The harness clock source at another frequency, same edges and duty cycle."""
    period = 1 / frequency
    return (f"vclock_in clock_in 0 pulse(0 {{vdd}} 0.2n 0.5n 0.5n "
            f"{period / 2 - 0.5e-9:.6g} {period:.6g})")


def harness(setup, nodesets=True, frequency=FCK, en_driven=False, settled_logic=False):
    """The shared harness, without its own copy of each block that the netlist has.

    A deck that starts from the operating point gives every node by .ic, so it
    drops the harness's zero-supply nodesets, and starts the ready logic settled
    (settled_logic). A deck that drives en itself drops the tie of en to the
    supply and drives en_drive.
    """
    netlist = setup["netlist"].read_text()
    lines = []
    for line in (ROOT / "benches" / "harness.spice").read_text().splitlines():
        block = BLOCK_INCLUDE.match(line)
        if block and defines(netlist, block.group(1)):
            continue
        if not nodesets and line.lower().startswith(".nodeset"):
            continue
        if en_driven and line.lower().startswith("ven_tie "):
            continue
        lines.append(line)
    text = "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"
    text, count = COSIM_INCLUDE.subn(lambda include: Path(include.group(1)).read_text()
                                    .replace("$ROOT", str(ROOT)), text)
    if count != 1:
        raise BenchError("the harness does not include the ready logic's d_cosim wrapper once")
    if settled_logic:
        text, count = COSIM_ARGUMENTS.subn(r'\1 "+settled"]', text)
        if count != 1:
            raise BenchError("the ready logic's d_cosim model has no single sim_args to extend")
    if frequency != FCK:
        text, count = HARNESS_CLOCK.subn(clock_pulse(frequency), text)
        if count != 1:
            raise BenchError("the harness has no single vclock_in pulse line to replace")
    if en_driven and re.search(r"^ven_tie ", text, re.M | re.I):
        raise BenchError("the harness still ties en to the supply")
    return text


# The ready logic's Icarus run cannot be restarted, so d_cosim fails from the
# second analysis of a deck on. A deck that runs several analyses and takes
# nothing from ready holds ready at vss in place of the logic.
READY_LOGIC = re.compile(r"^\.subckt ready_seq\s.*?^\.ends ready_seq\s*$", re.M | re.S)
READY_HELD = """.subckt ready_seq vdd vss clk en clock_good started_a started_b range_high ready
vhold_ready ready vss 0
.ends ready_seq"""


def without_ready_logic(text):
    """Harness text with ready held at vss in place of the ready logic."""
    text, count = READY_LOGIC.subn(READY_HELD, text)
    if count != 1:
        raise BenchError(f"found {count} definitions of ready_seq in the harness, expected one")
    return text


# Start from the operating point
#
# At full supply the kit varactor's charge, log(cosh(v/0.15)), overflows while
# Newton searches for the operating point. A varactor carries no DC current, so
# the operating point of a copy with the varactors left open is the same; its
# node voltages are then given to the real deck by .ic, which holds them during
# that deck's own operating point and lets go at the first time step.
VARACTOR = re.compile(r"\bsky130_fd_pr__cap_var_(?:hvt|lvt)\b", re.I)
OPEN_VARACTOR = """.subckt open_varactor c0 c1 b w=1 l=1 vm=1
c0 c0 c1 1f
.ends open_varactor
"""
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


def without_varactors(text):
    """Netlist text with every kit varactor replaced by an open one."""
    return VARACTOR.sub("open_varactor", text)


CLOCK_CELL = "clk_nov"
PHASES = ("ph1", "ph2")
ENABLE_PORTS = ("en", "en_buf", "en_n")
ENABLE_BUFFER = ("xmp_en", "xmn_en", "xmp_en_buf", "xmn_en_buf")
# the ready logic's clock stops and its clock-loss flag reads lost
READY_OUTPUTS = ("ready_clk", "clock_good")


def held_phases(text):
    """Text with the body of clk_nov replaced by both phases held at vss.

    clk_nov's own en input and buffer, the devices that drive en_buf and en_n
    for the other leaves, stay in place. Returns the text and the number of
    clk_nov definitions replaced.
    """
    lines = text.splitlines()
    kept, replaced, index = [], 0, 0
    while index < len(lines):
        words = lines[index].split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != CLOCK_CELL:
            kept.append(lines[index])
            index += 1
            continue

        # header with its continuation lines
        header = [lines[index]]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header.append(lines[index])
            index += 1
        ports = " ".join(line.lstrip("+") for line in header).split()[2:]
        if "vss" not in ports or any(phase not in ports for phase in PHASES):
            raise BenchError(f"{CLOCK_CELL} has no ports vss, {', '.join(PHASES)}")

        # keep the en buffer of the body, devices with their continuation lines
        buffer, device = [], None
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            line = lines[index]
            if line.startswith("+"):
                if device is not None:
                    device.append(line)
            else:
                name = line.split()[0].lower() if line.split() else ""
                device = [line] if name in ENABLE_BUFFER else None
                if device is not None:
                    buffer.append(device)
            index += 1
        if index == len(lines):
            raise BenchError(f"the subcircuit {CLOCK_CELL} has no .ends")
        index += 1
        driven = [port for port in ENABLE_PORTS if port in ports]
        if driven and len(buffer) != len(ENABLE_BUFFER):
            raise BenchError(f"{CLOCK_CELL} has the ports {', '.join(driven)} but "
                             f"{len(buffer)} of the {len(ENABLE_BUFFER)} devices of its en buffer")
        kept += header + [line for device in buffer for line in device]
        kept += [f"vhold_{phase} {phase} vss 0" for phase in PHASES]
        kept += [f"vhold_{port} {port} vss 0" for port in READY_OUTPUTS if port in ports]
        kept.append(f".ends {CLOCK_CELL}")
        replaced += 1
    return "\n".join(kept) + "\n", replaced


def held_clock(netlist_text, harness_text, purpose):
    """held_phases on the netlist under test and on the harness, which hold one clk_nov between them."""
    netlist, in_netlist = held_phases(netlist_text)
    harness_text, in_harness = held_phases(harness_text)
    if in_netlist + in_harness != 1:
        raise BenchError(f"found {in_netlist + in_harness} definitions of {CLOCK_CELL} "
                         f"for {purpose}, expected one")
    return netlist, harness_text


TOP_INCLUDE = re.compile(r"^\.include\s+(\S*/spice/cgm_bias\.spice)\s*$", re.M)


def with_top(harness_text, change):
    """Harness text with the included top level written out, as change makes it of its text."""
    include = TOP_INCLUDE.search(harness_text)
    if not include:
        raise BenchError("the harness does not include the top level")
    top = change(Path(include.group(1)).read_text())
    return harness_text[:include.start()] + top + harness_text[include.end():]


def inline_includes(text):
    """Harness text with each included file written out in place."""
    lines = []
    for line in text.splitlines():
        include = INCLUDE.match(line)
        if include:
            path = Path(include.group(1))
            if not path.is_file():
                raise BenchError(f"missing {path}")
            lines.append(path.read_text())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def read_operating_point(raw_text):
    """Node voltages from an ASCII raw file of one operating point."""
    lines = raw_text.splitlines()
    try:
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except ValueError:
        raise BenchError("the operating point file has no Variables or Values section") from None
    names = []
    for line in lines[first:values_at]:
        words = line.split()
        if len(words) < 3:
            raise BenchError(f"unreadable variable line in the operating point file: {line!r}")
        names.append((words[1], words[2]))
    values = []
    for line in lines[values_at + 1:values_at + 1 + len(names)]:
        try:
            values.append(float(line.split()[-1]))
        except (ValueError, IndexError):
            raise BenchError(f"unreadable value line in the operating point file: {line!r}") from None
    if len(values) != len(names):
        raise BenchError(f"the operating point file holds {len(values)} values for {len(names)} names")
    voltages = {}
    for (name, kind), value in zip(names, values):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        voltages[node] = value
    if not voltages:
        raise BenchError("the operating point file holds no node voltage")
    return voltages


def open_varactor_voltages(setup, harness_text, sources, folder, title):
    """Node voltages of the operating point of a copy with every varactor open."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "operating_point_netlist.spice"
    netlist.write_text(without_varactors(setup["netlist"].read_text()) + "\n" + OPEN_VARACTOR)
    deck = f"""* {title}
.include {setup['header']}
.include {netlist}
{without_varactors(inline_includes(harness_text))}
{sources}
.control
set num_threads=1
set xtrtol=7
op
set filetype=ascii
write operating_point.raw
.endc
.end
"""
    run(deck, folder, "operating_point")
    raw = folder / "operating_point.raw"
    if not raw.is_file():
        raise BenchError(f"missing {raw}")
    return read_operating_point(raw.read_text())


def operating_point(setup, sources, capacitance, folder, frequency=FCK):
    """.ic lines for every node, from the operating point at the deck's sources.

    Each core's src is loaded by 1/(fck*Cs), the resistance that its switched
    array stands for, because a still clock moves no charge. The clock-loss
    timers are held at vss, where a running clock keeps them, so the clock is
    not flagged as lost at the start and the ready logic starts settled.
    """
    resistance = 1 / (frequency * capacitance)
    loads = "\n".join(f"rstart_{net} {probes.path(net)} 0 {resistance:.6g}"
                      for net in ("src_a", "src_b"))
    timers = "\n".join(f"vstart_{net} {probes.clock_path(net)} 0 0" for net in probes.CLOCK_TIMERS)
    voltages = open_varactor_voltages(setup, harness(setup, nodesets=False),
                                      f"{sources}\n{loads}\n{timers}",
                                      folder, "operating point of cgm_bias with its varactors open")
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(voltages.items()))


TRTOL = re.compile(r"^\.options?\s.*\btrtol=(\S+)", re.M | re.I)


def xspice_trtol(options):
    """The control line that keeps the deck's trtol beside the ready logic's XSPICE devices.

    Without it ngspice lowers trtol to 1 for the whole circuit.
    """
    match = TRTOL.search(options)
    return f"set xtrtol={match.group(1) if match else 7}"


def transient_from_operating_point(setup, title, sources, initial, vectors, tran, name, options="",
                                   frequency=FCK, en_driven=False):
    """The whole circuit's transient deck, started from the .ic lines of operating_point.

    options holds any .option lines, each ending in a newline; the saved
    vectors are written to NAME.txt.
    """
    saved = " ".join(vectors)
    return f"""* {title}
.include {setup['header']}
.include {setup['netlist']}
{harness(setup, nodesets=False, frequency=frequency, en_driven=en_driven, settled_logic=True)}
{options}{sources}
{initial}
.control
set num_threads=1
{xspice_trtol(options)}
save {saved}
{tran}
wrdata {name}.txt {saved}
.endc
.end
"""

def subcircuit(netlist_text, name):
    """The lines of one .subckt, continuation lines joined."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if body is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                body = [line]
        else:
            body.append(line)
            if words and words[0].lower() == ".ends":
                return body
    raise BenchError(f"the netlist has no complete subcircuit {name}")


def probe_subcircuit(netlist_text, name, nets, probe_name):
    """A copy of a subcircuit with inner nets brought out as extra ports."""
    body = subcircuit(netlist_text, name)
    header = body[0].split()
    inner = " ".join(body[1:-1])
    for net in nets:
        if net in header[2:]:
            raise BenchError(f"{net} is already a port of {name}")
        if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", inner):
            raise BenchError(f"the subcircuit {name} has no net {net}")
    ports = [word for word in header[2:] if "=" not in word]
    parameters = [word for word in header[2:] if "=" in word]
    first = " ".join([".subckt", probe_name, *ports, *nets, *parameters])
    return "\n".join([first, *body[1:-1], f".ends {probe_name}"])


def inner_nets(netlist_text, name):
    """Nets of a subcircuit that are not its ports."""
    body = subcircuit(netlist_text, name)
    ports = {word for word in body[0].split()[2:] if "=" not in word}
    nets = set()
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nets.update(word for word in words[1:] if "=" not in word)
    return nets - ports


def missing_probes(netlist_text):
    """Names of the probe table that the pair in this netlist lacks."""
    nets = inner_nets(netlist_text, probes.PAIR_CELL)
    return [net for net in probes.NETS if net not in nets]


def pair_source(netlist_text, schematic=PAIR_SCHEMATIC):
    """The text holding the simulated cgm_corepair, and where it came from.

    The netlist under test wins when it has the pair (drawn and extracted).
    Otherwise the schematic pair is included beside its children.
    """
    if defines(netlist_text, probes.PAIR_CELL):
        return netlist_text, "the netlist under test"
    schematic = Path(schematic)
    if not schematic.is_file():
        raise BenchError(f"missing {schematic}; run make netlists")
    return schematic.read_text(), str(schematic)


# nodes of the array deck for each port of the pair; the supply is at zero,
# so the phases and the enable are too
ARRAY_DECK_NODES = {"vdd": "vdd", "vss": "0", "ph1": "0", "ph2": "0", "range_high": "range",
                    "out": "out", "en": "0", "en_n": "0", "started_a": "started_a",
                    "started_b": "started_b"}


def pair_pins(netlist_text):
    """Nodes of the array deck in the order of the pair's ports."""
    header = subcircuit(netlist_text, probes.PAIR_CELL)[0].split()
    ports = [word for word in header[2:] if "=" not in word]
    unknown = [port for port in ports if port not in ARRAY_DECK_NODES]
    if unknown:
        raise BenchError(f"the array deck has no node for {', '.join(unknown)} of {probes.PAIR_CELL}")
    return " ".join(ARRAY_DECK_NODES[port] for port in ports)


def array_deck(setup, range_high, schematic=PAIR_SCHEMATIC):
    """AC deck for the switched capacitance of core A's array, switches open."""
    source, origin = pair_source(setup["netlist"].read_text(), schematic)
    missing = missing_probes(source)
    if missing:
        raise BenchError(f"{probes.PAIR_CELL} in {origin} has no net "
                         f"{', '.join(missing)}; label it at the pair level")
    ports = [*probes.ARRAY_A, *probes.ARRAY_B, *probes.HELD]
    probe = probe_subcircuit(source, probes.PAIR_CELL, ports, "cgm_corepair_probe")
    pins = pair_pins(source)
    top1, top2 = probes.ARRAY_A
    second = 1 if range_high else 0
    held = "\n".join(f"vhold_{net} {net} 0 0" for net in [*probes.ARRAY_B, *probes.HELD])

    # Hold the supply at zero. Every net then sits at 0 V with the switches open, as
    # in operation, and the operating point cannot reach the varactor model's cosh limit.
    return f"""* switched capacitance of core A's array
.include {setup['header']}
.include {setup['netlist']}
{probe}
vsupply vdd 0 0
vrange range 0 0
vout out 0 0
{held}
vplate1 {top1} 0 dc 0 ac 1
vplate2 {top2} 0 dc 0 ac {second}
xpair {pins} {" ".join(ports)} cgm_corepair_probe
.control
set num_threads=1
ac lin 1 1meg 1meg
let cs_f = -imag(i(vplate1) + {second}*i(vplate2)) / (2*pi*1e6)
print cs_f
.endc
.end
"""


# d_cosim only warns when it cannot load its logic, and the run goes on without it
COSIM_FAULT = re.compile(r"mismatched XSPICE/co-simulator|Unable to open input file", re.I)


# When ngspice rejects a time step after the logic has already run to its end,
# the Icarus shim reports a time reversal and waits for the analog time to
# catch up. An event of that step then reaches the logic up to one step early,
# which the ready timing, in 50 ns periods, can take up to the largest step.
COSIM_REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")
REVERSAL_LIMIT = 5e-9


def cosim_reversals(log):
    """How far the ready logic ran ahead of the analog time, each time the shim reported it."""
    return [float(match.group(1)) - float(match.group(2))
            for match in map(COSIM_REVERSAL.search, log.splitlines()) if match]


def cosim_faults(log):
    """Lines of an ngspice log that show the ready logic was not loaded."""
    return [line for line in log.splitlines() if COSIM_FAULT.search(line)]


def execute(command, folder, name, timeout):
    """Run one program in folder and keep its output as NAME.log; its exit code and log."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: {command[0]} ran over {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return result.returncode, log


def run(deck, folder, name, timeout=900):
    """Run one deck in batch mode; any error fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {name}", file=sys.stderr, flush=True)
    returncode, log = execute(["ngspice", "-b", path.name], folder, name, timeout)
    reversals = cosim_reversals(log)
    bad = [line for line in log.splitlines() if not COSIM_REVERSAL.search(line)
           and re.search(r"\berror\b|simulation interrupted|fatal|aborted", line, re.I)]
    bad += cosim_faults(log)
    if reversals and max(reversals) > REVERSAL_LIMIT:
        bad.append(f"the ready logic ran {max(reversals) * 1e9:.3g} ns ahead of the analog solution")
    elif reversals:
        print(f"{name}: the ready logic ran ahead of a rejected analog step {len(reversals)} times, "
              f"by at most {max(reversals) * 1e9:.3g} ns", file=sys.stderr, flush=True)
    if returncode != 0 or bad:
        detail = "\n".join(bad[:5]) or f"exit code {returncode}"
        raise BenchError(f"{name}: ngspice failed, see {folder / (name + '.log')}\n{detail}")
    return log


def measured(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise BenchError(f"the log has no value for {name}")
    return float(match.group(1))


def array_capacitance(setup, range_high, folder):
    """Switched capacitance of core A's array in the pair under test."""
    log = run(array_deck(setup, range_high), folder, f"array_range{range_high}")
    capacitance = measured(log, "cs_f")
    if not 1e-12 < capacitance < 30e-12:
        raise BenchError(f"array capacitance {capacitance:g} F is not plausible")
    return capacitance


def output_currents(waves):
    """The current of each of the four outputs, the sum of its replica's two drains."""
    return [waves[f"i(v.xreplica{k}.vdrain_p)"] + waves[f"i(v.xreplica{k}.vdrain_n)"]
            for k in range(1, 5)]


def emit(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def work_folder(name):
    """The run folder that signoff gives, or a new temporary one when run by hand."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix=f"{name}_"))
    print(f"{name}: working in {folder}", file=sys.stderr, flush=True)
    return folder


def run_tool(command, folder, name, timeout, failure=None):
    """Run one tool in folder and keep its log; a non-zero exit, a time-out or
    a log line matching failure fails the bench."""
    print(f"running {name}: {' '.join(map(str, command))}", file=sys.stderr, flush=True)
    returncode, log = execute(command, folder, name, timeout)
    if returncode != 0 or (failure and re.search(failure, log, re.M)):
        raise BenchError(f"{name} failed with exit code {returncode}, "
                         f"see {folder / (name + '.log')}\n{log[-2000:]}")
    return log
