from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_columns(path, names=None):
    """Read a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to array, the scale (time or frequency) first.
    Raises WaveformError on a missing, empty, short or garbled file, or when a
    named column is absent.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}: no column names on the first line")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated column names {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is nan or infinite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: the scale {header[0]} runs backwards")

    columns = {name: data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name not in columns:
            raise WaveformError(f"{path}: no column {name}, only {header}")
    return columns
