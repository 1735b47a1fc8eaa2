"""Tests of the bench measurements on signals with known answers"""

import numpy as np
import pytest

from cgmbias import measure

PERIOD = 50e-9


def square_pair(gm, vid, half, halves, tail=50e-6, ripple=0.0):
    """Drain currents of a pair under the bench's differential square wave."""
    time = np.linspace(0, halves * half, halves * 2000 + 1)
    sign = np.where(np.floor(time / half) % 2 == 0, 1.0, -1.0)
    wobble = ripple * tail * np.sin(2 * np.pi * time / PERIOD)
    current_p = tail / 2 + gm * vid * sign / 2 + wobble
    current_n = tail / 2 - gm * vid * sign / 2
    return time, current_p, current_n


def test_gm_of_known_pair():
    time, current_p, current_n = square_pair(200e-6, 0.01, 1e-6, 4)
    gm = measure.square_gm(time, current_p, current_n, 0.01, 1e-6, [1, 2, 3], PERIOD, 4 * PERIOD)
    assert gm == pytest.approx(200e-6, rel=1e-3)


def test_gm_sign_follows_the_swap():
    time, current_p, current_n = square_pair(200e-6, 0.01, 1e-6, 4)
    gm = measure.square_gm(time, current_n, current_p, 0.01, 1e-6, [0, 1], PERIOD, 4 * PERIOD)
    assert gm == pytest.approx(-200e-6, rel=1e-3)


def test_gm_ignores_ripple_over_whole_periods():
    time, current_p, current_n = square_pair(100e-6, 0.01, 1e-6, 2, ripple=0.05)
    gm = measure.square_gm(time, current_p, current_n, 0.01, 1e-6, [0, 1], PERIOD, 2 * PERIOD)
    assert gm == pytest.approx(100e-6, rel=2e-3)


def test_gm_rejects_halves_out_of_order():
    time, current_p, current_n = square_pair(200e-6, 0.01, 1e-6, 4)
    with pytest.raises(measure.MeasureError):
        measure.square_gm(time, current_p, current_n, 0.01, 1e-6, [0, 2], PERIOD, 0)


def test_gm_rejects_window_outside_record():
    time, current_p, current_n = square_pair(200e-6, 0.01, 1e-6, 2)
    with pytest.raises(measure.MeasureError):
        measure.square_gm(time, current_p, current_n, 0.01, 1e-6, [2, 3], PERIOD, 0)


def test_peak_to_peak_of_sine():
    time = np.linspace(0, 10 * PERIOD, 20001)
    current = 40e-6 * (1 + 0.005 * np.sin(2 * np.pi * time / PERIOD))
    assert measure.peak_to_peak_pct(time, current, PERIOD, 0, 10 * PERIOD) == pytest.approx(1.0, rel=1e-3)


def test_peak_to_peak_takes_the_worst_period():
    time = np.linspace(0, 4 * PERIOD, 8001)
    depth = np.where(time < 2 * PERIOD, 0.001, 0.004)
    current = 40e-6 * (1 + depth * np.sin(2 * np.pi * time / PERIOD))
    forward = measure.peak_to_peak_pct(time, current, PERIOD, 0, 4 * PERIOD)
    reverse = measure.peak_to_peak_pct(time, current[::-1].copy(), PERIOD, 0, 4 * PERIOD)
    assert forward == pytest.approx(0.8, rel=2e-2)
    assert reverse == pytest.approx(0.8, rel=2e-2)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([3.0, -7.0, 5.0]) == -7.0
    assert measure.worst([5.0, -7.0, 3.0]) == -7.0
    assert measure.worst([-2.0, 6.0]) == 6.0
    assert measure.worst([6.0, -2.0]) == 6.0


def test_error_pct_sign():
    assert measure.error_pct(220e-6, 200e-6) == pytest.approx(10.0)
    assert measure.error_pct(180e-6, 200e-6) == pytest.approx(-10.0)


def test_settle_time_of_exponential():
    time = np.linspace(0, 20e-6, 20001)
    value = np.where(time < 5e-6, 0.0, 1 - np.exp(-(time - 5e-6) / 1e-6))
    settle = measure.settle_time(time, value, 1.0, 0.01, 5e-6)
    assert settle == pytest.approx(np.log(100) * 1e-6, rel=1e-2)


