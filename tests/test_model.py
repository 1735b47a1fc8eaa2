"""Icarus testbench of the real-number model"""

import shutil
import subprocess
from pathlib import Path

import pytest

from cgmbias import calibration

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SOURCES = [ROOT / "model" / "cgm_bias.sv", ROOT / "model" / "cgm_bias_tb.sv"]


def compile_testbench(path, options):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    print(f"compiling {path}")
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(path), *map(str, SOURCES)], check=True)
    return path


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "cgm_bias_tb.vvp"
    return compile_testbench(path, calibration.model_parameters("cgm_bias_tb"))


def simulate(program, calibration):
    print(f"running the model with {calibration}")
    result = subprocess.run(["vvp", "-n", str(program), f"+calibration={calibration}"],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_model_passes_its_checks(program):
    code, log = simulate(program, CASES / "calibration_linear.txt")
    assert code == 0, log
    assert "cgm_bias_tb: PASS" in log
    assert "FAIL" not in log


def test_missing_calibration_stops_the_run(program, tmp_path):
    code, log = simulate(program, tmp_path / "absent.txt")
    assert code != 0
    assert "no calibration file" in log
    assert "PASS" not in log


def test_garbled_calibration_stops_the_run(program):
    code, log = simulate(program, CASES / "calibration_garbled.txt")
    assert code != 0
    assert "garbled: expected a value of high_kappa" in log


def test_short_calibration_stops_the_run(program):
    code, log = simulate(program, CASES / "calibration_short.txt")
    assert code != 0
    assert "ends before high_cs_f" in log


def test_model_without_ready_counts_stops_the_run(tmp_path):
    program = compile_testbench(tmp_path / "uncounted.vvp", [])
    code, log = simulate(program, CASES / "calibration_linear.txt")
    assert code != 0
    assert "give SETTLE_COUNT and RANGE_COUNT" in log
    assert "PASS" not in log
