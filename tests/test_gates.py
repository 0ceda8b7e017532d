"""Every pass/fail bound can fail: just inside passes, just outside fails, on each side.

Fast (no ngspice, no Magic): the gates of utflip.gates called directly, and the code paths that
use them (strike classification, settle probe, playback, Qcrit search, CLI ranges) driven by
fake engines (FakeEngine) and stand-ins for settle, strike and replay_row that return the
measurements each test sets (levels, slopes, outcomes, Qcrit placed just inside or just past a
limit). Every limit is taken from utflip.spec (or the module constant that the code path reads),
never typed here; the numbers themselves are pinned by tests/test_spec.py.
"""

import math

import pytest

from utflip import gates, outcome, playback, search, spec
from utflip.cellmodel import latch_of, load_cell_model
from utflip.cli import parse_temps, parse_vdd_grid
from utflip.errors import UtflipError
from utflip.kit import find_kit
from utflip.model import Corner, RunResult, Trace
from utflip.outcome import (RAIL_BAND, SLOPE_LIMIT, STATE_BAND, Outcome, PointFailed, State, Timing,
                            _probe, _rail, settle, strike)
from utflip.playback import Replay, replay_row
from utflip.search import MIN_LEVEL_DIFFERENCE, SearchSettings, search_qcrit
from utflip.tables import Row

IN = 1 - 1e-3   # relative: just inside a bound
OUT = 1 + 1e-3  # relative: just outside it

CELL = "dfxtp_1"
STORAGE = "a_891_413#"   # a storage node of dfxtp_1's slave latch (hold CLK=0)
OTHER = "a_1059_315#"    # the other storage node of that latch
STACK = "a_975_413#"     # a stack node (struck point) of the same latch
MASTER = ("a_466_413#", "a_634_159#")  # the master latch's storage nodes
OUT_NODE = "q"


@pytest.fixture(scope="module")
def model():
    """The real dfxtp_1 model: parsed from the kit's netlist only (no simulator)."""
    return load_cell_model(find_kit(), CELL)


@pytest.fixture(scope="module")
def slave(model):
    latch = latch_of(model, STORAGE)
    assert latch is latch_of(model, STACK)
    assert set(latch.storage_nodes) == {STORAGE, OTHER}
    assert latch.hold_text == "CLK=0"
    return latch


class FakeEngine:
    """run(model, plan) -> fn(plan); records the plans; counts like runner.Engine."""

    def __init__(self, fn):
        self.fn, self.plans, self.simulated, self.cached = fn, [], 0, 0

    def run(self, model, plan):
        self.plans.append(plan)
        self.simulated += 1
        return self.fn(plan)


def trace(v_end, *, v_at_strike=None, v_min=None, v_max=None, t_out=0.0, slope_end=0.0, slope_phase=0.0):
    v0 = v_end if v_at_strike is None else v_at_strike
    return Trace(v0, v_end, min(v0, v_end) if v_min is None else v_min,
                 max(v0, v_end) if v_max is None else v_max, t_out, slope_end, slope_phase)


# -- the gates themselves ------------------------------------------------------------------------

def test_holdout_gate():
    b = spec.HOLDOUT_MAX_PCT
    assert gates.holdout_ok(b * IN) and gates.holdout_ok(b)
    assert not gates.holdout_ok(b * OUT)


def test_solver_gate_median_and_worst():
    m, w = spec.SOLVER_MEDIAN_MAX_PCT, spec.SOLVER_WORST_MAX_PCT
    assert gates.solver_ok(m * IN, w * IN) and gates.solver_ok(m, w)
    assert not gates.solver_ok(m * OUT, w * IN)   # the median alone fails it
    assert not gates.solver_ok(m * IN, w * OUT)   # the worst alone fails it
    assert not gates.solver_ok(m * OUT, w * OUT)


