#!/usr/bin/env python3
"""Real-number model, calibrated at the corner and compared with the transistors"""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cgmbias import bench, calibration, measure, probes     # noqa: E402
from cgmbias.waveform import read_wrdata                    # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "cgm_bias.sv", ROOT / "model" / "cgm_bias_point.sv"]

# comparison clock, used by no calibration point
CHECK_HZ = 16e6
CHECK_PERIOD = 1 / CHECK_HZ
HALF = 0.5e-6
HALVES = [2, 3]
GUARD = 2 * CHECK_PERIOD
VID = 0.01
REPLICA = ["i(v.xreplica1.vdrain_p)", "i(v.xreplica1.vdrain_n)"]
# Only the start-up detectors release the reset in the wake run, because the
# held clock generator keeps clock_good low there.
DETECTORS = [probe for probe in probes.RESET_INPUTS if "started_" in probe]
LOADS = ("src_a", "src_b")
SUPPLY_SWEEP = (0.3, 0.05)

# wake from shutdown, en rising at EN_RISE
EN_RISE = 0.1e-6
EN_EDGE = 1e-9
WAKE_STOP = 15e-6
WAKE_STEP = 10e-9
SETTLE_BAND = 0.01


def sources(setup, range_high, vid):
    return f""".param vid={vid} half_period={HALF}
vsupply supply 0 dc {setup['vdd']}
vrange range_drive 0 dc {range_high * setup['vdd']}"""


def loads(resistance):
    return "\n".join(f"rload_{net} {probes.path(net)} 0 {resistance:.6g}" for net in LOADS)


def point_commands(label, range_high, capacitance, point):
    """Control lines for one operating point: its current, then its gm by a 1 kHz AC run."""
    frequency, temperature, supply = point
    resistance = 1 / (frequency * capacitance)
    lines = [f"option temp={temperature:g}",
             f"alter vsupply dc={supply:g}",
             f"alter vclock_supply dc={supply:g}",
             f"alter vrange dc={range_high * supply:g}"]
    lines += [f"alter rload_{net}={resistance:.6g}" for net in LOADS]
    lines += ["op",
              f"let {label}_current = {REPLICA[0]} + {REPLICA[1]}",
              f"print {label}_current",
              "ac lin 1 1k 1k",
              f"let {label}_gm = real({REPLICA[0]} - {REPLICA[1]})",
              f"print {label}_gm"]
    return lines


def calibration_deck(setup, folder, capacitances):
    """Operating points of both ranges, with each array replaced by its resistance.

    The varactors are open, as in the benches' operating point; at 1 kHz their
    capacitance plays no part in gm. Both phases are held low, so every switch
    of the arrays is open and the resistance alone loads src.
    """
    # Hold the phases in place of clk_nov. With the clock still, its fallback
    # ring has only an unstable equilibrium at mid-supply, where Newton fails at
    # every step of the supply sweeps and falls back to gmin stepping.
    harness = bench.without_ready_logic(bench.harness(setup, nodesets=False))
    text, harness = bench.held_clock(
        bench.without_varactors(setup["netlist"].read_text()),
        bench.without_varactors(bench.inline_includes(harness)),
        "the calibration deck")
    netlist = folder / "calibration_netlist.spice"
    netlist.write_text(text + "\n" + bench.OPEN_VARACTOR)
    temperature = float(bench.environment("SIGNOFF_TEMP"))
    control = ["set num_threads=1", "set xtrtol=7",
               "alter @vgate_p[acmag]=0.5",
               "alter @vgate_n[acmag]=0.5",
               "alter @vgate_n[acphase]=180"]
    for range_high, label in enumerate(calibration.RANGES):
        for index, point in enumerate(calibration.points(temperature, setup["vdd"])):
            control += point_commands(f"{label}{index}", range_high, capacitances[range_high], point)

    # Sweep each range's supply downwards from the reference point. Each step
    # then starts from its neighbour's solution; upwards from 0.3 V, where every
    # device is off, each step costs seconds of gmin stepping.
    for range_high, label in enumerate(calibration.RANGES):
        resistance = 1 / (calibration.REFERENCE_HZ * capacitances[range_high])
        control += [f"option temp={temperature:g}",
                    f"alter vclock_supply dc={setup['vdd']:g}",
                    f"alter vrange dc={range_high * setup['vdd']:g}"]
        control += [f"alter rload_{net}={resistance:.6g}" for net in LOADS]
        control += [f"dc vsupply {setup['vdd']:g} {SUPPLY_SWEEP[0]:g} {-SUPPLY_SWEEP[1]:g}",
                    f"wrdata supply_{label}.txt {REPLICA[0]} + {REPLICA[1]}"]
    body = "\n".join(control)
    return f"""* calibration points of cgm_bias with each array as its resistance
.include {setup['header']}
.include {netlist}
{harness}
{sources(setup, 0, 0)}
{loads(1e4)}
.control
{body}
.endc
.end
"""


