"""Surrogate of ngspice's Qcrit over (supply, temperature): the solver's table times a fitted correction.

For one cell, process corner, struck net and direction, the table solver gives Qcrit at every grid
point (the shape); ngspice gives it at a few design points. The surrogate is

    q_sur(V, T) = q_solver(V, T) * exp(a + b x + c y),  x = (V - V_mid) / V_half, y = (T - T_mid) / T_half

with a, b, c fitted by least squares to r = log(q_ngspice / q_solver) at the design points where
both engines found a Qcrit. The fit is robust: design points whose r lies more than OUTLIER_LOG
from the median r are outliers (the solver is off there: floating stack nodes at -50 C, say); they
are left out of the fit (the plane needs three inliers, else a is the inliers' median) and their
grid neighbourhood is measured directly by ngspice instead of filled (surrogate_tables).
Where design points exist but none is an inlier (an even number of them whose two middle log
ratios lie more than 2 x OUTLIER_LOG apart: two points, or two groups, say) there is no
correction: the fit says so (NoInlier) and the node's whole grid is left to ngspice. A fit never
returns a correction that is not finite: non-finite input or a non-finite a, b or c raises
UtflipError naming the node.
Holdout points, never used in the fit, measure its error against direct ngspice searches.

Units: V, C, fC.
"""

from __future__ import annotations

import zlib
from dataclasses import dataclass

import numpy as np

from .errors import UtflipError

N_HOLDOUT = 3
OUTLIER_LOG = 0.03  # |log(q_ng/q_so) - median| above this (about 3 %) marks a design point an outlier

Point = tuple[float, float]  # (vdd_V, temp_C)


