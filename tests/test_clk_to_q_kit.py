"""The accuracy gate of the registers' timing (issues 3 item 7 and 10 item 1): CLK-to-Q of the seven
registers, ngspice on the extracted layout (the default netlist), against the kit's tt_025C_1v80
Liberty read in place at one grid point of each cell's cell_rise/cell_fall table (index_1[1],
index_2[1], as benchmarks/clk_to_q_vs_liberty.py), both output edges: the median |error| over the 14
arcs within gates.clk_to_q_ok's extracted bound (spec.CLK_TO_Q_MEDIAN_MAX_PCT, 10 %). An arc without
a delay fails (never a point fewer). On the plain netlist the same gate is missed (UNMET.md U2) and
what it would make is left out of every Liberty library (utflip/liberty/leftout.py).

Each cell runs in a fresh worker process (a libngspice process loads each further circuit more
slowly), as many at once as the process may use cores."""

from __future__ import annotations

import os
import statistics
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import pytest

from utflip.capture import CaptureConditions, capture_stimulus, ngspice_capture
from utflip.cellmodel import load_cell_model
from utflip.characterise import fresh_worker_per_task
from utflip.extract import extract_layout
from utflip.gates import clk_to_q_ok
from utflip.kit import LIBRARY, find_kit
from utflip.liberty import Liberty
from utflip.model import Corner
from utflip.spec import CLK_TO_Q_MEDIAN_MAX_PCT, LIBERTY_KIT_LIBRARY

CELLS = ("dfxtp_1", "dfxtp_4", "dfrtp_2", "sdfxtp_1", "dlxbn_1", "dlclkp_1", "edfxtp_1")
CORNER = Corner("tt", 1.8, 25.0)
INDEX = (1, 1)


def _kit_arcs(kit, cell: str):
    """(conditions, {bit: kit's delay s}) of a cell at the kit's grid point INDEX."""
    lib = Liberty(kit.root / "libs.ref" / LIBRARY / "lib" / LIBERTY_KIT_LIBRARY)
    model = load_cell_model(kit, cell)
    probe = capture_stimulus(model.roles, 1, CaptureConditions(CORNER)).arc
    arc = lib.arc(f"{LIBRARY}__{cell}", probe.output, probe.related_pin)
    cond = CaptureConditions(CORNER, slew_s=arc.cell_rise.transitions_s[INDEX[0]], load_f=arc.cell_rise.loads_f[INDEX[1]])
    return cond, {1: arc.cell_rise.at(*INDEX), 0: arc.cell_fall.at(*INDEX)}


def _captured(cell: str, cache_dir: str, cond: CaptureConditions) -> dict[int, float | None]:
    """Both edges' delays (s) of one cell on its extracted layout, in this (fresh) process; None
    where the capture failed."""
    kit = find_kit()
    model = load_cell_model(kit, cell)
    layout = extract_layout(kit, model.cell, Path(cache_dir))
    out = {}
    for bit in (1, 0):
        try:
            out[bit] = ngspice_capture(kit, model, bit, cond, layout).delay_s
        except Exception:  # noqa: BLE001  (a failed capture is a failure of the gate, counted below)
            out[bit] = None
    return out


@pytest.fixture(scope="module")
def errors(kit, cache_path) -> dict[tuple[str, int], float | None]:
    conds = {c: _kit_arcs(kit, c) for c in CELLS}
    for c in CELLS:  # Magic's extractions first, in this process (the workers read them)
        extract_layout(kit, load_cell_model(kit, c).cell, cache_path.parent)
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0)), mp_context=get_context("spawn"),
                             **fresh_worker_per_task("ngspice")) as pool:
        got = dict(zip(CELLS, pool.map(_captured, CELLS, [str(cache_path.parent)] * len(CELLS),
                                      [conds[c][0] for c in CELLS])))
    return {(c, bit): None if got[c][bit] is None else 100.0 * (got[c][bit] - conds[c][1][bit]) / conds[c][1][bit]
            for c in CELLS for bit in (1, 0)}


def test_every_arc_captured(errors):
    assert len(errors) == 14 and [k for k, e in errors.items() if e is None] == []


def test_clk_to_q_median_against_the_kit_extracted(errors):
    med = statistics.median(abs(e) for e in errors.values())
    print(f"CLK-to-Q against the kit, extracted: median |err| {med:.2f} % over {len(errors)} arcs "
          f"({min(errors.values()):+.1f} to {max(errors.values()):+.1f} %)")
    assert clk_to_q_ok(med, "extracted"), (med, CLK_TO_Q_MEDIAN_MAX_PCT["extracted"], errors)
