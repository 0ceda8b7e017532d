"""Every entry type of a written library against direct ngspice at points no step of the flow saw.

The library is read back from its file (readback.py: the file's units, as OpenSTA reads them), so
a wrong unit, a swapped edge or sense, or a table of the wrong kind shows here. The points of an
axis are its check points (offgrid.unseen_points over the axis's pre-sweep: one per index segment,
none an index point, a pre-sweep point or a sample the index choice scored; unseen_delay,
unseen_clk_q, unseen_line, unseen_pulse). Per entry type:

- cell_rise, cell_fall, rise_transition, fall_transition (each combinational arc and CLK->Q):
  OpenSTA's bilinear lookup (offgrid.interpolate) at every pair of the table's check points
  ((n1 - 1) x (n2 - 1) points) against a transient there (combinational.measure_line,
  sequential.measure_clk_to_q);
- setup_rise, setup_fall, hold_rise, hold_fall (where a library holds them; leftout.py leaves them
  out of every library written here): the constraint table's lookup at every pair of its check
  points against a bracketed bisection there (constraints.search, its bracket grown out from the
  library's value, constraints.search_from; Q loaded with the middle of the CLK->Q load range);
- min_pulse_width_high, min_pulse_width_low: the one-axis table's linear lookup at its check points
  against the width there (constraints.pulse_width: the larger over capturing 1 and 0, as built;
  its first bracket grown out from the library's value);
- pin_capacitance: each input's rise and fall capacitance (a scalar, measured at the geometric
  middle of the table's ranges) against the charge its source delivers in a transient at
  PIN_CHECK_FACTOR times that transition and load, a point no run of the library used (an arc
  through the pin for a gate, the CLK->Q run for the flop): the written value, not the pin's
  variation over the whole range (tens of % at 0.8 V, by the internal nodes switching during slow ramps);
  and each input's `capacitance` as read back from the file against the larger of the run's rise
  and fall values there (model.Pin.capacitance_f's definition; a file without it fails);
- leakage: each state's leakage_power (and the cell's, their mean) against the operating point at
  a thousand times less gmin than the pair the library's value converged with, the run
  converged ten times tighter (leakage.leakage_at with TOLERANCE / 10).

Errors are the gate's (gates.liberty_entry_err_pct, floored at a tenth of the point's input
transition for time values); each type passes when its worst error over every cell and point is
within gates.liberty_entry_ok. A point that could not be compared (a value missing or not finite:
its error NaN) fails its type, and so does a type a cell of the library has tables for but no
point of (expected_entries): never a point fewer.
"""

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import UtflipError
from ..gates import liberty_entry_err_pct, liberty_entry_ok
from ..kit import Kit
from ..netlist import read_cell
from .combinational import CellWork, cell_layout, run_lines
from .constraints import Arc as ConstraintArc
from .constraints import pulse_width, search_from
from .function import cell_function
from .leakage import TOLERANCE, leakage_at
from .dfxtp import CONSTRAINT_PRESWEEP_POINTS, FLOP_PRESWEEP_POINTS, PULSE_PRESWEEP_POINTS
from .indexpoints import GRID_PRESWEEP_POINTS
from .leftout import written
from .model import Cell, Library, OperatingPoint, Pin, Table, Table1
from .offgrid import coincident, interpolate, interpolate1, unseen_points
from .pincap import pin_arcs, point_capacitance
from .runs import LibRunner
from .sequential import Bench, measure_clk_to_q, measure_pin_caps, run_items, state_levels

ENTRY_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "setup_rise", "setup_fall",
               "hold_rise", "hold_fall", "min_pulse_width_high", "min_pulse_width_low", "pin_capacitance",
               "leakage")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHECK_TOLERANCE = TOLERANCE / 10       # the leakage check's convergence in gmin
PIN_CHECK_FACTOR = 1.1                 # the pin-capacitance check's transition and load / the library's point,
PIN_CHECK_STEP = 0.03                  # or, where that is a seen point, the first of 1.13, 1.16, ... that is not
PIN_CHECK_TRIES = 10
WEIGHT_POINT, WEIGHT_SEARCH = 1.0, 15.0  # expected runs of an item, for balancing the tasks


