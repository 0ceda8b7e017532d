"""Planted faults: proof that the validation can fail.

Each fault is planted into a copy of a sample table (or into the deck / netlist that validates
it); the same validation as a clean run then runs: ngspice playback of the node at 0.95 and 1.05
Qcrit, and a fresh search compared with the table's value. A fault counts as caught only when the
expected node comes out with a value outside tolerance from runs that completed; a failed run
does not count.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, replace

from .cellmodel import latch_of, load_cell_model
from .decks import Deck, strike_sources
from .errors import UtflipError
from .model import Corner
from .playback import replay_row
from .runner import CellModel, Engine
from .search import SearchSettings, search_qcrit
from .gates import outside_tolerance
from .spec import FAULT_TOLERANCE, PLAYBACK_FACTORS
from .storage import Latch
from .tables import Row

FAULTS = ("swap_directions", "unit_aC", "strike_polarity", "keeper_length")
TOLERANCE = FAULT_TOLERANCE  # relative: the playback band and the fresh-search agreement


@dataclass(frozen=True)
class FaultResult:
    fault: str
    node: str
    direction: str
    clean_fc: float
    faulted: str        # the value the validation saw under the fault (fC, or 'censored', ...)
    tolerance: float
    caught: bool
    detail: str
    clean_passed: bool = False  # the same validation, without the fault, stays inside tolerance

    def line(self) -> str:
        return (f"fault={self.fault} node={self.node} dir={self.direction} clean_fC={self.clean_fc:.4g} "
                f"faulted={self.faulted} tolerance={self.tolerance:.0%} "
                f"clean_run={'pass' if self.clean_passed else 'FAIL'} caught={'yes' if self.caught else 'no'}"
                f"  ({self.detail})")


def _ok_rows(rows: list[Row]) -> list[Row]:
    return [r for r in rows if r.status == "ok"]


def _one_per_search(rows: list[Row]) -> list[Row]:
    seen, out = set(), []
    for r in rows:
        k = (r.cell, r.corner, r.vdd_V, r.temp_C, r.node, r.direction)
        if k not in seen:
            seen.add(k)
            out.append(r)
    return out


@dataclass(frozen=True)
class Verdict:
    """One row validated: playback failed, fresh search outside tolerance, a run failed (then
    neither counts), the value seen and how."""

    playback_bad: bool
    search_bad: bool
    run_failed: bool
    seen: str
    detail: str

    @property
    def outside(self) -> bool:
        """Caught, for a faulted row: both checks outside tolerance from completed runs."""
        return not self.run_failed and self.playback_bad and self.search_bad

    @property
    def clean(self) -> bool:
        """Passes, for a clean row: runs completed, playback passed, fresh search within tolerance."""
        return not self.run_failed and not self.playback_bad and not self.search_bad


def _validate(engine: Engine, model: CellModel, table_row: Row, settings: SearchSettings) -> Verdict:
    """Playback of one row, then a fresh search compared with its value."""
    rp = replay_row(engine, model, table_row)
    corner = Corner(table_row.corner, table_row.vdd_V, table_row.temp_C)
    latch = latch_of(model, table_row.node)
    fresh = search_qcrit(engine, model, latch, table_row.node, table_row.direction, corner, settings)
    if "failed" in rp.low_kind or fresh.status == "failed":
        return Verdict(False, False, True, "failed",
                       f"a run failed ({fresh.message or rp.low_kind}): does not count")
    play_bad = not rp.passed
    lo, hi = PLAYBACK_FACTORS
    played = f"playback {lo:g}x->{rp.low_kind} {hi:g}x->{rp.high_kind}"
    if fresh.status == "ok":
        dev = abs(fresh.qcrit_fc - table_row.qcrit_fC) / table_row.qcrit_fC
        return Verdict(play_bad, outside_tolerance(table_row.qcrit_fC, fresh.qcrit_fc), False,
                       f"{fresh.qcrit_fc:.4g}", f"{played}; fresh search {dev:.1%} off")
    return Verdict(play_bad, True, False, fresh.status,
                   f"{played}; fresh search {fresh.status}: {fresh.message}")


def keeper_of(model: CellModel, latch: Latch, node: str, direction: str) -> str:
    """The keeper that restores node after a strike in direction: the device gated by the latch's
    other storage node, in a stack on node's pull network (not directly on node), of the type that
    pulls node back (PMOS for a node struck high-to-low)."""
    kind = "pfet" if direction == "1to0" else "nfet"
    others = set(latch.storage_nodes) - {node}
    for sp in latch.struck_points:
        if sp.net in latch.storage_nodes:
            continue
        for name in (sp.pfets if kind == "pfet" else sp.nfets):
            d = model.cell.device(name)
            stack_on_node = any(node in (x.drain, x.source) and sp.net in (x.drain, x.source)
                                for x in model.cell.devices)
            if d.gate in others and node not in (d.drain, d.source) and stack_on_node:
                return name
    raise UtflipError(f"no keeper found for {node} in latch {'/'.join(latch.storage_nodes)}")


def _reverse_polarity(model: CellModel, node: str, direction: str):
    name = next(n for n, net, d in strike_sources(model.latches) if net == node and d == direction)

    def flt(deck: Deck) -> Deck:
        pat = re.compile(rf"^({name} )(\S+) (\S+)( EXP)", re.M)
        text = pat.sub(r"\1\3 \2\4", deck.text)
        circuit = tuple(pat.sub(r"\1\3 \2\4", ln) for ln in deck.circuit_lines)
        return Deck(text, circuit, deck.control_lines, deck.vectors)
    return flt


def plant(fault: str, engine: Engine, rows: list[Row], settings: SearchSettings) -> FaultResult:
    """Plant one fault, validate the node it affects; then validate the same node without it."""
    if {r.netlist for r in rows} != {engine.netlist}:
        raise UtflipError(f"the table's rows were made on the {rows[0].netlist} netlist; the engine "
                          f"simulates the {engine.netlist} one")
    res = _plant(fault, engine, rows, settings)
    model = load_cell_model(engine.kit, rows[0].cell)
    clean_row = next(r for r in _ok_rows(rows) if r.node == res.node and r.direction == res.direction)
    return judged(res, _validate(engine, model, clean_row, settings))


def judged(res: FaultResult, clean: Verdict) -> FaultResult:
    """res with its clean run's verdict: a fault counts as caught only when the same validation
    without it passes (playback and fresh search both within tolerance)."""
    return replace(res, clean_passed=clean.clean, caught=res.caught and clean.clean)


def _plant(fault: str, engine: Engine, rows: list[Row], settings: SearchSettings) -> FaultResult:
    if fault not in FAULTS:
        raise UtflipError(f"unknown fault {fault!r}: faults are {', '.join(FAULTS)}")
    ok = _one_per_search(_ok_rows(rows))
    if not ok:
        raise UtflipError("the sample table has no ok rows to plant faults into")
    model = load_cell_model(engine.kit, ok[0].cell)
    if fault == "swap_directions":
        pairs = {}
        for r in ok:
            pairs.setdefault((r.vdd_V, r.temp_C, r.node), {})[r.direction] = r
        # the two directions must differ beyond tolerance, seen from the row that is faulted
        cand = [(abs(p["1to0"].qcrit_fC - p["0to1"].qcrit_fC) / p["1to0"].qcrit_fC, p)
                for p in pairs.values() if len(p) == 2
                and outside_tolerance(p["1to0"].qcrit_fC, p["0to1"].qcrit_fC)]
        if not cand:
            raise UtflipError("no node whose 1to0 and 0to1 Qcrit differ by more than 5 %")
        _, p = max(cand, key=lambda c: c[0])
        clean = p["1to0"]
        faulted_row = replace(clean, qcrit_fC=p["0to1"].qcrit_fC)
        v = _validate(engine, model, faulted_row, settings)
        return FaultResult(fault, clean.node, clean.direction, clean.qcrit_fC,
                           f"table {faulted_row.qcrit_fC:.4g}, fresh {v.seen}", TOLERANCE, v.outside, v.detail)
    if fault == "unit_aC":
        clean = ok[0]
        faulted_row = replace(clean, qcrit_fC=clean.qcrit_fC * 1000.0)  # fC written as aC
        v = _validate(engine, model, faulted_row, settings)
        return FaultResult(fault, clean.node, clean.direction, clean.qcrit_fC,
                           f"table {faulted_row.qcrit_fC:.4g}, fresh {v.seen}", TOLERANCE, v.outside, v.detail)
    if fault == "strike_polarity":
        clean = next(r for r in ok if r.direction == "1to0")
        faulted_engine = Engine(engine.kit, engine.cache_path, layout=engine.layout,
                                deck_filter=_reverse_polarity(model, clean.node, clean.direction))
        v = _validate(faulted_engine, model, clean, settings)
        return FaultResult(fault, clean.node, clean.direction, clean.qcrit_fC, v.seen, TOLERANCE, v.outside, v.detail)
    # keeper_length: the keeper found by storage-node discovery, its L doubled in the netlist
    for clean in ok:
        latch = latch_of(model, clean.node)
        if clean.node not in latch.storage_nodes:
            continue
        try:
            keeper = keeper_of(model, latch, clean.node, clean.direction)
        except UtflipError:
            continue
        devices = tuple(replace(d, l_um=2 * d.l_um) if d.name == keeper else d for d in model.cell.devices)
        faulted_model = CellModel(replace(model.cell, devices=devices), model.roles, model.latches)
        v = _validate(engine, faulted_model, clean, settings)
        return FaultResult(fault, clean.node, clean.direction, clean.qcrit_fC, v.seen, TOLERANCE, v.outside,
                           f"keeper {keeper} L doubled; {v.detail}")
    raise UtflipError("no storage node with a keeper among the sample's ok rows")
