"""Characterisation: every struck net and direction of every cell over a grid, in a process pool.

Job control stays thin: one task per (cell, corner, net, direction) search, a process pool, one
engine (ngspice session + cache connection) per worker process and cell, progress on stderr.
The netlist simulated is the kit's plain netlist or the cell's Magic-extracted layout; the
extractions run once, before the pool, into the cache folder, and each worker reads them there.
"""

from __future__ import annotations

import os
import time
from multiprocessing import get_context
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .cellmodel import latch_of, load_cell_model
from .extract import area_on_net_um2, extract_drain_areas
from .kit import Kit
from .progress import line as progress_line
from .model import Corner
from .engines import check_netlist, layout_for, make_engine
from .search import Hint, QcritResult, SearchSettings, search_qcrit
from .tables import Row, table_path, write_rows


NGSPICE_CHUNK = 4  # most ngspice searches of one cell and corner given to one worker at a time


def fresh_worker_per_task(engine: str) -> dict:
    """Pool options: an ngspice worker process runs one task (one cell's circuit) and exits.

    In one process every further ngspice circuit load takes longer than the one before (measured:
    four cells loaded in turn took 11, 26, 53 and 84 s; the first load of a fresh process takes
    3.5 s): a worker that met many cells spent most of its time loading them.
    Exactly 1: CPython's pools deadlock with 1 < max_tasks_per_child (cpython gh-115634, 3.11 to
    3.15b3: a completion token outlives a worker that exits at its limit); with 1, every task is
    its worker's last and no such token is left."""
    return {"max_tasks_per_child": 1} if engine == "ngspice" else {}


@dataclass(frozen=True)
class Task:
    """One Qcrit search."""

    cell: str
    corner: Corner
    net: str
    direction: str
    hint: Hint | None = None  # another engine's result for the point: where the search starts


def tasks_for(kit: Kit, cells: list[str], corners: list[Corner]) -> list[Task]:
    out = []
    for cell in cells:
        model = load_cell_model(kit, cell)
        for corner in corners:
            for latch in model.latches:
                for sp in latch.struck_points:
                    for d in sp.directions:
                        out.append(Task(cell, corner, sp.net, d))
    return out


class _Worker:
    """Per-process state of a pool worker: the engine's name, netlist and inputs, and the engine of
    the cell it last ran (one ngspice session per process; an extracted layout is per cell)."""

    kit: Kit | None = None
    cache_path: Path | None = None
    name = "ngspice"
    netlist = "plain"
    _engines: dict = {}

    @classmethod
    def engine(cls, cell: str):
        """The engine for cell's netlist (the plain one serves every cell)."""
        key = cell if cls.netlist == "extracted" else ""
        if key not in cls._engines:
            cls._engines.clear()
            cls._engines[key] = make_engine(cls.name, cls.kit, cls.cache_path,
                                            layout_of(cls.kit, cell, cls.cache_path, cls.netlist))
        return cls._engines[key]


def layout_of(kit: Kit, cell: str, cache_path: Path, netlist: str):
    """The cell's extracted layout for netlist 'extracted' (Magic's output cached beside the run
    cache), None for 'plain'."""
    return layout_for(netlist, kit, load_cell_model(kit, cell).cell, Path(cache_path).parent)


def prepare_layouts(kit: Kit, cells: list[str], cache_path: Path, netlist: str, progress: bool = True) -> None:
    """Run Magic's extractions that the cells need, one after another, before any worker reads them
    (workers extracting one cell at once would race on its cache folder)."""
    if netlist != "extracted":
        return
    t0 = time.time()
    for k, cell in enumerate(cells, 1):
        layout = layout_of(kit, cell, cache_path, netlist)
        if progress:
            progress_line(k, len(cells), t0, f"Magic extraction {cell}: {len(layout.caps)} parasitic "
                                              f"capacitors, {layout.total_f * 1e15:.2f} fF")


def _init_worker(kit: Kit, cache_path: Path, engine: str = "ngspice", netlist: str = "plain") -> None:
    os.environ["OMP_NUM_THREADS"] = "1"
    _Worker.kit, _Worker.cache_path, _Worker.name, _Worker.netlist = kit, cache_path, engine, netlist
    _Worker._engines = {}


def _run_group(tasks: list[Task], settings: SearchSettings) -> list[QcritResult]:
    """The searches of one cell and corner, in one worker (one circuit load, shared settling)."""
    out = []
    for task in tasks:
        engine = _Worker.engine(task.cell)
        model = load_cell_model(engine.kit, task.cell)
        r = search_qcrit(engine, model, latch_of(model, task.net), task.net, task.direction,
                         task.corner, settings, task.hint)
        r.source = _Worker.name
        r.netlist = _Worker.netlist
        out.append(r)
    return out