Axis = Callable[[tuple[float, ...]], tuple[float, ...]]  # a table axis -> the points checked on it


def on_index(index: tuple[float, ...]) -> tuple[float, ...]:
    """The index points themselves (where a table's own values are compared, kitcompare.py)."""
    return tuple(index)


def unseen_delay(index: tuple[float, ...]) -> tuple[float, ...]:
    """A delay, transition or CLK->Q axis's check points (offgrid.unseen_points over its
    GRID_PRESWEEP_POINTS pre-sweep)."""
    return unseen_points(index, GRID_PRESWEEP_POINTS)


def unseen_clk_q(index: tuple[float, ...]) -> tuple[float, ...]:
    """A CLK->Q axis's check points (over its FLOP_PRESWEEP_POINTS pre-sweep)."""
    return unseen_points(index, FLOP_PRESWEEP_POINTS)


def unseen_line(index: tuple[float, ...]) -> tuple[float, ...]:
    """A constraint axis's check points (over its CONSTRAINT_PRESWEEP_POINTS line)."""
    return unseen_points(index, CONSTRAINT_PRESWEEP_POINTS)


def unseen_pulse(index: tuple[float, ...]) -> tuple[float, ...]:
    """A pulse-width axis's check points (over its PULSE_PRESWEEP_POINTS pre-sweep, a refined axis:
    offgrid.seen_on_axis)."""
    return unseen_points(index, PULSE_PRESWEEP_POINTS, refined=True)


def delay_at(cell: Cell) -> Axis:
    """The check points of a cell's delay and transition axes: a flop's CLK->Q over its own
    pre-sweep (unseen_clk_q), a gate's over its own (unseen_delay)."""
    return unseen_clk_q if cell.ff is not None else unseen_delay


def pairs(table: Table, at: Axis) -> list[tuple[float, float]]:
    """(index_1 value, index_2 value) at every pair of the axes' checked points, index_1's outer."""
    return [(a, b) for a in at(table.index_1) for b in at(table.index_2)]


@dataclass(frozen=True)
class EntryPoint:
    """One comparison: entry type, cell, where (arc and point), the library's value and ngspice's
    (SI: s, F, W) and the error (%, the gate's)."""

    entry: str
    cell: str
    where: str
    library: float
    ngspice: float
    err_pct: float
    transition_s: float | None = None   # the point's input transition (s) flooring a time value's reference


def compare(entry: str, cell: str, where: str, library: float | None, ngspice: float | None,
            transition_s: float | None = None) -> EntryPoint:
    """One comparison; a value missing or not finite gives a NaN error (the point fails its type)."""
    lib, got = (float("nan") if v is None else float(v) for v in (library, ngspice))
    err = (liberty_entry_err_pct(lib, got, transition_s) if math.isfinite(lib) and math.isfinite(got)
           else float("nan"))
    return EntryPoint(entry, cell, where, lib, got, err, transition_s)


def capacitance_point(cell: str, pin: Pin, where: str, rise_f: float, fall_f: float) -> EntryPoint:
    """The pin's `capacitance` as read back from the file against the larger of ngspice's rise and
    fall capacitance (F) at the point: model.Pin.capacitance_f's definition. NaN (a failure) where
    the file has none."""
    got = math.nan if pin.file_capacitance_f is None else pin.file_capacitance_f
    return compare("pin_capacitance", cell, where, got, max(rise_f, fall_f))


def is_capacitance_point(p: EntryPoint) -> bool:
    """A capacitance_point comparison (its where names `capacitance`; rise and fall ones do not)."""
    return p.entry == "pin_capacitance" and " capacitance" in f" {p.where}"


def _ns_ff(s: float, c: float) -> str:
    return f"{s * 1e9:.4g} ns, {c * 1e15:.4g} fF"


# -- combinational cells ------------------------------------------------------------------------
def _leak_task(w: CellWork, states: list[dict[str, int]], nodesets: list[dict[str, float] | None]) -> list[float]:
    runner = LibRunner(w.kit, Path(w.cache_path))
    cell = read_cell(w.kit.cell_spice, w.cell_name)
    return [leakage_at(runner, w.kit, cell, w.op, lv, w.layout, ns, tolerance=CHECK_TOLERANCE).solved[-1][1]
            for lv, ns in zip(states, nodesets)]


