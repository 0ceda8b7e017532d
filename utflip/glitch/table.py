"""Glitch-width tables of driver cells (issue 12 item 2): glitch_<cell>_<corner>.csv.

For each cell, supply, temperature and input vector (grouped by the output's state), the output
high is struck 1to0 (its nfets' drains) and the output low 0to1 (its pfets' drains) with each
charge of Q_GRID_FC (log-spaced, 1-100 fC) and at the threshold charge, where the output first
reaches half the supply: bisected in log Q between the largest grid charge without a glitch and
the smallest with one until they are THRESHOLD_RESOLUTION apart (below the grid: from Q_FLOOR_FC;
none up to 100 fC: the threshold row says 'censored'). Between the threshold and the grid's
charges that glitch, the table is refined where it bends (the width climbs steeply just above the
threshold): each interval is probed a third and two thirds of the way along it in log Q (never at
its geometric midpoint, where the holdout check of holdout.py runs), and where the width read off
the table there (linear in log Q between its neighbours, as interpolate_width reads it) is more
than REFINE_FRACTION off, the probes become rows (status 'refine') and the parts are looked at
again, REFINE_DEPTH levels at most. Each row: glitch width at half the supply (ps), peak excursion
(V), status (measure.py), the transients it took. A table written so is unchecked: `utflip glitch
--holdout` checks it (holdout.py), adds refine rows where the check missed, and leaves out what
still misses before it writes the table.
"""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from .. import spec
from ..errors import UtflipError
from ..kit import Kit
from ..liberty.combinational import cell_layout
from ..liberty.function import cell_function
from ..liberty.model import OperatingPoint
from ..liberty.runs import LibRunner
from ..liberty.work import run_tasks
from ..netlist import read_cell
from .deck import Load, struck_devices
from .measure import Glitch, measure_glitch

Q_GRID_FC = tuple(float(q) for q in np.geomspace(*spec.GLITCH_Q_RANGE_FC, 9))   # four per decade
THRESHOLD_RESOLUTION = spec.GLITCH_THRESHOLD_RESOLUTION               # the bisection's hi / lo - 1
Q_FLOOR_FC = 0.01                                                     # the bisection's floor below the grid
REFINE_FRACTION = 0.02                                                # a midpoint off the table by more: a row
REFINE_DEPTH = 4                                                      # splits of an interval at most
REFINE_AT = (1 / 3, 2 / 3)                                            # the probes' places in an interval (log Q)
COLUMNS = ("cell", "corner", "netlist", "vdd_V", "temp_C", "inputs", "output_state", "direction",
           "struck_devices", "load", "q_fC", "width_ps", "peak_V", "status", "source", "n_transients", "extrapolated")


@dataclass(frozen=True)
class Strike:
    """One (cell, operating point, input vector) whose output is struck: levels, output, state."""

    cell: str
    op: OperatingPoint
    levels: tuple[tuple[str, int], ...]
    output: str
    state: int

    @property
    def direction(self) -> str:
        return "1to0" if self.state else "0to1"

    @property
    def inputs_text(self) -> str:
        return " ".join(f"{p}={v}" for p, v in self.levels)


def strikes_of(kit: Kit, cell_name: str, op: OperatingPoint) -> list[Strike]:
    """Every input vector of the cell's (first) output, output high ones first."""
    func = cell_function(read_cell(kit.cell_spice, cell_name))
    out = func.outputs[0]
    rows = [(vec, func.functions[out].truth[vec]) for vec in product((0, 1), repeat=len(func.inputs))]
    return [Strike(cell_name, op, tuple(zip(func.inputs, vec)), out, state)
            for vec, state in sorted(rows, key=lambda r: -r[1])]


def threshold(at, glitches: list[Glitch]) -> tuple[float | None, list[Glitch]]:
    """The threshold charge (fC; None: no glitch up to the grid's top) by log bisection (module
    doc); at(q) measures a strike; the bisection's strikes are returned too."""
    hit = [g for g in glitches if g.status in ("ok", "unrecovered")]
    if not hit:
        return None, []
    hi = min(g.q_fc for g in hit)
    below = [g.q_fc for g in glitches if g.status == "no_glitch" and g.q_fc < hi]
    lo = max(below) if below else Q_FLOOR_FC
    extra = []
    if not below:
        g = at(lo)
        extra.append(g)
        if g.status != "no_glitch":
            raise UtflipError(f"a glitch already at {lo:g} fC: no threshold above the floor")
    while hi / lo - 1 > THRESHOLD_RESOLUTION:
        g = at(math.sqrt(lo * hi))
        extra.append(g)
        lo, hi = (g.q_fc, hi) if g.status == "no_glitch" else (lo, g.q_fc)
    return hi, extra


