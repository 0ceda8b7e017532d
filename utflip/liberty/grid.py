"""Index ranges of the delay and transition tables, fitted to each operating point from its own
ngspice runs (at 0.8 V the cells' slews and delays are tens of times those at 1.8 V, so no fixed
range serves both).

The rule (the kit's: its tt_025C_1v80 tables span input transitions 0.01-1.5 ns, and each cell's
loads end where its output transition, driven at 1.5 ns, reaches 1.5 ns: inv_1 1.498 ns at 181 fF):
- Input transitions (index_1, s, 20-80 %), shared by the cells fitted together (inv_1, buf_1,
  nand2_1), measured with the arcs of combinational.py at this operating point:
  * smallest: half the output transition of the fastest cell at the smallest load when driven by
    a cell like itself (per cell, starting from a STEP_S (1 ps) input, the input takes the output
    transition the previous run made, SELF_DRIVEN_RUNS times; the faster output edge over the
    cell's arcs; the smallest over the cells, halved), or STA_INPUT_TRANSITION_S if smaller;
  * largest (the library's max_transition): TRANSITION_RANGE_RATIO times the smallest, the ratio
    of the kit's own range (1.5 ns / 0.01 ns). A wider range does not fit 7 points: at 0.8 V over
    0.093-213 ns inv_1's fall_transition, which turns from load-bound to input-bound along a
    diagonal of the table, misses 5 % between any 7 points (7.4 % at best, measured on a 25 x 25
    sweep); over 150x it is within 3.4 %.
- Loads (index_2, F), per cell: from LOAD_MIN_F (0.5 fF, about the smallest gate input) up to the
  cell's max_capacitance: the largest load at which its slower output edge, over its arcs, driven
  at the largest input transition, is no slower than that transition (log-bisection between
  LOAD_MIN_F and LOAD_SEARCH_MAX_F, LOAD_BISECTIONS steps; every transition these cells make
  inside their tables then lies inside index_1). A cell not fitted with them (a flop's output)
  takes the smallest of the fitted cells' max_capacitance per um of drive width (drive_width_um:
  the smaller of the nfet width and the pfet width / PN_RATIO on the output) times its own.
The entry check's points lie in the index segments away from every point the flow saw (offgrid.unseen_points).
"""

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from ..errors import UtflipError
from ..spec import STA_INPUT_TRANSITION_S
from ..kit import Kit
from ..netlist import Cell, read_cell
from .combinational import cell_layout, check_layout, measure_arc
from .function import cell_function
from .model import DELAY_POINTS, OperatingPoint
from .offgrid import midpoints  # noqa: F401  (grid.midpoints: geometric means of neighbouring index points)
from .runs import LibRunner
from .work import run_tasks

COMBINATIONAL_CELLS = ("inv_1", "buf_1", "nand2_1")
LOAD_MIN_F = 0.5e-15
LOAD_SEARCH_MAX_F = 2e-12      # the load bisection's upper end (F)
LOAD_BISECTIONS = 12           # steps of the log-bisection: within (4000)**(1/4096), 0.2 %
TRANSITION_RANGE_RATIO = 150.0  # largest / smallest input transition (the kit's 1.5 ns / 0.01 ns)
PN_RATIO = 1.00 / 0.65
STEP_S = 1e-12
SELF_DRIVEN_RUNS = 2


@dataclass(frozen=True)
class Grid:
    """Table ranges at one operating point: input transitions (s, shared: smallest, largest) and
    loads (F) per cell, with the drive-scaled load rule for other cells (F per um of drive)."""

    op: OperatingPoint
    transition_range: tuple[float, float]
    loads_f: dict[str, tuple[float, float]]
    fastest_output_transition_s: float   # self-driven, at the smallest load (fastest cell and edge)
    load_per_drive_f_per_um: float       # the smallest of the fitted cells' max load / drive width

    def load_range(self, cell: Cell) -> tuple[float, float]:
        """(smallest, largest) load (F) of the cell's outputs: its max_capacitance is the largest."""
        if cell.name in self.loads_f:
            return self.loads_f[cell.name]
        return LOAD_MIN_F, self.load_per_drive_f_per_um * drive_width_um(cell)

    def output_load_range(self, cell: Cell, output: str) -> tuple[float, float]:
        """The load range of a named output of a cell not fitted here (a flop's Q): by drive."""
        return LOAD_MIN_F, self.load_per_drive_f_per_um * output_drive_um(cell, {output})


def geometric(lo: float, hi: float, n: int = DELAY_POINTS) -> tuple[float, ...]:
    """n points from lo to hi, equal ratios."""
    if not 0 < lo < hi:
        raise UtflipError(f"index range {lo:.4g}..{hi:.4g} is not increasing and positive")
    return tuple(lo * (hi / lo) ** (k / (n - 1)) for k in range(n))


