"""Off-grid points and lookups (utflip/liberty/offgrid.py) against values computed from the 3 x 2
table T in the tests' docstrings and comments; the index points chosen from pre-sweeps
(indexpoints.py, presweep.py) on functions made here: a kink that geometric points straddle, the
gate's error measure, the dynamic programme against brute force. No ngspice here."""

import itertools
import math

import numpy as np
import pytest

from utflip.errors import UtflipError
from utflip.gates import liberty_entry_err_pct
from utflip.liberty.indexpoints import Line, choose_points, err_pct, minimax_path, worst_error
from utflip.liberty.model import Table
from utflip.liberty.offgrid import axis_segment, interpolate, midpoints, offgrid_points
from utflip.liberty.presweep import centre, choose_axes, log_points, plan
from utflip.spec import LIBERTY_ENTRY_MAX_PCT

T = Table("input_net_transition", "total_output_net_capacitance", (1.0, 2.0, 4.0), (10.0, 30.0),
          ((1.0, 3.0), (2.0, 8.0), (5.0, 9.0)))


def test_offgrid_points_of_t():
    """Every pair of geometric midpoints, index_1's outer: sqrt(2), sqrt(8) x sqrt(300)."""
    pts = offgrid_points(T)
    assert pts == [(math.sqrt(2), math.sqrt(300)), (math.sqrt(8), math.sqrt(300))]
    assert midpoints((1.0, 4.0, 9.0)) == (2.0, 6.0)


def test_interpolate_in_t():
    """Bilinear on linear axes (OpenSTA's Table2): at (1.5, 20) the corners 1, 3, 2, 8 weigh 1/4
    each: 3.5; at (3, 25): fractions 1/2 and 3/4 -> 0.5*0.25*2 + 0.5*0.25*5 + 0.5*0.75*8 + 0.5*0.75*9
    = 7.25; on the grid the table's value; outside, the end segment extended (nothing clamped)."""
    assert interpolate(T, 1.5, 20.0) == pytest.approx(3.5)
    assert interpolate(T, 3.0, 25.0) == pytest.approx(7.25)
    assert interpolate(T, 2.0, 30.0) == pytest.approx(8.0)
    assert interpolate(T, 4.0, 10.0) == pytest.approx(5.0)
    # x1 = 0 (below the axis): the first segment extended, 1 - (2 - 1) = 0 at index_2 = 10
    assert interpolate(T, 0.0, 10.0) == pytest.approx(0.0)
    # x1 = 6 (above): the last segment extended, 5 + (5 - 2) * 2 / 2 = 8 at index_2 = 10
    assert interpolate(T, 6.0, 10.0) == pytest.approx(8.0)
    # at the midpoint of index_1 [1, 2] and index_2 [10, 30]: (1 - f1)(1 - f2) 1 + f1 (1 - f2) 2 + ...
    x1, x2 = offgrid_points(T)[0]
    f1, f2 = (x1 - 1) / 1, (x2 - 10) / 20
    want = (1 - f1) * (1 - f2) * 1 + f1 * (1 - f2) * 2 + (1 - f1) * f2 * 3 + f1 * f2 * 8
    assert interpolate(T, x1, x2) == pytest.approx(want)
    assert axis_segment((1.0, 2.0, 4.0), 2.0) == (1, 0.0)
    with pytest.raises(ValueError):
        axis_segment((1.0, 1.0), 1.0)


def test_err_measure_is_the_gates():
    """indexpoints.err_pct is gates.liberty_entry_err_pct (floor by the transition for times)."""
    for tv, dv, s in ((1.1, 1.0, 1.0), (0.05, 0.01, 2.0), (-0.3, -0.2, 0.5), (2.0, 1.0, None)):
        got = err_pct(np.array([tv]), np.array([dv]), None if s is None else np.array([s]))[0]
        assert got == pytest.approx(liberty_entry_err_pct(tv, dv, s))


