"""Points no table was built on, and the value a table gives there as OpenSTA computes it.

offgrid_points: every pair of midpoints of a table, one per axis: the geometric mean of each two
neighbouring index points (midpoints), so (n1 - 1) x (n2 - 1) points, all inside the table.
interpolate (interpolate1): OpenSTA's lookup of a two-axis (one-axis) table (its Table2::findValue): on each axis the segment
whose ends bracket the value (the first or last segment for a value outside the axis: linear
extrapolation, nothing clamped), then bilinear interpolation on the axes' own linear scales
between the four corner values. Units are the table's (SI in utflip.liberty.model.Table).
"""

from __future__ import annotations

import bisect
import math

from .model import Table, Table1


def midpoints(index: tuple[float, ...]) -> tuple[float, ...]:
    """Geometric means of neighbouring index points: points no table was built on."""
    return tuple(math.sqrt(a * b) for a, b in zip(index, index[1:]))


def offgrid_points(table: Table) -> list[tuple[float, float]]:
    """(index_1 value, index_2 value) at every pair of midpoints, index_1's outer."""
    return [(a, b) for a in midpoints(table.index_1) for b in midpoints(table.index_2)]


def axis_segment(index: tuple[float, ...], x: float) -> tuple[int, float]:
    """(k, fraction): the segment [index[k], index[k + 1]] OpenSTA uses for x (the first one below
    the axis, the last one above it) and x's position in it (0 at index[k], 1 at index[k + 1];
    outside [0, 1] off the axis)."""
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"an axis needs two or more increasing points: {index}")
    k = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    return k, (x - index[k]) / (index[k + 1] - index[k])


def interpolate(table: Table, x1: float, x2: float) -> float:
    """The table's value at index_1 = x1, index_2 = x2, bilinear on linear axes (OpenSTA)."""
    i, f1 = axis_segment(table.index_1, x1)
    j, f2 = axis_segment(table.index_2, x2)
    v = table.values
    return ((1 - f1) * (1 - f2) * v[i][j] + f1 * (1 - f2) * v[i + 1][j]
            + (1 - f1) * f2 * v[i][j + 1] + f1 * f2 * v[i + 1][j + 1])


def interpolate1(table: Table1, x: float) -> float:
    """A one-axis table's value at x (OpenSTA's Table1: linear on the segment axis_segment gives)."""
    k, f = axis_segment(table.index_1, x)
    return (1 - f) * table.values[k] + f * table.values[k + 1]
