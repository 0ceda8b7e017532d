"""Report sections from a surrogate run's validation files: solver and surrogate against ngspice, run cost.

Inputs, written by `utflip characterise --engine surrogate --out DIR` beside the Qcrit tables
(see utflip.surrogate_tables):

- validation_<corner>.csv: one row per point that ngspice searched (roles design / holdout /
  direct) with both engines' status and Qcrit (fC) and the surrogate's value (fC);
- run_summary_<corner>.json: wall time (s) and transient counts of the run.

ngspice is the reference throughout; the solver is this project's own engine and the surrogate
is the solver corrected by a fit to ngspice at the design points.  Errors are signed percent,
(model - ngspice) / ngspice x 100, recomputed here from the Qcrit columns (fC).  The targets
stated are the issues' own (solver: median |err| <= 2 %, worst <= 5 %; surrogate holdout:
worst <= 5 %; cost: brute force / ngspice transients >= 20x); they are reported, never changed.

`judge` sorts every row of the bounded roles (`utflip validate` and the report's verdicts use it):
compared where both engines have a Qcrit (ngspice 'ok' with a positive value, the model too); agreed
where neither has one and both give the same measured outcome of AGREEING_STATUSES (censored: no
upset up to Q_max; no_state: nothing to strike in that direction; unwritable: the latch does not
hold the bit); missed for any other pair (one has a Qcrit and the other not; two different
statuses; 'failed' or 'non_monotonic' in both, outcomes that measured nothing). A missed row is a
failed point of its check, never a point fewer. The surrogate without a value answers with the
solver's status (the table keeps the solver's result there), or 'none' where the solver has a
Qcrit but no correction gave a surrogate value.

`validation_sections(table_dir, out_dir)` returns [(title, markdown), ...] for
report.write_report(extra_sections=...) and writes its PNG (solver-error histograms) into
out_dir.  A missing file means no section for it.
"""

from __future__ import annotations

import csv
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from .gates import cost_ok, holdout_ok, solver_median_ok, solver_ok, solver_worst_ok, wall_ok
from .spec import (NETLISTS, BRUTE_FORCE_STEPS, COST_WALL_MAX_MIN, SOLVER_BOUNDED_ROLES, SOLVER_REPORTED_ROLES, COST_RATIO_MIN as COST_RATIO_TARGET, SOLVER_MEDIAN_MAX_PCT as SOLVER_MEDIAN_TARGET_PCT,
                   SOLVER_WORST_MAX_PCT as SOLVER_WORST_TARGET_PCT, HOLDOUT_MAX_PCT as SURROGATE_HOLDOUT_TARGET_PCT)
# histogram bin edges, percent (outer bins open-ended)
BIN_EDGES_PCT = (-math.inf, -10.0, -5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0, 10.0, math.inf)

Group = tuple[str, str, str]  # (cell, corner, netlist)


def _num(text: str | None) -> float | None:
    return None if text is None or text.strip() == "" else float(text)


@dataclass(frozen=True)
class VRow:
    """One row of validation_<corner>.csv. Supply V, temperature C, charges fC."""

    cell: str
    corner: str
    vdd_V: float
    temp_C: float
    node: str
    direction: str
    role: str                       # design / holdout / refine / direct
    ngspice_status: str
    ngspice_qcrit_fC: float | None
    ngspice_resolution_fC: float | None
    solver_status: str
    solver_qcrit_fC: float | None
    surrogate_qcrit_fC: float | None
    correction: str
    netlist: str = "plain"          # files written before the column: the plain netlist

    @property
    def group(self) -> Group:
        return (self.cell, self.corner, self.netlist)

    def where(self) -> str:
        """'node dir, V V, C C' for tables."""
        return f"{self.node} {self.direction}, {self.vdd_V:g} V, {self.temp_C:g} C"

    def _err(self, q: float | None) -> float | None:
        n = self.ngspice_qcrit_fC
        if self.ngspice_status != "ok" or n is None or n == 0 or q is None:
            return None
        return 100.0 * (q - n) / n

    @property
    def solver_err_pct(self) -> float | None:
        """Signed %, only where both engines are ok."""
        return self._err(self.solver_qcrit_fC if self.solver_status == "ok" else None)

    @property
    def surrogate_err_pct(self) -> float | None:
        """Signed %, where ngspice is ok and the surrogate gave a value."""
        return self._err(self.surrogate_qcrit_fC)