def interpolate_width(q_fc: float, points: list[tuple[float, float]]) -> float:
    """The width (s) read off a strike's rows at q_fc: linear in log Q between the neighbouring
    glitching rows ((q fC, width s), increasing q; a charge twice, as the threshold row on a grid
    charge, read once); outside them an error."""
    for (q1, w1), (q2, w2) in zip(points, points[1:]):
        if q1 == q_fc:
            return w1
        if q1 < q_fc <= q2:
            return w1 + (w2 - w1) * math.log(q_fc / q1) / math.log(q2 / q1)
    raise UtflipError(f"{q_fc:g} fC lies outside the glitching rows {points[0][0]:g}-{points[-1][0]:g} fC")


def refine(at, glitching: list[Glitch]) -> list[Glitch]:
    """The refine rows (module doc) between consecutive glitching strikes (increasing q)."""
    out = []
    todo = [(a, b, 1) for a, b in zip(glitching, glitching[1:])]
    while todo:
        a, b, depth = todo.pop()
        probes = [at(a.q_fc * (b.q_fc / a.q_fc) ** f) for f in REFINE_AT]
        if any(g.status != "ok" for g in probes):
            continue
        off = [abs(interpolate_width(g.q_fc, [(a.q_fc, a.width_s), (b.q_fc, b.width_s)]) - g.width_s)
               > REFINE_FRACTION * g.width_s for g in probes]
        if any(off):
            out += probes
            if depth < REFINE_DEPTH:
                ends = [a, *probes, b]
                todo += [(x, y, depth + 1) for x, y in zip(ends, ends[1:])]
    return sorted(out, key=lambda g: g.q_fc)


def measured_fields(g: Glitch, status: str) -> dict:
    """A row's columns of one ngspice strike: charge, width, peak, status, source, transients."""
    return {"q_fC": f"{g.q_fc:.6g}", "width_ps": f"{g.width_s * 1e12:.6g}", "peak_V": f"{g.peak_v:.6g}",
            "status": status, "source": "ngspice", "n_transients": g.runs}


def _row(s: Strike, kit_cell, load: Load, g: Glitch, status: str | None = None) -> dict:
    return {"cell": s.cell, "corner": s.op.process, "netlist": s.op.netlist, "vdd_V": f"{s.op.vdd_v:g}",
            "temp_C": f"{s.op.temp_c:g}", "inputs": s.inputs_text, "output_state": s.state, "direction": s.direction,
            "struck_devices": " ".join(struck_devices(kit_cell, s.output, s.direction)), "load": load.text,
            **measured_fields(g, status or g.status), "extrapolated": int(spec.extrapolated(s.op.temp_c))}


def strike_rows(kit: Kit, cache_path: Path, s: Strike, load: Load, layout=None) -> list[dict]:
    """The grid rows and the threshold row of one strike (a task of its own)."""
    cell = read_cell(kit.cell_spice, s.cell)
    runner = LibRunner(kit, Path(cache_path))

    def at(q: float) -> Glitch:
        return measure_glitch(runner, kit, cell, s.op, dict(s.levels), s.output, s.direction, q, load, layout)
    grid = [at(q) for q in Q_GRID_FC]
    q_th, extra = threshold(at, grid)
    rows = [_row(s, cell, load, g) for g in grid]
    if q_th is None:
        top = grid[-1]
        rows.append(_row(s, cell, load, Glitch(top.q_fc, 0.0, top.peak_v, "censored", sum(g.runs for g in grid), 0, 0)))
    else:
        g = next(x for x in grid + extra if x.q_fc == q_th)
        rows.append(_row(s, cell, load, Glitch(q_th, g.width_s, g.peak_v, "threshold", sum(x.runs for x in extra), 0, 0)))
        glitching = [g] + [x for x in grid if x.status == "ok" and x.q_fc > q_th]
        rows += [_row(s, cell, load, x, "refine") for x in refine(at, glitching)]
    return rows


def glitch_table(kit: Kit, cell_name: str, ops: list[OperatingPoint], load: Load, cache_path: Path,
                 jobs: int) -> list[dict]:
    """Every strike of the cell at every operating point, in worker processes (one task a strike)."""
    if not ops:
        raise UtflipError("no operating point")
    cell = read_cell(kit.cell_spice, cell_name)
    layouts = {op.netlist: cell_layout(kit, cell, op, cache_path) for op in ops}  # Magic first, not in workers
    tasks = [(kit, cache_path, s, load, layouts[op.netlist]) for op in ops for s in strikes_of(kit, cell_name, op)]
    got = run_tasks(strike_rows, tasks, jobs, f"glitch {cell_name}")
    return [r for rows in got for r in rows]


def write_table(rows: list[dict], path: Path) -> Path:
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLUMNS)
        w.writeheader()
        w.writerows(rows)
    return path
