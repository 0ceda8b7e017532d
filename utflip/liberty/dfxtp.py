"""dfxtp_1 as a Liberty cell at one operating point: the ranges and index points of its tables and
the order of its work (the measurements are sequential.py's and constraints.py's).

Ranges (grid.py's rule, per operating point): CLK and D transitions over the transition range the
combinational cells were fitted to (the flop's inputs are driven by them); Q loads by grid.py's
rule for a cell not fitted with them (LOAD_MIN_F to the fitted cells' smallest max load per um of
drive width, times Q's drive width).
Index points, chosen from pre-sweeps (presweep.py, indexpoints.py):
- CLK->Q (index_1 CLK transition, index_2 Q load; 7 x 7): a grid pre-sweep of FLOP_PRESWEEP_POINTS
  (9) geometric points per axis (every other point of the gates' 17: the CLK->Q tables are smooth,
  the tables chosen from the 17 x 17 pre-sweep were within 0.35 % of direct ngspice at 1.8 V and
  0.27 % at 0.8 V at points none of it saw, and its 289 runs were most of the flop's cost); 7 of its
  points per axis minimising the worst modelled error of
  bilinear interpolation of the four tables (indexpoints.choose_grid), the tables the pre-sweep's
  own runs there.
- setup_rising and hold_rising (index_1 CLK transition, index_2 D transition; 3 x 3, one pair of
  axes for the four tables): lines along each axis at the other's low and high end,
  CONSTRAINT_PRESWEEP_POINTS points each, the middle point of each axis chosen among the lines' own
  points (so eight of a table's nine points are pre-sweep points: one search more per table).
- min_pulse_width high and low (1-D over CLK transition; pulseindex.py): measured at the
  PULSE_PRESWEEP_POINTS geometric points of the CLK range (each a constraints.pulse_width: the
  larger over capturing 1 and 0), then the table refined from the pre-sweep's ends and middle:
  segments split at their log-midpoints until the table's straight lines are within
  pulseindex.PULSE_REFINE_PCT of every width measured inside them (up to PULSE_MAX_POINTS points,
  so a table may hold more than the kit's three). Written as the kit writes them otherwise:
  one-axis tables over the CLK transition in a min_pulse_width timing group (the Pin's
  min_pulse_width_high/low; pulse_table).
Pin capacitances at the geometric centre of the CLK transition and Q load ranges (the grid
pre-sweep's centre point), from the CLK->Q run there (sequential.measure_pin_caps).

The work, all on the flop's one transient circuit but the leakage states (each an operating-point
circuit of its own), runs in two pools (sequential.run_items): first the pre-sweeps, the
pin-capacitance run, the pulse-width pre-sweep and the leakage states; then the pulse-width
refinement's rounds; then, with the index points chosen, the table points not yet measured.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..extract import LayoutParasitics
from ..kit import Kit
from ..netlist import Cell as NetCell
from ..netlist import read_cell
from .combinational import cell_area_um2, cell_layout, check_layout
from .constraints import CONSTRAINT_VARS, Arc, ConstraintResult, PulseWidth, pulse_width, search
from .grid import fit_grid
from .leftout import CONSTRAINT_ENTRIES, written
from .indexpoints import Choice, Sweep2, choose_grid
from .pulseindex import PulseIndex, check_pulse_index, refine
from .model import CONSTRAINT_POINTS, DELAY_POINTS, Table1, Cell as LibCell
from .model import Leakage, OperatingPoint, Pin, Table, Timing
from .presweep import SweepLine, choose_axes, log_points, plan
from .runs import LibRunner
from .sequential import (DELAY_VARS, FLIP_FLOP, Q_FUNCTION, Bench, PinCaps, SequentialError, StateLeakage,
                         _states_task, flop_state_groups, flop_states, measure_clk_to_q, measure_pin_caps,
                         run_items)

CONSTRAINT_PRESWEEP_POINTS = 5          # points of a constraint pre-sweep line
PULSE_PRESWEEP_POINTS = 5               # geometric pulse-width points over the CLK range (odd: the
                                        # refinement starts from every other one, pulseindex.refine)
CONSTRAINT_FRACTIONS = (0.0, 1.0)       # its lines run at the other axis's low and high end
CONSTRAINT_TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
CLK_Q_TABLES = {"cell_rise": "rise_delay_s", "cell_fall": "fall_delay_s", "rise_transition": "rise_transition_s",
                "fall_transition": "fall_transition_s"}
LEVELS = ("high", "low")                # min_pulse_width_high and _low
FLOP_PRESWEEP_POINTS = 9                # geometric points per axis of the CLK->Q grid pre-sweep
WEIGHT_CLK_Q = 1.0                      # expected cost of an item, for balancing the tasks (measured at
WEIGHT_SEARCH = 1.5                     # 1.8 V: a CLK->Q point 2.4 s, a pulse-width search 3.5 s)
WEIGHT_PULSE = 2.0                      # a pulse width: one search, the other value's reference and trial


@dataclass(frozen=True)
class DfxtpRanges:
    """The flop's ranges at one operating point: transitions (s, CLK and D) and Q loads (F)."""

    transition_range: tuple[float, float]
    load_range: tuple[float, float]

    @property
    def centre(self) -> tuple[float, float]:
        """(transition s, load F) at the geometric middle of both ranges."""
        return (float(np.sqrt(self.transition_range[0] * self.transition_range[1])),
                float(np.sqrt(self.load_range[0] * self.load_range[1])))

    @property
    def constraint_load_f(self) -> float:
        """Q's load in the constraint and pulse-width runs (F): the middle of the load range."""
        return self.centre[1]


