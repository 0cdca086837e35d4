# ----------------------------------------------------------------------
# table.py: NLDM table lookup
# ----------------------------------------------------------------------
import math
from numbers import Real

import numpy as np


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------
def _number(name, entry):
    if isinstance(entry, bool) or not isinstance(entry, Real):
        raise TableError(f"{name}: non-numeric entry {entry!r}")
    value = float(entry)
    if not math.isfinite(value):
        raise TableError(f"{name}: entry {value} is not finite")
    return value


def _numbers(name, entries):
    if isinstance(entries, (str, bytes)) or not hasattr(entries, "__iter__"):
        raise TableError(f"{name}: expected a list of numbers, got {entries!r}")
    return np.array([_number(name, entry) for entry in entries], dtype=float)


def _index(name, entries):
    index = _numbers(name, entries)
    if index.size == 0:
        raise TableError(f"{name} is empty")
    steps = np.diff(index)
    if np.any(steps <= 0.0):
        position = int(np.argmax(steps <= 0.0))
        raise TableError(
            f"{name} is not strictly increasing at position {position + 1} "
            f"({index[position]} then {index[position + 1]})")
    return index


def _is_row(entry):
    return hasattr(entry, "__iter__") and not isinstance(entry, (str, bytes))


def _grid(values, size_1, size_2):
    if not _is_row(values):
        raise TableError(f"values: expected a list of rows, got {values!r}")
    rows = list(values)

    # One-dimensional tables accept a flat list or a single row
    if size_2 is None:
        if rows and not any(_is_row(row) for row in rows):
            rows = [rows]
        if len(rows) != 1:
            raise TableError(f"values: 1-D table needs one row, got {len(rows)}")
        row = _numbers("values", rows[0])
        if row.size != size_1:
            raise TableError(
                f"values: row has {row.size} entries, index_1 has {size_1}")
        return row.reshape(size_1, 1)

    if len(rows) != size_1:
        raise TableError(
            f"values: {len(rows)} rows, index_1 has {size_1} points")
    grid = np.empty((size_1, size_2))
    for number, row in enumerate(rows):
        entries = _numbers(f"values row {number}", row)
        if entries.size != size_2:
            raise TableError(
                f"values: row {number} has {entries.size} entries, "
                f"index_2 has {size_2} points")
        grid[number] = entries
    return grid


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------
def _interval(index, x):
    # A single point makes the table constant along this axis.
    if len(index) == 1:
        return 0, 0, 0.0

    # Points outside the grid use the first or last interval, which
    # extrapolates linearly as OpenSTA does instead of clamping.
    lower = int(np.searchsorted(index, x, side="right")) - 1
    lower = min(max(lower, 0), len(index) - 2)
    weight = (x - index[lower]) / (index[lower + 1] - index[lower])
    return lower, lower + 1, weight


def bilinear(x1, x2, index_1, index_2, values):
    low_1, high_1, weight_1 = _interval(index_1, x1)
    low_2, high_2, weight_2 = _interval(index_2, x2)
    below_1 = 1.0 - weight_1
    below_2 = 1.0 - weight_2
    return float(
          below_1  * below_2  * values[low_1][low_2]
        + weight_1 * below_2  * values[high_1][low_2]
        + below_1  * weight_2 * values[low_1][high_2]
        + weight_1 * weight_2 * values[high_1][high_2])


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------
class Table:
    def __init__(self, index_1, index_2=None, values=None):
        if values is None:
            raise TableError("values are missing")
        self.index_1 = _index("index_1", index_1)
        self.index_2 = None if index_2 is None else _index("index_2", index_2)
        size_2 = None if self.index_2 is None else self.index_2.size
        self._grid = _grid(values, self.index_1.size, size_2)

        # 1-D tables are stored as one column over a dummy second axis
        self._axis_2 = np.zeros(1) if self.index_2 is None else self.index_2

    @property
    def ndim(self):
        return 1 if self.index_2 is None else 2

    @property
    def values(self):
        return self._grid[:, 0].copy() if self.ndim == 1 else self._grid.copy()

    def lookup(self, x1, x2=None):
        x1 = _number("x1", x1)
        if self.ndim == 1:
            if x2 is not None:
                raise TableError("1-D table takes no x2")
            return bilinear(x1, 0.0, self.index_1, self._axis_2, self._grid)
        if x2 is None:
            raise TableError("2-D table needs x2")
        x2 = _number("x2", x2)
        return bilinear(x1, x2, self.index_1, self._axis_2, self._grid)

    def __repr__(self):
        shape = "x".join(str(size) for size in self._grid.shape[:self.ndim])
        return f"Table({shape})"