def response_deck(setup, range_high, capacitance, folder):
    """AC response of a sink's current to a current into both cores' src.

    The varactors take part here, so the operating point of the open-varactor
    copy is given as .nodeset, which keeps Newton away from their cosh limit.
    The clock-loss timers are held at vss here as in that copy. Left free, they
    flag the still clock as lost, the nodesets no longer fit, and Newton
    reaches the cosh limit on its way.
    """
    resistance = 1 / (calibration.REFERENCE_HZ * capacitance)
    initial = bench.operating_point(setup, sources(setup, range_high, 0), capacitance, folder)
    nodesets = initial.replace(".ic v(", ".nodeset v(")
    injection = "\n".join(f"iinject_{net} {probes.path(net)} 0 dc 0 ac 1" for net in LOADS)
    timers = "\n".join(f"vhold_{net} {probes.clock_path(net)} 0 0" for net in probes.CLOCK_TIMERS)
    return f"""* response of cgm_bias to a current step into src
.include {setup['header']}
.include {setup['netlist']}
{bench.without_ready_logic(bench.harness(setup, nodesets=False))}
{sources(setup, range_high, 0)}
{loads(resistance)}
{injection}
{timers}
{nodesets}
.control
set num_threads=1
set xtrtol=7
op
ac dec 20 1k 100meg
let response = mag({REPLICA[0]} + {REPLICA[1]})
wrdata response.txt response
.endc
.end
"""


def time_constant(setup, range_high, capacitance, folder):
    folder.mkdir(parents=True, exist_ok=True)
    bench.run(response_deck(setup, range_high, capacitance, folder), folder, "response")
    frequencies, magnitudes = calibration.read_sweep(folder / "response.txt")
    return 1 / (2 * np.pi * calibration.corner_frequency(frequencies, magnitudes))


def open_array_top(text, pair_ports):
    """The top level with the pair's phases on vss, which holds every switch of both arrays open."""
    lines, tied = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == probes.PAIR_CELL:
            nodes = words[1:-1]
            if len(nodes) != len(pair_ports) or "vss" not in pair_ports:
                raise bench.BenchError(f"{words[0]} does not match the ports of {probes.PAIR_CELL}")
            ground = nodes[pair_ports.index("vss")]
            nodes = [ground if port in ("ph1", "ph2") else node for node, port in zip(nodes, pair_ports)]
            line = " ".join([words[0], *nodes, words[-1]])
            tied += 1
        lines.append(line)
    if tied != 1:
        raise bench.BenchError(f"the top level holds {tied} instances of {probes.PAIR_CELL}, expected one")
    return "\n".join(lines) + "\n"


def wake_circuit(setup, folder, nodesets=True):
    """The wake run's netlist file and harness text, with the arrays open and the clock held.

    The pair's phases are tied to vss, which holds every switch of both arrays
    open. clk_nov is replaced by its own en input and buffer, the same devices,
    and the clock is held still.
    """
    netlist_text = setup["netlist"].read_text()
    header = bench.subcircuit(netlist_text, probes.PAIR_CELL)[0].split()
    pair_ports = [word for word in header[2:] if "=" not in word]
    text = bench.without_ready_logic(bench.harness(setup, nodesets=nodesets, en_driven=True))
    text, count = bench.HARNESS_CLOCK.subn("vclock_in clock_in 0 0", text)
    if count != 1:
        raise bench.BenchError("the harness has no single vclock_in pulse line to replace")
    text = bench.with_top(text, lambda top: open_array_top(top, pair_ports))
    netlist, text = bench.held_clock(netlist_text, bench.inline_includes(text), "the wake run")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "wake_netlist.spice"
    path.write_text(netlist)
    return path, text


