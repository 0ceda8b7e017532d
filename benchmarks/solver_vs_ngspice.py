"""Qcrit by ngspice (Engine) and by the table solver (SolverEngine) on the same points.

Prints CPU seconds per Qcrit point for each engine, their ratio and the relative errors; the last
line is `speedup=<x> median_err_pct=<m> worst_err_pct=<w> points=<n>`. Each engine runs on a fresh
run cache (no hits); device tables are built first and their time is reported separately; the
per-point times leave out each engine's set-up for a new cell and corner (the solver's table load,
ngspice's circuit and model load), which a full run pays once per cell and corner.
With --netlist extracted both engines simulate each cell's extracted layout (Magic's device
AD/AS/PD/PS and parasitic capacitors; utflip.extract.extract_layout, cached beside the tables).
Usage: python benchmarks/solver_vs_ngspice.py [--quick] [--netlist plain|extracted]
"""

from __future__ import annotations

import argparse
import os
import tempfile
import time
from pathlib import Path

import numpy as np

from utflip.cache import default_cache_path
from utflip.cellmodel import latch_of, load_cell_model
from utflip.extract import extract_layout
from utflip.kit import find_kit
from utflip.model import Corner
from utflip.ngspice import process_session
from utflip.outcome import T_PHASE_START_S, probe_plan
from utflip.runner import SESSION_SETUP, Engine
from utflip.search import SearchSettings, search_qcrit
from utflip.solver_engine import SolverEngine, build_tables

POINTS = [  # cell, net, direction, vdd V, temp C
    ("dfxtp_1", "a_891_413#", "1to0", 1.0, 27.0),
    ("dfxtp_1", "a_466_413#", "1to0", 1.0, 27.0),
    ("dfxtp_1", "a_634_159#", "0to1", 1.0, 27.0),
    ("dfxtp_1", "a_1059_315#", "0to1", 0.7, 27.0),
    ("dfxtp_1", "a_891_413#", "1to0", 1.5, 125.0),
    ("dfxtp_1", "a_466_413#", "1to0", 0.8, -50.0),
    ("dlxbn_1", None, "1to0", 1.0, 27.0),
    ("dfrtp_2", None, "0to1", 1.2, 0.0),
]
QUICK = POINTS[:1]


def _net(model, net, direction):
    if net is not None:
        return net
    return next(sp.net for l in model.latches for sp in l.struck_points if direction in sp.directions)


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--quick", action="store_true", help="the first point only")
    ap.add_argument("--netlist", choices=("plain", "extracted"), default="plain",
                    help="the kit's plain netlist (default) or each cell's extracted layout")
    args = ap.parse_args()
    kit = find_kit()
    points = QUICK if args.quick else POINTS
    extracted = args.netlist == "extracted"
    table_dir = default_cache_path().parent  # device tables are shared, in the user's cache folder
    table_dir.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix="utflip-bench-"))
    solver_cache = table_dir / f"bench-solver-{os.getpid()}.sqlite"  # fresh runs, shared tables
    solver = SolverEngine(kit, solver_cache, netlist=args.netlist)
    t0 = time.time()
    build_tables(kit, solver_cache, [(cell, "tt", temp, args.netlist) for cell, _, _, _, temp in points],
                 os.cpu_count() or 1)
    print(f"device tables ready in {time.time() - t0:.1f} s wall (cached after the first run)")
    print(f"netlist: {args.netlist}")
    ngspice = Engine(kit, tmp / "ngspice.sqlite")
    session = process_session()
    for cmd in SESSION_SETUP:
        session.command(cmd)
    ngspice._session = session
    errs, cpu_ng, cpu_so = [], 0.0, 0.0
    cmp_ng, cmp_so = 0.0, 0.0  # over the compared points (both engines ok) only
    for cell, net, direction, vdd, temp in points:
        model = load_cell_model(kit, cell)
        net = _net(model, net, direction)
        if extracted:  # the one cell's layout (the solver extracts its own, the same cached file)
            ngspice.layout = extract_layout(kit, model.cell, table_dir)
        latch = latch_of(model, net)
        corner = Corner("tt", vdd, temp)
        # set-up outside a point's time: the solver's tables from the cache folder, ngspice's
        # circuit and models (~3.5 s; once per cell and corner in a run)
        solver.tables(model, "tt", temp)
        deck = ngspice.deck(model, probe_plan(corner, latch, 0, T_PHASE_START_S))
        session.load("\n".join(deck.circuit_lines), list(deck.circuit_lines))
        c0 = time.process_time()
        rn = search_qcrit(ngspice, model, latch, net, direction, corner, SearchSettings())
        c1 = time.process_time()
        rs = search_qcrit(solver, model, latch, net, direction, corner, SearchSettings())
        c2 = time.process_time()
        cpu_ng += c1 - c0
        cpu_so += c2 - c1
        line = (f"{cell} {net} {direction} {vdd:g} V {temp:g} C: ngspice {rn.status} {rn.qcrit_fc} fC "
                f"({c1 - c0:.1f} s cpu), solver {rs.status} {rs.qcrit_fc} fC ({c2 - c1:.1f} s cpu)")
        if rn.status == rs.status == "ok":
            e = 100 * abs(rs.qcrit_fc - rn.qcrit_fc) / rn.qcrit_fc
            errs.append(e)
            cmp_ng += c1 - c0
            cmp_so += c2 - c1
            line += f" err {e:.2f} %"
        else:
            line += f" (not compared: {rn.message or rs.message})"
        print(line, flush=True)
    n = len(points)
    print(f"cpu per point: ngspice {cpu_ng / n:.2f} s, solver {cpu_so / n:.2f} s")
    med = float(np.median(errs)) if errs else float("nan")
    worst = float(np.max(errs)) if errs else float("nan")
    print(f"speedup over all points {cpu_ng / cpu_so:.3g}; the last line's speedup is over the "
          f"{len(errs)} compared points only (a point where one engine fails can take far longer)")
    speedup = cmp_ng / cmp_so if cmp_so > 0 else float("nan")
    solver_cache.unlink(missing_ok=True)
    print(f"speedup={speedup:.3g} median_err_pct={med:.3g} worst_err_pct={worst:.3g} points={len(errs)}")


if __name__ == "__main__":
    main()