def read_validation_rows(path: Path) -> list[VRow]:
    """Parse one validation_<corner>.csv."""
    with open(path, newline="") as f:
        return [VRow(r["cell"], r["corner"], float(r["vdd_V"]), float(r["temp_C"]), r["node"],
                     r["direction"], r["role"], r["ngspice_status"], _num(r["ngspice_qcrit_fC"]),
                     _num(r["ngspice_resolution_fC"]), r["solver_status"],
                     _num(r["solver_qcrit_fC"]), _num(r["surrogate_qcrit_fC"]),
                     r.get("correction", "") or "", r.get("netlist") or "plain")
                for r in csv.DictReader(f)]


@dataclass(frozen=True)
class ErrStats:
    """|err| statistics (percent) over n points; worst is the row with the largest |err|."""

    n: int
    median_abs_pct: float | None
    worst_abs_pct: float | None
    worst_signed_pct: float | None
    worst: VRow | None


def _median(v: Sequence[float]) -> float | None:
    if not v:
        return None
    s = sorted(v)
    k = len(s)
    return s[k // 2] if k % 2 else 0.5 * (s[k // 2 - 1] + s[k // 2])


def err_stats(pairs: Sequence[tuple[VRow, float]]) -> ErrStats:
    """Statistics of (row, signed err %) pairs; the first of equal worst rows is kept."""
    if not pairs:
        return ErrStats(0, None, None, None, None)
    worst_row, worst = max(pairs, key=lambda p: abs(p[1]))
    return ErrStats(len(pairs), _median([abs(e) for _, e in pairs]), abs(worst), worst, worst_row)


def role_stats(rows: Sequence[VRow], model: str, roles: Sequence[str]) -> dict[Group, ErrStats]:
    """Per (cell, corner): |err| statistics of model ('solver' or 'surrogate') against ngspice over
    the rows of the given roles where both have a value."""
    out: dict[Group, ErrStats] = {}
    for g in sorted({r.group for r in rows}):
        out[g] = err_stats([(r, e) for r in rows if r.group == g and r.role in roles
                            and (e := getattr(r, f"{model}_err_pct")) is not None])
    return out


def histogram(errs: Sequence[float], edges: Sequence[float] = BIN_EDGES_PCT) -> list[int]:
    """Counts per bin [edges[i], edges[i+1]) (the last bin also closed above), errors in %."""
    counts = [0] * (len(edges) - 1)
    for e in errs:
        for i in range(len(counts)):
            if edges[i] <= e < edges[i + 1] or (i == len(counts) - 1 and e == edges[-1]):
                counts[i] += 1
                break
    return counts


def bin_labels(edges: Sequence[float] = BIN_EDGES_PCT) -> list[str]:
    def f(x: float) -> str:
        return f"{x:+g}" if math.isfinite(x) else ""
    out = []
    for a, b in zip(edges, edges[1:]):
        if not math.isfinite(a):
            out.append(f"< {f(b)}")
        elif not math.isfinite(b):
            out.append(f">= {f(a)}")
        else:
            out.append(f"{f(a)}..{f(b)}")
    return out


def _gname(g: Group, groups: Sequence[Group]) -> str:
    """The cell name, with the corner and the netlist where the files hold more than one of them."""
    extra = [x for i, x in ((1, g[1]), (2, g[2])) if len({h[i] for h in groups}) > 1]
    return g[0] if not extra else f"{g[0]} ({', '.join(extra)})"


def _p(v: float | None, fmt: str = ".2f") -> str:
    return "-" if v is None else f"{v:{fmt}} %"


def _yes(ok: bool | None) -> str:
    return "-" if ok is None else ("**met**" if ok else "**not met**")


def _plot_hist(hists: dict[str, list[int]], path: Path, dpi: int = 80) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = bin_labels()
    n = len(hists)
    ncol = min(n, 3)
    nrow = math.ceil(n / ncol)
    fig, axes = plt.subplots(nrow, ncol, figsize=(max(3.4 * ncol, 4.2), 2.5 * nrow + 0.6), squeeze=False)
    lo, hi = -SOLVER_WORST_TARGET_PCT, SOLVER_WORST_TARGET_PCT
    for i, (name, counts) in enumerate(hists.items()):
        ax = axes[i // ncol][i % ncol]
        edges = BIN_EDGES_PCT
        colours = ["#4c72b0" if math.isfinite(a) and math.isfinite(b) and lo <= a and b <= hi
                   else "#c44e52" for a, b in zip(edges, edges[1:])]
        ax.bar(range(len(counts)), counts, color=colours, width=0.85)
        ax.set_xticks(range(len(counts)))
        ax.set_xticklabels(labels, rotation=60, fontsize=6)
        ax.tick_params(axis="y", labelsize=7)
        ax.set_title(f"{name} ({sum(counts)} points)", fontsize=8)
        ax.set_xlabel("solver err (%)", fontsize=7)
        if i % ncol == 0:
            ax.set_ylabel("points", fontsize=7)
        ax.grid(axis="y", alpha=0.3)
    for j in range(n, nrow * ncol):
        axes[j // ncol][j % ncol].axis("off")
    fig.suptitle("solver (ours) vs ngspice (reference)\n(solver - ngspice)/ngspice; "
                 f"red bins: beyond +/-{SOLVER_WORST_TARGET_PCT:g} %", fontsize=7)
    fig.tight_layout(rect=(0, 0, 1, 0.9))
    fig.savefig(path, dpi=dpi)
    plt.close(fig)
    return path


# statuses that both engines may give without a Qcrit and agree: a measured outcome (no upset up
# to Q_max, no state to strike in that direction, a latch that does not hold the written bit)
AGREEING_STATUSES = ("censored", "no_state", "unwritable")


def _answer(status: str, q_fc: float | None) -> str:
    """A status as judged: 'ok' only with a positive Qcrit; 'ok without a value' otherwise."""
    if status != "ok":
        return status
    return "ok" if q_fc is not None and q_fc > 0 else "ok without a value"


def ngspice_answer(r: VRow) -> str:
    return _answer(r.ngspice_status, r.ngspice_qcrit_fC)


def model_answer(r: VRow, model: str) -> str:
    """The model's answer at the row. The surrogate has a value or answers with the solver's status
    (the table keeps the solver's result there); where the solver has a Qcrit but no correction gave
    a surrogate value, its answer is 'none'."""
    if model == "solver":
        return _answer(r.solver_status, r.solver_qcrit_fC)
    if r.surrogate_qcrit_fC is not None:
        return _answer("ok", r.surrogate_qcrit_fC)
    return "none" if r.solver_status == "ok" else r.solver_status


def agrees_without_qcrit(r: VRow, model: str) -> bool:
    """Neither engine has a Qcrit and both give the same measured outcome (AGREEING_STATUSES)."""
    n = ngspice_answer(r)
    return n in AGREEING_STATUSES and model_answer(r, model) == n


def compared_err(r: VRow, model: str) -> float | None:
    """The signed error (%) where both engines have a Qcrit, else None."""
    if ngspice_answer(r) != "ok" or model_answer(r, model) != "ok":
        return None
    return getattr(r, f"{model}_err_pct")


def missed(r: VRow, model: str) -> bool:
    """A row the error cannot judge and the statuses do not settle: one engine has a Qcrit and the
    other not, the two differ in status, or neither measured an outcome ('failed', 'non_monotonic')."""
    return compared_err(r, model) is None and not agrees_without_qcrit(r, model)


def _text(r: VRow, model: str) -> tuple[str, str]:
    """(ngspice's answer, the model's) as table text."""
    n = f"ok {r.ngspice_qcrit_fC:.4g} fC" if ngspice_answer(r) == "ok" else ngspice_answer(r)
    m = model_answer(r, model)
    if model == "solver":
        return n, (f"ok {r.solver_qcrit_fC:.4g} fC" if m == "ok" else m)
    q = r.surrogate_qcrit_fC
    return n, (f"{q:.4g} fC" if q is not None else f"none (solver {r.solver_status})")


@dataclass(frozen=True)
class Judged:
    """One model's rows of a group against ngspice, every row judged once: compared (both have a
    Qcrit: (row, signed err %)), agreed (neither has one, the same measured outcome) or missed
    (any other pair: (row, ngspice's answer, the model's)). A missed row fails the check: it is a
    failed point, never a point fewer."""

    compared: tuple[tuple[VRow, float], ...]
    agreed: tuple[VRow, ...]
    missed: tuple[tuple[VRow, str, str], ...]

    @property
    def points(self) -> int:
        return len(self.compared) + len(self.agreed) + len(self.missed)

    @property
    def stats(self) -> ErrStats:
        return err_stats(self.compared)

    def passes(self, worst_bound_pct: float, median_bound_pct: float | None = None) -> bool:
        """No missed row, at least one compared, the worst (and the median, when bounded) within."""
        s = self.stats
        if self.missed or not s.n:
            return False
        if median_bound_pct is None:
            return holdout_ok(s.worst_abs_pct, worst_bound_pct)
        return solver_ok(s.median_abs_pct, s.worst_abs_pct, median_bound_pct, worst_bound_pct)


def judge(rows: Sequence[VRow], model: str, roles: Sequence[str], groups: Sequence[Group] = ()) -> dict[Group, Judged]:
    """Per group (those of rows, and groups): model ('solver' or 'surrogate') against ngspice at
    every row of the given roles, each row compared, agreed or missed (Judged)."""
    out: dict[Group, Judged] = {}
    for g in sorted({r.group for r in rows} | set(groups)):
        mine = [r for r in rows if r.group == g and r.role in roles]
        comp = tuple((r, e) for r in mine if (e := compared_err(r, model)) is not None)
        out[g] = Judged(comp, tuple(r for r in mine if agrees_without_qcrit(r, model)),
                        tuple((r, *_text(r, model)) for r in mine if missed(r, model)))
    return out


def _disagreements(rows: Sequence[VRow], model: str) -> list[tuple[VRow, str, str]]:
    """Rows where ngspice and the model disagree (missed): (row, ngspice, model)."""
    return [(r, *_text(r, model)) for r in rows if missed(r, model)]


def _disagreement_table(dis: list[tuple[VRow, str, str]], names: dict[Group, str], model: str,
                        limit: int = 20) -> list[str]:
    L = [f"| cell | role | node | dir | V | C | ngspice | {model} |", "|---|---|---|---|---|---|---|---|"]
    for r, n, m in dis[:limit]:
        L.append(f"| {names[r.group]} | {r.role} | {r.node} | {r.direction} | {r.vdd_V:g} | "
                 f"{r.temp_C:g} | {n} | {m} |")
    if len(dis) > limit:
        L.append(f"| ... {len(dis) - limit} more | | | | | | | |")
    return L


def solver_section(rows: Sequence[VRow], files: str, out_dir: Path, dpi: int = 80, tag: str = "") -> tuple[str, str]:
    """'Solver against ngspice': histograms (PNG + table), per-cell stats, status disagreements."""
    groups = sorted({r.group for r in rows})
    names = {g: _gname(g, groups) for g in groups}
    bounded = [r for r in rows if r.role in SOLVER_BOUNDED_ROLES]
    pairs = {g: [(r, r.solver_err_pct) for r in bounded if r.group == g and r.solver_err_pct is not None]
             for g in groups}
    stats = role_stats(rows, "solver", SOLVER_BOUNDED_ROLES)
    judged = judge(rows, "solver", SOLVER_BOUNDED_ROLES)
    beside = role_stats(rows, "solver", SOLVER_REPORTED_ROLES)
    hists = {names[g]: histogram([e for _, e in pairs[g]]) for g in groups}
    png = _plot_hist(hists, Path(out_dir) / f"solver_error_hist{tag}.png", dpi)
    res = [r.ngspice_resolution_fC / r.ngspice_qcrit_fC * 100 for r in rows
           if r.ngspice_status == "ok" and r.ngspice_resolution_fC and r.ngspice_qcrit_fC]
    L: list[str] = []
    add = L.append
    add(f"From {files}: every row where both engines found a Qcrit, at the roles the bounds apply "
        f"to ({', '.join(SOLVER_BOUNDED_ROLES)}); {', '.join(SOLVER_REPORTED_ROLES)} points, chosen "
        "because the solver is off there, are reported beside, not bounded (the same role sets as "
        "`utflip validate`). The **solver is this project's own engine; ngspice is the reference**. "
        "err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): "
        f"median |err| <= {SOLVER_MEDIAN_TARGET_PCT:g} %, worst |err| <= "
        f"{SOLVER_WORST_TARGET_PCT:g} %. A bounded point where the engines disagree in status "
        "(listed below) leaves the worst target not met.")
    if res:
        add("")
        add(f"For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is "
            f"{_median(res):.2f} % median, {max(res):.2f} % at most; both engines' values are "
            "bisection results within such brackets.")
    add("")
    add("| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | "
        "worst signed | median target | worst target |")
    add("|---|---|---|---|---|---|---|---|")
    for g in groups:
        s = stats[g]
        add(f"| {names[g]} | {s.n} | {_p(s.median_abs_pct)} | {_p(s.worst_abs_pct)} | "
            f"{s.worst.where() if s.worst else '-'} ({s.worst.role if s.worst else '-'}) | "
            f"{_p(s.worst_signed_pct, '+.2f')} | "
            f"{_yes(None if s.n == 0 else solver_median_ok(s.median_abs_pct))} | "
            f"{_yes(False if judged[g].missed else None if s.n == 0 else solver_worst_ok(s.worst_abs_pct))} |")
    add("")
    if any(s.n for s in beside.values()):
        add(f"Beside, not bounded ({', '.join(SOLVER_REPORTED_ROLES)} points):")
        add("")
        add("| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) |")
        add("|---|---|---|---|---|")
        for g, s in beside.items():
            if s.n:
                add(f"| {names[g]} | {s.n} | {_p(s.median_abs_pct)} | {_p(s.worst_abs_pct)} | "
                    f"{s.worst.where()} |")
        add("")
    add(f"![solver error histograms]({png.name})")
    add("")
    add("Histogram bins (err in %, lower edge included):")
    add("")
    add("| bin (%) | " + " | ".join(names[g] for g in groups) + " |")
    add("|---|" + "---|" * len(groups))
    for i, lab in enumerate(bin_labels()):
        add(f"| {lab} | " + " | ".join(str(hists[names[g]][i]) for g in groups) + " |")
    add("")
    beyond = [(r, e) for g in groups for r, e in pairs[g] if abs(e) > SOLVER_WORST_TARGET_PCT]
    if beyond:
        add(f"Points beyond {SOLVER_WORST_TARGET_PCT:g} %:")
        add("")
        add("| cell | role | node dir, V, C | ngspice (fC) | solver (fC) | err |")
        add("|---|---|---|---|---|---|")
        for r, e in sorted(beyond, key=lambda p: -abs(p[1]))[:20]:
            add(f"| {names[r.group]} | {r.role} | {r.where()} | {r.ngspice_qcrit_fC:.4g} | "
                f"{r.solver_qcrit_fC:.4g} | {e:+.2f} % |")
        add("")
    dis = _disagreements(rows, "solver")
    add("Status disagreements (one engine found a Qcrit where the other did not, the two differ in "
        "status, or neither measured an outcome: failed, non_monotonic); agreement without a Qcrit is "
        f"the same {', '.join(AGREEING_STATUSES)} from both:")
    add("")
    add("| cell | ngspice censored/failed, solver ok | solver censored/failed, ngspice ok | "
        "both non-ok, different or unmeasured status | both non-ok, same status (agree) |")
    add("|---|---|---|---|---|")
    for g in groups:
        d = [x for x in dis if x[0].group == g]
        a = sum(1 for r, _, _ in d if ngspice_answer(r) != "ok" and model_answer(r, "solver") == "ok")
        b = sum(1 for r, _, _ in d if ngspice_answer(r) == "ok" and model_answer(r, "solver") != "ok")
        same = sum(1 for r in rows if r.group == g and agrees_without_qcrit(r, "solver"))
        add(f"| {names[g]} | {a} | {b} | {len(d) - a - b} | {same} |")
    if dis:
        add("")
        L.extend(_disagreement_table(dis, names, "solver"))
    return ("Solver against ngspice", "\n".join(L))


def surrogate_section(rows: Sequence[VRow], files: str) -> tuple[str, str]:
    """'Surrogate holdout': holdout errors (pass/fail vs 5 %), in-sample design residuals."""
    groups = sorted({r.group for r in rows})
    names = {g: _gname(g, groups) for g in groups}
    L: list[str] = []
    add = L.append
    add(f"From {files}. The surrogate is the solver's Qcrit times a correction fitted to ngspice "
        "at the design points. **Holdout** points were never used in the fit: their error is "
        "the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over "
        "points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): "
        f"worst holdout |err| <= {SURROGATE_HOLDOUT_TARGET_PCT:g} %; a holdout where one has a Qcrit "
        "and the other not (or the two differ in status) fails it, as `utflip validate` does.")
    add("")
    hold = judge(rows, "surrogate", ("holdout",))
    for role, title in (("holdout", "Holdout (out of sample)"),
                        ("design", "Design points: in-sample residuals of the fit, not a test")):
        add(f"**{title}**")
        add("")
        head = "| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed |"
        add(head + (f" pass (<= {SURROGATE_HOLDOUT_TARGET_PCT:g} %) | status disagreements |"
                    if role == "holdout" else ""))
        add("|---|---|---|---|---|---|" + ("---|---|" if role == "holdout" else ""))
        for g in groups:
            s = err_stats([(r, r.surrogate_err_pct) for r in rows if r.group == g and r.role == role
                           and r.surrogate_err_pct is not None])
            line = (f"| {names[g]} | {s.n} | {_p(s.median_abs_pct)} | {_p(s.worst_abs_pct)} | "
                    f"{s.worst.where() if s.worst else '-'} | {_p(s.worst_signed_pct, '+.2f')} |")
            if role == "holdout":
                ok = None if hold[g].points == 0 else hold[g].passes(SURROGATE_HOLDOUT_TARGET_PCT)
                line += (" " + ("-" if ok is None else ("**pass**" if ok else "**fail**")) + " | "
                         f"{len(hold[g].missed)} |")
            add(line)
        add("")
    dis = _disagreements([r for r in rows if r.role == "holdout"], "surrogate")
    add(f"Holdout status disagreements ({len(dis)}): ngspice has no Qcrit where the surrogate "
        "gives one, or the reverse, or the two differ in status.")
    if dis:
        add("")
        L.extend(_disagreement_table(dis, names, "surrogate"))
    nd = sum(1 for r in rows if r.role == "direct")
    nr = sum(1 for r in rows if r.role == "refine")
    add("")
    add(f"Refine points (the solver is not to be trusted there: next to design points where it is "
        f"off, or next to points where it found no Qcrit; ngspice searched them and its value is "
        f"in the tables): {nr}. Direct points (the solver found no Qcrit): {nd}. Holdouts lie "
        "outside these, where the tables use the surrogate.")
    return ("Surrogate holdout", "\n".join(L))


def cost_ratio(summary: dict) -> float | None:
    """brute_force_transients / ngspice_transients (simulated afresh); None if none simulated."""
    n = summary.get("ngspice_transients") or 0
    return summary["brute_force_transients"] / n if n else None


def cost_section(summaries: dict[str, dict]) -> tuple[str, str]:
    """'Run cost' from {file name: run_summary dict}."""
    L: list[str] = []
    add = L.append
    add(f"From {', '.join(summaries)}. ngspice transients: simulated afresh in the run (the "
        "issue's cost) and taken from the run cache (simulated by an earlier run). Brute force = "
        f"{BRUTE_FORCE_STEPS} transients (a direct {BRUTE_FORCE_STEPS}-step bisection) x grid searches. Solver transients are our "
        f"own engine's, not counted in the ratio. Issue target (unchanged): brute force / ngspice "
        f">= {COST_RATIO_TARGET:g}x, for the default run (tt; other corners '-').")
    add("")
    add("| file | wall (s) | grid searches | ngspice transients (afresh) | ngspice cached | "
        "solver transients | brute-force transients | brute / ngspice afresh | "
        f"brute / ngspice afresh+cached | target | wall <= {COST_WALL_MAX_MIN:g} min |")
    add("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, s in summaries.items():
        r = cost_ratio(s)
        tt = re.search(r"run_summary_tt(_|\.json)", name) is not None  # the targets hold for the default corner
        tot = (s.get("ngspice_transients") or 0) + (s.get("ngspice_cached") or 0)
        r2 = s["brute_force_transients"] / tot if tot else None
        add(f"| {name} | {s.get('wall_s', '-')} | {s.get('grid_searches', '-')} | "
            f"{s.get('ngspice_transients')} | {s.get('ngspice_cached')} | "
            f"{s.get('solver_transients')} | {s['brute_force_transients']} | "
            f"{'-' if r is None else f'{r:.1f}x'} | {'-' if r2 is None else f'{r2:.1f}x'} | "
            f"{'-' if r is None or not tt else _yes(cost_ok(s['brute_force_transients'], s['ngspice_transients']))} | "
            f"{'-' if not tt or 'wall_s' not in s else _yes(wall_ok(s['wall_s']))} |")
    add("")
    add("Per cell (ngspice searches at design, holdout and direct points; transients simulated "
        "afresh):")
    add("")
    add("| file | cell | ngspice searches | ngspice transients | transients / search |")
    add("|---|---|---|---|---|")
    for name, s in summaries.items():
        for cell, d in sorted(s.get("per_cell", {}).items()):
            ns, nt = d.get("ngspice_searches", 0), d.get("ngspice_transients", 0)
            add(f"| {name} | {cell} | {ns} | {nt} | {nt / ns:.1f} |" if ns else
                f"| {name} | {cell} | {ns} | {nt} | - |")
    return ("Run cost", "\n".join(L))


def _netlist_of(stem: str) -> str:
    """The netlist a validation or summary file is of, from its name (files named before the
    netlist was part of it are of the plain netlist)."""
    last = stem.rsplit("_", 1)[-1]
    return last if last in NETLISTS else "plain"


CLK_TO_Q_FILE = "clk_to_q_vs_liberty.md"  # benchmarks/clk_to_q_vs_liberty.py --out DIR/<this>


def validation_sections(table_dir: Path, out_dir: Path, dpi: int = 80, netlist: str | None = None,
                        tag: str = "") -> list[tuple[str, str]]:
    """Sections from table_dir's validation_*.csv and run_summary_*.json (of one netlist, or of
    all); PNGs go into out_dir, their names ending in tag.

    Returns [] when neither file exists (a report on tables alone)."""
    table_dir, out_dir = Path(table_dir), Path(out_dir)
    out: list[tuple[str, str]] = []
    vpaths = [p for p in sorted(table_dir.glob("validation_*.csv"))
              if netlist is None or _netlist_of(p.stem) == netlist]
    rows = [r for p in vpaths for r in read_validation_rows(p)]
    if rows:
        out_dir.mkdir(parents=True, exist_ok=True)
        files = ", ".join(f"`{p.name}`" for p in vpaths)
        out.append(solver_section(rows, files, out_dir, dpi, tag))
        out.append(surrogate_section(rows, files))
    spaths = [p for p in sorted(table_dir.glob("run_summary_*.json"))
              if netlist is None or _netlist_of(p.stem) == netlist]
    if spaths:
        out.append(cost_section({f"`{p.name}`": json.loads(p.read_text()) for p in spaths}))
    clk = table_dir / CLK_TO_Q_FILE
    if clk.exists():
        out.append(("CLK-to-Q against the kit's Liberty (a sanity check of decks and models)",
                    f"From `{clk.name}`, written by `benchmarks/clk_to_q_vs_liberty.py --out` "
                    "(ngspice and the solver at 1.8 V, 25 C, tt against the kit's "
                    "sky130_fd_sc_hd__tt_025C_1v80 Liberty, read in place; issue 3's target: "
                    "median error <= 25 %). The kit's cell netlists carry no layout parasitics "
                    "(no junction areas, no wiring), so both engines run faster than the Liberty on "
                    "them; the ngspice_ext column simulates the extracted layout (Magic's device "
                    "areas and parasitic capacitors).\n\n"
                    + clk.read_text()))
    return out
