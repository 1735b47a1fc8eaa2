"""Tests of the rs_poly substitution and the still harness"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "alternative"))

import alternative                                       # noqa: E402
from cgmbias.bench import ROOT, BenchError               # noqa: E402

CASES = Path(__file__).parent / "cases"
PAIR = (CASES / "alternative_pair.spice").read_text()
SC_RES = (CASES / "alternative_sc_res.spice").read_text()
SC_RES_PORTS = ["vdd", "vss", "node", "con", "dis", "range_high", "top1", "top2"]
RS_POLY_PORTS = ["vss", "node", "range_high"]


def instance(text, name):
    return next(line for line in text.splitlines() if line.split() and line.split()[0] == name)


# substitution of the pair's resistors
def test_both_resistors_become_rs_poly():
    changed = alternative.replace_resistors(PAIR, SC_RES_PORTS, RS_POLY_PORTS)
    assert instance(changed, "xres_a") == "xres_a vss src_a range_high rs_poly"
    assert instance(changed, "xres_b") == "xres_b vss src_b range_high rs_poly"
    assert "sc_res" not in changed


def test_other_lines_are_kept():
    changed = alternative.replace_resistors(PAIR, SC_RES_PORTS, RS_POLY_PORTS)
    kept = [line for line in PAIR.splitlines() if not line.startswith("xres_")]
    assert [line for line in changed.splitlines() if not line.startswith("xres_")] == kept


def test_ports_of_the_project_files_match():
    rs_poly = (ROOT / "spice" / "rs_poly.spice").read_text()
    assert alternative.ports(rs_poly, "rs_poly") == RS_POLY_PORTS
    assert alternative.ports(SC_RES, "sc_res") == SC_RES_PORTS


def test_pair_without_resistors_fails():
    bare = "\n".join(line for line in PAIR.splitlines() if not line.startswith("xres_"))
    with pytest.raises(BenchError, match="0 instances named xres_a"):
        alternative.replace_resistors(bare, SC_RES_PORTS, RS_POLY_PORTS)


def test_pair_with_one_resistor_fails():
    half = "\n".join(line for line in PAIR.splitlines() if not line.startswith("xres_b"))
    with pytest.raises(BenchError, match="0 instances named xres_b"):
        alternative.replace_resistors(half, SC_RES_PORTS, RS_POLY_PORTS)


def test_resistor_on_another_net_fails():
    moved = PAIR.replace("xres_a vdd vss src_a", "xres_a vdd vss src_b")
    with pytest.raises(BenchError, match="src_b on its node port, not src_a"):
        alternative.replace_resistors(moved, SC_RES_PORTS, RS_POLY_PORTS)


def test_resistor_of_another_cell_fails():
    other = PAIR.replace("top2_a sc_res", "top2_a sc_res_old")
    with pytest.raises(BenchError, match="not an sc_res"):
        alternative.replace_resistors(other, SC_RES_PORTS, RS_POLY_PORTS)


def test_wrong_net_count_fails():
    with pytest.raises(BenchError, match="7 nets for the 8 ports"):
        alternative.replace_resistors(PAIR.replace(" top2_a sc_res", " sc_res"),
                                      SC_RES_PORTS, RS_POLY_PORTS)


def test_continued_instance_fails():
    continued = PAIR.replace(" top2_a sc_res\n", " top2_a sc_res\n+ mult=1\n")
    with pytest.raises(BenchError, match="continuation"):
        alternative.replace_resistors(continued, SC_RES_PORTS, RS_POLY_PORTS)


def test_rs_poly_port_missing_from_sc_res_fails():
    with pytest.raises(BenchError, match="no port bulk"):
        alternative.replace_resistors(PAIR, SC_RES_PORTS, ["bulk", "node"])


# MIM load
def test_load_is_one_half_of_cs():
    lines = alternative.load_capacitor(SC_RES).splitlines()
    assert len(lines) == 4
    assert lines[0] == "xload1 load 0 sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1"
    assert all(" load 0 " in line for line in lines)


def test_load_without_mim_fails():
    bare = "\n".join(line for line in SC_RES.splitlines() if not line.startswith("XCS1_"))
    with pytest.raises(BenchError, match="no sky130_fd_pr__cap_mim_m3_1 on top1"):
        alternative.load_capacitor(bare)


# harness with the clock still
HARNESS = (ROOT / "benches" / "harness.spice").read_text()


def test_still_harness_holds_clock_and_drives_gates():
    text = alternative.still_harness(HARNESS)
    assert "vclock_in clock_in 0 dc 0" in text
    assert "vgate_p gate_p_drive 0 dc {vcm} ac 0.5" in text
    assert "vgate_n gate_n_drive 0 dc {vcm} ac -0.5" in text
    assert "pulse(" not in text


def test_harness_without_clock_fails():
    without = "\n".join(line for line in HARNESS.splitlines() if not line.startswith("vclock_in"))
    with pytest.raises(BenchError, match="vclock_in"):
        alternative.still_harness(without)


def test_harness_without_replica_drive_fails():
    without = "\n".join(line for line in HARNESS.splitlines() if not line.startswith("vgate_n"))
    with pytest.raises(BenchError, match="1 replica gate sources"):
        alternative.still_harness(without)
