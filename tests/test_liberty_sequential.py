"""dfxtp_1 as a Liberty cell (utflip/liberty/sequential.py, constraints.py, seu.py), at tt, 1.8 V,
25 C on the plain netlist (1.0 V, 27 C for the SEU minimum, the committed sample's point):

- CLK->Q against utflip.capture.ngspice_capture (an independent stimulus and deck) at its default
  point (23.05 ps, 2 fF), both edges, within 2 %;
- setup and hold (rise and fall) at one point: the searched value passes, 5 ps past it fails, and
  rise and fall differ by more than that (a swapped table fails at the other's value);
- the minimum pulse widths: the value passes, 5 ps shorter fails, for each captured value;
- leakage in two states with the same pins (CLK=0, D=0; Q=0 and Q=1): each state verified in the
  operating point, converged in gmin, and the states named as the kit's Liberty names them;
- the SEU minima at 1.0 V, 27 C against docs/sample/qcrit_dfxtp_1_tt_1v0_27C.csv;
- the gates (settled Q, the 10 % criterion, node levels, search statuses) just inside and just past.
The tables over their chosen index points, against direct ngspice at every off-grid point, are
checked on the written libraries by `utflip libcheck` (utflip/liberty/entries.py; a CI step).

Every ngspice circuit runs in a spawned worker process (sequential.map_runs): a libngspice process
loads each further circuit more slowly than the one before, and this test process has loaded others.
"""

import csv
import os
from pathlib import Path

import pytest

from utflip.capture import CaptureConditions, DEFAULT_SLEW_S, ngspice_capture
from utflip.cellmodel import load_cell_model
from utflip.decks import LOAD_F
from utflip.liberty.constraints import (CRITERION_PCT, RESOLUTION_MIN_S, Arc, constraint_trial, delay_bound_s,
                                        passes, pulse_widths, search)
from utflip.liberty.model import OperatingPoint
from utflip.liberty.reader import Liberty
from utflip.liberty.runs import LibRunner
from utflip.liberty.seu import ATTRIBUTE, SeuError, qcrit_minima, seu_attributes, seu_minima
from utflip.liberty.sequential import (FLIP_FLOP, LEVEL_TOLERANCE, PHASE_CONVERGED_FRACTION, Q_FUNCTION,
                                       SETTLED_FRACTION, Bench, Edge, Hint, converge_phase,
                                       EdgeProbe, flop_leakages, flop_states, level_problems, map_runs,
                                       measure_clk_to_q, state_levels)
from utflip.model import Corner
from utflip.netlist import read_cell
from utflip.search import QcritResult

OP = OperatingPoint("tt", 1.8, 25.0, "plain")
CLK_Q_BOUND = 0.02         # against capture.py, relative
POINT_TRANSITION_S = 20e-12  # D and CLK transitions of the constraint point
POINT_LOAD_F = 8e-15       # about the middle of the fitted load range (0.5-130 fF)
PAST_S = 5e-12             # "just past": this much inside the flop's window
# CI passes its freshly written sample (extracted layout, its runs in the shared cache); else the
# committed one (plain netlist)
SAMPLE = Path(os.environ.get("UTFLIP_TEST_TABLE")
              or Path(__file__).resolve().parents[1] / "docs" / "sample" / "qcrit_dfxtp_1_tt_1v0_27C.csv")


