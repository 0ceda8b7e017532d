"""The state every transient starts from: each latch holding the complement of the bit to write.

A latch is bistable, so a DC operating point with the inputs at their t = 0 levels may find
either of its states; which one is the simulator's choice (ngspice's and the table solver's
power-up differed). Where the write phase is shorter than the cell needs to flip a latch (0.7 V,
-50 C, ff: dfxtp_1's slave latch takes microseconds), a latch that started in the written state
looked written and settled at once: at ff, 0.7 V, -50 C the solver took dfxtp_1's bit 1 as settled
after a 5 ns phase (its operating point held the 1; nothing had been written) and struck the stack
node a_1017_47# at 0.0 V, where ngspice, whose operating point held the 0, wrote the 1 in 551 ns
and struck it at 0.36 V after the 1.28 us phase the settle rule took: 5.16 fC against 2.55 fC.

So both engines start from the same state, chosen so that a settled probe proves the write: the
operating point at t = 0 is computed with every storage node held at its level for the other bit
(ngspice: a conductance INIT_G_S from the node to a source at that level, released after
INIT_RELEASE_S; the solver: the nodes as fixed nets), as SPICE's .ic does.

The levels come from the netlist at switch level (storage.propagate): each latch in turn made
transparent (its clock at the level opposite its hold level) with the data pins at the bit and
the storage nodes of the latches already known fixed, until every storage node has a level.
"""

from __future__ import annotations

from .errors import UtflipError
from .netlist import Cell
from .roles import PinRoles
from .storage import Latch, propagate

INIT_G_S = 0.1          # S: the hold of each storage node at its start level (10 ohm)
INIT_RELEASE_S = 1e-12  # s: the hold falls to zero from t = 0 to this time


def written_levels(cell: Cell, roles: PinRoles, latches: list[Latch], bit: int) -> dict[str, int]:
    """Logic level (0/1) of every latch's storage nodes once bit is written through the cell.

    Raises UtflipError for a storage node that switch-level propagation leaves undetermined."""
    known: dict[str, int] = {}
    for _ in range(len(latches)):
        for latch in latches:
            transparent = {p: 1 - v for p, v in latch.hold}
            others = {n: v for n, v in known.items() if n not in latch.storage_nodes}
            values = propagate(cell, {**transparent, **roles.fixed, **{p: bit for p in roles.data}, **others})
            known.update({n: values[n] for n in latch.storage_nodes if values.get(n) is not None})
    missing = [n for latch in latches for n in latch.storage_nodes if n not in known]
    if missing:
        raise UtflipError(f"cell {cell.name}: no switch-level value for storage node(s) {', '.join(missing)} "
                          f"with bit {bit} written")
    return known


def start_levels(cell: Cell, roles: PinRoles, latches: list[Latch], bit: int) -> dict[str, int]:
    """The level (0/1) each storage node starts from before bit is written: its level for 1 - bit."""
    return written_levels(cell, roles, latches, 1 - bit)


def start_volts(cell: Cell, roles: PinRoles, latches: list[Latch], bit: int, vdd_v: float) -> dict[str, float]:
    """start_levels in volts (0 or vdd_v), in the latches' order of storage nodes."""
    lv = start_levels(cell, roles, latches, bit)
    return {n: lv[n] * vdd_v for latch in latches for n in latch.storage_nodes}