def parse_when(when: str) -> dict[str, int]:
    """Liberty's 'when' of a state ('A&!B') as pin levels."""
    return {t.lstrip("!"): int(not t.startswith("!")) for t in when.split("&")}


def leakage_points(cell: Cell, got_w: list[float]) -> list[EntryPoint]:
    """Each state's leakage and the cell's (their mean) against the check's values (W); none for a
    cell without leakage (left out, leftout.py)."""
    if not cell.leakages and cell.cell_leakage_w is None:
        return []
    out = [compare("leakage", cell.name, f"when {lk.when}", lk.power_w, g) for lk, g in zip(cell.leakages, got_w)]
    return out + [compare("leakage", cell.name, "cell_leakage_power", cell.cell_leakage_w, float(np.mean(got_w)))]


def _middle(table: Table) -> tuple[float, float]:
    return math.sqrt(table.index_1[0] * table.index_1[-1]), math.sqrt(table.index_2[0] * table.index_2[-1])


def _pin_point(table: Table) -> tuple[float, float]:
    """Where the pin-capacitance check runs (s, F): PIN_CHECK_FACTOR x the library's point (_middle),
    the factor stepped by PIN_CHECK_STEP until neither coordinate is a seen point of its axis
    (offgrid.coincident over the GRID_PRESWEEP_POINTS pre-sweep; the middle itself is one)."""
    s, c = _middle(table)
    for k in range(PIN_CHECK_TRIES):
        f = PIN_CHECK_FACTOR + k * PIN_CHECK_STEP
        if not coincident((f * s,), table.index_1, GRID_PRESWEEP_POINTS) + coincident((f * c,), table.index_2,
                                                                                       GRID_PRESWEEP_POINTS):
            return f * s, f * c
    raise UtflipError(f"no unseen pin-capacitance check point near {s:.4g} s, {c:.4g} F")


def combinational_points(kit: Kit, cell: Cell, op: OperatingPoint, cache_path: Path, jobs: int,
                         at: Axis | None = None) -> list[EntryPoint]:
    """A gate's delay and transition tables at their check points (at: the points of each axis;
    None: delay_at), its pin capacitances and leakage."""
    at = at or delay_at(cell)
    net = read_cell(kit.cell_spice, cell.name)
    func = cell_function(net)
    w = CellWork(kit, Path(cache_path), cell.name, op, cell_layout(kit, net, op, cache_path))
    arcs = {(a.input, a.output): a for a in func.arcs()}
    timed = [(pin, tm, arcs[tm.related_pin, pin.name]) for pin in cell.pins for tm in pin.timings]
    lines = []
    for _, tm, arc in timed:
        t = tm.tables["cell_rise"]
        lines += [(arc, tuple((s, c) for c in at(t.index_2))) for s in at(t.index_1)]
    pin_lines = [(arc, (_pin_point(tm.tables["cell_rise"]),)) for _, tm, arc in timed]
    states = [parse_when(lk.when) for lk in cell.leakages]
    got, leaks = run_lines(w, lines + pin_lines, jobs, [(_leak_task, (w, states, [None] * len(states)))] if states else [])
    leak = leaks[0] if states else []
    by_arc: dict = {}
    for (arc, _), pts in zip(lines, got):
        by_arc.setdefault(arc, []).extend(pts)
    at_pin = {arc: pts[0] for (arc, _), pts in zip(pin_lines, got[len(lines):])}
    out = []
    for pin, tm, arc in timed:
        for p in by_arc[arc]:
            for name in DELAY_TABLES:
                out.append(compare(name, cell.name, f"{arc.input}->{arc.output} at {_ns_ff(p.transition_s, p.load_f)}",
                                   interpolate(tm.tables[name], p.transition_s, p.load_f), p.value(name), p.transition_s))
    pins = {p.name: p for p in cell.pins}
    for name, arc in pin_arcs(func).items():
        p = at_pin[arc]
        r, f = point_capacitance(p, op.vdd_v)
        where = f"{name} (through {arc.input}->{arc.output} at {_ns_ff(p.transition_s, p.load_f)})"
        out += [compare("pin_capacitance", cell.name, f"{where} rise", pins[name].rise_capacitance_f, r),
                compare("pin_capacitance", cell.name, f"{where} fall", pins[name].fall_capacitance_f, f),
                capacitance_point(cell.name, pins[name], f"{where} capacitance", r, f)]
    return out + leakage_points(cell, leak)