def test_minimax_path_against_brute_force():
    rng = np.random.default_rng(1)
    m, n = 9, 4
    cost = np.triu(rng.random((m, m)), 1)
    path, worst = minimax_path(cost, n)
    best = min(max(cost[a, b] for a, b in zip(p, p[1:]))
               for p in ([0, *c, m - 1] for c in itertools.combinations(range(1, m - 1), n - 2)))
    assert worst == pytest.approx(best) and path[0] == 0 and path[-1] == m - 1
    assert max(cost[a, b] for a, b in zip(path, path[1:])) == pytest.approx(best)


def _kink(x: np.ndarray) -> np.ndarray:
    """Flat at 50, then rising as x, the bend within a factor of about 2 around x = 50: the shape of
    an output transition against the input transition (flat while the input is fast, then
    following it)."""
    return (50.0 ** 4 + np.asarray(x) ** 4) ** 0.25


def _true_worst(points) -> float:
    """The worst error (%) of linear interpolation of _kink between the points, on a fine grid."""
    x = np.geomspace(points[0], points[-1], 20001)
    lin = np.interp(x, points, _kink(np.asarray(points)))
    return float(np.max(100 * np.abs(lin - _kink(x)) / _kink(x)))


def test_choice_meets_the_bound_geometric_misses():
    """A kink at 50 over 1..1000: 7 geometric points straddle it (31.6 and 100: 9.9 % off between
    them); the points chosen from a 13-point pre-sweep put one near it and stay within the bound,
    by the pre-sweep's model and by the function itself (measured: 0.8 % and 1.6 %; both ends kept)."""
    x = log_points(1.0, 1000.0, 13)
    line = Line(x, {"t": tuple(_kink(np.asarray(x)))}, None, "kink")
    geo = log_points(1.0, 1000.0, 7)
    assert _true_worst(geo) > 1.9 * LIBERTY_ENTRY_MAX_PCT
    c = choose_points([line], 7)
    assert c.points[0] == 1.0 and c.points[-1] == 1000.0 and len(c.points) == 7
    assert c.worst_pct < LIBERTY_ENTRY_MAX_PCT < c.geometric_worst_pct
    assert _true_worst(c.points) < LIBERTY_ENTRY_MAX_PCT
    assert min(abs(math.log(p / 50)) for p in c.points) < math.log(1000) / 12
    assert worst_error([line], c.points)[0] == pytest.approx(c.worst_pct)


def test_choice_floor_of_time_values():
    """A value near zero next to a large input transition: its error is taken against a tenth of
    the transition (the gate's floor), so a line with the floor needs no points where the value
    crosses zero; without it (plain relative error) the same points are far off."""
    x = log_points(1.0, 100.0, 13)
    v = tuple(0.01 * xi - 0.3 + 0.002 * math.log(xi) ** 2 for xi in x)  # crosses zero near x = 28
    with_floor = choose_points([Line(x, {"t": v}, x, "f")], 3)
    plain = worst_error([Line(x, {"t": v}, None, "p")], with_floor.points)[0]
    assert with_floor.worst_pct < LIBERTY_ENTRY_MAX_PCT < plain


def test_choice_over_several_lines_and_tables():
    """The worst over every line and table: a kink at 50 in one table and at 300 in another line
    makes the choice hold points near both."""
    x = log_points(1.0, 1000.0, 13)
    xa = np.asarray(x)
    lines = [Line(x, {"a": tuple(_kink(xa)), "b": tuple(xa + 5)}, None, "l1"),
             Line(x, {"a": tuple(6 * _kink(xa / 6)), "b": tuple(2 * xa)}, None, "l2")]
    c = choose_points(lines, 7)
    assert c.worst_pct < LIBERTY_ENTRY_MAX_PCT
    for k in (50, 300):
        assert min(abs(math.log(p / k)) for p in c.points) < math.log(1000) / 12
    with pytest.raises(UtflipError, match="share"):
        choose_points([lines[0], Line(x[:-1] + (2000.0,), {"a": x}, None, "l3")], 7)