def wake_sources(setup, capacitances, range_high):
    """Supply, range, en and the resistor of 1/(f0*Cs) on each src, for one range."""
    resistance = 1 / (calibration.REFERENCE_HZ * capacitances[range_high])
    en = f"ven en_drive 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + EN_EDGE} {setup['vdd']})"
    return f"{sources(setup, range_high, 0)}\n{en}\n{loads(resistance)}"


def wake_nodesets(setup, capacitances, folder, range_high):
    """.nodeset lines from the operating point of the wake circuit with its varactors open.

    Started from zero, Newton's search for the shutdown state met the varactor
    model's cosh limit in bias_dist at ff_cold, so the wake deck starts it from
    this solution, as the response deck does.
    """
    path, text = wake_circuit(setup, folder)
    voltages = bench.open_varactor_voltages({**setup, "netlist": path}, text,
                                            wake_sources(setup, capacitances, range_high), folder,
                                            "shutdown state of the wake run with its varactors open")
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items()))


def wake_deck(setup, capacitances, folder, range_high, nodesets=""):
    """en rising after shutdown in one range, with each array replaced by its resistance.

    Both start-up detectors' inputs to the ready logic are saved beside the
    replica. Each range has a deck of its own, which starts from the nodesets
    given (wake_nodesets).
    """
    path, text = wake_circuit(setup, folder, nodesets=not nodesets)
    saved = " ".join(REPLICA + DETECTORS)
    label = calibration.RANGES[range_high]
    return f"""* wake of cgm_bias from shutdown with each array as its resistance
.include {setup['header']}
.include {path}
{text}
* Truncation tolerance 30 (kit default 7), as in the enable bench
.option trtol=30
{wake_sources(setup, capacitances, range_high)}
{nodesets}
.control
set num_threads=1
set xtrtol=30
save {saved}
tran {WAKE_STEP:g} {WAKE_STOP:g}
wrdata wake_{label}.txt {saved}
.endc
.end
"""


def wake_times(setup, folder, capacitances, values):
    """Settling and reset release of each range after en rises, both from en.

    The sink current is settled once it stays within 1% of the reference
    point's current of the calibration deck, the operating point of this same
    circuit. The reset releases when both detectors' inputs to the ready logic
    last rise above its input threshold together.
    """
    settles, releases = {}, {}
    for range_high, label in enumerate(calibration.RANGES):
        nodesets = wake_nodesets(setup, capacitances, folder / f"wake_{label}_operating_point", range_high)
        bench.run(wake_deck(setup, capacitances, folder, range_high, nodesets), folder, f"wake_{label}")
        waves = read_wrdata(folder / f"wake_{label}.txt", REPLICA + DETECTORS)
        tail = waves[REPLICA[0]] + waves[REPLICA[1]]
        settles[label] = measure.settle_time(waves["time"], tail, values[f"{label}_current_a"],
                                             SETTLE_BAND, EN_RISE)
        release = measure.reset_release(waves["time"], [waves[probe] for probe in DETECTORS],
                                        probes.LOGIC_THRESHOLD, EN_RISE)
        releases[label] = release - EN_RISE
    return settles, releases


def calibrate(setup, folder):
    """Calibration file of the model at this corner, from block simulations."""
    temperature = float(bench.environment("SIGNOFF_TEMP"))
    capacitances = [bench.array_capacitance(setup, range_high, folder) for range_high in (0, 1)]
    log = bench.run(calibration_deck(setup, folder, capacitances), folder, "calibration")

    values = {"reference_hz": calibration.REFERENCE_HZ, "reference_c": temperature,
              "reference_v": setup["vdd"]}
    lowest = []
    for range_high, label in enumerate(calibration.RANGES):
        measured = {}
        for index, point in enumerate(calibration.points(temperature, setup["vdd"])):
            gm = calibration.read_printed(log, f"{label}{index}_gm")
            current = calibration.read_printed(log, f"{label}{index}_current")
            measured[point] = (gm, current)
        tau = time_constant(setup, range_high, capacitances[range_high], folder / f"response_{label}")
        parameters = calibration.range_parameters(capacitances[range_high], measured,
                                                  temperature, setup["vdd"], tau)
        values.update({f"{label}_{name}": value for name, value in parameters.items()})
        supplies, currents = calibration.read_sweep(folder / f"supply_{label}.txt")
        lowest.append(calibration.lowest_supply(supplies, currents))
    values["vdd_on_v"] = max(lowest)

    # start-up delay and reset release from the wake after en
    wakes, releases = wake_times(setup, folder, capacitances, values)
    for label in calibration.RANGES:
        values[f"{label}_delay_s"] = calibration.start_delay(wakes[label], values[f"{label}_tau_s"],
                                                             SETTLE_BAND)
        values[f"{label}_release_s"] = releases[label]
    path = folder / "calibration.txt"
    path.write_text(calibration.write_calibration(values))
    return values, wakes, path


