"""Tests of the netlist probe used for the array capacitance"""

from pathlib import Path

import pytest

from cgmbias.bench import BenchError, probe_subcircuit, subcircuit

NETLIST = (Path(__file__).parent / "cases" / "probe_netlist.spice").read_text()


def test_subcircuit_joins_continuation_lines():
    body = subcircuit(NETLIST, "sc_res")
    assert body[0].split()[:2] == [".subckt", "sc_res"]
    assert "W=4 nf=1" in body[1]
    assert body[-1].split()[0] == ".ends"
    assert len(body) == 6


def test_probe_adds_inner_nets_as_ports():
    probe = probe_subcircuit(NETLIST, "sc_res", ["top1", "top2"], "sc_res_probe")
    first = probe.splitlines()[0].split()
    assert first == [".subckt", "sc_res_probe", "vdd", "vss", "node", "con", "dis",
                     "range_high", "top1", "top2"]
    assert probe.splitlines()[-1] == ".ends sc_res_probe"


def test_probe_of_missing_net_fails():
    with pytest.raises(BenchError, match="no net top3"):
        probe_subcircuit(NETLIST, "sc_res", ["top3"], "probe")


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError, match="no complete subcircuit"):
        subcircuit(NETLIST, "cgm_core")


def test_port_cannot_be_probed_twice():
    with pytest.raises(BenchError, match="already a port"):
        probe_subcircuit(NETLIST, "sc_res", ["node"], "probe")
