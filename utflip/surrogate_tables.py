"""Full tables by the surrogate: the solver everywhere, ngspice at design and holdout points, a fit.

Steps, for the cells and grid of one `utflip characterise --engine surrogate` run:

1. the table solver searches every grid point (its results give the shape and each search's
   bracket and phase length);
2. ngspice searches, started from the solver's results (search.Hint), at the design points
   (surrogate.design_points, the same for every net of a cell); per cell, net and direction,
   surrogate.fit_correction on those where both engines found a Qcrit (robust: outliers left out;
   where no design point is an inlier there is no correction, surrogate.NoInlier);
3. ngspice at every grid point of a node (cell, net, direction) with no inlier ('direct': no
   row of that node comes from a correction, and it has no holdout; the progress line names the
   node, its design points and their log ratios); ngspice where the solver is not to be trusted
   ('refine': the grid neighbours of design points where it is off, its Qcrit points next to
   points where it found none; grown while it stays off) and wherever it found no Qcrit
   ('direct'). The table's other grid points get q_solver * correction (source 'surrogate');
   where no design point has both values the solver's value stays, labelled 'solver'; a point
   the solver finds censored stays censored, with source 'solver', unless ngspice measured it;
4. ngspice at three holdout points per net and direction (surrogate.holdout_points) outside the
   measured points: the correction's prediction against ngspice's own search, where the table
   uses the surrogate.

Measured points (design, holdout, direct) keep ngspice's value in the table (source 'ngspice').
"""

from __future__ import annotations

import csv
import json
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .characterise import run_searches, tasks_for
from .errors import UtflipError
from .kit import Kit
from .model import Corner
from .search import Hint, QcritResult, SearchSettings
from .spec import BRUTE_FORCE_STEPS
from .surrogate import (OUTLIER_LOG, Correction, NoInlier, design_points, fit_correction, holdout_points,
                        neighbours)

VALIDATION_COLUMNS = ("cell", "corner", "netlist", "vdd_V", "temp_C", "node", "direction", "role",
                      "ngspice_status", "ngspice_qcrit_fC", "ngspice_resolution_fC",
                      "solver_status", "solver_qcrit_fC", "surrogate_qcrit_fC",
                      "solver_err_pct", "surrogate_err_pct", "correction")


@dataclass
class Check:
    """One point measured by ngspice: its role, both engines' results, the surrogate's value."""

    role: str                    # design / holdout / direct
    ngspice: QcritResult
    solver: QcritResult
    surrogate_fc: float | None = None
    correction: str = ""

    @staticmethod
    def _err(q: float | None, ref: QcritResult) -> float | None:
        if q is None or ref.status != "ok" or ref.qcrit_fc is None:
            return None
        return 100.0 * (q - ref.qcrit_fc) / ref.qcrit_fc

    @property
    def solver_err_pct(self) -> float | None:
        return self._err(self.solver.qcrit_fc if self.solver.status == "ok" else None, self.ngspice)

    @property
    def surrogate_err_pct(self) -> float | None:
        return self._err(self.surrogate_fc, self.ngspice)


@dataclass
class SurrogateRun:
    """Everything one surrogate run produced: table results, checks, counts and wall time (s)."""

    results: list[QcritResult]
    checks: list[Check]
    corrections: dict[tuple, Correction | NoInlier | None]
    wall_s: float
    ngspice_transients: int        # simulated afresh by ngspice in this run
    ngspice_cached: int            # taken from the run cache
    solver_transients: int
    brute_force_transients: int    # BRUTE_FORCE_STEPS x grid searches
    netlist: str = "plain"         # netlist every engine simulated

    def summary(self) -> dict:
        per_cell: dict[str, dict[str, int]] = {}
        for c in self.checks:
            d = per_cell.setdefault(c.ngspice.cell, {"ngspice_searches": 0, "ngspice_transients": 0})
            d["ngspice_searches"] += 1
            d["ngspice_transients"] += c.ngspice.n_simulated
        statuses: dict[str, int] = {}
        for r in self.results:
            statuses[r.status] = statuses.get(r.status, 0) + 1
        return {"netlist": self.netlist, "wall_s": round(self.wall_s, 1), "ngspice_transients": self.ngspice_transients,
                "ngspice_cached": self.ngspice_cached, "solver_transients": self.solver_transients,
                "brute_force_transients": self.brute_force_transients,
                "grid_searches": len(self.results), "statuses": dict(sorted(statuses.items())),
                "unwritable": sorted({(r.cell, r.corner.process, r.corner.vdd_v, r.corner.temp_c)
                                      for r in self.results if r.status == "unwritable"}),
                "per_cell": per_cell}


