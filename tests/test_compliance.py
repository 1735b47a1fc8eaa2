"""Tests of the sink compliance figures"""

from pathlib import Path

import numpy as np
import pytest

from cgmbias import compliance
from cgmbias.compliance import ComplianceError

CASES = Path(__file__).parent / "cases"
VECTORS = ["sink_current", "iout2_current"]
GRID = np.round(np.arange(0, 1.8 + 1e-9, 0.005), 4)


def knee_curve(voltage):
    """50 uA reached linearly at 0.2 V, then 10 MOhm of output resistance."""
    return 50e-6 * np.minimum(voltage / 0.2, 1) + voltage / 10e6


# known answers

def test_compliance_of_a_known_curve():
    # 1% below the 50.09 uA at 0.9 V, on the ramp of 250.1 uA/V
    expected = 0.99 * 50.09e-6 / 250.1e-6
    assert compliance.compliance_voltage(GRID, knee_curve(GRID), 0.9) == pytest.approx(expected, rel=1e-9)


def test_wider_band_gives_lower_compliance():
    expected = 0.95 * 50.09e-6 / 250.1e-6
    assert compliance.compliance_voltage(GRID, knee_curve(GRID), 0.9, 0.05) == pytest.approx(expected, rel=1e-9)


def test_current_at_the_reference():
    assert compliance.current_at(GRID, knee_curve(GRID), 0.9) == pytest.approx(50.09e-6, rel=1e-12)


def test_output_resistance_of_a_known_curve():
    assert compliance.output_resistance(GRID, knee_curve(GRID), 0.9, 0.1) == pytest.approx(10e6, rel=1e-6)


def test_curve_falling_into_the_band_from_above():
    # 60 uA falling to 50 uA at 0.4 V, through the upper edge of 50.5 uA at 0.38 V
    current = np.maximum(60e-6 - 25e-6 * GRID, 50e-6)
    assert compliance.compliance_voltage(GRID, current, 0.9) == pytest.approx(0.38, rel=1e-9)


# curves that give no figure

def test_curve_that_never_settles_fails():
    resistor = GRID / 10e3
    with pytest.raises(ComplianceError, match="never settles"):
        compliance.compliance_voltage(GRID, resistor, 0.9)


def test_curve_inside_the_band_from_the_start_fails():
    with pytest.raises(ComplianceError, match="start the sweep lower"):
        compliance.compliance_voltage(GRID, np.full_like(GRID, 50e-6), 0.9)


def test_dead_sink_fails():
    with pytest.raises(ComplianceError, match="not positive"):
        compliance.compliance_voltage(GRID, np.zeros_like(GRID), 0.9)


def test_reference_outside_the_sweep_fails():
    with pytest.raises(ComplianceError, match="outside the sweep"):
        compliance.compliance_voltage(GRID, knee_curve(GRID), 2.0)


def test_falling_voltages_fail():
    with pytest.raises(ComplianceError, match="must rise"):
        compliance.compliance_voltage(GRID[::-1], knee_curve(GRID[::-1]), 0.9)


def test_nan_current_fails():
    current = knee_curve(GRID)
    current[100] = np.nan
    with pytest.raises(ComplianceError, match="not finite"):
        compliance.compliance_voltage(GRID, current, 0.9)


def test_flat_curve_has_no_output_resistance():
    with pytest.raises(ComplianceError, match="does not rise measurably"):
        compliance.output_resistance(GRID, np.full_like(GRID, 50e-6), 0.9, 0.1)


def test_resistance_span_beyond_the_sweep_fails():
    with pytest.raises(ComplianceError, match="outside the sweep"):
        compliance.output_resistance(GRID, knee_curve(GRID), 1.78, 0.1)


# sweep files

def test_sweep_file_gives_the_known_answer():
    voltage, current = compliance.read_sweep(CASES / "sink_sweep.txt", "sink_current", VECTORS)
    assert len(voltage) == 37
    assert compliance.compliance_voltage(voltage, current, 0.9) == pytest.approx(0.99 * 50.09 / 250.1,
                                                                                  rel=1e-9)
    _, other = compliance.read_sweep(CASES / "sink_sweep.txt", "iout2_current", VECTORS)
    assert np.all(other == 50.05e-6)


def test_garbled_sweep_file_fails():
    with pytest.raises(ComplianceError, match="not a number"):
        compliance.read_sweep(CASES / "sink_sweep_garbled.txt", "sink_current", VECTORS)


def test_missing_sweep_file_fails():
    with pytest.raises(ComplianceError, match="no waveform file"):
        compliance.read_sweep(CASES / "sink_sweep_missing.txt", "sink_current", VECTORS)


def test_sweep_file_with_other_vectors_fails():
    with pytest.raises(ComplianceError, match="4 columns, expected 2"):
        compliance.read_sweep(CASES / "sink_sweep.txt", "sink_current")


def test_unknown_vector_fails():
    with pytest.raises(ComplianceError, match="not among"):
        compliance.read_sweep(CASES / "sink_sweep.txt", "iout3_current", VECTORS)
