"""Tests of the drawn pair's simulation netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import drawn_netlist  # noqa: E402

CASE = Path(__file__).parent / "cases" / "drawn_extraction.spice"


def test_units_get_the_drawn_stress():
    text, _ = drawn_netlist.drawn_netlist(CASE.read_text())
    units = [line for line in text.splitlines() if "w=14 l=4" in line]
    assert all("sa=0.29 sb=0.29" in line for line in units)
    counts = [int(line.split("m=")[-1]) if " m=" in line else 1 for line in units]
    assert sum(counts) == 14


def test_parallel_fingers_are_joined_with_mean_areas():
    lines = [
        "X1 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=0.15",
        "X2 vdd bias out vdd sky130_fd_pr__pfet_01v8 ad=5 pd=6 as=7 ps=8 w=1 l=0.15",
        "X3 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.15",
        "C1 out vss 1e-15",
    ]
    joined = drawn_netlist.join_fingers(lines)
    assert joined == [
        "X1 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=4 pd=5 as=4 ps=5 w=1 l=0.15 mult=2 m=2",
        "X3 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.15",
        "C1 out vss 1e-15",
    ]


def test_fingers_on_other_gates_stay_apart():
    lines = [
        "X1 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=0.15",
        "X2 out other vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=0.15",
    ]
    assert drawn_netlist.join_fingers(lines) == lines


def test_a_device_with_a_multiplier_fails():
    lines = ["X1 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=0.15 m=2"]
    with pytest.raises(ValueError, match="already has m or mult"):
        drawn_netlist.join_fingers(lines)


def test_varactor_fingers_are_joined_by_net():
    text, _ = drawn_netlist.drawn_netlist(CASE.read_text())
    varactors = sorted(line.split()[1] + " " + line.split()[5]
                       for line in text.splitlines() if "cap_var" in line)
    assert varactors == ["gate_n_a w=240", "gate_n_b w=240", "src_a w=240", "src_b w=240"]


def test_dummies_are_left_out_and_the_rest_kept():
    text, dummies = drawn_netlist.drawn_netlist(CASE.read_text())
    assert dummies == 2
    assert "w=14 l=0.5" not in text
    assert text.count("w=0.65 l=0.15") == 2
    assert "C0 src_a vss 1.2e-15" in text


def test_a_missing_unit_fails():
    text = CASE.read_text().replace("w=14 l=4", "w=14 l=4.5", 1)
    with pytest.raises(ValueError, match="13 matched units"):
        drawn_netlist.drawn_netlist(text)


def test_a_unit_with_stress_already_fails():
    text = CASE.read_text().replace("w=14 l=4", "w=14 l=4 sa=1", 1)
    with pytest.raises(ValueError, match="already has sa"):
        drawn_netlist.drawn_netlist(text)


def test_a_missing_extraction_stops_the_script(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "drawn_netlist.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()
