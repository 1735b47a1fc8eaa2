"""Tests of the model's calibration code"""

import math

import numpy as np
import pytest

from cgmbias import calibration
from cgmbias.calibration import CalibrationError

TEMPERATURE = 27.0
SUPPLY = 1.8
CAPACITANCE = 10e-12


def synthetic(kappa0=1.0, nu_below=0.15, nu_above=0.1, m_below=1.9, m_above=2.2,
              kappa_t=(-5e-4, 1e-6), kappa_v=(6e-3, -2e-3),
              current_t=(5e-3, 8e-6), current_v=(5e-4, -6e-3), current0=50e-6):
    """gm and current at every calibration point of a generator that follows the model."""
    gm0 = kappa0 * calibration.REFERENCE_HZ * CAPACITANCE
    measured = {}
    for frequency, temperature, supply in calibration.points(TEMPERATURE, SUPPLY):
        ratio = frequency / calibration.REFERENCE_HZ
        dt, dv = temperature - TEMPERATURE, supply - SUPPLY
        kappa = kappa0 * ratio ** -(nu_below if ratio < 1 else nu_above)
        kappa *= 1 + kappa_t[0] * dt + kappa_t[1] * dt ** 2
        kappa *= 1 + kappa_v[0] * dv + kappa_v[1] * dv ** 2
        gm = kappa * frequency * CAPACITANCE
        exponent = m_below if gm < gm0 else m_above
        current = current0 * (gm / gm0) ** exponent
        current *= 1 + current_t[0] * dt + current_t[1] * dt ** 2
        current *= 1 + current_v[0] * dv + current_v[1] * dv ** 2
        measured[(frequency, temperature, supply)] = (gm, current)
    return measured


def test_points_start_at_the_reference():
    print("checking the calibration points")
    chosen = calibration.points(-40.0, 1.62)
    assert chosen[0] == (20e6, -40.0, 1.62)
    assert len(chosen) == len(set(chosen)) == 7
    assert (16e6, -40.0, 1.62) not in chosen


def test_known_answer():
    print("fitting a generator that follows the model exactly")
    values = calibration.range_parameters(CAPACITANCE, synthetic(), TEMPERATURE, SUPPLY, 0.7e-6)
    expected = {"cs_f": 10e-12, "kappa": 1.0, "nu_below": 0.15, "nu_above": 0.1,
                "kappa_t1": -5e-4, "kappa_t2": 1e-6, "kappa_v1": 6e-3, "kappa_v2": -2e-3,
                "current_a": 50e-6, "m_below": 1.9, "m_above": 2.2,
                "current_t1": 5e-3, "current_t2": 8e-6, "current_v1": 5e-4, "current_v2": -6e-3,
                "tau_s": 0.7e-6}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_missing_point_fails():
    measured = synthetic()
    del measured[(40e6, TEMPERATURE, SUPPLY)]
    with pytest.raises(CalibrationError, match="was not measured"):
        calibration.range_parameters(CAPACITANCE, measured, TEMPERATURE, SUPPLY, 0.7e-6)


def test_negative_gm_fails():
    measured = synthetic()
    gm, current = measured[(10e6, TEMPERATURE, SUPPLY)]
    measured[(10e6, TEMPERATURE, SUPPLY)] = (-gm, current)
    with pytest.raises(CalibrationError, match="not positive"):
        calibration.range_parameters(CAPACITANCE, measured, TEMPERATURE, SUPPLY, 0.7e-6)


