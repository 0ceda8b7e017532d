"""CLK-to-Q of seven registers, ngspice and the table solver against the kit's Liberty (a sanity check).

For each cell and output edge: the delay (50 % related pin to 50 % output) from ngspice and from
the solver on utflip.capture's stimulus (both on the kit's plain netlist), from ngspice on the
extracted layout (column ngspice_ext), and the value of the shipped Liberty
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, read in place)
at one grid point of its cell_rise/cell_fall table: input transition index_1[--slew-index] (20-80 %)
and load index_2[--load-index] (F); nothing is interpolated. Corner: tt, 1.8 V, 25 C.
Arcs: CLK rising -> Q for the flip-flops, GATE_N falling -> Q for dlxbn_1 (its falling_edge arc,
not D -> Q), CLK -> GCLK for dlclkp_1 (cell_rise from CLK rising, cell_fall from CLK falling).

Prints one line per cell and edge (ngspice, solver, ngspice_ext and liberty in ps, errors % against
Liberty) as each cell's results arrive, and, last, `median_err_pct_ngspice=<x>
median_err_pct_solver=<y> median_err_pct_ngspice_ext=<z> cells=<n> wall_s=<t>` (medians of |error|
over all cell edges; t: the run's wall time in s). --out FILE also writes the lines as a markdown
table, in cell order. Progress (preparation, each run's start and end, each cell done) goes to stderr.
Jobs: the device tables and Magic's extractions are made first, in this process (tables swept
--jobs at a time); then every run (per cell: ngspice on the plain netlist, ngspice on the
extracted layout, the solver; both edges in one run) goes to a pool of --jobs worker processes,
each run in a fresh process (utflip.characterise.fresh_worker_per_task: in one process every
further ngspice circuit load is slower than the one before). Both edges of a cell share one
circuit, so each ngspice run loads one circuit, once.
The kit's cell netlists carry no layout parasitics (no wiring capacitance, no junction areas);
the Liberty was characterised on extracted layout, so the plain-netlist delays (ngspice, solver)
run short of it. Column ngspice_ext is ngspice on the extracted layout instead
(utflip.extract.extract_layout: Magic's extraction of the kit's .mag, read in place): the same
deck with each device's AD/AS/PD/PS and Magic's parasitic wiring capacitors (area, fringe and
coupling; no resistance) between the plain netlist's nets and the rails. Magic's sky130A
extraction rules, not the foundry's, so it approximates the layout the Liberty was made from.
Usage: python benchmarks/clk_to_q_vs_liberty.py [--out FILE] [--slew-index 1] [--load-index 1] [--jobs 2]
"""

from __future__ import annotations

import argparse
import os
import statistics
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from multiprocessing import get_context
from pathlib import Path

from utflip.cache import default_cache_path
from utflip.capture import CaptureConditions, capture_stimulus, ngspice_capture, prebuild_tables, solver_capture
from utflip.cellmodel import load_cell_model
from utflip.characterise import fresh_worker_per_task
from utflip.errors import UtflipError
from utflip.extract import LayoutParasitics, extract_layout
from utflip.kit import LIBRARY, Kit, find_kit
from utflip.liberty import Liberty
from utflip.model import Corner
from utflip.progress import line as progress_line
from utflip.solver_engine import SolverEngine

CELLS = ["dfxtp_1", "dfxtp_4", "dfrtp_2", "sdfxtp_1", "dlxbn_1", "dlclkp_1", "edfxtp_1"]
CORNER = Corner("tt", 1.8, 25.0)
LIB_NAME = f"{LIBRARY}__tt_025C_1v80.lib"
COLUMNS = ("ngspice", "solver", "ngspice_ext")
EDGES = ((1, "rise"), (0, "fall"))


def _err(x: float | None, ref: float) -> float | None:
    return None if x is None else 100.0 * (x - ref) / ref


def _fmt(x: float | None, spec: str) -> str:
    return "failed" if x is None else format(x, spec)


def _init_worker() -> None:
    os.environ["OMP_NUM_THREADS"] = "1"


