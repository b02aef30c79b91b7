"""Strict readers for the text files that ngspice's wrdata writes."""

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a trustworthy figure."""


def resolve(path):
    # signoff runs post commands from the project root, with the run folder in SIGNOFF_DIR
    path = Path(path)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and run_folder:
        path = Path(run_folder) / path
    return path


def read_table(path, columns, min_rows):
    """Rows of floats, exactly `columns` to a row, in one block."""
    path = resolve(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns where wrdata writes {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return np.array(rows)


def uniform_step(scale, what, path):
    """Step of a uniform grid; the printed digits allow a small scatter."""
    steps = np.diff(scale)
    if np.any(steps <= 0):
        raise MeasureError(f"{path}: {what} does not rise strictly")
    step = (scale[-1] - scale[0]) / (len(scale) - 1)
    if np.max(np.abs(steps - step)) > 1e-4 * step:
        raise MeasureError(f"{path}: {what} grid is not uniform")
    return float(step)


def read_ac(path):
    """Frequency (Hz) and complex response from `wrdata FILE v` of an ac sweep."""
    data = read_table(path, 3, 8)
    frequency = data[:, 0]
    uniform_step(frequency, "frequency", resolve(path))
    return frequency, data[:, 1] + 1j * data[:, 2]


def read_transient(path, vectors):
    """Time and one column per vector from `wrdata FILE v1 v2 ...` of a transient."""
    data = read_table(path, 2 * vectors, 16)
    time = data[:, 0]
    for k in range(1, vectors):
        if np.any(data[:, 2 * k] != time):
            raise MeasureError(f"{resolve(path)}: the vectors do not share one time scale")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{resolve(path)}: time does not rise strictly")
    return time, [data[:, 2 * k + 1] for k in range(vectors)]
