"""The sections `utflip report` opens with: the answer a user chooses a supply by.

1. the smallest Qcrit of each cell and process corner per supply, at 27 C (or the temperature of
   the tables nearest to it) and the worst over temperature, each with its fall from 1.5 V, and one
   plot per corner;
2. where the cells stop working (status `unwritable`: the latch does not hold the written bit
   within the longest write phase);
3. where a strike cannot upset them (status `censored`: no upset up to Q_max).

Everything is computed from report.searches() of the tables; only ok searches give a Qcrit.
report.write_report calls answer_sections().  Units: supply V, temperature C, charge fC.
"""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from .report import Search, _g, _relative, is_extrapolated
from .spec import Q_MAX_FC, t_phase_max_ns

REF_VDD_V = 1.5          # the falls are from the value at this supply (the grid's highest)
NOMINAL_TEMP_C = 27.0    # the temperature of the first minimum (else the tables' nearest)
VDD_TOL_V = 1e-6         # supplies read back from the tables' text compare within this
PLOT_DIR = "smallest_qcrit"  # the plots' folder, beside the report (the per-cell plots stay beside it)


@dataclass(frozen=True)
class SupplyMinimum:
    """One cell, corner and supply: the ok search with the smallest Qcrit at the reference
    temperature (at_ref) and over all temperatures (worst), None where there is no ok search,
    each with its fall from REF_VDD_V in % (None without a REF_VDD_V value); not_ok counts the
    statuses of the supply's other searches (all temperatures)."""
    cell: str
    corner: str
    vdd_V: float
    at_ref: Search | None
    worst: Search | None
    fall_at_ref_pct: float | None
    fall_worst_pct: float | None
    not_ok: dict[str, int]


def reference_temp(srch: Sequence[Search]) -> float | None:
    """NOMINAL_TEMP_C if the searches have it, else their temperature nearest to it (the lower
    of two equally near); None without searches."""
    temps = {s.temp_C for s in srch}
    return min(temps, key=lambda t: (abs(t - NOMINAL_TEMP_C), t)) if temps else None


def _smallest(ss: Sequence[Search]) -> Search | None:
    return min(ss, key=lambda s: (s.qcrit_fC, s.temp_C, s.node, s.direction)) if ss else None


def fall_pct(q_ref_fC: float | None, q_fC: float | None) -> float | None:
    """100 * (q_ref - q) / q_ref: how far q lies below the reference, in %."""
    if q_ref_fC is None or q_fC is None or not q_ref_fC:
        return None
    return 100.0 * (q_ref_fC - q_fC) / q_ref_fC


def supply_minima(srch: Sequence[Search], ref_temp_C: float | None
                  ) -> dict[tuple[str, str], list[SupplyMinimum]]:
    """{(cell, corner): [SupplyMinimum per supply of that cell and corner, rising]}."""
    groups: dict[tuple, dict[float, list[Search]]] = defaultdict(lambda: defaultdict(list))
    for s in srch:
        groups[(s.cell, s.corner)][s.vdd_V].append(s)
    out: dict[tuple[str, str], list[SupplyMinimum]] = {}
    for (cell, corner), by_v in sorted(groups.items()):
        best = {}
        for v, ss in by_v.items():
            ok = [s for s in ss if s.status == "ok"]
            best[v] = (_smallest([s for s in ok if s.temp_C == ref_temp_C]), _smallest(ok))
        ref = next((b for v, b in best.items() if abs(v - REF_VDD_V) < VDD_TOL_V), (None, None))
        q_ref = [m.qcrit_fC if m else None for m in ref]
        rows = []
        for v in sorted(best):
            at, worst = best[v]
            not_ok: dict[str, int] = defaultdict(int)
            for s in by_v[v]:
                if s.status != "ok":
                    not_ok[s.status] += 1
            rows.append(SupplyMinimum(cell, corner, v, at, worst,
                                      fall_pct(q_ref[0], at.qcrit_fC if at else None),
                                      fall_pct(q_ref[1], worst.qcrit_fC if worst else None),
                                      dict(sorted(not_ok.items()))))
        out[(cell, corner)] = rows
    return out


# --------------------------------------------------------------------------------------------
# 1. smallest Qcrit per cell and supply


def _temp_text(t: float) -> str:
    return f"{t:g}" + (" (extrapolated)" if is_extrapolated(t) else "")


def _fall_text(v: float | None) -> str:
    return "" if v is None else f"{_g(v, '.1f')} %"


def _minimum_row(m: SupplyMinimum) -> str:
    a, w = m.at_ref, m.worst
    cells = [f"{m.vdd_V:g}"]
    cells += ([_g(a.qcrit_fC), a.node, a.direction, a.source] if a else ["-", "", "", ""])
    cells.append(_fall_text(m.fall_at_ref_pct))
    cells += ([_g(w.qcrit_fC), w.node, w.direction, _temp_text(w.temp_C), w.source] if w
              else ["-", "", "", "", ""])
    cells.append(_fall_text(m.fall_worst_pct))
    cells.append(", ".join(f"{k} {n}" for k, n in m.not_ok.items()))
    return "| " + " | ".join(cells) + " |"


