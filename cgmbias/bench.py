"""Running ngspice for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FCK = 20e6


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def corner():
    """Header, netlist, run folder and the corner's values."""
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
        "range_high": int(float(environment("SIGNOFF_RANGE_HIGH"))),
    }


def harness():
    text = (ROOT / "benches" / "harness.spice").read_text()
    return text.replace("$ROOT", str(ROOT))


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


def run(deck, folder, name, timeout=900):
    """Run one deck in batch mode; any error fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {name}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|simulation interrupted|fatal|aborted", line, re.I)]
    if result.returncode != 0 or bad:
        detail = "\n".join(bad[:5]) or f"exit code {result.returncode}"
        raise BenchError(f"{name}: ngspice failed, see {folder / (name + '.log')}\n{detail}")
    return log


def measured(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise BenchError(f"the log has no value for {name}")
    return float(match.group(1))


def array_capacitance(setup, range_high, folder):
    """Switched capacitance of one array, switches open, from an AC run."""
    netlist_text = setup["netlist"].read_text()
    probe = probe_subcircuit(netlist_text, "sc_res", ["top1", "top2"], "sc_res_probe")
    driven = "vtop2 top2 0 dc 0 ac 1" if range_high else "vtop2 top2 0 dc 0 ac 0"
    deck = f"""* switched capacitance of the array
.include {setup['header']}
.include {setup['netlist']}
{probe}
vsupply vdd 0 {{vdd}}
vrange range 0 {range_high * setup['vdd']}
vnode node 0 0
vtop1 top1 0 dc 0 ac 1
{driven}
xarray vdd 0 node 0 0 range top1 top2 sc_res_probe
.control
set num_threads=1
ac lin 1 1meg 1meg
let cs_f = -imag(i(vtop1) + {1 if range_high else 0}*i(vtop2)) / (2*pi*1e6)
print cs_f
.endc
.end
"""
    log = run(deck, folder, f"array_range{range_high}")
    capacitance = measured(log, "cs_f")
    if not 1e-12 < capacitance < 30e-12:
        raise BenchError(f"array capacitance {capacitance:g} F is not plausible")
    return capacitance


def emit(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)
