"""`utflip report DIR`: a short markdown report with PNG plots, from the Qcrit tables in DIR.

Everything in the report is computed from the `qcrit_*.csv` tables (this project's own runs).
Sections passed in by the caller (wall time, solver-error histograms, holdout errors) are copied
verbatim.  The seed paper, the DIL latch paper (cited by title and section; "seed:LINE" is a line
of its OCR text within the section whose line range the reference documents' index gives: Results
and Discussion, 201-460; Abstract 1-14; Conclusion 461-472), is only compared against, never
required.

Units: supply V, temperature C, charge fC, area um^2, gate length um.
"""

from __future__ import annotations

import csv
import math
import os
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

from .errors import UtflipError
from .probability import SEED, fits_report
from .spec import MODEL_RANGE_C, TEMPS_C, extrapolated
from .tables import Row, read_rows

T_MIN_C, T_MAX_C = MODEL_RANGE_C         # sky130 model range; outside it rows are extrapolated
NOMINAL = (1.0, 27.0)                    # (V, C) point used for "top 3 struck points"
PROB_COLUMNS = ("cell", "corner", "vdd_V", "temp_C", "node", "direction", "drain_device",
                "drain_type", "drain_area_um2", "qcrit_fC", "qs_fC", "rel_probability")

SearchKey = tuple  # (cell, corner, vdd_V, temp_C, node, direction)


def search_key(r: Row) -> SearchKey:
    """Rows of one search share this key (and its qcrit, status and n_transients)."""
    return (r.cell, r.corner, r.vdd_V, r.temp_C, r.node, r.direction)


is_extrapolated = extrapolated


@dataclass(frozen=True)
class Search:
    """One search, i.e. the first row of its group (qcrit, status, source, n_transients)."""
    cell: str
    corner: str
    vdd_V: float
    temp_C: float
    node: str
    direction: str
    qcrit_fC: float | None
    resolution_fC: float | None
    status: str
    source: str
    n_transients: int
    message: str
    n_rows: int
    devices: tuple[str, ...]


def searches(rows: Iterable[Row]) -> list[Search]:
    """One Search per (cell, corner, vdd, temp, node, direction), in first-seen order.

    Raises if the rows of one search disagree on qcrit, status or n_transients (they must share
    one search)."""
    groups: dict[SearchKey, list[Row]] = {}
    for r in rows:
        groups.setdefault(search_key(r), []).append(r)
    out = []
    for key, g in groups.items():
        f = g[0]
        for r in g[1:]:
            if (r.qcrit_fC, r.status, r.n_transients) != (f.qcrit_fC, f.status, f.n_transients):
                raise UtflipError(f"rows of one search disagree: {key} devices "
                                  f"{f.drain_device} and {r.drain_device}")
        out.append(Search(f.cell, f.corner, f.vdd_V, f.temp_C, f.node, f.direction, f.qcrit_fC,
                          f.resolution_fC, f.status, f.source, f.n_transients, f.message, len(g),
                          tuple(r.drain_device for r in g)))
    return out


def load_tables(table_dir: Path, netlist: str | None = None) -> tuple[list[Path], list[Row]]:
    """The qcrit_*.csv tables of table_dir and their rows, of one netlist (None: every netlist)."""
    paths = sorted(Path(table_dir).glob("qcrit_*.csv"))
    if not paths:
        raise UtflipError(f"no qcrit_*.csv tables in {table_dir}")
    got = [(p, [r for r in read_rows(p) if netlist is None or r.netlist == netlist]) for p in paths]
    got = [(p, rr) for p, rr in got if rr]
    if not got:
        raise UtflipError(f"no {netlist}-netlist rows in the qcrit_*.csv tables of {table_dir}")
    return [p for p, _ in got], [r for _, rr in got for r in rr]


def table_netlists(table_dir: Path) -> list[str]:
    """The netlists the folder's tables were made on, sorted."""
    return sorted({r.netlist for r in load_tables(table_dir)[1]})


