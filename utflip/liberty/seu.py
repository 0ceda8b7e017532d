"""SEU data of a register as Liberty user attributes (declared with define(..., cell, float)):
the smallest critical charge (fC) over every struck net of the cell at the operating point, per
direction: utflip_qcrit_min_1to0_fc and utflip_qcrit_min_0to1_fc.

The numbers are the project's ngspice Qcrit searches (utflip.search.search_qcrit through
utflip.characterise.run_searches: every struck net and direction of every latch, on the
operating point's netlist, plain or extracted), each the upper end of its verified bracket
(resolution_fc wide). How each search status enters the minimum:
- ok: a value; the minimum is taken over these.
- censored (no upset up to q_max_fc): left out; its Qcrit exceeds q_max_fc and so every ok value.
- no_state (the net sits at the same level for both stored bits: nothing to strike in that
  direction): left out, and listed.
- unwritable (the latch does not hold the written bit: the register does not work here), failed,
  non_monotonic: SeuError; no number is given for the cell.
A direction with no ok search is an SeuError too (no minimum to state).
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..characterise import run_searches, tasks_for
from ..errors import UtflipError
from ..kit import Kit
from ..model import DIRECTIONS, Corner
from ..search import QcritResult, SearchSettings
from .model import OperatingPoint

ATTRIBUTE = "utflip_qcrit_min_{direction}_fc"
LEFT_OUT = ("censored", "no_state")
REFUSED = ("unwritable", "failed", "non_monotonic")


class SeuError(UtflipError):
    """No SEU number for the cell: a search that gives none where one is needed."""


@dataclass(frozen=True)
class QcritMinimum:
    """The smallest Qcrit (fC) of one direction with its net, hold condition, the search's
    resolution (fC), the ok searches it is the minimum of, and the (net, status) left out."""

    direction: str
    qcrit_fc: float
    net: str
    hold: str
    resolution_fc: float
    searches: int
    left_out: tuple[tuple[str, str], ...]

    @property
    def attribute(self) -> str:
        return ATTRIBUTE.format(direction=self.direction)


def qcrit_minima(results: list[QcritResult]) -> dict[str, QcritMinimum]:
    """direction -> its QcritMinimum over the searches (module doc for each status)."""
    refused = [r for r in results if r.status in REFUSED or r.status not in ("ok", *LEFT_OUT)]
    if refused:
        raise SeuError("no SEU minimum: " + "; ".join(f"{r.cell} {r.net} {r.direction} {r.status}"
                                                      f"{': ' + r.message if r.message else ''}" for r in refused))
    out = {}
    for d in DIRECTIONS:
        ok = [r for r in results if r.direction == d and r.status == "ok"]
        if not ok:
            raise SeuError(f"no SEU minimum for {d}: no search of that direction found a Qcrit "
                           f"({', '.join(f'{r.net} {r.status}' for r in results if r.direction == d) or 'none run'})")
        best = min(ok, key=lambda r: r.qcrit_fc)
        left = tuple((r.net, r.status) for r in results if r.direction == d and r.status in LEFT_OUT)
        out[d] = QcritMinimum(d, best.qcrit_fc, best.net, best.hold, best.resolution_fc, len(ok), left)
    return out


def seu_attributes(minima: dict[str, QcritMinimum]) -> dict[str, float]:
    """The Liberty user attributes (fC) of the minima."""
    return {m.attribute: m.qcrit_fc for m in minima.values()}


def qcrit_searches(kit: Kit, op: OperatingPoint, cache_path: Path, jobs: int = 1, cell: str = "dfxtp_1",
                   settings: SearchSettings = SearchSettings(), progress: bool = False) -> list[QcritResult]:
    """Every struck net and direction of the cell at the operating point, by ngspice on op's netlist
    (run_searches: jobs worker processes; the extraction cached beside the run cache)."""
    tasks = tasks_for(kit, [cell], [Corner(op.process, op.vdd_v, op.temp_c)])
    return run_searches(kit, tasks, settings, Path(cache_path), jobs, progress=progress, engine="ngspice",
                        netlist=op.netlist)


def seu_minima(kit: Kit, op: OperatingPoint, cache_path: Path, jobs: int = 1, cell: str = "dfxtp_1",
               progress: bool = False) -> dict[str, QcritMinimum]:
    """direction -> the smallest Qcrit over the cell's struck nets at op (module doc)."""
    return qcrit_minima(qcrit_searches(kit, op, cache_path, jobs, cell, progress=progress))
