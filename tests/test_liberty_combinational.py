"""Combinational cells for Liberty (utflip/liberty/function.py, combinational.py, grid.py, pincap.py,
leakage.py): functions and senses against the truth tables of inv_1 (Y = !A), buf_1 (X = A) and
nand2_1 (Y = !(A&B)), written in the test as literals; inv_1's delays, transitions and input charges
against a deck written here and run by `ngspice -b`; its pin capacitance against
an AC estimate of the gate capacitance; leakage converged in gmin; the grid's rule; the gates
(settling, gmin convergence, transition range) just inside and just past their limits; the whole
cell through characterise_combinational.
"""

import math
import os
from pathlib import Path
import re

import numpy as np
import pytest

from utflip.liberty.entries import unseen_delay

from conftest import ngspice_batch
from utflip.errors import UtflipError
from utflip.liberty import combinational
from utflip.gates import liberty_entry_err_pct, liberty_entry_ok
from utflip.liberty.combinational import (INPUT_TOLERANCE, ArcGuess, ArcSettings, Stimulus, arc_problems,
                                          cell_area_um2, cell_layout, characterise_combinational_full, check_input,
                                          measure_arc, measure_line)
from utflip.liberty.function import (NEGATIVE, NON_UNATE, POSITIVE, cell_function, liberty_function,
                                     sensitising_vectors, timing_sense, truth_table)
from utflip.liberty.grid import (LOAD_BISECTIONS, LOAD_MIN_F, LOAD_SEARCH_MAX_F, TRANSITION_RANGE_RATIO,
                                 drive_width_um, fit_grid, geometric, max_load_f, midpoints)
from utflip.liberty.leakage import leakage_at
from utflip.liberty.model import OperatingPoint
from utflip.liberty.offgrid import interpolate
from utflip.liberty.pincap import pin_capacitance, point_capacitance
from utflip.liberty.runs import LibRunner
from utflip.liberty.work import run_tasks
from utflip.netlist import Cell, Device, read_cell
from utflip.spec import LIBERTY_ENTRY_MAX_PCT, STA_INPUT_TRANSITION_S

OP18 = OperatingPoint("tt", 1.8, 25.0, "extracted")
OP08 = OperatingPoint("tt", 0.8, 27.0, "extracted")
POINT = (60e-12, 6e-15)  # inv_1's check point at 1.8 V: input transition (s), load (F)


def _evaluate(expr: str, levels: dict[str, int]) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(py, {"__builtins__": {}}, {p: bool(v) for p, v in levels.items()}))


# -- functions ------------------------------------------------------------------------------------
def test_kit_cells_functions_against_truth_tables(kit):
    """inv_1: Y = !A; buf_1: X = A; nand2_1: Y = !(A&B), each input sensitised by the other at 1."""
    inv = cell_function(read_cell(kit.cell_spice, "inv_1"))
    assert (inv.inputs, inv.outputs) == (("A",), ("Y",))
    f = inv.functions["Y"]
    assert f.truth == {(0,): 1, (1,): 0} and f.expression == "!A" and f.senses == {"A": NEGATIVE}
    buf = cell_function(read_cell(kit.cell_spice, "buf_1"))
    g = buf.functions["X"]
    assert g.truth == {(0,): 0, (1,): 1} and g.expression == "A" and g.senses == {"A": POSITIVE}
    nand = cell_function(read_cell(kit.cell_spice, "nand2_1"))
    h = nand.functions["Y"]
    assert nand.inputs == ("A", "B")
    assert h.truth == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert h.expression == "!(A&B)" and h.senses == {"A": NEGATIVE, "B": NEGATIVE}
    assert h.sensitising == {"A": ({"B": 1},), "B": ({"A": 1},)}
    arcs = nand.arcs()
    assert [(a.input, a.output, a.side, a.positive) for a in arcs] == [
        ("A", "Y", (("B", 1),), False), ("B", "Y", (("A", 1),), False)]
    assert buf.arcs()[0].positive and not inv.arcs()[0].positive


