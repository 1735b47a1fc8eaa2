"""Tests of the model bench's wake deck"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model                                    # noqa: E402
from cgmbias.bench import BenchError            # noqa: E402

PAIR_PORTS = ["vdd", "vss", "ph1", "ph2", "range_high", "out", "en", "en_n", "started_a", "started_b"]
TOP = """.subckt cgm_bias vdd vss clk range_high iout1 iout2 iout3 iout4 en ready
xpair vdd vss ph1 ph2 range_high core_sum en_buf en_n started_a started_b cgm_corepair
xdist vdd vss core_sum iout1 iout2 iout3 iout4 en_buf en_n bias_dist
xclock vdd vss clk ph1 ph2 en en_buf en_n ready_clk clock_good clk_nov
.ends cgm_bias
"""


@pytest.fixture
def setup(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cgm_corepair vdd vss ph1 ph2 range_high out en en_n started_a started_b\n"
                       "r1 out vss 1k\n.ends cgm_corepair\n")
    return {"header": tmp_path / "header.spice", "netlist": netlist, "vdd": 1.8,
            "folder": tmp_path}


def test_phases_of_the_pair_go_to_vss():
    print("tying the pair's phases to vss")
    top = model.open_array_top(TOP, PAIR_PORTS)
    assert "xpair vdd vss vss vss range_high core_sum en_buf en_n started_a started_b cgm_corepair" in top
    assert "xclock vdd vss clk ph1 ph2 en en_buf en_n ready_clk clock_good clk_nov" in top


def test_top_without_one_pair_fails():
    with pytest.raises(BenchError, match="0 instances"):
        model.open_array_top(TOP.replace("cgm_corepair", "other_pair"), PAIR_PORTS)
    with pytest.raises(BenchError, match="does not match"):
        model.open_array_top(TOP, PAIR_PORTS[:-1])


def test_wake_deck_runs_each_range_from_shutdown(setup):
    print("writing the wake decks")
    for range_high, label, resistance in ((0, "low", "10000"), (1, "high", "5000")):
        deck = model.wake_deck(setup, [5e-12, 10e-12], setup["folder"], range_high)
        assert "xpair vdd vss vss vss range_high" in deck
        assert re.search(r"^vhold_ph1 ph1 vss 0$", deck, re.M)
        assert re.search(r"^XMN_en_buf en_buf en_n vss vss", deck, re.M)
        assert not re.search(r"^XMN_latch", deck, re.M)
        assert re.search(r"^vclock_in clock_in 0 0$", deck, re.M)
        assert not re.search(r"^vclock_in .*pulse", deck, re.M)
        assert re.search(r"^\.nodeset v\(xdut\.xpair\.src_a\)=0", deck, re.M)
        assert not re.search(r"^ven_tie ", deck, re.M)
        assert f"pwl(0 0 {model.EN_RISE} 0" in deck
        assert len(re.findall(r"^tran .*$", deck, re.M)) == 1
        assert not re.search(r"^alter ", deck, re.M)
        assert re.search(rf"^vrange range_drive 0 dc {range_high * 1.8}$", deck, re.M)
        assert re.search(rf"^rload_src_a \S+ 0 {resistance}$", deck, re.M)
        assert f"wrdata wake_{label}.txt" in deck
        saved = re.search(r"^save (.*)$", deck, re.M).group(1).split()
        assert "v(xdut.started_a)" in saved and "v(xdut.started_b)" in saved
        assert "v(xdut.clock_good)" not in saved
        assert not re.search(r"\bd_cosim\b.*simulation=", deck)
        assert re.search(r"^vhold_ready ready vss 0$", deck, re.M)
