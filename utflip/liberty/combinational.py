"""Delay and transition tables of combinational cells (inv_1, buf_1, nand2_1, ...) at one operating
point, from ngspice transients through the run cache (utflip.liberty.runs).

One transient per arc and (input transition s, load F): the side inputs sit at their sensitising
levels (function.py); the input rests at 0 for one ramp, ramps 0 -> VDD, waits, ramps back
VDD -> 0 and waits again. Ramps are linear, 0-100 % in s / 0.6 (s is the 20-80 % transition,
Liberty's input_net_transition); the load is a capacitor from the output to ground
(total_output_net_capacitance; on every output of the cell, so that all its arcs share one
circuit). Each ramp is RAMP_SEGMENTS collinear PWL segments (breakpoints, so the ramp is resolved
whatever the step), and the input's level mid-ramp and after each ramp is checked against what the
deck asked (check_input). Measured on the output, in s:
- cell_rise / cell_fall: from the input's 50 % crossing to the output's 50 % crossing, for the
  output edge rising / falling (a positive_unate arc rises on the input's rise);
- rise_transition / fall_transition: between the output's 20 % and 80 % crossings of the supply;
- the charge (C) the input source delivers over each of its two ramps (pincap.py).
An input whose sense is non_unate is measured at its first sensitising vector only (one timing
group per input; the cells here are all unate).
The waits are measured, not guessed: a run counts only if, in each half, the output sat at its
rail (within settled_fraction of the supply) at the half's start and end and held past its 50 %
crossing for at least settle_transitions of its own 20-80 % transitions, and the run's largest
step (tmax) was at most 1/steps_per_transition of the faster output transition. Otherwise the
run is repeated with what it measured (a longer wait, a shorter step; a doubled wait when an edge
is missing), up to max_runs runs, then an error names the arc. Each run is cached (deck text and
the reducer's name and version).

Runs along a line (a row of a table, a pre-sweep) start each from what the one before measured
(measure_line): its wait scaled by the larger of the transition and load ratios, its step.

Each arc's tables have index points of their own (DELAY_POINTS per axis, over the ranges of
grid.py): chosen among the points of a grid pre-sweep (GRID_PRESWEEP_POINTS geometric points per
axis, every pair run) to keep bilinear interpolation accurate over the four tables
(indexpoints.choose_grid); the tables' values are the pre-sweep's own runs at the chosen points.
The pin capacitances come from the pre-sweep point at the middle of both ranges (pincap.py), the
leakage from operating points (leakage.py) where leftout.py does not leave it out.

Work runs in worker processes grouped by circuit (work.py): all arcs of a cell share one circuit,
and a task is a chunk of its lines; the leakage's operating-point circuit is a task of its own,
run beside the pre-sweeps. jobs=0 runs in the calling process.
"""

from __future__ import annotations

import math
import re
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..engines import layout_for
from ..errors import UtflipError
from ..extract import LayoutParasitics
from ..kit import LIBRARY, Kit
from ..netlist import Cell, read_cell
from .decks import SLEW_FRACTION, render_tran
from .function import Arc, cell_function
from .indexpoints import GRID_PRESWEEP_POINTS, Choice, Sweep2, choose_grid
from .leftout import written
from .model import DELAY_POINTS, Cell as LibCell, OperatingPoint, Pin, Table, Timing
from .presweep import log_points
from .runs import LibRunner, Reducer
from .work import balanced_chunks, chunk_count, run_tasks

ARC_REDUCER_VERSION = "1"
# collinear PWL segments per input ramp (breakpoints). ngspice 45 cut an 'alter @V[pwl]' line of
# more than about 1000 characters short without a word (30 segments per ramp: the last ramp was
# lost); 10 keep the line near 600 characters. check_input guards against it.
RAMP_SEGMENTS = 10
INPUT_TOLERANCE = 1e-3  # of the supply
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
INDEX_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


@dataclass(frozen=True)
class ArcSettings:
    """The gates of an arc transient (see the module docstring) and its run budget."""

    settle_transitions: float = 5.0    # output transitions held after its 50 % crossing
    settled_fraction: float = 0.01     # of the supply: distance from the rail at each half's ends
    steps_per_transition: float = 40.0  # tmax <= the faster output transition / this
    first_wait_ramps: float = 4.0      # without a guess: the first wait in input ramps
    steps_per_wait: float = 200.0      # without measured transitions: tmax = wait / this
    margin: float = 1.25               # a repeated run's wait and step clear what was measured by this
    max_runs: int = 16