def _nor2() -> Cell:
    """A NOR2 made here: two pfets in series from VPWR to Y, two nfets in parallel to VGND."""
    p, n = "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"
    devs = (Device("P1", "mid", "A", "VPWR", "VPB", p, 1.0, 0.15),
            Device("P2", "Y", "B", "mid", "VPB", p, 1.0, 0.15),
            Device("N1", "Y", "A", "VGND", "VNB", n, 0.65, 0.15),
            Device("N2", "VGND", "B", "Y", "VNB", n, 0.65, 0.15))
    return Cell("nor2_x", "x__nor2_x", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), devs)


def test_function_of_a_netlist_made_here():
    """The same method on a NOR2 of Device objects: Y = !(A|B), negative unate, side input at 0."""
    f = cell_function(_nor2())
    y = f.functions["Y"]
    assert y.truth == {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}
    assert y.expression == "!(A|B)" and y.senses == {"A": NEGATIVE, "B": NEGATIVE}
    assert y.sensitising == {"A": ({"B": 0},), "B": ({"A": 0},)}
    assert drive_width_um(_nor2()) == pytest.approx(1.0 * 0.65)  # the series pull-up's pfet on Y


def test_function_strings_senses_and_constants():
    """Minimal strings (the shorter of f's sum and !(sum of !f)), senses from truth tables."""
    two = ("A", "B")
    xor = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert liberty_function(two, xor) == "!A&B|A&!B"
    assert timing_sense(two, xor, "A") == NON_UNATE
    assert sensitising_vectors(two, xor, "A") == ({"B": 0}, {"B": 1})
    and2 = {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}
    assert liberty_function(two, and2) == "A&B"
    only_a = {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 1}
    assert liberty_function(two, only_a) == "A" and timing_sense(two, only_a, "B") is None
    assert sensitising_vectors(two, only_a, "B") == ()
    assert liberty_function(two, {v: 1 for v in xor}) == "1" and liberty_function(two, {v: 0 for v in xor}) == "0"
    three = ("A", "B", "C")
    aoi = {v: int(not (v[0] and v[1] or v[2])) for v in np.ndindex(2, 2, 2)}
    s = liberty_function(three, aoi)
    assert s == "!(C|A&B)"
    assert all(_evaluate(s, dict(zip(three, v))) == x for v, x in aoi.items())


def test_not_combinational_is_an_error():
    """An output left undriven for some input vector (a pass gate) is refused, naming the vector."""
    n = "sky130_fd_pr__nfet_01v8"
    cell = Cell("pass_x", "x__pass_x", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
                (Device("N1", "Y", "B", "A", "VNB", n, 0.65, 0.15),))
    with pytest.raises(UtflipError, match="not driven at B=0"):
        truth_table(cell, ("B",), "Y")  # A, a channel port, is an output here; B alone drives a gate


# -- the settling gate, on numbers made here --------------------------------------------------------
def _settled(stim: Stimulus, vdd: float, tr: float, hold: float) -> dict[str, float]:
    """Measurements of a negative arc: output falls in half 0, rises in half 1, each edge's 50 %
    crossing `hold` before its half's end, transitions tr."""
    m = {}
    for k, ((a, b), lv) in enumerate(zip(stim.halves(), ((1, 0), (0, 1)))):
        m[f"start_{k}"], m[f"end_{k}"] = lv[0] * vdd, lv[1] * vdd
        m[f"t50_{k}"] = b - hold
        half = tr / 2 if k == 0 else -tr / 2  # falling in half 0: 80 % first
        m[f"t20_{k}"], m[f"t80_{k}"] = m[f"t50_{k}"] + half, m[f"t50_{k}"] - half
        m[f"q_{k}"] = 0.0
    return m


