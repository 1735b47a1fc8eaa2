"""Figures of the bias generator from simulated waveforms"""

import numpy as np


class MeasureError(RuntimeError):
    pass


def _window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record "
                           f"{time[0]:g} to {time[-1]:g} s")


def period_means(time, value, period, start, stop):
    """Mean of value over each whole period from start, up to stop."""
    _window(time, start, stop)
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole period")
    means = np.empty(count)
    for index in range(count):
        edge = start + index * period
        grid = np.linspace(edge, edge + period, 201)
        means[index] = np.trapezoid(np.interp(grid, time, value), grid) / period
    return means


def window_mean(time, value, period, start, stop):
    """Mean over the whole periods of a window."""
    return float(np.mean(period_means(time, value, period, start, stop)))


def sample_mean(time, value, start, stop):
    """Mean over a window from the simulator's own time points.

    A current of narrow spikes (a gate charged at each clock edge) falls
    between the points of a fixed grid, so the window is integrated over the
    record's own samples, with its ends interpolated.
    """
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]])
    return float(np.trapezoid(values, points) / (stop - start))


def peak_to_peak_pct(time, value, period, start, stop):
    """Largest peak-to-peak of any whole period, in percent of the window's mean."""
    _window(time, start, stop)
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole period")
    worst = 0.0
    for index in range(count):
        edge = start + index * period
        grid = np.linspace(edge, edge + period, 401)
        inside = (time > edge) & (time < edge + period)
        samples = np.concatenate([np.interp(grid, time, value), value[inside]])
        worst = max(worst, float(np.ptp(samples)))
    mean = window_mean(time, value, period, start, stop)
    if mean == 0:
        raise MeasureError("the mean of the window is zero")
    return 100.0 * worst / abs(mean)


def square_gm(time, current_p, current_n, vid, half_period, halves, period, guard):
    """Transconductance of one device of a pair under a differential square wave.

    The differential input is +vid in even halves and -vid in odd ones, so
    current_p - current_n (gm times the input) steps by 2 gm vid. Each half
    contributes its mean over whole clock periods after a guard time.
    """
    if vid == 0:
        raise MeasureError("the differential amplitude is zero")
    if len(halves) < 2:
        raise MeasureError("gm needs at least two halves of the square wave")
    difference = current_p - current_n
    means = {}
    for half in halves:
        start = half * half_period + guard
        stop = (half + 1) * half_period
        means[half] = window_mean(time, difference, period, start, stop)
    values = []
    for first, second in zip(halves, halves[1:]):
        if second != first + 1:
            raise MeasureError("halves must follow each other")
        high, low = (first, second) if first % 2 == 0 else (second, first)
        values.append((means[high] - means[low]) / (2 * vid))
    return float(np.mean(values))


def worst(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


def error_pct(value, target):
    if target == 0:
        raise MeasureError("the target is zero")
    return 100.0 * (value - target) / target


def settle_time(time, value, final, tolerance, start):
    """Time after start from which value stays within tolerance of final."""
    if final == 0:
        raise MeasureError("the final value is zero")
    if start >= time[-1]:
        raise MeasureError(f"the record ends before {start:g} s")
    band = abs(final) * tolerance
    outside = np.nonzero((time >= start) & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the value has not settled by the end of the record")
    return float(time[last + 1] - start)


def moving_period_mean(time, value, period, step):
    """Mean over one period, centred on a grid of the given step."""
    centres = np.arange(time[0] + period / 2, time[-1] - period / 2, step)
    if len(centres) == 0:
        raise MeasureError("the record is shorter than one period")
    fine = np.linspace(time[0], time[-1], int((time[-1] - time[0]) / (period / 100)) + 1)
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(fine) * 0.5 *
                                 (np.interp(fine[1:], time, value) + np.interp(fine[:-1], time, value)))])
    upper = np.interp(centres + period / 2, fine, cumulative)
    lower = np.interp(centres - period / 2, fine, cumulative)
    return centres, (upper - lower) / period


def outputs_settle(time, outputs, period, window, start, tolerance=0.01):
    """Settling of several outputs against their means over one window.

    Each output is averaged over one period, and the time is taken from start
    until the last of them stays within tolerance of its own mean over the
    window. Returns that time and the means.
    """
    if not outputs:
        raise MeasureError("no outputs to settle")
    means, times = [], []
    for value in outputs:
        mean = window_mean(time, value, period, *window)
        centres, averaged = moving_period_mean(time, value, period, period / 4)
        times.append(settle_time(centres, averaged, mean, tolerance, start))
        means.append(mean)
    return max(times), means


def overshoot_pct(time, value, step_time, before, after):
    """Overshoot beyond the final value after a step, in percent of the step."""
    change = after - before
    if change == 0:
        raise MeasureError("the step has no size")
    _window(time, step_time, time[-1])
    following = value[time >= step_time]
    beyond = (following - after) / change
    return max(0.0, 100.0 * float(np.max(beyond)))


def crossings(time, value, threshold, rising):
    """Times at which value crosses threshold upwards (or downwards), interpolated."""
    above = value > threshold
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    fraction = (threshold - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def last_rise(time, value, threshold, start=None):
    """Time of the last upward crossing after start, with value high at the end."""
    if value[-1] <= threshold:
        raise MeasureError("the signal is low at the end of the record")
    times = crossings(time, value, threshold, True)
    if start is not None:
        times = times[times >= start]
    if len(times) == 0:
        raise MeasureError("the signal never rises in the record")
    return float(times[-1])


def first_fall(time, value, threshold, start):
    """Time of the first downward crossing after start."""
    times = crossings(time, value, threshold, False)
    times = times[times >= start]
    if len(times) == 0:
        raise MeasureError("the signal never falls in the record")
    return float(times[0])


def reset_release(time, inputs, threshold, start=None):
    """Last time at which every input of a reset is high together, after start."""
    if not inputs:
        raise MeasureError("no reset inputs")
    lowest = np.min(np.vstack(inputs), axis=0)
    return last_rise(time, lowest, threshold, start)


def early_ready(time, ready, threshold, outputs, finals, period, tolerance=0.01):
    """Samples of the outputs' moving period mean where ready is high and an output
    lies outside tolerance of its final value."""
    if len(outputs) != len(finals):
        raise MeasureError("one final value is needed for each output")
    outside = None
    for value, final in zip(outputs, finals):
        centres, averaged = moving_period_mean(time, value, period, period / 4)
        out = np.abs(averaged - final) > abs(final) * tolerance
        outside = out if outside is None else outside | out
    high = np.interp(centres, time, ready) > threshold
    return int(np.count_nonzero(high & outside))


def ready_against_reset(time, ready, inputs, threshold, outputs, finals, period, start=None):
    """The reset's release, ready's last rise and the early samples of one record."""
    release = reset_release(time, inputs, threshold, start)
    rise = last_rise(time, ready, threshold)
    early = early_ready(time, ready, threshold, outputs, finals, period)
    return release, rise, early
