"""The pulse-width tables' index refinement (utflip/liberty/pulseindex.py) on widths derived in the
test from their definition: a flop's own width f(s) and the ramp-bound width PULSE_MIN_RAMPS x s /
0.6 (1.75 s), the table the larger of the two, read as OpenSTA reads a one-axis table (linear
between its points)."""

import math

import pytest

from utflip.liberty.offgrid import interpolate1
from utflip.liberty.model import Table1
from utflip.liberty.pulseindex import (PULSE_MAX_POINTS, PULSE_REFINE_PCT, PulseIndex, check_pulse_index,
                                       index_miss, log_mid, refine, segment_miss)
from utflip.liberty.sequential import SequentialError
from utflip.spec import LIBERTY_ENTRY_MAX_PCT

RANGE = (8.654e-12, 1.298e-9)      # the issue-39 1.2 V transition range (s)


def curved(s):
    """A width bending where a curved own limit meets the ramp bound (about 0.8 ns, as issue 39's
    1.2 V low pulse): 1.0 ns + 0.25 ns x sqrt(s / 1 ns) against 1.75 s."""
    return max(1.0e-9 + 0.25e-9 * math.sqrt(s / 1e-9), 1.75 * s)


def _presweep(f):
    xs = [RANGE[0] * (RANGE[1] / RANGE[0]) ** (k / 4) for k in range(5)]
    return {x: f(x) for x in xs}


def _measure(f, log):
    def measure(pts):
        log.append({lv: dict(xs) for lv, xs in pts.items()})
        return {lv: {x: f(x) for x in xs} for lv, xs in pts.items()}
    return measure


def _refined(f, level="low"):
    """refine as dfxtp runs it: from every other point of the five-point pre-sweep."""
    widths = {level: _presweep(f)}
    log = []
    got = refine({level: tuple(sorted(widths[level]))[::2]}, widths, _measure(f, log))[level]
    return got, widths[level], log


def test_three_points_miss_and_the_refined_table_follows():
    """The pre-sweep's ends and middle miss the curved width by more than the specification's 5 %
    between them (what issue 39 found of three points); refined, the table is within
    PULSE_REFINE_PCT at every width measured inside its segments and within 5 % at 400 geometric
    points of the range none of them is, the last interval included. Every point it measured is an
    index point, a pre-sweep point or the midpoint of a final segment."""
    pre = _presweep(curved)
    three = tuple(sorted(pre))[::2]
    dense = [RANGE[0] * (RANGE[1] / RANGE[0]) ** ((k + 0.37) / 400) for k in range(400)]
    t3 = Table1("related_pin_transition", three, tuple(curved(x) for x in three))
    assert max(abs(interpolate1(t3, x) / curved(x) - 1) for x in dense) * 100 > LIBERTY_ENTRY_MAX_PCT
    got, w, log = _refined(curved)
    assert 3 < len(got.points) <= PULSE_MAX_POINTS and log
    assert got.worst_pct <= PULSE_REFINE_PCT and got.inside > 0
    t = Table1("related_pin_transition", got.points, tuple(curved(x) for x in got.points))
    errs = [abs(interpolate1(t, x) / curved(x) - 1) * 100 for x in dense]
    assert max(errs) <= LIBERTY_ENTRY_MAX_PCT
    last = [e for x, e in zip(dense, errs) if x > got.points[-2]]
    assert last and max(last) <= LIBERTY_ENTRY_MAX_PCT
    mids = {log_mid(a, b) for a, b in zip(got.points, got.points[1:])}
    for x in w:
        assert x in got.points or any(abs(x / p - 1) < 1e-9 for p in (*pre, *mids))
    for m in mids:
        assert any(abs(x / m - 1) < 1e-9 for x in w)


def test_the_presweep_points_are_not_measured_again():
    """The pre-sweep's second and fourth points are the log-midpoints of the first round's two
    segments (to rounding): the first round measures nothing new."""
    got, w, log = _refined(lambda s: 1.75 * s, "high")
    assert len(w) == 5 and log == []
    assert len(got.points) == 3


@pytest.mark.parametrize("over", [True, False])
def test_split_just_past_the_margin_and_not_just_inside(over):
    """Two segments, straight ends 1 ns at 0.1 ns and 1 ns at 0.4 ns; the width at the first
    segment's midpoint planted PULSE_REFINE_PCT x 1.01 (or x 0.99) off: split there (or kept).
    The other segment's midpoint lies on the line."""
    a, m, b = 0.1e-9, 0.2e-9, 0.4e-9
    pct = PULSE_REFINE_PCT * (1.01 if over else 0.99)
    table = {a: 1e-9, m: 1e-9, b: 1e-9}
    f = {log_mid(a, m): 1e-9 / (1 + pct / 100), log_mid(m, b): 1e-9}
    widths = {"high": dict(table)}
    got = refine({"high": (a, m, b)}, widths, lambda pts: {lv: {x: f.get(x, 1e-9) for x in xs} for lv, xs in pts.items()})
    assert (log_mid(a, m) in got["high"].points) == over
    # both over and under: a width planted above the line is the same miss as one below it
    f2 = {log_mid(a, m): 1e-9 / (1 - pct / 100)}
    got2 = refine({"low": (a, m, b)}, {"low": dict(table)},
                  lambda pts: {lv: {x: f2.get(x, 1e-9) for x in xs} for lv, xs in pts.items()})
    assert (log_mid(a, m) in got2["low"].points) == over


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_segment_is_the_larger_miss_in_both_orders(order):
    """index_miss keeps the larger of two unequal misses (1 % and 3 %), whichever segment holds it."""
    pts = (1e-10, 2e-10, 4e-10)
    misses = (1.0, 3.0) if order == 0 else (3.0, 1.0)
    w = {x: 1e-9 for x in pts}
    mids = [log_mid(1e-10, 2e-10), log_mid(2e-10, 4e-10)]
    for x, e in zip(mids, misses):
        w[x] = 1e-9 / (1 + e / 100)
    got = index_miss(pts, w)
    assert got.worst_pct == pytest.approx(3.0, rel=1e-9)
    assert got.worst_at_s == mids[misses.index(3.0)]


