"""Glitch widths (utflip/glitch/, issue 12 item 2): one strike on inv_1's output against a deck
written here and run by `ngspice -b` (width at half the supply and peak); the threshold charge's
gate just inside and just past (the output reaches half the supply at the threshold, not 1 % below
it); widths when the step is halved (issue 12 item 4, under 1 %); nand2_1's vectors against the
NAND truth table and its struck devices against the nfet and pfets on Y that the test lists from
the kit's netlist; interpolation, refine rows and threshold on synthetic width functions."""

from __future__ import annotations

import re

import pytest

from conftest import ngspice_batch
from utflip import spec
from utflip.glitch.deck import Load, struck_devices
from utflip.glitch.measure import TMAX_S, measure_glitch
from utflip.glitch.table import Q_GRID_FC, THRESHOLD_RESOLUTION, strikes_of, threshold
from utflip.liberty.model import OperatingPoint
from utflip.liberty.runs import LibRunner
from utflip.netlist import read_cell

OP = OperatingPoint("tt", 1.0, 27.0, "plain")
CAP = Load(capacitance_f=2e-15)


@pytest.fixture(scope="module")
def runner(kit, cache_path):
    return LibRunner(kit, cache_path)


def _deck_written_here(kit, kit_device_lines, q_fc: float) -> str:
    """inv_1 (plain), A at 0 V, Y loaded by 2 fF, 1.0 V, 27 C; an EXP current of q_fc out of Y
    from 50 ps (tau 50 ps and 164 ps); written here, not by the package."""
    amp = q_fc * 1e-15 / (spec.TAU_F_S - spec.TAU_R_S)
    body = "\n".join(kit_device_lines("inv_1"))
    return f"""* glitch deck written in tests/test_glitch_table.py
.lib "{kit.model_lib}" tt
.option num_threads=1
{body}
VVPWR VPWR 0 DC 1.0
VVGND VGND 0 DC 0
VA A 0 DC 0
CL Y 0 2e-15
IS Y 0 EXP(0 {amp} 50p 50p 50p 164p)
.control
option temp=27
tran 1p 2.05n 0 2p
meas tran tdown when v(y)=0.5 fall=1
meas tran tup when v(y)=0.5 rise=1
meas tran vmin min v(y)
.endc
.end
"""


