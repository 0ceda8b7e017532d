"""The entry checks' parts that need no ngspice: the gate (just inside and just past, each side and
kind), the points they query and how the worst point per entry type is found; a point that could
not be compared (a value missing or not finite) and a type a cell has tables for but no point of
fail their type (issue 31). The checks against ngspice run in CI on the written libraries
(`utflip libcheck`)."""

from __future__ import annotations

import pytest

from test_liberty_writer import made_up_library
from utflip import spec
from utflip.gates import liberty_entry_err_pct, liberty_entry_ok
from utflip.liberty.check_report import check_report_text
from utflip.liberty.entries import (DELAY_TABLES, ENTRY_TYPES, EntryPoint, _flop_keys, compare, expected_entries,
                                    leakage_points, parse_when, summarise, summary_line)
from utflip.liberty.model import Table1
from utflip.liberty.offgrid import interpolate1

LIMIT = spec.LIBERTY_ENTRY_MAX_PCT


@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("kind", ["time", "capacitance"])
def test_entry_gate_just_inside_and_past(sign, kind):
    """A table value LIMIT % above or below the direct value: just inside passes, just past fails;
    a time value's reference is floored by a tenth of the input transition (a delay near zero)."""
    direct, tr = (2.0e-10, 1.0e-10) if kind == "time" else (2.0e-15, None)
    for frac, ok in ((0.999, True), (1.001, False)):
        table = direct * (1 + sign * frac * LIMIT / 100)
        assert liberty_entry_ok(liberty_entry_err_pct(table, direct, tr)) is ok
    # a factor of 2, either way, fails
    assert not liberty_entry_ok(liberty_entry_err_pct(2 * direct, direct, tr))
    assert not liberty_entry_ok(liberty_entry_err_pct(direct / 2, direct, tr))


def test_entry_gate_floor_of_a_time_near_zero():
    """inv_1's cell_fall near zero at a long input: 1 ps off a 1 ps delay at a 1 ns transition is
    1 % of the floor (0.1 ns), not 100 %; 5.1 ps off fails."""
    assert liberty_entry_err_pct(2e-12, 1e-12, 1e-9) == pytest.approx(1.0)
    assert liberty_entry_ok(liberty_entry_err_pct(1e-12 + 4.99e-12, 1e-12, 1e-9))
    assert not liberty_entry_ok(liberty_entry_err_pct(1e-12 + 5.01e-12, 1e-12, 1e-9))


def test_parse_when_and_interpolate1():
    assert parse_when("!CLK&D&!Q") == {"CLK": 0, "D": 1, "Q": 0}
    t = Table1("related_pin_transition", (1e-11, 5e-10, 1.5e-9), (2e-10, 8e-10, 2.4e-9))
    assert interpolate1(t, 2.55e-10) == pytest.approx(2e-10 + 0.5 * 6e-10, rel=1e-6, abs=0)
    assert interpolate1(t, 1e-9) == pytest.approx(1.6e-9, rel=1e-6, abs=0)
    assert interpolate1(t, 2.5e-9) == pytest.approx(2.4e-9 + 1.6e-9, rel=1e-6, abs=0)   # extrapolated, as OpenSTA


def test_flop_points_queried_off_the_grid():
    """dfxtp_1 of a library: every CLK->Q midpoint pair (6 x 6), one pin-capacitance point, each
    constraint table's midpoint pairs (2 x 2 x 4) and each pulse table's check points (2 x 2
    levels, each one width of both captured values); none on an index point."""
    dff = made_up_library().cells[-1]
    keys, load = _flop_keys(dff)
    kinds = [k[0] for k in keys]
    assert (kinds.count("q"), kinds.count("c"), kinds.count("s"), kinds.count("w")) == (36, 1, 16, 4)
    clk_q = dff.pins[2].timings[0].tables["cell_rise"]
    assert load == pytest.approx((clk_q.index_2[0] * clk_q.index_2[-1]) ** 0.5, rel=1e-6, abs=0)
    for k in keys:
        if k[0] == "q":
            assert k[1] not in clk_q.index_1 and k[2] not in clk_q.index_2
            assert clk_q.index_1[0] < k[1] < clk_q.index_1[-1]