def dfxtp_ranges(grid, cell: NetCell) -> DfxtpRanges:
    """The flop's ranges from grid.py's Grid at the operating point and Q's load rule."""
    return DfxtpRanges(grid.transition_range, grid.output_load_range(cell, "Q"))


@dataclass(frozen=True)
class PulseTable:
    """min_pulse_width of one CLK level ('high'/'low') over CLK transitions (s): widths (s), each
    the larger over capturing 1 and 0, with the searches."""

    level: str
    transitions_s: tuple[float, ...]
    widths_s: tuple[float, ...]
    searches: tuple[PulseWidth, ...]
    index: PulseIndex


def _constraint_arcs(lines: list[SweepLine], load_f: float) -> list[Arc]:
    pts = sorted({p for ln in lines for p in ln.points})
    return [Arc(k, e, d, c, load_f) for k, e in CONSTRAINT_TABLES for c, d in pts]


def _pulse_keys(level: str, transitions_s: tuple[float, ...], load_f: float) -> list[tuple]:
    """The measure_points keys of a level's widths at the transitions (s): ('w', level, s, load)."""
    return [("w", level, s, load_f) for s in transitions_s]


def _width(vals: dict, level: str, s: float, load_f: float) -> float:
    """A level's width at CLK transition s (s): the larger over capturing 1 and 0 (constraints.pulse_width)."""
    return vals["w", level, s, load_f].width_s


def _floor_min(clk_s: float, d_s: float) -> float:
    return min(clk_s, d_s)


def _choose_constraints(lines: list[SweepLine], vals: dict[Arc, ConstraintResult], load_f: float):
    """The constraint axes (CLK, D) chosen over the four tables' lines, candidates the lines' points."""
    values = [[{f"{k}_{e}": vals["s", Arc(k, e, d, c, load_f)].value_s for k, e in CONSTRAINT_TABLES}
               for c, d in ln.points] for ln in lines]
    return choose_axes(lines, values, _floor_min, CONSTRAINT_POINTS, CONSTRAINT_POINTS, per_step=1)


def _constraint_timings(index: tuple[tuple[float, ...], tuple[float, ...]], vals: dict[Arc, ConstraintResult],
                        load_f: float) -> tuple[Timing, Timing]:
    """(setup_rising, hold_rising) of D: rise_constraint and fall_constraint over CLK transition
    (index_1, related_pin_transition) x D transition (index_2, constrained_pin_transition)."""
    clk, dtr = index

    def table(kind: str, edge: str) -> Table:
        return Table(*CONSTRAINT_VARS, clk, dtr,
                     tuple(tuple(vals["s", Arc(kind, edge, d, c, load_f)].value_s for d in dtr) for c in clk))
    return tuple(Timing("CLK", f"{k}_rising", None, {"rise_constraint": table(k, "rise"),
                                                    "fall_constraint": table(k, "fall")})
                 for k in ("setup", "hold"))


def _pulse_tables(index: dict[str, PulseIndex], vals: dict, load_f: float) -> tuple[PulseTable, PulseTable]:
    out = []
    for lv in ("high", "low"):
        pts = index[lv].points
        out.append(PulseTable(lv, pts, tuple(_width(vals, lv, s, load_f) for s in pts),
                              tuple(vals[k] for k in _pulse_keys(lv, pts, load_f)), index[lv]))
    return tuple(out)


def pulse_table(p: PulseTable) -> Table1:
    """A pulse-width table as Liberty's min_pulse_width table over the CLK transition (the kit's
    related_pin_transition)."""
    return Table1("related_pin_transition", p.transitions_s, p.widths_s)


def _clk_q_tables(index: tuple[tuple[float, ...], tuple[float, ...]],
                  pts: dict) -> dict[str, Table]:
    tr, loads = index
    return {name: Table(*DELAY_VARS, tr, loads, tuple(tuple(getattr(pts["q", s, c], attr) for c in loads) for s in tr))
            for name, attr in CLK_Q_TABLES.items()}


