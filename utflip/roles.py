"""Pin roles of the characterised cells, read from the package's data/pin_roles.json."""

from __future__ import annotations

import json
from dataclasses import dataclass
from importlib import resources

from .errors import UtflipError

TOGGLED_ROLES = ("clock", "gate")
FIXED_ROLES = ("reset", "scan_enable", "enable")


@dataclass(frozen=True)
class PinRoles:
    """Roles of one cell's pins: toggled pins (clock/gate), data pins, fixed control levels, outputs."""

    cell: str
    toggled: tuple[str, ...]
    data: tuple[str, ...]
    fixed: dict[str, int]
    outputs: tuple[str, ...]


def known_cells() -> list[str]:
    return sorted(_load()["cells"])


def _load() -> dict:
    return json.loads(resources.files("utflip").joinpath("data/pin_roles.json").read_text())


def pin_roles(cell: str) -> PinRoles:
    """Roles for a cell (short name); a one-line error for a cell the data file does not describe."""
    cells = _load()["cells"]
    if cell not in cells:
        raise UtflipError(f"unknown cell {cell!r}: known cells are {', '.join(sorted(cells))}")
    entry = cells[cell]
    toggled, data, fixed = [], [], {}
    for pin, spec in entry["pins"].items():
        role = spec["role"]
        if role in TOGGLED_ROLES:
            toggled.append(pin)
        elif role == "data":
            data.append(pin)
        elif role in FIXED_ROLES:
            fixed[pin] = int(spec["value"])
        else:
            raise UtflipError(f"pin_roles.json: {cell}.{pin} has unknown role {role!r}")
    return PinRoles(cell, tuple(toggled), tuple(data), fixed, tuple(entry["outputs"]))


def pin_role_map(cell: str) -> dict[str, str]:
    """pin -> role (clock, data, reset, scan_enable, enable, gate) of a known cell; the outputs left out."""
    cells = _load()["cells"]
    if cell not in cells:
        raise UtflipError(f"unknown cell {cell!r}: known cells are {', '.join(sorted(cells))}")
    return {pin: spec["role"] for pin, spec in cells[cell]["pins"].items()}
