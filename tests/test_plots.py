"""Tests of the datasheet plot scripts"""

import runpy
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

PLOTS = Path(__file__).resolve().parent.parent / "scripts" / "plots"
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(PLOTS))

from benches import enable, range_step, startup_post, steady    # noqa: E402
from cgmbias import measure, probes                               # noqa: E402

REPLICAS = [f"i(v.xreplica{k}.vdrain_{side})" for k in range(1, 5) for side in "pn"]


def run_script(name, monkeypatch, *arguments):
    """Run one plot script in this process and return its exit code."""
    monkeypatch.setattr(sys, "argv", [f"{name}.py", *map(str, arguments), "--run", "made-up run"])
    print(f"running {name}.py {' '.join(map(str, arguments))}")
    try:
        runpy.run_path(str(PLOTS / f"{name}.py"), run_name="__main__")
    except SystemExit as exit:
        return exit.code
    return 0


def write_run(folder, wave_file, names, time, columns):
    """A run folder with a deck naming the vectors, their wrdata file and the cells."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* made-up deck\n.control\nwrdata {wave_file} {' '.join(names)}\n.endc\n")
    shutil.copy(CASES / "plots_cells.spice", folder / "cells.spice")
    data = np.empty((len(time), 2 * len(names)))
    for index, name in enumerate(names):
        data[:, 2 * index] = time
        data[:, 2 * index + 1] = columns[name]
    np.savetxt(folder / wave_file, data, fmt="%.9e")
    return folder


def startup_run(root):
    time = np.arange(0, 25e-6 + 1e-12, 10e-9)
    current = 24e-6 * np.where(time > 6e-6, 1 - np.exp(-(time - 6e-6) / 2e-6), 0)
    columns = {name: current / 2 for name in REPLICAS}
    columns[startup_post.GATE_N] = 0.7 * current / 24e-6
    columns[startup_post.DETECT] = np.where(time < 5.5e-6, 1.6, 0.0)
    columns["v(vdd)"] = np.minimum(time / 5e-6, 1) * 1.62
    for name in probes.RESET_INPUTS:
        columns[name] = np.where(time < 5.5e-6, 0.0, 1.62)
    columns[probes.READY] = np.where(time < 20e-6, 0.0, 1.62)
    return write_run(root / "startup" / "ss_hot_range_high_0", "startup.txt",
                     startup_post.VECTORS, time, columns)


def range_step_run(root):
    time = np.arange(range_step.TO_LOW - 1.1e-6, range_step.END + 1e-12, 5e-9)
    gm = np.where(time < range_step.TO_LOW, 186e-6,
                  np.where(time < range_step.TO_HIGH,
                           98e-6 + 88e-6 * np.exp(-(time - range_step.TO_LOW) / 0.8e-6),
                           186e-6 - 88e-6 * np.exp(-(time - range_step.TO_HIGH) / 0.8e-6)))
    sign = np.where(np.floor(time / range_step.HALF + 1e-6) % 2 == 0, 1.0, -1.0)
    columns = {}
    for k in range(1, 5):
        columns[f"i(v.xreplica{k}.vdrain_p)"] = gm / 8 + gm * range_step.VID / 2 * sign
        columns[f"i(v.xreplica{k}.vdrain_n)"] = gm / 8 - gm * range_step.VID / 2 * sign
    columns["i(vsense_a)"] = columns["i(vsense_b)"] = gm / 6
    columns[probes.READY] = np.zeros_like(time)
    return write_run(root / "range_step" / "ff_hot", "range_step.txt",
                     range_step.VECTORS, time, columns)


def steady_run(root, names=tuple(REPLICAS)):
    start = steady.HALVES[0] * steady.HALF - 0.1e-6
    time = np.arange(start, (steady.HALVES[-1] + 1) * steady.HALF + 1e-12, 1e-9)
    tail = 100e-6 * (1 + 2e-4 * np.sin(2 * np.pi * 2 * steady.PERIOD ** -1 * time))
    columns = {name: tail / 2 for name in names}
    return write_run(root / "steady" / "ss_hot_range_high_1", "steady.txt",
                     list(names), time, columns)


def enable_run(root):
    """Outputs that rise with a 1 us time constant 0.5 us after en and fall 0.2 us after it drops."""
    time = np.arange(enable.SHUTDOWN[0] - 0.1e-6, enable.END + 1e-12, 5e-9)
    rise = np.where(time > enable.EN_RISE + 0.5e-6,
                    1 - np.exp(-(time - enable.EN_RISE - 0.5e-6) / 1e-6), 0)
    current = 20e-6 * np.where(time < enable.EN_FALL, rise,
                               np.exp(-(time - enable.EN_FALL) / 0.05e-6))
    columns = {name: current / 2 for name in REPLICAS}
    columns["i(vsupply)"] = np.full_like(time, -0.05e-6)
    columns[enable.GATE_N] = 0.7 * current / 20e-6
    columns[enable.DETECT] = np.zeros_like(time)
    vectors = REPLICAS + ["i(vsupply)", enable.GATE_N, enable.DETECT]
    folder = write_run(root / "enable" / "ss_hot_range_high_0", "enable.txt", vectors, time, columns)

    # the bench's figures, as the bench reads them from these outputs
    awake = time <= enable.EN_FALL
    wake, settled = measure.outputs_settle(time[awake], [current[awake]], enable.PERIOD,
                                           enable.SETTLED, enable.EN_RISE)
    sleep = enable.sleep_time(time, current, settled[0])
    assert wake == pytest.approx(0.5e-6 + 1e-6 * np.log(100), abs=0.05e-6)
    assert sleep == pytest.approx(0.05e-6 * np.log(100), abs=0.01e-6)
    (folder / "command.log").write_text(f"wake_us = {wake * 1e6:.4f}\nsleep_us = {sleep * 1e6:.4f}\n")
    return folder


def sink_runs(root, knee=0.2):
    """A sink bench folder at the three corners in both ranges, one made-up curve in each."""
    voltage = np.round(np.arange(0, 1.8 + 1e-9, 0.005), 4)
    for corner in ("tt", "ss_hot", "ff_cold"):
        for range_high, size in ((0, 14e-6), (1, 50e-6)):
            current = size * np.minimum(voltage / knee, 1) + voltage / 10e6
            folder = write_run(root / "sink" / f"{corner}_range_high_{range_high}", "sink_sweep.txt",
                               ["sink_current", "iout2_current"], voltage,
                               {"sink_current": current, "iout2_current": np.full_like(voltage, size)})
            expected = 0.99 * (size + 0.09e-6) / (size / knee + 1e-7)
            (folder / "command.log").write_text(f"compliance_v = {expected:.4g}\nreplica_v = 0.45\n")
    return root / "sink"


@pytest.mark.parametrize("name, message", [
    ("startup", "no run folder"), ("range_step", "no run folder"),
    ("ripple", "no run folder"), ("mismatch", "no values file"), ("sink", "no run folder"),
    ("enable", "no run folder"), ("ready", "no run folder"),
])
def test_missing_input_fails(name, message, tmp_path, monkeypatch, capsys):
    output = tmp_path / "plot.png"
    assert run_script(name, monkeypatch, tmp_path / "missing", output) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    folder = steady_run(tmp_path, REPLICAS[:-1])
    assert run_script("ripple", monkeypatch, folder, tmp_path / "ripple.png") == 1
    assert "holds no i(v.xreplica4.vdrain_n)" in capsys.readouterr().err


def test_missing_wave_file_fails(tmp_path, monkeypatch, capsys):
    folder = startup_run(tmp_path)
    (folder / "startup.txt").unlink()
    assert run_script("startup", monkeypatch, folder, tmp_path / "startup.png") == 1
    assert "no waveform file" in capsys.readouterr().err


def test_missing_cells_fail(tmp_path, monkeypatch, capsys):
    folder = range_step_run(tmp_path)
    (folder / "cells.spice").unlink()
    assert run_script("range_step", monkeypatch, folder, tmp_path / "range_step.png") == 1
    assert "to tell the netlist" in capsys.readouterr().err


def test_disagreeing_figure_fails(tmp_path, monkeypatch, capsys):
    folder = startup_run(tmp_path)
    (folder / "post.log").write_text("settle_us = 3.0\n")
    assert run_script("startup", monkeypatch, folder, tmp_path / "startup.png") == 1
    assert "settle_us reads" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, monkeypatch, capsys):
    shutil.copytree(CASES / "plots_mismatch", tmp_path / "mc")
    values = tmp_path / "mc" / "values.csv"
    values.write_text(values.read_text().replace("-3.1,", "minus,"))
    assert run_script("mismatch", monkeypatch, values, tmp_path / "mismatch.png") == 1
    assert "values.csv:4: value 'minus' is not a number" in capsys.readouterr().err


@pytest.mark.parametrize("name, make", [
    ("startup", startup_run), ("range_step", range_step_run), ("ripple", steady_run),
    ("enable", enable_run), ("ready", startup_run),
])
def test_made_up_run_plots(name, make, tmp_path, monkeypatch, capsys):
    output = tmp_path / f"{name}.png"
    assert run_script(name, monkeypatch, make(tmp_path), output) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "wrote" in capsys.readouterr().out


def test_made_up_mismatch_plots(tmp_path, monkeypatch, capsys):
    output = tmp_path / "mismatch.png"
    assert run_script("mismatch", monkeypatch, CASES / "plots_mismatch" / "values.csv", output) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = capsys.readouterr().out
    assert "range_high=1: 3 samples, 1.100 to 17.500%" in printed


def test_made_up_sink_runs_plot(tmp_path, monkeypatch, capsys):
    output = tmp_path / "sink.png"
    assert run_script("sink", monkeypatch, sink_runs(tmp_path), output) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = capsys.readouterr().out
    assert printed.count("as the bench printed") == 6


def test_sink_corner_missing_fails(tmp_path, monkeypatch, capsys):
    source = sink_runs(tmp_path)
    shutil.rmtree(source / "ff_cold_range_high_0")
    assert run_script("sink", monkeypatch, source, tmp_path / "sink.png") == 1
    assert "ff_cold_range_high_0" in capsys.readouterr().err


def test_sink_compliance_disagreeing_with_the_bench_fails(tmp_path, monkeypatch, capsys):
    source = sink_runs(tmp_path)
    (source / "tt_range_high_1" / "command.log").write_text("compliance_v = 0.25\nreplica_v = 0.45\n")
    assert run_script("sink", monkeypatch, source, tmp_path / "sink.png") == 1
    assert "compliance_v reads" in capsys.readouterr().err


def test_sink_curve_that_never_settles_fails(tmp_path, monkeypatch, capsys):
    source = sink_runs(tmp_path, knee=2.5)
    assert run_script("sink", monkeypatch, source, tmp_path / "sink.png") == 1
    assert "never settles" in capsys.readouterr().err


def test_wake_disagreeing_with_the_bench_fails(tmp_path, monkeypatch, capsys):
    folder = enable_run(tmp_path)
    (folder / "command.log").write_text("wake_us = 9.0\nsleep_us = 0.23\n")
    assert run_script("enable", monkeypatch, folder, tmp_path / "enable.png") == 1
    assert "wake_us reads" in capsys.readouterr().err