def test_plan_and_axes():
    """Lines along each axis at the other's low, middle and high value, their ends the ranges';
    the centre is the crossing of the middle lines; choose_axes gives each axis its own points."""
    lines = plan((1.0, 100.0), (10.0, 1000.0), 5)
    assert [(ln.axis, ln.fixed) for ln in lines] == [(1, 10.0), (1, pytest.approx(100.0)), (1, 1000.0),
                                                    (2, 1.0), (2, pytest.approx(10.0)), (2, 100.0)]
    assert lines[0].points[0] == (1.0, 10.0) and lines[3].points[-1] == (1.0, 1000.0)
    k, i = centre(lines)
    assert lines[k].points[i] == (pytest.approx(10.0), pytest.approx(100.0))
    vals = [[{"t": max(3.0, a) + 0.001 * b} for a, b in ln.points] for ln in lines]
    c1, c2 = choose_axes(lines, vals, lambda a, b: a, 3, 3, per_step=1)
    assert c1.points[0] == 1.0 and c1.points[-1] == 100.0 and c1.points[1] in [p[0] for p in lines[0].points]
    assert c2.points[0] == 10.0 and c2.points[-1] == 1000.0


def _crease(s, c):
    """A delay-like function (s, s): a smooth maximum of a load-bound and an input-bound part, the
    crease along a diagonal that bilinear interpolation misses (inv_1's fall_transition at 0.8 V)."""
    return np.sqrt((2.0 * c) ** 2 + (0.3 * s) ** 2) + 0.1 * np.sqrt(s * c)


def test_choose_grid_on_a_crease():
    """choose_grid on a 17 x 17 grid of the crease: both ends kept, 7 of the grid's points per
    axis; its modelled worst error no worse than the points nearest equal ratios; and the error of
    OpenSTA's bilinear lookup at every pair of the chosen points' geometric midpoints, against the
    function itself, no larger than the modelled worst plus a tenth of a per cent (the spline
    model between the sweep's points stands in for the function)."""
    from utflip.liberty.indexpoints import Sweep2, choose_grid
    x1, x2 = log_points(1.0, 150.0, 17), log_points(0.5, 50.0, 17)
    v = _crease(np.asarray(x1)[:, None], np.asarray(x2)[None, :])
    g = choose_grid(Sweep2(x1, x2, {"t": v}), 7, 7)
    assert len(g.i1) == len(g.i2) == 7 and (g.i1[0], g.i1[-1], g.i2[0], g.i2[-1]) == (0, 16, 0, 16)
    assert g.axis1.points == tuple(x1[i] for i in g.i1) and g.axis2.points == tuple(x2[i] for i in g.i2)
    assert g.axis1.worst_pct <= g.axis1.geometric_worst_pct
    p1, p2 = g.axis1.points, g.axis2.points
    t = Table("input_net_transition", "total_output_net_capacitance", p1, p2,
              tuple(tuple(float(_crease(a, b)) for b in p2) for a in p1))
    worst = max(liberty_entry_err_pct(interpolate(t, a, b), float(_crease(a, b)), a) for a, b in offgrid_points(t))
    assert worst <= g.axis1.worst_pct + 0.1
    with pytest.raises(UtflipError):
        Sweep2((1.0, 2.0, 3.0), x2, {"t": v[:3]})


