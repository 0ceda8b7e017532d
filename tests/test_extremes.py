"""Every smallest, largest or worst value the package writes, reports or judges, each on unequal
inputs given in both orders, so that a min in the place of a max (or the first or last taken
instead of either) fails here. No ngspice: the runs are replaced by made-up results. The pin
`capacitance` has its own file (test_liberty_capacitance.py)."""

from __future__ import annotations

from dataclasses import replace
from types import SimpleNamespace

import pytest

from test_liberty_capacitance import _flop_done
from test_liberty_writer import made_up_library
from utflip import spec
from utflip.gates import liberty_entry_err_pct, playback_ok
from utflip.liberty import constraints, dfxtp, grid
from utflip.liberty.entries import _flop_compare, compare, summarise
from utflip.liberty.kitcompare import KitPoint, summarise_kit
from utflip.liberty.model import Table
from utflip.model import Corner
from utflip.search import QcritResult

BOTH = pytest.mark.parametrize("flip", [False, True], ids=["given", "reversed"])


def _order(items: list, flip: bool) -> list:
    return list(reversed(items)) if flip else list(items)


# -- written: SEU attributes, pulse widths, grid ranges -------------------------------------------
@BOTH
def test_seu_attribute_is_the_smallest_qcrit(flip):
    from utflip.liberty.seu import qcrit_minima, seu_attributes

    def r(net, d, q):
        return QcritResult("dfxtp_1", Corner("tt", 1.0, 27.0), "CLK=0", net, d, "ok", q, q / 64)
    got = qcrit_minima(_order([r("a", "1to0", 2.0), r("b", "1to0", 3.0), r("c", "0to1", 9.0),
                               r("d", "0to1", 7.0)], flip))
    assert (got["1to0"].net, got["0to1"].net) == ("a", "d")
    assert seu_attributes(got) == {"utflip_qcrit_min_1to0_fc": 2.0, "utflip_qcrit_min_0to1_fc": 7.0}


@BOTH
@pytest.mark.parametrize("first", ["rise", "fall"])
def test_pulse_width_written_is_the_larger_capture(flip, first, monkeypatch):
    """constraints.pulse_width: the larger over capturing 1 (rise) and 0 (fall), whichever is
    searched first (the hint's) and whichever is larger; dfxtp._width (the written table) and the
    entry check read that width."""
    w = dict(zip(("rise", "fall"), _order([2e-10, 3e-10], flip)))
    searched = []

    def search(runner, bench, arc, hint=None, step_s=None):
        searched.append(arc.d_edge)
        return SimpleNamespace(value_s=w[arc.d_edge], arc=arc)
    monkeypatch.setattr(constraints, "search", search)
    monkeypatch.setattr(constraints, "reference", lambda runner, bench, arc, hint=None: None)
    monkeypatch.setattr(constraints, "trial", lambda runner, bench, arc, st, x: SimpleNamespace(
        passed=x >= w[arc.d_edge], x_s=x))
    hint = constraints.Hint(values={(constraints.PULSE_FIRST, "pulse_high"): first})
    got = constraints.pulse_width(None, None, "high", 1e-10, 1e-15, hint=hint)
    assert got.width_s == 3e-10
    assert searched[0] == first and (len(searched) == 1) == (w[first] == 3e-10)
    assert hint.values[constraints.PULSE_FIRST, "pulse_high"] == max(w, key=w.get)
    vals = {("w", "high", 1e-10, 1e-15): got}
    assert dfxtp._width(vals, "high", 1e-10, 1e-15) == 3e-10


@BOTH
def test_constraint_floor_is_the_smaller_transition(flip):
    assert dfxtp._floor_min(*_order([1e-10, 4e-10], flip)) == 1e-10


def _device(kind: str, w_um: float, drain: str = "Y"):
    return SimpleNamespace(kind=kind, w_um=w_um, drain=drain, source="X")


@pytest.mark.parametrize("wn,wp,want", [(1.3, 1.0, 0.65), (0.65, 2.0, 0.65)], ids=["nfets_wider", "pfets_wider"])
def test_drive_width_is_the_smaller_side(wn, wp, want):
    """The smaller of the nfets' width and the pfets' / PN_RATIO on the output (NOR2-like, then
    NAND2-like)."""
    cell = SimpleNamespace(devices=[_device("nfet", wn), _device("pfet", wp), _device("nfet", 9.0, "Z")])
    assert grid.output_drive_um(cell, {"Y"}) == pytest.approx(want)


