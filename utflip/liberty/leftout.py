"""What `utflip liberty` leaves out of every library it writes, and why: the entries whose model
misses an accuracy gate (the field's rule: a cell, arc or corner whose model misses is left out of
what is written and stands on UNMET.md by name with its measured error until it passes).

Each LeftOut names the cell (or every cell), the entry types (entries.ENTRY_TYPES names), the
netlists, the UNMET.md row that carries it and the measurement that put it there. Left-out entries
are neither characterised nor written, so nothing checks or compares them (`utflip libcheck`,
`utflip libkit`); a cell left out as a whole is refused by name. Taking an entry off this table
writes and checks it again, the way to measure it once more.
"""

from __future__ import annotations

from dataclasses import dataclass, replace

from ..errors import UtflipError
from ..spec import NETLISTS
from .model import Cell

EVERY_CELL = "*"
CONSTRAINT_ENTRIES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
WHOLE_CELL = "cell"                      # an entries value: the cell itself is left out


@dataclass(frozen=True)
class LeftOut:
    """Entries of a cell (EVERY_CELL: of every cell) left out on the netlists named, with the
    UNMET.md row and the measured miss."""

    cell: str
    entries: tuple[str, ...]
    netlists: tuple[str, ...]
    unmet: str
    measured: str

    def covers(self, cell: str, entry: str, netlist: str) -> bool:
        return (self.cell in (EVERY_CELL, cell) and netlist in self.netlists
                and (entry in self.entries or WHOLE_CELL in self.entries))


LEFT_OUT: tuple[LeftOut, ...] = (
    LeftOut("dfxtp_1", CONSTRAINT_ENTRIES, NETLISTS, "U26",
            "3x3 setup and hold tables off direct ngspice between their index points: at 1.8 V setup rise "
            "25.1 %, setup fall 20.5 %, hold rise 31.3 %, hold fall 23.9 %; at 0.8 V 11.1, 1.07, 13.5, 20.5 % "
            "(bound 5 %; utflip libcheck at f160531)"),
    LeftOut(EVERY_CELL, ("leakage",), NETLISTS, "U39",
            "leakage against the kit's tt_025C_1v80 tables, median |err| 71.6 % extracted, 73.7 % plain "
            "(bound 10 % / 25 %; utflip libkit at f160531)"),
    LeftOut("dfxtp_1", (WHOLE_CELL,), ("plain",), "U2",
            "CLK->Q on the plain netlist against the kit's tt_025C_1v80 Liberty: median |err| 35.2 % over the "
            "seven registers' 14 arcs (bound 25 %), dfxtp_1's cell_rise 28.4 % and cell_fall 37.9 % at the "
            "kit's index points (utflip libkit at f160531)"),
)


def left_out(cell: str, entry: str, netlist: str) -> LeftOut | None:
    """The LeftOut covering the cell's entry type on the netlist (None: written)."""
    return next((lo for lo in LEFT_OUT if lo.covers(cell, entry, netlist)), None)


def written(cell: str, entry: str, netlist: str) -> bool:
    """True where the entry type of the cell is characterised and written on the netlist."""
    return left_out(cell, entry, netlist) is None


def cell_left_out(cell: str, netlist: str) -> LeftOut | None:
    """The LeftOut that leaves the whole cell out on the netlist (None: the cell is written)."""
    return next((lo for lo in LEFT_OUT if lo.cell == cell and WHOLE_CELL in lo.entries and netlist in lo.netlists),
                None)


def check_cell_written(cell: str, netlist: str) -> None:
    """A one-line UtflipError for a cell left out as a whole on the netlist."""
    lo = cell_left_out(cell, netlist)
    if lo is not None:
        raise UtflipError(f"cell {cell}: left out of every library on the {netlist} netlist (UNMET.md {lo.unmet}: "
                          f"{lo.measured})")


def left_out_lines(cells: list[str], netlist: str) -> list[str]:
    """One line per LeftOut that touches the cells on the netlist: what is not written and why."""
    out = []
    for lo in LEFT_OUT:
        hit = [c for c in cells if lo.cell in (EVERY_CELL, c)] if netlist in lo.netlists else []
        if hit:
            what = "the cell" if WHOLE_CELL in lo.entries else ", ".join(lo.entries)
            out.append(f"left out: {', '.join(hit)}: {what} on the {netlist} netlist (UNMET.md {lo.unmet}: "
                       f"{lo.measured})")
    return out


def _timing_written(cell: str, timing_type: str, netlist: str) -> bool:
    """A D-pin constraint group (setup_rising, hold_rising) is written unless both its entries are left out."""
    kind = timing_type.split("_")[0]
    if kind not in ("setup", "hold"):
        return True
    return any(written(cell, f"{kind}_{edge}", netlist) for edge in ("rise", "fall"))


def written_cell(cell: Cell, netlist: str) -> Cell | None:
    """The part of a model.Cell (ours or the kit's) that is written on the netlist: without the
    left-out constraint groups and leakage; None where the whole cell is left out."""
    if cell_left_out(cell.name, netlist) is not None:
        return None
    pins = tuple(replace(p, timings=tuple(tm for tm in p.timings if _timing_written(cell.name, tm.timing_type, netlist)))
                 for p in cell.pins)
    if written(cell.name, "leakage", netlist):
        return replace(cell, pins=pins)
    return replace(cell, pins=pins, leakages=(), cell_leakage_w=None)