@pytest.mark.parametrize("sign", [+1, -1], ids=["rises", "falls"])
def test_timestep_halving(sign):
    q = 7.3
    lim = spec.TIMESTEP_HALVING_MAX
    assert gates.timestep_ok(q, q * (1 + sign * lim * IN))
    assert not gates.timestep_ok(q, q * (1 + sign * lim * OUT))
    assert gates.timestep_change(q, q * (1 + sign * lim * IN)) == pytest.approx(lim * IN)


def test_timestep_halving_at_the_limit_fails():
    """'Under 1 %': strictly; a change of exactly the limit is not under it."""
    q = 100.0
    q_half = q + q * spec.TIMESTEP_HALVING_MAX
    # 101 - 100 = 1 exactly and 1 / 100 rounds to the double of 0.01: the change is the limit itself
    assert gates.timestep_change(q, q_half) == spec.TIMESTEP_HALVING_MAX
    assert not gates.timestep_ok(q, q_half)


def test_glitch_gate():
    g = spec.GLITCH_FRACTION
    assert gates.is_glitch(g) and gates.is_glitch(g + 1e-3)
    assert not gates.is_glitch(g - 1e-3)


def test_cost_gate():
    n = 1000
    at = math.ceil(spec.COST_RATIO_MIN * n)  # the fewest brute-force transients that pass
    assert gates.cost_ok(at, n) and gates.cost_ok(at + 1, n)
    assert not gates.cost_ok(at - 1, n)
    assert not gates.cost_ok(10 ** 9, 0)  # nothing simulated afresh is no evidence: fails, no error


def test_wall_gate():
    limit_s = 60.0 * spec.COST_WALL_MAX_MIN
    assert gates.wall_ok(limit_s * IN) and gates.wall_ok(limit_s)
    assert not gates.wall_ok(limit_s * OUT)


def test_speedup_gate():
    s = spec.SOLVER_SPEEDUP_MIN
    assert gates.speedup_ok(s * OUT) and gates.speedup_ok(s)
    assert not gates.speedup_ok(s * IN)


@pytest.mark.parametrize("netlist", ["extracted", "plain"])
def test_clk_to_q_gate(netlist):
    b = spec.CLK_TO_Q_MEDIAN_MAX_PCT[netlist]
    assert gates.clk_to_q_ok(b * IN, netlist) and gates.clk_to_q_ok(b, netlist)
    assert not gates.clk_to_q_ok(b * OUT, netlist)


def test_clk_to_q_bounds_differ_per_netlist():
    assert set(spec.CLK_TO_Q_MEDIAN_MAX_PCT) == {"extracted", "plain"}
    ext, plain = (spec.CLK_TO_Q_MEDIAN_MAX_PCT[k] for k in ("extracted", "plain"))
    assert ext < plain
    # a median between the two passes the plain netlist's bound and fails the extracted one's
    mid = 0.5 * (ext + plain)
    assert gates.clk_to_q_ok(mid, "plain") and not gates.clk_to_q_ok(mid, "extracted")


@pytest.mark.parametrize("clean", [3.7, -3.7])
@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_outside_tolerance(clean, sign):
    t = spec.FAULT_TOLERANCE
    assert not gates.outside_tolerance(clean, clean * (1 + sign * t * IN))
    assert gates.outside_tolerance(clean, clean * (1 + sign * t * OUT))


def test_playback_gate():
    assert gates.playback_ok("none", "upset") and gates.playback_ok("glitch", "upset")
    assert not gates.playback_ok("upset", "upset")
    assert not gates.playback_ok("none", "none") and not gates.playback_ok("none", "glitch")
    assert not gates.playback_ok("failed: x", "failed: x")


# -- CLI supply and temperature ranges -----------------------------------------------------------

def _just_outside(lo, hi):
    d = 1e-3 * max(1.0, abs(lo), abs(hi))
    return lo - d, hi + d


