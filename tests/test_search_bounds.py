"""search_qcrit is bounded: a Hint refuses a Qcrit or factor that is not finite and positive, a
search never strikes a charge that is not, and one search strikes at most search.MAX_STRIKES
times, ending 'failed' with the count in its message. A model latch (test_surrogate._model_search: settle
and strike replaced, no ngspice) stands in for the engine; the strike counts of clean model searches over a spread of
thresholds, resolutions and hints stay well below the limit.
"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from test_surrogate import _model_search
from utflip import search as search_mod
from utflip.errors import UtflipError
from utflip.model import Corner
from utflip.search import MAX_STRIKES, Hint, QcritResult, SearchSettings, _Bracket

CORNER = Corner("tt", 1.0, 27.0)
BAD_Q = [math.nan, math.inf, -math.inf, 0.0, -1.0]


@pytest.mark.parametrize("q", BAD_Q)
def test_hint_refuses_a_qcrit_not_finite_and_positive(q):
    with pytest.raises(UtflipError, match="finite and positive"):
        Hint("ok", q, 5e-9)


@pytest.mark.parametrize("factor", BAD_Q)
def test_hint_of_refuses_a_factor_not_finite_and_positive(factor):
    r = QcritResult("model", CORNER, "CLK=0", "n", "1to0", "ok", 3.0, 0.03)
    assert Hint.of(r, 1.1).qcrit_fc == pytest.approx((3.0 - 0.015) * 1.1, rel=1e-12)
    with pytest.raises(UtflipError, match="factor"):
        Hint.of(r, factor)


@pytest.mark.parametrize("q", BAD_Q)
def test_hint_of_refuses_a_result_whose_qcrit_is_not_finite_and_positive(q):
    r = QcritResult("model", CORNER, "CLK=0", "n", "1to0", "ok", q, 0.0)
    with pytest.raises(UtflipError, match="model n 1to0 1V 27C"):
        Hint.of(r)


@pytest.mark.parametrize("q", BAD_Q)
def test_bracket_never_strikes_a_charge_not_finite_and_positive(q):
    struck = []
    b = _Bracket(lambda x: struck.append(x) or SimpleNamespace(kind="none", metastable=False),
                 SimpleNamespace(tested=[], metastable_runs=0), 0.01)
    with pytest.raises(UtflipError, match="finite and positive"):
        b.test(q)
    assert struck == [] and b.strikes == 0


@pytest.mark.parametrize("q", [math.nan, math.inf, 0.0, -2.0, None])
def test_search_never_strikes_a_bad_hinted_qcrit(monkeypatch, q):
    """A hint object whose 'ok' Qcrit is not finite and positive (past Hint's own check) gives its
    phases only: the search runs from scratch, every charge finite and positive, and brackets."""
    hint = SimpleNamespace(status="ok", qcrit_fc=q, start_phase_s=lambda bit: 5e-9)
    r, calls = _model_search(monkeypatch, 3.3, hint)
    assert r.status == "ok" and r.qcrit_fc - r.resolution_fc < 3.3 <= r.qcrit_fc
    assert calls and all(math.isfinite(x) and x > 0 for x in calls)
    assert calls[0] == search_mod.Q_START_FC


def test_a_latch_that_never_upsets_ends_failed_at_the_strike_limit(monkeypatch):
    """Doubling from 2 fC towards q_max = 1e300 fC takes about 1000 strikes: the search stops at
    MAX_STRIKES, 'failed', naming the count."""
    r, calls = _model_search(monkeypatch, math.inf, settings=SearchSettings(q_max_fc=1e300))
    assert r.status == "failed" and len(calls) == MAX_STRIKES
    assert f"after {MAX_STRIKES} strikes" in r.message and r.qcrit_fc is None


def test_a_bisection_that_cannot_close_ends_failed_at_the_strike_limit(monkeypatch):
    """Resolution 0: the bisection would go on between two adjacent floats for ever."""
    r, calls = _model_search(monkeypatch, 3.3, Hint("ok", 3.2, 5e-9), settings=SearchSettings(resolution=0.0))
    assert r.status == "failed" and len(calls) == MAX_STRIKES
    assert f"after {MAX_STRIKES} strikes" in r.message


def test_a_latch_that_never_upsets_is_censored_at_q_max(monkeypatch):
    """The default q_max: censored well before the limit, as before."""
    r, calls = _model_search(monkeypatch, math.inf, Hint("ok", 0.02, 5e-9))
    assert r.status == "censored" and len(calls) < MAX_STRIKES
    assert max(calls) == SearchSettings().q_max_fc


# thresholds (fC), resolutions (relative) and hints (x the threshold, and absolute fC) of the model
# searches whose strike counts MAX_STRIKES was chosen against
THRESHOLDS_FC = np.geomspace(0.005, 150.0, 37)
RESOLUTIONS = (0.49, 0.01, 0.0025, 1e-6, 1e-9)
HINT_FACTORS = np.geomspace(1e-4, 1e4, 33)
HINTS_FC = (1e-6, 0.01, 99.9)


def test_clean_model_searches_stay_well_below_the_strike_limit(monkeypatch):
    worst = 0
    for res in RESOLUTIONS:
        settings = SearchSettings(resolution=res)
        for qc in THRESHOLDS_FC:
            hints = ([None, Hint("censored", None, 5e-9)] + [Hint("ok", qc * f, 5e-9) for f in HINT_FACTORS]
                     + [Hint("ok", h, 5e-9) for h in HINTS_FC])
            for h in hints:
                r, calls = _model_search(monkeypatch, qc, h, settings=settings)
                assert r.status in ("ok", "censored", "failed") and "strikes" not in r.message
                if r.status == "ok":
                    assert r.qcrit_fc - r.resolution_fc < qc <= r.qcrit_fc
                worst = max(worst, len(calls))
    assert worst == 74 and 2 * worst < MAX_STRIKES