# --------------------------------------------------------------------------------------------
# Plot data (the ok points only) and plots


def plot_series(srch: Sequence[Search], cell: str, x: str) -> dict[tuple, list[tuple]]:
    """Points plotted for one cell: {(panel, node, direction): [(x, qcrit_fC, source), ...]}.

    x = "vdd": panel is the temperature; x = "temp": panel is the supply.  Only ok searches;
    censored, failed and non_monotonic ones are never plotted as numbers."""
    out: dict[tuple, list[tuple]] = defaultdict(list)
    for s in srch:
        if s.cell != cell or s.status != "ok":
            continue
        if x == "vdd":
            out[(s.temp_C, s.node, s.direction)].append((s.vdd_V, s.qcrit_fC, s.source))
        else:
            out[(s.vdd_V, s.node, s.direction)].append((s.temp_C, s.qcrit_fC, s.source))
    for v in out.values():
        v.sort()
    return dict(out)


def _plot_cell(srch: Sequence[Search], cell: str, x: str, path: Path, dpi: int = 80,
               title: str | None = None) -> Path:
    """Qcrit of cell's ok searches in srch (one process corner) against supply or temperature."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = plot_series(srch, cell, x)
    cell_s = [s for s in srch if s.cell == cell]
    if x == "vdd":
        panels = sorted({s.temp_C for s in cell_s})
        ptitle, xlabel = "{:g} C", "supply (V)"
    else:
        vdds = sorted({s.vdd_V for s in cell_s})
        # at most 3 panels: lowest, middle and highest supply
        panels = sorted({vdds[0], vdds[len(vdds) // 2], vdds[-1]})
        ptitle, xlabel = "{:g} V", "temperature (C)"
    series = sorted({(n, d) for (_, n, d) in data})
    nodes = sorted({n for n, _ in series})
    cmap = plt.get_cmap("tab20")
    colour = {k: cmap(nodes.index(k[0]) % 20) for k in series}
    n = len(panels)
    ncol = min(n, 3)
    nrow = math.ceil(n / ncol)
    fig, axes = plt.subplots(nrow, ncol, figsize=(3.6 * ncol + 2.6, 2.8 * nrow + 0.4),
                             sharey=True, squeeze=False)
    for i, p in enumerate(panels):
        ax = axes[i // ncol][i % ncol]
        for k in series:
            pts = data.get((p,) + k, [])
            if not pts:
                continue
            xs = [a for a, _, _ in pts]
            ys = [b for _, b, _ in pts]
            ls = "-" if k[1] == "1to0" else "--"
            ax.plot(xs, ys, ls, color=colour[k], lw=1.2, label=f"{k[0]} {k[1]}")
            sim = [(a, b) for a, b, src in pts if src == "ngspice"]
            mod = [(a, b) for a, b, src in pts if src != "ngspice"]
            if sim:
                ax.plot(*zip(*sim), "o", color=colour[k], ms=3.5)
            if mod:
                ax.plot(*zip(*mod), "o", mfc="none", color=colour[k], ms=3.5)
        if x == "temp":  # the model range limits, where the data reach beyond them
            ts = [s.temp_C for s in cell_s]
            for t in (T_MIN_C, T_MAX_C):
                if min(ts) < t < max(ts):
                    ax.axvline(t, color="0.6", lw=0.8, ls=":")
        ax.set_title(ptitle.format(p) + (" (extrapolated)" if x == "vdd" and is_extrapolated(p)
                                         else ""), fontsize=9)
        ax.set_xlabel(xlabel, fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        if i % ncol == 0:
            ax.set_ylabel("Qcrit (fC)", fontsize=8)
    for j in range(n, nrow * ncol):
        axes[j // ncol][j % ncol].axis("off")
    handles, labels = axes[0][0].get_legend_handles_labels()
    seen = dict(zip(labels, handles))
    for row in axes:
        for ax in row:
            h, l = ax.get_legend_handles_labels()
            for a, b in zip(l, h):
                seen.setdefault(a, b)
    if seen:
        fig.legend(list(seen.values()), list(seen.keys()), loc="center right", fontsize=6,
                   title="node dir", title_fontsize=7, frameon=False)
    fig.suptitle(f"{title or cell}: Qcrit vs {'supply' if x == 'vdd' else 'temperature'} "
                 "(ok points only)\nfilled = ngspice, hollow = solver/surrogate; "
                 "solid 1to0, dashed 0to1", fontsize=8)
    fig.tight_layout(rect=(0, 0, 1 - 2.4 / (3.6 * ncol + 2.6), 0.92))
    fig.savefig(path, dpi=dpi)
    plt.close(fig)
    return path


# --------------------------------------------------------------------------------------------
# Trends of the seed paper


def _ok(srch: Iterable[Search]) -> list[Search]:
    return [s for s in srch if s.status == "ok"]


def supply_trend(srch: Sequence[Search]) -> dict:
    """(a) Qcrit rising with supply: per (cell, corner, node, direction, temp) series of ok points
    over vdd, whether each step to a higher supply raises Qcrit (strictly).

    Returns holds/fails/untestable counts, and the failing series with their worst step
    (largest relative drop), and whether that drop is within the two points' resolution."""
    series: dict[tuple, list[Search]] = defaultdict(list)
    for s in _ok(srch):
        series[(s.cell, s.corner, s.node, s.direction, s.temp_C)].append(s)
    holds, fails, untestable = 0, [], 0
    for key, pts in sorted(series.items()):
        pts.sort(key=lambda s: s.vdd_V)
        if len(pts) < 2:
            untestable += 1
            continue
        worst = None
        for a, b in zip(pts, pts[1:]):
            if b.qcrit_fC <= a.qcrit_fC:
                rel = (b.qcrit_fC - a.qcrit_fC) / a.qcrit_fC
                if worst is None or rel < worst[0]:
                    within = (a.qcrit_fC - b.qcrit_fC) <= ((a.resolution_fC or 0)
                                                          + (b.resolution_fC or 0))
                    worst = (rel, a, b, within)
        if worst is None:
            holds += 1
        else:
            fails.append((key, worst))
    fails.sort(key=lambda f: f[1][0])
    return {"holds": holds, "fails": fails, "untestable": untestable}


