"""Surrogate fit and point choice against literal expectations (the 9 x 5 grid's four corners and
centre, neighbours on it, dfxtp_1's holdouts as the committed sample lists them) and planes the fit
must recover; the outlier bound on both sides of the median; fits with no inlier (NoInlier, never
a NaN correction) and a staged run that leaves such a node to ngspice; and the hinted search on a
model latch."""

import math

import numpy as np
import pytest

from utflip import search as search_mod
from utflip.errors import UtflipError
from utflip.model import Corner
from utflip.outcome import Outcome, State, Timing, Undecided
from utflip.search import Hint, QcritResult, SearchSettings, search_qcrit
from utflip.surrogate import (OUTLIER_LOG, Correction, NoInlier, design_points, fit_correction, holdout_points,
                              neighbours)

VDDS = [round(0.7 + 0.1 * k, 1) for k in range(9)]
TEMPS = [-50.0, 0.0, 27.0, 125.0, 200.0]


def test_design_points_are_corners_and_centre():
    assert design_points(VDDS, TEMPS) == [(0.7, -50.0), (0.7, 200.0), (1.5, -50.0), (1.5, 200.0), (1.1, 27.0)]


def test_holdout_points_spread_unseen_and_fixed():
    design = set(design_points(VDDS, TEMPS))
    for cell in ("dfxtp_1", "dlxbn_1", "edfxtp_1"):
        h = holdout_points(VDDS, TEMPS, cell)
        assert len(h) == 3 and not set(h) & design
        ts = sorted(t for _, t in h)  # one low, one middle, one high temperature
        assert ts[0] in (-50.0, 0.0) and ts[1] == 27.0 and ts[2] in (125.0, 200.0)
        assert len({v for v, _ in h}) == 3
    # a fixed function of the cell, across processes and runs: dfxtp_1's holdouts of the full run
    # (docs/sample/dfxtp_1_tt/validation_tt_extracted.csv, role holdout, on every net no refinement moved)
    assert holdout_points(VDDS, TEMPS, "dfxtp_1") == [(0.7, 0.0), (1.0, 27.0), (1.3, 125.0)]
    with pytest.raises(UtflipError, match="holdout"):
        holdout_points([1.0], [27.0], "dfxtp_1")


def test_holdout_moves_out_of_a_refined_region():
    base = holdout_points(VDDS, TEMPS, "dfxtp_1")
    region = set(neighbours(base[0], VDDS, TEMPS)) | {base[0]}
    moved = holdout_points(VDDS, TEMPS, "dfxtp_1", exclude=region)
    assert moved[1:] == [p for p in base[1:]] or set(moved[1:]) == set(base[1:]) - region
    assert moved[0] not in region and moved[0] not in design_points(VDDS, TEMPS)
    # the nearest free point: two grid steps from the excluded one at most
    iv = VDDS.index(base[0][0]) - VDDS.index(moved[0][0])
    it = TEMPS.index(base[0][1]) - TEMPS.index(moved[0][1])
    assert max(abs(iv), abs(it)) == 2


def test_neighbours_on_grid():
    assert sorted(neighbours((0.7, -50.0), VDDS, TEMPS)) == [(0.7, 0.0), (0.8, -50.0), (0.8, 0.0)]
    assert len(neighbours((1.1, 27.0), VDDS, TEMPS)) == 8


def test_fit_recovers_a_plane_in_log_ratio():
    """q_ng = q_so exp(0.01 + 0.005 x - 0.01 y), x = (V - 1.1)/0.4, y = (T - 75)/125."""
    def truth(v, t):
        return math.exp(0.01 + 0.005 * (v - 1.1) / 0.4 - 0.01 * (t - 75.0) / 125.0)
    pts = [(v, t, 5.0 * truth(v, t), 5.0) for v, t in design_points(VDDS, TEMPS)]
    c = fit_correction(pts, VDDS, TEMPS)
    assert (c.a, c.b, c.c) == pytest.approx((0.01, 0.005, -0.01), abs=1e-12)
    assert c.outliers == ()
    assert c.factor(0.9, 125.0) == pytest.approx(truth(0.9, 125.0), rel=1e-12)
    # fewer than three points: the median log ratio; none: no correction
    two = fit_correction(pts[:2], VDDS, TEMPS)
    assert (two.b, two.c) == (0.0, 0.0)
    assert two.a == pytest.approx(0.5 * (math.log(truth(*pts[0][:2])) + math.log(truth(*pts[1][:2]))))
    assert fit_correction([], VDDS, TEMPS) is None


