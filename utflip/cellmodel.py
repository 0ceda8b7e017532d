"""Building the cell model (netlist + pin roles + latches) that decks are rendered from."""

from __future__ import annotations

from functools import lru_cache

from .errors import UtflipError
from .kit import Kit
from .netlist import read_cell
from .roles import pin_roles
from .runner import CellModel
from .storage import Latch, find_latches


@lru_cache(maxsize=32)
def load_cell_model(kit: Kit, cell: str) -> CellModel:
    """Cell model of a known cell (pin roles are checked first, for a clear unknown-cell error)."""
    roles = pin_roles(cell)
    netlist = read_cell(kit.cell_spice, cell)
    latches = find_latches(netlist, roles)
    if not latches:
        raise UtflipError(f"cell {cell}: no storage loop found in its netlist")
    return CellModel(netlist, roles, latches)


def latch_of(model: CellModel, net: str) -> Latch:
    """The latch with a struck point on net; a one-line error naming the known nets otherwise."""
    for latch in model.latches:
        if any(sp.net == net for sp in latch.struck_points):
            return latch
    nets = sorted({sp.net for l in model.latches for sp in l.struck_points})
    raise UtflipError(f"unknown node {net!r} of {model.cell.name}: struck nodes are {', '.join(nets)}")
