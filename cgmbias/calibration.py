"""Parameters of the real-number model from block simulations"""

import math
import re
from pathlib import Path

import numpy as np

READY_RTL = Path(__file__).resolve().parent.parent / "rtl" / "ready_seq.sv"
READY_COUNTS = ("SETTLE_COUNT", "RANGE_COUNT")

REFERENCE_HZ = 20e6
FREQUENCIES = (10e6, 20e6, 40e6)
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
RANGES = ("low", "high")

# order of the calibration file, as model/cgm_bias.sv reads it
GLOBAL_NAMES = ("reference_hz", "reference_c", "reference_v", "vdd_on_v")
RANGE_NAMES = ("cs_f", "kappa", "nu_below", "nu_above", "kappa_t1", "kappa_t2",
               "kappa_v1", "kappa_v2", "current_a", "m_below", "m_above",
               "current_t1", "current_t2", "current_v1", "current_v2", "tau_s", "delay_s",
               "release_s")


class CalibrationError(RuntimeError):
    pass


def names():
    """Every entry of the calibration file, in order."""
    return list(GLOBAL_NAMES) + [f"{label}_{name}" for label in RANGES for name in RANGE_NAMES]


def ready_counts(path=READY_RTL):
    """Terminal counts of the ready logic, read from its RTL."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"no ready logic RTL {path}")
    text = path.read_text()
    counts = {}
    for name in READY_COUNTS:
        found = re.findall(rf"\bparameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise CalibrationError(f"{path} holds {len(found)} values of {name}, expected one")
        counts[name] = int(found[0])
    return counts


def model_parameters(top, path=READY_RTL):
    """iverilog options that give the model, under the top module top, the RTL's terminal counts.

    iverilog -P reaches root modules only, so every top level of the model
    passes SETTLE_COUNT and RANGE_COUNT on to it.
    """
    return [f"-P{top}.{name}={value}" for name, value in ready_counts(path).items()]


def points(temperature, supply):
    """Operating points of one range: the reference, then clock, temperature and supply apart.

    Each point is (frequency, temperature, supply); the first is the reference.
    """
    reference = (REFERENCE_HZ, temperature, supply)
    chosen = [reference]
    chosen += [(frequency, temperature, supply) for frequency in FREQUENCIES if frequency != REFERENCE_HZ]
    chosen += [(REFERENCE_HZ, other, supply) for other in TEMPERATURES if other != temperature]
    chosen += [(REFERENCE_HZ, temperature, other) for other in SUPPLIES if other != supply]
    return chosen


def read_printed(log, name):
    """The value that ngspice printed as 'name = value'; exactly one must be there."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise CalibrationError(f"the log holds {len(found)} values of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise CalibrationError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise CalibrationError(f"{name} is not finite")
    return value


def read_sweep(path):
    """Abscissa and value of a two-column wrdata file, sorted by the abscissa."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"no sweep file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CalibrationError(f"{path}:{number}: not a number in {line!r}") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise CalibrationError(f"{path}:{number}: expected two finite numbers, read {line!r}")
        rows.append(row)
    if len(rows) < 3:
        raise CalibrationError(f"{path}: fewer than three points")
    data = np.array(sorted(rows))
    return data[:, 0], data[:, 1]


def power_exponent(x_reference, y_reference, x_other, y_other):
    """Exponent p of y ~ x^p through two points."""
    for value in (x_reference, y_reference, x_other, y_other):
        if value <= 0:
            raise CalibrationError("a power law needs positive values")
    if x_other == x_reference:
        raise CalibrationError("a power law needs two different abscissae")
    return math.log(y_other / y_reference) / math.log(x_other / x_reference)


def polynomial_terms(offsets, ratios):
    """t1 and t2 of ratio = 1 + t1*offset + t2*offset^2, by least squares.

    The reference point (offset 0, ratio 1) holds by construction, so at least
    two other points are needed.
    """
    offsets = np.asarray(offsets, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if len(offsets) != len(ratios) or len(offsets) < 2:
        raise CalibrationError("two points apart from the reference are needed")
    if np.any(offsets == 0) or len(set(offsets.tolist())) != len(offsets):
        raise CalibrationError("the points must differ from the reference and from each other")
    matrix = np.column_stack([offsets, offsets ** 2])
    terms, *_ = np.linalg.lstsq(matrix, ratios - 1.0, rcond=None)
    return float(terms[0]), float(terms[1])


def corner_frequency(frequencies, magnitudes):
    """-3 dB frequency of a low-pass response, interpolated on log scales."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if len(frequencies) < 3 or len(frequencies) != len(magnitudes):
        raise CalibrationError("the response needs three or more points")
    if np.any(magnitudes <= 0) or np.any(np.diff(frequencies) <= 0):
        raise CalibrationError("the response needs rising frequencies and positive magnitudes")
    flat = magnitudes[0]
    if abs(magnitudes[1] / flat - 1) > 0.01:
        raise CalibrationError("the response is not flat at its lowest frequencies")
    level = flat / math.sqrt(2)
    below = np.nonzero(magnitudes < level)[0]
    if len(below) == 0:
        raise CalibrationError("the response does not fall by 3 dB within the sweep")
    index = below[0]
    low_f, high_f = np.log(frequencies[index - 1]), np.log(frequencies[index])
    low_m, high_m = np.log(magnitudes[index - 1]), np.log(magnitudes[index])
    share = (np.log(level) - low_m) / (high_m - low_m)
    return float(np.exp(low_f + share * (high_f - low_f)))