def test_fit_leaves_out_an_outlier():
    """A design corner where the solver is 46 % low (dfxtp_1 a_592_47# at 0.7 V, -50 C) is an
    outlier: the other four fix the plane, which then predicts them exactly."""
    pts = [(v, t, 5.0 * 1.01, 5.0) for v, t in design_points(VDDS, TEMPS)]
    pts[0] = (0.7, -50.0, 2.476, 1.325)
    c = fit_correction(pts, VDDS, TEMPS)
    assert c.outliers == ((0.7, -50.0),) and c.n_points == 4
    assert c.factor(1.1, 27.0) == pytest.approx(1.01, rel=1e-12)
    assert c.factor(0.8, 0.0) == pytest.approx(1.01, rel=1e-12)


def _at_log_ratios(ratios, where=None):
    """Fit points [(V, C, q_ngspice, q_solver)] with log(q_ngspice/q_solver) = each ratio (solver 5 fC)."""
    where = where or (design_points(VDDS, TEMPS) + [(0.9, 0.0), (1.3, 125.0), (0.8, 27.0)])
    return [(v, t, 5.0 * math.exp(r), 5.0) for (v, t), r in zip(where, ratios)]


ISSUE_FITS = [  # the issue's two inputs: two points; four in two groups more than 2 x OUTLIER_LOG apart
    [(0.7, 27.0, 1.0, 1.0), (1.5, 27.0, 2.2, 1.0)],
    _at_log_ratios([0.0, 0.01, 0.405, 0.419]),
]


@pytest.mark.parametrize("pts", ISSUE_FITS)
@pytest.mark.parametrize("order", [1, -1])
def test_fit_with_no_inlier_is_no_correction(pts, order):
    """Design points but none within OUTLIER_LOG of their median: NoInlier with the points and
    their log ratios, never a Correction (no NaN a), in either order."""
    pts = pts[::order]
    fit = fit_correction(pts, VDDS, TEMPS)
    assert isinstance(fit, NoInlier) and not isinstance(fit, Correction)
    assert fit.points == tuple((v, t) for v, t, _, _ in pts)
    assert fit.log_ratios == pytest.approx([math.log(n / s) for _, _, n, s in pts], abs=1e-12)
    assert all(math.isfinite(r) for r in fit.log_ratios)
    assert f"no inlier among {len(pts)} design point(s)" in fit.describe() and "left to ngspice" in fit.describe()


@pytest.mark.parametrize("ratios", [[0.0, 0.01, 0.405, 0.419], [0.419, 0.405, 0.01, 0.0],
                                    [0.0, -0.01, -0.405, -0.419], [0.0, 0.0, 0.0, 0.1, 0.1, 0.1],
                                    [0.1, 0.1, 0.0, 0.0, 0.1, 0.0]])
def test_bimodal_ratios_of_equal_counts_have_no_inlier(ratios):
    """Two equal groups more than 2 x OUTLIER_LOG apart, unequal spreads, either order or sign."""
    assert isinstance(fit_correction(_at_log_ratios(ratios), VDDS, TEMPS), NoInlier)


@pytest.mark.parametrize("ratios, lone", [([0.4, 0.0, 0.005, 0.01], 0), ([0.0, 0.005, 0.01, 0.4], 3),
                                          ([0.0, 0.4, 0.395, 0.39], 0), ([0.39, 0.395, 0.4, 0.0], 3)])
def test_bimodal_ratios_of_unequal_counts_keep_the_larger_group(ratios, lone):
    """One point against three, the lone one above or below, first or last: the three are the
    inliers, the lone one the outlier; the correction is finite."""
    pts = _at_log_ratios(ratios)
    c = fit_correction(pts, VDDS, TEMPS)
    assert isinstance(c, Correction) and c.n_points == 3 and c.outliers == (pts[lone][:2],)
    assert all(math.isfinite(x) for x in (c.a, c.b, c.c))


