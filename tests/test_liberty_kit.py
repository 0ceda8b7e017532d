"""Our measurements against the kit's tt_025C_1v80 tables (utflip/liberty/kitcompare.py, issue 14
item 2): the kit's cells read in place with its own index points; the median gate just inside and
just past its bound on each netlist; medians and worst points of three synthetic points (errors 1, 9
and 30 %: median 9, worst the third; without the first, median (9 + 30) / 2 = 19.5); inv_1's delay
tables on the extracted layout against the kit at every one of the kit's 7 x 7 index points
(ngspice). A point without both values, or a type a cell has but no point of, fails its type
(issue 31)."""

from __future__ import annotations

import pytest

from utflip import spec
from utflip.gates import kit_median_ok, liberty_entry_err_pct
from utflip.liberty.kitcompare import (KitPoint, kit_cells, kit_err_pct, kit_library_path, kit_line, kit_points,
                                      kit_report_text, summarise_kit)


@pytest.mark.parametrize("netlist", ["extracted", "plain"])
@pytest.mark.parametrize("entry", ["cell_fall", "fall_transition", "pin_capacitance", "min_pulse_width_high"])
def test_kit_median_gate_just_inside_and_past(netlist, entry):
    bound = spec.LIBERTY_KIT_MEDIAN_MAX_PCT[netlist]
    assert kit_median_ok(bound * 0.999, netlist, entry) and not kit_median_ok(bound * 1.001, netlist, entry)
    assert not kit_median_ok(float("nan"), netlist, entry)


@pytest.mark.parametrize("entry", ["cell_rise", "rise_transition"])
def test_kit_rise_class_bound_just_inside_and_past(entry):
    """The rising outputs on the extracted layout: the project's class bound (spec.py), 20 %, no
    wider; on the plain netlist the issues' 25 %."""
    b = spec.LIBERTY_KIT_RISE_EXTRACTED_MAX_PCT
    assert kit_median_ok(b * 0.999, "extracted", entry) and not kit_median_ok(b * 1.001, "extracted", entry)
    assert not kit_median_ok(float("nan"), "extracted", entry)
    p = spec.LIBERTY_KIT_MEDIAN_MAX_PCT["plain"]
    assert kit_median_ok(p * 0.999, "plain", entry) and not kit_median_ok(p * 1.001, "plain", entry)


def test_kit_cells_read_in_place(kit):
    """The kit's four cells from its own file (nothing copied): inv_1's 7 x 7 delay tables over
    0.01-1.5 ns, a negative_unate arc; dfxtp_1's 3 x 3 setup and hold tables, three-point pulse
    widths on CLK, eight leakage states."""
    assert kit_library_path(kit).name == spec.LIBERTY_KIT_LIBRARY and kit_library_path(kit).is_file()
    inv, dff = kit_cells(kit, ["inv_1", "dfxtp_1"])
    (t,) = inv.pins[1].timings
    assert t.timing_sense == "negative_unate" and len(t.tables["cell_fall"].index_1) == 7
    assert t.tables["cell_fall"].index_1[0] == pytest.approx(0.01e-9, rel=1e-6, abs=0) and t.tables["cell_fall"].index_1[-1] == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    pins = {p.name: p for p in dff.pins}
    kinds = sorted(tm.timing_type for tm in pins["D"].timings)
    assert kinds == ["hold_rising", "setup_rising"]
    assert all(len(tb.index_1) == 3 for tm in pins["D"].timings for tb in tm.tables.values())
    assert len(pins["CLK"].min_pulse_width_high.index_1) == 3 and len(dff.leakages) == 8


def test_summaries_of_three_points():
    """Median over the points of a type, worst point, our error against the kit's value (the kit
    the reference, floored for times)."""
    assert liberty_entry_err_pct(1.1e-10, 1.0e-10, 1e-10) == pytest.approx(10.0)
    pts = [KitPoint("cell_fall", "inv_1", w, 1e-10 * (1 + e / 100), 1e-10, e) for w, e in (("a", 1.0), ("b", 9.0), ("c", 30.0))]
    (s,) = summarise_kit(pts, "extracted")
    assert s.median_pct == 9.0 and s.worst.where == "c" and s.ok and s.points == 3
    (s2,) = summarise_kit(pts[1:], "extracted")
    assert s2.median_pct == pytest.approx(19.5, rel=1e-6, abs=0) and not s2.ok
    text = kit_report_text({"extracted": [s], "plain": summarise_kit(pts, "plain")})
    assert "| cell_fall | 3 | 9.00 | 30.00 |" in text
    # the same three as cell_rise on the extracted layout: judged by the rising outputs' class bound
    rise = [KitPoint("cell_rise", p.cell, p.where, p.ours, p.kit, p.err_pct) for p in pts]
    assert summarise_kit(rise[1:], "extracted")[0].ok and not summarise_kit(rise[2:], "extracted")[0].ok


@pytest.mark.parametrize("ours,kit_value", [(None, 1e-10), (1e-10, None), (float("nan"), 1e-10)],
                         ids=["no-ours", "no-kit", "nan"])
def test_a_point_without_a_value_fails_its_type(ours, kit_value):
    """Three points with the median inside the bound and one without a value: the type fails, the
    point counted, not dropped; the same three alone pass."""
    pts = [KitPoint("cell_rise", "inv_1", w, 1e-10 * (1 + e / 100), 1e-10, e) for w, e in (("a", 1.0), ("b", 2.0), ("c", 3.0))]
    assert [s.ok for s in summarise_kit(pts, "extracted", [("cell_rise", "inv_1")])] == [True]
    err = kit_err_pct(ours, kit_value, 1e-10)
    assert err != err  # NaN
    (s,) = summarise_kit(pts + [KitPoint("cell_rise", "inv_1", "d", ours, kit_value, err)], "extracted")
    assert not s.ok and s.points == 4 and s.unjudged == 1 and s.median_pct == 2.0 and s.worst.where == "c"
    assert kit_line(s).startswith("FAIL kit extracted: cell_rise median 2.00 %") and "1 without a value" in kit_line(s)


def test_an_expected_type_without_points_fails():
    pts = [KitPoint("cell_rise", "inv_1", "a", 1e-10, 1e-10, 0.0)]
    sums = {s.entry: s for s in summarise_kit(pts, "plain", [("cell_rise", "inv_1"), ("cell_fall", "inv_1")])}
    assert sums["cell_rise"].ok
    assert sums["cell_fall"].points == 0 and not sums["cell_fall"].ok and sums["cell_fall"].missing == ("inv_1",)
    assert "no point for inv_1" in kit_line(sums["cell_fall"])
    assert "| cell_fall | 0 | nan (FAIL) | - | no point for inv_1 |" in kit_report_text({"plain": list(sums.values())})


@pytest.fixture(scope="module")
def inv1_kit(kit, cache_path):
    return {s.entry: s for s in summarise_kit(kit_points(kit, ["inv_1"], "extracted", cache_path, 2), "extracted")}


@pytest.mark.parametrize("entry", ["cell_fall", "fall_transition"])
def test_inv1_falls_against_the_kit(inv1_kit, entry):
    """inv_1 on the extracted layout at the kit's 49 index points of each table: our ngspice
    against the kit's values, median within the extracted bound (a swapped edge or a factor of 2
    would not be)."""
    assert inv1_kit[entry].points == 49 and inv1_kit[entry].ok, inv1_kit[entry].median_pct