def test_vdd_range_ends_accepted():
    lo, hi = spec.VDD_RANGE_V
    assert parse_vdd_grid(repr(lo)) == [lo]
    assert parse_vdd_grid(repr(hi)) == [hi]
    assert parse_vdd_grid(f"{lo!r},{hi!r}") == [lo, hi]
    grid = parse_vdd_grid(f"{lo!r}:{hi!r}:{(hi - lo) / 5!r}")
    assert len(grid) == 6 and grid[0] == lo and grid[-1] == pytest.approx(hi, abs=1e-9)


def test_vdd_just_outside_refused():
    lo, hi = spec.VDD_RANGE_V
    below, above = _just_outside(lo, hi)
    for text in (repr(below), repr(above), f"{lo!r},{above!r}", f"{below!r}:{hi!r}:{(hi - below) / 4!r}",
                 f"{lo!r}:{above!r}:{above - lo!r}"):
        with pytest.raises(UtflipError, match="outside"):
            parse_vdd_grid(text)


def test_temperature_range():
    lo, hi = spec.TEMP_RANGE_C
    assert parse_temps(repr(lo)) == [lo] and parse_temps(repr(hi)) == [hi]
    assert parse_temps(f"{lo!r},{hi!r}") == [lo, hi]
    below, above = _just_outside(lo, hi)
    for text in (repr(below), repr(above), f"{lo!r},{above!r}", f"{below!r},{hi!r}"):
        with pytest.raises(UtflipError, match="outside"):
            parse_temps(text)


# -- playback at 0.95 and 1.05 Qcrit -------------------------------------------------------------

def test_playback_factors_are_the_spec():
    assert spec.PLAYBACK_FACTORS == (0.95, 1.05)
    assert (playback.LOW, playback.HIGH) == spec.PLAYBACK_FACTORS


def _replay(node, direction, low, high):
    return Replay(CELL, Corner("tt", 1.0, 27.0), node, direction, 5.0, low, high, 1)


@pytest.mark.parametrize("node,direction", [(STORAGE, "1to0"), (STACK, "0to1")])
def test_replay_passed(node, direction):
    assert not _replay(node, direction, "upset", "upset").passed   # 0.95 Qcrit upsets
    assert not _replay(node, direction, "none", "none").passed     # 1.05 Qcrit does not upset
    assert not _replay(node, direction, "none", "glitch").passed   # a glitch is not an upset
    assert not _replay(node, direction, "glitch", "none").passed
    assert not _replay(node, direction, "failed: x", "failed: x").passed
    assert _replay(node, direction, "none", "upset").passed
    assert _replay(node, direction, "glitch", "upset").passed


def _row(node, direction, q=5.0, stored=1):
    return Row(CELL, "tt", 1.0, 27.0, "CLK=0", node, stored, direction, "X12", "nfet", 0.1, q,
               q * spec.RESOLUTION, "ok", "ngspice", 10, False, spec.TMAX_PS, "", 20.0)


@pytest.mark.parametrize("node,direction", [(STORAGE, "1to0"), (STACK, "0to1")])
@pytest.mark.parametrize("true_over_table,below_kind,passed", [
    (playback.LOW * OUT, "none", True),     # 0.95 Qcrit just below the true threshold: no upset
    (playback.LOW * IN, "none", False),     # the table is > 5 % high: 0.95 Qcrit upsets
    (playback.HIGH * IN, "glitch", True),   # 1.05 Qcrit just above the true threshold: upset
    (playback.HIGH * OUT, "glitch", False),  # the table is > 5 % low: 1.05 Qcrit only glitches
    (playback.HIGH * OUT, "none", False),
])
def test_replay_row_band(monkeypatch, model, node, direction, true_over_table, below_kind, passed):
    """replay_row strikes at LOW and HIGH times the table's Qcrit; a cell whose true threshold lies
    just outside that band fails, just inside passes."""
    q_table = 5.0
    q_true = q_table * true_over_table
    calls = []

    def fake_settle(engine, m, latch, corner, bit, start):
        assert bit == 1 and start == pytest.approx(20e-9, rel=1e-6, abs=0)  # the row's stored bit and write phase
        return State(corner, bit, Timing(start, start, 1e-9), {})

    def fake_strike(engine, m, latch, st, net, d, q, tmax_s):
        calls.append((net, d, q))
        return Outcome("upset", 0.9) if q >= q_true else Outcome(below_kind, 0.3)

    monkeypatch.setattr(playback, "settle", fake_settle)
    monkeypatch.setattr(playback, "strike", fake_strike)
    rp = replay_row(None, model, _row(node, direction, q_table))
    assert [c[:2] for c in calls] == [(node, direction)] * 2
    assert [c[2] for c in calls] == pytest.approx([playback.LOW * q_table, playback.HIGH * q_table])
    assert rp.passed is passed
    assert (rp.low_kind == "upset") is (true_over_table < playback.LOW)


