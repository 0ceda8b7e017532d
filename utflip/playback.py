"""Playback: every ok row of a table replayed in ngspice at 0.95 and 1.05 Qcrit.

0.95 Qcrit must not upset the cell, 1.05 Qcrit must. Rows of one search (same net, direction and
point, differing drain device) share their two replays. A playback that replayed no row (no ok row
in the tables) checked nothing: it fails (verdict).
"""

from __future__ import annotations

import sys
import time
from multiprocessing import get_context
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .cellmodel import latch_of, load_cell_model
from .characterise import _init_worker, _Worker, fresh_worker_per_task, prepare_layouts
from .errors import UtflipError
from .kit import Kit
from .model import Corner
from .ngspice import NgspiceRunError
from .outcome import T_PHASE_START_S, PointFailed, settle, strike
from .runner import CellModel, Engine
from .gates import playback_ok
from .spec import PLAYBACK_FACTORS
from .tables import Row

LOW, HIGH = PLAYBACK_FACTORS


@dataclass(frozen=True)
class Replay:
    """One search replayed: the two outcomes, and whether they are as the table claims."""

    cell: str
    corner: Corner
    node: str
    direction: str
    qcrit_fc: float
    low_kind: str
    high_kind: str
    rows: int

    @property
    def passed(self) -> bool:
        return playback_ok(self.low_kind, self.high_kind)


def replay_row(engine: Engine, model: CellModel, row: Row, n_rows: int = 1) -> Replay:
    """Strike the row's net at 0.95 and 1.05 of its Qcrit, from its stored bit, with engine."""
    corner = Corner(row.corner, row.vdd_V, row.temp_C)
    latch = latch_of(model, row.node)
    if latch.hold_text != row.hold_condition:
        raise UtflipError(f"{row.cell} {row.node}: table's hold condition {row.hold_condition!r} "
                          f"differs from the netlist's {latch.hold_text!r}")
    kinds = []
    try:
        # the table's write phase (when it has one): a longer phase strikes later, and floating
        # stack nodes at -50 C drift for microseconds after the hold edge
        start = T_PHASE_START_S if row.t_phase_ns is None else row.t_phase_ns * 1e-9
        st = settle(engine, model, latch, corner, row.stored_before, start)
        for f in (LOW, HIGH):
            o = strike(engine, model, latch, st, row.node, row.direction, f * row.qcrit_fC,
                       row.tmax_ps * 1e-12)
            kinds.append(o.kind)
    except (PointFailed, NgspiceRunError) as e:
        kinds = [f"failed: {e}"] * 2
    return Replay(row.cell, corner, row.node, row.direction, row.qcrit_fC, kinds[0], kinds[1], n_rows)


PLAYBACK_BATCH = 16  # most searches of one cell replayed by one worker process


def _replay_batch(batch: list[tuple[Row, int]]) -> list[Replay]:
    """Rows of one cell and netlist, each replayed on the netlist it was made on."""
    _Worker.netlist = batch[0][0].netlist
    engine = _Worker.engine(batch[0][0].cell)
    return [replay_row(engine, load_cell_model(engine.kit, row.cell), row, n) for row, n in batch]


def playback(kit: Kit, rows: list[Row], cache_path: Path, jobs: int, progress: bool = True) -> list[Replay]:
    """Replay every ok row (grouped by search); returns one Replay per search, in table order.
    Searches of one cell and netlist go to a worker in batches (one fresh process per batch, see
    characterise.fresh_worker_per_task). Progress (replays done, failures so far, elapsed s)
    goes to stderr."""
    groups: dict[tuple, list[Row]] = {}
    for r in rows:
        if r.status == "ok":
            groups.setdefault((r.cell, r.netlist, r.corner, r.vdd_V, r.temp_C, r.node, r.direction,
                               r.qcrit_fC, r.tmax_ps), []).append(r)
    order = list(groups.values())
    by_cell: dict[tuple[str, str], list[int]] = {}
    for i, g in enumerate(order):
        by_cell.setdefault((g[0].cell, g[0].netlist), []).append(i)
    size = max(1, min(PLAYBACK_BATCH, -(-len(order) // max(1, jobs))))  # a small table still uses every worker
    batches = [idx[k:k + size] for idx in by_cell.values() for k in range(0, len(idx), size)]
    out: list[Replay | None] = [None] * len(order)
    for netlist in sorted({g[0].netlist for g in order}):
        prepare_layouts(kit, sorted({g[0].cell for g in order if g[0].netlist == netlist}), cache_path, netlist,
                        progress)
    with ProcessPoolExecutor(max_workers=max(1, jobs), mp_context=get_context("spawn"),
                             initializer=_init_worker, initargs=(kit, cache_path),
                             **fresh_worker_per_task("ngspice")) as pool:
        futs = {pool.submit(_replay_batch, [(order[i][0], len(order[i])) for i in b]): b for b in batches}
        t0, failed, done = time.time(), 0, 0
        for f in as_completed(futs):
            for i, rep in zip(futs[f], f.result()):
                out[i] = rep
                failed += not rep.passed
            done += len(futs[f])
            if progress:
                print(f"playback {done}/{len(order)} searches replayed, {failed} failed, "
                      f"{time.time() - t0:.0f} s", file=sys.stderr, flush=True)
        return [r for r in out if r is not None]


def verdict(rows: list[Row], replays: list[Replay]) -> tuple[bool, str]:
    """The last line of `utflip playback` and whether it passes: at least one row replayed and
    every replayed row as the table claims."""
    n_rows = sum(r.rows for r in replays)
    failed = sum(r.rows for r in replays if not r.passed)
    line = f"playback rows={n_rows} failed={failed}"
    if n_rows == 0:
        counts: dict[str, int] = {}
        for r in rows:
            counts[r.status] = counts.get(r.status, 0) + 1
        seen = " ".join(f"{k}={v}" for k, v in sorted(counts.items())) or "none"
        return False, f"{line} FAIL: no row replayed ({len(rows)} rows read, none ok: {seen})"
    return failed == 0, line