def test_worst_point_per_type_and_report():
    pts = [compare("cell_rise", "inv_1", "a", 1.02e-10, 1e-10, 1e-10), compare("cell_rise", "inv_1", "b", 0.9e-10, 1e-10, 1e-10),
           EntryPoint("leakage", "inv_1", "when A", 1.0e-11, 1.0e-11, 0.0)]
    sums = summarise(pts)
    assert [s.entry for s in sums] == ["cell_rise", "leakage"]
    assert sums[0].worst.where == "b" and sums[0].worst.err_pct == pytest.approx(10.0) and not sums[0].ok
    assert sums[1].ok and sums[0].points == 2
    text = check_report_text(["pass x: OpenSTA reads it"], {"x.lib": sums}, "libcheck libraries=1 FAILED")
    assert "| cell_rise | 2 | 10.00 | inv_1 | b | 0.09 ns | 0.1 ns | FAIL |" in text
    assert set(ENTRY_TYPES) >= {s.entry for s in sums}


def test_leakage_points_compare_each_state_and_the_mean():
    inv = made_up_library().cells[0]
    got = [lk.power_w * 1.01 for lk in inv.leakages]
    pts = leakage_points(inv, got)
    assert [p.where for p in pts] == ["when A", "when !A", "cell_leakage_power"]
    assert all(p.err_pct == pytest.approx(100 * (1 - 1 / 1.01)) for p in pts[:2])


def _judged(cell: str = "inv_1", err_frac: float = 0.5) -> list[EntryPoint]:
    """Two cell_rise points of cell, the second err_frac of the gate off."""
    return [compare("cell_rise", cell, "a", 1e-10, 1e-10, 1e-10),
            compare("cell_rise", cell, "b", 1e-10 * (1 + err_frac * LIMIT / 100), 1e-10, 1e-10)]


@pytest.mark.parametrize("frac,ok", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_every_point_judged_passes_or_fails_by_the_gate(frac, ok):
    (s,) = summarise(_judged(err_frac=frac), [("cell_rise", "inv_1")])
    assert s.ok is ok and s.points == 2 and s.unjudged == 0 and s.missing == ()


@pytest.mark.parametrize("library,ngspice", [(1e-10, None), (None, 1e-10), (1e-10, float("nan")),
                                             (1e-10, float("inf"))], ids=["no-ngspice", "no-library", "nan", "inf"])
def test_a_point_not_compared_fails_its_type(library, ngspice):
    """Beside points inside the gate, one without both values: a NaN error, the type fails, the
    point counted and named as the worst."""
    bad = compare("cell_rise", "inv_1", "c", library, ngspice, 1e-10)
    assert bad.err_pct != bad.err_pct  # NaN
    (s,) = summarise(_judged() + [bad])
    assert not s.ok and s.points == 3 and s.unjudged == 1 and s.worst.where == "c"
    assert "1 not compared" in summary_line("x.lib", s)


def test_an_expected_type_without_points_fails():
    """dfxtp_1 of a library with its setup tables but no setup point: setup_rise is summarised with
    0 points and fails; a gate's expected types include no constraint."""
    lib = made_up_library()
    want = expected_entries(list(lib.cells))
    assert {e for e, c in want if c == "dfxtp_1"} == set(ENTRY_TYPES)
    assert {e for e, c in want if c == "inv_1"} == set(DELAY_TABLES) | {"pin_capacitance", "leakage"}
    sums = {s.entry: s for s in summarise(_judged(), want)}
    assert sums["setup_rise"].points == 0 and sums["setup_rise"].worst is None and not sums["setup_rise"].ok
    assert sums["setup_rise"].missing == ("dfxtp_1",)
    assert "over 0 points, no point for dfxtp_1" in summary_line("x.lib", sums["setup_rise"])
    # cell_rise has inv_1's points but none of the other three cells
    assert sums["cell_rise"].missing == ("buf_1", "dfxtp_1", "nand2_1") and not sums["cell_rise"].ok
    text = check_report_text([], {"x.lib": list(sums.values())}, "libcheck libraries=1 FAILED")
    assert "| setup_rise | 0 | - | - | no point for dfxtp_1 | - | - | FAIL |" in text


def test_every_expected_type_with_points_passes():
    lib = made_up_library()
    want = expected_entries(list(lib.cells))
    pts = [compare(e, c, "a", 1e-10, 1e-10, 1e-10) for e, c in want]
    sums = summarise(pts, want)
    assert [s.entry for s in sums] == list(ENTRY_TYPES) and all(s.ok for s in sums)
