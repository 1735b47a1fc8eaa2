"""Tests of the probe table and the array capacitance deck"""

import re
from pathlib import Path

import pytest

from cgmbias import bench, probes
from cgmbias.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
EXTRACTED = CASES / "corepair_extracted.spice"
UNLABELLED = CASES / "corepair_unlabelled.spice"
SCHEMATIC = CASES / "corepair_schematic.spice"
CHILDREN = CASES / "pair_children.spice"
PAIR_PATH = re.compile(r"xdut\.xpair\.([\w.#]*)", re.I)


def setup_for(netlist):
    return {"header": "header.spice", "netlist": netlist, "vdd": 1.8}


def bench_files():
    files = [*ROOT.glob("benches/**/*.spice"), *ROOT.glob("benches/**/*.py"),
             *ROOT.glob("cgmbias/*.py"), *ROOT.glob("spice/*.spice")]
    return sorted(files)


# probe table against the netlists

def test_table_names_nets_of_the_schematic_pair():
    netlist = ROOT / "build" / "xschem" / "cgm_corepair.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make netlists first"
    assert bench.missing_probes(netlist.read_text()) == []


def test_table_names_nets_of_the_extracted_pair():
    assert bench.missing_probes(EXTRACTED.read_text()) == []


def test_unlabelled_nets_are_reported():
    assert bench.missing_probes(UNLABELLED.read_text()) == ["top2_a", "detect_b"]


def test_ports_do_not_count_as_inner_nets():
    assert "out" not in bench.inner_nets(EXTRACTED.read_text(), "cgm_corepair")


def test_path_outside_the_table_fails():
    with pytest.raises(KeyError, match="probe table"):
        probes.path("xres_a.top1")
    assert probes.voltage("detect_a") == "v(xdut.xpair.detect_a)"


def test_benches_reach_the_pair_only_through_the_table():
    seen = set()
    for path in bench_files():
        for name in PAIR_PATH.findall(path.read_text()):
            where = path.relative_to(ROOT)
            assert "." not in name, f"{where} reaches into the pair by the path {name}"
            assert name in probes.NETS, f"{where} names {name}, which is not in cgmbias/probes.py"
            seen.add(name)
    assert {"top1_a", "detect_a", "gate_n_a"} <= seen


# array capacitance deck

def test_deck_takes_the_extracted_pair(tmp_path):
    deck = bench.array_deck(setup_for(EXTRACTED), 1, schematic=tmp_path / "absent.spice")
    assert (".subckt cgm_corepair_probe vdd vss ph1 ph2 range_high out "
            "top1_a top2_a top1_b top2_b src_a src_b") in deck
    assert "X5 top1_a vss sky130_fd_pr__cap_mim_m3_1" in deck
    assert "sc_res" not in deck
    assert f".include {EXTRACTED}" in deck


def test_deck_takes_the_schematic_pair_beside_its_children():
    deck = bench.array_deck(setup_for(CHILDREN), 1, schematic=SCHEMATIC)
    assert "xres_a vdd vss src_a ph1 ph2 range_high top1_a top2_a sc_res" in deck
    assert f".include {CHILDREN}" in deck
    assert "xpair vdd 0 0 0 range out top1_a top2_a top1_b top2_b src_a src_b" in deck


def test_high_range_reads_both_plates():
    deck = bench.array_deck(setup_for(EXTRACTED), 1)
    assert "vplate2 top2_a 0 dc 0 ac 1" in deck
    assert "i(vplate1) + 1*i(vplate2)" in deck
    assert "vsupply vdd 0 0" in deck


def test_low_range_reads_the_first_plate_alone():
    deck = bench.array_deck(setup_for(EXTRACTED), 0)
    assert "vplate2 top2_a 0 dc 0 ac 0" in deck
    assert "i(vplate1) + 0*i(vplate2)" in deck
    assert "vsupply vdd 0 0" in deck


def test_deck_without_the_schematic_pair_fails(tmp_path):
    with pytest.raises(BenchError, match="make netlists"):
        bench.array_deck(setup_for(CHILDREN), 1, schematic=tmp_path / "absent.spice")


def test_deck_on_unlabelled_extraction_fails():
    with pytest.raises(BenchError, match="has no net top2_a, detect_b; label it"):
        bench.array_deck(setup_for(UNLABELLED), 1)


# harness include of the pair

def test_harness_drops_the_pair_when_the_netlist_has_it():
    assert "build/xschem/cgm_corepair.spice" not in bench.harness(setup_for(EXTRACTED))


def test_harness_keeps_the_pair_beside_its_children():
    text = bench.harness(setup_for(CHILDREN))
    assert f".include {ROOT}/build/xschem/cgm_corepair.spice" in text
    assert "$ROOT" not in text


def test_harness_keeps_only_the_blocks_that_the_netlist_lacks():
    text = bench.harness(setup_for(EXTRACTED))
    assert "build/xschem/clk_nov.spice" not in text
    assert f".include {ROOT}/build/xschem/bias_dist.spice" in text
    assert f".include {ROOT}/spice/cgm_bias.spice" in text
