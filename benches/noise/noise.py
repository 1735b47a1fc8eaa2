#!/usr/bin/env python3
"""Output current noise of cgm_bias"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cgmbias import bench, probes                       # noqa: E402
from cgmbias.waveform import WaveformError, read_wrdata  # noqa: E402

LOW, HIGH = 1e3, 10e6
POINTS_PER_DECADE = 50
SPOTS = {"1k": 1e3, "100k": 100e3, "1m": 1e6}
ARRAY_NETS = ("src_a", "src_b")
CHECKED_NODES = ("xdut.xpair.src_a", "xdut.xpair.gate_n_a", "xdut.xpair.src_b", "xdut.xdist.gate")
NODE_TOLERANCE = 1e-3
TOTAL_TOLERANCE = 0.02
SILENT_SHARE_PCT = 1e-6
LISTED = 8
SPOT_LISTED = 3

OUTPUT_LOAD = re.compile(r"^xreplica1 iout1 ", re.M)
KLU_OPTION = re.compile(r"^\s*\.options?\b.*\bklu\b", re.M | re.I)
TOTAL_LINE = re.compile(r"^onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")
KIT_RESISTOR = re.compile(r"^r\.xdut\..*\.r(?:body|head)$")


class NoiseError(RuntimeError):
    pass


# Band and spot figures

def band_rms(frequency, density, low, high):
    """rms of a density (unit per root hertz) over low to high.

    Each interval is integrated as the power law through its end points, so
    white and 1/f stretches come out exact on a coarse grid.
    """
    if len(frequency) != len(density) or len(frequency) < 2:
        raise NoiseError("the spectrum needs at least two points and one density a frequency")
    if not low < high:
        raise NoiseError(f"empty band {low:g} to {high:g} Hz")
    if not all(math.isfinite(value) and value >= 0 for value in density):
        raise NoiseError("a noise density is negative or not finite")
    first, last = frequency[0], frequency[-1]
    if low < first * (1 - 1e-6) or high > last * (1 + 1e-6):
        raise NoiseError(f"the spectrum covers {first:g} to {last:g} Hz, not {low:g} to {high:g} Hz")
    power = 0.0
    for index in range(len(frequency) - 1):
        start, stop = frequency[index], frequency[index + 1]
        if not 0 < start < stop:
            raise NoiseError(f"frequencies must rise and be positive, not {start:g} then {stop:g} Hz")
        lower, upper = max(start, low), min(stop, high)
        if lower >= upper:
            continue
        power += interval_power(start, stop, density[index] ** 2, density[index + 1] ** 2, lower, upper)
    return math.sqrt(power)


def interval_power(start, stop, power_start, power_stop, lower, upper):
    """Integral of a power-law density between lower and upper, inside start to stop."""
    if power_start <= 0 or power_stop <= 0:
        return 0.5 * (power_start + power_stop) * (upper - lower)
    slope = math.log(power_stop / power_start) / math.log(stop / start)
    scale = power_start / start ** slope
    if abs(slope + 1) < 1e-9:
        return scale * math.log(upper / lower)
    return scale * (upper ** (slope + 1) - lower ** (slope + 1)) / (slope + 1)


def density_at(frequency, density, spot):
    """Density at one frequency, log-log between the two nearest points."""
    for index in range(len(frequency) - 1):
        start, stop = frequency[index], frequency[index + 1]
        if start * (1 - 1e-6) <= spot <= stop * (1 + 1e-6):
            if density[index] <= 0 or density[index + 1] <= 0:
                raise NoiseError(f"the density near {spot:g} Hz is not positive")
            fraction = math.log(spot / start) / math.log(stop / start)
            return math.exp(math.log(density[index])
                            + fraction * math.log(density[index + 1] / density[index]))
    raise NoiseError(f"the spectrum does not reach {spot:g} Hz")


def read_spectrum(path):
    """Frequencies and output noise densities from wrdata of onoise_spectrum."""
    try:
        spectrum = read_wrdata(path, ["onoise_spectrum"])
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    return list(spectrum["time"]), list(spectrum["onoise_spectrum"])


# Contributions

def read_totals(log):
    """Integrated output noise of the whole circuit and of each noise source, from print all."""
    total = None
    sources = {}
    for line in log.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = TOTAL_LINE.match(line.strip())
        if not match:
            raise NoiseError(f"unreadable integrated noise line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"unreadable integrated noise line: {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"integrated noise is negative or not finite: {line!r}")
        if match.group(1) is None:
            total = value
        else:
            sources[match.group(1)] = value
    if total is None:
        raise NoiseError("the log has no onoise_total")
    if not sources:
        raise NoiseError("the log lists no noise source; run the noise analysis with a summary")
    return total, sources


def parent(name):
    """The device that a part belongs to: its name less the last field."""
    cut = max(name.rfind("."), name.rfind("_"))
    return name[:cut] if cut > 0 else None


def device_totals(sources):
    """Each device's own total, without the parts that ngspice lists beside it.

    A part is its device's name with one more field (.id, .1overf, _thermal);
    the kit's MOSFETs take a dot, resistors an underscore.
    """
    names = set(sources)
    return {name: value for name, value in sources.items() if parent(name) not in names}


def read_raw(text):
    """Vectors of an ASCII raw file of real values, by name."""
    lines = text.splitlines()
    try:
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except ValueError:
        raise NoiseError("the raw file has no Variables or Values section") from None
    counts = {}
    for line in lines[:first]:
        if ":" in line:
            key, _, value = line.partition(":")
            counts[key.strip()] = value.strip()
    try:
        variables, points = int(counts["No. Variables"]), int(counts["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError("the raw file does not give its numbers of variables and points") from None
    if counts.get("Flags") != "real":
        raise NoiseError(f"the raw file holds {counts.get('Flags')!r} values, not real ones")
    names = []
    for line in lines[first:values_at]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise NoiseError(f"unreadable variable line in the raw file: {line!r}")
        names.append(words[1])
    if len(names) != variables:
        raise NoiseError(f"the raw file lists {len(names)} of its {variables} variables")
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (variables + 1):
        raise NoiseError(f"the raw file holds {len(words)} numbers, not {points} points "
                         f"of {variables} variables")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = words[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise NoiseError(f"point {point} of the raw file is numbered {row[0]!r}")
        for name, word in zip(names, row[1:]):
            try:
                value = float(word)
            except ValueError:
                raise NoiseError(f"unreadable value {word!r} of {name} in the raw file") from None
            if not math.isfinite(value):
                raise NoiseError(f"{name} is not finite in the raw file")
            vectors[name].append(value)
    return vectors


def spot_sources(vectors, point, count):
    """The largest devices at one point of the spectrum, with their share of the power and main part."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("the raw file has no onoise_spectrum")
    total = vectors["onoise_spectrum"][point]
    if total <= 0:
        raise NoiseError("the output noise density is zero")
    densities = {name[len("onoise") + 1:]: values[point] for name, values in vectors.items()
                 if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    devices = device_totals(densities)
    if not devices:
        raise NoiseError("the raw file lists no noise source")
    listed = []
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:count]:
        parts = {name[len(device) + 1:]: density for name, density in densities.items()
                 if parent(name) == device}
        main = max(parts, key=parts.get) if parts else "whole"
        listed.append((device, 100 * value ** 2 / total ** 2, main))
    return listed


