"""The glitch tables' interpolation against direct ngspice (issue 12 item 4): per strike of a
table, at the geometric midpoint of every two neighbouring glitching rows (threshold, grid and
refine rows; charges no row was run at), the width the table gives there (table.interpolate_width:
linear in log Q) against a fresh ngspice run, on widths above GLITCH_INTERP_MIN_WIDTH_PS; worst
|error| per cell within GLITCH_INTERP_MAX_PCT (gates.glitch_interp_ok).

Every midpoint is one of three (HoldoutPoint.kind):
- 'compared': ngspice 'ok' with a width above the floor: an error;
- 'below_floor': ngspice 'ok' with a width at or below the floor, or 'no_glitch' where the table's
  width is at or below it too (both under the floor: outside the bound, counted and printed);
- 'unjudged': any other outcome ('unrecovered', or 'no_glitch' where the table reads a width above
  the floor): a point the check could not compare, a failure of the check (holdout_ok).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from ..gates import glitch_interp_ok
from ..kit import Kit
from ..liberty.combinational import cell_layout
from ..liberty.model import OperatingPoint
from ..liberty.runs import LibRunner
from ..liberty.work import run_tasks
from ..netlist import read_cell
from .deck import Load
from .measure import measure_glitch
from .table import interpolate_width

GLITCHING = ("ok", "threshold", "refine")


@dataclass(frozen=True)
class HoldoutPoint:
    """A midpoint: the table's width there, ngspice's width and status (ps)."""

    cell: str
    where: str
    q_fc: float
    table_ps: float
    ngspice_ps: float
    ngspice_status: str = "ok"

    @property
    def kind(self) -> str:
        """'compared', 'below_floor' or 'unjudged' (module doc)."""
        floor = spec.GLITCH_INTERP_MIN_WIDTH_PS
        if self.ngspice_status == "ok":
            return "compared" if self.ngspice_ps > floor else "below_floor"
        if self.ngspice_status == "no_glitch" and self.table_ps <= floor:
            return "below_floor"
        return "unjudged"

    @property
    def err_pct(self) -> float:
        """|table - ngspice| in % of ngspice; NaN where the point is not compared."""
        if self.kind != "compared":
            return float("nan")
        return 100.0 * abs(self.table_ps - self.ngspice_ps) / self.ngspice_ps


def _load(text: str) -> Load:
    if text.endswith("fF"):
        return Load(capacitance_f=float(text[:-2]) * 1e-15)
    reg, pin = text.split(".")
    return Load(register=reg, pin=pin)


def strikes(rows: list[dict]) -> dict[tuple, list[dict]]:
    """The table's rows per strike (cell, corner, netlist, vdd, temp, inputs, direction, load)."""
    out: dict[tuple, list[dict]] = {}
    for r in rows:
        key = (r["cell"], r["corner"], r["netlist"], r["vdd_V"], r["temp_C"], r["inputs"], r["direction"], r["load"])
        out.setdefault(key, []).append(r)
    return out


def _task(kit: Kit, cache_path: Path, key: tuple, rows: list[dict], output: str) -> list[HoldoutPoint]:
    cell_name, corner, netlist, vdd, temp, inputs, direction, load_text = key
    op = OperatingPoint(corner, float(vdd), float(temp), netlist)
    cell = read_cell(kit.cell_spice, cell_name)
    layout = cell_layout(kit, cell, op, cache_path)
    runner = LibRunner(kit, Path(cache_path))
    levels = {a.split("=")[0]: int(a.split("=")[1]) for a in inputs.split()}
    # one point per charge: the threshold row can fall on a grid charge (the bisection found nothing below it)
    pts = sorted({float(r["q_fC"]): float(r["width_ps"]) * 1e-12 for r in rows if r["status"] in GLITCHING}.items())
    out = []
    for (q1, _), (q2, _) in zip(pts, pts[1:]):
        q = math.sqrt(q1 * q2)
        g = measure_glitch(runner, kit, cell, op, levels, output, direction, q, _load(load_text), layout)
        out.append(HoldoutPoint(cell_name, f"{vdd} V {temp} C {inputs} {direction}", q,
                                interpolate_width(q, pts) * 1e12, g.width_s * 1e12, g.status))
    return out


def holdout(kit: Kit, rows: list[dict], outputs: dict[str, str], cache_path: Path, jobs: int) -> list[HoldoutPoint]:
    """Every holdout point of the rows (outputs: cell -> its output pin), a task per strike."""
    tasks = [(kit, cache_path, key, rs, outputs[key[0]]) for key, rs in strikes(rows).items()]
    return [p for got in run_tasks(_task, tasks, jobs, "glitch holdout") for p in got]


def worst_point(points: list[HoldoutPoint]) -> HoldoutPoint | None:
    """The compared point of the largest |error| (None without one)."""
    return max((p for p in points if p.kind == "compared"), key=lambda p: p.err_pct, default=None)


def holdout_ok(points: list[HoldoutPoint]) -> bool:
    """No unjudged point, at least one compared, the worst compared error within the gate."""
    worst = worst_point(points)
    return worst is not None and not any(p.kind == "unjudged" for p in points) and glitch_interp_ok(worst.err_pct)


def holdout_lines(cell: str, points: list[HoldoutPoint]) -> list[str]:
    """A FAIL line per unjudged point, then the cell's line (points: the compared ones)."""
    out = [f"FAIL glitch_holdout cell={cell} unjudged at {p.where} {p.q_fc:.4g} fC: table {p.table_ps:.4g} ps, "
           f"ngspice {p.ngspice_status}" for p in points if p.kind == "unjudged"]
    comp = [p for p in points if p.kind == "compared"]
    counts = (f"points={len(comp)} below_floor={sum(p.kind == 'below_floor' for p in points)} "
              f"unjudged={len(out)}")
    worst = worst_point(points)
    if worst is None:
        return out + [f"glitch_holdout cell={cell} {counts} worst_err_pct=nan ok=no"]
    return out + [f"glitch_holdout cell={cell} {counts} worst_err_pct={worst.err_pct:.3g} "
                  f"ok={'yes' if holdout_ok(points) else 'no'} (at {worst.where} {worst.q_fc:.4g} fC: table "
                  f"{worst.table_ps:.4g} ps, ngspice {worst.ngspice_ps:.4g} ps)"]