@BOTH
def test_fastest_and_slowest_transitions(flip, monkeypatch):
    """The self-driven fastest transition is the least over edges and arcs, the slowest at a load
    the largest."""
    pts = _order([SimpleNamespace(rise_transition_s=3e-11, fall_transition_s=5e-11),
                  SimpleNamespace(rise_transition_s=8e-11, fall_transition_s=2e-11)], flip)
    monkeypatch.setattr(grid, "_measurer", lambda *a: lambda s, c: pts)
    assert grid._fastest_task(None, None, None, "x", None) == 2e-11
    assert grid._slowest(lambda s, c: pts, 1e-10, 1e-15) == 8e-11


@BOTH
@pytest.mark.parametrize("sta_bound", [False, True], ids=["half_fastest", "sta_transition"])
def test_grid_takes_the_fastest_cell_and_the_smallest_load_per_um(flip, sta_bound, monkeypatch):
    """fit_grid over made-up cells: the fastest output transition the least over cells, the
    smallest transition the smaller of half of it and STA_INPUT_TRANSITION_S, the load per um of
    drive the least over cells."""
    k = 4.0 if sta_bound else 0.5
    fast = {"a": 2 * k * grid.STA_INPUT_TRANSITION_S, "b": 3 * k * grid.STA_INPUT_TRANSITION_S}
    top = {"a": 6e-14, "b": 2e-14}
    width = {"a": 1.0, "b": 0.5}   # a: 60 fF/um, b: 40 fF/um
    names = tuple(_order(["a", "b"], flip))
    for name, fn in (("read_cell", lambda spice, n: SimpleNamespace(name=n)), ("cell_layout", lambda *a: None),
                     ("check_layout", lambda *a: None), ("drive_width_um", lambda c: width[c.name])):
        monkeypatch.setattr(grid, name, fn)
    monkeypatch.setattr(grid, "run_tasks", lambda fn, args, jobs: [
        (fast if fn is grid._fastest_task else top)[a[3]] for a in args])
    g = grid.fit_grid(SimpleNamespace(cell_spice=None), None, None, names)
    assert g.fastest_output_transition_s == fast["a"]
    assert g.transition_range[0] == (grid.STA_INPUT_TRANSITION_S if sta_bound else fast["a"] / 2)
    assert g.load_per_drive_f_per_um == pytest.approx(4e-14, rel=1e-9, abs=0)


# -- judged: the Liberty checks --------------------------------------------------------------------
@BOTH
def test_entry_summary_worst_is_the_largest_error(flip):
    pts = _order([compare("cell_rise", "inv_1", "small", 1.01e-10, 1e-10, 1e-10),
                  compare("cell_rise", "inv_1", "large", 1.2e-10, 1e-10, 1e-10),
                  compare("cell_rise", "inv_1", "under", 0.97e-10, 1e-10, 1e-10)], flip)
    (s,) = summarise(pts)
    assert s.worst.where == "large" and s.worst.err_pct == pytest.approx(20.0) and not s.ok


@BOTH
def test_flop_pulse_comparison_takes_the_width_and_the_smaller_floor(flip):
    """_flop_compare: each min_pulse_width point against its width (the larger capture,
    constraints.pulse_width, tested above); each constraint point floored by the smaller of its
    CLK and D transitions."""
    dff = made_up_library().cells[-1]
    done, load = _flop_done(dff, (1.8e-15, 1.7e-15, 1.6e-15, 1.7e-15), tuple(_order([2e-10, 5e-10], flip)))
    pts = _flop_compare(dff, done, load)
    pulses = [p for p in pts if p.entry.startswith("min_pulse_width")]
    assert pulses and all(p.ngspice == 5e-10 for p in pulses)
    cons = [p for p in pts if p.entry.startswith(("setup", "hold"))]
    uneven = 0
    for p in cons:
        c, d = (float(x.split()[1]) * 1e-9 for x in p.where.split(", "))
        assert p.transition_s == pytest.approx(min(c, d), rel=1e-3, abs=0)
        uneven += abs(c - d) > 1e-12
    assert uneven >= 2    # both (CLK, D) orders of an unequal pair