def test_replay_row_failed_settle_fails(monkeypatch, model):
    def fake_settle(*a):
        raise PointFailed("did not settle")
    monkeypatch.setattr(playback, "settle", fake_settle)
    rp = replay_row(None, model, _row(STORAGE, "1to0"))
    assert rp.low_kind.startswith("failed") and not rp.passed


# -- the glitch rule and the upset in strike() -----------------------------------------------------

VDD = 0.7
CORNER = Corner("tt", VDD, 27.0)


def _levels(bit, vdd=VDD):
    """Settled levels with bit written: slave storage nodes on opposite rails, q showing bit."""
    hi, lo = (vdd, 0.0) if bit else (0.0, vdd)
    return {STORAGE: lo, OTHER: hi, MASTER[0]: vdd, MASTER[1]: 0.0, OUT_NODE: hi,
            STACK: 0.5 * vdd, "a_1017_47#": 0.1 * vdd}


def _strike_engine(before, swap=False, exc=0.0):
    """Strike transients: every node ends where it was (or the slave latch and q swapped), the
    output moving by exc of the swing towards the other rail meanwhile."""
    def run(plan):
        out = {}
        for n, v in before.items():
            end = v
            if swap and n in (STORAGE, OTHER, OUT_NODE):
                end = VDD - v
            out[n] = trace(end, v_at_strike=v)
        q0 = before[OUT_NODE]
        toward = -1 if q0 > 0.5 * VDD else +1
        far = q0 + toward * exc * VDD
        out[OUT_NODE] = trace(out[OUT_NODE].v_end, v_at_strike=q0,
                              v_min=min(q0, far, out[OUT_NODE].v_end), v_max=max(q0, far, out[OUT_NODE].v_end))
        return RunResult(out, 100)
    return run


@pytest.mark.parametrize("bit", [1, 0], ids=["high-output", "low-output"])
@pytest.mark.parametrize("exc,kind", [(spec.GLITCH_FRACTION - 1e-3, "none"),
                                      (spec.GLITCH_FRACTION + 1e-3, "glitch")],
                         ids=["just-under", "just-over"])
def test_strike_glitch_rule(model, slave, bit, exc, kind):
    lv = _levels(bit)
    st = State(CORNER, bit, Timing(5e-9, 5e-9, 1e-9), lv)
    eng = FakeEngine(_strike_engine(lv, exc=exc))
    o = strike(eng, model, slave, st, STORAGE, "1to0", 3.2, spec.TMAX_PS * 1e-12)
    assert o.kind == kind
    assert o.excursion == pytest.approx(exc)
    assert not o.metastable
    assert len(eng.plans) == 1 and eng.plans[0].strike.q_fc == 3.2 and eng.plans[0].strike.net == STORAGE


@pytest.mark.parametrize("bit", [1, 0])
def test_strike_upset_when_storage_nodes_end_swapped(model, slave, bit):
    lv = _levels(bit)
    st = State(CORNER, bit, Timing(5e-9, 5e-9, 1e-9), lv)
    o = strike(FakeEngine(_strike_engine(lv, swap=True)), model, slave, st, STACK, "0to1", 9.0,
               spec.TMAX_PS * 1e-12)
    assert o.kind == "upset" and o.excursion == pytest.approx(1.0)