def run_searches(kit: Kit, tasks: list[Task], settings: SearchSettings, cache_path: Path,
                 jobs: int, progress: bool = True, engine: str = "ngspice",
                 netlist: str = "plain") -> list[QcritResult]:
    """Run the searches in a pool of jobs worker processes (engine 'ngspice' or 'solver', on the
    'plain' or 'extracted' netlist); results in task order. Searches of one cell and corner go to
    one worker, in task order."""
    check_netlist(engine, netlist)
    prepare_layouts(kit, sorted({t.cell for t in tasks}), cache_path, netlist, progress)
    results: list[QcritResult | None] = [None] * len(tasks)
    groups: dict[tuple, list[int]] = {}
    for i, t in enumerate(tasks):
        groups.setdefault((t.cell, t.corner), []).append(i)
    # fewer groups than workers (one corner, say): split each group into contiguous chunks; an
    # ngspice group holds at most NGSPICE_CHUNK searches (at 0.7 V, -50 C a search takes minutes,
    # and whole groups there left a few workers running long after the others had finished)
    per = max(1, -(-2 * jobs // max(1, len(groups))))
    chunks = []
    for idx in groups.values():
        n = max(per, -(-len(idx) // NGSPICE_CHUNK) if engine == "ngspice" else 1)
        chunks += [part for part in (idx[k * len(idx) // n:(k + 1) * len(idx) // n] for k in range(n)) if part]
    # the slowest corners first (low supply and temperature: microsecond write phases, long
    # metastable windows), so that they do not trail at the end of the run
    chunks.sort(key=lambda c: (tasks[c[0]].corner.vdd_v, tasks[c[0]].corner.temp_c))
    if engine == "solver":  # device tables swept once, here, before the workers read them
        from .solver_engine import build_tables
        build_tables(kit, cache_path, sorted({(t.cell, t.corner.process, t.corner.temp_c, netlist) for t in tasks}),
                     jobs, progress)
    t0 = time.time()
    done = 0
    with ProcessPoolExecutor(max_workers=max(1, jobs), mp_context=get_context("spawn"),
                             initializer=_init_worker, initargs=(kit, cache_path, engine, netlist),
                             **fresh_worker_per_task(engine)) as pool:
        futs = {pool.submit(_run_group, [tasks[i] for i in idx], settings): idx
                for idx in chunks}
        for fut in as_completed(futs):
            for i, r in zip(futs[fut], fut.result()):
                results[i] = r
                done += 1
                if progress:
                    _progress(done, len(tasks), t0, r)
    return [r for r in results if r is not None]


def _progress(done: int, total: int, t0: float, r: QcritResult) -> None:
    q = f"{r.qcrit_fc:.4g} fC" if r.qcrit_fc is not None else r.status
    progress_line(done, total, t0, f"{r.cell} {r.net} {r.direction} {r.corner.vdd_v:g}V {r.corner.temp_c:g}C: {q}")


def rows_for(kit: Kit, result: QcritResult, cache_dir: Path, tmax_s: float) -> list[Row]:
    """One row per latch device with a diffusion of the result's type on its net."""
    model = load_cell_model(kit, result.cell)
    latch = latch_of(model, result.net)
    sp = latch.point(result.net)
    areas = extract_drain_areas(kit, model.cell, cache_dir)
    cap = (None if result.netlist == "plain"
           else layout_for(result.netlist, kit, model.cell, cache_dir).net_total_f(result.net) * 1e15)
    kind = "nfet" if result.direction == "1to0" else "pfet"
    devs = sp.nfets if kind == "nfet" else sp.pfets
    rows = []
    for name in devs:
        dev = model.cell.device(name)
        rows.append(Row(
            cell=result.cell, corner=result.corner.process, vdd_V=result.corner.vdd_v,
            temp_C=result.corner.temp_c, hold_condition=result.hold, node=result.net,
            stored_before=result.stored_before, direction=result.direction, drain_device=name,
            drain_type=kind, drain_area_um2=area_on_net_um2(areas, dev, result.net),
            qcrit_fC=result.qcrit_fc, resolution_fC=result.resolution_fc, status=result.status,
            source=result.source, n_transients=result.n_transients,
            extrapolated=result.corner.extrapolated, tmax_ps=tmax_s * 1e12, message=result.message,
            t_phase_ns=None if result.t_phase_s is None else result.t_phase_s * 1e9,
            netlist=result.netlist, node_cap_fF=cap))
    return rows


def write_tables(kit: Kit, results: list[QcritResult], out_dir: Path, cache_dir: Path,
                 tmax_s: float) -> list[Path]:
    by_file: dict[Path, list[Row]] = {}
    for r in results:
        by_file.setdefault(table_path(out_dir, r.cell, r.corner.process, r.netlist), []).extend(
            rows_for(kit, r, cache_dir, tmax_s))
    for path, rows in by_file.items():
        rows.sort(key=lambda x: (x.vdd_V, x.temp_C, x.node, x.direction, x.drain_device))
        write_rows(path, rows)
    return sorted(by_file)