@BOTH
def test_kit_summary_worst_is_the_largest_error(flip):
    pts = _order([KitPoint("cell_rise", "inv_1", w, 1.0, 1.0, e) for w, e in (("a", 30.0), ("b", 1.0), ("c", 9.0))],
                 flip)
    (s,) = summarise_kit(pts, "extracted")
    assert s.worst.where == "a" and s.median_pct == 9.0


# -- judged and reported: glitch widths ------------------------------------------------------------
@BOTH
def test_glitch_holdout_worst_is_the_largest_error(flip):
    from utflip.glitch.holdout import HoldoutPoint, holdout_lines, holdout_ok, worst_point
    lim = spec.GLITCH_INTERP_MAX_PCT
    pts = _order([HoldoutPoint("inv_1", "small", 2.0, 100.0, 100.0 / (1 + lim / 200)),
                  HoldoutPoint("inv_1", "large", 3.0, 100.0, 100.0 / (1 + 2 * lim / 100))], flip)
    assert worst_point(pts).where == "large"
    line = holdout_lines("inv_1", pts, "left_out=0 mended=0 refine_rows=0 rounds=0", True)[-1]
    assert "at large 3 fC" in line and "ok=no" in line
    assert not holdout_ok(pts) and holdout_ok([p for p in pts if p.where == "small"])
    assert not holdout_ok([])


@BOTH
def test_glitch_threshold_bracket(flip):
    """table.threshold: the bisection starts between the largest charge without a glitch below the
    smallest with one, whatever the order of the grid's strikes."""
    from utflip.glitch.measure import Glitch
    from utflip.glitch.table import threshold

    def at(q):
        return Glitch(q, 1e-11 if q >= 3.3 else 0.0, 0.0, "ok" if q >= 3.3 else "no_glitch", 1, 1e-12, 1e-9)
    grid_strikes = _order([at(q) for q in (1.0, 2.0, 3.0, 4.0, 8.0)], flip)
    q, extra = threshold(at, grid_strikes)
    assert 3.3 <= q <= 3.3 * (1 + spec.GLITCH_THRESHOLD_RESOLUTION)
    assert all(3.0 <= g.q_fc <= 4.0 for g in extra)


@BOTH
def test_glitch_driver_load_is_the_most_driven_pin(flip):
    from utflip.glitch.drivers import DriverCount
    loads = dict(_order([("dfxtp_1.D", 2), ("dfrtp_1.RESET_B", 5), ("edfxtp_1.DE", 1)], flip))
    assert DriverCount("inv_1", False, 8, {}, loads).main_load == ("dfrtp_1", "RESET_B")
    tie = dict(_order([("b.D", 3), ("a.D", 3)], flip))
    assert DriverCount("inv_1", False, 6, {}, tie).main_load == ("a", "D")


# -- judged and reported: Qcrit tables ----------------------------------------------------------------
@BOTH
def test_playback_low_factor_must_not_upset(flip):
    low, high = _order(["none", "upset"], flip)
    assert playback_ok(low, high) is (not flip)
    assert spec.PLAYBACK_FACTORS[0] < 1 < spec.PLAYBACK_FACTORS[1]


@BOTH
def test_search_bracket_ends(flip):
    """search._Bracket: lo the largest charge without upset, hi the smallest with one."""
    from utflip.search import _Bracket
    kinds = {1.0: "none", 2.0: "none", 3.0: "upset", 5.0: "upset", 1.5: "glitch"}
    res = SimpleNamespace(tested=[], metastable_runs=0)
    b = _Bracket(lambda q: SimpleNamespace(kind=kinds[q], metastable=False), res, 0.01)
    for q in _order(list(kinds), flip):
        b.test(q)
    assert (b.lo, b.hi) == (2.0, 3.0)


@BOTH
def test_search_strikes_the_state_holding_the_net_high_for_1to0(flip):
    from utflip.search import _choose_state
    states = _order([SimpleNamespace(levels={"n": 0.01}), SimpleNamespace(levels={"n": 0.99})], flip)
    assert _choose_state(states, "N", "1to0").levels["n"] == 0.99
    assert _choose_state(states, "N", "0to1").levels["n"] == 0.01