def _check_q_transitions(bench: Bench, tables: dict[str, Table], ranges: DfxtpRanges) -> None:
    """Q's transitions drive other cells' inputs: they must lie inside the transition range."""
    worst = max(v for k in ("rise_transition", "fall_transition") for row in tables[k].values for v in row)
    if worst > ranges.transition_range[1]:
        raise SequentialError(bench.where(f"Q's largest transition {worst:.4g} s exceeds the transition "
                                          f"range's end {ranges.transition_range[1]:.4g} s"))


def _item(bench: Bench, key: tuple, start_s: float | None = None):
    """The run_items item of a key: ('q', s, c) a CLK->Q point (measure_clk_to_q), ('c', s, c) the
    pin capacitances there (measure_pin_caps), ('s', arc) a constraint search, ('w', level, s,
    load) a pulse width (constraints.pulse_width, its first bracket from start_s where given)."""
    b = bench
    if key[0] == "s":
        return search, (b, key[1]), WEIGHT_SEARCH
    if key[0] == "w":
        return pulse_width, (b, *key[1:], start_s), WEIGHT_PULSE
    fn = measure_clk_to_q if key[0] == "q" else measure_pin_caps
    return fn, (b.kit, b.cell, b.op, key[1], key[2], b.layout), WEIGHT_CLK_Q


def measure_points(runner: LibRunner, bench: Bench, done: dict, keys: list[tuple], jobs: int,
                   extra: list = (), starts: dict | None = None) -> list:
    """Measure the keys (_item: ('q', s, c), ('c', s, c), ('s', constraints.Arc), ('w', level, s,
    load)) not yet in done, in one pool (sequential.run_items), and store them in done; the extra
    calls' results. starts: a width key's expected value (s), where its first bracket starts."""
    todo = [k for k in dict.fromkeys(keys) if k not in done]
    items = [_item(bench, k, (starts or {}).get(k)) for k in todo]
    got, more = run_items(runner, items, jobs, list(extra), bench.where(f"{len(todo)} runs and searches"))
    done.update(zip(todo, got))
    return more


def _phase_keys(q_points, arcs) -> list[tuple]:
    return [("q", s, c) for s, c in q_points] + [("s", a) for a in arcs]


@dataclass(frozen=True)
class DfxtpTables:
    """What the flop's runs gave at one operating point (SI): the CLK->Q tables, the setup_rising
    and hold_rising timings, the pulse-width tables, the pin capacitances, the leakage states,
    the index choices (CLK->Q: transitions, loads; constraints: CLK, D) and every measured point
    (keys as _item's)."""

    clk_q: dict[str, Table]
    setup: Timing | None                 # None: left out (leftout.py)
    hold: Timing | None
    pulses: tuple[PulseTable, PulseTable]
    pin_caps: PinCaps
    leakages: tuple[StateLeakage, ...]   # (): left out
    clk_q_choice: tuple[Choice, Choice]
    constraint_choice: tuple[Choice, Choice] | None
    points: dict


