"""Report section: what the extracted layout does to Qcrit, node by node.

From the rows of a folder holding both netlists' tables: per cell, struck node and direction, the
extracted/plain Qcrit ratio at REPORT_VDDS_V and REPORT_TEMP_C, beside the parasitic capacitance
Magic adds on that node (the tables' node_cap_fF, fF), so that a reader sees which wiring moves
which node; and a plot of the ratio against that capacitance.
"""

from __future__ import annotations

from pathlib import Path
from typing import Sequence

from .tables import Row

REPORT_VDDS_V = (0.7, 1.0, 1.5)   # issue 11 item 5
REPORT_TEMP_C = 27.0

Key = tuple  # (cell, corner, vdd_V, temp_C, node, direction)


def _searches(rows: Sequence[Row]) -> dict[Key, Row]:
    """The first row of each search (rows of one search share its Qcrit)."""
    out: dict[Key, Row] = {}
    for r in rows:
        out.setdefault((r.cell, r.corner, r.vdd_V, r.temp_C, r.node, r.direction), r)
    return out


def ratios(extracted: Sequence[Row], plain: Sequence[Row]) -> list[tuple[Row, Row, float | None]]:
    """(extracted row, plain row, extracted/plain Qcrit or None where either has no Qcrit) at the
    report's supplies and temperature, for every search present in both netlists."""
    e, p = _searches(extracted), _searches(plain)
    out = []
    for k in sorted(e.keys() & p.keys()):
        if k[3] != REPORT_TEMP_C or not any(abs(k[2] - v) < 1e-9 for v in REPORT_VDDS_V):
            continue
        a, b = e[k], p[k]
        ok = a.status == "ok" and b.status == "ok"
        out.append((a, b, a.qcrit_fC / b.qcrit_fC if ok else None))
    return out


def _plot(pts: list[tuple[Row, Row, float | None]], path: Path, dpi: int = 80) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4))
    for v, colour in zip(REPORT_VDDS_V, ("tab:blue", "tab:orange", "tab:green")):
        for d, marker in (("1to0", "v"), ("0to1", "^")):
            xs = [a.node_cap_fF for a, _, q in pts if q is not None and a.direction == d
                  and abs(a.vdd_V - v) < 1e-9 and a.node_cap_fF is not None]
            ys = [q for a, _, q in pts if q is not None and a.direction == d
                  and abs(a.vdd_V - v) < 1e-9 and a.node_cap_fF is not None]
            if xs:
                ax.scatter(xs, ys, c=colour, marker=marker, s=18, label=f"{v:g} V {d}")
    ax.axhline(1.0, color="grey", lw=0.8)
    ax.set_xlabel("Magic's parasitic capacitance on the struck node (fF)")
    ax.set_ylabel("Qcrit extracted / plain")
    ax.set_title(f"Layout against the plain netlist, {REPORT_TEMP_C:g} C")
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=dpi)
    plt.close(fig)
    return path


def layout_section(extracted: Sequence[Row], plain: Sequence[Row], out_dir: Path | None = None,
                   dpi: int = 80) -> tuple[str, str]:
    """('Extracted layout against the plain netlist', markdown); with out_dir, also its plot."""
    pts = ratios(extracted, plain)
    L: list[str] = []
    add = L.append
    add(f"Qcrit on the extracted layout over Qcrit on the kit's plain netlist, same cell, node, "
        f"direction and point, at {', '.join(f'{v:g}' for v in REPORT_VDDS_V)} V and {REPORT_TEMP_C:g} C, "
        "beside the parasitic capacitance Magic extracts on the struck node (wiring to the "
        "substrate and to other nets; the devices' junction areas come on top). Searches without a "
        "Qcrit in either netlist show '-'.")
    add("")
    if not pts:
        add("No search is in both netlists' tables at these points.")
        return ("Extracted layout against the plain netlist", "\n".join(L))
    if out_dir is not None:
        png = _plot(pts, Path(out_dir) / "layout_ratio.png", dpi)
        add(f"![extracted/plain Qcrit against the node's capacitance]({png.name})")
        add("")
    add("| cell | corner | node | dir | Magic C on node (fF) | "
        + " | ".join(f"{v:g} V plain / extracted (fC), ratio" for v in REPORT_VDDS_V) + " |")
    add("|---|---|---|---|---|" + "---|" * len(REPORT_VDDS_V))
    by_node: dict[tuple, dict[float, tuple]] = {}
    for a, b, q in pts:
        by_node.setdefault((a.cell, a.corner, a.node, a.direction, a.node_cap_fF), {})[a.vdd_V] = (a, b, q)
    for (cell, corner, node, d, cap), at in sorted(by_node.items(), key=lambda x: x[0][:4]):
        cells = []
        for v in REPORT_VDDS_V:
            hit = next((x for vv, x in at.items() if abs(vv - v) < 1e-9), None)
            if hit is None or hit[2] is None:
                cells.append("-" if hit is None else f"{hit[1].status} / {hit[0].status}")
            else:
                cells.append(f"{hit[1].qcrit_fC:.4g} / {hit[0].qcrit_fC:.4g}, {hit[2]:.2f}x")
        add(f"| {cell} | {corner} | {node} | {d} | {'-' if cap is None else f'{cap:.2f}'} | "
            + " | ".join(cells) + " |")
    qs = [q for _, _, q in pts if q is not None]
    add("")
    add(f"Ratios over {len(qs)} searches: {min(qs):.2f}x to {max(qs):.2f}x." if qs else "No ratio.")
    return ("Extracted layout against the plain netlist", "\n".join(L))