@BOTH
def test_validation_worst_is_the_largest_abs_error(flip):
    from utflip.validation_report import err_stats
    pairs = _order([("r1", 3.0), ("r2", -7.5), ("r3", 5.0)], flip)
    s = err_stats(pairs)
    assert (s.worst, s.worst_abs_pct, s.worst_signed_pct, s.median_abs_pct) == ("r2", 7.5, -7.5, 5.0)


@BOTH
def test_validate_reports_the_worst_cell_holdout(flip, tmp_path):
    """`utflip validate`: the last line's worst holdout error is the largest over the cells."""
    from test_validate_cli import point, validate, write
    rows = []
    for cell, err in _order([("c_small", 1.0), ("c_large", 3.0)], flip):
        rows += [dict(p, cell=cell) for p in (point("design", 0.0, 0.0, vdd=0.7), point("holdout", 0.0, err, vdd=0.8))]
    p = validate(write(tmp_path, rows))
    assert p.returncode == 0, p.stdout
    assert "worst_holdout_err_pct=3 " in p.stdout.strip().splitlines()[-1]


def _search(q: float, temp: float = 27.0, vdd: float = 1.0, node: str = "Q", status: str = "ok"):
    from utflip.report import Search
    return Search("c", "tt", vdd, temp, node, "1to0", q, 0.01 * q, status, "ngspice", 10, "", 1, ("X1",))


@BOTH
def test_answer_smallest_qcrit_per_supply(flip):
    from utflip.answer_report import reference_temp, supply_minima
    srch = _order([_search(5.0, 27.0, node="A"), _search(4.0, 27.0, node="B"), _search(6.0, -50.0, node="A"),
                   _search(3.0, -50.0, node="B"), _search(1.0, 27.0, node="C", status="censored")], flip)
    [[m]] = supply_minima(srch, 27.0).values()
    assert (m.at_ref.node, m.at_ref.qcrit_fC, m.worst.qcrit_fC, m.worst.temp_C) == ("B", 4.0, 3.0, -50.0)
    assert reference_temp(srch) == 27.0
    assert reference_temp(_order([_search(1.0, 20.0), _search(1.0, 40.0)], flip)) == 20.0
    assert reference_temp(_order([_search(1.0, 0.0), _search(1.0, 30.0)], flip)) == 30.0


@BOTH
def test_supply_trend_worst_drop(flip):
    """report.supply_trend: of two drops along the supply the larger is the series' worst."""
    from utflip.report import supply_trend
    qs = [10.0, 9.5, 7.6] if flip else [10.0, 8.0, 7.5]     # -5 % then -20 %, or -20 % then -6.25 %
    srch = [_search(q, vdd=v) for q, v in zip(qs, (0.8, 1.0, 1.2))]
    (key, (rel, a, b, within)), = supply_trend(srch)["fails"]
    assert rel == pytest.approx(-0.2) and (a.vdd_V, b.vdd_V) == ((0.8, 1.0) if not flip else (1.0, 1.2))


def test_report_resolution_range_is_least_to_largest(tmp_path):
    """The report's resolution line: from the smallest bracket to the largest (the fake table's
    1 % of Qcrit from 1.0 to 7.0 fC)."""
    import shutil
    from pathlib import Path
    from utflip.report import write_report
    case = Path(__file__).parent / "cases" / "report" / "qcrit_fake_1_tt.csv"
    (tmp_path / "t").mkdir()
    shutil.copy(case, tmp_path / "t" / case.name)
    md = write_report(tmp_path / "t").read_text()
    assert "- resolution (bracket width) of ok searches: 0.01 to 0.07 fC, 1.00 % to 1.00 % of Qcrit" in md


@BOTH
def test_layout_ratio_range_is_least_to_largest(flip):
    from utflip.layout_report import layout_section
    from utflip.tables import Row

    def row(node, q, netlist):
        return Row("c", "tt", 1.0, 27.0, "CLK=0", node, 1, "1to0", "X1", "nfet", 0.1, q, 0.01 * q, "ok", "ngspice",
                   10, False, 2.0, netlist=netlist, node_cap_fF=1.0)
    nodes = _order([("A", 1.2), ("B", 0.9), ("C", 1.05)], flip)
    ext = [row(n, 10.0 * r, "extracted") for n, r in nodes]
    plain = [row(n, 10.0, "plain") for n, _ in nodes]
    assert "Ratios over 3 searches: 0.90x to 1.20x." in layout_section(ext, plain)[1]


