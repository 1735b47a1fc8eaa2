"""Waveforms written by ngspice's wrdata"""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file of the named vectors, which share one time axis.

    wrdata writes a time column before each vector, so a file of n vectors
    has 2n columns. Every row must be complete and every number finite.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, "
                                f"expected {2 * len(names)} for {', '.join(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves
