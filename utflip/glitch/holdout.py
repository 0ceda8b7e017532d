"""The glitch tables' interpolation against direct ngspice (issue 12 item 4), and the refinement
that mends what misses before a table is written: per strike of a table, at the geometric
midpoint of every two neighbouring glitching rows (threshold, grid and refine rows; charges no
row was run at), the width the table gives there (table.interpolate_width: linear in log Q)
against a fresh ngspice run, on widths above GLITCH_INTERP_MIN_WIDTH_PS; worst |error| within
GLITCH_INTERP_MAX_PCT (gates.glitch_interp_ok).

Every midpoint is one of three (HoldoutPoint.kind):
- 'compared': ngspice 'ok' with a width above the floor: an error;
- 'below_floor': ngspice 'ok' with a width at or below the floor, or 'no_glitch' where the table's
  width is at or below it too (both under the floor: outside the bound, counted and printed);
- 'unjudged': any other outcome ('unrecovered', or 'no_glitch' where the table reads a width above
  the floor): a point the check could not compare, a failure of the check (holdout_ok).
A midpoint misses (HoldoutPoint.missed) when it is unjudged, or compared with an error past the gate.

A strike whose midpoints miss is mended (check_strike), MEND_ROUNDS rounds at most: each missed
compared midpoint's ngspice run becomes a row of the strike (status 'refine', source ngspice: a
charge the table has now seen), and the midpoints of the intervals so made (never simulated) are
checked afresh; midpoints of intervals left as they were keep their runs. An unjudged midpoint has
no width to be a row, so a strike with one is not mended further. A strike that still misses
after that is left out of the table, all its rows (checked_rows), and named on a 'left out:' line;
the cell passes (CellCheck.ok) when no strike was left out and the strikes written hold at least
one compared midpoint, all within the gate.
"""

from __future__ import annotations

import math
import sys
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .. import spec
from ..errors import UtflipError
from ..gates import glitch_interp_ok
from ..kit import Kit
from ..liberty.combinational import cell_layout
from ..liberty.model import OperatingPoint
from ..liberty.runs import LibRunner
from ..liberty.work import run_tasks
from ..netlist import read_cell
from .deck import Load
from .measure import Glitch, measure_glitch
from .table import interpolate_width, measured_fields

GLITCHING = ("ok", "threshold", "refine")
MEND_ROUNDS = 3   # rounds of refinement at a strike's missed midpoints, at most

Measure = Callable[[float], Glitch]   # a strike's ngspice run at a charge (fC)


class StrikeKey(NamedTuple):
    """One strike of a table: the columns its rows share."""

    cell: str
    corner: str
    netlist: str
    vdd_V: str
    temp_C: str
    inputs: str
    direction: str
    load: str

    @property
    def where(self) -> str:
        return f"{self.vdd_V} V {self.temp_C} C {self.inputs} {self.direction}"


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

    @property
    def missed(self) -> bool:
        """Unjudged, or compared with an error past the gate (a NaN error too)."""
        return self.kind == "unjudged" or (self.kind == "compared" and not glitch_interp_ok(self.err_pct))


def worst_point(points: list[HoldoutPoint]) -> HoldoutPoint | None:
    """The compared point of the largest |error|, a NaN error above any (None without one)."""
    def rank(p: HoldoutPoint) -> tuple[bool, float, float]:
        nan = math.isnan(p.err_pct)
        return nan, 0.0 if nan else p.err_pct, -p.q_fc
    return max((p for p in points if p.kind == "compared"), key=rank, default=None)


@dataclass(frozen=True)
class StrikeCheck:
    """One strike's check: the midpoints of its last rows, the rows mending added (table rows,
    status 'refine') and the mending rounds it took."""

    key: StrikeKey
    points: tuple[HoldoutPoint, ...]
    added: tuple[dict, ...]
    rounds: int

    @property
    def passed(self) -> bool:
        return not any(p.missed for p in self.points)

    @property
    def worst(self) -> HoldoutPoint | None:
        """The unjudged midpoint of the smallest charge, else the compared one of the largest error."""
        unjudged = [p for p in self.points if p.kind == "unjudged"]
        return min(unjudged, key=lambda p: p.q_fc) if unjudged else worst_point(list(self.points))

    def left_out_line(self) -> str:
        k, w = self.key, self.worst
        if w is None:
            raise UtflipError(f"{k.cell} {k.where}: a strike without a missed midpoint is not left out")
        what = (f"unjudged: table {w.table_ps:.4g} ps, ngspice {w.ngspice_status}" if w.kind == "unjudged"
                else f"table {w.table_ps:.4g} ps, ngspice {w.ngspice_ps:.4g} ps")
        return (f"left out: cell={k.cell} vdd_V={k.vdd_V} temp_C={k.temp_C} inputs={k.inputs.replace(' ', ',')} "
                f"direction={k.direction} worst_err_pct={w.err_pct:.4g} at {w.q_fc:.4g} fC ({what}; "
                f"rounds={self.rounds})")


def _load(text: str) -> Load:
    if text.endswith("fF"):
        return Load(capacitance_f=float(text[:-2]) * 1e-15)
    reg, pin = text.split(".")
    return Load(register=reg, pin=pin)


def strikes(rows: list[dict]) -> dict[StrikeKey, list[dict]]:
    """The table's rows per strike, in the table's order."""
    out: dict[StrikeKey, list[dict]] = {}
    for r in rows:
        key = StrikeKey(r["cell"], r["corner"], r["netlist"], r["vdd_V"], r["temp_C"], r["inputs"], r["direction"],
                        r["load"])
        out.setdefault(key, []).append(r)
    return out


def _midpoints(key: StrikeKey, rows: list[dict], at: Measure,
               seen: dict[float, tuple[HoldoutPoint, Glitch]]) -> list[tuple[HoldoutPoint, Glitch]]:
    """Every midpoint of the rows with its ngspice run; one in seen (its interval as it was) is not run again."""
    # one point per charge: the threshold row can fall on a grid charge (the bisection found nothing below it)
    pts = sorted({float(r["q_fC"]): float(r["width_ps"]) * 1e-12 for r in rows if r["status"] in GLITCHING}.items())
    out = []
    for (q1, _), (q2, _) in zip(pts, pts[1:]):
        q = math.sqrt(q1 * q2)
        if q not in seen:
            g = at(q)
            seen[q] = (HoldoutPoint(key.cell, key.where, q, interpolate_width(q, pts) * 1e12, g.width_s * 1e12,
                                    g.status), g)
        out.append(seen[q])
    return out


def check_strike(key: StrikeKey, rows: list[dict], at: Measure) -> StrikeCheck:
    """A strike's midpoints checked, and mended where they miss (module doc); at(q) runs ngspice."""
    rows, added, seen = list(rows), [], {}
    got = _midpoints(key, rows, at, seen)
    rounds = 0
    while rounds < MEND_ROUNDS and any(p.missed for p, _ in got) and not any(p.kind == "unjudged" for p, _ in got):
        rounds += 1
        new = [{**rows[0], **measured_fields(g, "refine")} for p, g in got if p.missed]
        print(f"glitch holdout {key.cell} {key.where}: round {rounds} of {MEND_ROUNDS}, {len(new)} missed "
              f"midpoint(s) made refine rows", file=sys.stderr, flush=True)
        added += new
        rows += new
        got = _midpoints(key, rows, at, seen)
    return StrikeCheck(key, tuple(p for p, _ in got), tuple(sorted(added, key=lambda r: float(r["q_fC"]))), rounds)


def _strike_measure(kit: Kit, cache_path: Path, key: StrikeKey, output: str) -> Measure:
    """at(q): the strike's ngspice run at q fC."""
    op = OperatingPoint(key.corner, float(key.vdd_V), float(key.temp_C), key.netlist)
    cell = read_cell(kit.cell_spice, key.cell)
    layout = cell_layout(kit, cell, op, cache_path)
    runner = LibRunner(kit, Path(cache_path))
    levels = {a.split("=")[0]: int(a.split("=")[1]) for a in key.inputs.split()}
    load = _load(key.load)

    def at(q: float) -> Glitch:
        return measure_glitch(runner, kit, cell, op, levels, output, key.direction, q, load, layout)
    return at