# -- the flop -----------------------------------------------------------------------------------
def _flop_keys(cell: Cell, at: Axis | None = None) -> tuple[list[tuple], float]:
    """The items of a flop's check (('q', s, c), ('c', s, c), ('s', ConstraintArc), ('w', level, s,
    load)) and Q's load (F) in the constraint and pulse-width searches (at None: delay_at for CLK->Q,
    unseen_line for the constraint tables, unseen_pulse for the pulse-width tables)."""
    at, line_at, pulse_at = (at, at, at) if at else (delay_at(cell), unseen_line, unseen_pulse)
    pins = {p.name: p for p in cell.pins}
    clk_q = next(tm for tm in pins["Q"].timings if tm.timing_type == "rising_edge").tables["cell_rise"]
    load = _middle(clk_q)[1]
    keys = [("q", s, c) for s, c in pairs(clk_q, at)] + [("c", *_pin_point(clk_q))]
    for tm in pins["D"].timings:
        kind = tm.timing_type.split("_")[0]
        for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            keys += [("s", ConstraintArc(kind, edge, d, c, load)) for c, d in pairs(tm.tables[table], line_at)]
    for level, t in (("high", pins["CLK"].min_pulse_width_high), ("low", pins["CLK"].min_pulse_width_low)):
        keys += [("w", level, s, load) for s in pulse_at(t.index_1)]
    return keys, load


def pulse_table(cell: Cell, level: str) -> Table1:
    """The flop's min_pulse_width table of a CLK level ('high'/'low')."""
    pin = next(p for p in cell.pins if p.name == "CLK")
    return pin.min_pulse_width_high if level == "high" else pin.min_pulse_width_low


def library_value(cell: Cell, arc: ConstraintArc) -> float:
    """The library's value (s) for a constraint search: its table's lookup there."""
    pins = {p.name: p for p in cell.pins}
    tm = next(t for t in pins["D"].timings if t.timing_type == f"{arc.kind}_rising")
    return interpolate(tm.tables[f"{arc.d_edge}_constraint"], arc.clk_transition_s, arc.d_transition_s)


def _flop_item(bench: Bench, key: tuple, cell: Cell):
    if key[0] == "s":
        return search_from, (bench, key[1], library_value(cell, key[1])), WEIGHT_SEARCH
    if key[0] == "w":
        return pulse_width, (bench, *key[1:], interpolate1(pulse_table(cell, key[1]), key[2])), WEIGHT_SEARCH
    fn = measure_clk_to_q if key[0] == "q" else measure_pin_caps
    return fn, (bench.kit, bench.cell, bench.op, key[1], key[2], bench.layout), WEIGHT_POINT


def _flop_compare(cell: Cell, done: dict, load: float, at: Axis | None = None) -> list[EntryPoint]:
    line_at = at or unseen_line
    pins = {p.name: p for p in cell.pins}
    clk_q = next(tm for tm in pins["Q"].timings if tm.timing_type == "rising_edge").tables
    attrs = {"cell_rise": "rise_delay_s", "cell_fall": "fall_delay_s", "rise_transition": "rise_transition_s",
             "fall_transition": "fall_transition_s"}
    out = []
    for key in done:
        if key[0] == "q":
            p = done[key]
            out += [compare(n, cell.name, f"CLK->Q at {_ns_ff(key[1], key[2])}", interpolate(clk_q[n], key[1], key[2]),
                            getattr(p, a), key[1]) for n, a in attrs.items()]
        elif key[0] == "c":
            c, where = done[key], f"at {_ns_ff(key[1], key[2])}"
            for pin, edge, v in (("CLK", "rise", c.clk_rise_f), ("CLK", "fall", c.clk_fall_f),
                                 ("D", "rise", c.d_rise_f), ("D", "fall", c.d_fall_f)):
                lib = getattr(pins[pin], f"{edge}_capacitance_f")
                out.append(compare("pin_capacitance", cell.name, f"{pin} {edge} {where}", lib, v))
            out += [capacitance_point(cell.name, pins[pin], f"{pin} capacitance {where}", r, f)
                    for pin, r, f in (("CLK", c.clk_rise_f, c.clk_fall_f), ("D", c.d_rise_f, c.d_fall_f))]
    for tm in pins["D"].timings:
        kind = tm.timing_type.split("_")[0]
        for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            for c, d in pairs(tm.tables[table], line_at):
                r = done["s", ConstraintArc(kind, edge, d, c, load)]
                out.append(compare(f"{kind}_{edge}", cell.name, f"CLK {c * 1e9:.4g} ns, D {d * 1e9:.4g} ns",
                                   interpolate(tm.tables[table], c, d), r.value_s, min(c, d)))
    for level, t in (("high", pins["CLK"].min_pulse_width_high), ("low", pins["CLK"].min_pulse_width_low)):
        for s in (at or unseen_pulse)(t.index_1):
            got = done["w", level, s, load].width_s
            out.append(compare(f"min_pulse_width_{level}", cell.name, f"CLK {s * 1e9:.4g} ns",
                               interpolate1(t, s), got, s))
    return out


