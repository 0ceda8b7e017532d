"""Qcrit on the extracted layout against Qcrit on the plain netlist: how much the tables underestimate.

The Qcrit tables simulate the kit's plain cell netlist (W and L only). The real cell also has its
drain/source junctions (AD/AS/PD/PS) and about 8 fF of wiring capacitance (Magic's extraction of the
kit's .mag, utflip.extract.extract_layout), which hold more charge on the struck nets. This measures,
with ngspice, Qcrit (fC) of every struck net and direction of one cell (default dfxtp_1) at one point
(default 1.0 V, 27 C, tt), once on the plain netlist and once on the extracted layout (`utflip qcrit
--netlist plain|extracted`), and their ratio extracted / plain (above 1: the tables underestimate).

Prints one line per net and direction (status and Qcrit of both netlists, ratio) and, last,
`median_ratio=<x> min_ratio=<y> max_ratio=<z> points=<n>` over the points where both searches are
'ok'. Runs on a fresh run cache in a temporary folder (Magic's extraction goes there too); the two
netlists are searched in two processes side by side (one ngspice circuit load each).
Usage: python benchmarks/extracted_vs_plain.py [--vdd 1.0] [--temp 27] [--corner tt] [--cell dfxtp_1]
"""

from __future__ import annotations

import argparse
import os
import statistics
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

from utflip.cellmodel import latch_of, load_cell_model
from utflip.engines import layout_for, make_engine
from utflip.kit import find_kit
from utflip.model import Corner
from utflip.search import SearchSettings, search_qcrit

NETLISTS = ("plain", "extracted")


@dataclass(frozen=True)
class Point:
    """One search's outcome: Qcrit (fC, None unless found) and its status."""

    net: str
    direction: str
    status: str
    qcrit_fc: float | None


def struck(cell: str) -> list[tuple[str, str]]:
    """(net, direction) of every struck net of the cell, in the tables' order."""
    model = load_cell_model(find_kit(), cell)
    return [(sp.net, d) for latch in model.latches for sp in latch.struck_points for d in sp.directions]


def search_all(netlist: str, cell: str, corner: Corner, work: Path) -> tuple[list[Point], float]:
    """Every struck net and direction of the cell on one netlist (one process, one engine); the
    points and the wall time (s)."""
    os.environ["OMP_NUM_THREADS"] = "1"
    t0 = time.time()
    kit = find_kit()
    model = load_cell_model(kit, cell)
    engine = make_engine("ngspice", kit, work / f"runs-{netlist}.sqlite",
                         layout_for(netlist, kit, model.cell, work))
    out = []
    for net, direction in struck(cell):
        r = search_qcrit(engine, model, latch_of(model, net), net, direction, corner, SearchSettings())
        out.append(Point(net, direction, r.status, r.qcrit_fc))
    return out, time.time() - t0


def _fc(p: Point) -> str:
    """Qcrit (fC) as printed: '>q_max' when censored (no upset up to q_max), '-' when failed."""
    if p.qcrit_fc is not None:
        return f"{p.qcrit_fc:.4g}"
    return f">{SearchSettings().q_max_fc:g}" if p.status == "censored" else "-"


def report(plain: list[Point], ext: list[Point]) -> list[float]:
    """Print one line per net and direction; the ratios (extracted / plain) of the points ok in both."""
    ratios = []
    for p, e in zip(plain, ext):
        both = p.status == e.status == "ok" and p.qcrit_fc and e.qcrit_fc
        ratio = e.qcrit_fc / p.qcrit_fc if both else None
        if ratio is not None:
            ratios.append(ratio)
        print(f"{p.net:12s} {p.direction}  plain_fC={_fc(p):8s} ({p.status})  extracted_fC={_fc(e):8s} "
              f"({e.status})  ratio={'-' if ratio is None else f'{ratio:.3f}'}", flush=True)
    return ratios


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--vdd", type=float, default=1.0, help="supply, V")
    ap.add_argument("--temp", type=float, default=27.0, help="temperature, C")
    ap.add_argument("--corner", default="tt", help="process corner")
    ap.add_argument("--cell", default="dfxtp_1")
    args = ap.parse_args()
    corner = Corner(args.corner, args.vdd, args.temp)
    work = Path(tempfile.mkdtemp(prefix="utflip-extracted-vs-plain-"))
    print(f"{args.cell} {args.corner} {args.vdd:g} V {args.temp:g} C, fresh run cache in {work}", flush=True)
    with ProcessPoolExecutor(max_workers=2, mp_context=get_context("spawn")) as pool:
        futs = {n: pool.submit(search_all, n, args.cell, corner, work) for n in NETLISTS}
        (plain, t_plain), (ext, t_ext) = (futs[n].result() for n in NETLISTS)
    print(f"wall_s plain={t_plain:.0f} extracted={t_ext:.0f}")
    ratios = report(plain, ext)
    if ratios:
        print(f"median_ratio={statistics.median(ratios):.3f} min_ratio={min(ratios):.3f} "
              f"max_ratio={max(ratios):.3f} points={len(ratios)}")
    else:
        print("median_ratio=nan min_ratio=nan max_ratio=nan points=0")


if __name__ == "__main__":
    main()