# -- the entry check's points: none seen by the flow (issue 32) -------------------------------------
def test_check_points_a_fixed_fraction_along_each_segment_in_log():
    """0.35 or 0.65 of each segment in log, whichever is farther from the seen points: on a
    5-point pre-sweep over (1, 10000) (points 1, 10, 100, 1000, 10000; decades 0-4) and the index
    (1, 100, 10000), the first segment's samples lie at 0.2, 0.4, ..., 1.8 decades: 0.35 of it
    (0.7 decades) and 0.65 (1.3) are both 0.1 decades from a sample, a tie that goes to the
    smaller; in a segment (1, 10**2.9) (samples every 0.29 decades), 0.35 (1.015 decades) lies
    0.015 from the pre-sweep point 10, 0.65 (1.885) 0.115 from 100 and 0.145 from its samples: 0.65."""
    from utflip.liberty.offgrid import CHECK_FRACTIONS, check_points
    assert CHECK_FRACTIONS == (0.35, 0.65)
    got = check_points((1.0, 100.0, 1e4), 5)
    assert got == pytest.approx((10 ** 0.7, 10 ** 2.7), rel=1e-12, abs=0)
    got = check_points((1.0, 10 ** 2.9, 1e4), 5)
    assert got[0] == pytest.approx(10 ** (2.9 * 0.65), rel=1e-12, abs=0)


def _grid17(index):
    lo, hi = index[0], index[-1]
    return [lo * (hi / lo) ** (k / 16) for k in range(17)]


def test_a_check_point_on_a_presweep_point_is_refused(monkeypatch):
    """An index on a 17-point pre-sweep grid (positions 0, 2, 4, ..., 16): at the segments'
    midpoints (fraction 0.5, what the check used before) every check point is a pre-sweep point,
    and unseen_points refuses them; at 0.35 or 0.65 none is."""
    from utflip.errors import UtflipError
    from utflip.liberty import offgrid
    grid = _grid17((1e-12, 150e-12))
    index = tuple(grid[k] for k in range(0, 17, 2))
    assert offgrid.coincident((grid[3],), index, 17) == [grid[3]]           # a pre-sweep point
    assert offgrid.coincident((index[2],), index, 17) == [index[2]]         # an index point
    assert offgrid.coincident((index[1] * 1.0001,), index, 17) != []        # within 1 % of a step
    assert len(offgrid.unseen_points(index, 17)) == 8
    monkeypatch.setattr(offgrid, "CHECK_FRACTIONS", (0.5,))
    with pytest.raises(UtflipError, match="lie on points the flow saw"):
        offgrid.unseen_points(index, 17)


def test_a_check_point_on_a_scored_sample_is_refused(monkeypatch):
    """The index choice scored its model at k/10 of each segment (indexpoints.SEGMENT_SAMPLES): a
    check point there is seen."""
    from utflip.errors import UtflipError
    from utflip.liberty import offgrid
    index = tuple(_grid17((1e-12, 150e-12))[k] for k in (0, 5, 16))
    monkeypatch.setattr(offgrid, "CHECK_FRACTIONS", (0.3,))
    with pytest.raises(UtflipError):
        offgrid.unseen_points(index, 17)


def _refined_index():
    """A pulse-width index as pulseindex.refine builds it over a 5-point pre-sweep (1 ps to 150 ps,
    steps of 150**(1/4)): from the pre-sweep's points 0, 2, 4, segments split at log-midpoints down
    to a sixteenth of a step near the first quarter-step point."""
    lo, hi = 1e-12, 150e-12
    at = lambda u: lo * (hi / lo) ** (u / 4)   # u in pre-sweep steps  # noqa: E731
    return tuple(at(u) for u in (0, 1, 1.125, 1.1875, 1.25, 1.5, 2, 4)), at


