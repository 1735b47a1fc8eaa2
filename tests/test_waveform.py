"""Tests of the wrdata reader"""

from pathlib import Path

import numpy as np
import pytest

from cgmbias.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_two_vectors():
    waves = read_wrdata(CASES / "wrdata_two_vectors.txt", ["v(a)", "i(vb)"])
    assert np.allclose(waves["time"], [0.0, 1e-9, 2e-9])
    assert np.allclose(waves["v(a)"], [0.0, 0.5, 1.0])
    assert np.allclose(waves["i(vb)"], [-1e-6, -2e-6, -3e-6])


def test_missing_file_fails():
    with pytest.raises(WaveformError, match="no waveform file"):
        read_wrdata(CASES / "no_such_file.txt", ["v(a)"])


def test_short_row_fails():
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(CASES / "wrdata_short_row.txt", ["v(a)", "i(vb)"])


def test_garbled_number_fails():
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(CASES / "wrdata_garbled.txt", ["v(a)"])


def test_wrong_vector_count_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", ["v(a)"])