def _key(t) -> tuple:
    return (t.cell, t.corner, t.net, t.direction)


SOLVER_RESOLUTION_DIVISOR = 4  # stage 1's solver resolution: the table's resolution / this
MAX_REFINE_ROUNDS = 4  # rounds of growing the measured region around points where the solver is off


def _fk(k: tuple) -> tuple:
    """Fit key (cell, process, net, direction) of a point key (cell, corner, net, direction)."""
    return (k[0], k[1].process, k[2], k[3])


def _vt(k: tuple) -> tuple[float, float]:
    return (k[1].vdd_v, k[1].temp_c)


def _node(fk: tuple) -> str:
    """A fit key (cell, process, net, direction) in words."""
    return f"{fk[0]} {fk[2]} {fk[3]} ({fk[1]})"


def characterise_surrogate(kit: Kit, cells: list[str], process: str, vdds_v: list[float],
                           temps_c: list[float], settings: SearchSettings, cache_path: Path,
                           jobs: int, progress: bool = True, netlist: str = "plain") -> SurrogateRun:
    """Surrogate tables over the grid vdds_v x temps_c (V, C) of one process corner, every engine
    simulating the same netlist ('plain' or 'extracted').

    Stages: (1) the solver at every grid point; (2) ngspice at the design points, started from
    the solver's results; fits; (3) ngspice at every grid point of a node whose fit has no inlier
    ('direct'), and where the solver is not to be trusted ('refine': the
    neighbours of design points where it is off, its Qcrit points next to points where it found
    none; grown up to MAX_REFINE_ROUNDS times from refine points where it is still off by more
    than surrogate.OUTLIER_LOG) and where it found no Qcrit ('direct'): the table takes ngspice's
    values there; (4) ngspice at three holdout points per net and direction outside every
    measured point, started from the surrogate's prediction, to measure the surrogate where the
    table uses it.
    """
    t0 = time.time()
    for cell in cells:  # a grid too small for a holdout is refused before any run
        holdout_points(vdds_v, temps_c, cell)
    corners = [Corner(process, v, t) for v in vdds_v for t in temps_c]
    tasks = tasks_for(kit, cells, corners)
    task_of = {_key(t): t for t in tasks}

    def say(msg: str) -> None:
        if progress:
            print(f"utflip: {msg}", file=sys.stderr, flush=True)

    say(f"surrogate stage 1: solver over {len(tasks)} grid searches")
    # the solver searches to a finer resolution than the table's: its values start ngspice's
    # searches, whose first two strikes bracket the hint by +- half the table's resolution
    solver = run_searches(kit, tasks, replace(settings, resolution=settings.resolution / SOLVER_RESOLUTION_DIVISOR),
                          cache_path, jobs, progress, engine="solver", netlist=netlist)
    by_key = {_key(t): r for t, r in zip(tasks, solver)}
    keys_of: dict[tuple, list[tuple]] = {}
    for k in by_key:
        keys_of.setdefault(_fk(k), []).append(k)
    at = {(_fk(k), _vt(k)): k for k in by_key}

    role: dict[tuple, str] = {}
    ng_by_key: dict[tuple, QcritResult] = {}

    def measure(keys: list[tuple], hints: dict[tuple, Hint | None], what: str) -> None:
        say(f"{what}: ngspice at {len(keys)} points ("
            + ", ".join(f"{sum(role[k] == r for k in keys)} {r}" for r in ("design", "holdout", "refine", "direct")
                        if any(role[k] == r for k in keys)) + ")")
        ng_tasks = [replace(task_of[k], hint=hints.get(k)) for k in keys]
        for k, r in zip(keys, run_searches(kit, ng_tasks, settings, cache_path, jobs, progress,
                                           engine="ngspice", netlist=netlist)):
            ng_by_key[k] = r

    def solver_hint(k: tuple) -> Hint | None:
        s = by_key[k]
        return Hint.of(s) if s.status in ("ok", "censored") else None

    design = set(design_points(vdds_v, temps_c))
    stage2 = [k for k in by_key if _vt(k) in design]
    for k in stage2:
        role[k] = "design"
    measure(stage2, {k: solver_hint(k) for k in stage2}, "surrogate stage 2 (design)")

    corrections: dict[tuple, Correction | NoInlier | None] = {}
    for fk, ks in keys_of.items():
        pts = [(*_vt(k), ng_by_key[k].qcrit_fc, by_key[k].qcrit_fc) for k in ks
               if role.get(k) == "design" and ng_by_key[k].status == by_key[k].status == "ok"]
        corrections[fk] = fit_correction(pts, vdds_v, temps_c, node=_node(fk))

    def predicted(k: tuple) -> float | None:
        corr, s = corrections[_fk(k)], by_key[k]
        if not isinstance(corr, Correction) or s.status != "ok":
            return None
        q = s.qcrit_fc * corr.factor(*_vt(k))
        if not (np.isfinite(q) and q > 0):
            raise UtflipError(f"surrogate {_node(_fk(k))} at {k[1].vdd_v:g}V {k[1].temp_c:g}C: solver "
                              f"{s.qcrit_fc!r} fC x correction gives {q!r} fC, not a finite, positive Qcrit")
        return q

    def local_hint(k: tuple) -> Hint | None:
        """The solver's value times ngspice/solver at the nearest measured point (a refine point
        lies where the fit's correction is known to be off)."""
        s = by_key[k]
        if s.status != "ok":
            return solver_hint(k)
        iv, it = vdds_v.index(k[1].vdd_v), temps_c.index(k[1].temp_c)
        best = None
        for m in keys_of[_fk(k)]:
            n, sm = ng_by_key.get(m), by_key[m]
            if n is None or n.status != "ok" or sm.status != "ok":
                continue
            d = max(abs(vdds_v.index(m[1].vdd_v) - iv), abs(temps_c.index(m[1].temp_c) - it))
            if best is None or d < best[0]:
                best = (d, n.qcrit_fc / sm.qcrit_fc)
        return Hint.of(s, best[1] if best else 1.0)

    def direct_hint(k: tuple) -> Hint | None:
        """Where the solver has a Qcrit, local_hint; where it has none, its phases start
        ngspice's settling (a search from 5 ns probed up to ten phases per bit)."""
        f = by_key[k]
        if f.status in ("ok", "censored"):
            return local_hint(k)
        return Hint(f.status, None, f.t_phase_s, f.t_phases_s) if f.t_phases_s is not None else None

    def off(k: tuple) -> bool:
        """A measured point where the solver is not to be trusted: the engines' statuses differ,
        or ngspice's Qcrit is more than OUTLIER_LOG from the fitted prediction."""
        n, s = ng_by_key[k], by_key[k]
        if n.status != s.status:
            return True
        if n.status != "ok":
            return False
        pred = predicted(k)
        return pred is None or abs(float(np.log(n.qcrit_fc / pred))) > OUTLIER_LOG

    # stage 3: ngspice where the solver is not to be trusted ('refine'): the grid neighbours of
    # design points where it is off, and its Qcrit points next to points where it found none
    # (the edge of a censored region moves with small model errors); 'direct': where it found no
    # Qcrit for another reason. Grown, round by round, from refine points where it is still off.
    grow: list[tuple] = []
    hints: dict[tuple, Hint | None] = {}
    for fk, ks in keys_of.items():
        if isinstance(corrections[fk], NoInlier):  # no correction: every point from ngspice
            left = [k for k in ks if k not in role]
            say(f"surrogate: {_node(fk)}: {corrections[fk].describe()}: its {len(left)} other grid "
                f"points are searched by ngspice (direct), no holdout")
            for k in left:
                role[k], hints[k] = "direct", direct_hint(k)
                grow.append(k)
            continue
        region: set = set()
        for k in ks:
            if role.get(k) == "design" and off(k):
                region |= set(neighbours(_vt(k), vdds_v, temps_c))
            elif by_key[k].status == "ok" and any(by_key[at[(fk, p)]].status != "ok"
                                                  for p in neighbours(_vt(k), vdds_v, temps_c)):
                region.add(_vt(k))
        for p in sorted(region):
            k = at[(fk, p)]
            if k not in role:
                role[k] = "refine"
                hints[k] = local_hint(k)
                grow.append(k)
        for k in ks:
            if k not in role and by_key[k].status in ("no_state", "unwritable", "failed", "non_monotonic"):
                role[k], hints[k] = "direct", direct_hint(k)  # no Qcrit to start from: the solver's phases
                grow.append(k)
    for rnd in range(MAX_REFINE_ROUNDS + 1):
        if not grow:
            break
        measure(grow, hints, f"surrogate stage 3, round {rnd + 1} (refine, direct)")
        new: list[tuple] = []
        for k in grow:
            if role[k] == "refine" and off(k):
                for p in neighbours(_vt(k), vdds_v, temps_c):
                    m = at[(_fk(k), p)]
                    if m not in role:
                        role[m] = "refine"
                        new.append(m)
        grow, hints = new, {m: local_hint(m) for m in new}
    if grow:
        say(f"surrogate: {len(grow)} points next to refine points where the solver is still off "
            f"after {MAX_REFINE_ROUNDS + 1} rounds are left to the surrogate")
        for k in grow:
            del role[k]

    # stage 4: holdouts, where the table uses the surrogate (outside the measured points)
    stage4: list[tuple] = []
    hints = {}
    for fk, ks in keys_of.items():
        measured = {_vt(k) for k in ks if k in role}
        for p in holdout_points(vdds_v, temps_c, fk[0], exclude=measured):
            k = at[(fk, p)]
            role[k] = "holdout"
            corr = corrections[_fk(k)]
            hints[k] = (Hint.of(by_key[k], corr.factor(*_vt(k))) if predicted(k) is not None
                        else solver_hint(k))
            stage4.append(k)
    measure(stage4, hints, "surrogate stage 4 (holdout)")

    say("surrogate: tables")
    results, checks = [], []
    for t in tasks:
        k = _key(t)
        s = by_key[k]
        corr = corrections[_fk(k)]
        pred = predicted(k)
        if k in ng_by_key:
            n = ng_by_key[k]
            checks.append(Check(role[k], n, s, pred, corr.describe() if corr else "none"))
            results.append(n)
            continue
        if pred is not None:
            f = corr.factor(*_vt(k))
            # the stated resolution is the table's (the solver's own bracket is finer, see stage 1)
            results.append(replace(s, qcrit_fc=pred, resolution_fc=max(s.resolution_fc * f, pred * settings.resolution),
                                   source="surrogate",
                                   n_transients=0, n_simulated=0,
                                   message=f"solver {s.qcrit_fc:.4g} fC x {f:.4f} ({corr.describe()})"))
        else:
            why = "no design point with a Qcrit from both engines" if s.status == "ok" else s.message
            results.append(replace(s, source="solver", message=f"solver: {why}"))
    ngspice = list(ng_by_key.values())
    return SurrogateRun(results, checks, corrections, time.time() - t0,
                        sum(r.n_simulated for r in ngspice), sum(r.n_transients - r.n_simulated for r in ngspice),
                        sum(r.n_simulated for r in solver), BRUTE_FORCE_STEPS * len(tasks), netlist)