@dataclass(frozen=True)
class ArcGuess:
    """Wait after each ramp (s) and largest step (s) to start from."""

    wait_s: float
    tmax_s: float


@dataclass(frozen=True)
class ArcPoint:
    """An arc's values at one (transition s, load F): delays and transitions (s), the charge (C)
    into the input pin over its rising ramp and out of it over its falling ramp, the accepted run's
    wait and step (s), the runs it took, and what its output called for (a neighbour's guess)."""

    arc: Arc
    transition_s: float
    load_f: float
    cell_rise_s: float
    cell_fall_s: float
    rise_transition_s: float
    fall_transition_s: float
    rise_charge_c: float
    fall_charge_c: float
    wait_s: float
    tmax_s: float
    runs: int
    need: ArcGuess

    def value(self, table: str) -> float:
        return {"cell_rise": self.cell_rise_s, "cell_fall": self.cell_fall_s,
                "rise_transition": self.rise_transition_s, "fall_transition": self.fall_transition_s}[table]


@dataclass(frozen=True)
class Stimulus:
    """Times (s) of an arc transient: the first ramp starts at t_up (after one ramp at rest),
    the second at t_down; each ramp lasts ramp_s and is followed by wait_s."""

    ramp_s: float
    wait_s: float

    @property
    def t_up(self) -> float:
        return self.ramp_s

    @property
    def t_down(self) -> float:
        return self.t_up + self.ramp_s + self.wait_s

    @property
    def t_stop(self) -> float:
        return self.t_down + self.ramp_s + self.wait_s

    def halves(self) -> tuple[tuple[float, float], tuple[float, float]]:
        return (self.t_up, self.t_down), (self.t_down, self.t_stop)


def ramp_points(t0: float, ramp_s: float, v0: float, v1: float) -> list[tuple[float, float]]:
    """A linear ramp from (t0, v0) to (t0 + ramp_s, v1) as RAMP_SEGMENTS collinear PWL segments:
    each corner is a breakpoint of the run, so the ramp is resolved by at least RAMP_SEGMENTS
    steps whatever the run's largest step (which follows the slower output)."""
    return [(t0 + ramp_s * k / RAMP_SEGMENTS, v0 + (v1 - v0) * k / RAMP_SEGMENTS) for k in range(RAMP_SEGMENTS + 1)]


def stimulus_pins(cell: Cell, arc: Arc, vdd_v: float, stim: Stimulus) -> dict[str, list[tuple[float, float]]]:
    """PWL points (s, V): the arc's input up and back, each side input at its level; in the cell's
    port order, so that every arc of a cell has the same circuit (loaded once per process)."""
    up, down, r = stim.t_up, stim.t_down, stim.ramp_s
    pins = {arc.input: [(0.0, 0.0)] + ramp_points(up, r, 0.0, vdd_v) + ramp_points(down, r, vdd_v, 0.0)}
    pins.update({p: [(0.0, lv * vdd_v)] for p, lv in arc.side})
    return {p: pins[p] for p in cell.ports if p in pins}


def crossing(t: np.ndarray, y: np.ndarray, level: float, direction: int, a: float, b: float) -> float:
    """First time in [a, b] that y crosses level going up (direction 1) or down (-1), linearly
    interpolated; NaN when it does not."""
    idx = np.nonzero((t >= a) & (t <= b))[0]
    s = (y[idx] - level) * direction
    hit = np.nonzero((s[1:] >= 0) & (s[:-1] < 0))[0]
    if len(hit) == 0:
        return math.nan
    j = idx[hit[0] + 1]
    return float(t[j - 1] + (level - y[j - 1]) * (t[j] - t[j - 1]) / (y[j] - y[j - 1]))


