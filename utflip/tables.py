"""CSV tables: one row per (vdd, temp, node, direction, drain device), one file per cell, process
corner and netlist (the kit's plain netlist or the Magic-extracted layout)."""

from __future__ import annotations

import csv
from dataclasses import dataclass, fields
from pathlib import Path

from .errors import UtflipError
from .spec import NETLISTS

COLUMNS = ("cell", "corner", "vdd_V", "temp_C", "hold_condition", "node", "stored_before",
           "direction", "drain_device", "drain_type", "drain_area_um2", "qcrit_fC", "resolution_fC",
           "status", "source", "n_transients", "extrapolated", "tmax_ps", "message", "t_phase_ns",
           "netlist", "node_cap_fF")
# columns added later, with what a table written before them reads: every such table is on the
# plain netlist
LATER = {"t_phase_ns": "", "netlist": "plain", "node_cap_fF": ""}
STATUSES = ("ok", "censored", "no_state", "unwritable", "failed", "non_monotonic")
FAILURES = ("failed",)  # statuses that make a run exit non-zero: runs aborted or ended early


@dataclass(frozen=True)
class Row:
    cell: str
    corner: str
    vdd_V: float
    temp_C: float
    hold_condition: str
    node: str
    stored_before: int | None
    direction: str
    drain_device: str
    drain_type: str
    drain_area_um2: float
    qcrit_fC: float | None
    resolution_fC: float | None
    status: str
    source: str
    n_transients: int
    extrapolated: bool
    tmax_ps: float
    message: str = ""
    t_phase_ns: float | None = None  # write-phase length of the settled state struck (playback replays it)
    netlist: str = "plain"           # 'plain' (the kit's cell netlist) or 'extracted' (Magic's layout)
    node_cap_fF: float | None = None  # extracted netlists: Magic's parasitic capacitance on the node, fF


def _fmt(v: object) -> str:
    if v is None:
        return ""
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


def table_path(out_dir: Path, cell: str, corner: str, netlist: str) -> Path:
    return Path(out_dir) / f"qcrit_{cell}_{corner}_{netlist}.csv"


def write_rows(path: Path, rows: list[Row]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([_fmt(getattr(r, c)) for c in COLUMNS])


def _parse(name: str, text: str) -> object:
    if text == "":
        return None if name not in ("message",) else ""
    if name in ("vdd_V", "temp_C", "drain_area_um2", "qcrit_fC", "resolution_fC", "tmax_ps", "t_phase_ns",
                "node_cap_fF"):
        return float(text)
    if name in ("n_transients", "stored_before"):
        return int(text)
    if name == "extrapolated":
        return text == "true"
    return text


def read_rows(path: Path) -> list[Row]:
    """Rows of a Utflip CSV; a one-line error for a file that is not one."""
    try:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            have = tuple(reader.fieldnames or ())
            if have != tuple(c for c in COLUMNS if c in have or c not in LATER):
                raise UtflipError(f"{path}: not a Utflip Qcrit table (columns differ)")
            rows = [Row(**{c: _parse(c, rec[c] if c in have else LATER[c]) for c in COLUMNS}) for rec in reader]
    except OSError as e:
        raise UtflipError(f"cannot read {path}: {e.strerror}") from None
    except (ValueError, TypeError) as e:
        raise UtflipError(f"{path}: malformed row ({e})") from None
    for r in rows:
        if r.netlist not in NETLISTS:
            raise UtflipError(f"{path}: unknown netlist {r.netlist!r}")
        if r.status not in STATUSES:
            raise UtflipError(f"{path}: unknown status {r.status!r}")
        if r.status == "ok" and r.qcrit_fC is None:
            raise UtflipError(f"{path}: an ok row of {r.node} has no qcrit_fC")
    return rows


assert tuple(f.name for f in fields(Row)) == COLUMNS
