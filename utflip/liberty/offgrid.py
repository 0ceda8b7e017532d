"""Points no step of the flow saw, and the value a table gives there as OpenSTA computes it.

The check points of an axis (unseen_points): one per segment of the index (the last one's too),
0.35 or 0.65 of the way along it in log, whichever lies farther from every seen point (check_points). A point is seen (seen_on_axis) if it is
an index point, a point of the axis's pre-sweep (the presweep_points geometric points from the
first to the last index point that the index choice simulated: 17 for the gates' delay and
transition tables, 9 for CLK->Q, 5 for the pulse-width tables) or one of the SEGMENT_SAMPLES geometric samples inside
an index segment at which the index choice scored its model (indexpoints._inside, fractions k/10);
a check point within COINCIDE_STEP_FRACTION of a pre-sweep step (in log) of a seen point coincides
with it, and unseen_points raises instead of returning it. Both fractions lie 0.05 of a segment
from its samples (at 0.3, 0.4 and 0.6, 0.7) and, on a segment of n < 20 whole pre-sweep steps, at
least 0.05 of a step from every pre-sweep point (0.35 n is no integer). A refined axis (the pulse-width tables, pulseindex.refine: built by measuring, no
model scored) has no scored samples; its seen points are the index, the pre-sweep and the
log-midpoint of each segment (the refinement measured each, but where it stopped at its count
limit), and there a point coincides
within COINCIDE_STEP_FRACTION of its own segment where that is shorter than a pre-sweep step (a
refined segment may be a sixteenth of one): the check points lie 0.15 of the segment from its
midpoint. midpoints (geometric means of neighbouring index points) remain for the glitch and
grid code that names them; the entry check does not use them: half of them are pre-sweep points.
interpolate (interpolate1): OpenSTA's lookup of a two-axis (one-axis) table (its Table2::findValue): on each axis the segment
whose ends bracket the value (the first or last segment for a value outside the axis: linear
extrapolation, nothing clamped), then bilinear interpolation on the axes' own linear scales
between the four corner values. Units are the table's (SI in utflip.liberty.model.Table).
"""

from __future__ import annotations

import bisect
import math

import numpy as np

from ..errors import UtflipError
from .model import Table, Table1

CHECK_FRACTIONS = (0.35, 0.65)   # a check point's place in its index segment (log of the axis): of these
                                 # the one farther from every seen point
COINCIDE_STEP_FRACTION = 0.01    # nearer a seen point than this fraction of a pre-sweep step (log): seen


def midpoints(index: tuple[float, ...]) -> tuple[float, ...]:
    """Geometric means of neighbouring index points: points no table was built on."""
    return tuple(math.sqrt(a * b) for a, b in zip(index, index[1:]))


def check_points(index: tuple[float, ...], presweep_points: int, refined: bool = False) -> tuple[float, ...]:
    """One point per segment of the index: of CHECK_FRACTIONS of the way along it in log, the one
    farther (in log) from every seen point of the axis (seen_on_axis)."""
    seen = np.log(seen_on_axis(index, presweep_points, refined))
    step = math.log(index[-1] / index[0]) / (presweep_points - 1)
    out = []
    for a, b in zip(index, index[1:]):
        cands = [a * (b / a) ** f for f in CHECK_FRACTIONS]
        # distance in steps, to 1e-6 of a step (a tie goes to the smaller point)
        out.append(max(cands, key=lambda x: (round(float(np.min(np.abs(seen - math.log(x)))) / step, 6), -x)))
    return tuple(out)


def seen_on_axis(index: tuple[float, ...], presweep_points: int, refined: bool = False) -> np.ndarray:
    """The points of an axis the flow ran or scored before a check (module doc), sorted: the index
    and the pre-sweep, and the samples the index choice scored in each segment, or on a refined
    axis (the pulse-width tables, pulseindex.refine) the log-midpoint of each segment, measured."""
    from .indexpoints import _inside
    from .presweep import log_points
    ix = np.asarray(index, dtype=float)
    inside = np.sqrt(ix[:-1] * ix[1:]) if refined else _inside(ix[:-1], ix[1:]).ravel()
    parts = [ix, np.asarray(log_points(index[0], index[-1], presweep_points)), inside]
    return np.sort(np.concatenate(parts))


def _coincide_log(index: tuple[float, ...], presweep_points: int, x: float, refined: bool) -> float:
    """How near (in log) a point x of the axis may come to a seen point before it is that point:
    COINCIDE_STEP_FRACTION of a pre-sweep step, on a refined axis of x's own segment where that is
    shorter (its segments may be a sixteenth of a step)."""
    step = math.log(index[-1] / index[0]) / (presweep_points - 1)
    if not refined:
        return COINCIDE_STEP_FRACTION * step
    k, _ = axis_segment(index, x)
    return COINCIDE_STEP_FRACTION * min(step, math.log(index[k + 1] / index[k]))


def coincident(points: tuple[float, ...], index: tuple[float, ...], presweep_points: int,
               refined: bool = False) -> list[float]:
    """The points lying on a seen point of the axis (within _coincide_log of it)."""
    seen = np.log(seen_on_axis(index, presweep_points, refined))
    return [x for x in points
            if np.min(np.abs(seen - math.log(x))) <= _coincide_log(index, presweep_points, x, refined)]


def unseen_points(index: tuple[float, ...], presweep_points: int, refined: bool = False) -> tuple[float, ...]:
    """The axis's check points (check_points), none of them seen (UtflipError where one is)."""
    pts = check_points(index, presweep_points, refined)
    bad = coincident(pts, index, presweep_points, refined)
    if bad:
        raise UtflipError(f"check points {', '.join(f'{x:.6g}' for x in bad)} lie on points the flow saw "
                          f"(index {', '.join(f'{x:.6g}' for x in index)}, a {presweep_points}-point pre-sweep)")
    return pts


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