def test_entry_gate_floor_is_the_larger_reference():
    """gates.liberty_entry_err_pct: the reference is the larger of |direct| and the floor (both
    orders: the floor above and below the direct value)."""
    floor = spec.LIBERTY_ERR_FLOOR_FRACTION * 1e-9
    assert liberty_entry_err_pct(floor / 2 + 1e-12, floor / 2, 1e-9) == pytest.approx(100 * 1e-12 / floor)
    assert liberty_entry_err_pct(2 * floor + 1e-12, 2 * floor, 1e-9) == pytest.approx(100 * 1e-12 / (2 * floor))


@BOTH
def test_q_transition_bound_judges_the_largest(flip):
    """dfxtp._check_q_transitions: the largest of Q's rise and fall transitions against the range's
    end (the larger in either table)."""
    from utflip.liberty.sequential import SequentialError

    def tables(rise_s: float, fall_s: float) -> dict[str, Table]:
        return {k: Table("input_net_transition", "total_output_net_capacitance", (1e-11, 1e-10), (1e-15,),
                         ((1e-11,), (v,))) for k, v in (("rise_transition", rise_s), ("fall_transition", fall_s))}
    bench = SimpleNamespace(where=lambda m: m)
    ranges = SimpleNamespace(transition_range=(1e-11, 1e-9))
    dfxtp._check_q_transitions(bench, tables(*_order([5e-10, 9e-10], flip)), ranges)
    with pytest.raises(SequentialError, match="largest transition 1.2e-09"):
        dfxtp._check_q_transitions(bench, tables(*_order([5e-10, 1.2e-9], flip)), ranges)


@pytest.mark.parametrize("direction,want", [("1to0", 0.2), ("0to1", 1.6)])
@BOTH
def test_glitch_peak_is_the_excursion_away_from_the_stored_level(direction, want, flip):
    """measure.glitch_reducer's peak_V (written to the glitch table): the lowest output voltage
    after the strike for a falling glitch, the highest for a rising one, whichever comes first."""
    import numpy as np
    from utflip.glitch.measure import T0_S, glitch_reducer
    t = T0_S + np.array([-1.0, 0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-11
    shape = [0.9, 0.9, 0.2, 0.9, 1.6, 0.9] if not flip else [0.9, 0.9, 1.6, 0.9, 0.2, 0.9]
    got = glitch_reducer("Y", 1.8, direction).fn(t, {"y": np.array(shape)})
    assert got["peak_v"] == want


@BOTH
def test_solver_section_largest_bracket_and_worst_first(flip, tmp_path):
    """validation_report.solver_section: ngspice's bracket width 'at most' is the largest; the
    points beyond the worst target are listed largest |err| first."""
    from pathlib import Path
    from utflip.validation_report import read_validation_rows, solver_section
    rows = read_validation_rows(Path(__file__).parent / "cases" / "validation" / "validation_tt.csv")
    a, b = [k for k, r in enumerate(rows) if r.solver_err_pct is not None and r.role == "design"][:2]
    rows[a] = replace(rows[a], ngspice_resolution_fC=0.03 * rows[a].ngspice_qcrit_fC,
                      solver_qcrit_fC=rows[a].ngspice_qcrit_fC * 1.07)
    rows[b] = replace(rows[b], solver_qcrit_fC=rows[b].ngspice_qcrit_fC * 0.88)
    text = solver_section(_order(rows, flip), "x.csv", tmp_path)[1]
    assert "1.00 % median, 3.00 % at most" in text
    beyond = text.split("Points beyond")[1]
    assert 0 < beyond.index("-12.00 %") < beyond.index("+7.00 %")


def test_report_temperature_range_is_least_to_largest(tmp_path):
    """The report's min..max over T: the least change first (the fake table's series over T)."""
    import shutil
    from pathlib import Path
    from utflip.report import _pct, searches, temperature_trend, write_report
    from utflip.tables import read_rows
    case = Path(__file__).parent / "cases" / "report" / "qcrit_fake_1_tt.csv"
    rt = list(temperature_trend(searches(read_rows(case)))["fake_1"]["rel_T"].values())
    assert min(rt) < max(rt)
    (tmp_path / "t").mkdir()
    shutil.copy(case, tmp_path / "t" / case.name)
    assert f"| {_pct(min(rt))}..{_pct(max(rt))} |" in write_report(tmp_path / "t").read_text()