def _run(column: str, kit: Kit, cache_path: Path, cell: str, cond: CaptureConditions,
         layout: LayoutParasitics | None, t0: float) -> tuple[dict[int, tuple[float | None, str | None]], float]:
    """One pool task, in a fresh worker process: both edges of one cell in one column ('ngspice',
    'ngspice_ext' on layout, 'solver'). Returns per bit (delay ps or None, error message or None)
    and the task's time (s)."""
    t1 = time.time()
    print(f"{cell} {column}: started (process {os.getpid()}) at {t1 - t0:.0f} s", file=sys.stderr, flush=True)
    model = load_cell_model(kit, cell)
    solver = SolverEngine(kit, cache_path) if column == "solver" else None
    out: dict[int, tuple[float | None, str | None]] = {}
    for bit, _ in EDGES:
        try:
            if solver is not None:
                r = solver_capture(solver, model, bit, cond)
            else:
                r = ngspice_capture(kit, model, bit, cond, layout if column == "ngspice_ext" else None)
            out[bit] = (r.delay_s * 1e12, None)
        except UtflipError as e:
            out[bit] = (None, str(e))
    return out, time.time() - t1


def main() -> None:
    t0 = time.time()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="markdown file for the table")
    ap.add_argument("--slew-index", type=int, default=1, help="index_1 point (input transition)")
    ap.add_argument("--load-index", type=int, default=1, help="index_2 point (output load)")
    ap.add_argument("--jobs", type=int, default=2,
                    help="worker processes (one fresh process per run) and parallel device-table sweeps")
    ap.add_argument("--cells", default=",".join(CELLS))
    args = ap.parse_args()
    kit = find_kit()
    lib = Liberty(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / LIBRARY / "lib" / LIB_NAME)
    th = lib.thresholds
    print(f"Liberty {LIB_NAME}: delay at {th.input_delay_pct:g}/{th.output_delay_pct:g} %, "
          f"transition {th.slew_lower_pct:g}-{th.slew_upper_pct:g} %; tt 1.8 V 25 C", flush=True)
    cache = default_cache_path()
    cells = args.cells.split(",")
    # preparation, in this process: device tables, Magic's extractions, the Liberty points
    prep: dict[str, dict] = {}
    for k, cell in enumerate(cells, 1):
        model = load_cell_model(kit, cell)
        prebuild_tables(kit, model, CORNER, cache.parent, args.jobs)
        try:
            layout = extract_layout(kit, model.cell, cache.parent)
        except UtflipError as e:
            print(f"{cell} ngspice_ext: {e}", file=sys.stderr)
            layout = None
        probe = capture_stimulus(model.roles, 1, CaptureConditions(CORNER)).arc
        arc = lib.arc(f"{LIBRARY}__{cell}", probe.output, probe.related_pin)
        tab = arc.cell_rise
        slew, load = tab.transitions_s[args.slew_index], tab.loads_f[args.load_index]
        cond = CaptureConditions(CORNER, slew_s=slew, load_f=load)
        edges = {}
        for bit, edge in EDGES:
            table = arc.cell_rise if bit else arc.cell_fall
            if table.transitions_s[args.slew_index] != slew or table.loads_f[args.load_index] != load:
                print(f"{cell}: cell_{edge} grid differs from cell_rise's", file=sys.stderr)
            a = capture_stimulus(model.roles, bit, cond).arc
            edges[bit] = (edge, table.at(args.slew_index, args.load_index), f"{a.related_pin} {a.related_edge}")
        prep[cell] = {"arc": arc, "slew": slew, "load": load, "cond": cond, "layout": layout, "edges": edges}
        progress_line(k, len(cells), t0, f"prepared {cell} (device tables, extraction)")
    n_cells = len(cells)
    rows: dict[str, list[tuple]] = {}
    got: dict[str, dict[str, dict[int, float | None]]] = {c: {} for c in cells}
    os.environ.setdefault("OMP_NUM_THREADS", "1")  # inherited by the spawned workers before numpy loads
    t_pool = time.time()
    with ProcessPoolExecutor(max_workers=max(1, args.jobs), mp_context=get_context("spawn"),
                             initializer=_init_worker, **fresh_worker_per_task("ngspice")) as pool:
        futs = {}
        for cell in cells:
            p = prep[cell]
            for name in ("ngspice_ext", "ngspice", "solver"):
                if name == "ngspice_ext" and p["layout"] is None:
                    got[cell][name] = {bit: None for bit, _ in EDGES}
                    continue
                futs[pool.submit(_run, name, kit, cache, cell, p["cond"], p["layout"], t0)] = (cell, name)
        pending = set(futs)
        try:
            while pending:
                done, pending = wait(pending, return_when=FIRST_COMPLETED)
                for fut in done:
                    cell, name = futs[fut]
                    res, secs = fut.result()
                    got[cell][name] = {}
                    for bit, (ps, msg) in res.items():
                        if msg is not None:
                            print(f"{cell} {prep[cell]['edges'][bit][0]} {name}: {msg}", file=sys.stderr)
                        got[cell][name][bit] = ps
                    print(f"{cell} {name}: done in {secs:.0f} s", file=sys.stderr, flush=True)
                    if len(got[cell]) == len(COLUMNS):
                        rows[cell] = _rows(cell, prep[cell], got[cell])
                        progress_line(len(rows), n_cells, t_pool, f"{cell} finished")
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    errs: dict[str, list[float]] = {name: [] for name in COLUMNS}
    for cell in cells:
        for r in rows[cell]:
            for name, e in zip(COLUMNS, r[8:11]):
                if e is not None:
                    errs[name].append(abs(e))
    med = {name: statistics.median(v) if v else float("nan") for name, v in errs.items()}
    wall = time.time() - t0
    if args.out:
        lines = [f"CLK-to-Q vs {LIB_NAME} (tt, 1.8 V, 25 C; delay 50 %/50 %, transition 20-80 %; "
                 f"Liberty at index_1[{args.slew_index}], index_2[{args.load_index}], not interpolated). "
                 "ngspice and solver: the kit's plain netlist; ngspice_ext: ngspice on Magic's extraction "
                 "of the layout (AD/AS/PD/PS and parasitic wiring capacitors).", "",
                 "| cell | arc | slew (ps) | load (fF) | ngspice (ps) | solver (ps) | ngspice_ext (ps) | "
                 "Liberty (ps) | ngspice err % | solver err % | ngspice_ext err % |",
                 "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell in cells:
            for r in rows[cell]:
                lines.append(f"| {r[0]} | {r[1]} | {r[2]:.2f} | {r[3]:.3f} | {_fmt(r[4], '.1f')} | "
                             f"{_fmt(r[5], '.1f')} | {_fmt(r[6], '.1f')} | {r[7]:.1f} | {_fmt(r[8], '+.1f')} | "
                             f"{_fmt(r[9], '+.1f')} | {_fmt(r[10], '+.1f')} |")
        lines += ["", f"median |error|: ngspice {med['ngspice']:.1f} %, solver {med['solver']:.1f} %, "
                      f"ngspice_ext {med['ngspice_ext']:.1f} % over {n_cells} cells; "
                      f"wall time {wall:.0f} s with --jobs {args.jobs}"]
        args.out.write_text("\n".join(lines) + "\n")
    print(f"median_err_pct_ngspice={med['ngspice']:.1f} median_err_pct_solver={med['solver']:.1f} "
          f"median_err_pct_ngspice_ext={med['ngspice_ext']:.1f} cells={n_cells} wall_s={wall:.0f}", flush=True)


def _rows(cell: str, p: dict, got: dict[str, dict[int, float | None]]) -> list[tuple]:
    """The cell's two rows (rise, fall), each printed as it is made."""
    out = []
    slew, load = p["slew"], p["load"]
    for bit, _ in EDGES:
        edge, ref, rel = p["edges"][bit]
        vals = {name: got[name][bit] for name in COLUMNS}
        err = {name: _err(ps, ref * 1e12) for name, ps in vals.items()}
        row = (cell, f"{rel} -> {p['arc'].pin} {edge}", slew * 1e12, load * 1e15,
               vals["ngspice"], vals["solver"], vals["ngspice_ext"], ref * 1e12,
               err["ngspice"], err["solver"], err["ngspice_ext"])
        out.append(row)
        print(f"{cell:9s} {row[1]:22s} slew={slew * 1e12:.2f}ps load={load * 1e15:.3f}fF "
              f"ngspice={_fmt(row[4], '.1f')}ps solver={_fmt(row[5], '.1f')}ps "
              f"ngspice_ext={_fmt(row[6], '.1f')}ps liberty={ref * 1e12:.1f}ps "
              f"err_ngspice={_fmt(row[8], '+.1f')}% err_solver={_fmt(row[9], '+.1f')}% "
              f"err_ngspice_ext={_fmt(row[10], '+.1f')}%", flush=True)
    return out


if __name__ == "__main__":
    main()
