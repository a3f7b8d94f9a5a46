# ----------------------------------------------------------------------------
# waves.py   Read ngspice wrdata tables and sample them at edges
# ----------------------------------------------------------------------------
"""Waveform tables written by ngspice's wrdata with wr_vecnames and wr_singlescale."""

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A table that is missing, empty, garbled or lacks a signal."""


def read_table(path, needed=()):
    """{name: array} of a wrdata table; the first column is time."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unparsed number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    table = {name: rows[:, index] for index, name in enumerate(header)}
    table["time"] = rows[:, 0]
    for name in needed:
        if name.lower() not in table:
            raise WaveError(f"{path}: no column {name} (has {', '.join(header)})")
    return table


def crossings(time, signal, level, rising):
    """Times where signal crosses level in the given direction, linearly interpolated."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[found], signal[found + 1]
    share = (level - start) / (stop - start)
    return time[found] + share * (time[found + 1] - time[found])


def at(time, signal, when):
    """Signal at the given instants, linearly interpolated."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise WaveError("a sampling instant lies outside the run")
    return np.interp(when, time, signal)


def differential(table, positive, negative):
    return table[positive.lower()] - table[negative.lower()]


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise WaveError(f"{what} is not a finite number")
    return value
