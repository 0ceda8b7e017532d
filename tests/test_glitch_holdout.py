"""The glitch holdout's verdict (utflip/glitch/holdout.py) on made-up midpoints, no ngspice: a
midpoint ngspice could not give a width for where the table reads one above the floor
('unrecovered', 'no_glitch') fails the cell's check and is named; a midpoint both put at or
below the floor is counted apart; the worst compared error just inside and just past the gate;
a cell with no compared point fails. Limits from utflip.spec."""

from __future__ import annotations

import pytest

from utflip import spec
from utflip.glitch.holdout import HoldoutPoint, holdout_lines, holdout_ok

FLOOR = spec.GLITCH_INTERP_MIN_WIDTH_PS
LIMIT = spec.GLITCH_INTERP_MAX_PCT
IN, OUT = 1 - 1e-3, 1 + 1e-3
W = 100.0  # ps: a width well above the floor


def pt(table_ps: float, ngspice_ps: float, status: str = "ok", q: float = 5.0) -> HoldoutPoint:
    return HoldoutPoint("inv_1", "1.0 V 27.0 C A=0 1to0", q, table_ps, ngspice_ps, status)


def lines(pts: list[HoldoutPoint]) -> list[str]:
    """holdout_lines over points of strikes none of which was left out or mended."""
    return holdout_lines("inv_1", pts, "left_out=0 mended=0 refine_rows=0 rounds=0", True)


def clean() -> list[HoldoutPoint]:
    return [pt(W, W, q=3.0), pt(W * 1.01, W, q=4.0)]


def test_all_compared_within_the_gate_passes():
    pts = clean()
    assert holdout_ok(pts)
    (line,) = lines(pts)
    assert line.startswith("glitch_holdout cell=inv_1 points=2 below_floor=0 unjudged=0 ") and "ok=yes" in line


@pytest.mark.parametrize("factor,ok", [(IN, True), (OUT, False)], ids=["inside", "past"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
def test_worst_error_at_the_gate(factor, ok, sign):
    pts = clean() + [pt(W * (1 + sign * LIMIT * factor / 100), W)]
    assert holdout_ok(pts) is ok
    assert ("ok=yes" if ok else "ok=no") in lines(pts)[-1]


@pytest.mark.parametrize("table_ps,status", [(W, "unrecovered"), (FLOOR * OUT, "no_glitch"),
                                             (FLOOR * IN, "unrecovered")],
                         ids=["unrecovered", "no_glitch-table-above-floor", "unrecovered-table-below-floor"])
def test_unjudged_midpoint_fails(table_ps, status):
    """Beside compared points inside the gate, one midpoint without an ngspice width: the check fails
    and the point is named; it is not a point fewer."""
    bad = pt(table_ps, 0.0, status, q=7.0)
    assert bad.kind == "unjudged"
    pts = clean() + [bad]
    assert not holdout_ok(pts)
    first, last = lines(pts)
    assert first == (f"FAIL glitch_holdout cell=inv_1 unjudged at 1.0 V 27.0 C A=0 1to0 7 fC: table {table_ps:.4g} ps, "
                     f"ngspice {status}")
    assert "points=2 below_floor=0 unjudged=1 " in last and "ok=no" in last


@pytest.mark.parametrize("table_ps,ngspice_ps,status,kind", [
    (W, FLOOR * OUT, "ok", "compared"),        # ngspice just above the floor: compared
    (W, FLOOR, "ok", "below_floor"),           # at the floor: outside the bound
    (FLOOR, 0.0, "no_glitch", "below_floor"),  # no glitch where the table reads at most the floor
], ids=["ok-above-floor", "ok-at-floor", "no_glitch-table-at-floor"])
def test_floor_each_side(table_ps, ngspice_ps, status, kind):
    p = pt(table_ps, ngspice_ps, status)
    assert p.kind == kind
    pts = clean() + [p]
    if kind == "below_floor":
        assert holdout_ok(pts)
        assert "points=2 below_floor=1 unjudged=0 " in lines(pts)[-1]
    else:
        assert not holdout_ok(pts)  # a table 5x the width ngspice gives


def test_no_compared_point_fails():
    for pts in ([], [pt(FLOOR, FLOOR)]):
        assert not holdout_ok(pts)
        assert lines(pts)[-1].endswith("worst_err_pct=nan ok=no")