def test_no_inlier_exactly_when_the_two_middle_ratios_are_far_apart():
    """Over 2000 random sets of 1-8 log ratios (two clusters of random spread and offset): no
    inlier exactly when the count is even and its two middle ratios lie more than 2 x OUTLIER_LOG
    apart; every other fit is a finite Correction over the points within OUTLIER_LOG of the median."""
    rng = np.random.default_rng(40)
    where = [(v, t) for v in VDDS for t in TEMPS]
    seen = {True: 0, False: 0}
    for _ in range(2000):
        n = int(rng.integers(1, 9))
        r = rng.choice([0.0, rng.uniform(-0.3, 0.3)], size=n) + rng.uniform(-0.05, 0.05, size=n)
        fit = fit_correction(_at_log_ratios(list(r), where), VDDS, TEMPS)
        m = np.sort(r)
        none = n % 2 == 0 and m[n // 2] - m[n // 2 - 1] > 2 * OUTLIER_LOG
        seen[none] += 1
        assert isinstance(fit, NoInlier if none else Correction)
        if not none:
            assert fit.n_points == int(np.sum(np.abs(r - np.median(r)) <= OUTLIER_LOG)) >= 1
            assert all(math.isfinite(x) for x in (fit.a, fit.b, fit.c))
    assert min(seen.values()) > 100  # both outcomes drawn often


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, kept", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_outlier_bound_just_inside_and_just_past(sign, scale, kept):
    """A point OUTLIER_LOG (1 -+ 1e-6) above or below the median of four equal ratios is kept just
    inside and left out just past; the bound is OUTLIER_LOG itself."""
    assert OUTLIER_LOG == 0.03
    pts = _at_log_ratios([0.01, 0.01, 0.01, 0.01, 0.01 + sign * scale * OUTLIER_LOG])
    c = fit_correction(pts, VDDS, TEMPS)
    assert isinstance(c, Correction)
    assert (c.n_points, c.outliers) == ((5, ()) if kept else (4, (pts[4][:2],)))


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -1.0])
def test_fit_refuses_a_qcrit_not_finite_and_positive(bad):
    pts = _at_log_ratios([0.0, 0.0, 0.0])
    pts[1] = (pts[1][0], pts[1][1], bad, 5.0)
    with pytest.raises(UtflipError, match="c1 n 1to0"):
        fit_correction(pts, VDDS, TEMPS, node="c1 n 1to0")


def test_fit_raises_on_a_correction_not_finite(monkeypatch):
    """A least-squares answer that is not finite is an error naming the node, never a factor."""
    monkeypatch.setattr(np.linalg, "lstsq", lambda *a, **k: (np.array([math.nan, 0.0, 0.0]), None, 3, None))
    with pytest.raises(UtflipError, match="c1 n 1to0.*not a finite correction"):
        fit_correction(_at_log_ratios([0.0] * 5), VDDS, TEMPS, node="c1 n 1to0")


# -- a staged surrogate run on fake engines: a node with no inlier goes to ngspice --------------------

RUN_VDDS = [round(0.7 + 0.1 * k, 1) for k in range(9)]
RUN_TEMPS = [27.0, 125.0]  # CI's subset grid: design points the four corners and (1.1 V, 125 C)


def _fake_qcrit(engine, task):
    """(status, Qcrit fC) of the fake engines. Solver: 2 fC, censored at (1.1 V, 125 C) on net
    'split'. ngspice: on 'split' 2 fC below 1.1 V and 4.4 fC above (two groups 0.79 apart in log),
    censored at (1.1 V, 125 C); on 'fine' the solver's value x 1.01."""
    v, t = task.corner.vdd_v, task.corner.temp_c
    if task.net == "split" and (v, t) == (1.1, 125.0):
        return "censored", None
    if engine == "solver":
        return "ok", 2.0
    if task.net == "split":
        return "ok", 2.0 if v < 1.1 else 4.4
    return "ok", 2.02


def _fake_run(monkeypatch):
    from utflip import surrogate_tables as st
    from utflip.characterise import Task
    hints = []

    def tasks_for(kit, cells, corners):
        return [Task(c, k, n, "1to0") for c in cells for k in corners for n in ("split", "fine")]

    def run_searches(kit, tasks, settings, cache_path, jobs, progress=True, engine="ngspice", netlist="plain"):
        out = []
        for t in tasks:
            if engine == "ngspice":
                hints.append(t.hint)
            status, q = _fake_qcrit(engine, t)
            out.append(QcritResult(t.cell, t.corner, "CLK=0", t.net, t.direction, status, q,
                                   None if q is None else q * 0.0025, t_phase_s=5e-9, t_phases_s=(5e-9, 5e-9),
                                   n_transients=3, n_simulated=3, source=engine))
        return out

    monkeypatch.setattr(st, "tasks_for", tasks_for)
    monkeypatch.setattr(st, "run_searches", run_searches)
    run = st.characterise_surrogate(None, ["c1"], "tt", RUN_VDDS, RUN_TEMPS, SearchSettings(), None, 1)
    return run, hints


