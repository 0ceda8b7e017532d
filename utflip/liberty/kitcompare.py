"""The spine's cells against the kit's own tables (issue 14 item 2).

At tt 1.8 V, 25 C the kit has sky130_fd_sc_hd__tt_025C_1v80.lib (spec.LIBERTY_KIT_LIBRARY), read
in place to compare only: nothing of it is copied or written. Each of its tables of the cells
asked for (readback.read_cell on the kit's cell group, in the kit's units) is compared, at the
kit's own index points, with this project's ngspice measurement there on the netlist asked for
(extracted or plain): the same measurements as the entry checks (entries.py with at=on_index:
transients at each index pair for the delay and transition tables and CLK->Q, bracketed
bisections for setup, hold and the pulse widths by the kit's 10 % criterion, the charge of each
input's ramp for the pin capacitances (rise and fall; not `capacitance`, which the kit writes as
their mean and this project as the larger), operating points converged in gmin for the leakage states
the kit lists). The error of a point is ours against the kit's: |ours - kit| in % of |kit|,
floored for a time value by a tenth of the point's input transition (gates.liberty_entry_err_pct
with the kit as the reference). Per entry type the median and the worst over every cell and
point; the gate is the median (gates.kit_median_ok: 10 % extracted, 25 % plain; the rising outputs
on the extracted layout 20 %, the project's class bound with its measured reason in spec.py). Only
what `utflip liberty` writes is compared (leftout.py: no left-out type or cell). A point without
both values (missing or not finite: its error NaN) fails its entry type, and so does a type a kit
cell has tables for but no point of (entries.expected_entries): never a point fewer.
"""

from __future__ import annotations

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from ..gates import kit_median_bound_pct, kit_median_ok, liberty_entry_err_pct
from ..kit import LIBRARY, Kit
from . import readback
from .entries import (ENTRY_TYPES, combinational_points, expected_entries, flop_points, is_capacitance_point, on_index,
                      value_text)
from .leftout import written_cell
from .model import Cell, OperatingPoint
from .reader import Liberty


def kit_library_path(kit: Kit) -> Path:
    """The kit's tt_025C_1v80 Liberty, where it lies."""
    return kit.root / "libs.ref" / LIBRARY / "lib" / spec.LIBERTY_KIT_LIBRARY


def kit_cells(kit: Kit, names: list[str]) -> list[Cell]:
    """The kit's cells as model.Cell (SI units), read in place."""
    lib = Liberty(kit_library_path(kit))
    units = readback._Units(lib.header)
    return [readback.read_cell(lib.cell(f"{LIBRARY}__{n}"), lib.templates, units, set()) for n in names]


@dataclass(frozen=True)
class KitPoint:
    """One comparison at a kit index point: entry type, cell, where, our ngspice value and the
    kit's (SI), our error against the kit's (%)."""

    entry: str
    cell: str
    where: str
    ours: float
    kit: float
    err_pct: float


def written_kit_cells(kit: Kit, names: list[str], netlist: str) -> list[Cell]:
    """The kit's cells with only what `utflip liberty` writes on the netlist (leftout.written_cell:
    no left-out entry type, no cell left out as a whole)."""
    return [c for c in (written_cell(k, netlist) for k in kit_cells(kit, names)) if c is not None]


def kit_points(kit: Kit, names: list[str], netlist: str, cache_path: Path, jobs: int) -> list[KitPoint]:
    """Every table the library writes of the kit's cells (written_kit_cells) at the kit's own index
    points against our measurement there."""
    op = OperatingPoint(*spec.LIBERTY_KIT_POINT, netlist)
    out: list[KitPoint] = []
    for cell in written_kit_cells(kit, names, netlist):
        fn = flop_points if cell.ff is not None else combinational_points
        for p in fn(kit, cell, op, Path(cache_path), jobs, at=on_index):
            if is_capacitance_point(p):  # the kit's `capacitance` is its rise and fall's mean
                continue
            out.append(KitPoint(p.entry, p.cell, p.where, p.ngspice, p.library, kit_err_pct(p.ngspice, p.library,
                                                                                           p.transition_s)))
    return out


def kit_err_pct(ours: float | None, kit_value: float | None, transition_s: float | None) -> float:
    """Our error against the kit's value (%, the gate's); NaN where either value is missing or not finite."""
    if ours is None or kit_value is None or not (math.isfinite(ours) and math.isfinite(kit_value)):
        return float("nan")
    return liberty_entry_err_pct(ours, kit_value, transition_s)


@dataclass(frozen=True)
class KitSummary:
    """An entry type on one netlist: the median |error| (%) and the worst point over the points
    compared (NaN and None without one), the count of every point, those not compared (NaN) and
    the cells expected to have points and without."""

    entry: str
    netlist: str
    median_pct: float
    worst: KitPoint | None
    points: int
    unjudged: int = 0
    missing: tuple[str, ...] = ()

    @property
    def ok(self) -> bool:
        return not self.unjudged and not self.missing and kit_median_ok(self.median_pct, self.netlist, self.entry)


def summarise_kit(points: list[KitPoint], netlist: str,
                  expected: list[tuple[str, str]] | None = None) -> list[KitSummary]:
    """Per entry type (ENTRY_TYPES order, those present or expected: (entry, cell) pairs)."""
    out = []
    for entry in ENTRY_TYPES:
        pts = [p for p in points if p.entry == entry]
        missing = tuple(sorted({c for e, c in expected or () if e == entry} - {p.cell for p in pts}))
        if pts or missing:
            comp = [p for p in pts if not math.isnan(p.err_pct)]
            out.append(KitSummary(entry, netlist, statistics.median(p.err_pct for p in comp) if comp else float("nan"),
                                  max(comp, key=lambda p: p.err_pct, default=None), len(pts), len(pts) - len(comp),
                                  missing))
    return out


