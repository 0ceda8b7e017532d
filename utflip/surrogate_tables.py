"""Full tables by the surrogate: the solver everywhere, ngspice at design and holdout points, a fit.

Steps, for the cells and grid of one `utflip characterise --engine surrogate` run:

1. the table solver searches every grid point (its results give the shape and each search's
   bracket and phase length);
2. ngspice searches, started from the solver's results (surrogate.Hint), at the design points
   (surrogate.design_points, the same for every net of a cell) and at three holdout points per
   cell (surrogate.holdout_points); every grid point where the solver found no Qcrit
   (failed, non_monotonic) is searched directly in ngspice instead;
3. per cell, net and direction, surrogate.fit_correction on the design points where both engines
   found a Qcrit; the table's other grid points get q_solver * correction (source 'surrogate').
   Where no design point has both values, the solver's value stays, labelled 'solver'. A point
   that the solver finds censored stays censored with source 'solver' unless ngspice measured it;
4. the holdout points compare the correction's prediction with ngspice's own search.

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
from .kit import Kit
from .model import Corner
from .search import Hint, QcritResult, SearchSettings
from .surrogate import Correction, design_points, fit_correction, holdout_points

BRUTE_FORCE_STEPS = 16  # transients of a direct 16-step bisection per grid point (issue 4's yardstick)
VALIDATION_COLUMNS = ("cell", "corner", "vdd_V", "temp_C", "node", "direction", "role",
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
    corrections: dict[tuple, Correction | None]
    wall_s: float
    ngspice_transients: int        # simulated afresh by ngspice in this run
    ngspice_cached: int            # taken from the run cache
    solver_transients: int
    brute_force_transients: int    # BRUTE_FORCE_STEPS x grid searches

    def summary(self) -> dict:
        per_cell: dict[str, dict[str, int]] = {}
        for c in self.checks:
            d = per_cell.setdefault(c.ngspice.cell, {"ngspice_searches": 0, "ngspice_transients": 0})
            d["ngspice_searches"] += 1
            d["ngspice_transients"] += c.ngspice.n_simulated
        return {"wall_s": round(self.wall_s, 1), "ngspice_transients": self.ngspice_transients,
                "ngspice_cached": self.ngspice_cached, "solver_transients": self.solver_transients,
                "brute_force_transients": self.brute_force_transients,
                "grid_searches": len(self.results), "per_cell": per_cell}


def _key(t) -> tuple:
    return (t.cell, t.corner, t.net, t.direction)


def characterise_surrogate(kit: Kit, cells: list[str], process: str, vdds_v: list[float],
                           temps_c: list[float], settings: SearchSettings, cache_path: Path,
                           jobs: int, progress: bool = True) -> SurrogateRun:
    """Surrogate tables over the grid vdds_v x temps_c (V, C) of one process corner."""
    t0 = time.time()
    for cell in cells:  # a grid too small for a holdout is refused before any run
        holdout_points(vdds_v, temps_c, cell)
    corners = [Corner(process, v, t) for v in vdds_v for t in temps_c]
    tasks = tasks_for(kit, cells, corners)

    def say(msg: str) -> None:
        if progress:
            print(f"utflip: {msg}", file=sys.stderr, flush=True)

    say(f"surrogate step 1/3: solver over {len(tasks)} grid searches")
    solver = run_searches(kit, tasks, settings, cache_path, jobs, progress, engine="solver")
    by_key = {_key(t): r for t, r in zip(tasks, solver)}

    design = set(design_points(vdds_v, temps_c))
    role: dict[tuple, str] = {}
    for t, r in zip(tasks, solver):
        vt = (t.corner.vdd_v, t.corner.temp_c)
        if vt in design:
            role[_key(t)] = "design"
        elif vt in holdout_points(vdds_v, temps_c, t.cell):
            role[_key(t)] = "holdout"
        elif r.status in ("failed", "non_monotonic"):
            role[_key(t)] = "direct"
    ng_tasks = []
    for t in tasks:
        k = _key(t)
        if k in role:
            s = by_key[k]
            hint = Hint.of(s) if s.status in ("ok", "censored") and role[k] != "direct" else None
            ng_tasks.append(replace(t, hint=hint))
    say(f"surrogate step 2/3: ngspice at {len(ng_tasks)} points "
        f"({sum(v == 'design' for v in role.values())} design, "
        f"{sum(v == 'holdout' for v in role.values())} holdout, "
        f"{sum(v == 'direct' for v in role.values())} where the solver found no Qcrit)")
    ngspice = run_searches(kit, ng_tasks, settings, cache_path, jobs, progress, engine="ngspice")
    ng_by_key = {_key(t): r for t, r in zip(ng_tasks, ngspice)}

    say("surrogate step 3/3: fits and tables")
    corrections: dict[tuple, Correction | None] = {}
    fit_pts: dict[tuple, list] = {}
    for k, rl in role.items():
        if rl != "design":
            continue
        n, s = ng_by_key[k], by_key[k]
        fk = (k[0], k[1].process, k[2], k[3])
        fit_pts.setdefault(fk, [])
        if n.status == s.status == "ok":
            fit_pts[fk].append((k[1].vdd_v, k[1].temp_c, n.qcrit_fc, s.qcrit_fc))
    for t in tasks:
        fk = (t.cell, t.corner.process, t.net, t.direction)
        if fk not in corrections:
            corrections[fk] = fit_correction(fit_pts.get(fk, []), vdds_v, temps_c)

    results, checks = [], []
    for t in tasks:
        k = _key(t)
        s = by_key[k]
        corr = corrections[(t.cell, t.corner.process, t.net, t.direction)]
        pred = None
        if corr is not None and s.status == "ok":
            pred = s.qcrit_fc * corr.factor(t.corner.vdd_v, t.corner.temp_c)
        if k in ng_by_key:
            n = ng_by_key[k]
            checks.append(Check(role[k], n, s, pred, corr.describe() if corr else "none"))
            results.append(n)
            continue
        if pred is not None:
            f = corr.factor(t.corner.vdd_v, t.corner.temp_c)
            results.append(replace(s, qcrit_fc=pred, resolution_fc=s.resolution_fc * f, source="surrogate",
                                   n_transients=0, n_simulated=0,
                                   message=f"solver {s.qcrit_fc:.4g} fC x {f:.4f} ({corr.describe()})"))
        else:
            why = "no design point with a Qcrit from both engines" if s.status == "ok" else s.message
            results.append(replace(s, source="solver", message=f"solver: {why}"))
    return SurrogateRun(results, checks, corrections, time.time() - t0,
                        sum(r.n_simulated for r in ngspice), sum(r.n_transients - r.n_simulated for r in ngspice),
                        sum(r.n_simulated for r in solver), BRUTE_FORCE_STEPS * len(tasks))


def _f(x: float | None, fmt: str = ".6g") -> str:
    return "" if x is None else format(x, fmt)


def validation_path(out_dir: Path, process: str) -> Path:
    return Path(out_dir) / f"validation_{process}.csv"


def write_validation(path: Path, checks: list[Check]) -> None:
    """One row per ngspice-measured point: both engines, the surrogate, their errors (%)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(VALIDATION_COLUMNS)
        for c in sorted(checks, key=lambda c: (c.ngspice.cell, c.role, c.ngspice.corner.vdd_v,
                                                c.ngspice.corner.temp_c, c.ngspice.net, c.ngspice.direction)):
            n, s = c.ngspice, c.solver
            w.writerow([n.cell, n.corner.process, _f(n.corner.vdd_v), _f(n.corner.temp_c), n.net, n.direction,
                        c.role, n.status, _f(n.qcrit_fc), _f(n.resolution_fc), s.status, _f(s.qcrit_fc),
                        _f(c.surrogate_fc), _f(c.solver_err_pct, ".4f"), _f(c.surrogate_err_pct, ".4f"),
                        c.correction])