def test_settle_time_of_falling_step():
    time = np.linspace(0, 20e-6, 20001)
    value = np.where(time < 5e-6, 2.0, 1 + np.exp(-(time - 5e-6) / 2e-6))
    settle = measure.settle_time(time, value, 1.0, 0.01, 5e-6)
    assert settle == pytest.approx(2 * np.log(100) * 1e-6, rel=1e-2)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 5e-6, 0.01, 0)


def test_overshoot_of_rising_and_falling_steps():
    time = np.linspace(0, 10e-6, 10001)
    ring = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / 0.5e-6) * np.cos(4e6 * (time - 1e-6)))
    rising = measure.overshoot_pct(time, 10 + 2 * ring, 1e-6, 10.0, 12.0)
    falling = measure.overshoot_pct(time, 12 - 2 * ring, 1e-6, 12.0, 10.0)
    peak = 100 * np.max(-np.exp(-(time[time >= 1e-6] - 1e-6) / 0.5e-6) * np.cos(4e6 * (time[time >= 1e-6] - 1e-6)))
    assert rising == pytest.approx(peak, rel=1e-6)
    assert falling == pytest.approx(peak, rel=1e-6)
    assert rising > 5


def test_overshoot_zero_for_monotonic_step():
    time = np.linspace(0, 10e-6, 1001)
    value = 1 - np.exp(-time / 1e-6)
    assert measure.overshoot_pct(time, value, 0, 0.0, 1.0) == 0.0


def test_moving_period_mean_removes_ripple():
    time = np.linspace(0, 40 * PERIOD, 40001)
    value = 3.0 + np.sin(2 * np.pi * time / PERIOD)
    centres, averaged = measure.moving_period_mean(time, value, PERIOD, PERIOD / 4)
    assert np.allclose(averaged, 3.0, atol=1e-3)


def test_window_mean_needs_a_whole_period():
    time = np.linspace(0, PERIOD, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, PERIOD, 0, PERIOD / 2)


def spike_train(base, charge, width, periods):
    """A steady current with one narrow triangular spike of the given charge a period."""
    points = [0.0]
    for index in range(periods):
        edge = index * PERIOD + PERIOD / 3
        points += [edge, edge + width / 2, edge + width]
    points.append(periods * PERIOD)
    time = np.array(points)
    current = np.full(time.shape, base)
    current[2:-1:3] += 2 * charge / width
    return time, current


def test_sample_mean_counts_every_spike():
    time, current = spike_train(10e-9, 5e-15, 0.1e-9, 20)
    mean = measure.sample_mean(time, current, 0, 20 * PERIOD)
    assert mean == pytest.approx(10e-9 + 5e-15 / PERIOD, rel=1e-6)


def test_sample_mean_of_a_part_window():
    time = np.linspace(0, 1e-6, 11)
    mean = measure.sample_mean(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6)
    assert mean == pytest.approx(1.0, rel=1e-9)


def test_sample_mean_rejects_window_outside_record():
    time, current = spike_train(10e-9, 5e-15, 0.1e-9, 4)
    with pytest.raises(measure.MeasureError):
        measure.sample_mean(time, current, 0, 5 * PERIOD)


def settling_outputs(taus, final=20e-6, stop=10e-6):
    time = np.linspace(0, stop, 20001)
    return time, [final * (1 - np.exp(-time / tau)) for tau in taus]


def test_outputs_settle_takes_the_slowest():
    time, outputs = settling_outputs([0.5e-6, 1e-6])
    settle, means = measure.outputs_settle(time, outputs, PERIOD, (8e-6, 9e-6), 0)
    assert settle == pytest.approx(1e-6 * np.log(100), abs=0.05e-6)
    assert means[1] == pytest.approx(20e-6, rel=1e-3)


def test_outputs_settle_in_either_order():
    time, outputs = settling_outputs([1e-6, 0.5e-6])
    settle, _ = measure.outputs_settle(time, outputs, PERIOD, (8e-6, 9e-6), 0)
    assert settle == pytest.approx(1e-6 * np.log(100), abs=0.05e-6)


def test_outputs_settle_fails_on_an_unsettled_output():
    time, outputs = settling_outputs([0.5e-6, 5e-6])
    with pytest.raises(measure.MeasureError):
        measure.outputs_settle(time, outputs, PERIOD, (9e-6, 9.9e-6), 0)