def _rel_range(pts: list[Search], attr: str) -> float | None:
    """(Qcrit at the largest attr - Qcrit at the smallest) / Qcrit at the smallest."""
    if len(pts) < 2:
        return None
    pts = sorted(pts, key=lambda s: getattr(s, attr))
    return (pts[-1].qcrit_fC - pts[0].qcrit_fC) / pts[0].qcrit_fC


def temperature_trend(srch: Sequence[Search]) -> dict[str, dict]:
    """(b) per cell: relative change over the temperature range (per node, direction, vdd) vs
    over the supply range (per node, direction, temp); and the series where Qcrit rises with T."""
    out: dict[str, dict] = {}
    by_cell: dict[str, list[Search]] = defaultdict(list)
    for s in _ok(srch):
        by_cell[s.cell].append(s)
    for cell, ss in sorted(by_cell.items()):
        over_t: dict[tuple, list[Search]] = defaultdict(list)
        over_v: dict[tuple, list[Search]] = defaultdict(list)
        for s in ss:
            over_t[(s.corner, s.node, s.direction, s.vdd_V)].append(s)
            over_v[(s.corner, s.node, s.direction, s.temp_C)].append(s)
        rt = {k: _rel_range(v, "temp_C") for k, v in over_t.items()}
        rv = {k: _rel_range(v, "vdd_V") for k, v in over_v.items()}
        rt = {k: v for k, v in rt.items() if v is not None}
        rv = {k: v for k, v in rv.items() if v is not None}
        temps = sorted({s.temp_C for s in ss})
        vdds = sorted({s.vdd_V for s in ss})
        out[cell] = {"rel_T": rt, "rel_V": rv, "temps": temps, "vdds": vdds,
                     "rises_with_T": sorted(((k, v) for k, v in rt.items() if v > 0),
                                            key=lambda kv: -kv[1])}
    return out