def _task(kit: Kit, cache_path: Path, key: StrikeKey, rows: list[dict], output: str) -> StrikeCheck:
    return check_strike(key, rows, _strike_measure(kit, cache_path, key, output))


@dataclass(frozen=True)
class CellCheck:
    """A cell's table checked: every strike's check, in the table's order."""

    cell: str
    strikes: tuple[StrikeCheck, ...]

    @property
    def kept(self) -> list[StrikeCheck]:
        return [s for s in self.strikes if s.passed]

    @property
    def left_out(self) -> list[StrikeCheck]:
        return [s for s in self.strikes if not s.passed]

    @property
    def points(self) -> list[HoldoutPoint]:
        """The midpoints of the strikes written."""
        return [p for s in self.kept for p in s.points]

    @property
    def ok(self) -> bool:
        return not self.left_out and holdout_ok(self.points)

    def lines(self) -> list[str]:
        """A 'left out:' line per strike left out, then holdout_lines over the strikes written."""
        mending = (f"left_out={len(self.left_out)} mended={sum(s.rounds > 0 for s in self.kept)} "
                   f"refine_rows={sum(len(s.added) for s in self.kept)} "
                   f"rounds={max((s.rounds for s in self.strikes), default=0)}")
        return [s.left_out_line() for s in self.left_out] + holdout_lines(self.cell, self.points, mending,
                                                                          not self.left_out)


def holdout(kit: Kit, cell: str, rows: list[dict], output: str, cache_path: Path, jobs: int) -> CellCheck:
    """The check of a cell's table rows (output: the cell's output pin), a task per strike."""
    tasks = [(kit, cache_path, key, rs, output) for key, rs in strikes(rows).items()]
    return CellCheck(cell, tuple(run_tasks(_task, tasks, jobs, "glitch holdout")))


def checked_rows(rows: list[dict], check: CellCheck) -> list[dict]:
    """The rows of the strikes that passed, each strike's refine rows (its own and those mending
    added) by increasing charge after its other rows; a strike that missed left out, all its rows."""
    by_key = {s.key: s for s in check.strikes}
    table = strikes(rows)
    if set(by_key) != set(table):
        raise UtflipError(f"{check.cell}: the holdout's strikes are not the table's")
    out = []
    for key, rs in table.items():
        s = by_key[key]
        if s.passed:
            refine = sorted([r for r in rs if r["status"] == "refine"] + list(s.added), key=lambda r: float(r["q_fC"]))
            out += [r for r in rs if r["status"] != "refine"] + refine
    return out


def holdout_ok(points: list[HoldoutPoint]) -> bool:
    """No unjudged point, at least one compared, the worst compared error within the gate."""
    worst = worst_point(points)
    return worst is not None and not any(p.kind == "unjudged" for p in points) and glitch_interp_ok(worst.err_pct)


def holdout_lines(cell: str, points: list[HoldoutPoint], mending: str, none_left_out: bool) -> list[str]:
    """A FAIL line per unjudged point, then the cell's line (points: those of the strikes written;
    mending: CellCheck.lines' counts; ok=yes only with none_left_out)."""
    out = [f"FAIL glitch_holdout cell={cell} unjudged at {p.where} {p.q_fc:.4g} fC: table {p.table_ps:.4g} ps, "
           f"ngspice {p.ngspice_status}" for p in points if p.kind == "unjudged"]
    comp = [p for p in points if p.kind == "compared"]
    counts = (f"points={len(comp)} below_floor={sum(p.kind == 'below_floor' for p in points)} "
              f"unjudged={len(out)} {mending}")
    worst = worst_point(points)
    if worst is None:
        return out + [f"glitch_holdout cell={cell} {counts} worst_err_pct=nan ok=no"]
    return out + [f"glitch_holdout cell={cell} {counts} worst_err_pct={worst.err_pct:.3g} "
                  f"ok={'yes' if holdout_ok(points) and none_left_out else 'no'} (at {worst.where} "
                  f"{worst.q_fc:.4g} fC: table {worst.table_ps:.4g} ps, ngspice {worst.ngspice_ps:.4g} ps)"]
