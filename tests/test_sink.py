"""Tests of the sink bench's deck"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "sink"))

import sink                                              # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_harness_loses_only_the_first_replica():
    text = sink.sink_harness({"netlist": CASES / "plots_cells.spice"})
    assert "xreplica1 " not in text
    assert "xreplica2 iout2 " in text
    assert ".nodeset" not in text


def test_nodesets_leave_out_the_driven_output():
    voltages = {"iout1": 0.42, "xreplica1.gp": 1.3, "iout2": 0.42, "xdut.xpair.src_a": 0.125}
    assert sink.nodesets(voltages).splitlines() == [
        ".nodeset v(iout2)=0.42", ".nodeset v(xdut.xpair.src_a)=0.125"]


def test_short_sweep_fails():
    with pytest.raises(sink.bench.BenchError, match="holds 3 points"):
        sink.check_sweep([0.0, 0.9, 1.8])