def group_of(device):
    if device.startswith("rswitched_"):
        return "switched_array"
    if KIT_RESISTOR.match(device):
        return "res_high_po"
    if device.startswith("m.xdut.") and "nfet" in device:
        return "nfet"
    if device.startswith("m.xdut.") and "pfet" in device:
        return "pfet"
    if ".xdut." in device or device.startswith("xdut."):
        return "other"
    return "harness"


GROUPS = ("switched_array", "res_high_po", "nfet", "pfet", "other", "harness")


def group_shares(devices, total):
    """Percent of the band's output noise power from each group of devices."""
    if total <= 0:
        raise NoiseError("the integrated output noise is zero")
    shares = dict.fromkeys(GROUPS, 0.0)
    for device, value in devices.items():
        shares[group_of(device)] += 100 * value ** 2 / total ** 2
    return shares


# Decks

def sources(setup):
    vdd = setup["vdd"]
    return f""".param vid=0 half_period=1u
vsupply supply 0 dc {vdd} ac 1
vrange range_drive 0 dc {setup['range_high'] * vdd}"""


def array_loads(capacitance):
    resistance = 1 / (bench.FCK * capacitance)
    return "\n".join(f"rswitched_{net} {probes.path(net)} 0 {resistance:.6g}" for net in ARRAY_NETS)


def noise_harness(setup):
    """The harness with iout1's replica fed through an ammeter read by a 1 ohm transresistance."""
    harness = bench.without_ready_logic(bench.harness(setup, nodesets=False))
    text, count = OUTPUT_LOAD.subn("xreplica1 iout1_load ", harness)
    if count != 1:
        raise bench.BenchError("the harness has no single xreplica1 line on iout1 to move")
    return text + """vnoise_iout1 iout1_load iout1 0
hnoise_iout1 noise_out 0 vnoise_iout1 1
"""


def node_voltages(initial):
    """Node voltages of the .ic lines that operating_point gives."""
    voltages = {}
    for line in initial.splitlines():
        match = re.fullmatch(r"\.ic v\((\S+)\)=(\S+)", line)
        if not match:
            raise bench.BenchError(f"unexpected operating point line {line!r}")
        try:
            voltages[match.group(1)] = float(match.group(2))
        except ValueError:
            raise bench.BenchError(f"unexpected operating point line {line!r}") from None
    return voltages