def test_settle_gate_just_inside_and_past(kit):
    arc = cell_function(read_cell(kit.cell_spice, "inv_1")).arcs()[0]
    st, vdd, tr = ArcSettings(), 1.8, 1e-10
    stim = Stimulus(1e-10, 2e-9)
    need_tmax = tr / st.steps_per_transition
    hold = st.settle_transitions * tr
    ok, need = arc_problems(_settled(stim, vdd, tr, hold * 1.001), arc, vdd, stim, need_tmax, st)
    assert ok == [] and need.tmax_s == pytest.approx(need_tmax, rel=1e-6, abs=0)
    bad, _ = arc_problems(_settled(stim, vdd, tr, hold * 0.999), arc, vdd, stim, need_tmax, st)
    assert len(bad) == 2 and "transitions" in bad[0]
    bad, _ = arc_problems(_settled(stim, vdd, tr, hold * 1.001), arc, vdd, stim, need_tmax * 1.001, st)
    assert bad and "step" in bad[0]
    for off, n in ((0.999, 0), (1.001, 1)):  # the end of half 1 off its rail by 1 % of the supply x off
        m = _settled(stim, vdd, tr, hold * 1.001)
        m["end_1"] = vdd * (1 - st.settled_fraction * off)
        assert len(arc_problems(m, arc, vdd, stim, need_tmax, st)[0]) == n
    m = _settled(stim, vdd, tr, hold * 1.001)
    m["t80_1"] = math.nan
    bad, need = arc_problems(m, arc, vdd, stim, need_tmax, st)
    assert need is None and "did not cross" in bad[-1]


# -- inv_1 at 1.8 V, 25 C, extracted: against a deck written here ------------------------------------
@pytest.fixture(scope="module")
def runner(kit, cache_path):
    return LibRunner(kit, cache_path)


@pytest.fixture(scope="module")
def inv(kit, cache_path):
    cell = read_cell(kit.cell_spice, "inv_1")
    return cell, cell_layout(kit, cell, OP18, cache_path)


def _netlist_written_here(kit_device_lines, layout) -> str:
    """inv_1's extracted layout written here: the kit's device lines with Magic's AD/AS/PD/PS and
    its parasitic capacitors."""
    lines = []
    for ln in kit_device_lines("inv_1"):
        a = layout.areas[ln.split()[0]]
        lines.append(f"{ln} ad={a.ad_um2} as={a.as_um2} pd={a.pd_um} ps={a.ps_um}")
    lines += [f"CX{k} {c.net_a} {c.net_b} {c.farads}" for k, c in enumerate(layout.caps)]
    return "\n".join(lines)


def _transient_written_here(kit, netlist: str, vdd: float, s: float, c: float) -> dict[str, float]:
    """ngspice -b on a deck written here: A up at 0.2 ns and down at 2 ns (linear, 0-100 % in
    s / 0.6), .meas of the 50 % delays, 20-80 % transitions and the charge over each ramp."""
    r, t1, t2 = s / 0.6, 0.2e-9, 2e-9
    lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    deck = f"""* inv_1 deck written in tests/test_liberty_combinational.py
.lib "{kit.model_lib}" tt
.option scale=1e-6 num_threads=1
.temp 25
{netlist}
VVPWR VPWR 0 {vdd}
VVGND VGND 0 0
VA A 0 PWL(0 0 {t1} 0 {t1 + r} {vdd} {t2} {vdd} {t2 + r} 0)
CL Y 0 {c}
.tran 0.1p 4n 0 0.2p
.meas tran tpd_fall TRIG v(a) VAL={mid} RISE=1 TARG v(y) VAL={mid} FALL=1
.meas tran tpd_rise TRIG v(a) VAL={mid} FALL=1 TARG v(y) VAL={mid} RISE=1
.meas tran t_fall TRIG v(y) VAL={hi} FALL=1 TARG v(y) VAL={lo} FALL=1
.meas tran t_rise TRIG v(y) VAL={lo} RISE=1 TARG v(y) VAL={hi} RISE=1
.meas tran q_up INTEG i(va) FROM={t1} TO={t1 + r}
.meas tran q_down INTEG i(va) FROM={t2} TO={t2 + r}
.end
"""
    out = ngspice_batch(deck)
    names = r"^(tpd_fall|tpd_rise|t_fall|t_rise|q_up|q_down)\s*=\s*([-+0-9.eE]+)"
    got = {k: float(v) for k, v in re.findall(names, out, re.M)}
    assert len(got) == 6, out[-2000:]
    return got