def direction_trend(srch: Sequence[Search]) -> dict:
    """(c) 1to0 (NMOS drain) vs 0to1 (PMOS drain) on the same node and point, both ok."""
    by: dict[tuple, dict[str, Search]] = defaultdict(dict)
    for s in _ok(srch):
        by[(s.cell, s.corner, s.vdd_V, s.temp_C, s.node)][s.direction] = s
    pairs = [(k, d["1to0"], d["0to1"]) for k, d in sorted(by.items())
             if "1to0" in d and "0to1" in d]
    holds = [p for p in pairs if p[1].qcrit_fC < p[2].qcrit_fC]
    exc = [p for p in pairs if not p[1].qcrit_fC < p[2].qcrit_fC]
    exc.sort(key=lambda p: p[1].qcrit_fC / p[2].qcrit_fC, reverse=True)
    return {"pairs": len(pairs), "holds": len(holds), "exceptions": exc}


# --------------------------------------------------------------------------------------------
# Probability


def probability_rows(rows: Sequence[Row], qs_ref_fc: dict[str, float], qs_ref_l_um: float,
                     l_um: float = 0.15) -> dict[tuple[str, str], list[dict]]:
    """{(cell, corner): [CSV record, ...]}, one call of relative_upset_probability per cell,
    corner and (vdd, temp) point with all struck-point rows of that point."""
    from .probability import qs_fc, relative_upset_probability
    groups: dict[tuple, list[Row]] = defaultdict(list)
    for r in rows:
        groups[(r.cell, r.corner, r.vdd_V, r.temp_C)].append(r)
    qs = {t: qs_fc(t, l_um, qs_ref_fc[t], qs_ref_l_um) for t in ("nfet", "pfet")
          if qs_ref_fc.get(t) is not None}
    out: dict[tuple[str, str], list[dict]] = defaultdict(list)
    for (cell, corner, vdd, temp), g in sorted(groups.items()):
        probs = relative_upset_probability(g, qs_ref_fc, qs_ref_l_um, l_um)
        for r, p in zip(g, probs):
            out[(cell, corner)].append({
                "cell": cell, "corner": corner, "vdd_V": vdd, "temp_C": temp, "node": r.node,
                "direction": r.direction, "drain_device": r.drain_device,
                "drain_type": r.drain_type, "drain_area_um2": r.drain_area_um2,
                "qcrit_fC": r.qcrit_fC if r.status == "ok" else None,
                "qs_fC": qs.get(r.drain_type), "rel_probability": p,
                "status": r.status, "source": r.source})
    return dict(out)


def _cell_fmt(v: object) -> str:
    if v is None:
        return ""
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


def write_probability_csv(path: Path, recs: list[dict]) -> Path:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(PROB_COLUMNS)
        for r in recs:
            w.writerow([_cell_fmt(r[c]) for c in PROB_COLUMNS])
    return path


# --------------------------------------------------------------------------------------------
# Markdown


def _g(v: float | None, fmt: str = ".4g") -> str:
    return "-" if v is None else format(v, fmt)


def _pct(v: float | None) -> str:
    return "-" if v is None else f"{100 * v:+.1f} %"


def _src_label(source: str) -> str:
    return "" if source == "ngspice" else f" [{source}]"


