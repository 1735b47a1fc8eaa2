"""Tests of the crossing copies of the block testbenches"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "crossings"))

import blocks                                            # noqa: E402


def deck(name):
    return (ROOT / "benches" / "blocks" / f"{name}_tb.spice").read_text()


def test_passives_follow_the_crossing():
    text = blocks.crossing_deck(deck("bias_dist"), "bias_dist", "ff_rchigh")
    assert "/continuous/parameters_fet_ff.spice" in text
    assert "/continuous/parameters_res_high.spice" in text
    assert "/continuous/parameters_cap_high.spice" in text
    assert "/rescap/res_high__cap_high.spice" in text
    assert "parameters_res_nom" not in text and "parameters_cap_nom" not in text
    assert ".param supply=1.98 ilow=8u ihigh=80u" in text
    assert "\n.temp 125\n" in text
    assert ".lib " not in text


def test_supply_and_temperature_are_crossed():
    text = blocks.crossing_deck(deck("sc_res"), "sc_res", "ff_hot_1v62")
    assert ".param vsup=1.62\n" in text
    assert "\n.temp 125\n" in text
    assert "/continuous/parameters_cap_low.spice" in text
    cold = blocks.crossing_deck(deck("clk_nov"), "clk_nov", "ss_cold_1v98")
    assert ".param vsup=1.98\n" in cold
    assert "\n.temp -40\n" in cold
    assert "corners/ss.spice" in cold


def test_typical_passives_use_the_typical_rescap_file():
    text = blocks.crossing_deck(deck("sc_res"), "sc_res", "tt_cold")
    assert "/rescap/res_typical__cap_typical.spice" in text
    assert "/continuous/parameters_cap_nom.spice" in text


def test_deck_without_temperature_fails():
    garbled = deck("clk_nov").replace(".temp 27\n", "")
    with pytest.raises(blocks.CrossingError, match="temperature"):
        blocks.crossing_deck(garbled, "clk_nov", "tt_hot")


def test_deck_with_two_libraries_fails():
    source = deck("sc_res")
    line = next(line for line in source.splitlines() if line.startswith(".lib "))
    with pytest.raises(blocks.CrossingError, match="kit library"):
        blocks.crossing_deck(source.replace(line, line + "\n" + line), "sc_res", "tt_hot")


def test_clock_loss_deck_is_crossed_without_passives():
    text = blocks.crossing_deck(deck("clk_loss"), "clk_loss", "ff_hot_1v62")
    assert ".param vsup=1.62\n" in text
    assert "\n.temp 125\n" in text
    assert "corners/ff.spice" in text
    assert ("clk_loss", "ss_rclow") in blocks.SKIPPED
    assert ("clk_loss", "ff_rchigh") in blocks.SKIPPED
    assert ("clk_loss", "tt_hot") not in blocks.SKIPPED
