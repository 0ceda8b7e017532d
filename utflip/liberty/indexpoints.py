"""The index points of a table axis, chosen from pre-sweeps so that linear interpolation between
neighbouring points stays accurate (the tables are read by bilinear interpolation on linear axes,
utflip.liberty.offgrid).

A pre-sweep is a Line: the tables' values measured at geometric points along one axis, the other
axis held at one value (the callers run a few lines per axis: at the low, middle and high end of
the other axis). Between a line's measured points its values are taken from a monotone cubic
(PCHIP) through them in log(axis): the pre-sweep points lie closer together than index points
(PRESWEEP_POINTS over the range against 7), and the cubic follows a smooth curve far better than
the straight lines a table draws.

choose_points picks n points of the axis, both ends kept, among CANDIDATES_PER_STEP geometric
candidates per pre-sweep step, minimising the worst error of linear interpolation between
neighbouring chosen points: worst over every line, every table and SEGMENT_SAMPLES geometric
points inside each segment (at k/10 of it in log), not at one point only. The entry check then runs
at points none of these is (offgrid.unseen_points: 0.35 or 0.65 of a segment). The error is the gate's (utflip.gates.liberty_entry_err_pct):
|interpolated - value| in % of max(|value|, LIBERTY_ERR_FLOOR_FRACTION x the point's input
transition) for time values. Minimax over segments by dynamic programming (exact over the
candidates).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from .. import spec
from ..errors import UtflipError

PRESWEEP_POINTS = 13         # geometric points of a pre-sweep line over an axis's range
CANDIDATES_PER_STEP = 4      # candidate index points per pre-sweep step (geometric)
SEGMENT_SAMPLES = 9          # geometric points inside each segment where the error is taken (odd:
                             # the middle one is the geometric midpoint)


@dataclass(frozen=True)
class Line:
    """A pre-sweep: axis points x (increasing; s or F), values per table name (SI) at each x, and
    the input transition (s) at each x that floors a time value's reference (None: the values are
    not times, plain relative error). label names the line in messages."""

    x: tuple[float, ...]
    values: dict[str, tuple[float, ...]]
    transition_s: tuple[float, ...] | None
    label: str = ""

    def __post_init__(self) -> None:
        if len(self.x) < 3 or any(b <= a for a, b in zip(self.x, self.x[1:])) or self.x[0] <= 0:
            raise UtflipError(f"pre-sweep {self.label}: needs 3 or more positive increasing points, got {self.x}")
        if any(len(v) != len(self.x) for v in self.values.values()) or (
                self.transition_s is not None and len(self.transition_s) != len(self.x)):
            raise UtflipError(f"pre-sweep {self.label}: values and points differ in length")


@dataclass(frozen=True)
class Choice:
    """The chosen points (increasing, both ends of the lines' range), the worst interpolation error
    (%) over the lines with them, where it is, and the same for n geometric points."""

    points: tuple[float, ...]
    worst_pct: float
    where: str
    geometric_worst_pct: float


def err_pct(interp: np.ndarray, value: np.ndarray, transition_s: np.ndarray | None) -> np.ndarray:
    """utflip.gates.liberty_entry_err_pct over arrays."""
    ref = np.abs(value)
    if transition_s is not None:
        ref = np.maximum(ref, spec.LIBERTY_ERR_FLOOR_FRACTION * transition_s)
    return 100.0 * np.abs(interp - value) / ref


class _Model:
    """A line's values (and input transition) anywhere in its range: PCHIP in log x."""

    def __init__(self, line: Line) -> None:
        lx = np.log(np.asarray(line.x))
        self.line = line
        self.f = {k: PchipInterpolator(lx, np.asarray(v)) for k, v in line.values.items()}
        self.tr = None if line.transition_s is None else PchipInterpolator(lx, np.log(line.transition_s))

    def values(self, x: np.ndarray) -> dict[str, np.ndarray]:
        lx = np.log(x)
        return {k: f(lx) for k, f in self.f.items()}

    def transition(self, x: np.ndarray) -> np.ndarray | None:
        return None if self.tr is None else np.exp(self.tr(np.log(x)))


def _inside(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    """SEGMENT_SAMPLES geometric points strictly inside each segment [a, b] (arrays of segments)."""
    u = np.arange(1, SEGMENT_SAMPLES + 1) / (SEGMENT_SAMPLES + 1)
    return np.exp(np.log(a)[:, None] + np.outer(np.log(b / a), u))


def segment_errors(models: list[_Model], a: np.ndarray, b: np.ndarray) -> tuple[np.ndarray, list[str]]:
    """The worst error (%) of linear interpolation on each segment [a[k], b[k]] over the lines,
    tables and sample points, and where it is ('line table at x')."""
    q = _inside(a, b)
    worst = np.zeros(len(a))
    where = [""] * len(a)
    for m in models:
        va, vb, vq, tq = m.values(a), m.values(b), m.values(q), m.transition(q)
        w = (q - a[:, None]) / (b - a)[:, None]
        for name in vq:
            e = err_pct(va[name][:, None] + w * (vb[name] - va[name])[:, None], vq[name], tq)
            k = np.argmax(e, axis=1)
            e_max = e[np.arange(len(a)), k]
            for i in np.nonzero(e_max > worst)[0]:
                worst[i] = e_max[i]
                where[i] = f"{m.line.label} {name} at {q[i, k[i]]:.4g}"
    return worst, where


def _candidates(lines: list[Line], per_step: int) -> np.ndarray:
    """per_step geometric candidates per step of the longest line (1: that line's own points)."""
    lo, hi = lines[0].x[0], lines[0].x[-1]
    if any(ln.x[0] != lo or ln.x[-1] != hi for ln in lines):
        raise UtflipError("the pre-sweep lines of an axis must share its two ends")
    longest = max(lines, key=lambda ln: len(ln.x))
    if per_step == 1:
        return np.asarray(longest.x, dtype=float)
    c = np.exp(np.linspace(np.log(lo), np.log(hi), per_step * (len(longest.x) - 1) + 1))
    c[0], c[-1] = lo, hi
    return c


def minimax_path(cost: np.ndarray, n: int) -> tuple[list[int], float]:
    """n indices 0 = i_0 < ... < i_{n-1} = m - 1 into cost's m x m upper triangle minimising the
    largest cost[i_k, i_{k+1}] (dynamic programming), and that largest cost."""
    m = len(cost)
    if n < 2 or m < n:
        raise UtflipError(f"cannot choose {n} points among {m} candidates")
    best = np.full((n, m), np.inf)
    arg = np.zeros((n, m), dtype=int)
    best[0, 0] = 0.0
    for k in range(1, n):
        for j in range(k, m):
            c = np.maximum(best[k - 1, :j], cost[:j, j])
            arg[k, j] = int(np.argmin(c))
            best[k, j] = c[arg[k, j]]
    path = [m - 1]
    for k in range(n - 1, 0, -1):
        path.append(int(arg[k, path[-1]]))
    return path[::-1], float(best[n - 1, m - 1])


def choose_points(lines: list[Line], n: int, per_step: int = CANDIDATES_PER_STEP) -> Choice:
    """The n index points (module doc) of an axis from its pre-sweep lines (all over the same range);
    per_step candidates per pre-sweep step (1: the lines' own points, where a table's points are to
    be the pre-sweep's)."""
    models = [_Model(ln) for ln in lines]
    c = _candidates(lines, per_step)
    m = len(c)
    ia, ib = np.triu_indices(m, k=1)
    cost = np.full((m, m), np.inf)
    cost[ia, ib], _ = segment_errors(models, c[ia], c[ib])
    path, _ = minimax_path(cost, n)
    points = tuple(float(x) for x in c[path])
    worst, where = worst_error(lines, points)
    geo = tuple(float(x) for x in np.exp(np.linspace(np.log(c[0]), np.log(c[-1]), n)))
    return Choice(points, worst, where, worst_error(lines, geo)[0])


def worst_error(lines: list[Line], points: tuple[float, ...]) -> tuple[float, str]:
    """The worst error (%) of linear interpolation between the given points over the lines (module
    doc), and where it is."""
    a, b = np.asarray(points[:-1]), np.asarray(points[1:])
    e, where = segment_errors([_Model(ln) for ln in lines], a, b)
    k = int(np.argmax(e))
    return float(e[k]), where[k]


# -- a table's two axes at once, from a full grid pre-sweep ------------------------------------------
GRID_PRESWEEP_POINTS = 17    # geometric points per axis of a grid pre-sweep (odd: its centre is a point)
GRID_ROUNDS = 4              # alternations of the two axes' choices


@dataclass(frozen=True)
class Sweep2:
    """A grid pre-sweep of a two-axis table: points x1 (index_1) and x2 (index_2), increasing and
    positive; values per table name, an n1 x n2 array (SI); floor_by_x1: index_1 is the input
    transition (s) that floors a time value's reference (False: plain relative errors)."""

    x1: tuple[float, ...]
    x2: tuple[float, ...]
    values: dict[str, np.ndarray]
    floor_by_x1: bool = True

    def __post_init__(self) -> None:
        for x in (self.x1, self.x2):
            if len(x) < 4 or x[0] <= 0 or any(b <= a for a, b in zip(x, x[1:])):
                raise UtflipError(f"a grid pre-sweep needs 4 or more positive increasing points per axis, got {x}")
        if any(np.shape(v) != (len(self.x1), len(self.x2)) for v in self.values.values()):
            raise UtflipError("a grid pre-sweep's values must be n1 x n2")


@dataclass(frozen=True)
class GridChoice:
    """The chosen positions into the sweep's axes (both ends kept) and each axis's Choice (points,
    the modelled worst error of bilinear interpolation over the table with them, where, and the
    same for the grid points nearest equal ratios)."""

    i1: tuple[int, ...]
    i2: tuple[int, ...]
    axis1: Choice
    axis2: Choice


def _mesh(points: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The chosen points with SEGMENT_SAMPLES geometric samples inside each segment, and the
    positions of the chosen points in that list."""
    inner = _inside(points[:-1], points[1:])
    parts = [points[:1]] + [np.concatenate([inner[k], points[k + 1:k + 2]]) for k in range(len(points) - 1)]
    return np.concatenate(parts), np.arange(len(points)) * (SEGMENT_SAMPLES + 1)


def _bilinear_err(model, x1: np.ndarray, x2: np.ndarray, p1: np.ndarray, p2: np.ndarray,
                  floor_by_x1: bool) -> np.ndarray:
    """Error (%) of bilinear interpolation between the mesh points at positions p1 x p2 against
    the model at every mesh point x1 x x2."""
    v = model(np.log(x1), np.log(x2))
    k1 = np.clip(np.searchsorted(p1, np.arange(len(x1)), side="right") - 1, 0, len(p1) - 2)
    k2 = np.clip(np.searchsorted(p2, np.arange(len(x2)), side="right") - 1, 0, len(p2) - 2)
    a1, b1, a2, b2 = p1[k1], p1[k1 + 1], p2[k2], p2[k2 + 1]
    u = ((x1 - x1[a1]) / (x1[b1] - x1[a1]))[:, None]
    w = ((x2 - x2[a2]) / (x2[b2] - x2[a2]))[None, :]
    g = lambda i, j: v[np.ix_(i, j)]  # noqa: E731
    interp = g(a1, a2) * (1 - u) * (1 - w) + g(b1, a2) * u * (1 - w) + g(a1, b2) * (1 - u) * w + g(b1, b2) * u * w
    tr = np.broadcast_to(x1[:, None], v.shape) if floor_by_x1 else None
    return err_pct(interp, v, tr)


def _axis_cost(models, cand: np.ndarray, other: np.ndarray, axis: int, floor_by_x1: bool) -> np.ndarray:
    """cost[a, b]: the worst modelled error over the cells between candidates a and b of one axis
    and every segment of the other axis's chosen points."""
    m = len(cand)
    cost = np.full((m, m), np.inf)
    xo, po = _mesh(other)
    for a in range(m - 1):
        for b in range(a + 1, m):
            xs, ps = _mesh(cand[[a, b]])
            x1, x2, p1, p2 = (xs, xo, ps, po) if axis == 1 else (xo, xs, po, ps)
            cost[a, b] = max(float(_bilinear_err(f, x1, x2, p1, p2, floor_by_x1).max()) for f in models)
    return cost


def _grid_worst(models, names, c1: np.ndarray, c2: np.ndarray, floor_by_x1: bool) -> tuple[float, str]:
    x1, p1 = _mesh(c1)
    x2, p2 = _mesh(c2)
    worst, where = -1.0, ""
    for f, name in zip(models, names):
        e = _bilinear_err(f, x1, x2, p1, p2, floor_by_x1)
        i, j = np.unravel_index(int(np.argmax(e)), e.shape)
        if e[i, j] > worst:
            worst, where = float(e[i, j]), f"{name} at ({x1[i]:.4g}, {x2[j]:.4g})"
    return worst, where


def choose_grid(sweep: Sweep2, n1: int, n2: int, rounds: int = GRID_ROUNDS) -> GridChoice:
    """n1 and n2 of the sweep's own points per axis (both ends kept) minimising the worst error of
    bilinear interpolation over every table: each table's values modelled between the sweep's
    points by a bicubic spline in (log x1, log x2) through them, the error taken at
    SEGMENT_SAMPLES geometric samples inside every segment of both axes (the entry check keeps away
    from them: offgrid.unseen_points); the two axes chosen in turn (minimax over segments by dynamic programming, exact
    for one axis with the other fixed), rounds times, from the points nearest equal ratios."""
    from scipy.interpolate import RectBivariateSpline
    x1, x2 = np.asarray(sweep.x1, dtype=float), np.asarray(sweep.x2, dtype=float)
    names = list(sweep.values)
    models = [RectBivariateSpline(np.log(x1), np.log(x2), np.asarray(sweep.values[k], dtype=float), kx=3, ky=3)
              for k in names]
    i1 = np.round(np.linspace(0, len(x1) - 1, n1)).astype(int)
    i2 = np.round(np.linspace(0, len(x2) - 1, n2)).astype(int)
    geo, _ = _grid_worst(models, names, x1[i1], x2[i2], sweep.floor_by_x1)
    for _ in range(rounds):
        i1 = np.asarray(minimax_path(_axis_cost(models, x1, x2[i2], 1, sweep.floor_by_x1), n1)[0])
        i2 = np.asarray(minimax_path(_axis_cost(models, x2, x1[i1], 2, sweep.floor_by_x1), n2)[0])
    worst, where = _grid_worst(models, names, x1[i1], x2[i2], sweep.floor_by_x1)
    c1 = Choice(tuple(float(x) for x in x1[i1]), worst, where, geo)
    c2 = Choice(tuple(float(x) for x in x2[i2]), worst, where, geo)
    return GridChoice(tuple(int(i) for i in i1), tuple(int(i) for i in i2), c1, c2)