# -- a latch not settled after the last post-strike window ------------------------------------------

def _unsettled(slave, end_a, end_b, end_q, bit=1):
    """_decide_unsettled on the slave latch: before the strike a=STORAGE at 0 V, b=OTHER at VDD and q
    showing bit 1 (VDD); at the window's end the given levels (V)."""
    nodes = [n.lower() for n in slave.storage_nodes]
    pre = {STORAGE: 0.0, OTHER: VDD, "q": VDD}
    end = {STORAGE: end_a, OTHER: end_b, "q": end_q}
    return outcome._decide_unsettled(slave, {n: pre[n] for n in (*nodes, "q")},
                                     {n: end[n] for n in (*nodes, "q")}, "q", VDD)


@pytest.mark.parametrize("lean,kind", [(+1, "upset"), (-1, "recovered")])
def test_unsettled_straddling_loop_decided_by_its_lean(slave, lean, kind):
    """Storage nodes on either side of mid-supply, apart by just over UNDECIDED_FRACTION: the sign
    of their difference decides (the strike made STORAGE rise towards OTHER)."""
    d = outcome.UNDECIDED_FRACTION * VDD * OUT / 2
    a, b = 0.5 * VDD + lean * d, 0.5 * VDD - lean * d
    assert _unsettled(slave, a, b, 0.5 * VDD) == kind


def test_unsettled_balanced_loop_is_not_decided(slave):
    """Apart by just under UNDECIDED_FRACTION (straddling): undecided, the long windows run."""
    d = outcome.UNDECIDED_FRACTION * VDD * IN / 2
    assert _unsettled(slave, 0.5 * VDD + d, 0.5 * VDD - d, 0.5 * VDD) is None


@pytest.mark.parametrize("q_end,kind", [(0.5 * VDD * IN, "upset"), (0.5 * VDD * OUT, "recovered")],
                         ids=["output-just-past-mid", "output-just-short-of-mid"])
@pytest.mark.parametrize("side", [0.2, 0.8], ids=["both-low", "both-high"])
def test_unsettled_nodes_on_one_side_decided_by_the_output(slave, side, q_end, kind):
    """Both storage nodes on one side of mid-supply (a slow stuck state, dfrtp_2 at ss, 0.9 V, -50 C),
    whatever their order: the output's side of mid-supply against its side before the strike."""
    for a, b in ((side * VDD, (side + 0.1) * VDD), ((side + 0.1) * VDD, side * VDD)):
        assert _unsettled(slave, a, b, q_end) == kind


# -- the rail band ---------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [0.7, 1.8])
def test_rail_band(vdd):
    band = RAIL_BAND * vdd
    assert _rail(band * IN, vdd) == 0
    assert _rail(band * OUT, vdd) is None
    assert _rail(-band * OUT, vdd) == 0          # beyond ground counts as on it
    assert _rail(vdd - band * IN, vdd) == 1
    assert _rail(vdd - band * OUT, vdd) is None
    assert _rail(vdd + band * OUT, vdd) == 1     # beyond the supply counts as on it
    assert _rail(0.5 * vdd, vdd) is None


# -- the settle probe --------------------------------------------------------------------------------

def _probe_engine(bit, vdd=VDD, levels=None, slope_end=None, slope_phase=None, settle_frac=0.5):
    """Probe transients: levels (default _levels(bit)), every node still except the given slopes
    ({node: V/s}), the storage nodes last outside the settle band settle_frac of a phase after
    the hold edge."""
    lv = dict(_levels(bit, vdd), **(levels or {}))

    def run(plan):
        t_out = plan.t_hold_s + settle_frac * plan.t_phase_s
        return RunResult({n: trace(v, t_out=t_out if n in (STORAGE, OTHER) else 0.0,
                                   slope_end=(slope_end or {}).get(n, 0.0),
                                   slope_phase=(slope_phase or {}).get(n, 0.0))
                          for n, v in lv.items()}, 100)
    return run