def _flop_leak_task(runner: LibRunner, kit: Kit, name: str, op: OperatingPoint, whens: list[str], layout):
    """The states' leakage (W), each converged CHECK_TOLERANCE in gmin, latches set by .nodeset."""
    cell = read_cell(kit.cell_spice, name)
    states, nodesets = [], []
    for when in whens:
        lv = parse_when(when)
        levels = state_levels(kit, name, lv["CLK"], lv["D"], lv["Q"])
        states.append({"CLK": lv["CLK"], "D": lv["D"]})
        nodesets.append({n: v * op.vdd_v for n, v in levels.items()})
    return [leakage_at(runner, kit, cell, op, s, layout, ns, tolerance=CHECK_TOLERANCE).solved[-1][1]
            for s, ns in zip(states, nodesets)]


def flop_points(kit: Kit, cell: Cell, op: OperatingPoint, cache_path: Path, jobs: int,
                at: Axis | None = None) -> list[EntryPoint]:
    """The flop's CLK->Q, constraint and pulse-width tables at their check points (at: the points
    of each axis; None: the unseen ones, _flop_keys), its pin capacitances and leakage, in one pool
    (sequential.run_items)."""
    net = read_cell(kit.cell_spice, cell.name)
    layout = cell_layout(kit, net, op, cache_path)
    bench, runner = Bench(kit, net, op, layout), LibRunner(kit, Path(cache_path))
    keys, load = _flop_keys(cell, at)
    whens = [lk.when for lk in cell.leakages]
    got, leaks = run_items(runner, [_flop_item(bench, k, cell) for k in keys], jobs,
                           [(_flop_leak_task, (kit, cell.name, op, whens, layout))] if whens else [],
                           bench.where("check points off the grid"))
    leak = leaks[0] if whens else []
    return _flop_compare(cell, dict(zip(keys, got)), load, at) + leakage_points(cell, leak)


# -- the library --------------------------------------------------------------------------------
def entry_points(kit: Kit, lib: Library, cache_path: Path, jobs: int) -> list[EntryPoint]:
    """Every comparison of every cell of the library (read back from its file)."""
    out: list[EntryPoint] = []
    for cell in lib.cells:
        fn = flop_points if cell.ff is not None else combinational_points
        out += fn(kit, cell, lib.op, cache_path, jobs)
    return out


@dataclass(frozen=True)
class EntrySummary:
    """An entry type's worst comparison (None without a point), how many points it was taken over,
    how many of them could not be compared (NaN) and the cells expected to have points and without."""

    entry: str
    worst: EntryPoint | None
    points: int
    unjudged: int = 0
    missing: tuple[str, ...] = ()

    @property
    def ok(self) -> bool:
        return (self.worst is not None and not self.unjudged and not self.missing
                and liberty_entry_ok(self.worst.err_pct))