def output_drive_um(cell: Cell, outs: set[str]) -> float:
    """The smaller of the nfet width and the pfet width / PN_RATIO on the given nets (um)."""
    on = [d for d in cell.devices if d.drain in outs or d.source in outs]
    wn = sum(d.w_um for d in on if d.kind == "nfet")
    wp = sum(d.w_um for d in on if d.kind == "pfet")
    return min(wn, wp / PN_RATIO)


def drive_width_um(cell: Cell) -> float:
    """output_drive_um on a combinational cell's output(s) (function.py names them)."""
    return output_drive_um(cell, set(cell_function(cell).outputs))


def _self_driven(measure, start_s: float, load_f: float, pick) -> float:
    """SELF_DRIVEN_RUNS runs, each input transition the output transition of the run before
    (pick: min or max over the edges and arcs)."""
    s = start_s
    for _ in range(SELF_DRIVEN_RUNS):
        s = pick(t for p in measure(s, load_f) for t in (p.rise_transition_s, p.fall_transition_s))
    return s


def _measurer(kit: Kit, cache_path: Path, op: OperatingPoint, cell_name: str, layout):
    runner = LibRunner(kit, Path(cache_path))
    cell = read_cell(kit.cell_spice, cell_name)
    arcs = cell_function(cell).arcs()
    return lambda s, c: [measure_arc(runner, kit, cell, op, a, s, c, layout) for a in arcs]


def _fastest_task(kit: Kit, cache_path: Path, op: OperatingPoint, cell_name: str, layout) -> float:
    """The cell's self-driven fastest output transition at LOAD_MIN_F (s)."""
    return _self_driven(_measurer(kit, cache_path, op, cell_name, layout), STEP_S, LOAD_MIN_F, min)


def _slowest(measure, transition_s: float, load_f: float) -> float:
    return max(t for p in measure(transition_s, load_f) for t in (p.rise_transition_s, p.fall_transition_s))


def _max_load_task(kit: Kit, cache_path: Path, op: OperatingPoint, cell_name: str, layout,
                   transition_s: float) -> float:
    """The cell's max_capacitance (F): module doc."""
    measure = _measurer(kit, cache_path, op, cell_name, layout)
    return max_load_f(lambda c: _slowest(measure, transition_s, c), transition_s, cell_name)


def max_load_f(slowest_at: Callable[[float], float], transition_s: float, what: str = "") -> float:
    """The largest load (F) in [LOAD_MIN_F, LOAD_SEARCH_MAX_F] at which slowest_at(load), the
    slower output transition (s), is at most transition_s: LOAD_BISECTIONS log-bisection steps,
    the lower end kept (its transition within the bound). An error if LOAD_MIN_F already exceeds
    it, or LOAD_SEARCH_MAX_F does not."""
    lo, hi = LOAD_MIN_F, LOAD_SEARCH_MAX_F
    if slowest_at(lo) > transition_s:
        raise UtflipError(f"{what}: at the smallest load {lo:.4g} F the output is slower than the largest "
                          f"input transition {transition_s:.4g} s")
    if slowest_at(hi) <= transition_s:
        raise UtflipError(f"{what}: at {hi:.4g} F the output is still no slower than {transition_s:.4g} s "
                          "(the load search's upper end is too small)")
    for _ in range(LOAD_BISECTIONS):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if slowest_at(mid) <= transition_s else (lo, mid)
    return lo


def fit_grid(kit: Kit, op: OperatingPoint, cache_path: Path, cells: tuple[str, ...] = COMBINATIONAL_CELLS,
             jobs: int = 1) -> Grid:
    """The ranges of the module's rule at op (cells run in worker processes, see
    combinational.run_tasks; jobs 0: in this process)."""
    parsed = [read_cell(kit.cell_spice, c) for c in cells]
    layouts = [cell_layout(kit, c, op, cache_path) for c in parsed]  # Magic first, not in workers
    for lay in layouts:
        check_layout(op, lay)
    args = [(kit, cache_path, op, c.name, lay) for c, lay in zip(parsed, layouts)]
    fastest = min(run_tasks(_fastest_task, args, jobs))
    lo = min(fastest / 2, STA_INPUT_TRANSITION_S)
    hi = TRANSITION_RANGE_RATIO * lo
    tops = run_tasks(_max_load_task, [a + (hi,) for a in args], jobs)
    loads = {c.name: (LOAD_MIN_F, top) for c, top in zip(parsed, tops)}
    per_um = min(top / drive_width_um(c) for c, top in zip(parsed, tops))
    return Grid(op, (lo, hi), loads, fastest, per_um)
