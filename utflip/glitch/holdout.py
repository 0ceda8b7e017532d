"""The glitch tables' interpolation against direct ngspice (issue 12 item 4): per strike of a
table, at the geometric midpoint of every two neighbouring glitching rows (threshold, grid and
refine rows; charges no row was run at), the width the table gives there (table.interpolate_width:
linear in log Q) against a fresh ngspice run, on widths above GLITCH_INTERP_MIN_WIDTH_PS; worst
|error| per cell within GLITCH_INTERP_MAX_PCT (gates.glitch_interp_ok).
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
    cell: str
    where: str
    q_fc: float
    table_ps: float
    ngspice_ps: float

    @property
    def err_pct(self) -> float:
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
        if g.status == "ok" and g.width_s * 1e12 > spec.GLITCH_INTERP_MIN_WIDTH_PS:
            out.append(HoldoutPoint(cell_name, f"{vdd} V {temp} C {inputs} {direction}", q,
                                    interpolate_width(q, pts) * 1e12, g.width_s * 1e12))
    return out


def holdout(kit: Kit, rows: list[dict], outputs: dict[str, str], cache_path: Path, jobs: int) -> list[HoldoutPoint]:
    """Every holdout point of the rows (outputs: cell -> its output pin), a task per strike."""
    tasks = [(kit, cache_path, key, rs, outputs[key[0]]) for key, rs in strikes(rows).items()]
    return [p for got in run_tasks(_task, tasks, jobs, "glitch holdout") for p in got]


def worst_point(points: list[HoldoutPoint]) -> HoldoutPoint | None:
    """The point of the largest |error| (None without points)."""
    return max(points, key=lambda p: p.err_pct, default=None)


def holdout_passes(points: list[HoldoutPoint]) -> bool:
    """The cell's worst point within gates.glitch_interp_ok (no point: fails)."""
    worst = worst_point(points)
    return worst is not None and glitch_interp_ok(worst.err_pct)


def holdout_line(cell: str, points: list[HoldoutPoint]) -> str:
    worst = worst_point(points)
    if worst is None:
        return f"glitch_holdout cell={cell} points=0 worst_err_pct=nan ok=no"
    return (f"glitch_holdout cell={cell} points={len(points)} worst_err_pct={worst.err_pct:.3g} "
            f"ok={'yes' if glitch_interp_ok(worst.err_pct) else 'no'} (at {worst.where} {worst.q_fc:.4g} fC: table "
            f"{worst.table_ps:.4g} ps, ngspice {worst.ngspice_ps:.4g} ps)")