def expected_entries(cells: list[Cell], netlist: str | None = None) -> list[tuple[str, str]]:
    """(entry type, cell) for every type each cell has: all of ENTRY_TYPES for a flop, the delay
    and transition tables, pin capacitance and leakage for a gate; with a netlist, those
    leftout.py leaves out there removed (a type written but without a point still fails)."""
    gate = DELAY_TABLES + ("pin_capacitance", "leakage")
    return [(e, c.name) for c in cells for e in (ENTRY_TYPES if c.ff is not None else gate)
            if netlist is None or written(c.name, e, netlist)]


def summarise(points: list[EntryPoint], expected: list[tuple[str, str]] | None = None) -> list[EntrySummary]:
    """Per entry type (ENTRY_TYPES order, those present or expected): the worst point (a NaN first),
    the count, the NaN count and the expected (entry, cell) pairs without a point."""
    out = []
    for entry in ENTRY_TYPES:
        pts = [p for p in points if p.entry == entry]
        missing = tuple(sorted({c for e, c in expected or () if e == entry} - {p.cell for p in pts}))
        if pts or missing:
            worst = max(pts, key=lambda p: (math.isnan(p.err_pct), p.err_pct), default=None)
            out.append(EntrySummary(entry, worst, len(pts), sum(math.isnan(p.err_pct) for p in pts), missing))
    return out


def _axis_text(points: tuple[float, ...], scale: float, unit: str) -> str:
    return ", ".join(f"{x * scale:.5g}" for x in points) + f" {unit}"


def check_point_lines(lib: Library) -> list[str]:
    """Markdown rows naming the check's points per cell and table (unseen_delay, unseen_pulse) and
    each pin-capacitance point (_pin_point): the points the entry check ran at."""
    rows = ["| cell | table | index_1 (input or CLK transition) | index_2 (load) |", "|---|---|---|---|"]
    for cell in lib.cells:
        for pin in cell.pins:
            for tm in pin.timings:
                t = tm.tables["cell_rise"]
                arc = f"{tm.related_pin}->{pin.name} ({', '.join(tm.tables)})"
                at = delay_at(cell)
                rows.append(f"| {cell.name} | {arc} | {_axis_text(at(t.index_1), 1e9, 'ns')} | "
                            f"{_axis_text(at(t.index_2), 1e15, 'fF')} |")
                s, c = _pin_point(t)
                rows.append(f"| {cell.name} | pin capacitance (through {tm.related_pin}->{pin.name}) | {s * 1e9:.5g} ns | "
                            f"{c * 1e15:.5g} fF |")
            for level, t in (("high", pin.min_pulse_width_high), ("low", pin.min_pulse_width_low)):
                if t is not None:
                    rows.append(f"| {cell.name} | min_pulse_width_{level} | {_axis_text(unseen_pulse(t.index_1), 1e9, 'ns')}"
                                " | - |")
    return rows


def value_text(entry: str, x: float) -> str:
    if entry == "pin_capacitance":
        return f"{x * 1e15:.4g} fF"
    if entry == "leakage":
        return f"{x * 1e12:.4g} pW"
    return f"{x * 1e9:.4g} ns"


def summary_line(name: str, s: EntrySummary) -> str:
    w = s.worst
    gaps = ((f", {s.unjudged} not compared" if s.unjudged else "")
            + (f", no point for {', '.join(s.missing)}" if s.missing else ""))
    if w is None:
        return f"{name}: {s.entry} over 0 points{gaps}"
    return (f"{name}: {s.entry} worst {w.err_pct:.2f} % over {s.points} points{gaps} ({w.cell} {w.where}: "
            f"library {value_text(s.entry, w.library)}, ngspice {value_text(s.entry, w.ngspice)})")


def entry_checks(kit: Kit, lib: Library, name: str, cache_path: Path, jobs: int) -> tuple[bool, list[EntrySummary]]:
    """Run every comparison; print one pass/FAIL line per entry type; (all passed, the summaries)."""
    sums = summarise(entry_points(kit, lib, cache_path, jobs), expected_entries(list(lib.cells), lib.op.netlist))
    ok = bool(sums)
    if not sums:
        print(f"FAIL {name}: no entry compared", flush=True)
    for s in sums:
        ok &= s.ok
        print(f"{'pass' if s.ok else 'FAIL'} {summary_line(name, s)}", flush=True)
    return ok, sums
