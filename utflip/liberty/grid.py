"""Index ranges of the delay and transition tables, fitted to each operating point from its own
ngspice runs (at 0.8 V the cells' slews and delays are tens of times those at 1.8 V, so no fixed
range serves both).

The rule (7 points per axis, geometric):
- Loads (index_2, F), per cell: from LOAD_MIN_F (0.5 fF, about the smallest gate input) up to a
  largest load set by the cell's drive: LOAD_PER_DRIVE_F_PER_UM times its drive width, the smaller
  of the summed width (um) of the nfets on its output and the summed width of the pfets there over
  PN_RATIO (1.00 / 0.65, inv_1's pfet-to-nfet width: a pull-up that matches a pull-down).
  inv_1 and nand2_1: 0.65 um, 130 fF; buf_1: 0.5135 um, 103 fF (0.2 pF/um: about 55 inputs of
  inv_1 per inv_1-sized drive).
- Input transitions (index_1, s, 20-80 %), shared by the cells fitted together (inv_1, buf_1,
  nand2_1): measured with the arcs of combinational.py at this operating point.
  * smallest: half the output transition of the fastest cell at the smallest load when driven by
    a cell like itself: per cell, starting from a STEP_S (1 ps) input, the input takes the output
    transition the previous run made, SELF_DRIVEN_RUNS times (the faster output edge, over the
    cell's arcs); the smallest over the cells, halved.
  * largest: at least the largest output transition any of these cells makes at its largest load,
    so that every transition these cells produce driving up to their largest loads lies inside
    index_1: per cell, from half its own self-driven transition above, the input takes the slower
    output edge at the largest load, SELF_DRIVEN_RUNS times; the largest over the cells times MARGIN. Then every cell
    is run at that transition and its largest load, and the largest output transition must not
    exceed it; if it does, the range grows to MARGIN times it and is checked again, at most
    MAX_CHECKS times, else an error.
Midpoints (geometric means of neighbouring index points) are the off-grid check points.
"""

from __future__ import annotations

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
from .offgrid import midpoints  # noqa: F401  (grid.midpoints: the off-grid check points)
from .runs import LibRunner
from .work import run_tasks

COMBINATIONAL_CELLS = ("inv_1", "buf_1", "nand2_1")
LOAD_MIN_F = 0.5e-15
LOAD_PER_DRIVE_F_PER_UM = 0.2e-12
PN_RATIO = 1.00 / 0.65
STEP_S = 1e-12
SELF_DRIVEN_RUNS = 2
MARGIN = 1.2
MAX_CHECKS = 3


@dataclass(frozen=True)
class Grid:
    """Table indices at one operating point: input transitions (s, shared) and loads (F) per cell,
    with the measured output transitions that set the transition range (s)."""

    op: OperatingPoint
    transitions_s: tuple[float, ...]
    loads_f: dict[str, tuple[float, ...]]
    fastest_output_transition_s: float   # self-driven, at the smallest load (fastest cell and edge)
    largest_output_transition_s: float   # at the largest transition and each cell's largest load

    def cell_loads(self, cell: Cell) -> tuple[float, ...]:
        """index_2 of a cell: fitted, or by the load rule for a cell not fitted with the others."""
        return self.loads_f.get(cell.name) or cell_loads_f(cell)

    @property
    def transition_range(self) -> tuple[float, float]:
        """(smallest, largest) input transition (s): the library's max_transition is the largest."""
        return self.transitions_s[0], self.transitions_s[-1]

    def load_range(self, cell: Cell) -> tuple[float, float]:
        """(smallest, largest) load (F) of the cell's outputs: its max_capacitance is the largest."""
        loads = self.cell_loads(cell)
        return loads[0], loads[-1]


def geometric(lo: float, hi: float, n: int = DELAY_POINTS) -> tuple[float, ...]:
    """n points from lo to hi, equal ratios."""
    if not 0 < lo < hi:
        raise UtflipError(f"index range {lo:.4g}..{hi:.4g} is not increasing and positive")
    return tuple(lo * (hi / lo) ** (k / (n - 1)) for k in range(n))


def drive_width_um(cell: Cell) -> float:
    """The smaller of the nfet width and the pfet width / PN_RATIO on the cell's output(s) (um)."""
    outs = set(cell_function(cell).outputs)
    on = [d for d in cell.devices if d.drain in outs or d.source in outs]
    wn = sum(d.w_um for d in on if d.kind == "nfet")
    wp = sum(d.w_um for d in on if d.kind == "pfet")
    return min(wn, wp / PN_RATIO)


def cell_loads_f(cell: Cell) -> tuple[float, ...]:
    """index_2 (F): LOAD_MIN_F to LOAD_PER_DRIVE_F_PER_UM x the drive width."""
    return geometric(LOAD_MIN_F, LOAD_PER_DRIVE_F_PER_UM * drive_width_um(cell))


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


def _probe_task(kit: Kit, cache_path: Path, op: OperatingPoint, cell_name: str, layout,
                loads: tuple[float, ...]) -> tuple[float, float]:
    """(self-driven fastest transition at the smallest load, self-driven slowest at the largest
    load starting from half the former) of one cell, s."""
    measure = _measurer(kit, cache_path, op, cell_name, layout)
    fast = _self_driven(measure, STEP_S, loads[0], min)
    return fast, _self_driven(measure, fast / 2, loads[-1], max)


def _check_task(kit: Kit, cache_path: Path, op: OperatingPoint, cell_name: str, layout,
                loads: tuple[float, ...], transition_s: float) -> float:
    """The slowest output transition (s) of the cell at this input transition and its largest load."""
    points = _measurer(kit, cache_path, op, cell_name, layout)(transition_s, loads[-1])
    return max(t for p in points for t in (p.rise_transition_s, p.fall_transition_s))


def fit_grid(kit: Kit, op: OperatingPoint, cache_path: Path, cells: tuple[str, ...] = COMBINATIONAL_CELLS,
             jobs: int = 1) -> Grid:
    """The grid of the module's rule at op (cells run in worker processes, see
    combinational.run_tasks; jobs 0: in this process)."""
    parsed = [read_cell(kit.cell_spice, c) for c in cells]
    layouts = [cell_layout(kit, c, op, cache_path) for c in parsed]  # Magic first, not in workers
    for lay in layouts:
        check_layout(op, lay)
    loads = {c.name: cell_loads_f(c) for c in parsed}
    args = [(kit, cache_path, op, c.name, lay, loads[c.name]) for c, lay in zip(parsed, layouts)]
    probes = run_tasks(_probe_task, args, jobs)
    fastest = min(p[0] for p in probes)
    s_max, largest = transition_range(max(p[1] for p in probes),
                                      lambda s: max(run_tasks(_check_task, [a + (s,) for a in args], jobs)))
    return Grid(op, geometric(min(fastest / 2, STA_INPUT_TRANSITION_S), s_max), loads, fastest, largest)


def transition_range(slowest_s: float, largest_at: Callable[[float], float]) -> tuple[float, float]:
    """(largest input transition, the largest output transition measured there), s: from MARGIN x
    the slowest self-driven transition, grown to MARGIN x what the cells make until they make no
    more than it (at most MAX_CHECKS checks)."""
    s_max = MARGIN * slowest_s
    for _ in range(MAX_CHECKS):
        largest = largest_at(s_max)
        if largest <= s_max:
            return s_max, largest
        s_max = MARGIN * largest
    raise UtflipError(f"the cells' output transition at their largest loads ({largest:.4g} s) still exceeds "
                      f"the largest input transition after {MAX_CHECKS} checks")