def test_refined_axis_check_points_and_their_own_segment():
    """On a refined axis the seen points are the index, the pre-sweep and each segment's
    log-midpoint (no scored samples); the check points lie at 0.35 or 0.65 of each segment, 0.15 of
    it from its midpoint, even on a sixteenth of a step, where the step-relative rule of the other
    axes would call them seen. A point within 1 % of its own segment from the midpoint is seen, one
    at 2 % is not; on the coarse segment the step's 1 % bounds it."""
    from utflip.liberty import offgrid
    index, at = _refined_index()
    pts = offgrid.unseen_points(index, 5, refined=True)
    assert len(pts) == len(index) - 1
    for (a, b), x in zip(zip(index, index[1:]), pts):
        f = math.log(x / a) / math.log(b / a)
        assert f == pytest.approx(0.35, abs=1e-9) or f == pytest.approx(0.65, abs=1e-9)
    # the step-relative rule alone refuses the sixteenth-of-a-step segment's check points
    assert offgrid.coincident(pts, index, 5, refined=False)
    a, b = index[2], index[3]          # a sixteenth of a step
    mid, seg = math.sqrt(a * b), math.log(b / a)
    assert offgrid.coincident((mid * math.exp(0.0099 * seg),), index, 5, refined=True)
    assert not offgrid.coincident((mid * math.exp(0.02 * seg),), index, 5, refined=True)
    a, b = index[6], index[7]          # two steps: the step's 1 % is the smaller
    mid, step = math.sqrt(a * b), math.log(150) / 4
    assert offgrid.coincident((mid * math.exp(0.0099 * step),), index, 5, refined=True)
    assert not offgrid.coincident((mid * math.exp(0.011 * step),), index, 5, refined=True)


def test_refined_axis_seen_points_are_its_midpoints_not_scored_samples():
    """seen_on_axis on a refined axis: index, pre-sweep, one log-midpoint per segment."""
    from utflip.liberty import offgrid
    index, at = _refined_index()
    seen = offgrid.seen_on_axis(index, 5, refined=True)
    mids = [math.sqrt(a * b) for a, b in zip(index, index[1:])]
    want = sorted({*index, *(at(u) for u in range(5)), *mids})
    assert len(seen) == len(index) + 5 + len(mids)
    for x in want:
        assert np.min(np.abs(np.log(seen) - math.log(x))) < 1e-12


@pytest.mark.parametrize("name", ["tt_025C_1v80", "tt_027C_0v80"])
def test_committed_tables_are_checked_at_unseen_points(name):
    """Every table of the committed libraries: its check points (entries.unseen_delay,
    unseen_clk_q, unseen_pulse) are neither index points nor pre-sweep points, at least 4 % of a
    pre-sweep step (in log) from each, computed here from the pre-sweep's definition (17 geometric
    points between the index's ends for a gate's tables, 9 for CLK->Q, 5 for a pulse width); a
    pulse width's (a refined axis) also away from each segment's log-midpoint, which the refinement
    measured, by 4 % of its own segment where that is shorter than a step."""
    import math
    from pathlib import Path
    from utflip.liberty.entries import unseen_clk_q, unseen_delay, unseen_pulse
    from utflip.liberty.readback import read_library
    lib = read_library(Path(__file__).resolve().parents[1] / "docs" / "sample" / "liberty"
                       / f"utflip_sky130_fd_sc_hd__{name}.lib")
    axes = []
    for cell in lib.cells:
        for pin in cell.pins:
            for tm in pin.timings:
                n, at = (9, unseen_clk_q) if cell.ff is not None else (17, unseen_delay)
                axes += [(t.index_1, n, at, False) for t in tm.tables.values()]
                axes += [(t.index_2, n, at, False) for t in tm.tables.values()]
            axes += [(t.index_1, 5, unseen_pulse, True) for t in (pin.min_pulse_width_high, pin.min_pulse_width_low) if t]
    assert len(axes) > 40 and sum(r for *_, r in axes) == 2
    for index, n, at, refined in axes:
        pts = at(index)
        assert len(pts) == len(index) - 1
        step = math.log(index[-1] / index[0]) / (n - 1)
        seen = list(index) + [index[0] * (index[-1] / index[0]) ** (k / (n - 1)) for k in range(n)]
        if refined:
            seen += [math.sqrt(a * b) for a, b in zip(index, index[1:])]
        for (a, b), x in zip(zip(index, index[1:]), pts):
            near = 0.04 * (min(step, math.log(b / a)) if refined else step)
            assert min(abs(math.log(x / s)) for s in seen) >= near
