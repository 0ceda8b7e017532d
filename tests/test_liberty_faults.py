"""The Liberty judges of the fault harness (faults/run.py) on made-up values, without ngspice: a clean
library passes and the faulted one is caught; a fault whose clean output fails is not counted; the
gate just inside and just past; each worst taken over values given in both orders; a value not
compared is an error, never a catch. CI runs the harness with ngspice on its freshly written library
(`python3 faults/run.py liberty`, .ci/run)."""

from __future__ import annotations

from dataclasses import replace
from types import SimpleNamespace

import pytest

from fault_harness import load
from test_liberty_writer import made_up_library
from utflip import spec
from utflip.liberty.entries import EntryPoint
from utflip.liberty.offgrid import interpolate, offgrid_points

H = load()
BOTH = pytest.mark.parametrize("flip", [False, True], ids=["given", "reversed"])
LIM = spec.LIBERTY_ENTRY_MAX_PCT
PATH = spec.PATH_ARRIVAL_MAX_PCT
T = spec.FAULT_TOLERANCE
IN, OUT = 1 - 1e-3, 1 + 1e-3


def _order(items: list, flip: bool) -> list:
    return list(reversed(items)) if flip else list(items)


def _pts(errs: dict[str, list[float]], cell: str = "inv_1") -> list[EntryPoint]:
    return [EntryPoint(n, cell, f"A->Y at point {k}", 1.0, 1.0, e) for n, es in errs.items() for k, e in enumerate(es)]


# -- the delay and transition tables ---------------------------------------------------------------
@BOTH
def test_table_worsts_are_the_largest_error_per_table(flip):
    errs = {n: _order([0.5, 3.0 + k, 1.0], flip) for k, n in enumerate(H.DELAY_TABLES)}
    pts = _pts(errs) + _pts({"cell_rise": [99.0]}, cell="buf_1") + _pts({"pin_capacitance": [99.0]})
    assert H.table_worsts(_order(pts, flip), "inv_1") == {n: 3.0 + k for k, n in enumerate(H.DELAY_TABLES)}


def test_table_worsts_refuse_a_point_not_compared_or_a_table_missing():
    errs = {n: [1.0] for n in H.DELAY_TABLES}
    with pytest.raises(H.HarnessError, match="not compared"):
        H.table_worsts(_pts(dict(errs, cell_fall=[1.0, float("nan")])), "inv_1")
    with pytest.raises(H.HarnessError, match="not every"):
        H.table_worsts(_pts({n: e for n, e in errs.items() if n != "fall_transition"}), "inv_1")


@BOTH
def test_judge_tables_takes_the_largest_faulted_error_among_passing_tables(flip):
    names = _order(list(H.DELAY_TABLES), flip)
    clean = {n: 1.0 for n in names}
    faulted = dict(zip(names, (2.0, 50.0, 900.0, 3.0)))
    r = H.judge_tables("swap_rise_fall", "inv_1:A->Y", clean, faulted)
    assert r.arc == f"inv_1:A->Y:{names[2]}" and r.faulted == "900%" and r.caught
    # the table with the largest faulted error fails clean: the next one is judged
    r = H.judge_tables("x", "a", dict(clean, **{names[2]: LIM * OUT}), faulted)
    assert r.arc == f"a:{names[1]}" and r.clean_passed and r.caught


def test_judge_tables_gate_just_inside_and_just_past():
    clean = {n: 1.0 for n in H.DELAY_TABLES}
    assert H.judge_tables("x", "a", clean, {n: LIM * OUT for n in H.DELAY_TABLES}).caught
    assert not H.judge_tables("x", "a", clean, {n: LIM * IN for n in H.DELAY_TABLES}).caught
    past = H.judge_tables("x", "a", {n: LIM * OUT for n in H.DELAY_TABLES}, {n: 1e5 for n in H.DELAY_TABLES})
    assert not past.clean_passed and not past.caught and "clean_run=FAIL caught=no" in past.line()


# -- the timing sense ------------------------------------------------------------------------------
def _inv_timing(lib):
    return next(p for p in next(c for c in lib.cells if c.name == "inv_1").pins if p.direction == "output").timings[0]


def _sense_values(timing, scale: float = 1.0, after_input_rise_s: float = 2e-9):
    """Made-up ngspice values at the table's midpoints: its own cell_rise there (x scale), the output's
    rise after the input's rise a ramp and a wait later."""
    t = timing.tables["cell_rise"]
    return [(s, c, {"cell_rise": interpolate(t, s, c) * scale,
                    "cell_rise_after_input_rise": interpolate(t, s, c) * scale + after_input_rise_s})
            for s, c in offgrid_points(t)]


