"""Pre-sweeps of a two-axis table and its index points chosen from them (indexpoints.choose_points).

The table's axes span [lo1, hi1] (index_1) and [lo2, hi2] (index_2). Lines along index_1 are run at
index_2 = lo2, its geometric middle and hi2 (FIXED_FRACTIONS of the axis in log), each over
PRESWEEP_POINTS geometric points of index_1; lines along index_2 likewise at index_1's low,
middle and high value. Each axis's points are then chosen from its own lines: the worst error of
linear interpolation along index_1 on the lines at three index_2 values (and the reverse) bounds
the error of bilinear interpolation at a point off both grids by about the sum of the two (the
error of a bilinear lookup is the error along index_1 at that index_2 plus a blend of the errors
along index_2 at the two neighbouring index_1 points).
"""

from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass

import numpy as np

from ..errors import UtflipError
from .indexpoints import CANDIDATES_PER_STEP, PRESWEEP_POINTS, Choice, Line, choose_points

FIXED_FRACTIONS = (0.0, 0.5, 1.0)   # where on the other axis (log fraction of its range) the lines run


@dataclass(frozen=True)
class SweepLine:
    """A pre-sweep line: along axis 1 or 2, the other axis at `fixed`; its points (x1, x2) in
    increasing order along the axis."""

    axis: int
    fixed: float
    points: tuple[tuple[float, float], ...]

    @property
    def label(self) -> str:
        return f"along index_{self.axis} at index_{3 - self.axis} {self.fixed:.4g}"


def log_points(lo: float, hi: float, n: int) -> tuple[float, ...]:
    """n geometric points from lo to hi, the ends exact."""
    if not 0 < lo < hi:
        raise UtflipError(f"axis range {lo:.4g}..{hi:.4g} is not increasing and positive")
    x = [float(v) for v in np.exp(np.linspace(np.log(lo), np.log(hi), n))]
    x[0], x[-1] = lo, hi
    return tuple(x)


def plan(range1: tuple[float, float], range2: tuple[float, float], n_points: int = PRESWEEP_POINTS,
         fractions: tuple[float, ...] = FIXED_FRACTIONS) -> list[SweepLine]:
    """The pre-sweep lines of a table over range1 x range2 (module doc)."""
    def at(r: tuple[float, float], f: float) -> float:
        return r[0] if f == 0 else r[1] if f == 1 else float(np.exp((1 - f) * np.log(r[0]) + f * np.log(r[1])))
    x1, x2 = log_points(*range1, n_points), log_points(*range2, n_points)
    lines = [SweepLine(1, at(range2, f), tuple((a, at(range2, f)) for a in x1)) for f in fractions]
    lines += [SweepLine(2, at(range1, f), tuple((at(range1, f), b) for b in x2)) for f in fractions]
    return lines


def centre(lines: list[SweepLine]) -> tuple[int, int]:
    """(line, point) positions of the point at the geometric middle of both axes: the middle point
    of the line along index_1 at index_2's geometric middle (plan with fraction 0.5, an odd count)."""
    along2 = next(ln for ln in lines if ln.axis == 2)
    mid2 = float(np.sqrt(along2.points[0][1] * along2.points[-1][1]))
    for k, ln in enumerate(lines):
        if ln.axis == 1 and len(ln.points) % 2 and abs(ln.fixed / mid2 - 1) < 1e-9:
            return k, len(ln.points) // 2
    raise UtflipError("the pre-sweep has no line through the middle of both axes")


def choose_axes(lines: list[SweepLine], values: list[list[dict[str, float]]],
                floor_s: Callable[[float, float], float] | None, n1: int, n2: int,
                per_step: int = CANDIDATES_PER_STEP) -> tuple[Choice, Choice]:
    """(index_1's choice, index_2's choice) from the measured lines: values[k][i] the tables'
    values (SI) at lines[k].points[i]; floor_s(x1, x2) the input transition (s) flooring the
    reference of a time value at a point (None: plain relative errors); per_step: candidates per
    pre-sweep step (indexpoints.choose_points)."""
    def as_line(sl: SweepLine, vals: list[dict[str, float]]) -> Line:
        x = tuple(p[sl.axis - 1] for p in sl.points)
        tr = None if floor_s is None else tuple(floor_s(*p) for p in sl.points)
        return Line(x, {k: tuple(v[k] for v in vals) for k in vals[0]}, tr, sl.label)
    by_axis = {1: [], 2: []}
    for sl, vals in zip(lines, values):
        by_axis[sl.axis].append(as_line(sl, vals))
    return choose_points(by_axis[1], n1, per_step), choose_points(by_axis[2], n2, per_step)