def run_model(folder, calibration_path, range_high, frequency, vdd, temperature):
    """gm and sink current of the model at one point, from Icarus."""
    program = folder / "model.vvp"
    if not program.is_file():
        result = subprocess.run(["iverilog", "-g2012", *calibration.model_parameters("cgm_bias_point"),
                                 "-o", str(program), *map(str, MODEL_SOURCES)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise bench.BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(program), f"+calibration={calibration_path}",
                             f"+frequency={frequency:g}", f"+range_high={range_high}",
                             f"+vdd={vdd:g}", f"+temp={temperature:g}"],
                            capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"model_range{range_high}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log:
        raise bench.BenchError(f"the model failed:\n{log}")
    return (calibration.read_printed(log, "gm_us") * 1e-6,
            calibration.read_printed(log, "iout_ua") * 1e-6)


def transistor_gm(setup, range_high, capacitance, folder):
    """Replica gm of the whole circuit at the comparison clock."""
    deck_sources = sources(setup, range_high, VID)
    initial = bench.operating_point(setup, deck_sources, capacitance, folder, frequency=CHECK_HZ)
    stop = (HALVES[-1] + 1) * HALF
    deck = bench.transient_from_operating_point(
        setup, f"cgm_bias at {CHECK_HZ / 1e6:g} MHz", deck_sources, initial, REPLICA,
        f"tran 2n {stop} {HALVES[0] * HALF - 0.1e-6}", "check", frequency=CHECK_HZ)
    bench.run(deck, folder, "check")
    waves = read_wrdata(folder / "check.txt", REPLICA)
    return measure.square_gm(waves["time"], waves[REPLICA[0]], waves[REPLICA[1]], VID, HALF,
                             HALVES, CHECK_PERIOD, GUARD)


def main():
    setup = bench.corner(ranged=False)
    folder = setup["folder"]
    temperature = float(bench.environment("SIGNOFF_TEMP"))

    # calibrate from block simulations
    values, wakes, path = calibrate(setup, folder)
    bench.emit("vdd_on_v", values["vdd_on_v"])
    for label in calibration.RANGES:
        bench.emit(f"cs_{label}_pf", values[f"{label}_cs_f"] * 1e12)
        bench.emit(f"kappa_{label}", values[f"{label}_kappa"])
        bench.emit(f"tau_{label}_us", values[f"{label}_tau_s"] * 1e6)
        bench.emit(f"wake_{label}_us", wakes[label] * 1e6)
        bench.emit(f"delay_{label}_us", values[f"{label}_delay_s"] * 1e6)
        bench.emit(f"release_{label}_us", values[f"{label}_release_s"] * 1e6)

    # model against transistors at the comparison clock
    pairs = []
    for range_high, label in enumerate(calibration.RANGES):
        model_gm, model_current = run_model(folder, path, range_high, CHECK_HZ, setup["vdd"], temperature)
        transistors = transistor_gm(setup, range_high, values[f"{label}_cs_f"], folder / f"check_{label}")
        bench.emit(f"model_gm_{label}_us", model_gm * 1e6)
        bench.emit(f"model_iout_{label}_ua", model_current * 1e6)
        bench.emit(f"transistor_gm_{label}_us", transistors * 1e6)
        bench.emit(f"agreement_{label}_pct", calibration.agreement_pct(model_gm, transistors))
        pairs.append((model_gm, transistors))
    bench.emit("gm_agreement_pct", calibration.worst_agreement(pairs))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, calibration.CalibrationError, measure.MeasureError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