def design_points(vdds_v: list[float], temps_c: list[float]) -> list[Point]:
    """The ngspice design points of a grid: its four corners and its centre point (V, C).

    The same points serve every net and direction of a cell, so their settled states are shared.
    """
    vs, ts = sorted(vdds_v), sorted(temps_c)
    pts = [(vs[0], ts[0]), (vs[0], ts[-1]), (vs[-1], ts[0]), (vs[-1], ts[-1]),
           (vs[len(vs) // 2], ts[len(ts) // 2])]
    out: list[Point] = []
    for p in pts:
        if p not in out:
            out.append(p)
    return out


def _temperature_groups(ts: list[float]) -> list[list[float]]:
    """Low, middle and high temperatures of a sorted grid (the middle one only for an odd count)."""
    k = len(ts) // 2
    if len(ts) % 2:
        return [ts[:k], [ts[k]], ts[k + 1:]]
    return [ts[:k], [], ts[k:]]


def holdout_points(vdds_v: list[float], temps_c: list[float], cell: str, exclude: set[Point] = frozenset(),
                   n: int = N_HOLDOUT) -> list[Point]:
    """n grid points (V, C) that the fit never sees, a fixed function of the cell's name.

    One from the low, the middle and the high temperatures each (edges included), each at a
    different supply, never a design point. For a net whose neighbourhood of outlier design points
    is measured directly (exclude), a holdout falling there moves to the nearest free grid point,
    so that holdouts test the surrogate where the table uses it.
    """
    vs, ts = sorted(vdds_v), sorted(temps_c)
    design = set(design_points(vs, ts))
    free = [(v, t) for t in ts for v in vs if (v, t) not in design]
    if len(free) < n:
        raise UtflipError(f"a grid of {len(vs)} supplies x {len(ts)} temperatures has fewer than "
                          f"{n} points outside the {len(design)} design points: no holdout possible")
    rng = np.random.default_rng(zlib.crc32(cell.encode()))
    groups = [g for g in _temperature_groups(ts) if g]
    base: list[Point] = []
    for i in range(n):
        g = groups[i % len(groups)]
        cand = [p for p in free if p[1] in g and p not in base and p[0] not in {q[0] for q in base}]
        cand = cand or [p for p in free if p not in base]
        base.append(cand[int(rng.integers(len(cand)))])
    if not exclude:
        return base
    allowed = [p for p in free if p not in exclude]
    if len(allowed) < n:
        return [p for p in base if p not in exclude] + [p for p in allowed if p not in base][:n]
    out: list[Point] = []
    for p in base:
        if p in exclude or p in out:
            iv, it = vs.index(p[0]), ts.index(p[1])
            p = min((q for q in allowed if q not in out),
                    key=lambda q: (max(abs(vs.index(q[0]) - iv), abs(ts.index(q[1]) - it)),
                                   abs(vs.index(q[0]) - iv) + abs(ts.index(q[1]) - it), q))
        out.append(p)
    return out


def neighbours(p: Point, vdds_v: list[float], temps_c: list[float]) -> list[Point]:
    """Grid points within one step of p in supply and temperature (diagonals included), not p."""
    vs, ts = sorted(vdds_v), sorted(temps_c)
    iv, it = vs.index(p[0]), ts.index(p[1])
    return [(vs[i], ts[j]) for i in range(max(iv - 1, 0), min(iv + 2, len(vs)))
            for j in range(max(it - 1, 0), min(it + 2, len(ts))) if (i, j) != (iv, it)]


@dataclass(frozen=True)
class Correction:
    """exp(a + b x + c y) with x, y the grid-normalised supply and temperature.

    n_points: design points fitted (inliers); outliers: design points (V, C) left out."""

    a: float
    b: float
    c: float
    n_points: int
    v_mid: float
    v_half: float
    t_mid: float
    t_half: float
    outliers: tuple[Point, ...] = ()

    def factor(self, vdd_v: float, temp_c: float) -> float:
        x = (vdd_v - self.v_mid) / self.v_half
        y = (temp_c - self.t_mid) / self.t_half
        return float(np.exp(self.a + self.b * x + self.c * y))

    def describe(self) -> str:
        out = (f"exp({self.a:+.4f} {self.b:+.4f} x {self.c:+.4f} y) from {self.n_points} ngspice "
               f"point(s); x = (V - {self.v_mid:g})/{self.v_half:g}, y = (T - {self.t_mid:g})/{self.t_half:g}")
        if self.outliers:
            out += "; outliers " + " ".join(f"{v:g}V/{t:g}C" for v, t in self.outliers)
        return out


@dataclass(frozen=True)
class NoInlier:
    """Design points with both engines' Qcrit, none within OUTLIER_LOG of their median log ratio:
    no correction; the node is left to ngspice.

    points: the design points (V, C); log_ratios: log(q_ngspice / q_solver) at each."""

    points: tuple[Point, ...]
    log_ratios: tuple[float, ...]

    def describe(self) -> str:
        return (f"no inlier among {len(self.points)} design point(s): log(q_ngspice/q_solver) "
                + ", ".join(f"{r:+.4f} at {v:g}V/{t:g}C" for (v, t), r in zip(self.points, self.log_ratios))
                + f", none within {OUTLIER_LOG:g} of their median: no correction, left to ngspice")


def fit_correction(points: list[tuple[float, float, float, float]], vdds_v: list[float],
                   temps_c: list[float], node: str = "") -> Correction | NoInlier | None:
    """Fit log(q_ngspice / q_solver) over (V, C) points [(vdd_V, temp_C, q_ngspice_fC, q_solver_fC)].

    Outliers (more than OUTLIER_LOG from the median log ratio) are left out; three or more inliers
    give the plane a + b x + c y (least squares), fewer the inliers' median a; no point: None;
    points but no inlier: NoInlier. A Qcrit that is not finite and positive, or a fitted a, b or c
    that is not finite, raises UtflipError naming node (cell, net, direction: the caller's words).
    """
    v_mid, v_half = (max(vdds_v) + min(vdds_v)) / 2, max((max(vdds_v) - min(vdds_v)) / 2, 1e-9)
    t_mid, t_half = (max(temps_c) + min(temps_c)) / 2, max((max(temps_c) - min(temps_c)) / 2, 1e-9)
    if not points:
        return None
    p = np.array(points, dtype=float)
    with np.errstate(all="ignore"):
        r = np.log(p[:, 2] / p[:, 3])
    if not np.all(np.isfinite(p)) or np.any(p[:, 2:] <= 0) or not np.all(np.isfinite(r)):
        raise UtflipError(f"surrogate fit{' of ' + node if node else ''} needs finite points and finite, "
                          f"positive Qcrit values with a finite log ratio")
    keep = np.abs(r - np.median(r)) <= OUTLIER_LOG
    if not keep.any():
        return NoInlier(tuple((float(v), float(t)) for v, t in p[:, :2]), tuple(float(x) for x in r))
    outliers = tuple((float(v), float(t)) for v, t in p[~keep, :2])
    p, r = p[keep], r[keep]
    x = (p[:, 0] - v_mid) / v_half
    y = (p[:, 1] - t_mid) / t_half
    a = b = c = 0.0
    A = np.column_stack([np.ones_like(x), x, y])
    if len(p) >= 3 and np.linalg.matrix_rank(A) == 3:
        (a, b, c), *_ = np.linalg.lstsq(A, r, rcond=None)
    else:
        a = float(np.median(r))
    if not all(np.isfinite((a, b, c))):
        raise UtflipError(f"surrogate fit{' of ' + node if node else ''}: a={a!r}, b={b!r}, c={c!r} "
                          f"is not a finite correction")
    return Correction(float(a), float(b), float(c), len(p), v_mid, v_half, t_mid, t_half, outliers)
