"""One Liberty library at one operating point: the index grid fitted there (grid.py), each cell
characterised (combinational.py for gates, sequential.py for dfxtp_1) and written (writer.py).

Only cell kinds with a characterisation are accepted: combinational cells (their function read
from the transistor netlist) and dfxtp_1; another register kind of the project is refused with the
row of UNMET.md that holds it, and an unknown cell with a one-line error, before anything runs.
"""

from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from ..errors import UtflipError
from ..kit import Kit
from ..netlist import read_cell
from ..progress import line as progress_line
from ..roles import known_cells
from .combinational import characterise_combinational
from .function import cell_function
from .grid import fit_grid
from .leftout import cell_left_out, check_cell_written
from .model import Cell, Library, OperatingPoint
from .sequential import characterise_dfxtp_full

SEQUENTIAL = ("dfxtp_1",)  # register kinds with a Liberty characterisation


def default_cells(netlist: str) -> list[str]:
    """The spine's cells (spec.LIBERTY_CELLS) but those left out as a whole on the netlist (leftout.py)."""
    return [c for c in spec.LIBERTY_CELLS if cell_left_out(c, netlist) is None]


def check_cells(kit: Kit, cells: list[str], netlist: str | None = None) -> None:
    """A one-line UtflipError for a cell that cannot be characterised (before any run), or one
    left out as a whole on the netlist (leftout.py)."""
    for name in cells:
        if netlist is not None:
            check_cell_written(name, netlist)
        if name in SEQUENTIAL:
            continue
        if name in known_cells():
            raise UtflipError(f"cell {name}: this register kind has no Liberty characterisation yet "
                              f"(UNMET.md); registers: {', '.join(SEQUENTIAL)}")
        try:
            cell = read_cell(kit.cell_spice, name)
        except UtflipError:
            raise UtflipError(f"unknown cell {name!r}: not in {kit.cell_spice.name}") from None
        try:
            cell_function(cell)
        except UtflipError as e:
            raise UtflipError(f"cell {name}: not a combinational cell this release characterises ({e})") from None


@dataclass(frozen=True)
class LibraryRun:
    """A characterised library and, for the report, dfxtp_1's details (seu minima with their nodes,
    leakage states) where it is in the library."""

    library: Library
    details: dict


def characterise_library(kit: Kit, cells: list[str], op: OperatingPoint, cache_path: Path, jobs: int,
                         progress: bool = True) -> LibraryRun:
    """Every cell at op on one fitted grid; progress lines on stderr."""
    check_cells(kit, cells)
    t0 = time.time()

    def say(k: int, msg: str) -> None:
        if progress:
            progress_line(k, len(cells) + 1, t0, msg)

    grid = fit_grid(kit, op, cache_path, jobs=jobs)
    say(1, f"index grid at {op.name} ({op.netlist}): transitions {grid.transition_range[0] * 1e9:.4g}-"
           f"{grid.transition_range[1] * 1e9:.4g} ns, loads up to "
           + ", ".join(f"{c} {r[1] * 1e15:.4g} fF" for c, r in grid.loads_f.items()))
    out: list[Cell] = []
    details: dict = {}
    for k, name in enumerate(cells, 2):
        if name in SEQUENTIAL:
            full = characterise_dfxtp_full(kit, op, cache_path, jobs=jobs, cell_name=name, grid=grid)
            out.append(full.cell)
            details[name] = full
        else:
            out.append(characterise_combinational(kit, name, op, cache_path, jobs=jobs, grid=grid))
        say(k, f"{name} characterised at {op.name}")
    return LibraryRun(Library(op, tuple(out)), details)


def say_written(path: Path) -> None:
    print(f"wrote {path}", file=sys.stdout, flush=True)