def start_delay(settle_time, tau, band):
    """Delay after which a first-order output, starting from zero, enters band when the circuit does.

    That output enters band at delay + tau*ln(1/band). A circuit that settles
    sooner than tau*ln(1/band) gets no delay, the nearest the model can come.
    """
    if tau <= 0 or not 0 < band < 1:
        raise CalibrationError("the time constant must be positive and the band between 0 and 1")
    if settle_time < 0:
        raise CalibrationError("the settling time is negative")
    return max(0.0, settle_time - tau * math.log(1 / band))


def lowest_supply(supplies, currents, share=0.9):
    """Supply above which the current stays within share of its value at the top supply."""
    supplies = np.asarray(supplies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(supplies) < 2 or len(supplies) != len(currents) or np.any(np.diff(supplies) <= 0):
        raise CalibrationError("the supply sweep needs two or more rising points")
    final = currents[-1]
    if final <= 0:
        raise CalibrationError("the current at the top of the supply sweep is not positive")
    outside = np.nonzero(currents < share * final)[0]
    if len(outside) == 0:
        raise CalibrationError("the current is already settled at the bottom of the supply sweep")
    if outside[-1] == len(supplies) - 1:
        raise CalibrationError("the current never reaches its share")
    return float(supplies[outside[-1] + 1])


def range_parameters(capacitance, measured, temperature, supply, tau):
    """Model parameters of one range.

    measured maps each point of points(temperature, supply) to its (gm, current).
    """
    reference = (REFERENCE_HZ, temperature, supply)
    if reference not in measured:
        raise CalibrationError("the reference point was not measured")
    for point in points(temperature, supply):
        if point not in measured:
            raise CalibrationError(f"the point {point} was not measured")
        gm, current = measured[point]
        if gm <= 0 or current <= 0:
            raise CalibrationError(f"gm or current at {point} is not positive")
    if capacitance <= 0 or tau <= 0:
        raise CalibrationError("the capacitance and the time constant must be positive")

    gm0, current0 = measured[reference]
    kappa0 = gm0 / (REFERENCE_HZ * capacitance)

    def kappa(point):
        return measured[point][0] / (point[0] * capacitance)

    # kappa and current against the clock
    below = (FREQUENCIES[0], temperature, supply)
    above = (FREQUENCIES[-1], temperature, supply)
    nu_below = -power_exponent(below[0], kappa(below), REFERENCE_HZ, kappa0)
    nu_above = -power_exponent(REFERENCE_HZ, kappa0, above[0], kappa(above))
    m_below = power_exponent(measured[below][0], measured[below][1], gm0, current0)
    m_above = power_exponent(gm0, current0, measured[above][0], measured[above][1])

    def current_residual(point):
        gm, current = measured[point]
        exponent = m_below if gm < gm0 else m_above
        return current / current0 / (gm / gm0) ** exponent

    # temperature and supply terms
    hot = [point for point in points(temperature, supply)[1:] if point[1] != temperature]
    fed = [point for point in points(temperature, supply)[1:] if point[2] != supply]
    kappa_t = polynomial_terms([point[1] - temperature for point in hot],
                               [kappa(point) / kappa0 for point in hot])
    kappa_v = polynomial_terms([point[2] - supply for point in fed],
                               [kappa(point) / kappa0 for point in fed])
    current_t = polynomial_terms([point[1] - temperature for point in hot],
                                 [current_residual(point) for point in hot])
    current_v = polynomial_terms([point[2] - supply for point in fed],
                                 [current_residual(point) for point in fed])

    return {
        "cs_f": capacitance, "kappa": kappa0, "nu_below": nu_below, "nu_above": nu_above,
        "kappa_t1": kappa_t[0], "kappa_t2": kappa_t[1],
        "kappa_v1": kappa_v[0], "kappa_v2": kappa_v[1],
        "current_a": current0, "m_below": m_below, "m_above": m_above,
        "current_t1": current_t[0], "current_t2": current_t[1],
        "current_v1": current_v[0], "current_v2": current_v[1],
        "tau_s": tau,
    }


def write_calibration(values):
    """Text of the calibration file, every entry in the model's order."""
    lines = []
    for name in names():
        if name not in values:
            raise CalibrationError(f"no value for {name}")
        value = float(values[name])
        if not math.isfinite(value):
            raise CalibrationError(f"{name} is not finite")
        lines.append(f"{name} {value:.9e}")
    return "\n".join(lines) + "\n"


def read_calibration(text):
    """Entries of a calibration file, which must hold every name in order."""
    values = {}
    lines = [line for line in text.splitlines() if line.strip()]
    expected = names()
    if len(lines) != len(expected):
        raise CalibrationError(f"the calibration holds {len(lines)} lines, expected {len(expected)}")
    for line, name in zip(lines, expected):
        fields = line.split()
        if len(fields) != 2 or fields[0] != name:
            raise CalibrationError(f"expected {name} and a value, read {line!r}")
        try:
            values[name] = float(fields[1])
        except ValueError:
            raise CalibrationError(f"{name} is not a number: {fields[1]!r}") from None
    return values


def agreement_pct(model, transistors):
    """Signed difference of the model from the transistors, in percent of the latter."""
    if transistors <= 0:
        raise CalibrationError("the transistors' gm is not positive")
    return 100.0 * (model - transistors) / transistors


def worst_agreement(pairs):
    """The largest |model - transistors| / transistors of (model, transistors) pairs, in percent."""
    pairs = list(pairs)
    if not pairs:
        raise CalibrationError("no pair to compare")
    return max(abs(agreement_pct(model, transistors)) for model, transistors in pairs)