def integral(t: np.ndarray, x: np.ndarray, a: float, b: float) -> float:
    """Trapezoidal integral of x over [a, b] (ends interpolated)."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    xx = np.concatenate(([np.interp(a, t, x)], x[inside], [np.interp(b, t, x)]))
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)))


def arc_reducer(arc: Arc, vdd_v: float, stim: Stimulus) -> Reducer:
    """Per half k (0: input rising, 1: falling): the output's level at the half's start and end
    (V), its 20/50/80 % crossings (s, NaN if none) in the arc's direction, the charge into the
    input pin over the half's ramp (C), and the input's level mid-ramp and at the half's end (V)."""
    out, inp, src = arc.output.lower(), arc.input.lower(), f"i(v{arc.input.lower()})"
    first = 1 if arc.positive else -1

    def fn(t: np.ndarray, v: dict[str, np.ndarray]) -> dict[str, float]:
        y, i = v[out], v[src]
        res: dict[str, float] = {}
        for k, ((a, b), d) in enumerate(zip(stim.halves(), (first, -first))):
            res[f"start_{k}"] = float(np.interp(a, t, y))
            res[f"end_{k}"] = float(np.interp(b, t, y))
            res[f"in_mid_{k}"] = float(np.interp(a + stim.ramp_s / 2, t, v[inp]))
            res[f"in_end_{k}"] = float(np.interp(b, t, v[inp]))
            for pct in (20, 50, 80):
                res[f"t{pct}_{k}"] = crossing(t, y, pct / 100 * vdd_v, d, a, b)
            res[f"q_{k}"] = -integral(t, i, a, a + stim.ramp_s)  # i(v): into the source's + node
        return res

    return Reducer(f"arc_{'positive' if arc.positive else 'negative'}", ARC_REDUCER_VERSION, fn)


def arc_problems(m: dict[str, float], arc: Arc, vdd_v: float, stim: Stimulus, tmax_s: float,
                 settings: ArcSettings) -> tuple[list[str], ArcGuess | None]:
    """What keeps a run's measurements m from counting (empty: they count) and the wait and step
    its output transitions call for (None when an edge is missing)."""
    problems = []
    first = 1 if arc.positive else 0
    rails = ((1 - first, first), (first, 1 - first))  # (start, end) level per half
    tol = settings.settled_fraction * vdd_v
    for k, (start, end) in enumerate(rails):
        for where, level in (("start", start), ("end", end)):
            if abs(m[f"{where}_{k}"] - level * vdd_v) > tol:
                problems.append(f"output at {m[f'{where}_{k}']:.4g} V at the {where} of half {k}, "
                                f"not within {tol:.3g} V of {level * vdd_v:g} V")
    if any(math.isnan(m[f"t{p}_{k}"]) for p in (20, 50, 80) for k in (0, 1)):
        return problems + ["an output edge did not cross 20, 50 and 80 %"], None
    tr = [abs(m[f"t80_{k}"] - m[f"t20_{k}"]) for k in (0, 1)]
    ends = [h[1] for h in stim.halves()]
    ramp_ends = [h[0] + stim.ramp_s for h in stim.halves()]
    for k in (0, 1):
        if ends[k] - m[f"t50_{k}"] < settings.settle_transitions * tr[k]:
            problems.append(f"half {k}: output held {ends[k] - m[f't50_{k}']:.4g} s after its 50 % crossing, "
                            f"under {settings.settle_transitions:g} transitions of {tr[k]:.4g} s")
    need_tmax = min(tr) / settings.steps_per_transition
    if tmax_s > need_tmax * (1 + 1e-9):
        problems.append(f"step {tmax_s:.4g} s over {need_tmax:.4g} s")
    need_wait = max(m[f"t50_{k}"] - ramp_ends[k] + settings.settle_transitions * tr[k] for k in (0, 1))
    return problems, ArcGuess(max(need_wait, 0.0), need_tmax)


def check_input(m: dict[str, float], arc: Arc, vdd_v: float) -> None:
    """The input was driven as rendered: at 50 % mid-ramp and at its rail at each half's end
    (within INPUT_TOLERANCE of the supply); else an error (a PWL that ngspice cut short)."""
    want = {"in_mid_0": 0.5, "in_end_0": 1.0, "in_mid_1": 0.5, "in_end_1": 0.0}
    bad = [f"{k} {m[k]:.4g} V" for k, f in want.items() if abs(m[k] - f * vdd_v) > INPUT_TOLERANCE * vdd_v]
    if bad:
        raise UtflipError(f"arc {arc.name}: the input was not driven as the deck says ({', '.join(bad)})")


def _next_try(guess: ArcGuess, need: ArcGuess | None, problems: list[str], settings: ArcSettings) -> ArcGuess:
    """The next run's wait and step from what the last one measured."""
    if need is None:  # an edge is missing: double the wait, the step with it
        return ArcGuess(2 * guess.wait_s, 2 * guess.tmax_s)
    wait = settings.margin * need.wait_s if need.wait_s > guess.wait_s else guess.wait_s
    if wait == guess.wait_s and any("not within" in p for p in problems):
        wait = 2 * guess.wait_s  # held long enough by the rule, yet not at the rail
    return ArcGuess(wait, min(guess.tmax_s, need.tmax_s / settings.margin))