def _run_probe(model, slave, bit=1, vdd=VDD, t_phase=10e-9, **kw):
    eng = FakeEngine(_probe_engine(bit, vdd, **kw))
    return _probe(eng, model, slave, Corner("tt", vdd, 27.0), bit, t_phase)


@pytest.mark.parametrize("bit", [0, 1])
def test_probe_settled_baseline(model, slave, bit):
    levels, t_set, why = _run_probe(model, slave, bit)
    assert why == "" and t_set == pytest.approx(0.5 * 10e-9, rel=1e-6, abs=0)
    assert levels[OUT_NODE] == (VDD if bit else 0.0)


@pytest.mark.parametrize("node", [STORAGE, STACK, OUT_NODE])
@pytest.mark.parametrize("where,words", [("slope_phase", "at the end of a write phase"),
                                         ("slope_end", "at the end")])
def test_probe_slope_limit(model, slave, node, where, words):
    limit = SLOPE_LIMIT * VDD
    _, t_set, why = _run_probe(model, slave, **{where: {node: limit * IN}})
    assert t_set is not None and why == ""
    _, t_set, why = _run_probe(model, slave, **{where: {node: limit * OUT}})
    assert t_set is None and node in why and words in why


@pytest.mark.parametrize("node", [STORAGE, OTHER, *MASTER])  # either latch's storage nodes
def test_probe_storage_node_rail_band(model, slave, node):
    bit = 1
    v_rail = _levels(bit)[node]
    inward = 1 if v_rail == 0.0 else -1
    band = RAIL_BAND * VDD
    _, t_set, why = _run_probe(model, slave, bit, levels={node: v_rail + inward * band * IN})
    assert t_set is not None and why == ""
    _, t_set, why = _run_probe(model, slave, bit, levels={node: v_rail + inward * band * OUT})
    assert t_set is None and f"storage node {node}" in why and "off the rails" in why
    # the probe wants the band itself, not beyond the rail (a node still recovering from the write)
    _, t_set, why = _run_probe(model, slave, bit, levels={node: v_rail - inward * band * OUT})
    assert t_set is None and "off the rails" in why
    _, t_set, _ = _run_probe(model, slave, bit, levels={node: v_rail - inward * band * IN})
    assert t_set is not None


def test_probe_storage_nodes_on_one_rail(model, slave):
    _, t_set, why = _run_probe(model, slave, 1, levels={STORAGE: VDD, OTHER: VDD})
    assert t_set is None and "not on opposite rails" in why


def test_probe_latch_settling_after_three_quarters_of_the_phase(model, slave):
    t_phase = 20e-9
    levels, t_set, why = _run_probe(model, slave, t_phase=t_phase, settle_frac=0.75 * IN)
    assert t_set == pytest.approx(0.75 * IN * t_phase, rel=1e-6, abs=0) and why == ""
    _, t_set, why = _run_probe(model, slave, t_phase=t_phase, settle_frac=0.75 * OUT)
    assert t_set is None and "later than 3/4 of the phase" in why


@pytest.mark.parametrize("bit", [0, 1])
def test_probe_output_shows_the_written_bit(model, slave, bit):
    rail = VDD if bit else 0.0
    inward = -1 if bit else 1
    band = RAIL_BAND * VDD
    _, t_set, why = _run_probe(model, slave, bit, levels={OUT_NODE: rail + inward * band * IN})
    assert t_set is not None
    _, t_set, why = _run_probe(model, slave, bit, levels={OUT_NODE: rail + inward * band * OUT})
    assert t_set is None and f"output {OUT_NODE}" in why and f"not the written {bit}" in why
    _, t_set, why = _run_probe(model, slave, bit, levels={OUT_NODE: VDD - rail})
    assert t_set is None and f"not the written {bit}" in why


# -- settle: the state at P and at 2P agree within STATE_BAND -----------------------------------------