def dfxtp_tables(kit: Kit, op: OperatingPoint, cache_path: Path, ranges: DfxtpRanges,
                 layout: LayoutParasitics | None, jobs: int = 1, cell_name: str = "dfxtp_1") -> DfxtpTables:
    """The flop's tables over the ranges (module doc: pre-sweeps, index choice, the remaining
    table points), its pin capacitances and leakage states; the setup and hold tables and the
    leakage states only where leftout.py does not leave them out (else None and ())."""
    cell = read_cell(kit.cell_spice, cell_name)
    check_layout(op, layout)
    runner, bench = LibRunner(kit, Path(cache_path)), Bench(kit, cell, op, layout)
    load = ranges.constraint_load_f
    n = FLOP_PRESWEEP_POINTS
    q_grid = (log_points(*ranges.transition_range, n), log_points(*ranges.load_range, n))
    with_constraints = all(written(cell_name, e, op.netlist) for e in CONSTRAINT_ENTRIES)
    c_lines = plan(ranges.transition_range, ranges.transition_range, CONSTRAINT_PRESWEEP_POINTS,
                   CONSTRAINT_FRACTIONS) if with_constraints else []
    pulse_s = log_points(*ranges.transition_range, PULSE_PRESWEEP_POINTS)
    done: dict = {}
    groups = flop_state_groups(kit, cell) if written(cell_name, "leakage", op.netlist) else []
    keys = _phase_keys([(s, c) for s in q_grid[0] for c in q_grid[1]],
                       _constraint_arcs(c_lines, load)) + [k for lv in LEVELS for k in _pulse_keys(lv, pulse_s, load)]
    more = measure_points(runner, bench, done, keys + [("c", *ranges.centre)], jobs,
                [(_states_task, (kit, cell, op, g, layout)) for g in groups])
    by_state = {s: v for g, vals in zip(groups, more) for s, v in zip(g, vals)}
    q_vals = {name: np.array([[getattr(done["q", s, c], a) for c in q_grid[1]] for s in q_grid[0]])
              for name, a in CLK_Q_TABLES.items()}
    g = choose_grid(Sweep2(*q_grid, q_vals), DELAY_POINTS, DELAY_POINTS)
    q_choice = (g.axis1, g.axis2)
    c_choice = _choose_constraints(c_lines, done, load) if with_constraints else None
    q_index = (q_choice[0].points, q_choice[1].points)
    c_index = (c_choice[0].points, c_choice[1].points) if c_choice else ((), ())

    def widths_at(points: dict[str, dict[float, float]]) -> dict[str, dict[float, float]]:
        starts = {("w", lv, x, load): w for lv, xs in points.items() for x, w in xs.items()}
        measure_points(runner, bench, done, list(starts), jobs, starts=starts)
        return {lv: {x: _width(done, lv, x, load) for x in xs} for lv, xs in points.items()}
    widths = {lv: {x: _width(done, lv, x, load) for x in pulse_s} for lv in LEVELS}
    p_index = refine({lv: pulse_s[::2] for lv in LEVELS}, widths, widths_at)
    for lv in LEVELS:
        check_pulse_index(p_index[lv], bench.where(f"min_pulse_width_{lv}"))
    measure_points(runner, bench, done, [("s", Arc(k, e, d, c, load)) for k, e in CONSTRAINT_TABLES
                                         for c in c_index[0] for d in c_index[1]], jobs)
    q_tables = _clk_q_tables(q_index, done)
    _check_q_transitions(bench, q_tables, ranges)
    setup, hold = _constraint_timings(c_index, done, load) if with_constraints else (None, None)
    return DfxtpTables(q_tables, setup, hold, _pulse_tables(p_index, done, load), done["c", *ranges.centre],
                       tuple(by_state[s] for s in flop_states() if s in by_state), q_choice, c_choice, done)


@dataclass(frozen=True)
class DfxtpCharacterisation:
    """The Liberty cell with what the report and the checks need beside it: its ranges, the
    tables' runs (index choices, pin-capacitance point, leakage states, pulse-width tables, every
    measured point) and the SEU minima (with their nets)."""

    cell: LibCell
    ranges: DfxtpRanges
    tables: DfxtpTables
    seu: dict

    @property
    def pin_caps(self) -> PinCaps:
        return self.tables.pin_caps

    @property
    def leakages(self) -> tuple[StateLeakage, ...]:
        return self.tables.leakages

    @property
    def pulse_tables(self) -> tuple[PulseTable, PulseTable]:
        return self.tables.pulses


def characterise_dfxtp_full(kit: Kit, op: OperatingPoint, cache_path: Path, layout: LayoutParasitics | None = None,
                            jobs: int = 1, cell_name: str = "dfxtp_1", grid=None) -> DfxtpCharacterisation:
    """dfxtp_1 at one operating point (sequential.characterise_dfxtp), with its report details."""
    from .seu import seu_attributes, seu_minima
    cell = read_cell(kit.cell_spice, cell_name)
    layout = cell_layout(kit, cell, op, cache_path) if layout is None else layout
    ranges = dfxtp_ranges(fit_grid(kit, op, cache_path, jobs=jobs) if grid is None else grid, cell)
    t = dfxtp_tables(kit, op, cache_path, ranges, layout, jobs, cell_name)
    seu = seu_minima(kit, op, cache_path, jobs, cell_name, progress=True)
    caps, (high, low) = t.pin_caps, t.pulses
    pins = (Pin("CLK", "input", caps.clk_rise_f, caps.clk_fall_f, clock=True,
                min_pulse_width_high=pulse_table(high), min_pulse_width_low=pulse_table(low)),
            Pin("D", "input", caps.d_rise_f, caps.d_fall_f, timings=tuple(x for x in (t.setup, t.hold) if x)),
            Pin("Q", "output", function=Q_FUNCTION, timings=(Timing("CLK", "rising_edge", "non_unate", t.clk_q),)))
    lib_cell = LibCell(cell_name, cell_area_um2(kit, cell_name), pins,
                       tuple(Leakage(s.when, s.power_w) for s in t.leakages),
                       float(np.mean([s.power_w for s in t.leakages])) if t.leakages else None, FLIP_FLOP,
                       seu_attributes(seu))
    return DfxtpCharacterisation(lib_cell, ranges, t, seu)