def check_layout(op: OperatingPoint, layout: LayoutParasitics | None) -> None:
    """The netlist of the operating point and the layout given agree."""
    if (layout is None) != (op.netlist == "plain"):
        raise UtflipError(f"operating point {op.name} is on the {op.netlist} netlist but the layout "
                          f"given is {'None' if layout is None else layout.cell}")


def measure_arc(runner: LibRunner, kit: Kit, cell: Cell, op: OperatingPoint, arc: Arc, transition_s: float,
                load_f: float, layout: LayoutParasitics | None, guess: ArcGuess | None = None,
                settings: ArcSettings = ArcSettings()) -> ArcPoint:
    """The arc's delays, transitions and input charges at one (transition s, load F), at any
    point (on or off a table's grid). guess: the first run's wait and step (default: the wait
    first_wait_ramps input ramps, the step wait / steps_per_wait; never a wait under one ramp)."""
    check_layout(op, layout)
    ramp = transition_s / SLEW_FRACTION
    loads = {o: load_f for o in cell_function(cell).outputs}  # every output loaded: one circuit per cell
    if guess is None:
        wait = settings.first_wait_ramps * ramp
        guess = ArcGuess(wait, wait / settings.steps_per_wait)
    guess = ArcGuess(max(guess.wait_s, ramp), guess.tmax_s)  # a wait of at least one ramp
    history = []
    for run in range(1, settings.max_runs + 1):
        stim = Stimulus(ramp, guess.wait_s)
        deck = render_tran(kit, cell, op, stimulus_pins(cell, arc, op.vdd_v, stim), loads,
                           [arc.output, arc.input, f"i(v{arc.input})"], stim.t_stop, guess.tmax_s, layout)
        m = runner.transient(deck, stim.t_stop, arc_reducer(arc, op.vdd_v, stim))
        check_input(m, arc, op.vdd_v)
        problems, need = arc_problems(m, arc, op.vdd_v, stim, guess.tmax_s, settings)
        if not problems:
            return _point(arc, transition_s, load_f, m, stim, guess, run, need)
        history.append(f"wait {guess.wait_s:.4g} s, step {guess.tmax_s:.4g} s: {problems[0]}")
        guess = _next_try(guess, need, problems, settings)
    raise UtflipError(f"arc {arc.name} at {op.name}, transition {transition_s:.4g} s, load {load_f:.4g} F: "
                      f"the output did not settle within {settings.max_runs} runs ({'; '.join(history[-2:])})")


def _point(arc: Arc, transition_s: float, load_f: float, m: dict[str, float], stim: Stimulus,
           guess: ArcGuess, runs: int, need: ArcGuess) -> ArcPoint:
    mid = [h[0] + stim.ramp_s / 2 for h in stim.halves()]  # the input's 50 % crossings
    delay = [m[f"t50_{k}"] - mid[k] for k in (0, 1)]
    tr = [abs(m[f"t80_{k}"] - m[f"t20_{k}"]) for k in (0, 1)]
    rise, fall = (0, 1) if arc.positive else (1, 0)  # the half in which the output rises / falls
    return ArcPoint(arc, transition_s, load_f, delay[rise], delay[fall], tr[rise], tr[fall],
                    m["q_0"], -m["q_1"], stim.wait_s, guess.tmax_s, runs, need)


def measure_line(runner: LibRunner, kit: Kit, cell: Cell, op: OperatingPoint, arc: Arc,
                 points: tuple[tuple[float, float], ...], layout: LayoutParasitics | None,
                 settings: ArcSettings = ArcSettings()) -> list[ArcPoint]:
    """The arc at (transition s, load F) points increasing along a line (a row of a table, a
    pre-sweep); each point starts from what the previous one measured (its wait scaled by the
    larger of the transition and load ratios, its step)."""
    out: list[ArcPoint] = []
    guess = None
    for k, (s, c) in enumerate(points):
        if k:
            s0, c0 = points[k - 1]
            guess = ArcGuess(out[-1].need.wait_s * max(1.0, s / s0, c / c0), out[-1].need.tmax_s)
        out.append(measure_arc(runner, kit, cell, op, arc, s, c, layout, guess, settings))
    return out


