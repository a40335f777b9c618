import math
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def run(deck: Path, log: Path) -> str:
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log.name}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered \
                or "could not find a valid modelname" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{deck.name}: {line.strip()}")
    return text


def figures(text: str, names) -> dict:
    """Values of the named "name = number" lines; every name must appear once with a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, field = match.groups()
            if name in found:
                raise SimulationError(f"{name} printed twice")
            try:
                value = float(field)
            except ValueError:
                raise SimulationError(f"{name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{name} is not finite: {field!r}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing from the simulator output: " + ", ".join(missing))
    return found


def _load(path: Path) -> np.ndarray:
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is garbled: {error}") from None


def complex_table(path: Path, columns: int, rows: int = None) -> tuple:
    """Frequencies and complex columns of a wrdata file (frequency, real, imaginary for each vector)."""
    data = _load(path)
    if data.shape[1] != 3 * columns or data.shape[0] < 2 or (rows is not None and data.shape[0] != rows):
        raise SimulationError(f"{path.name} holds {data.shape} numbers, expected {columns} complex columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    frequency = data[:, 0]
    for k in range(1, columns):
        if not np.allclose(data[:, 3 * k], frequency, rtol=1e-9):
            raise SimulationError(f"{path.name} mixes frequency scales")
    values = data[:, 1::3] + 1j * data[:, 2::3]
    return frequency, values


def real_table(path: Path) -> tuple:
    """Frequencies and one real column of a wrdata file."""
    data = _load(path)
    if data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds {data.shape} numbers, expected a frequency and one real column")
    return data[:, 0], data[:, 1]