def test_segment_lookup_off_the_points_and_in_the_last_interval():
    """segment_miss reads the straight line between unequal end widths: at 0.3 of the last segment
    of (1, 2, 5) ns with widths (1, 1.5, 4) ns the line gives 1.5 + 0.3 x 2.5 = 2.25 ns; a width of
    2.25 x 1.04 ns there misses by 1 - 1/1.04 of it, 3.846 %."""
    w = {1e-9: 1e-9, 2e-9: 1.5e-9, 5e-9: 4e-9, 2.9e-9: 2.25e-9 * 1.04}
    e, at = segment_miss(2e-9, 5e-9, w)
    assert at == 2.9e-9 and e == pytest.approx(100 * (1 - 1 / 1.04), rel=1e-9)
    assert segment_miss(1e-9, 2e-9, w) == (-math.inf, pytest.approx(math.nan, nan_ok=True))


def test_the_count_limit_and_the_gate():
    """A width that no straight lines of PULSE_MAX_POINTS points follow (a 20 % ripple 7.3 times
    over the range in log) stops at the limit with its worst measured miss over the gate, and
    check_pulse_index refuses it; a planted worst just past the gate fails, just inside passes."""
    def ripple(s):
        return 1e-9 * (1 + 0.2 * math.sin(7.3 * 2 * math.pi * math.log(s / RANGE[0]) / math.log(RANGE[1] / RANGE[0])))
    got, _, _ = _refined(ripple, "high")
    assert len(got.points) == PULSE_MAX_POINTS and got.worst_pct > LIBERTY_ENTRY_MAX_PCT
    with pytest.raises(SequentialError, match="misses the width measured"):
        check_pulse_index(got, "dfxtp_1 tt_027C_1v20 extracted: min_pulse_width_high")
    with pytest.raises(SequentialError):
        check_pulse_index(PulseIndex((1e-10, 1e-9), LIBERTY_ENTRY_MAX_PCT * 1.001, 3e-10, 1), "x")
    check_pulse_index(PulseIndex((1e-10, 1e-9), LIBERTY_ENTRY_MAX_PCT * 0.999, 3e-10, 1), "x")


def test_a_garbled_width_is_never_a_pass():
    """A NaN width measured at a midpoint (a garbled search) misses by inf: the segment is split
    until the count limit and the table is refused; so is a garbled end width."""
    a, m, b = 0.1e-9, 0.2e-9, 0.4e-9
    got = refine({"high": (a, m, b)}, {"high": {a: 1e-9, m: 1e-9, b: 1e-9}},
                 lambda pts: {lv: {x: math.nan if x < m else 1e-9 for x in xs} for lv, xs in pts.items()})["high"]
    assert len(got.points) == PULSE_MAX_POINTS and got.worst_pct == math.inf
    with pytest.raises(SequentialError):
        check_pulse_index(got, "x")
    got = refine({"low": (a, m, b)}, {"low": {a: math.nan, m: 1e-9, b: 1e-9}},
                 lambda pts: {lv: {x: 1e-9 for x in xs} for lv, xs in pts.items()})["low"]
    with pytest.raises(SequentialError):
        check_pulse_index(got, "x")


def test_a_table_with_nothing_measured_inside_is_refused():
    """No width inside the segments (nothing judged) is never a pass."""
    with pytest.raises(SequentialError, match="unjudged"):
        check_pulse_index(PulseIndex((1e-10, 1e-9), math.nan, math.nan, 0), "x")


def test_each_search_starts_at_the_tables_lookup():
    """refine asks for each midpoint's width starting from the straight line between the segment's
    unequal end widths there (1, 2, 4 ns at 0.1, 0.2, 0.4 ns), derived here from the definition."""
    a, m, b = 0.1e-9, 0.2e-9, 0.4e-9
    w = {a: 1e-9, m: 2e-9, b: 4e-9}
    asked = []

    def measure(pts):
        asked.append(pts)
        return {lv: {x: w[a] + (x - a) / (m - a) * (w[m] - w[a]) if x < m else w[m] + (x - m) / (b - m) * (w[b] - w[m])
                     for x in xs} for lv, xs in pts.items()}
    got = refine({"high": (a, m, b)}, {"high": dict(w)}, measure)["high"]
    assert got.points == (a, m, b) and len(asked) == 1
    x1, x2 = log_mid(a, m), log_mid(m, b)
    assert asked[0]["high"] == {x1: pytest.approx(1e-9 + (x1 - a) / (m - a) * 1e-9, rel=1e-12, abs=0),
                                x2: pytest.approx(2e-9 + (x2 - m) / (b - m) * 2e-9, rel=1e-12, abs=0)}