def test_staged_run_leaves_a_node_with_no_inlier_to_ngspice(monkeypatch, capsys):
    run, hints = _fake_run(monkeypatch)
    err = capsys.readouterr().err
    n_grid = len(RUN_VDDS) * len(RUN_TEMPS)
    split = [r for r in run.results if r.net == "split"]
    fine = [r for r in run.results if r.net == "fine"]
    assert isinstance(run.corrections[("c1", "tt", "split", "1to0")], NoInlier)
    assert isinstance(run.corrections[("c1", "tt", "fine", "1to0")], Correction)
    # every row of the split node is ngspice's; no row of it comes from a correction
    assert len(split) == n_grid and all(r.source == "ngspice" for r in split)
    roles = sorted(c.role for c in run.checks if c.ngspice.net == "split")
    assert roles == ["design"] * 5 + ["direct"] * (n_grid - 5)
    assert all(c.surrogate_fc is None for c in run.checks if c.ngspice.net == "split")
    # the other node: 5 design, 3 holdout, the rest solver x correction
    assert sorted(r.source for r in fine) == ["ngspice"] * 8 + ["surrogate"] * (n_grid - 8)
    assert sum(c.role == "holdout" for c in run.checks) == 3
    # no charge that is not finite and positive in a hint or a table
    assert all(h is None or h.qcrit_fc is None or (math.isfinite(h.qcrit_fc) and h.qcrit_fc > 0) for h in hints)
    assert all(r.qcrit_fc is None or (math.isfinite(r.qcrit_fc) and r.qcrit_fc > 0) for r in run.results)
    # the progress line names the node, its design points and their log ratios
    line = next(ln for ln in err.splitlines() if "no inlier" in ln)
    assert "c1 split 1to0 (tt)" in line and "no inlier among 4 design point(s)" in line
    assert "+0.0000 at 0.7V/27C" in line and f"{math.log(2.2):+.4f} at 1.5V/125C" in line
    assert f"its {n_grid - 5} other grid points are searched by ngspice (direct)" in line


class _Latch:
    hold_text = "CLK=0"


class _Model:
    class cell:
        name = "model"


class _Engine:
    simulated = 0
    cached = 0


def _model_search(monkeypatch, qcrit, hint=None, undecided_at=(), settings=SearchSettings(), band=None):
    """search_qcrit on a latch that flips for q >= qcrit (fC); counts strikes."""
    calls = []
    starts = {}

    def fake_settle(engine, model, latch, corner, bit, start=None):
        starts[bit] = start
        return State(corner, bit, Timing(5e-9, 1e-9, 0.5e-9), {"n": 1.0 if bit else 0.0})

    def fake_strike(engine, model, latch, st, net, direction, q, tmax_s, windows=None):
        calls.append(q)
        _Engine.simulated += 1
        if any(abs(q - u) < 1e-12 for u in undecided_at) or (band and band[0] < q < band[1]):
            raise Undecided("metastable", q)
        return Outcome("upset" if q >= qcrit else "none", 0.0)

    monkeypatch.setattr(search_mod, "settle", fake_settle)
    monkeypatch.setattr(search_mod, "strike", fake_strike)
    r = search_qcrit(_Engine(), _Model(), _Latch(), "n", "1to0", Corner("tt", 1.0, 27.0), settings, hint)
    _model_search.starts = starts
    return r, calls


def test_hinted_search_brackets_in_two_strikes(monkeypatch):
    r, calls = _model_search(monkeypatch, 3.3, Hint("ok", 3.31, 5e-9))
    assert r.status == "ok" and len(calls) == 2
    assert r.qcrit_fc - r.resolution_fc < 3.3 <= r.qcrit_fc
    assert r.resolution_fc <= 0.01 * r.qcrit_fc


@pytest.mark.parametrize("hint_q, strikes", [(3.3 / 1.008, 2), (3.3 / 0.992, 3)])
def test_hint_off_by_under_one_resolution_needs_no_bisection(monkeypatch, hint_q, strikes):
    """Hint 0.8 % low (none at q+, upset one resolution above) or high (upset at q+ and q-, none
    one resolution below): the first step is one resolution wide, so no bisection follows."""
    r, calls = _model_search(monkeypatch, 3.3, Hint("ok", hint_q, 5e-9))
    assert r.status == "ok" and len(calls) == strikes
    assert r.qcrit_fc - r.resolution_fc < 3.3 <= r.qcrit_fc
    assert r.resolution_fc <= 0.01 * r.qcrit_fc