def _median(v: list[float]) -> float | None:
    if not v:
        return None
    v = sorted(v)
    n = len(v)
    return v[n // 2] if n % 2 else 0.5 * (v[n // 2 - 1] + v[n // 2])


def _relative(path: Path, start: Path) -> str:
    """path named relative to start (the report's folder): reports never name a machine path."""
    return os.path.relpath(Path(path).resolve(), Path(start).resolve())


def _nearest(points: Iterable[tuple[float, float]], target: tuple[float, float]):
    return min(points, key=lambda p: (abs(p[1] - target[1]), abs(p[0] - target[0])))


def write_report(table_dir: Path, out_path: Path | None = None,
                 qs_ref_fc: dict[str, float] | None = None, qs_ref_l_um: float | None = None,
                 l_um: float = 0.15, extra_sections: Sequence[tuple[str, str]] = (),
                 nominal: tuple[float, float] = NOMINAL, dpi: int = 80, netlist: str | None = None,
                 tag: str = "") -> Path:
    """Write report.md (default table_dir/report.md) and its PNGs and probability CSVs beside it.

    qs_ref_fc: reference Qs per drain type ('nfet', 'pfet'), fC, at gate length qs_ref_l_um (um);
    both are inputs and both are needed for the probability section (else it is omitted).
    l_um: the cells' gate length (um).  extra_sections: (title, markdown) pairs copied in as is
    (wall time, solver-error histograms, holdout errors).  nominal: (V, C) point for the
    top-3 struck points (the nearest grid point is used).  netlist: report only the tables' rows
    of that netlist (None: all; the tables must then be of one netlist, reports keep the two apart);
    tag ends the names of the PNGs and CSVs written.  Returns the report path."""
    table_dir = Path(table_dir)
    out_path = Path(out_path) if out_path else table_dir / "report.md"
    out_dir = out_path.parent
    out_dir.mkdir(parents=True, exist_ok=True)
    if (qs_ref_fc is None) != (qs_ref_l_um is None):
        raise UtflipError("the reference Qs needs both qs_ref_fc (fC per drain type) and "
                          "qs_ref_l_um (its gate length, um)")
    paths, rows = load_tables(table_dir, netlist)
    if len({r.netlist for r in rows}) > 1:
        raise UtflipError(f"{table_dir} holds tables of both netlists: report one netlist at a time")
    srch = searches(rows)
    cells = sorted({r.cell for r in rows})
    corners = sorted({r.corner for r in rows})
    vdds = sorted({r.vdd_V for r in rows})
    temps = sorted({r.temp_C for r in rows})
    L: list[str] = []
    add = L.append

    # 1. header ------------------------------------------------------------------------------
    add("# Utflip Qcrit report")
    add("")
    add(f"Tables: {', '.join(p.name for p in paths)} (in `{_relative(table_dir, out_dir)}`, "
        "relative to this report). Every number below is "
        "computed from these tables (this project's runs); rows whose source is `solver` or "
        "`surrogate` are model values, labelled as such.")
    add("")
    add(f"- cells ({len(cells)}): {', '.join(cells)}")
    add(f"- corners: {', '.join(corners)}")
    add(f"- netlist: {rows[0].netlist}"
        + (" (the cells' layout as Magic extracts it: device junction areas and perimeters, parasitic "
           "capacitors)" if rows[0].netlist == "extracted" else " (the kit's cell netlist: W and L only)"))
    add(f"- supply grid (V): {', '.join(f'{v:g}' for v in vdds)}")
    add(f"- temperature grid (C): {', '.join(f'{t:g}' for t in temps)}")
    add(f"- rows: {len(rows)}; searches (cell, corner, V, T, node, direction): {len(srch)}")
    st = defaultdict(int)
    so = defaultdict(int)
    for r in rows:
        st[r.status] += 1
        so[r.source] += 1
    add("- rows by status: " + ", ".join(f"{k} {v}" for k, v in sorted(st.items())))
    add("- rows by source: " + ", ".join(f"{k} {v}" for k, v in sorted(so.items())))
    oks = _ok(srch)
    res = [s.resolution_fC for s in oks if s.resolution_fC is not None]
    rel = [s.resolution_fC / s.qcrit_fC for s in oks
           if s.resolution_fC is not None and s.qcrit_fC]
    if res:
        add(f"- resolution (bracket width) of ok searches: {min(res):.4g} to {max(res):.4g} fC, "
            f"{100 * min(rel):.2f} % to {100 * max(rel):.2f} % of Qcrit")
    else:
        add("- resolution: no ok search with a resolution")
    n_ext = sum(1 for r in rows if is_extrapolated(r.temp_C))
    flagged = sum(1 for r in rows if r.extrapolated)
    ext_temps = [t for t in temps if is_extrapolated(t)]
    add("")
    add(f"**Model range note.** Temperatures below {T_MIN_C:g} C or above {T_MAX_C:g} C (the "
        f"grid's {' and '.join(f'{t:g} C' for t in TEMPS_C if extrapolated(t))}) extrapolate the sky130 "
        f"device models, which are stated for {T_MIN_C:g}..{T_MAX_C:g} C. "
        f"Extrapolated rows in these tables: {n_ext} of {len(rows)}"
        + (f" (at {', '.join(f'{t:g}' for t in ext_temps)} C)" if ext_temps else "")
        + (f"; {flagged} carry extrapolated=true" if flagged != n_ext else "") + ".")
    add("")
    from .answer_report import answer_sections  # imports this module: imported here
    L.extend(answer_sections(srch, out_dir, tag, dpi))

    # 2. plots and non-ok searches -----------------------------------------------------------
    add("## Qcrit against supply and temperature")
    add("")
    add("Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). "
        "Censored, no_state, unwritable, failed and non_monotonic searches are listed below, "
        "never plotted.")
    add("")
    # one pair of plots per cell and process corner (a series joined across corners would zigzag);
    # with a single corner the file names carry no corner
    for cell in cells:
        for corner in corners:
            cs = [s for s in srch if s.cell == cell and s.corner == corner]
            if not cs:
                continue
            ctag, title = ("", cell) if len(corners) == 1 else (f"_{corner}", f"{cell} {corner}")
            ctag += tag
            if len({s.vdd_V for s in cs}) > 1 or len({s.temp_C for s in cs}) == 1:
                p = _plot_cell(cs, cell, "vdd", out_dir / f"qcrit_vs_vdd_{cell}{ctag}.png", dpi, title)
                add(f"![{title} Qcrit vs supply]({p.name})")
                add("")
            if len({s.temp_C for s in cs}) > 1:
                p = _plot_cell(cs, cell, "temp", out_dir / f"qcrit_vs_temp_{cell}{ctag}.png", dpi, title)
                add(f"![{title} Qcrit vs temperature]({p.name})")
                add("")
    bad = [s for s in srch if s.status != "ok"]
    add(f"### Searches without a Qcrit ({len(bad)})")
    add("")
    if bad:
        add("| cell | corner | V | C | node | dir | status | source | message |")
        add("|---|---|---|---|---|---|---|---|---|")
        for s in sorted(bad, key=lambda s: (s.cell, s.status, s.vdd_V, s.temp_C, s.node)):
            add(f"| {s.cell} | {s.corner} | {s.vdd_V:g} | {s.temp_C:g} | {s.node} | "
                f"{s.direction} | {s.status} | {s.source} | {s.message or ''} |")
    else:
        add("None: every search is ok.")
    add("")

    # 3. transients and caller's sections ----------------------------------------------------
    add("## ngspice transients")
    add("")
    add("Sum of n_transients per cell, one row per search (the rows of one search share it).")
    add("")
    add("| cell | searches | transients (all) | by source |")
    add("|---|---|---|---|")
    tot = 0
    for cell in cells:
        cs = [s for s in srch if s.cell == cell]
        t = sum(s.n_transients for s in cs)
        tot += t
        bysrc = defaultdict(int)
        for s in cs:
            bysrc[s.source] += s.n_transients
        add(f"| {cell} | {len(cs)} | {t} | "
            + ", ".join(f"{k} {v}" for k, v in sorted(bysrc.items())) + " |")
    add(f"| **total** | {len(srch)} | {tot} | |")
    add("")
    for title, md in extra_sections:
        add(f"## {title}")
        add("")
        add(md.rstrip())
        add("")

    # 4. seed trends -------------------------------------------------------------------------
    add("## The seed paper's trends, compared (not required)")
    add("")
    add(f"Seed: {SEED} (Results and Discussion; Abstract; Conclusion). These are comparisons of this "
        "project's tables with the paper's "
        "statements about its DIL C-element latch (180 nm); a difference is a finding, not an "
        "error.")
    add("")
    sup = supply_trend(srch)
    nf = len(sup["fails"])
    add("### (a) Qcrit rises with supply")
    add("")
    add("Paper (seed:205-210): \"as voltage increases, the current driving increases, and "
        "therefore the threshold will increase\"; +124 % to +207 % from 0.7 to 1.5 V.")
    add("")
    if sup["holds"] + nf == 0:
        add(f"Not testable: none of the {sup['untestable']} series (cell, node, direction, "
            "temperature) has two ok supply points.")
    else:
        add(f"Series (cell, node, direction, temperature) over the supply grid, ok points only: "
            f"**{sup['holds']} of {sup['holds'] + nf} rise strictly at every step**, {nf} do not"
            + (f"; {sup['untestable']} with fewer than two ok points are not tested" if
               sup["untestable"] else "") + ".")
    if nf:
        nwithin = sum(1 for _, w in sup["fails"] if w[3])
        add("")
        add(f"Of the {nf} counter-examples, {nwithin} have their worst drop within the two "
            "points' resolution (bracket widths summed).")
        add("")
        add("| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |")
        add("|---|---|---|---|---|---|---|---|")
        for (cell, corner, node, d, t), (relc, a, b, within) in sup["fails"][:10]:
            add(f"| {cell} | {node} | {d} | {t:g} | {a.vdd_V:g} -> {b.vdd_V:g} V | "
                f"{a.qcrit_fC:.4g}{_src_label(a.source)} -> {b.qcrit_fC:.4g}"
                f"{_src_label(b.source)} | {_pct(relc)} | {'yes' if within else 'no'} |")
        if nf > 10:
            add(f"| ... {nf - 10} more | | | | | | | |")
    add("")
    tt = temperature_trend(srch)
    add("### (b) a weaker fall with temperature")
    add("")
    add("Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "
        "\"The temperature changes have a smaller effect compared with the voltage changes.\"")
    add("")
    add("Relative change of Qcrit over the temperature range (lowest to highest ok temperature, "
        "at fixed supply) and over the supply range (at fixed temperature), per node and "
        "direction; medians and extremes per cell.")
    add("")
    add("| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | "
        "V range (V) | median dQ/Q over V | min..max over V |")
    add("|---|---|---|---|---|---|---|---|")
    for cell, d in tt.items():
        rt, rv = list(d["rel_T"].values()), list(d["rel_V"].values())
        add(f"| {cell} | {d['temps'][0]:g}..{d['temps'][-1]:g} | {_pct(_median(rt))} | "
            f"{_pct(min(rt)) if rt else '-'}..{_pct(max(rt)) if rt else '-'} | "
            f"{len(d['rises_with_T'])} of {len(rt)} | {d['vdds'][0]:g}..{d['vdds'][-1]:g} | "
            f"{_pct(_median(rv))} | {_pct(min(rv)) if rv else '-'}.."
            f"{_pct(max(rv)) if rv else '-'} |")
    add("")
    weaker = [(c, _median([abs(x) for x in d["rel_T"].values()]),
               _median([abs(x) for x in d["rel_V"].values()])) for c, d in tt.items()]
    testable = [(c, a, b) for c, a, b in weaker if a is not None and b is not None]
    if testable:
        nweak = sum(1 for _, a, b in testable if a < b)
        add(f"Median |change| over temperature smaller than over supply in {nweak} of "
            f"{len(testable)} cells" + "".join(
                f"; {c}: {100 * a:.1f} % vs {100 * b:.1f} %" for c, a, b in testable) + ".")
    else:
        add("Not testable: the tables need at least two temperatures and two supplies.")
    rises = [(c, k, v) for c, d in tt.items() for k, v in d["rises_with_T"]]
    if rises:
        add("")
        add(f"Where Qcrit rises with temperature instead ({len(rises)} series; largest first, "
            "at most 10):")
        add("")
        add("| cell | node | dir | V | change over T |")
        add("|---|---|---|---|---|")
        for c, (corner, node, di, v), x in sorted(rises, key=lambda r: -r[2])[:10]:
            add(f"| {c} | {node} | {di} | {v:g} | {_pct(x)} |")
    add("")
    dt = direction_trend(srch)
    add("### (c) NMOS drains more sensitive than PMOS drains")
    add("")
    add("Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and "
        "temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's "
        "*probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a "
        "high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.")
    add("")
    if dt["pairs"]:
        add(f"1to0 < 0to1 in **{dt['holds']} of {dt['pairs']} pairs "
            f"({100 * dt['holds'] / dt['pairs']:.1f} %)**; exceptions: {len(dt['exceptions'])}.")
        if dt["exceptions"]:
            add("")
            add("| cell | V | C | node | 1to0 (fC) | 0to1 (fC) | ratio |")
            add("|---|---|---|---|---|---|---|")
            for (cell, corner, v, t, node), a, b in dt["exceptions"][:10]:
                add(f"| {cell} | {v:g} | {t:g} | {node} | {a.qcrit_fC:.4g}{_src_label(a.source)}"
                    f" | {b.qcrit_fC:.4g}{_src_label(b.source)} | {a.qcrit_fC / b.qcrit_fC:.3g} |")
            if len(dt["exceptions"]) > 10:
                add(f"| ... {len(dt['exceptions']) - 10} more | | | | | | |")
    else:
        add("No node has both directions ok at the same point.")
    add("")

    # 5. probability -------------------------------------------------------------------------
    add("## Relative upset probability")
    add("")
    if qs_ref_fc is None:
        add("The probability columns are omitted: no reference Qs was given (it is an input, "
            "with its gate length; no value is assumed). The seed paper's gate-length fits, which "
            "scale a reference Qs to the cells' gate length, are printed below all the same.")
        add("")
    else:
        add("The reference Qs is an input given to this report: "
            + ", ".join(f"{t} {q:g} fC" for t, q in sorted(qs_ref_fc.items()))
            + f" at L = {qs_ref_l_um:g} um; scaled to the cells' L = {l_um:g} um by the seed "
            "paper's gate-length fits (below). Probability per row = exp(-Qcrit/Qs) x drain "
            "area / total drain area of the cell's struck-point rows at that point (seed:343-399); "
            "non-ok rows have none but their area counts. A diffusion region shared by two "
            "devices has one row per device (README), so it counts once per device.")
        add("")
        recs = probability_rows(rows, qs_ref_fc, qs_ref_l_um, l_um)
        for (cell, corner), rr in sorted(recs.items()):
            p = write_probability_csv(out_dir / f"upset_probability_{cell}_{corner}{tag}.csv", rr)
            pts = {(r["vdd_V"], r["temp_C"]) for r in rr}
            nv, nt = _nearest(pts, nominal)
            top = sorted((r for r in rr if (r["vdd_V"], r["temp_C"]) == (nv, nt)
                          and r["rel_probability"] is not None),
                         key=lambda r: -r["rel_probability"])[:3]
            add(f"**{cell} {corner}** ({p.name}); top 3 struck points at {nv:g} V, {nt:g} C:")
            add("")
            add("| node | dir | device | type | area (um2) | Qcrit (fC) | Qs (fC) | rel. prob. |")
            add("|---|---|---|---|---|---|---|---|")
            for r in top:
                add(f"| {r['node']} | {r['direction']} | {r['drain_device']} | {r['drain_type']} | "
                    f"{r['drain_area_um2']:g} | {r['qcrit_fC']:.4g}{_src_label(r['source'])} | "
                    f"{r['qs_fC']:.4g} | {r['rel_probability']:.4g} |")
            add("")
    add(fits_report((l_um, 0.18)).replace("# Qs gate-length fits", "### Qs gate-length fits")
        .replace("\n## ", "\n#### "))
    out_path.write_text("\n".join(L).rstrip() + "\n")
    return out_path
