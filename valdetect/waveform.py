# ==============================================================================
# waveform.py   Reader for ngspice wrdata tables
# ==============================================================================

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, names=None):
    """Read a table written by ngspice 'wrdata' with wr_vecnames and
    wr_singlescale set: one header line of vector names, then one row of
    numbers per time point.  Returns a dict of numpy arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    header = lines[0]
    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: header but no data")

    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(row)} columns where the header has {len(header)}")
        try:
            parsed = [float(item) for item in row]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {' '.join(row)}") from None
        if not all(math.isfinite(item) for item in parsed):
            raise WaveformError(f"{path}:{number}: not a finite number: {' '.join(row)}")
        values.append(parsed)

    table = np.array(values)
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise WaveformError(f"{path}: no column {name} (has {', '.join(header)})")
    return columns


def series(time, value, least=2):
    """time and value as float arrays of at least `least` matching points,
    with time strictly increasing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < least or time.size != value.size:
        raise WaveformError(f"waveform needs at least {least} matching points")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not strictly increasing")
    return time, value
