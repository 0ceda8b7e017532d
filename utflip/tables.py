"""CSV tables: one row per (vdd, temp, node, direction, drain device), one file per cell and corner."""

from __future__ import annotations

import csv
from dataclasses import dataclass, fields
from pathlib import Path

from .errors import UtflipError

COLUMNS = ("cell", "corner", "vdd_V", "temp_C", "hold_condition", "node", "stored_before",
           "direction", "drain_device", "drain_type", "drain_area_um2", "qcrit_fC", "resolution_fC",
           "status", "source", "n_transients", "extrapolated", "tmax_ps", "message", "t_phase_ns")
OPTIONAL = ("t_phase_ns",)  # tables written before this column read with it empty
STATUSES = ("ok", "censored", "no_state", "failed", "non_monotonic")
FAILURES = ("failed",)  # statuses that make a run exit non-zero: runs aborted or never settled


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


def _fmt(v: object) -> str:
    if v is None:
        return ""
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


def table_path(out_dir: Path, cell: str, corner: str) -> Path:
    return Path(out_dir) / f"qcrit_{cell}_{corner}.csv"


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
    if name in ("vdd_V", "temp_C", "drain_area_um2", "qcrit_fC", "resolution_fC", "tmax_ps", "t_phase_ns"):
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
            if have != COLUMNS and have != tuple(c for c in COLUMNS if c not in OPTIONAL):
                raise UtflipError(f"{path}: not a Utflip Qcrit table (columns differ)")
            rows = [Row(**{c: _parse(c, rec.get(c) or "") for c in COLUMNS}) for rec in reader]
    except OSError as e:
        raise UtflipError(f"cannot read {path}: {e.strerror}") from None
    except (ValueError, TypeError) as e:
        raise UtflipError(f"{path}: malformed row ({e})") from None
    for r in rows:
        if r.status not in STATUSES:
            raise UtflipError(f"{path}: unknown status {r.status!r}")
        if r.status == "ok" and r.qcrit_fC is None:
            raise UtflipError(f"{path}: an ok row of {r.node} has no qcrit_fC")
    return rows


assert tuple(f.name for f in fields(Row)) == COLUMNS