def read_validation(path: Path) -> list[dict]:
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def summary_path(out_dir: Path, process: str) -> Path:
    return Path(out_dir) / f"run_summary_{process}.json"


def write_summary(path: Path, run: SurrogateRun) -> None:
    path.write_text(json.dumps(run.summary(), indent=1) + "\n")


@dataclass(frozen=True)
class ErrorStats:
    """|error| statistics (%) of one cell's points, and where the worst one is."""

    cell: str
    points: int
    median_pct: float
    worst_pct: float
    worst_at: str


def error_stats(rows: list[dict], column: str, roles: tuple[str, ...]) -> list[ErrorStats]:
    """Per-cell |error| stats of a validation column ('solver_err_pct' or 'surrogate_err_pct')
    over rows of the given roles where the error exists."""
    by_cell: dict[str, list[tuple[float, str]]] = {}
    for r in rows:
        if r["role"] in roles and r[column] != "":
            where = f"{r['node']} {r['direction']} {r['vdd_V']} V {r['temp_C']} C"
            by_cell.setdefault(r["cell"], []).append((abs(float(r[column])), where))
    out = []
    for cell, v in sorted(by_cell.items()):
        errs = sorted(e for e, _ in v)
        worst = max(v)
        out.append(ErrorStats(cell, len(v), float(np.median(errs)), worst[0], worst[1]))
    return out