def measure_row(runner: LibRunner, kit: Kit, cell: Cell, op: OperatingPoint, arc: Arc, transition_s: float,
                loads_f: tuple[float, ...], layout: LayoutParasitics | None,
                settings: ArcSettings = ArcSettings()) -> list[ArcPoint]:
    """The arc at one transition over increasing loads (measure_line)."""
    return measure_line(runner, kit, cell, op, arc, tuple((transition_s, c) for c in loads_f), layout, settings)


def arc_tables(rows: list[list[ArcPoint]], transitions_s: tuple[float, ...],
               loads_f: tuple[float, ...]) -> dict[str, Table]:
    """The four Liberty tables of an arc from its points, rows in transition order."""
    return {name: Table(*INDEX_VARIABLES, tuple(transitions_s), tuple(loads_f),
                        tuple(tuple(p.value(name) for p in row) for row in rows)) for name in DELAY_TABLES}


# -- running work in worker processes (work.py): one circuit per task ----------------------------
def cell_layout(kit: Kit, cell: Cell, op: OperatingPoint, cache_path: Path) -> LayoutParasitics | None:
    """The layout the operating point's netlist calls for (Magic's extraction, cached beside the
    run cache; None for the plain netlist)."""
    return layout_for(op.netlist, kit, cell, Path(cache_path).parent)


@dataclass(frozen=True)
class CellWork:
    """What every task of a cell shares: kit, run cache, cell name, operating point, layout, the
    arcs' run settings."""

    kit: Kit
    cache_path: Path
    cell_name: str
    op: OperatingPoint
    layout: LayoutParasitics | None
    settings: ArcSettings = ArcSettings()

    def cell(self) -> Cell:
        """The cell's netlist."""
        return read_cell(self.kit.cell_spice, self.cell_name)


def _lines_task(w: CellWork, lines: list[tuple[Arc, tuple[tuple[float, float], ...]]]) -> list[list[ArcPoint]]:
    runner = LibRunner(w.kit, Path(w.cache_path))
    cell = w.cell()
    return [measure_line(runner, w.kit, cell, w.op, arc, pts, w.layout, w.settings) for arc, pts in lines]


def _leakage_task(w: CellWork):
    from .leakage import cell_leakages
    runner = LibRunner(w.kit, Path(w.cache_path))
    return cell_leakages(runner, w.kit, read_cell(w.kit.cell_spice, w.cell_name), w.op, w.layout)


def _call(fn: Callable, *args):
    return fn(*args)


def run_lines(w: CellWork, lines: list[tuple[Arc, tuple[tuple[float, float], ...]]], jobs: int,
              extra: list[tuple[Callable, tuple]] = ()) -> tuple[list[list[ArcPoint]], list]:
    """(the points of each line, the results of the extra calls): the lines split into
    work.chunk_count tasks of about equal runs (whole lines), the extra calls (other circuits)
    as tasks of their own, in one pool of jobs workers."""
    groups = balanced_chunks([len(p) for _, p in lines], chunk_count(jobs, len(lines)))
    calls = [(_lines_task, (w, [lines[i] for i in g])) for g in groups] + list(extra)
    got = run_tasks(_call, [(fn, *a) for fn, a in calls], jobs, f"{w.cell_name} at {w.op.name} ({w.op.netlist})")
    out: list[list[ArcPoint] | None] = [None] * len(lines)
    for g, res in zip(groups, got):
        for i, pts in zip(g, res):
            out[i] = pts
    return out, got[len(groups):]


# -- the cell's index points and tables ---------------------------------------------------------
@dataclass(frozen=True)
class ArcIndex:
    """An arc's index points (transitions s, loads F) and the choices they came from."""

    transitions_s: tuple[float, ...]
    loads_f: tuple[float, ...]
    transition_choice: Choice
    load_choice: Choice


def choose_arc_index(rows: list[list[ArcPoint]], transitions_s: tuple[float, ...],
                     loads_f: tuple[float, ...]) -> tuple[ArcIndex, list[list[ArcPoint]]]:
    """An arc's DELAY_POINTS index points per axis among its grid pre-sweep (rows in transition
    order, each over loads_f) by indexpoints.choose_grid over the four tables (the reference
    floored by the point's input transition), and the table's points (the pre-sweep's runs there)."""
    values = {n: np.array([[p.value(n) for p in row] for row in rows]) for n in DELAY_TABLES}
    g = choose_grid(Sweep2(transitions_s, loads_f, values), DELAY_POINTS, DELAY_POINTS)
    return (ArcIndex(g.axis1.points, g.axis2.points, g.axis1, g.axis2),
            [[rows[i][j] for j in g.i2] for i in g.i1])