def _f(x: float | None, fmt: str = ".6g") -> str:
    return "" if x is None else format(x, fmt)


def validation_path(out_dir: Path, process: str, netlist: str) -> Path:
    return Path(out_dir) / f"validation_{process}_{netlist}.csv"


def write_validation(path: Path, checks: list[Check]) -> None:
    """One row per ngspice-measured point: both engines, the surrogate, their errors (%)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(VALIDATION_COLUMNS)
        for c in sorted(checks, key=lambda c: (c.ngspice.cell, c.role, c.ngspice.corner.vdd_v,
                                                c.ngspice.corner.temp_c, c.ngspice.net, c.ngspice.direction)):
            n, s = c.ngspice, c.solver
            w.writerow([n.cell, n.corner.process, n.netlist, _f(n.corner.vdd_v), _f(n.corner.temp_c), n.net, n.direction,
                        c.role, n.status, _f(n.qcrit_fc), _f(n.resolution_fc), s.status, _f(s.qcrit_fc),
                        _f(c.surrogate_fc), _f(c.solver_err_pct, ".4f"), _f(c.surrogate_err_pct, ".4f"),
                        c.correction])


def summary_path(out_dir: Path, process: str, netlist: str) -> Path:
    return Path(out_dir) / f"run_summary_{process}_{netlist}.json"


def write_summary(path: Path, run: SurrogateRun) -> None:
    path.write_text(json.dumps(run.summary(), indent=1) + "\n")