def test_judge_sense_reads_ngspice_as_each_library_says():
    clean = _inv_timing(made_up_library())
    faulted = replace(clean, timing_sense="positive_unate")
    r = H.judge_sense("inv_1:A->Y", clean, faulted, _sense_values(clean))
    assert r.clean == "0%" and r.clean_passed and r.caught and "positive_unate" in r.arc
    # the clean table just inside and just past the gate against its own reading
    assert H.judge_sense("a", clean, faulted, _sense_values(clean, 1 / (1 + IN * LIM / 100))).caught
    past = H.judge_sense("a", clean, faulted, _sense_values(clean, 1 / (1 + OUT * LIM / 100)))
    assert not past.clean_passed and not past.caught
    with pytest.raises(H.HarnessError, match="timing_sense"):
        H.sense_worst(replace(clean, timing_sense="non_unate"), _sense_values(clean))


@BOTH
def test_sense_worst_is_the_largest_error(flip):
    t = _inv_timing(made_up_library())
    vals = _sense_values(t)[:2]
    vals[1][2]["cell_rise"] *= 1.2   # the second point 20 % off the table
    assert H.sense_worst(t, _order(vals, flip)) == pytest.approx(100 * 0.2 / 1.2)


# -- the path check --------------------------------------------------------------------------------
@BOTH
def test_path_error_is_the_worse_edge(flip):
    assert H.worse_edge(tuple(_order([-8.0, 3.0], flip))) == 8.0
    r = H.judge_path("clock_edge", "dfxtp_1:CLK->Q", tuple(_order([-4.0, 2.0], flip)),
                     tuple(_order([-61.0, 2.0], flip)))
    assert r.caught and r.clean_passed


def test_path_gate_just_inside_and_just_past():
    assert H.judge_path("x", "a", (1.0, 1.0), (PATH * OUT, 0.0)).caught
    assert not H.judge_path("x", "a", (1.0, 1.0), (-PATH * IN, 0.0)).caught
    assert not H.judge_path("x", "a", (0.0, -PATH * OUT), (50.0, 50.0)).caught
    with pytest.raises(H.HarnessError):
        H.judge_path("x", "a", (1.0, float("nan")), (50.0, 50.0))


def test_path_errors_come_from_the_project_s_path_check(monkeypatch, tmp_path):
    from utflip.liberty import flow, pathsim
    monkeypatch.setattr(flow, "map_design", lambda *a: SimpleNamespace(netlist=None))
    monkeypatch.setattr(pathsim, "compare_path", lambda *a, **k: SimpleNamespace(
        rise=SimpleNamespace(err_pct=-8.0), fall=SimpleNamespace(err_pct=3.0)))
    ctx = H.LibertyContext(SimpleNamespace(op=SimpleNamespace(netlist="extracted")), tmp_path / "x.lib", None, None,
                           1, tmp_path)
    assert H.path_errors(ctx, tmp_path / "x.lib", "t") == (-8.0, 3.0)


# -- the keeper's Qcrit attribute ------------------------------------------------------------------
def test_judge_keeper_both_sides_of_the_tolerance():
    fresh = 10.0
    assert H.judge_keeper("a", fresh * (1 + T * IN), fresh, fresh * (1 - T * OUT)).caught
    assert not H.judge_keeper("a", fresh, fresh, fresh * (1 - T * IN)).caught
    # a faulted search above the fresh one bounds nothing about the smallest: not caught
    assert not H.judge_keeper("a", fresh, fresh, fresh * (1 + 10 * T)).caught
    past = H.judge_keeper("a", fresh * (1 - T * OUT), fresh, fresh * 0.5)
    assert not past.clean_passed and not past.caught
    assert H.judge_keeper("a", 10.0, 10.0, 8.0).faulted == "<=8fC"


# -- the pin capacitance ---------------------------------------------------------------------------
def test_judge_capacitance_needs_both_checks():
    good, bad = H.CapacitanceCheck(True, 1.0), H.CapacitanceCheck(False, LIM * OUT)
    assert H.judge_capacitance("a", good, bad).caught
    assert not H.judge_capacitance("a", good, H.CapacitanceCheck(False, LIM * IN)).caught
    assert not H.judge_capacitance("a", good, H.CapacitanceCheck(True, 50.0)).caught
    assert not H.judge_capacitance("a", H.CapacitanceCheck(True, LIM * OUT), bad).caught
    assert not H.judge_capacitance("a", H.CapacitanceCheck(False, 1.0), bad).caught
    with pytest.raises(H.HarnessError):
        H.judge_capacitance("a", good, H.CapacitanceCheck(False, float("nan")))


@BOTH
def test_widest_pin_is_the_largest_rise_fall_gap(flip):
    lib = made_up_library()
    cells = _order(list(lib.cells), flip)
    assert H.widest_pin(replace(lib, cells=tuple(cells))) == ("dfxtp_1", "CLK")  # 1.877 against 1.712 fF