@dataclass(frozen=True)
class CombinationalResult:
    """A cell's characterisation: the Liberty cell, each arc's index choice, its table points
    (ArcPoint rows in transition order) and each arc's point at the middle of both ranges (the
    pin capacitances' point, pincap.py)."""

    cell: LibCell
    index: dict[Arc, ArcIndex]
    points: dict[Arc, list[list[ArcPoint]]]
    centre: dict[Arc, ArcPoint]


def characterise_combinational_full(kit: Kit, cell_name: str, op: OperatingPoint, cache_path: Path,
                                    layout: LayoutParasitics | None = None, jobs: int = 1,
                                    grid=None) -> CombinationalResult:
    """See characterise_combinational; with the index choices and the table points."""
    from .grid import fit_grid  # grid measures with this module's measure_arc
    from .pincap import pin_capacitances_at
    cell = read_cell(kit.cell_spice, cell_name)
    layout = cell_layout(kit, cell, op, cache_path) if layout is None else layout
    check_layout(op, layout)
    func, w = cell_function(cell), CellWork(kit, Path(cache_path), cell_name, op, layout)
    grid = fit_grid(kit, op, cache_path, jobs=jobs) if grid is None else grid
    if grid.op != op:
        raise UtflipError(f"grid of {grid.op.name} ({grid.op.netlist}) given for {op.name} ({op.netlist})")
    arcs = func.arcs()
    n = GRID_PRESWEEP_POINTS
    xs, xc = log_points(*grid.transition_range, n), log_points(*grid.load_range(cell), n)
    with_leakage = written(cell_name, "leakage", op.netlist)
    got, leak = run_lines(w, [(a, tuple((s, c) for c in xc)) for a in arcs for s in xs], jobs,
                          [(_leakage_task, (w,))] if with_leakage else [])
    index, points, centre = {}, {}, {}
    for k, a in enumerate(arcs):
        rows = got[k * n:(k + 1) * n]
        index[a], points[a] = choose_arc_index(rows, xs, xc)
        centre[a] = rows[n // 2][n // 2]
    caps = pin_capacitances_at(func, centre, op.vdd_v)
    pins = [Pin(i, "input", caps[i][0], caps[i][1]) for i in func.inputs]
    for o in func.outputs:
        f = func.functions[o]
        timings = tuple(Timing(a.input, "combinational", f.senses[a.input],
                               arc_tables(points[a], index[a].transitions_s, index[a].loads_f))
                        for a in arcs if a.output == o)
        pins.append(Pin(o, "output", function=f.expression, timings=timings))
    leakages, total, _ = leak[0] if with_leakage else ((), None, None)
    lib = LibCell(cell_name, cell_area_um2(kit, cell_name), tuple(pins), leakages, total)
    return CombinationalResult(lib, index, points, centre)


# -- the cell -----------------------------------------------------------------------------------
def cell_area_um2(kit: Kit, cell_name: str) -> float:
    """The cell's area (um^2): 'SIZE w BY h' of its MACRO in the kit's LEF, read in place."""
    lef = kit.root / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    text = lef.read_text()
    m = re.search(rf"^MACRO {LIBRARY}__{re.escape(cell_name)}\s*$(.*?)^END {LIBRARY}__{re.escape(cell_name)}\s*$",
                  text, re.M | re.S)
    size = m and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not size:
        raise UtflipError(f"no MACRO {LIBRARY}__{cell_name} with a SIZE in {lef.name}")
    return float(size.group(1)) * float(size.group(2))


def characterise_combinational(kit: Kit, cell_name: str, op: OperatingPoint, cache_path: Path,
                               layout: LayoutParasitics | None = None, jobs: int = 1, grid=None) -> LibCell:
    """A combinational cell at one operating point as a utflip.liberty.model.Cell: area (LEF),
    input pins with rise/fall capacitance (pincap.py), output pins with function and one
    combinational Timing per arc (four tables over the arc's own index points, chosen from
    pre-sweeps over the grid's ranges, module doc; timing_sense from function.py), leakage per
    input state and their mean (leakage.py). layout: the cell's extracted layout (default: as
    op.netlist says); grid: grid.fit_grid(kit, op, cache_path) unless given (one grid serves every
    cell of an operating point). jobs: worker processes (0: this process)."""
    return characterise_combinational_full(kit, cell_name, op, cache_path, layout, jobs, grid).cell
