"""What the four-cell Liberty library costs, against a brute force (issue 14 item 3).

For each operating point of the spine (tt 1.8 V, 25 C and tt 0.8 V, 27 C; --points to choose),
`utflip liberty`'s characterisation (utflip.liberty.library.characterise_library, the default
cells) runs into an empty cache file of its own, so that every run it needs is simulated once
and stored once: the cache's entries after the run are the ngspice runs it took. They are told
apart by what their measurement returned: the leakage's and the flop states' operating points
return currents or node levels, every other entry is a transient (the arcs, CLK->Q runs,
constraint and pulse-width trials, Qcrit strikes).

The brute force simulates every table entry and bisects every constraint to 1 ps, on the same
index points and with the same operating points:
- each delay/transition table point of each arc one transient (one transient gives cell_rise,
  cell_fall and both transitions): 7 x 7 per arc, CLK->Q included;
- each setup and hold entry (4 tables x 3 x 3) and each pulse width (2 levels x 3 transitions x
  2 values captured): one reference run and a bisection from the whole stimulus (2.5 phases for
  setup and hold, one phase for a pulse, the phase each of our searches settled on) down to 1 ps;
- each Qcrit search of the SEU attributes (every struck net and direction): 16 transients (the
  16-step bisection of issue 4), the same count of searches as ours;
- the leakage operating points: ours.
Prints per point our transients and operating points, the wall time, the brute force's runs and
the ratio brute / ours; last `liberty_cost <name>_ratio=<r> ... cells=<n>`.
Usage: python benchmarks/liberty_cost.py [--jobs 4] [--points 1v80,0v80]
"""

from __future__ import annotations

import argparse
import json
import math
import sqlite3
import sys
import tempfile
import time
from pathlib import Path

from utflip import spec
from utflip.characterise import tasks_for
from utflip.kit import find_kit
from utflip.liberty.library import characterise_library
from utflip.liberty.model import OperatingPoint
from utflip.model import Corner

BISECT_TO_S = 1e-12
SEU_BRUTE_STEPS = spec.BRUTE_FORCE_STEPS
TRANSIENT_SUFFIXES = ("_0", "_1", "_s", "_v")


def is_transient(values: dict) -> bool:
    """A cached Liberty measurement from a transient (module doc); Qcrit strikes are not dicts of values."""
    return any(k.endswith(TRANSIENT_SUFFIXES) or k.startswith(("clk_", "d_")) for k in values)


def count_runs(cache: Path) -> tuple[int, int]:
    """(transients, operating points) stored in a cache file."""
    tran = ops = 0
    with sqlite3.connect(cache) as db:
        for (blob,) in db.execute("SELECT result FROM runs"):
            d = json.loads(blob)
            if "values" not in d or is_transient(d["values"]):
                tran += 1
            else:
                ops += 1
    return tran, ops


def bisection_runs(span_s: float) -> int:
    """A reference run and the halvings from span_s down to BISECT_TO_S."""
    return 1 + max(0, math.ceil(math.log2(span_s / BISECT_TO_S)))


def brute_force(run, kit, op: OperatingPoint) -> int:
    """The brute force's transients for the library run (module doc)."""
    n = 0
    for cell in run.library.cells:
        for pin in cell.pins:
            n += sum(len(t.tables["cell_rise"].index_1) * len(t.tables["cell_rise"].index_2)
                     for t in pin.timings if "cell_rise" in t.tables)
    for full in run.details.values():
        pts = full.tables.points
        for tm in (x for x in (full.tables.setup, full.tables.hold) if x is not None):  # None: left out
            kind = tm.timing_type.split("_")[0]
            for edge in ("rise", "fall"):
                t = tm.tables[f"{edge}_constraint"]
                for c in t.index_1:
                    for d in t.index_2:
                        r = next(v for k, v in pts.items() if k[0] == "s" and k[1].kind == kind and k[1].d_edge == edge
                                 and k[1].clk_transition_s == c and k[1].d_transition_s == d)
                        n += bisection_runs(2.5 * r.phase_s)
        for p in full.pulse_tables:   # the brute force bisects both captured values at each point
            n += sum(2 * bisection_runs(r.phase_s) for w in p.searches for r in w.searches[:1])
        searches = len(tasks_for(kit, [full.cell.name], [Corner(op.process, op.vdd_v, op.temp_c)]))
        n += SEU_BRUTE_STEPS * searches  # every struck net and direction
    return n


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--points", default="1v80,0v80", help="which of the spine's points (1v80, 0v80)")
    args = ap.parse_args()
    kit = find_kit()
    ops = {f"{OperatingPoint(*p).name.split('_')[-1]}": OperatingPoint(*p) for p in spec.LIBERTY_OPERATING_POINTS}
    ratios = []
    for key in args.points.split(","):
        op = ops[key]
        with tempfile.TemporaryDirectory(prefix="utflip-cost-") as tmp:
            cache = Path(tmp) / "runs.sqlite"
            t0 = time.time()
            run = characterise_library(kit, list(spec.LIBERTY_CELLS), op, cache, args.jobs, progress=False)
            wall = time.time() - t0
            tran, opn = count_runs(cache)
        brute = brute_force(run, kit, op) + opn
        ratio = brute / (tran + opn)
        ratios.append(f"{op.name}_ratio={ratio:.3g}")
        print(f"{op.name}: ours transients={tran} operating_points={opn} wall_s={wall:.0f} jobs={args.jobs}; "
              f"brute force runs={brute}; ratio={ratio:.3g}", flush=True)
    print(f"liberty_cost {' '.join(ratios)} cells={len(spec.LIBERTY_CELLS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