def _minima_table(cell: str, corner: str, rows: list[SupplyMinimum], at: str) -> list[str]:
    return [f"### {cell} {corner}", "",
            f"| V | Qcrit at {at} (fC) | node | dir | source | fall from {REF_VDD_V:g} V | "
            f"worst over T (fC) | node | dir | C | source | fall from {REF_VDD_V:g} V | "
            "not ok (all T) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
            *(_minimum_row(m) for m in rows), ""]


def plot_minima(minima: dict[tuple[str, str], list[SupplyMinimum]], corner: str, at: str,
                path: Path, dpi: int = 80) -> Path | None:
    """Smallest Qcrit over nodes against supply for one corner, one colour per cell: at the
    reference temperature solid, worst over temperature dashed; filled markers ngspice, hollow
    solver/surrogate; log y.  None (no file) if the corner has no ok search."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FuncFormatter, NullFormatter

    cells = sorted(c for c, k in minima if k == corner)
    if not any(m.worst for c in cells for m in minima[(c, corner)]):
        return None
    fig, ax = plt.subplots(figsize=(6.6, 4.2))
    cmap = plt.get_cmap("tab10")
    for i, cell in enumerate(cells):
        colour = cmap(i % 10)
        for attr, ls in (("at_ref", "-"), ("worst", "--")):
            pts = [(m.vdd_V, getattr(m, attr)) for m in minima[(cell, corner)]
                   if getattr(m, attr) is not None and getattr(m, attr).qcrit_fC > 0]
            if not pts:
                continue
            ax.plot([v for v, _ in pts], [s.qcrit_fC for _, s in pts], ls, color=colour, lw=1.2,
                    label=cell if attr == "at_ref" else None)
            for v, s in pts:
                ax.plot(v, s.qcrit_fC, "o", color=colour, ms=3.5,
                        mfc=colour if s.source == "ngspice" else "none")
    ax.set_yscale("log")
    lo, hi = ax.get_ylim()
    plain = FuncFormatter(lambda y, _: f"{y:g}")
    ax.yaxis.set_major_formatter(plain)         # 5, 10, 20 fC rather than 5x10^0
    ax.yaxis.set_minor_formatter(plain if hi < 10 * lo else NullFormatter())
    ax.set_xlabel("supply (V)", fontsize=8)
    ax.set_ylabel("smallest Qcrit over nodes (fC)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3, which="both")
    handles, labels = ax.get_legend_handles_labels()
    handles += [Line2D([], [], color="0.3", ls="-"), Line2D([], [], color="0.3", ls="--")]
    labels += [at, "worst over T"]
    ax.legend(handles, labels, fontsize=6, frameon=False, loc="center left", bbox_to_anchor=(1, 0.5))
    ax.set_title(f"{corner}: smallest Qcrit over nodes and directions (ok searches)\n"
                 f"solid {at}, dashed worst over T; filled = ngspice, hollow = solver/surrogate",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=dpi)
    plt.close(fig)
    return path


def smallest_section(srch: Sequence[Search], out_dir: Path, tag: str = "", dpi: int = 80
                     ) -> list[str]:
    """`## Smallest Qcrit per cell and supply`: its tables, and one plot per corner written into
    out_dir/PLOT_DIR (named relative to out_dir, the report's folder)."""
    ref_t = reference_temp(srch)
    minima = supply_minima(srch, ref_t)
    at = "-" if ref_t is None else f"{ref_t:g} C"
    if ref_t is not None and ref_t != NOMINAL_TEMP_C:
        at += f" (no {NOMINAL_TEMP_C:g} C point in these tables: the nearest)"
    temps = sorted({s.temp_C for s in srch})
    L = ["## Smallest Qcrit per cell and supply", "",
         f"Per cell, process corner and supply: the smallest Qcrit over all the cell's nodes and "
         f"both directions at {at}, and the worst (smallest) over every temperature of the "
         f"tables ({', '.join(f'{t:g}' for t in temps)} C), each with the node, direction (and "
         f"temperature) that has it and its source (ngspice: simulated; solver, surrogate: model "
         f"values). Fall from {REF_VDD_V:g} V = 100 x (Qcrit({REF_VDD_V:g} V) - Qcrit(V)) / "
         f"Qcrit({REF_VDD_V:g} V), each of the same quantity; blank without a {REF_VDD_V:g} V "
         f"value. Only ok searches count: a censored one has no upset up to {Q_MAX_FC:g} fC (above "
         "every value here), and the others have no Qcrit; the last column counts both kinds "
         "(see the next two sections).", ""]
    plot_dir = Path(out_dir) / PLOT_DIR
    plot_dir.mkdir(parents=True, exist_ok=True)
    for corner in sorted({k for _, k in minima}):
        p = plot_minima(minima, corner, at, plot_dir / f"qcrit_min_vs_vdd_{corner}{tag}.png", dpi)
        if p is None:
            L += [f"{corner}: no ok search, nothing to plot.", ""]
        else:
            L += [f"![{corner} smallest Qcrit vs supply]({_relative(p, out_dir)})", ""]
    for (cell, corner), rows in minima.items():
        L += _minima_table(cell, corner, rows, at)
    return L


# --------------------------------------------------------------------------------------------
# 2. unwritable and 3. censored searches


def _cell_text(text: str) -> str:
    """text fit for one markdown table cell."""
    return " ".join(text.split()).replace("|", "\\|")


def _nodes_text(ss: Sequence[Search]) -> str:
    """'Q (1to0, 0to1), QB (1to0)': the nodes of ss with their directions."""
    by: dict[str, list[str]] = defaultdict(list)
    for s in ss:
        if s.direction not in by[s.node]:
            by[s.node].append(s.direction)
    return ", ".join(f"{n} ({', '.join(d)})" for n, d in sorted(by.items()))


def unwritable_section(srch: Sequence[Search]) -> list[str]:
    """`## Where the cells stop working`: the unwritable searches, one line per (cell, corner,
    V, T)."""
    L = ["## Where the cells stop working", ""]
    groups: dict[tuple, list[Search]] = defaultdict(list)
    for s in srch:
        if s.status == "unwritable":
            groups[(s.cell, s.corner, s.vdd_V, s.temp_C)].append(s)
    if not groups:
        return L + ["No search is unwritable: every cell holds the written bit at every point of "
                    "these tables.", ""]
    n = sum(len(g) for g in groups.values())
    L += [f"A search is unwritable where the latch does not hold the written bit within the "
          f"longest write phase tried ({t_phase_max_ns() / 1e3:g} us): the cell does not work "
          f"there as a register, whatever the strike. Unwritable searches: {n}, at {len(groups)} "
          "points (cell, corner, V, T):", ""]
    where: dict[tuple, dict[float, list[float]]] = defaultdict(lambda: defaultdict(list))
    for cell, corner, v, t in sorted(groups):
        where[(cell, corner)][v].append(t)
    for (cell, corner), by_v in where.items():
        L.append(f"- **{cell} {corner}**: " + "; ".join(
            f"{v:g} V at {', '.join(f'{t:g}' for t in ts)} C" for v, ts in by_v.items()))
    L += ["", "| cell | corner | V | C | searches | nodes (direction) | message (first) |",
          "|---|---|---|---|---|---|---|"]
    for (cell, corner, v, t), ss in sorted(groups.items()):
        L.append(f"| {cell} | {corner} | {v:g} | {t:g} | {len(ss)} | {_nodes_text(ss)} | "
                 f"{_cell_text(ss[0].message or '')} |")
    return L + [""]


def _points_text(points: set[tuple[float, float]]) -> str:
    """'-50 C: 1.2, 1.5 V; 27 C: 1.5 V' for a set of (V, C) points."""
    by_t: dict[float, list[float]] = defaultdict(list)
    for v, t in sorted(points):
        by_t[t].append(v)
    return "; ".join(f"{t:g} C: {', '.join(f'{v:g}' for v in vs)} V" for t, vs in sorted(by_t.items()))


def censored_section(srch: Sequence[Search]) -> list[str]:
    """`## Censored`: per cell, corner and direction, the (V, T) points where a strike of up to
    Q_MAX_FC upsets no node; nodes censored at the same points share a line."""
    L = ["## Censored", ""]
    by: dict[tuple, dict[str, set]] = defaultdict(lambda: defaultdict(set))
    for s in srch:
        if s.status == "censored":
            by[(s.cell, s.corner, s.direction)][s.node].add((s.vdd_V, s.temp_C))
    if not by:
        return L + [f"No search is censored: at every point searched a strike of at most "
                    f"{Q_MAX_FC:g} fC upsets the node, or the search has another status.", ""]
    n = sum(len(p) for nodes in by.values() for p in nodes.values())
    L += [f"Censored searches: {n}, with no upset up to Q_max = {Q_MAX_FC:g} fC: there a strike on "
          f"the node in that direction cannot upset the cell (its Qcrit lies above {Q_MAX_FC:g} fC). Nodes "
          "censored at the same points share a line; every search is also in the full list "
          "further down.", "",
          "| cell | corner | dir | nodes | searches | where (C: V) |", "|---|---|---|---|---|---|"]
    for (cell, corner, d), nodes in sorted(by.items()):
        shared: dict[frozenset, list[str]] = defaultdict(list)
        for node, pts in sorted(nodes.items()):
            shared[frozenset(pts)].append(node)
        for pts, nn in sorted(shared.items(), key=lambda kv: kv[1]):
            L.append(f"| {cell} | {corner} | {d} | {', '.join(nn)} | {len(pts) * len(nn)} | "
                     f"{_points_text(set(pts))} |")
    return L + [""]


def answer_sections(srch: Sequence[Search], out_dir: Path, tag: str = "", dpi: int = 80
                    ) -> list[str]:
    """The three sections' markdown lines, in order (plots written into out_dir/PLOT_DIR)."""
    return (smallest_section(srch, out_dir, tag, dpi) + unwritable_section(srch)
            + censored_section(srch))