def test_power_exponent():
    assert calibration.power_exponent(1.0, 1.0, 2.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(CalibrationError):
        calibration.power_exponent(1.0, 1.0, 1.0, 2.0)
    with pytest.raises(CalibrationError):
        calibration.power_exponent(1.0, -1.0, 2.0, 2.0)


def test_corner_frequency_of_one_pole():
    print("finding the -3 dB point of a one-pole response")
    frequencies = np.logspace(3, 8, 101)
    magnitudes = 1 / np.sqrt(1 + (frequencies / 215e3) ** 2)
    assert calibration.corner_frequency(frequencies, magnitudes) == pytest.approx(215e3, rel=0.01)


def test_corner_frequency_needs_a_fall():
    frequencies = np.logspace(3, 5, 21)
    with pytest.raises(CalibrationError, match="does not fall"):
        calibration.corner_frequency(frequencies, np.ones_like(frequencies))


def test_start_delay_matches_the_settling_time():
    print("placing a first-order output's 1% point on the circuit's")
    tau = 0.9e-6
    delay = calibration.start_delay(9.0e-6, tau, 0.01)
    assert delay == pytest.approx(9.0e-6 - tau * math.log(100))
    assert 1 - math.exp(-(9.0e-6 - delay) / tau) == pytest.approx(0.99)


def test_start_delay_of_a_fast_circuit_is_zero():
    assert calibration.start_delay(2e-6, 0.9e-6, 0.01) == 0.0
    with pytest.raises(CalibrationError):
        calibration.start_delay(9e-6, 0.0, 0.01)
    with pytest.raises(CalibrationError):
        calibration.start_delay(-1e-6, 0.9e-6, 0.01)


def test_lowest_supply():
    supplies = np.arange(0.3, 1.81, 0.05)
    currents = np.clip((supplies - 0.5) / 0.52, 0, 1) * 14e-6
    assert calibration.lowest_supply(supplies, currents) == pytest.approx(1.0)
    with pytest.raises(CalibrationError, match="already settled"):
        calibration.lowest_supply(supplies, np.full_like(supplies, 14e-6))


def test_calibration_file_round_trip():
    values = {name: index + 0.5 for index, name in enumerate(calibration.names())}
    text = calibration.write_calibration(values)
    assert calibration.read_calibration(text) == values
    assert text.splitlines()[0].split()[0] == "reference_hz"


def test_calibration_file_missing_entry_fails():
    values = {name: 1.0 for name in calibration.names()}
    del values["high_tau_s"]
    with pytest.raises(CalibrationError, match="no value for high_tau_s"):
        calibration.write_calibration(values)


def test_garbled_calibration_file_fails():
    text = calibration.write_calibration({name: 1.0 for name in calibration.names()})
    with pytest.raises(CalibrationError, match="not a number"):
        calibration.read_calibration(text.replace("low_kappa 1.000000000e+00", "low_kappa one"))
    with pytest.raises(CalibrationError, match="expected low_kappa"):
        calibration.read_calibration(text.replace("low_kappa ", "low_gain "))
    with pytest.raises(CalibrationError, match="lines"):
        calibration.read_calibration("\n".join(text.splitlines()[:-1]))


def test_read_printed():
    log = "low0_gm = 1.0466891291e-04\nlow0_current = 1.47e-05\n"
    assert calibration.read_printed(log, "low0_gm") == pytest.approx(1.0466891291e-04)
    with pytest.raises(CalibrationError, match="0 values"):
        calibration.read_printed(log, "high0_gm")
    with pytest.raises(CalibrationError, match="not a number"):
        calibration.read_printed("low0_gm = nan_value\n", "low0_gm")
    with pytest.raises(CalibrationError, match="2 values"):
        calibration.read_printed(log + log, "low0_gm")


def test_worst_agreement_in_both_orders():
    print("picking the worst agreement of two ranges")
    small = (101.0, 100.0)
    large = (194.0, 200.0)
    assert calibration.worst_agreement([small, large]) == pytest.approx(3.0)
    assert calibration.worst_agreement([large, small]) == pytest.approx(3.0)
    assert calibration.agreement_pct(*large) == pytest.approx(-3.0)


def test_worst_agreement_of_nothing_fails():
    with pytest.raises(CalibrationError):
        calibration.worst_agreement([])
    with pytest.raises(CalibrationError):
        calibration.worst_agreement([(1.0, 0.0)])


def test_power_law_consistent_with_model_equation():
    values = calibration.range_parameters(CAPACITANCE, synthetic(), TEMPERATURE, SUPPLY, 0.7e-6)
    kappa16 = values["kappa"] * 0.8 ** -values["nu_below"]
    assert kappa16 == pytest.approx(0.8 ** -0.15)
    assert math.isclose(values["kappa"], 1.0)


def test_read_sweep_sorts_and_checks(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" 1.8 2e-05\n 1.75 1.9e-05\n 1.7 1.5e-05\n")
    supplies, currents = calibration.read_sweep(path)
    assert list(supplies) == [1.7, 1.75, 1.8]
    assert currents[-1] == 2e-05
    path.write_text(" 1.8 2e-05\n 1.75 x\n 1.7 1.5e-05\n")
    with pytest.raises(CalibrationError, match="not a number"):
        calibration.read_sweep(path)
    with pytest.raises(CalibrationError, match="no sweep file"):
        calibration.read_sweep(tmp_path / "absent.txt")


def test_ready_counts_come_from_the_rtl():
    print("reading the ready logic's terminal counts")
    counts = calibration.ready_counts()
    assert set(counts) == {"SETTLE_COUNT", "RANGE_COUNT"}
    assert all(value > 0 for value in counts.values())
    options = calibration.model_parameters("cgm_bias_point")
    assert options == [f"-Pcgm_bias_point.{name}={value}" for name, value in counts.items()]


def test_ready_counts_missing_from_the_rtl_fail(tmp_path):
    rtl = tmp_path / "ready_seq.sv"
    rtl.write_text("module ready_seq #(parameter int unsigned SETTLE_COUNT = 12) ();\nendmodule\n")
    with pytest.raises(CalibrationError, match="0 values of RANGE_COUNT"):
        calibration.ready_counts(rtl)
