"""Tests of the output noise figures"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "noise"))

import noise                                             # noqa: E402
from noise import NoiseError                             # noqa: E402

CASES = Path(__file__).parent / "cases"
GRID = [1e3 * 10 ** (step / 50) for step in range(201)]


# band integration

def test_white_density_gives_root_bandwidth():
    density = [2e-12] * len(GRID)
    assert noise.band_rms(GRID, density, 1e3, 10e6) == pytest.approx(2e-12 * math.sqrt(10e6 - 1e3), rel=1e-9)


def test_flicker_density_gives_log_of_band():
    corner = 1e-20
    density = [math.sqrt(corner / frequency) for frequency in GRID]
    assert noise.band_rms(GRID, density, 1e3, 10e6) == pytest.approx(math.sqrt(corner * math.log(1e4)), rel=1e-9)


def test_band_between_grid_points():
    density = [1e-12] * len(GRID)
    assert noise.band_rms(GRID, density, 1.5e3, 2.5e5) == pytest.approx(1e-12 * math.sqrt(2.5e5 - 1.5e3), rel=1e-9)


def test_band_beyond_spectrum_fails():
    with pytest.raises(NoiseError, match="covers"):
        noise.band_rms(GRID, [1e-12] * len(GRID), 1e3, 20e6)


def test_falling_frequencies_fail():
    with pytest.raises(NoiseError, match="must rise"):
        noise.band_rms([1e3, 1e4, 5e3, 1e5], [1e-12] * 4, 1e3, 1e5)


def test_negative_density_fails():
    with pytest.raises(NoiseError, match="negative"):
        noise.band_rms([1e3, 1e4], [1e-12, -1e-12], 1e3, 1e4)


# spot densities

def test_spot_on_a_grid_point():
    density = [1e-12 * (1e3 / frequency) ** 0.5 for frequency in GRID]
    assert noise.density_at(GRID, density, 1e5) == pytest.approx(1e-13, rel=1e-9)


def test_spot_between_points_follows_the_power_law():
    frequency = [1e3, 1e4]
    density = [1e-11, 1e-12]
    assert noise.density_at(frequency, density, math.sqrt(1e7)) == pytest.approx(math.sqrt(1e-23), rel=1e-9)


def test_spot_outside_spectrum_fails():
    with pytest.raises(NoiseError, match="does not reach"):
        noise.density_at(GRID, [1e-12] * len(GRID), 100.0)


# spectrum file

def test_spectrum_file_is_read():
    frequency, density = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency[0] == 1e3
    assert density[0] == pytest.approx(1.1077057513e-10)
    assert len(frequency) == len(density) == 5


def test_garbled_spectrum_fails():
    with pytest.raises(NoiseError, match="not a number"):
        noise.read_spectrum(CASES / "noise_spectrum_garbled.txt")


def test_missing_spectrum_fails():
    with pytest.raises(NoiseError, match="no waveform file"):
        noise.read_spectrum(CASES / "noise_spectrum_missing.txt")


# contributions

PRINT_ALL = (CASES / "noise_print_all.txt").read_text()


def test_totals_of_both_naming_styles():
    total, sources = noise.read_totals(PRINT_ALL)
    assert total == 5e-9
    assert sources["m.xdut.xdist.xms1_1.msky130_fd_pr__nfet_01v8.id"] == 2.4e-9
    assert sources["r.xdut.xdist.xrg.rbody_thermal"] == 3e-9
    assert not any(name.startswith("inoise") for name in sources)


def test_device_totals_drop_the_parts():
    _, sources = noise.read_totals(PRINT_ALL)
    assert noise.device_totals(sources) == {
        "m.xdut.xdist.xms1_1.msky130_fd_pr__nfet_01v8": 4e-9,
        "r.xdut.xdist.xrg.rbody": 3e-9,
        "rswitched_src_a": 0.0,
    }


def test_group_shares_of_the_band_power():
    total, sources = noise.read_totals(PRINT_ALL)
    shares = noise.group_shares(noise.device_totals(sources), total)
    assert shares["nfet"] == pytest.approx(64)
    assert shares["res_high_po"] == pytest.approx(36)
    assert shares["switched_array"] == 0
    assert sum(shares.values()) == pytest.approx(100)


def test_device_groups():
    assert noise.group_of("m.xdut.xpair.xcore_a.xmpa.msky130_fd_pr__pfet_01v8_lvt") == "pfet"
    assert noise.group_of("r.xdut.xdist.xrcas.rhead") == "res_high_po"
    assert noise.group_of("m.xreplica1.xmp.msky130_fd_pr__nfet_01v8") == "harness"
    assert noise.group_of("rsupply") == "harness"


def test_missing_total_fails():
    text = "\n".join(line for line in PRINT_ALL.splitlines() if not line.startswith("onoise_total ="))
    with pytest.raises(NoiseError, match="no onoise_total"):
        noise.read_totals(text)


def test_garbled_total_fails():
    with pytest.raises(NoiseError, match="unreadable"):
        noise.read_totals(PRINT_ALL.replace("onoise_total_r.xdut.xdist.xrg.rbody = 3.0000000000e-09",
                                            "onoise_total_r.xdut.xdist.xrg.rbody = 3.0e-0x9"))


def test_nan_total_fails():
    with pytest.raises(NoiseError, match="not finite"):
        noise.read_totals(PRINT_ALL.replace("onoise_total = 5.0000000000e-09", "onoise_total = nan"))


def test_log_without_sources_fails():
    with pytest.raises(NoiseError, match="no noise source"):
        noise.read_totals("onoise_total = 5.0e-09\n")


# spot listing from the raw file

RAW = (CASES / "noise_sources_raw.txt").read_text()


def test_raw_file_is_read():
    vectors = noise.read_raw(RAW)
    assert vectors["frequency"] == [1e3, 1e5]
    assert vectors["onoise_spectrum"] == [5e-11, 5e-12]
    assert len(vectors) == 9


def test_spot_sources_rank_devices_with_their_main_part():
    vectors = noise.read_raw(RAW)
    assert noise.spot_sources(vectors, 0, 3) == [
        ("m.xdut.xpair.xcore_a.xm1.msky130_fd_pr__nfet_01v8", pytest.approx(64), "1overf"),
        ("r.xdut.xdist.xrg.rbody", pytest.approx(36), "thermal"),
    ]
    assert noise.spot_sources(vectors, 1, 1) == [("r.xdut.xdist.xrg.rbody", pytest.approx(64), "thermal")]


def test_raw_file_cut_short_fails():
    with pytest.raises(NoiseError, match="holds 19 numbers"):
        noise.read_raw(RAW.rsplit("\n", 2)[0])


def test_raw_file_with_a_garbled_value_fails():
    with pytest.raises(NoiseError, match="unreadable value"):
        noise.read_raw(RAW.replace("3.000000000000000e-12", "3.0e-1x2"))


def test_raw_file_without_values_fails():
    with pytest.raises(NoiseError, match="no Variables or Values"):
        noise.read_raw(RAW.split("Values:")[0])


def test_complex_raw_file_fails():
    with pytest.raises(NoiseError, match="not real"):
        noise.read_raw(RAW.replace("Flags: real", "Flags: complex"))


# operating point handed over as nodesets

def test_initial_conditions_become_nodesets():
    assert noise.nodesets(".ic v(vdd)=1.8\n.ic v(xdut.xpair.src_a)=0.125") == \
        ".nodeset v(vdd)=1.8\n.nodeset v(xdut.xpair.src_a)=0.125"


def test_unexpected_initial_line_fails():
    with pytest.raises(noise.bench.BenchError, match="unexpected"):
        noise.nodesets(".ic v(vdd)=1.8\n* stray")
