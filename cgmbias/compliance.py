"""Compliance of a current sink from its swept output characteristic"""

import numpy as np

from cgmbias.waveform import WaveformError, read_wrdata

RESOLUTION = 1e-9


class ComplianceError(RuntimeError):
    pass


def read_sweep(path, current, names=None):
    """Swept voltage and one current from a wrdata file of a DC sweep.

    names lists every vector of the file in order, when it holds more than
    the current.
    """
    names = list(names or [current])
    if current not in names:
        raise ComplianceError(f"{current} is not among the vectors {', '.join(names)}")
    try:
        sweep = read_wrdata(path, names)
    except WaveformError as error:
        raise ComplianceError(str(error)) from None
    return sweep["time"], sweep[current]


def check_curve(voltage, current):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise ComplianceError("the voltages and currents must be two lists of the same length")
    if len(voltage) < 3:
        raise ComplianceError("the curve needs at least three points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ComplianceError("a voltage or current of the curve is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise ComplianceError("the swept voltage must rise from point to point")
    return voltage, current


def current_at(voltage, current, at):
    """Current at one voltage, linear between the two nearest points."""
    voltage, current = check_curve(voltage, current)
    if not voltage[0] <= at <= voltage[-1]:
        raise ComplianceError(f"{at:g} V lies outside the sweep, {voltage[0]:g} to {voltage[-1]:g} V")
    return float(np.interp(at, voltage, current))


def compliance_voltage(voltage, current, reference, tolerance=0.01):
    """Lowest voltage from which the current stays within tolerance of its value at reference.

    The band is relative to the current at the reference voltage, and the
    current must stay inside it from the returned voltage to the end of the
    sweep. The crossing into the band is interpolated between the last point
    outside it and the first point inside.
    """
    voltage, current = check_curve(voltage, current)
    if not 0 < tolerance < 1:
        raise ComplianceError(f"tolerance {tolerance:g} must lie between 0 and 1")
    target = current_at(voltage, current, reference)
    if target <= 0:
        raise ComplianceError(f"the current at {reference:g} V is {target:g}, not positive")
    band = tolerance * target

    # find the last point outside the band
    outside = np.nonzero(np.abs(current - target) > band)[0]
    if len(outside) == 0:
        raise ComplianceError(f"the current is within {100 * tolerance:g}% from the first point, "
                              f"{voltage[0]:g} V; start the sweep lower")
    last = outside[-1]
    if last == len(voltage) - 1:
        raise ComplianceError(f"the current leaves the {100 * tolerance:g}% band at the end of the "
                              f"sweep, {voltage[-1]:g} V, and never settles")

    # interpolate onto the edge of the band it crosses
    edge = target - band if current[last] < target else target + band
    start, stop = current[last], current[last + 1]
    fraction = (edge - start) / (stop - start)
    return float(voltage[last] + fraction * (voltage[last + 1] - voltage[last]))


def output_resistance(voltage, current, at, span):
    """Output resistance at one voltage, from a straight-line fit over span centred on it."""
    voltage, current = check_curve(voltage, current)
    if span <= 0:
        raise ComplianceError(f"span {span:g} V must be positive")
    low, high = at - span / 2, at + span / 2
    if low < voltage[0] or high > voltage[-1]:
        raise ComplianceError(f"{low:g} to {high:g} V lies outside the sweep, "
                              f"{voltage[0]:g} to {voltage[-1]:g} V")
    inside = (voltage >= low - 1e-12) & (voltage <= high + 1e-12)
    if np.count_nonzero(inside) < 3:
        raise ComplianceError(f"fewer than three points from {low:g} to {high:g} V")
    slope = np.polyfit(voltage[inside], current[inside], 1)[0]

    # A rise below the rounding of the currents gives no resistance, only noise.
    rise = slope * span
    if rise <= RESOLUTION * np.mean(np.abs(current[inside])):
        raise ComplianceError(f"the current does not rise measurably with the voltage near {at:g} V "
                              f"(slope {slope:g} A/V)")
    return float(1 / slope)
