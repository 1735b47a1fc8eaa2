"""Tests of the clock-hold figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "modes"))

import clk_hold                                          # noqa: E402
from cgmbias.measure import MeasureError                 # noqa: E402
from cgmbias.waveform import WaveformError, read_wrdata  # noqa: E402

TIME = np.arange(clk_hold.SETTLED[0] - 0.1e-6, clk_hold.STOP + 1e-9, 5e-9)


def waves_of(tail):
    """Four equal outputs, the tail split evenly between both drains."""
    waves = {"time": TIME}
    for name in clk_hold.VECTORS:
        waves[name] = tail / 2
    return waves


def held_tail(peak, trough, recovery_tau):
    """Steady 50 uA, a bump to peak and a dip to trough while held, then recovery."""
    tail = np.full_like(TIME, 50e-6)
    held = (TIME >= clk_hold.HOLD_START) & (TIME < clk_hold.HOLD_STOP)
    middle = 0.5 * (clk_hold.HOLD_START + clk_hold.HOLD_STOP)
    tail[held & (TIME < middle)] = 50e-6 * peak
    tail[held & (TIME >= middle)] = 50e-6 * trough
    after = TIME >= clk_hold.HOLD_STOP
    elapsed = TIME[after] - clk_hold.HOLD_STOP
    tail[after] = 50e-6 * (1 - (1 - trough) * np.exp(-elapsed / recovery_tau))
    return tail


def test_known_excursions_and_recovery():
    figures = clk_hold.figures(waves_of(held_tail(1.05, 0.4, 1e-6)))
    assert figures["settled_ua"] == pytest.approx(50, rel=1e-3)
    assert figures["hold_max_pct"] == pytest.approx(105, abs=0.1)
    assert figures["hold_min_pct"] == pytest.approx(40, abs=0.1)

    # ln(0.6 / 0.01) time constants, within the quarter-period grid and the period average
    assert figures["recover_us"] == pytest.approx(np.log(60), abs=0.05)


def test_worst_output_is_taken():
    waves = waves_of(held_tail(1.0, 0.9, 1e-6))
    slow = held_tail(1.2, 0.5, 2e-6)
    waves["i(v.xreplica3.vdrain_p)"] = slow / 2
    waves["i(v.xreplica3.vdrain_n)"] = slow / 2
    figures = clk_hold.figures(waves)
    assert figures["hold_max_pct"] == pytest.approx(120, abs=0.1)
    assert figures["hold_min_pct"] == pytest.approx(50, abs=0.1)
    assert figures["recover_us"] == pytest.approx(2 * np.log(50), abs=0.1)


def test_dead_output_fails():
    with pytest.raises(MeasureError, match="no current"):
        clk_hold.figures(waves_of(np.zeros_like(TIME)))


def test_short_record_fails():
    waves = waves_of(held_tail(1.0, 0.5, 1e-6))
    keep = TIME < 40e-6
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(MeasureError, match="outside the record"):
        clk_hold.figures(short)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        read_wrdata(tmp_path / "clk_hold.txt", clk_hold.VECTORS)


def test_held_high_clock_has_one_long_pulse():
    pulses = clk_hold.clock_pulses("high")
    long = [(rise, fall) for rise, fall in pulses if fall - rise > clk_hold.PERIOD]
    assert len(long) == 1
    assert long[0][0] == pytest.approx(clk_hold.HOLD_START + clk_hold.DELAY)
    assert long[0][1] == pytest.approx(clk_hold.HOLD_STOP - clk_hold.PERIOD / 2 + clk_hold.DELAY)


def test_held_low_clock_has_a_gap():
    rises = np.array([rise for rise, _ in clk_hold.clock_pulses("low")])
    gaps = np.diff(rises)
    assert np.sum(gaps > 1.5 * clk_hold.PERIOD) == 1
    assert gaps.max() == pytest.approx(clk_hold.HOLD_STOP - clk_hold.HOLD_START + clk_hold.PERIOD)
