"""Surrogate of ngspice's Qcrit over (supply, temperature): the solver's table times a fitted correction.

For one cell, process corner, struck net and direction, the table solver gives Qcrit at every grid
point (the shape); ngspice gives it at a few design points. The surrogate is

    q_sur(V, T) = q_solver(V, T) * exp(a + b x + c y),  x = (V - V_mid) / V_half, y = (T - T_mid) / T_half

with a, b, c fitted by least squares to log(q_ngspice / q_solver) at the design points where both
engines found a Qcrit (a alone with fewer than three such points). Holdout points, never used in
the fit, measure its error against direct ngspice searches.

Units: V, C, fC.
"""

from __future__ import annotations

import zlib
from dataclasses import dataclass

import numpy as np

from .errors import UtflipError

N_HOLDOUT = 3


def _nearest(grid: list[float], x: float) -> float:
    return min(grid, key=lambda g: (abs(g - x), g))


def design_points(vdds_v: list[float], temps_c: list[float]) -> list[tuple[float, float]]:
    """The ngspice design points of a grid: its four corners and its centre point (V, C).

    The same points serve every net and direction of a cell, so their settled states are shared.
    """
    vs, ts = sorted(vdds_v), sorted(temps_c)
    pts = [(vs[0], ts[0]), (vs[0], ts[-1]), (vs[-1], ts[0]), (vs[-1], ts[-1]),
           (vs[len(vs) // 2], ts[len(ts) // 2])]
    out: list[tuple[float, float]] = []
    for p in pts:
        if p not in out:
            out.append(p)
    return out


def holdout_points(vdds_v: list[float], temps_c: list[float], cell: str,
                   n: int = N_HOLDOUT) -> list[tuple[float, float]]:
    """n grid points (V, C) that the fit never sees, chosen per cell (a fixed function of its name).

    Interior points are preferred (neither the lowest nor the highest supply or temperature), one
    per interior temperature where there are enough, each at a different supply, so that the
    cells' holdouts together cover the grid.
    """
    vs, ts = sorted(vdds_v), sorted(temps_c)
    design = set(design_points(vs, ts))
    inner_v = vs[1:-1] if len(vs) > 2 else vs
    inner_t = ts[1:-1] if len(ts) > 2 else ts
    cand = [(v, t) for t in inner_t for v in inner_v if (v, t) not in design]
    if len(cand) < n:
        cand = [(v, t) for t in ts for v in vs if (v, t) not in design]
    if len(cand) < n:
        raise UtflipError(f"a grid of {len(vs)} supplies x {len(ts)} temperatures has fewer than "
                          f"{n} points outside the {len(design)} design points: no holdout possible")
    rng = np.random.default_rng(zlib.crc32(cell.encode()))
    picked: list[tuple[float, float]] = []
    order = [inner_t[i % len(inner_t)] for i in range(n)]
    for t in order:
        free = [p for p in cand if p[1] == t and p not in picked and p[0] not in {q[0] for q in picked}]
        free = free or [p for p in cand if p not in picked]
        picked.append(free[int(rng.integers(len(free)))])
    return picked


@dataclass(frozen=True)
class Correction:
    """exp(a + b x + c y) with x, y the grid-normalised supply and temperature; n_points fitted."""

    a: float
    b: float
    c: float
    n_points: int
    v_mid: float
    v_half: float
    t_mid: float
    t_half: float

    def factor(self, vdd_v: float, temp_c: float) -> float:
        x = (vdd_v - self.v_mid) / self.v_half
        y = (temp_c - self.t_mid) / self.t_half
        return float(np.exp(self.a + self.b * x + self.c * y))

    def describe(self) -> str:
        return (f"exp({self.a:+.4f} {self.b:+.4f} x {self.c:+.4f} y) from {self.n_points} ngspice "
                f"point(s); x = (V - {self.v_mid:g})/{self.v_half:g}, y = (T - {self.t_mid:g})/{self.t_half:g}")


def fit_correction(points: list[tuple[float, float, float, float]], vdds_v: list[float],
                   temps_c: list[float]) -> Correction | None:
    """Fit log(q_ngspice / q_solver) over (V, C) points [(vdd_V, temp_C, q_ngspice_fC, q_solver_fC)].

    Three or more points: plane a + b x + c y (least squares); one or two: the mean, a; none: None.
    """
    v_mid, v_half = (max(vdds_v) + min(vdds_v)) / 2, max((max(vdds_v) - min(vdds_v)) / 2, 1e-9)
    t_mid, t_half = (max(temps_c) + min(temps_c)) / 2, max((max(temps_c) - min(temps_c)) / 2, 1e-9)
    if not points:
        return None
    p = np.array(points, dtype=float)
    if np.any(p[:, 2:] <= 0):
        raise UtflipError("surrogate fit needs positive Qcrit values")
    r = np.log(p[:, 2] / p[:, 3])
    x = (p[:, 0] - v_mid) / v_half
    y = (p[:, 1] - t_mid) / t_half
    a = b = c = 0.0
    A = np.column_stack([np.ones_like(x), x, y])
    if len(p) >= 3 and np.linalg.matrix_rank(A) == 3:
        (a, b, c), *_ = np.linalg.lstsq(A, r, rcond=None)
    else:
        a = float(np.mean(r))
    return Correction(float(a), float(b), float(c), len(p), v_mid, v_half, t_mid, t_half)
