"""Tests of the netlist probe and the operating-point start"""

from pathlib import Path

import pytest

from cgmbias.bench import (BenchError, cosim_faults, cosim_reversals, held_phases, inline_includes,
                           probe_subcircuit, read_operating_point, subcircuit, without_varactors)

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


# operating point start
RAW = (Path(__file__).parent / "cases" / "operating_point_raw.txt").read_text()


def test_operating_point_gives_node_voltages_only():
    assert read_operating_point(RAW) == {
        "xdut.xpair.src_a": 0.125, "vdd": 1.8, "xdut.xdist.gate": 0.601}


def test_operating_point_without_values_fails():
    with pytest.raises(BenchError, match="no Variables or Values"):
        read_operating_point(RAW.split("Values:")[0])


def test_operating_point_with_a_garbled_value_fails():
    with pytest.raises(BenchError, match="unreadable value"):
        read_operating_point(RAW.replace("1.800000000000000e+00", "1.8V"))


def test_operating_point_with_missing_values_fails():
    with pytest.raises(BenchError, match="4 values for 5 names"):
        read_operating_point(RAW.rsplit("\n\t", 1)[0] + "\n")


def test_varactors_are_opened_in_both_flavours():
    text = ("X1 gate_n vss vss sky130_fd_pr__cap_var_hvt w=800 l=10\n"
            "X2 gate vss vss sky130_fd_pr__cap_var_lvt w=40 l=10\n"
            "X3 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    opened = without_varactors(text)
    assert opened.count("open_varactor") == 2
    assert "cap_var" not in opened
    assert "sky130_fd_pr__nfet_01v8" in opened


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        inline_includes(f".include {tmp_path / 'none.spice'}\n")


def test_includes_are_written_in_place(tmp_path):
    block = tmp_path / "block.spice"
    block.write_text(".subckt block a\n.ends block")
    assert inline_includes(f"* top\n.include {block}\nx1 a block\n") == \
        "* top\n.subckt block a\n.ends block\nx1 a block\n"


def test_harness_clock_at_another_frequency():
    from cgmbias.bench import harness
    setup = {"netlist": Path(__file__).parent / "cases" / "probe_netlist.spice"}
    print("moving the harness clock to 16 MHz")
    nominal = harness(setup)
    slower = harness(setup, frequency=16e6)
    assert "pulse(0 {vdd} 0.2n 0.5n 0.5n 24.5n 50n)" in nominal
    assert "pulse(0 {vdd} 0.2n 0.5n 0.5n 3.075e-08 6.25e-08)" in slower
    assert nominal.replace("24.5n 50n", "3.075e-08 6.25e-08") == slower


# calibration with the phases held
CLOCK = """* top
.subckt clk_nov vdd vss clk
+ ph1 ph2
xring ring0 ring1 vdd vss ring
.ends clk_nov
xclock vdd 0 clk ph1 ph2 clk_nov
"""


def test_clock_generator_is_replaced_by_held_phases():
    held, count = held_phases(CLOCK)
    print(held)
    assert count == 1
    assert held.splitlines() == ["* top", ".subckt clk_nov vdd vss clk", "+ ph1 ph2",
                                 "vhold_ph1 ph1 vss 0", "vhold_ph2 ph2 vss 0",
                                 ".ends clk_nov", "xclock vdd 0 clk ph1 ph2 clk_nov"]


def test_text_without_the_clock_generator_is_kept():
    assert held_phases(NETLIST) == (NETLIST.rstrip("\n") + "\n", 0)


def test_clock_generator_without_phase_ports_fails():
    with pytest.raises(BenchError, match="no ports vss, ph1, ph2"):
        held_phases(CLOCK.replace("+ ph1 ph2", "+ phase1 phase2"))


def test_clock_generator_without_end_fails():
    with pytest.raises(BenchError, match="no .ends"):
        held_phases(CLOCK.replace(".ends clk_nov", ""))


def test_clock_generator_keeps_its_en_buffer():
    clock = CLOCK.replace("+ ph1 ph2", "+ ph1 ph2 en en_buf en_n").replace(
        ".ends clk_nov",
        "XMP_en en_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1\n+ mult=1\n"
        "XMN_en en_n en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65\n"
        "XMP_en_buf en_buf en_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1\n"
        "XMN_en_buf en_buf en_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65\n"
        "XMP_ring ring en_n vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=0.42\n.ends clk_nov")
    held, count = held_phases(clock)
    print(held)
    assert count == 1
    assert "XMP_en en_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1\n+ mult=1" in held
    assert "XMN_en_buf en_buf en_n vss vss" in held
    assert "XMP_ring" not in held


def test_clock_generator_without_its_en_buffer_fails():
    clock = CLOCK.replace("+ ph1 ph2", "+ ph1 ph2 en en_buf en_n")
    with pytest.raises(BenchError, match="0 of the 4 devices of its en buffer"):
        held_phases(clock)


def test_cosim_log_lines():
    print("reading d_cosim's own lines in an ngspice log")
    log = ("Error: time reversal (2.587039e-06->2.586877274e-06) in Icarus Shim VPI!\n"
           "Instance: a.xdut.xready.aready_logic   Message: Warning: mismatched XSPICE/co-simulator "
           "input counts: 6/0.\n")
    assert cosim_reversals(log) == pytest.approx([0.161726e-9], rel=1e-4)
    assert len(cosim_faults(log)) == 1
    assert cosim_reversals("No. of Data Rows : 17167\n") == []
