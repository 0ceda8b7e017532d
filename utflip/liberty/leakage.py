"""Leakage power (W) of a cell per input state, from DC operating points (decks.render_op).

The value of a state is the supply current drawn from VPWR (-i(vvpwr), A) times VDD. ngspice's
default gmin (1e-12 S across each junction and from each node) passes more current than these
cells leak at low supply (inv_1 at 0.8 V, 27 C: 855 pA drawn at 1e-12 S against 55 pA at 1e-15 S),
so the value is converged in gmin: from GMIN_START_S the operating point is solved again with
gmin GMIN_FACTOR (1000) times smaller until the value moves by less than TOLERANCE (1 %); the value
reported is the one at the larger gmin of that pair. No convergence within MAX_GMIN_RUNS operating
points is an error.

A combinational cell's states are all its input vectors; Liberty's 'when' names each ('!A&B');
cell_leakage_power is the mean over the states (each input vector equally likely).
leakage_at serves any cell given its pin levels and optional .nodeset guesses (a flop's latches).
"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import product

import numpy as np

from ..errors import UtflipError
from ..extract import LayoutParasitics
from ..kit import Kit
from ..netlist import Cell
from .combinational import check_layout
from .decks import render_op
from .function import pin_directions
from .model import Leakage, OperatingPoint
from .runs import LibRunner, Reducer

GMIN_START_S = 1e-12   # ngspice's default
GMIN_FACTOR = 1e-3
TOLERANCE = 0.01
MAX_GMIN_RUNS = 6
SUPPLY_REDUCER = Reducer("vpwr_current", "1", lambda _t, v: {"i_vpwr_a": float(v["i(vvpwr)"][0])})


@dataclass(frozen=True)
class LeakageValue:
    """A state's leakage: pin levels, power (W) at the chosen gmin (S), the relative move to the
    value at GMIN_FACTOR x that gmin, every (gmin, power) solved, and a one-line account."""

    levels: tuple[tuple[str, int], ...]
    power_w: float
    gmin_s: float
    moved: float
    solved: tuple[tuple[float, float], ...]
    message: str


def when_string(levels: dict[str, int]) -> str:
    """Liberty's 'when' of a state: 'A&!B' (pins in the given order)."""
    return "&".join(p if v else "!" + p for p, v in levels.items())


def leakage_at(runner: LibRunner, kit: Kit, cell: Cell, op: OperatingPoint, levels: dict[str, int],
               layout: LayoutParasitics | None, nodesets_v: dict[str, float] | None = None,
               tolerance: float = TOLERANCE, max_runs: int = MAX_GMIN_RUNS) -> LeakageValue:
    """The cell's leakage with its input pins at levels (0/1), converged in gmin (module docstring)."""
    check_layout(op, layout)
    solved: list[tuple[float, float]] = []
    for k in range(max_runs):
        gmin = float(f"{GMIN_START_S * GMIN_FACTOR ** k:.6g}")
        deck = render_op(kit, cell, op, levels, gmin, ["i(vvpwr)"], nodesets_v, layout)
        solved.append((gmin, -runner.op(deck, SUPPLY_REDUCER)["i_vpwr_a"] * op.vdd_v))
        if len(solved) >= 2:
            (g0, p0), (_, p1) = solved[-2], solved[-1]
            moved = abs(p0 - p1) / abs(p1) if p1 else np.inf
            if moved < tolerance:
                msg = (f"{cell.name} {when_string(levels)} at {op.name}: {p0:.4g} W at gmin {g0:.0e} S, "
                       f"within {100 * moved:.2g} % of the value at {gmin:.0e} S (converged in gmin; "
                       f"{solved[0][1]:.4g} W at {solved[0][0]:.0e} S)")
                return LeakageValue(tuple(levels.items()), p0, g0, moved, tuple(solved), msg)
    tried = ", ".join(f"{p:.4g} W at {g:.0e} S" for g, p in solved)
    raise UtflipError(f"{cell.name} {when_string(levels)} at {op.name}: leakage not converged in gmin within "
                      f"{max_runs} operating points ({tried})")


def cell_leakages(runner: LibRunner, kit: Kit, cell: Cell, op: OperatingPoint,
                  layout: LayoutParasitics | None) -> tuple[tuple[Leakage, ...], float, tuple[LeakageValue, ...]]:
    """(Leakage per input vector with its 'when', cell_leakage_power = their mean (W), the values
    with their gmin accounts) of a combinational cell."""
    inputs, _ = pin_directions(cell)
    values = tuple(leakage_at(runner, kit, cell, op, dict(zip(inputs, vec)), layout)
                   for vec in product((0, 1), repeat=len(inputs)))
    leaks = tuple(Leakage(when_string(dict(v.levels)), v.power_w) for v in values)
    return leaks, float(np.mean([v.power_w for v in values])), values
