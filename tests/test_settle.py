"""The settled state struck: the shortest phase (doubling from 5 ns) whose probe shows the cell
written and the struck latch on its rails, and whose latch nets end the probe at twice the phase
within STATE_BAND of the same levels. Checked on a faked probe (_fake_probe: the levels per phase
each test sets, e.g. a stack node drifting 0.1 V per doubling up to 80 ns phases) and
on the ngspice point that showed why (dfxtp_1 a_891_413# 0to1, 0.7 V, ss, 27 C)."""

import math
from types import SimpleNamespace

import pytest

from utflip import outcome
from utflip.cellmodel import latch_of, load_cell_model
from utflip.model import Corner
from utflip.outcome import STATE_BAND, T_PHASE_MAX_S, Unwritable, settle
from utflip.search import SearchSettings, search_qcrit

VDD = 0.7
CORNER = Corner("tt", VDD, 27.0)


def _latch():
    return SimpleNamespace(storage_nodes=("a", "b"), struck_points=[SimpleNamespace(net="s")])


def _fake_probe(monkeypatch, stack_v_at, settled_from_s=5e-9, other_v=0.3):
    """Probes at phase P: storage nodes a=1, b=0 on the rails, the latch's stack node s at
    stack_v_at(P) (V), another latch's floating node x at other_v(P) (V); settled from settled_from_s."""
    seen = []

    def probe(engine, model, latch, corner, bit, t_phase):
        seen.append(t_phase)
        x = other_v(t_phase) if callable(other_v) else other_v
        levels = {"a": VDD, "b": 0.0, "s": stack_v_at(t_phase), "x": x}
        ok = t_phase >= settled_from_s * (1 - 1e-9)
        return levels, (0.1 * t_phase if ok else None), ("" if ok else "a moving")

    monkeypatch.setattr(outcome, "_probe", probe)
    return seen


def test_phase_taken_where_the_latch_no_longer_depends_on_it(monkeypatch):
    # the stack node drifts by 0.1 V per doubling up to 80 ns phases, by 10 mV per doubling after
    drift = {5e-9: 0.70, 10e-9: 0.60, 20e-9: 0.50, 40e-9: 0.40, 80e-9: 0.30, 160e-9: 0.29, 320e-9: 0.28}
    seen = _fake_probe(monkeypatch, lambda p: drift[round(p, 12)])
    st = settle(None, None, _latch(), CORNER, 1)
    assert st.timing.t_phase_s == pytest.approx(80e-9, rel=1e-6, abs=0)  # 0.30 V against 0.29 V at 160 ns
    assert st.timing.t_wait_s == pytest.approx(80e-9, rel=1e-6, abs=0)   # the strike one phase after the hold edge
    assert st.levels["s"] == 0.30
    assert seen == pytest.approx([5e-9, 10e-9, 20e-9, 40e-9, 80e-9, 160e-9], rel=1e-6, abs=0)


def test_drift_within_the_band_takes_the_first_settled_phase(monkeypatch):
    step = 0.9 * STATE_BAND * VDD  # V per doubling, just inside the band
    _fake_probe(monkeypatch, lambda p: 0.5 - step * math.log2(p / 5e-9), settled_from_s=20e-9)
    st = settle(None, None, _latch(), CORNER, 1)
    assert st.timing.t_phase_s == pytest.approx(20e-9, rel=1e-6, abs=0)


def test_another_latch_drifting_does_not_hold_the_struck_one(monkeypatch):
    _fake_probe(monkeypatch, lambda p: 0.2, other_v=lambda p: p * 1e6)  # x: 0.1 V per 100 ns
    st = settle(None, None, _latch(), CORNER, 0)
    assert st.timing.t_phase_s == pytest.approx(5e-9, rel=1e-6, abs=0)


def test_never_phase_independent_is_unwritable_with_the_node(monkeypatch):
    seen = _fake_probe(monkeypatch, lambda p: 0.7 if round(math.log2(p / 5e-9)) % 2 == 0 else 0.3)
    with pytest.raises(Unwritable) as e:
        settle(None, None, _latch(), CORNER, 1)
    assert "did not settle" in str(e.value) and "(s at " in str(e.value)
    assert "20.48 us" in str(e.value)
    assert max(seen) == pytest.approx(40.96e-6, rel=1e-6, abs=0)  # the longest phase, compared with twice it


def test_never_settled_says_why_and_the_levels(monkeypatch):
    seen = _fake_probe(monkeypatch, lambda p: 0.2, settled_from_s=1.0)
    with pytest.raises(Unwritable) as e:
        settle(None, None, _latch(), CORNER, 1)
    assert str(e.value).endswith("(at 20480 ns phases: a moving); at the longest phase a=0.700 V, b=0.000 V")
    assert len(seen) == 13 and seen[-1] == pytest.approx(T_PHASE_MAX_S, rel=1e-6, abs=0)  # 5 ns .. 20.48 us


def test_settled_only_at_the_longest_phase_is_taken(monkeypatch):
    # just inside: settled from 20.48 us on, and phase-independent against 40.96 us
    _fake_probe(monkeypatch, lambda p: 0.2, settled_from_s=20.48e-6)
    st = settle(None, None, _latch(), CORNER, 1)
    assert st.timing.t_phase_s == pytest.approx(20.48e-6, rel=1e-6, abs=0)


def test_settled_only_past_the_longest_phase_is_unwritable(monkeypatch):
    # just past: it would settle at 40.96 us, one doubling beyond the longest phase
    seen = _fake_probe(monkeypatch, lambda p: 0.2, settled_from_s=40.96e-6)
    with pytest.raises(Unwritable):
        settle(None, None, _latch(), CORNER, 1)
    assert max(seen) == pytest.approx(20.48e-6, rel=1e-6, abs=0)


def test_search_reports_unwritable_not_failed(monkeypatch, kit):
    """search_qcrit turns a latch that never holds the bit into status 'unwritable' (exit 0)."""
    from utflip import search
    model = load_cell_model(kit, "dfxtp_1")
    net = "a_891_413#"

    def never(engine, model, latch, corner, bit, start):
        raise Unwritable(f"latch did not settle with bit {bit}")
    monkeypatch.setattr(search, "settle", never)
    engine = SimpleNamespace(simulated=0, cached=0)
    r = search_qcrit(engine, model, latch_of(model, net), net, "0to1", Corner("ss", 0.7, -50.0))
    assert r.status == "unwritable" and r.qcrit_fc is None and "did not settle with bit 0" in r.message
    from utflip.tables import FAILURES
    assert r.status not in FAILURES


def test_long_hold_state_in_ngspice(engine, kit):
    """dfxtp_1 a_891_413# 0to1 at 0.7 V, ss, 27 C: Qcrit 22.6 fC after 20 ns phases (the stack
    node a_975_413# still at the supply), none up to 100 fC after 40 ns, 69 fC after 80 ns and
    1.20 fC from 320 ns on (measured with ngspice when the rule was set). The rule takes 320 ns."""
    model = load_cell_model(kit, "dfxtp_1")
    net = "a_891_413#"
    r = search_qcrit(engine, model, latch_of(model, net), net, "0to1", Corner("ss", 0.7, 27.0),
                     SearchSettings())
    assert r.status == "ok", r.message
    assert r.t_phase_s >= 320e-9
    assert r.qcrit_fc == pytest.approx(1.20, abs=0.03)