@pytest.fixture(scope="module")
def own_deck(kit, kit_device_lines, inv):
    return _transient_written_here(kit, _netlist_written_here(kit_device_lines, inv[1]), 1.8, *POINT)


def test_inv1_arc_against_a_deck_written_here(kit, runner, inv, own_deck):
    """Delays and transitions within 1 % of the deck written here; rise and fall apart by far more."""
    cell, layout = inv
    arc = cell_function(cell).arcs()[0]
    p = measure_arc(runner, kit, cell, OP18, arc, *POINT, layout)
    assert p.cell_rise_s == pytest.approx(own_deck["tpd_rise"], rel=0.01, abs=0)
    assert p.cell_fall_s == pytest.approx(own_deck["tpd_fall"], rel=0.01, abs=0)
    assert p.rise_transition_s == pytest.approx(own_deck["t_rise"], rel=0.01, abs=0)
    assert p.fall_transition_s == pytest.approx(own_deck["t_fall"], rel=0.01, abs=0)
    # a swap of edges would miss by more than 1 %: the pfet (hvt) pulls up more slowly
    assert p.cell_rise_s > 1.3 * p.cell_fall_s and p.rise_transition_s > 1.3 * p.fall_transition_s


def test_settle_failure_names_the_arc(kit, runner, inv):
    """A wait far too short and no further run: an error naming the arc (runs count, no timeouts)."""
    cell, layout = inv
    arc = cell_function(cell).arcs()[0]
    with pytest.raises(UtflipError, match=r"arc inv_1 A->Y at tt_025C_1v80.*within 1 runs"):
        measure_arc(runner, kit, cell, OP18, arc, *POINT, layout, ArcGuess(5e-12, 5e-14), ArcSettings(max_runs=1))
    with pytest.raises(UtflipError, match="extracted netlist but the layout given is None"):
        measure_arc(runner, kit, cell, OP18, arc, *POINT, None)


def test_input_waveform_gate(kit, runner, inv, monkeypatch):
    """The input must be at 50 % mid-ramp and at its rail after each ramp (to INPUT_TOLERANCE of the
    supply): just inside passes, just past is an error; and a real run whose PWL ngspice cut short
    (40 segments per ramp: an alter line of about 1800 characters) is caught."""
    cell, layout = inv
    arc = cell_function(cell).arcs()[0]
    good = {"in_mid_0": 0.9, "in_end_0": 1.8, "in_mid_1": 0.9, "in_end_1": 0.0}
    check_input({**good, "in_end_1": 0.999 * INPUT_TOLERANCE * 1.8}, arc, 1.8)
    with pytest.raises(UtflipError, match="in_end_1"):
        check_input({**good, "in_end_1": 1.001 * INPUT_TOLERANCE * 1.8}, arc, 1.8)
    monkeypatch.setattr(combinational, "RAMP_SEGMENTS", 40)
    with pytest.raises(UtflipError, match="not driven as the deck says"):
        measure_arc(runner, kit, cell, OP18, arc, *POINT, layout)


def _ac_gate_cap(kit, netlist: str, vdd: float, load_f: float) -> tuple[float, float]:
    """Small-signal input capacitance (F) at A = 0 and A = VDD from an AC run at 1 MHz."""
    deck = f"""* inv_1 input capacitance, AC
.lib "{kit.model_lib}" tt
.option scale=1e-6 num_threads=1
.temp 25
{netlist}
VVPWR VPWR 0 {vdd}
VVGND VGND 0 0
VA A 0 DC 0 AC 1
CL Y 0 {load_f}
.control
ac lin 1 1e6 1e6
let c_lo = -imag(i(va)) / (2 * 3.141592653589793 * 1e6)
print c_lo
alter va dc = {vdd}
ac lin 1 1e6 1e6
let c_hi = -imag(i(va)) / (2 * 3.141592653589793 * 1e6)
print c_hi
.endc
.end
"""
    out = ngspice_batch(deck)
    got = dict(re.findall(r"^(c_lo|c_hi)\s*=\s*([-+0-9.eE]+)", out, re.M))
    assert len(got) == 2, out[-2000:]
    return float(got["c_lo"]), float(got["c_hi"])


