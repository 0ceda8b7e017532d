"""The default `utflip characterise` (surrogate engine, all seven cells, full grid, tt, the extracted
layout) in one run; --corner and --netlist run another corner or the plain netlist.

Uses a fresh run cache (so every ngspice transient is counted as simulated) in the user's cache
folder, where the device tables of earlier runs are reused; wall_s includes the tables' sweep or
load time (printed apart too).
Prints the run's progress, then, last:
`netlist=<netlist> corner=<corner> wall_s=<s> ngspice_transients=<n> brute_force_transients=<m> peak_rss_mb=<r>`
where brute_force_transients = 16 x grid searches (a direct 16-step bisection of every point) and
peak_rss_mb is the largest resident set of this process or any of its workers.
Targets (utflip/spec.py, at tt): wall_s <= 1800 on 8 cores, brute_force_transients / ngspice_transients >= 20.
Usage: python benchmarks/full_table.py [--jobs N] [--out DIR] [--keep-cache] [--corner C] [--netlist N]
"""

from __future__ import annotations

import argparse
import os
import resource
import sys
import tempfile
import time
from pathlib import Path

from utflip.cache import default_cache_path
from utflip.characterise import write_tables
from utflip import spec
from utflip.cli import parse_temps, parse_vdd_grid
from utflip.kit import find_kit
from utflip.roles import known_cells
from utflip.search import SearchSettings
from utflip.solver_engine import build_tables
from utflip.surrogate_tables import (characterise_surrogate, summary_path, validation_path,
                                     write_summary, write_validation)


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", default=None, help="table folder (default: a temporary folder)")
    ap.add_argument("--keep-cache", action="store_true")
    ap.add_argument("--corner", default=spec.DEFAULT_CORNER)
    ap.add_argument("--netlist", default=spec.DEFAULT_NETLIST, choices=spec.NETLISTS)
    args = ap.parse_args()
    kit = find_kit()
    kit.check_corner(args.corner)
    cells = known_cells()
    vdds, temps = parse_vdd_grid(spec.default_vdd_text()), parse_temps(spec.default_temps_text())
    cache_dir = default_cache_path().parent
    cache_dir.mkdir(parents=True, exist_ok=True)
    cache = cache_dir / f"bench-full-{os.getpid()}.sqlite"
    out = Path(args.out) if args.out else Path(tempfile.mkdtemp(prefix="utflip-full-"))
    t0 = time.time()
    build_tables(kit, cache, [(c, args.corner, t, args.netlist) for c in cells for t in temps], args.jobs)
    print(f"device tables ready in {time.time() - t0:.1f} s (reused from {cache_dir}/devtables when present)",
          flush=True)
    settings = SearchSettings()
    t1 = time.time()
    run = characterise_surrogate(kit, cells, args.corner, vdds, temps, settings, cache, args.jobs,
                                 netlist=args.netlist)
    write_tables(kit, run.results, out, cache_dir, settings.tmax_s)
    write_validation(validation_path(out, args.corner, args.netlist), run.checks)
    write_summary(summary_path(out, args.corner, args.netlist), run)
    wall = time.time() - t0  # device tables (swept or reused) + the run
    if not args.keep_cache:
        cache.unlink(missing_ok=True)
    rss_kb = max(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss,
                 resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss)
    hold = [abs(c.surrogate_err_pct) for c in run.checks
            if c.role == "holdout" and c.surrogate_err_pct is not None]
    print(f"tables and validation in {out}")
    print(f"holdout points={len(hold)} worst_err_pct={max(hold, default=float('nan')):.3g}; "
          f"ratio brute/ngspice={run.brute_force_transients / max(run.ngspice_transients, 1):.3g}")
    print(f"netlist={args.netlist} corner={args.corner} wall_s={wall:.0f} ngspice_transients={run.ngspice_transients} "
          f"brute_force_transients={run.brute_force_transients} peak_rss_mb={rss_kb / 1024:.0f}")


if __name__ == "__main__":
    sys.exit(main())