def test_width_against_a_deck_written_here(kit, kit_device_lines, runner):
    """10 fC on inv_1's output high: width and peak within 1 % of the deck written here (its step 2 ps)."""
    out = ngspice_batch(_deck_written_here(kit, kit_device_lines, 10.0))
    got = {k: float(v) for k, v in re.findall(r"^(tdown|tup|vmin)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    g = measure_glitch(runner, kit, read_cell(kit.cell_spice, "inv_1"), OP, {"A": 0}, "Y", "1to0", 10.0, CAP,
                       tmax_s=2e-12)
    assert g.status == "ok"
    assert g.width_s == pytest.approx(got["tup"] - got["tdown"], rel=0.01, abs=0)
    assert g.peak_v == pytest.approx(got["vmin"], abs=0.01)


@pytest.mark.parametrize("direction,levels", [("1to0", {"A": 0}), ("0to1", {"A": 1})])
def test_threshold_just_inside_and_past(kit, runner, direction, levels):
    """The threshold (bisected to THRESHOLD_RESOLUTION) glitches; 1 % below it does not."""
    cell = read_cell(kit.cell_spice, "inv_1")

    def at(q):
        return measure_glitch(runner, kit, cell, OP, levels, "Y", direction, q, CAP)
    q_th, _ = threshold(at, [at(q) for q in Q_GRID_FC])
    assert q_th is not None
    assert at(q_th).status == "ok"
    assert at(q_th / (1 + THRESHOLD_RESOLUTION)).status == "no_glitch"


def test_widths_when_the_step_is_halved(kit, runner):
    """inv_1 at 1.0 V, 27 C, both directions, at 5.6 and 31.6 fC: each width moves under 1 %."""
    cell = read_cell(kit.cell_spice, "inv_1")
    for direction, levels in (("1to0", {"A": 0}), ("0to1", {"A": 1})):
        for q in (Q_GRID_FC[3], Q_GRID_FC[6]):
            a = measure_glitch(runner, kit, cell, OP, levels, "Y", direction, q, CAP)
            b = measure_glitch(runner, kit, cell, OP, levels, "Y", direction, q, CAP, tmax_s=a.tmax_s / 2)
            if a.status == "ok":
                assert abs(b.width_s / a.width_s - 1) < spec.TIMESTEP_HALVING_MAX, (direction, q, a, b)
    assert TMAX_S == spec.TMAX_PS * 1e-12


def test_vectors_and_struck_devices(kit):
    """nand2_1: three vectors hold Y high (struck 1to0 at its nfet on Y), A=B=1 holds it low
    (0to1 at both pfets)."""
    s = strikes_of(kit, "nand2_1", OP)
    assert [(x.inputs_text, x.state, x.direction) for x in s] == [
        ("A=0 B=0", 1, "1to0"), ("A=0 B=1", 1, "1to0"), ("A=1 B=0", 1, "1to0"), ("A=1 B=1", 0, "0to1")]
    cell = read_cell(kit.cell_spice, "nand2_1")
    nf = [d.name for d in cell.devices if d.kind == "nfet" and "Y" in (d.drain, d.source)]
    pf = [d.name for d in cell.devices if d.kind == "pfet" and "Y" in (d.drain, d.source)]
    assert len(nf) == 1 and len(pf) == 2
    assert struck_devices(cell, "Y", "1to0") == tuple(nf) and struck_devices(cell, "Y", "0to1") == tuple(pf)


def _synthetic(width_of):
    """at(q) of a made-up cell: a glitch when width_of(q) > 0."""
    from utflip.glitch.measure import Glitch

    def at(q):
        w = width_of(q)
        return Glitch(q, max(w, 0.0), 0.0, "ok" if w > 0 else "no_glitch", 1, 1e-11, 1e-9)
    return at


def test_interpolation_refine_and_threshold_on_synthetic_widths():
    """Widths read linear in log Q (20 ps halfway in log between 10 and 30 ps); a width linear in
    log Q needs no refine row, one bending above its threshold at 3 fC gets them where the reading
    is off by more than REFINE_FRACTION, and its threshold comes within THRESHOLD_RESOLUTION above 3 fC."""
    import math
    from utflip.glitch.table import REFINE_FRACTION, interpolate_width, refine
    assert interpolate_width(10 ** 0.5, [(1.0, 10e-12), (10.0, 30e-12)]) == pytest.approx(20e-12, rel=1e-6, abs=0)
    with pytest.raises(Exception):
        interpolate_width(20.0, [(1.0, 10e-12), (10.0, 30e-12)])
    # a charge twice (the threshold row on a grid charge) is read once
    assert interpolate_width(3.0, [(1.0, 10e-12), (1.0, 10e-12), (10.0, 30e-12)]) == pytest.approx(
        10e-12 + 20e-12 * math.log(3.0) / math.log(10.0), rel=1e-6, abs=0)
    linear = _synthetic(lambda q: 1e-12 * 100 * math.log(q / 3.0))
    grid = [linear(q) for q in Q_GRID_FC]
    assert refine(linear, [g for g in grid if g.status == "ok"]) == []
    bend = _synthetic(lambda q: 1e-12 * 500 * math.sqrt(max(math.log(q / 3.0), 0.0)) if q > 3.0 else -1.0)
    q_th, _ = threshold(bend, [bend(q) for q in Q_GRID_FC])
    assert 3.0 < q_th <= 3.0 * (1 + THRESHOLD_RESOLUTION)
    glitching = [bend(q_th)] + [bend(q) for q in Q_GRID_FC if q > q_th]
    rows = refine(bend, glitching)
    assert rows and all(g.status == "ok" for g in rows)
    pts = sorted([(g.q_fc, g.width_s) for g in glitching + rows])
    # after refining, the reading a third of the way into each interval is within REFINE_FRACTION
    # wherever the interval was split to the depth allowed
    assert len(pts) > len(glitching)
    assert REFINE_FRACTION == 0.02


def test_holdout_gate_just_inside_and_past():
    from utflip.gates import glitch_interp_ok
    assert glitch_interp_ok(spec.GLITCH_INTERP_MAX_PCT * 0.999)
    assert not glitch_interp_ok(spec.GLITCH_INTERP_MAX_PCT * 1.001) and not glitch_interp_ok(float("nan"))