def test_inv1_pin_capacitance(kit, kit_device_lines, runner, inv, own_deck):
    """The charge over each ramp within 1 % of .meas INTEG in the deck written here; the values
    within 30 % of the AC gate capacitance at the two rails (no Miller charge there); rise above
    fall by under 15 %."""
    cell, layout = inv
    arc = cell_function(cell).arcs()[0]
    rise, fall = pin_capacitance(runner, kit, cell, OP18, arc, *POINT, layout)
    assert rise == pytest.approx(-own_deck["q_up"] / 1.8, rel=0.01, abs=0)
    assert fall == pytest.approx(own_deck["q_down"] / 1.8, rel=0.01, abs=0)
    c_lo, c_hi = _ac_gate_cap(kit, _netlist_written_here(kit_device_lines, layout), 1.8, POINT[1])
    ac = (c_lo + c_hi) / 2
    assert 1e-15 < ac < 4e-15
    assert rise == pytest.approx(ac, rel=0.3) and fall == pytest.approx(ac, rel=0.3)
    assert 1.0 < rise / fall < 1.15


# -- grid ---------------------------------------------------------------------------------------------
def test_grid_rule_helpers(kit):
    """Drive widths (the smaller of the nfets and the pfets / PN_RATIO on the output); geometric
    points and their midpoints strictly between."""
    inv, buf = (read_cell(kit.cell_spice, c) for c in ("inv_1", "buf_1"))
    assert drive_width_um(inv) == pytest.approx(0.65) and drive_width_um(buf) == pytest.approx(0.79 * 0.65)
    loads = geometric(LOAD_MIN_F, 0.13e-12)
    assert len(loads) == 7 and loads[0] == LOAD_MIN_F and loads[-1] == pytest.approx(0.13e-12, rel=1e-6, abs=0)
    assert np.allclose(np.diff(np.log(loads)), np.log(260) / 6)
    mids = midpoints(loads)
    assert len(mids) == 6 and all(a < m < b for a, m, b in zip(loads, mids, loads[1:]))
    with pytest.raises(UtflipError):
        geometric(1.0, 1.0)


def test_transition_ratio_is_the_kits(kit):
    """The range ratio is the kit's own: its tt_025C_1v80 inv_1 tables span 0.01-1.5 ns (read in
    place, to compare only)."""
    lib = kit.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    text = lib.read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__inv_1")'):]
    idx = [float(x) for x in re.search(r'index_1\("([^"]+)"\)', cell).group(1).split(",")]
    assert idx[-1] / idx[0] == pytest.approx(TRANSITION_RANGE_RATIO)


def test_max_load_gate():
    """The largest load whose slower output edge is no slower than the transition: a transition
    growing as 1 ns per 10 fF over 1 ns gives 10 fF, found from below within the bisection's
    resolution; the output just inside passes at the found load, just past fails at the next
    step up; slower than the bound at the smallest load, or not yet at the search's end, is an
    error."""
    tr = 1e-9
    slowest = lambda c: c * 1e-9 / 10e-15  # noqa: E731
    got = max_load_f(slowest, tr)
    step = (LOAD_SEARCH_MAX_F / LOAD_MIN_F) ** (1 / 2 ** LOAD_BISECTIONS)
    assert got <= 10e-15 < got * step
    assert slowest(got) <= tr < slowest(got * step)
    with pytest.raises(UtflipError, match="smallest load"):
        max_load_f(lambda c: tr * 1.001, tr)
    assert max_load_f(lambda c: tr if c < LOAD_SEARCH_MAX_F else tr * 1.001, tr) < LOAD_SEARCH_MAX_F
    with pytest.raises(UtflipError, match="upper end"):
        max_load_f(lambda c: tr, tr)


@pytest.fixture(scope="module")
def grid08(kit, cache_path):
    return fit_grid(kit, OP08, cache_path, jobs=1)


