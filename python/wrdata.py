"""Reader for ngspice wrdata files and per-clock sampling."""

from pathlib import Path

import numpy as np

LEVELS = 15


class RecordError(Exception):
    pass


def _name(column):
    name = column.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read(path, needed):
    """Return {name: array} for the time column and every name in needed.

    The file is written with wr_singlescale and wr_vecnames, so it holds one
    header line of names and then rows of numbers, time first.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} lines, too short for a record")

    names = [_name(column) for column in lines[0].split()]
    missing = [name for name in needed if name not in names]
    if missing:
        raise RecordError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: non-finite values")

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time goes backwards")
    columns = {"time": time}
    for name in needed:
        columns[name] = table[:, names.index(name)]
    return columns


def sample(columns, clock_hz, first_edge_s, phase, start, count):
    """Return the row index for clocks start to start + count - 1.

    Clock n is read at first_edge_s + (n + phase) / clock_hz, from the last row
    at or before that time.
    """
    time = columns["time"]
    clocks = np.arange(start, start + count)
    when = first_edge_s + (clocks + phase) / clock_hz
    if when[0] < time[0]:
        raise RecordError(f"clock {start} at {when[0]:.6g} s is before the record starts ({time[0]:.6g} s)")
    if when[-1] > time[-1]:
        raise RecordError(f"record ends at {time[-1]:.6g} s, before clock {clocks[-1]} at {when[-1]:.6g} s")
    return np.searchsorted(time, when, side="right") - 1


def levels(columns, rows, vdd):
    """Output level (2k - 15)/15 for each row, k the count of t bits above vdd/2."""
    ones = sum((columns[f"t{bit}"][rows] > vdd / 2).astype(int) for bit in range(LEVELS))
    return (2 * ones - LEVELS) / LEVELS


def bit_names():
    return [f"t{bit}" for bit in range(LEVELS)]