def nodesets(initial):
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in node_voltages(initial).items())


def noise_deck(setup, capacitance, initial):
    probes_print = " ".join(f"v({node})" for node in CHECKED_NODES)

    # Force the sparse solver, because KLU breaks .noise in this ngspice. Only the
    # output noise is used; vsupply is just the input that .noise requires.
    return f"""* output current noise of cgm_bias, switched arrays as resistors
.include {setup['header']}
.include {setup['netlist']}
{noise_harness(setup)}
{sources(setup)}
{array_loads(capacitance)}
{nodesets(initial)}
.option sparse
.control
set num_threads=1
set xtrtol=7
op
print i(vnoise_iout1) {probes_print}
noise v(noise_out) vsupply dec {POINTS_PER_DECADE} {LOW:g} {HIGH:g} 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all
noise v(noise_out) vsupply dec 1 {LOW:g} {max(SPOTS.values()):g} 1
setplot noise3
set filetype=ascii
write noise_sources.raw
.endc
.end
"""


def bench_file(path):
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    return path.read_text()


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if not match:
        raise NoiseError(f"the log has no value for {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise NoiseError(f"unreadable value for {name}: {match.group(1)!r}") from None


def check_inputs(setup):
    for path in (setup["header"], setup["netlist"]):
        if KLU_OPTION.search(path.read_text()):
            raise NoiseError(f"{path} sets KLU, which breaks .noise")


def check_solver(log):
    if "Using SPARSE" not in log or re.search(r"\bKLU\b", log):
        raise NoiseError("the noise run did not use the sparse solver")


def check_operating_point(log, initial):
    expected = node_voltages(initial)
    for node in CHECKED_NODES:
        if node not in expected:
            raise NoiseError(f"the open-varactor operating point has no node {node}")
        value = printed(log, f"v({node})")
        if abs(value - expected[node]) > NODE_TOLERANCE:
            raise NoiseError(f"{node} sits at {value:.4g} V in the noise run against "
                             f"{expected[node]:.4g} V with the varactors open")


def main():
    setup = bench.corner()
    folder = setup["folder"]
    check_inputs(setup)

    # measure Cs and find the operating point with Rs on each src
    capacitance = bench.array_capacitance(setup, setup["range_high"], folder)
    initial = bench.operating_point(setup, sources(setup), capacitance, folder)

    # run the noise analysis and check its operating point
    log = bench.run(noise_deck(setup, capacitance, initial), folder, "noise")
    check_solver(log)
    check_operating_point(log, initial)
    current = printed(log, "i(vnoise_iout1)")
    if current <= 0:
        raise NoiseError(f"iout1 sinks {current:g} A")

    # read the spectrum and the integrated contributions
    frequency, density = read_spectrum(folder / "noise_spectrum.txt")
    rms = band_rms(frequency, density, LOW, HIGH)
    total, contributions = read_totals(log)
    if abs(rms - total) > TOTAL_TOLERANCE * total:
        raise NoiseError(f"band rms {rms:.4g} A disagrees with ngspice's onoise_total {total:.4g} A")

    # print the figures
    bench.emit("cs_pf", capacitance * 1e12)
    bench.emit("rs_kohm", 1e-3 / (bench.FCK * capacitance))
    bench.emit("iout1_ua", current * 1e6)
    for name, spot in SPOTS.items():
        bench.emit(f"noise_{name}_pa_rthz", density_at(frequency, density, spot) * 1e12)
    bench.emit("noise_rms_na", rms * 1e9)
    bench.emit("noise_rms_ppm", rms / current * 1e6)

    # share of the band's noise power by group, and the largest devices
    devices = device_totals(contributions)
    shares = group_shares(devices, total)
    for group, share in shares.items():
        bench.emit(f"share_{group}_pct", share, 4)
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:LISTED]:
        print(f"noise: {100 * value ** 2 / total ** 2:7.3f}% of the band power from {device}",
              file=sys.stderr)

    # list the largest devices at each spot frequency
    spots = read_raw(bench_file(folder / "noise_sources.raw"))
    if "frequency" not in spots:
        raise NoiseError("the raw file has no frequency")
    for point, frequency_point in enumerate(spots["frequency"]):
        for device, share, part in spot_sources(spots, point, SPOT_LISTED):
            print(f"noise: {share:7.3f}% of the density at {frequency_point:g} Hz from {device} ({part})",
                  file=sys.stderr)

    # fail if a kind of device makes no noise
    silent = [group for group in ("res_high_po", "nfet", "pfet", "switched_array")
              if shares[group] < SILENT_SHARE_PCT]
    if silent:
        raise NoiseError(f"no noise from {', '.join(silent)}; check the models' noise settings")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