def test_grid_at_0v8(kit, runner, cache_path, grid08):
    """The smallest transition half the fastest self-driven output transition (or the STA's input
    transition if smaller), the largest TRANSITION_RANGE_RATIO times it; inv_1's slower output
    edge at the largest transition and its largest load within the largest transition, and past
    it at the next bisection step up (measured here again)."""
    lo, hi = grid08.transition_range
    assert lo == pytest.approx(min(grid08.fastest_output_transition_s / 2, STA_INPUT_TRANSITION_S), rel=1e-6, abs=0)
    assert hi == pytest.approx(TRANSITION_RANGE_RATIO * lo, rel=1e-6, abs=0)
    cell = read_cell(kit.cell_spice, "inv_1")
    arc = cell_function(cell).arcs()[0]
    layout = cell_layout(kit, cell, OP08, cache_path)
    top = grid08.load_range(cell)[1]
    step = (LOAD_SEARCH_MAX_F / LOAD_MIN_F) ** (1 / 2 ** LOAD_BISECTIONS)
    slow = [max(p.rise_transition_s, p.fall_transition_s)
            for p in (measure_arc(runner, kit, cell, OP08, arc, hi, c, layout) for c in (top, top * step))]
    assert slow[0] <= hi < slow[1]
    assert 1e-11 < lo < 1e-9 and 1e-9 < hi < 1e-7 and 1e-15 < top < 1e-13  # tens of times the 1.8 V range


# -- the whole cell -------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def inv18(kit, cache_path):
    """inv_1 characterised at 1.8 V, 25 C (extracted) over the grid fitted there, on as many workers
    as the process may use cores (CI's `utflip liberty` step before the tests runs the same in the
    same cache)."""
    jobs = len(os.sched_getaffinity(0))
    grid = fit_grid(kit, OP18, cache_path, jobs=jobs)
    return grid, characterise_combinational_full(kit, "inv_1", OP18, cache_path, jobs=jobs, grid=grid)