def kit_line(s: KitSummary) -> str:
    w = s.worst
    bound = kit_median_bound_pct(s.netlist, s.entry)
    gaps = ((f", {s.unjudged} without a value" if s.unjudged else "")
            + (f", no point for {', '.join(s.missing)}" if s.missing else ""))
    head = f"{'pass' if s.ok else 'FAIL'} kit {s.netlist}: {s.entry} median {s.median_pct:.2f} % (bound {bound:g} %), "
    if w is None:
        return head + f"over {s.points} points{gaps}"
    return head + (f"worst {w.err_pct:.2f} % over {s.points} points{gaps} ({w.cell} {w.where}: "
                   f"ours {value_text(s.entry, w.ours)}, kit {value_text(s.entry, w.kit)})")


def kit_report_text(by_netlist: dict[str, list[KitSummary]]) -> str:
    """A markdown section: per entry type, median and worst per netlist."""
    nets = list(by_netlist)
    rows = ["## Against the kit's tt_025C_1v80 tables, at the kit's own index points", "",
            f"The kit's `{spec.LIBERTY_KIT_LIBRARY}` read in place (nothing copied); our ngspice measurement at "
            "each of its index points; |ours - kit| in % of the kit's value (time values floored at a tenth of "
            "the point's input transition). Bound on the median: "
            + ", ".join(f"{n} {spec.LIBERTY_KIT_MEDIAN_MAX_PCT[n]:g} %" for n in nets)
            + (f" (rising outputs on the extracted layout {spec.LIBERTY_KIT_RISE_EXTRACTED_MAX_PCT:g} %, the "
               "project's class bound: utflip/spec.py)" if "extracted" in nets else "") + ".", "",
            "| entry type | " + " | ".join(f"{n}: points | median % | worst % | worst at" for n in nets) + " |",
            "|---|" + "---:|---:|---:|---|" * len(nets)]
    by_entry = {n: {s.entry: s for s in sums} for n, sums in by_netlist.items()}
    for entry in ENTRY_TYPES:
        cells = []
        for n in nets:
            s = by_entry[n].get(entry)
            gaps = "" if s is None else ((f"; {s.unjudged} without a value" if s.unjudged else "")
                                         + (f"; no point for {', '.join(s.missing)}" if s.missing else ""))
            cells.append("- | - | - | -" if s is None else
                         f"{s.points} | {s.median_pct:.2f} (FAIL) | - | {gaps[2:]}" if s.worst is None else
                         f"{s.points} | {s.median_pct:.2f}{'' if s.ok else ' (FAIL)'} | {s.worst.err_pct:.2f} | "
                         f"{s.worst.cell} {s.worst.where}: ours {value_text(entry, s.worst.ours)}, "
                         f"kit {value_text(entry, s.worst.kit)}{gaps}")
        if any(c != "- | - | - | -" for c in cells):
            rows.append(f"| {entry} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def signed_pct(p: KitPoint) -> float:
    """(ours - kit) in % of |kit| (no floor: the sign and size of a systematic offset)."""
    return 100.0 * (p.ours - p.kit) / abs(p.kit) if p.kit else float("nan")


def per_cell_text(by_netlist: dict[str, list[KitPoint]]) -> str:
    """A markdown table: per entry type and cell, the median |error| and the median signed error
    (ours - kit, % of the kit's) on each netlist: where an offset lies."""
    nets = list(by_netlist)
    rows = ["### Per cell: median |error| and median signed error (ours - kit)", "",
            "| entry type | cell | " + " | ".join(f"{n} median \\|err\\| % | {n} median signed %" for n in nets) + " |",
            "|---|---|" + "---:|---:|" * len(nets)]
    keys = sorted({(p.entry, p.cell) for pts in by_netlist.values() for p in pts},
                  key=lambda k: (ENTRY_TYPES.index(k[0]), k[1]))
    for entry, cell in keys:
        cols = []
        for n in nets:
            pts = [p for p in by_netlist[n] if (p.entry, p.cell) == (entry, cell) and not math.isnan(p.err_pct)]
            cols.append(f"{statistics.median(p.err_pct for p in pts):.2f} | {statistics.median(signed_pct(p) for p in pts):+.2f}"
                        if pts else "- | -")
        rows.append(f"| {entry} | {cell} | " + " | ".join(cols) + " |")
    return "\n".join(rows) + "\n"


def run_kit_comparison(kit: Kit, names: list[str], netlists: list[str], cache_path: Path, jobs: int,
                       report: Path | None = None) -> bool:
    """Every entry type on every netlist: one line each, a last summary line; with report, the
    markdown section written there. True when every median is within its bound."""
    by_netlist, points = {}, {}
    for n in netlists:
        points[n] = kit_points(kit, names, n, cache_path, jobs)
        sums = summarise_kit(points[n], n, expected_entries(written_kit_cells(kit, names, n), n))
        by_netlist[n] = sums
        for s in sums:
            print(kit_line(s), flush=True)
        if not sums:
            print(f"FAIL kit {n}: no entry compared", flush=True)
    ok = bool(netlists) and all(by_netlist.values()) and all(s.ok for sums in by_netlist.values() for s in sums)
    print(f"kit comparison netlists={','.join(netlists)} {'passed' if ok else 'FAILED'}", flush=True)
    if report is not None:
        Path(report).write_text("# Liberty against the kit\n\nMade by `utflip libkit --report FILE.md`.\n\n"
                                + kit_report_text(by_netlist) + "\n" + per_cell_text(points))
    return ok