def test_each_bit_settles_from_its_own_hinted_phase(monkeypatch):
    _model_search(monkeypatch, 3.3, Hint("ok", 3.31, 40e-9, (20e-9, 40e-9)))
    assert _model_search.starts == {0: 20e-9, 1: 40e-9}
    _model_search(monkeypatch, 3.3, Hint("ok", 3.31, 40e-9))  # older hints: the struck state's phase
    assert _model_search.starts == {0: 40e-9, 1: 40e-9}


@pytest.mark.parametrize("hint_q", [2.5, 4.4, 3.0])
def test_wrong_hint_still_brackets_the_model_qcrit(monkeypatch, hint_q):
    r, calls = _model_search(monkeypatch, 3.3, Hint("ok", hint_q, 5e-9))
    direct, dcalls = _model_search(monkeypatch, 3.3)
    assert r.status == direct.status == "ok"
    assert r.qcrit_fc - r.resolution_fc < 3.3 <= r.qcrit_fc
    assert r.resolution_fc <= 0.01 * r.qcrit_fc
    if abs(hint_q - 3.3) <= 0.1 * 3.3:  # a hint within 10 % saves strikes; a far one may not
        assert len(calls) < len(dcalls)


def test_censored_hint_costs_one_strike_and_a_wrong_one_is_searched(monkeypatch):
    r, calls = _model_search(monkeypatch, 1e9, Hint("censored", None, 5e-9))
    assert r.status == "censored" and calls == [100.0] and r.qcrit_fc is None
    r, calls = _model_search(monkeypatch, 7.0, Hint("censored", None, 5e-9))
    assert r.status == "ok" and r.qcrit_fc - r.resolution_fc < 7.0 <= r.qcrit_fc


def test_metastable_band_wider_than_a_fine_resolution_ends_the_search(monkeypatch):
    """Undecided within 0.2 % of 2.75 fC, resolution 0.25 %: the strikes at 2.75(1 +- 1/300) decide,
    the search stops there with that bracket (wider than asked, and says so), not failed."""
    r, calls = _model_search(monkeypatch, 2.7501, undecided_at=(),
                             settings=SearchSettings(resolution=0.0025),
                             band=(2.75 * 0.998, 2.75 * 1.002))
    assert r.status == "ok" and r.metastable_runs >= 1
    assert r.qcrit_fc - r.resolution_fc < 2.7501 <= r.qcrit_fc
    assert r.resolution_fc <= 2 / 300 * r.qcrit_fc * 1.001 and "not the 0.25% asked" in r.message
    assert len(calls) < 30


def test_undecided_strike_is_stepped_around(monkeypatch):
    """Direct search of qcrit 2.75: its bisection tries 2.75 exactly; made undecided there, the
    search strikes 2.75 (1 +- 0.01/3) and still brackets."""
    r, calls = _model_search(monkeypatch, 2.7501, undecided_at=(2.75,))
    assert r.status == "ok" and 2.75 in calls
    assert r.qcrit_fc - r.resolution_fc < 2.7501 <= r.qcrit_fc
    assert r.metastable_runs >= 1


def test_summary_counts_statuses_and_lists_unwritable_points():
    """The run summary counts every status and names each (cell, corner, V, C) that is unwritable."""
    from utflip.model import Corner
    from utflip.search import QcritResult
    from utflip.surrogate_tables import SurrogateRun
    c1, c2 = Corner("ss", 0.7, -50.0), Corner("ss", 0.8, -50.0)
    res = [QcritResult("dfxtp_1", c1, "CLK=0", "a", "1to0", "unwritable"),
           QcritResult("dfxtp_1", c1, "CLK=0", "b", "0to1", "unwritable"),
           QcritResult("dfxtp_1", c2, "CLK=0", "a", "1to0", "ok", 2.0),
           QcritResult("dfxtp_1", c2, "CLK=0", "b", "0to1", "censored")]
    s = SurrogateRun(res, [], {}, 1.0, 0, 0, 0, 64, "extracted").summary()
    assert s["statuses"] == {"censored": 1, "ok": 1, "unwritable": 2}
    assert s["unwritable"] == [("dfxtp_1", "ss", 0.7, -50.0)]