def test_characterise_inv1(kit, runner, cache_path, inv18):
    """inv_1 at 1.8 V, 25 C: area from the LEF (1.38 um x 2.72 um); the pin's capacitances from the
    pre-sweep run at the middle of both ranges (a run of its own there agrees within 0.5 %); one
    negative_unate arc with four 7x7 tables whose index points span the grid's ranges (both ends
    kept), chosen with a modelled worst error within the bound where the grid points nearest equal
    ratios exceed it; the first column is measure_arc's (the first run of each row starts from
    nothing, as measure_arc); delays growing with load; leakage per state and their mean."""
    grid, res = inv18
    c = res.cell
    assert c.area_um2 == pytest.approx(1.38 * 2.72) == cell_area_um2(kit, "nand2_1")
    a, y = c.pins
    assert (a.name, a.direction, y.name, y.function) == ("A", "input", "Y", "!A")
    cell = read_cell(kit.cell_spice, "inv_1")
    layout = cell_layout(kit, cell, OP18, cache_path)
    arc = cell_function(cell).arcs()[0]
    centre = res.centre[arc]
    assert (centre.transition_s, centre.load_f) == pytest.approx(
        (math.sqrt(math.prod(grid.transition_range)), math.sqrt(math.prod(grid.load_range(cell)))), rel=1e-6, abs=0)
    rise, fall = pin_capacitance(runner, kit, cell, OP18, arc, centre.transition_s, centre.load_f, layout)
    assert a.rise_capacitance_f == pytest.approx(rise, rel=0.005, abs=0) and a.fall_capacitance_f == pytest.approx(fall, rel=0.005, abs=0)
    (t,) = y.timings
    assert (t.related_pin, t.timing_type, t.timing_sense) == ("A", "combinational", NEGATIVE)
    assert sorted(t.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    ix = res.index[arc]
    assert (ix.transitions_s[0], ix.transitions_s[-1]) == grid.transition_range
    assert (ix.loads_f[0], ix.loads_f[-1]) == grid.load_range(cell)
    ch = ix.transition_choice
    assert ch.worst_pct <= LIBERTY_ENTRY_MAX_PCT < ch.geometric_worst_pct
    p = measure_arc(runner, kit, cell, OP18, arc, ix.transitions_s[3], ix.loads_f[0], layout)
    for name, tb in t.tables.items():
        assert (tb.index_1, tb.index_2) == (ix.transitions_s, ix.loads_f)
        assert (tb.variable_1, tb.variable_2) == ("input_net_transition", "total_output_net_capacitance")
        assert tb.values[3][0] == p.value(name)
        assert all(row[j] < row[j + 1] for row in tb.values for j in range(6)), name
    # leakage is left out of every library (leftout.py, UNMET.md U39): none characterised
    assert c.leakages == () and c.cell_leakage_w is None


def test_inv1_off_grid_at_1v8(kit, runner, cache_path, inv18):
    """Direct ngspice at the six check points (entries.unseen_delay: points no step of the flow saw)
    of the row nearest the middle of the transition range: every table within the gate's 5 %
    (utflip.gates.liberty_entry_err_pct: OpenSTA's bilinear lookup against the run there); the pin
    capacitances at the two of those points next to the middle of the load range within 5 % of the
    library's."""
    grid, res = inv18
    cell = read_cell(kit.cell_spice, "inv_1")
    arc = cell_function(cell).arcs()[0]
    ix, (t,) = res.index[arc], res.cell.pins[1].timings
    centre = res.centre[arc]
    s = min(unseen_delay(ix.transitions_s), key=lambda m: abs(math.log(m / centre.transition_s)))
    pts = measure_line(runner, kit, cell, OP18, arc, tuple((s, c) for c in unseen_delay(ix.loads_f)),
                       cell_layout(kit, cell, OP18, cache_path))
    errs = {name: max(liberty_entry_err_pct(interpolate(tb, p.transition_s, p.load_f), p.value(name), p.transition_s)
                      for p in pts) for name, tb in t.tables.items()}
    assert all(liberty_entry_ok(e) for e in errs.values()), errs
    a = res.cell.pins[0]
    for p in sorted(pts, key=lambda p: abs(math.log(p.load_f / centre.load_f)))[:2]:
        r, f = point_capacitance(p, OP18.vdd_v)
        assert abs(a.rise_capacitance_f / r - 1) < 0.05 and abs(a.fall_capacitance_f / f - 1) < 0.05


# -- leakage (last: the operating-point circuit is this process's second load) -------------------
def _leakage_values(kit, cache_path, layout) -> list:
    """Both states' leakage_at in a fresh worker process (a process that has loaded many circuits
    loads the next slowly): the runs are then in the cache for the test's own calls."""
    runner = LibRunner(kit, Path(cache_path))
    cell = read_cell(kit.cell_spice, "inv_1")
    return [leakage_at(runner, kit, cell, OP08, {"A": a}, layout) for a in (0, 1)]


def test_inv1_leakage_converged_in_gmin(kit, runner, inv, cache_path):
    """0.8 V, 27 C: each state's value within 1 % of the value at 1000x less gmin, and ngspice's
    default gmin (1e-12 S) gives several times the converged value (why the value is converged)."""
    cell = inv[0]
    layout = cell_layout(kit, cell, OP08, cache_path)
    first = run_tasks(_leakage_values, [(kit, cache_path, layout)], jobs=1)[0]
    for a in (0, 1):
        v = leakage_at(runner, kit, cell, OP08, {"A": a}, layout)
        assert v == first[a]
        assert v.moved < 0.01 and v.power_w > 0
        (g0, p0), (g1, p1) = v.solved[-2], v.solved[-1]
        assert g0 == v.gmin_s and g1 == pytest.approx(g0 / 1000, rel=1e-6, abs=0) and abs(p0 - p1) < 0.01 * abs(p1)
        assert v.solved[0][0] == 1e-12 and v.solved[0][1] > 5 * v.power_w
        assert "converged in gmin" in v.message
        # the tolerance gate: just above the measured move the same value; just below it, one more
        # operating point is needed, and with no run left an error
        again = leakage_at(runner, kit, cell, OP08, {"A": a}, layout, tolerance=v.moved * 1.01 + 1e-12)
        assert again.power_w == v.power_w
        if v.moved > 0:
            with pytest.raises(UtflipError, match="not converged in gmin within"):
                leakage_at(runner, kit, cell, OP08, {"A": a}, layout, tolerance=v.moved * 0.99,
                           max_runs=len(v.solved))