@pytest.mark.parametrize("sign", [+1, -1], ids=["drifts-up", "drifts-down"])
@pytest.mark.parametrize("factor,phase", [(IN, 5e-9), (OUT, 10e-9)], ids=["inside", "outside"])
def test_settle_state_band(model, slave, sign, factor, phase):
    """The stack node of the struck latch moves by factor x STATE_BAND x vdd between the 5 ns and
    the 10 ns probe, not after: inside, the 5 ns phase is taken; outside, settle moves on to 10 ns."""
    v5 = 0.5 * VDD
    v10 = v5 + sign * factor * STATE_BAND * VDD

    def run(plan):
        lv = dict(_levels(1), **{STACK: v5 if plan.t_phase_s < 7e-9 else v10})
        t_out = plan.t_hold_s + 0.1 * plan.t_phase_s
        return RunResult({n: trace(v, t_out=t_out if n in (STORAGE, OTHER) else 0.0) for n, v in lv.items()}, 10)

    eng = FakeEngine(run)
    st = settle(eng, model, slave, CORNER, 1)
    assert st.timing.t_phase_s == pytest.approx(phase, rel=1e-6, abs=0)
    assert st.timing.t_wait_s == pytest.approx(phase, rel=1e-6, abs=0)
    assert st.levels[STACK] == (v5 if factor < 1 else v10)
    assert [p.t_phase_s for p in eng.plans] == pytest.approx([phase, 2 * phase] if factor < 1
                                                            else [5e-9, 10e-9, 20e-9], rel=1e-6, abs=0)


# -- search: no_state when the struck net sits at one level for both bits ----------------------------

Q_TRUE = 3.0


def _search(monkeypatch, model, slave, net, direction, v0, v1):
    def fake_settle(engine, m, latch, corner, bit, start):
        lv = _levels(bit)
        lv[net] = v1 if bit else v0
        return State(corner, bit, Timing(5e-9, 5e-9, 1e-9), lv)

    struck = []

    def fake_strike(engine, m, latch, st, n, d, q, tmax_s, windows=outcome.POST_WINDOWS):
        struck.append(st.levels[net])
        return Outcome("upset", 0.5) if q >= Q_TRUE else Outcome("none", 0.0)

    monkeypatch.setattr(search, "settle", fake_settle)
    monkeypatch.setattr(search, "strike", fake_strike)
    res = search_qcrit(FakeEngine(None), model, slave, net, direction, CORNER, SearchSettings())
    return res, struck


@pytest.mark.parametrize("net,direction", [(STACK, "0to1"), (STACK, "1to0"), (STORAGE, "0to1")])
def test_search_no_state_just_inside(monkeypatch, model, slave, net, direction):
    v0 = 0.4 * VDD
    res, struck = _search(monkeypatch, model, slave, net, direction, v0, v0 + MIN_LEVEL_DIFFERENCE * VDD * IN)
    assert res.status == "no_state"  # counted and reported, not 'failed'
    assert res.qcrit_fc is None and struck == []
    assert "same level" in res.message
    assert ("no high state" if direction == "1to0" else "no low state") in res.message


@pytest.mark.parametrize("net,direction", [(STACK, "0to1"), (STACK, "1to0"), (STORAGE, "0to1")])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_two_states_just_outside(monkeypatch, model, slave, net, direction, sign):
    v0 = 0.4 * VDD
    v1 = v0 + sign * MIN_LEVEL_DIFFERENCE * VDD * OUT
    res, struck = _search(monkeypatch, model, slave, net, direction, v0, v1)
    assert res.status == "ok", res.message
    assert Q_TRUE <= res.qcrit_fc <= Q_TRUE * (1 + spec.RESOLUTION)
    assert res.qcrit_fc - res.resolution_fc < Q_TRUE
    # the state struck: the net high for 1to0, low for 0to1
    want = max(v0, v1) if direction == "1to0" else min(v0, v1)
    assert set(struck) == {want}
    assert res.bit == (1 if (v1 == want) else 0)
