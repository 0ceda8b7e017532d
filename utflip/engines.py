"""Choosing the simulation engine by name: 'ngspice' (the reference) or 'solver' (our own), and the
netlist it simulates: 'plain' (the kit's cell netlist, W and L only) or 'extracted' (the cell's
layout as Magic extracts it: device areas and parasitic capacitors), either engine."""

from __future__ import annotations

from pathlib import Path
from typing import TYPE_CHECKING

from .errors import UtflipError
from .kit import Kit

if TYPE_CHECKING:
    from .extract import LayoutParasitics
    from .netlist import Cell

AVAILABLE = ("ngspice", "solver")
from .spec import NETLISTS


def check_netlist(engine: str, netlist: str) -> None:
    """A UtflipError unless the engine simulates that netlist (ngspice and the solver: both)."""
    if netlist not in NETLISTS:
        raise UtflipError(f"netlist {netlist!r} is not known: use one of {', '.join(NETLISTS)}")
    if netlist == "extracted" and engine not in AVAILABLE:
        raise UtflipError(f"the {engine} engine has no extracted-netlist variant: use --engine "
                          f"{' or '.join(AVAILABLE)} with --netlist extracted")


def layout_for(netlist: str, kit: Kit, cell: Cell, cache_dir: Path) -> LayoutParasitics | None:
    """What make_engine takes for a netlist: None for 'plain'; for 'extracted' the cell's extracted
    layout (utflip.extract.extract_layout: Magic on the kit's .mag, its output cached in cache_dir)."""
    if netlist == "plain":
        return None
    from .extract import extract_layout
    return extract_layout(kit, cell, cache_dir)


def make_engine(name: str, kit: Kit, cache_path: Path, layout: LayoutParasitics | None = None,
                netlist: str | None = None):
    """An engine with run(model, plan) -> RunResult; tables label its rows with this name.

    layout (utflip.extract.extract_layout of the one cell the engine runs): the engine simulates the
    extracted layout instead of the plain netlist; None: the plain netlist. netlist='extracted'
    without a layout (the solver only, which then extracts each cell it meets, as a pool worker
    running several cells needs): the extracted layout of every cell."""
    if name not in AVAILABLE:
        raise UtflipError(f"engine {name!r} is not available in this release: use one of {', '.join(AVAILABLE)}")
    if netlist is None:
        netlist = "plain" if layout is None else "extracted"
    check_netlist(name, netlist)
    if netlist == "plain" and layout is not None:
        raise UtflipError("a layout was given for the plain netlist")
    if name == "ngspice":
        if netlist == "extracted" and layout is None:
            raise UtflipError("the ngspice engine simulates one cell's extracted layout: give its layout")
        from .runner import Engine
        return Engine(kit, cache_path, layout=layout)
    from .solver_engine import SolverEngine
    return SolverEngine(kit, cache_path, layout=layout, netlist=netlist)