def kit_liberty(kit) -> Liberty:
    return Liberty(kit.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")


# -- the runs, in worker processes ---------------------------------------------------------------

def _constraint_work(runner, kit, cell, op, arc: Arc) -> dict:
    """A search, the trial at its value and the trial PAST_S inside the window."""
    bench = Bench(kit, cell, op)
    r = search(runner, bench, arc)
    return {"result": r, "at": constraint_trial(runner, kit, cell, op, arc, r.value_s),
            "past": constraint_trial(runner, kit, cell, op, arc, r.value_s - PAST_S)}


def _tran_work(runner, kit, cell, op) -> dict:
    """Everything on the flop's transient circuit, in one worker (one circuit load)."""
    out = {"clk_q": measure_clk_to_q(runner, kit, cell, op, DEFAULT_SLEW_S, LOAD_F)}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            arc = Arc(kind, edge, POINT_TRANSITION_S, POINT_TRANSITION_S, POINT_LOAD_F)
            out[kind, edge] = _constraint_work(runner, kit, cell, op, arc)
        rise, fall = out[kind, "rise"]["result"], out[kind, "fall"]["result"]
        larger, smaller = (rise, fall) if rise.value_s > fall.value_s else (fall, rise)
        out[kind, "swapped"] = constraint_trial(runner, kit, cell, op, larger.arc, smaller.value_s)
    high, low = pulse_widths(runner, Bench(kit, cell, op), POINT_TRANSITION_S, POINT_LOAD_F, jobs=0)
    for pw in (high, low):
        out[pw.level] = pw
        for e in ("rise", "fall"):
            arc = Arc(f"pulse_{pw.level}", e, POINT_TRANSITION_S, POINT_TRANSITION_S, POINT_LOAD_F)
            out[pw.level, e] = (constraint_trial(runner, kit, cell, op, arc, pw.width_s),
                                constraint_trial(runner, kit, cell, op, arc, pw.width_s - PAST_S))
    return out


def _capture_work(_runner, kit) -> list:
    model = load_cell_model(kit, "dfxtp_1")
    cond = CaptureConditions(Corner(OP.process, OP.vdd_v, OP.temp_c))
    return [ngspice_capture(kit, model, bit, cond).delay_s for bit in (1, 0)]


@pytest.fixture(scope="module")
def cell(kit):
    return read_cell(kit.cell_spice, "dfxtp_1")


@pytest.fixture(scope="module")
def runner(kit, cache_path):
    return LibRunner(kit, cache_path)


@pytest.fixture(scope="module")
def tran(runner, kit, cell):
    return map_runs(runner, _tran_work, [(kit, cell, OP)], jobs=1)[0]


# -- CLK -> Q ----------------------------------------------------------------------------------

@pytest.mark.slow
def test_clk_to_q_matches_capture(tran, runner, kit):
    """Both edges within 2 % of capture.py's ngspice run on the same conditions (measured: 0.03 %)."""
    rise, fall = map_runs(runner, _capture_work, [(kit,)], jobs=1)[0]
    got = tran["clk_q"]
    assert got.rise_delay_s == pytest.approx(rise, rel=CLK_Q_BOUND, abs=0)
    assert got.fall_delay_s == pytest.approx(fall, rel=CLK_Q_BOUND, abs=0)
    assert 0 < got.fall_transition_s < got.rise_transition_s < got.rise_delay_s  # Q's pfet is the weaker


# -- setup and hold ----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_constraint_just_inside_and_just_past(tran, kind, edge):
    """At the searched value the delay is within 10 % of the reference and Q ends at the new value;
    5 ps further into the window it is not (measured: setup fall and hold fall capture late, 225.8
    and 264.7 ps against bounds of 205.8 and 253.9 ps; setup rise and hold rise do not capture)."""
    w = tran[kind, edge]
    r, at, past = w["result"], w["at"], w["past"]
    assert at.passed and at.edge.delay_s <= delay_bound_s(r.ref_delay_s)
    assert not past.passed
    assert past.edge.delay_s is None or past.edge.delay_s > delay_bound_s(r.ref_delay_s) or \
        not past.edge.settled_after(OP.vdd_v)
    assert r.value_s - r.fail_s <= max(RESOLUTION_MIN_S, 1e-3 * r.ref_delay_s) + 1e-18
    assert at.bound_s == pytest.approx((1 + CRITERION_PCT / 100) * r.ref_delay_s, rel=1e-6, abs=0)


@pytest.mark.slow
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_rise_and_fall_constraints_differ(tran, kind):
    """Measured at 20 ps / 20 ps / 8 fF: setup rise 33.5 ps, fall 81.4 ps (48 ps apart); hold rise
    -21.7 ps, fall -43.6 ps (22 ps apart); each bracket 0.22 ps wide. The larger one's arc fails at
    the smaller one's value (Q does not move): a swap would be caught."""
    rise, fall = tran[kind, "rise"]["result"], tran[kind, "fall"]["result"]
    assert abs(rise.value_s - fall.value_s) > 2 * PAST_S
    assert not tran[kind, "swapped"].passed


@pytest.mark.slow
def test_setup_hold_signs_as_liberty(tran):
    """Setup: D before the edge (positive here); hold: D may change before the edge (negative
    here, as the kit's at small transitions); the window setup + hold is positive."""
    for edge in ("rise", "fall"):
        setup, hold = tran["setup", edge]["result"].value_s, tran["hold", edge]["result"].value_s
        assert setup > 0 > hold and setup + hold > 0


# -- minimum pulse width -----------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("level", ["high", "low"])
def test_min_pulse_width_just_inside_and_just_past(tran, level):
    """Measured at 20 ps, 8 fF: high 98.9 ps (capturing 1; 54.5 ps capturing 0), low 126.6 ps
    (capturing 0; 93.9 ps capturing 1). The width is the smallest both captured values pass: both
    pass at it, and the value whose width it is fails just past it (PAST_S shorter); the other
    value was tried once there (other_trial) or searched."""
    pw = tran[level]
    assert pw.width_s == max(r.value_s for r in pw.searches)
    larger = max(pw.searches, key=lambda r: r.value_s).arc.d_edge
    for edge in ("rise", "fall"):
        at, past = tran[level, edge]
        assert at.passed and (edge != larger or not past.passed)
    assert (pw.other_trial is not None) == (len(pw.searches) == 1)
    assert pw.other_trial is None or (pw.other_trial.passed and pw.other_trial.x_s == pw.width_s)


# -- leakage -----------------------------------------------------------------------------------

def test_states_are_the_kits(kit):
    """The eight (CLK, D, Q) states, named as the kit's tt_025C_1v80 dfxtp_1 names its leakage states."""
    g = kit_liberty(kit).cell("sky130_fd_sc_hd__dfxtp_1")
    kit_when = {lp.attr("when") for lp in g.subgroups("leakage_power")}
    from utflip.liberty.leakage import when_string
    ours = {when_string({"CLK": c, "D": d, "Q": q}) for c, d, q in flop_states()}
    assert ours == kit_when and len(ours) == 8


def test_state_levels_at_switch_level(kit):
    """CLK=0: the master follows D, the slave holds Q; CLK=1: both hold Q."""
    lv = state_levels(kit, "dfxtp_1", 0, 1, 0)
    assert lv == {"Q": 0, "a_466_413#": 0, "a_634_159#": 1, "a_1059_315#": 1, "a_891_413#": 0}
    assert state_levels(kit, "dfxtp_1", 1, 0, 1)["a_634_159#"] == 1


@pytest.mark.slow
def test_leakage_states_set_and_converged(runner, kit, cell):
    """Same pins (CLK=0, D=0), both stored values: each operating point holds its intended Q and
    storage-node levels (checked inside flop_leakages), converged in gmin below ngspice's default
    1e-12 S; the two states leak differently (measured 16.8 and 12.7 pW, at gmin 1e-15 S)."""
    got = flop_leakages(runner, kit, cell, OP, None, jobs=1, states=[(0, 0, 0), (0, 0, 1)])
    for s, q in zip(got, (0, 1)):
        assert s.when == ("!CLK&!D&!Q" if q == 0 else "!CLK&!D&Q")
        assert abs(s.got_v["Q"] - q * OP.vdd_v) < 0.01 * OP.vdd_v
        assert abs(s.got_v["a_891_413#"] - q * OP.vdd_v) < 0.01 * OP.vdd_v
        assert s.gmin_s < 1e-12 and 1e-13 < s.power_w < 1e-8
    assert got[0].power_w != pytest.approx(got[1].power_w, rel=0.01, abs=0)


def test_level_gate_just_inside_and_past():
    v = OP.vdd_v
    inside, past = (1 - 1e-6) * LEVEL_TOLERANCE * v, (1 + 1e-6) * LEVEL_TOLERANCE * v
    assert level_problems({"Q": v - inside, "n": inside}, {"Q": 1, "n": 0}, v) == {}
    assert set(level_problems({"Q": v - past, "n": past}, {"Q": 1, "n": 0}, v)) == {"Q", "n"}


# -- the gates of the transient measurements ---------------------------------------------------

def _edge(q_edge, before, after, delay=1e-10):
    return Edge(EdgeProbe(q_edge, 0.0, 1.0), delay, 2e-11, before, after)


def test_settled_gate_just_inside_and_past():
    v, band = OP.vdd_v, SETTLED_FRACTION * OP.vdd_v
    for k in (1 - 1e-6, 1 + 1e-6):
        up = _edge("rise", k * band, v - k * band)
        down = _edge("fall", v - k * band, k * band)
        assert up.settled_before(v) == up.settled_after(v) == down.settled_before(v) == down.settled_after(v) == (k < 1)


def test_criterion_just_inside_and_past():
    ref = 300e-12
    bound = (1 + CRITERION_PCT / 100) * ref
    assert passes(_edge("rise", 0.0, OP.vdd_v, bound * (1 - 1e-9)), ref, OP.vdd_v)
    assert not passes(_edge("rise", 0.0, OP.vdd_v, bound * (1 + 1e-9)), ref, OP.vdd_v)
    assert not passes(_edge("rise", 0.0, OP.vdd_v, None), ref, OP.vdd_v)
    assert not passes(_edge("rise", 0.0, 0.5 * OP.vdd_v, ref), ref, OP.vdd_v)  # Q did not stay


def test_phase_converges_just_inside_and_past():
    """converge_phase: delays at allowance k+1 within PHASE_CONVERGED_FRACTION of k's keep k (just
    inside), just past moves on; the hold reference at 0.8 V (25.24 ns at the first settled phase,
    24.92 ns at the next, then within 0.1 %) stops at the second; the hint is left there."""
    f = PHASE_CONVERGED_FRACTION
    for k, stays in ((1 - 1e-6, True), (1 + 1e-6, False)):
        d0 = 1e-9
        runs = {0: [_edge("rise", 0.0, OP.vdd_v, d0)], 1: [_edge("rise", 0.0, OP.vdd_v, d0 / (1 + k * f))],
                2: [_edge("rise", 0.0, OP.vdd_v, d0 / (1 + k * f))]}
        got, _ = converge_phase(runs.get, 0, runs[0])
        assert (got == 0) is stays
    delays = [25.24e-9, 24.92e-9, 24.92e-9, 24.93e-9]
    hint = Hint(k=0)
    k, (e,) = converge_phase(lambda j: [_edge("rise", 0.0, OP.vdd_v, delays[j])], 0,
                             [_edge("rise", 0.0, OP.vdd_v, delays[0])], hint)
    assert k == 1 and e.delay_s == 24.92e-9 and hint.k == 1


# -- the ff group ------------------------------------------------------------------------------

def test_ff_group_as_the_kit(kit):
    g = kit_liberty(kit).cell("sky130_fd_sc_hd__dfxtp_1")
    ff = g.subgroups("ff")[0]
    assert (FLIP_FLOP.iq, FLIP_FLOP.iqn) == tuple(ff.args)
    assert FLIP_FLOP.next_state == ff.attr("next_state") and FLIP_FLOP.clocked_on == ff.attr("clocked_on")
    q = [p for p in g.subgroups("pin") if p.args == ["Q"]][0]
    assert Q_FUNCTION == q.attr("function")


# -- SEU ---------------------------------------------------------------------------------------

def _result(net, direction, status, q=None):
    return QcritResult("dfxtp_1", Corner("tt", 1.0, 27.0), "CLK=0", net, direction, status, q,
                       None if q is None else q / 64)


def test_seu_statuses():
    """ok values give the minimum; censored and no_state are left out; failed, unwritable and
    non_monotonic give no number; a direction without an ok search gives none."""
    base = [_result("a", "1to0", "ok", 3.0), _result("b", "1to0", "ok", 2.0), _result("c", "0to1", "ok", 7.0)]
    m = qcrit_minima(base + [_result("d", "0to1", "censored"), _result("e", "1to0", "no_state")])
    assert (m["1to0"].qcrit_fc, m["1to0"].net, m["0to1"].qcrit_fc) == (2.0, "b", 7.0)
    assert m["0to1"].left_out == (("d", "censored"),) and m["1to0"].left_out == (("e", "no_state"),)
    assert seu_attributes(m) == {"utflip_qcrit_min_1to0_fc": 2.0, "utflip_qcrit_min_0to1_fc": 7.0}
    for bad in ("failed", "unwritable", "non_monotonic"):
        with pytest.raises(SeuError, match=bad):
            qcrit_minima(base + [_result("f", "1to0", bad)])
    with pytest.raises(SeuError, match="0to1"):
        qcrit_minima(base[:2] + [_result("d", "0to1", "censored")])


def _sample_rows() -> list[dict]:
    return list(csv.DictReader(SAMPLE.open()))


def _sample_minima() -> dict[str, tuple[float, float, str]]:
    rows = _sample_rows()
    out = {}
    for d in ("1to0", "0to1"):
        r = min((r for r in rows if r["direction"] == d and r["status"] == "ok"), key=lambda r: float(r["qcrit_fC"]))
        out[d] = (float(r["qcrit_fC"]), float(r["resolution_fC"]), r["node"])
    return out


@pytest.mark.slow
def test_seu_minimum_matches_sample(kit, cache_path):
    """1.0 V, 27 C on the sample's netlist (plain for the committed sample; CI's is extracted): per
    direction the minimum over every struck net equals the sample table's within the searches'
    resolution, at the same node (measured on plain: 1to0 2.656 fC at a_592_47#, 0to1 6.375 fC at
    a_466_413#, as the sample)."""
    netlist = _sample_rows()[0].get("netlist") or "plain"
    minima = seu_minima(kit, OperatingPoint("tt", 1.0, 27.0, netlist), cache_path, jobs=1)
    rows = _sample_rows()
    for d, (q, res, node) in _sample_minima().items():
        m = minima[d]
        assert m.qcrit_fc == pytest.approx(q, abs=max(res, m.resolution_fc))
        # the node: the sample's, or one the sample gives the same Qcrit within the resolution (on
        # the extracted layout a_592_47# and a_1017_47# tie at 1to0)
        at_net = [float(r["qcrit_fC"]) for r in rows if r["node"] == m.net and r["direction"] == d and r["status"] == "ok"]
        assert m.net == node or (at_net and min(at_net) == pytest.approx(q, abs=max(res, m.resolution_fc)))
        assert m.attribute == ATTRIBUTE.format(direction=d)


