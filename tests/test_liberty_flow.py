"""utflip.liberty.flow and utflip.liberty.pathsim: OpenSTA's read check catches a planted warning;
Yosys maps tests/cases/liberty_spine.v onto the four cells only; the STA report parser on a fixed
report in OpenSTA's format (REPORT; the expected values are its columns in SI units, pF -> F and
ns -> s, the rise path's arrival less its 0.05 ns clock); the path logic on a small mapped netlist
written in the test (SMALL_NETLIST); and ngspice's run of the mapped design against OpenSTA's
arrival at the capture D (the 10 % gate, path_ok, with its just-inside and just-past tests)."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from test_liberty_writer import made_up_library
from utflip.errors import UtflipError
from utflip.liberty import Liberty
from utflip.liberty.flow import (MAPPED_CELLS, StaPath, StaStage, check_library, log_problems, map_design,
                                 other_cells, parse_sta_report, read_mapped)
from utflip.liberty.readback import read_library
from utflip.liberty.pathsim import (PATH_ERR_MAX_PCT, Logic, Stimulus, cell_logic, compare_path, crossings, evaluate,
                                    find_launch, inputs_for, parse_function, path_ok, source_lines)
from utflip.liberty.writer import write_library

DESIGN = Path(__file__).parent / "cases" / "liberty_spine.v"
KIT_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def own_lib(tmp_path_factory) -> Path:
    """A library of made-up numbers in the writer's format (the four cells)."""
    return write_library(made_up_library(), tmp_path_factory.mktemp("lib"))


def _kit_lib(kit) -> Path:
    return kit.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_LIB


# -- OpenSTA's read check ---------------------------------------------------------------------------

def test_check_library_catches_a_planted_warning(own_lib, tmp_path):
    assert check_library(own_lib) == []
    bad = tmp_path / "planted.lib"
    bad.write_text(own_lib.read_text().replace('timing_sense : "negative_unate";',
                                               'timing_sense : "negative_unat";', 1))
    problems = check_library(bad)
    assert len(problems) == 1 and problems[0].startswith("OpenSTA: Warning") and "negative_unat" in problems[0]


def test_log_problems_just_inside_and_past():
    assert log_problems("utflip: read lib cells 4\nImported 4 cell types from liberty file.", "x") == []
    assert log_problems("Warning 1245: p.lib line 97, unknown timing_sense.", "OpenSTA") == [
        "OpenSTA: Warning 1245: p.lib line 97, unknown timing_sense."]
    assert len(log_problems("ERROR: Can't open input file.\nWarnings: 2 unique messages", "Yosys")) == 2


# -- mapping ---------------------------------------------------------------------------------------

def test_map_design_gives_only_the_four_cells(own_lib, tmp_path):
    m = map_design(own_lib, DESIGN, tmp_path)
    assert m.top == "liberty_spine"
    assert other_cells(m.cell_counts) == []
    # the registers: ra[3:0], rb[3:0], sum[4:0]
    assert m.cell_counts["sky130_fd_sc_hd__dfxtp_1"] == 13
    nl = read_mapped(m.netlist)
    assert sum(m.cell_counts.values()) == len(nl.instances)
    assert {i.cell for i in nl.instances} <= set(MAPPED_CELLS)
    assert nl.inputs == ("clk", "a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "b[0]")


def test_map_design_keeps_a_full_library_to_the_four_cells(kit, tmp_path):
    """The kit's library (read in place) holds some 430 cells: map.ys's dont_use globs leave the four."""
    m = map_design(_kit_lib(kit), DESIGN, tmp_path)
    assert other_cells(m.cell_counts) == [] and m.cell_counts["sky130_fd_sc_hd__dfxtp_1"] == 13


def test_other_cells_gate():
    four = {c: 3 for c in MAPPED_CELLS}
    assert other_cells(four) == []
    assert other_cells({**four, "sky130_fd_sc_hd__nor2_1": 0}) == []
    assert other_cells({**four, "sky130_fd_sc_hd__nor2_1": 1}) == ["sky130_fd_sc_hd__nor2_1"]


# -- the mapped netlist and its logic ----------------------------------------------------------------

SMALL_NETLIST = r"""/* Written in tests/test_liberty_flow.py, not by Yosys */
module t(clk, a, b, c, q);
  input clk;
  input a;
  input [1:0] b;
  input c;
  output q;
  wire \ra[0] ;
  wire rb, rc, n1, n2, n3, n4;
  sky130_fd_sc_hd__dfxtp_1 fa (.CLK(clk), .D(a), .Q(\ra[0] ));
  sky130_fd_sc_hd__dfxtp_1 fb (.CLK(clk), .D(b[1]), .Q(rb));
  sky130_fd_sc_hd__dfxtp_1 fc (.CLK(clk), .D(c), .Q(rc));
  sky130_fd_sc_hd__nand2_1 g1 (.A(\ra[0] ), .B(rb), .Y(n1));
  sky130_fd_sc_hd__nand2_1 g2 (.A(n1), .B(rc), .Y(n2));
  sky130_fd_sc_hd__inv_1 g3 (.A(n2), .Y(n3));
  assign n4 = n3;
  sky130_fd_sc_hd__dfxtp_1 fq (.CLK(clk), .D(n4), .Q(q));
endmodule
"""


def _stage(pin: str, cell: str, edge: str, t_ns: float) -> StaStage:
    return StaStage(pin, f"sky130_fd_sc_hd__{cell}", edge, t_ns * 1e-9, 0.05e-9, None)


def _small_path(q_edge: str, y1_edge: str) -> StaPath:
    other = {"rise": "fall", "fall": "rise"}
    y2 = other[y1_edge]
    return StaPath("fa", "fq", (
        _stage("fa/CLK", "dfxtp_1", "rise", 0.0), _stage("fa/Q", "dfxtp_1", q_edge, 0.3),
        _stage("g1/A", "nand2_1", q_edge, 0.3), _stage("g1/Y", "nand2_1", y1_edge, 0.35),
        _stage("g2/A", "nand2_1", y1_edge, 0.35), _stage("g2/Y", "nand2_1", y2, 0.4),
        _stage("g3/A", "inv_1", y2, 0.4), _stage("g3/Y", "inv_1", y1_edge, 0.45),
        _stage("fq/D", "dfxtp_1", y1_edge, 0.45)), 0.45e-9)


@pytest.fixture(scope="module")
def small_logic(own_lib, tmp_path_factory) -> Logic:
    path = tmp_path_factory.mktemp("nl") / "small.v"
    path.write_text(SMALL_NETLIST)
    nl = read_mapped(path)
    lib = Liberty(own_lib)
    return Logic(nl, {c: cell_logic(lib, c) for c in {i.cell for i in nl.instances}})


def test_read_mapped_netlist(small_logic):
    nl = small_logic.nl
    assert nl.module == "t" and nl.inputs == ("clk", "a", "b[1]", "b[0]", "c") and nl.outputs == ("q",)
    assert [i.name for i in nl.instances] == ["fa", "fb", "fc", "g1", "g2", "g3", "fq"]
    assert nl.instances[0].pins == {"CLK": "clk", "D": "a", "Q": "ra[0]"}
    assert nl.net("n4") == "n3" and small_logic.d_net("fq") == "n3"


def test_liberty_functions_by_truth_table():
    rows = [(a, b) for a in (0, 1) for b in (0, 1)]
    nand = parse_function("(!A) | (!B)")
    assert [evaluate(nand, {"A": a, "B": b}) for a, b in rows] == [1, 1, 1, 0]
    assert [evaluate(parse_function("!(A B)"), {"A": a, "B": b}) for a, b in rows] == [1, 1, 1, 0]
    assert [evaluate(parse_function("A' + B"), {"A": a, "B": b}) for a, b in rows] == [1, 1, 0, 1]
    assert [evaluate(parse_function("A ^ B"), {"A": a, "B": b}) for a, b in rows] == [0, 1, 1, 0]
    with pytest.raises(UtflipError):
        parse_function("(A & B")


def test_logic_evaluates_the_netlist(small_logic):
    v = small_logic.evaluate({"fa": 1, "fb": 1, "fc": 1})
    assert (v["n1"], v["n2"], v["n3"]) == (0, 1, 0)       # nand(1,1)=0, nand(0,1)=1, inv -> 0
    v = small_logic.evaluate({"fa": 1, "fb": 0, "fc": 1})
    assert (v["n1"], v["n2"], v["n3"]) == (1, 0, 1)
    assert small_logic.cone("n3") == {"fa", "fb", "fc"} and small_logic.cone("b[1]") == {"b[1]"}


def test_find_launch_sensitises_the_path(small_logic):
    """fa rising through g1, g2 (side inputs rb and rc at 1, non-controlling) and g3: D falls."""
    la = find_launch(small_logic, _small_path("rise", "fall"))
    assert la.before == {"fa": 0, "fb": 1, "fc": 1} and la.after == {"fa": 1, "fb": 1, "fc": 1}
    assert la.static_side_inputs
    assert la.path_nets == (("ra[0]", "rise"), ("n1", "fall"), ("n2", "rise"), ("n3", "fall"))
    assert inputs_for(small_logic, la.before) == {"a": 0, "b[1]": 1, "c": 1}
    assert inputs_for(small_logic, la.after) == {"a": 1, "b[1]": 1, "c": 1}
    falling = find_launch(small_logic, _small_path("fall", "rise"))
    assert falling.before["fa"] == 1 and falling.after["fa"] == 0


def test_find_launch_refuses_an_impossible_path(small_logic):
    """A nand's output cannot rise when its input rises: no state sensitises such a path."""
    with pytest.raises(UtflipError, match="no state sensitises"):
        find_launch(small_logic, _small_path("rise", "rise"))


# -- the stimulus and the measurement -----------------------------------------------------------------

def test_clock_and_inputs_are_ramps_centred_on_their_times():
    stim = Stimulus(1e-9, 0.1e-9, ({"a": 0}, {"a": 1}))
    clk, a = source_lines(stim, ("clk", "a"), 0.8)
    # edges at 1 and 2 ns (50 % there), falls at 1.5 and 2.5 ns; the ramp 0.1 ns from 0 to 100 %
    assert clk == ("VCLK n_clk 0 PWL(0 0 9.5e-10 0 1.05e-09 0.8 1.45e-09 0.8 1.55e-09 0 "
                   "1.95e-09 0 2.05e-09 0.8 2.45e-09 0.8 2.55e-09 0)")
    # vector 1 applied half a period before edge 2 (at 1.5 ns), loaded at 2 ns
    assert a == "Vn_a n_a 0 PWL(0 0 1.45e-09 0 1.55e-09 0.8)"
    assert stim.stop_s == pytest.approx(3e-9, rel=1e-12, abs=0)


def test_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 1.0, 1.0, 0.0])
    up, dn = crossings(t, v, 0.5)
    assert up.tolist() == pytest.approx([1.375]) and dn.tolist() == pytest.approx([3.5])


# -- the STA report ----------------------------------------------------------------------------------

REPORT = """utflip: path worst
Startpoint: _90_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _85_/D (internal pin)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.100000    0.000000    0.000000 ^ _90_/CLK (sky130_fd_sc_hd__dfxtp_1)
   0.004434    0.034518    0.318606    0.318606 v _90_/Q (sky130_fd_sc_hd__dfxtp_1)
               0.034518    0.000000    0.318606 v _45_/A (sky130_fd_sc_hd__inv_1)
   0.002428    0.031193    0.042040    0.360646 ^ _45_/Y (sky130_fd_sc_hd__inv_1)
               0.031193    0.000000    0.360646 ^ _55_/B (sky130_fd_sc_hd__nand2_1)
   0.001681    0.017097    0.028572    0.389218 v _55_/Y (sky130_fd_sc_hd__nand2_1)
               0.017097    0.000000    0.389218 v _85_/D (sky130_fd_sc_hd__dfxtp_1)
                                       0.389218   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)

utflip: path rise _85_/D
Startpoint: _90_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _85_/D (internal pin)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.100000    0.000000    0.050000 ^ _90_/CLK (sky130_fd_sc_hd__dfxtp_1)
   0.004818    0.059618    0.333749    0.383749 ^ _90_/Q (sky130_fd_sc_hd__dfxtp_1)
               0.059618    0.000000    0.383749 ^ _45_/A (sky130_fd_sc_hd__inv_1)
   0.002220    0.022448    0.036078    0.419827 v _45_/Y (sky130_fd_sc_hd__inv_1)
               0.022448    0.000000    0.419827 v _55_/B (sky130_fd_sc_hd__nand2_1)
   0.001674    0.025053    0.036045    0.455872 ^ _55_/Y (sky130_fd_sc_hd__nand2_1)
               0.025053    0.000000    0.455872 ^ _85_/D (sky130_fd_sc_hd__dfxtp_1)
                                       0.455872   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)

utflip: path fall _85_/D
""" + "\n".join(["Startpoint: _90_ (rising edge-triggered flip-flop clocked by clk)",
                 "Endpoint: _85_/D (internal pin)",
                 "               0.100000    0.000000    0.000000 ^ _90_/CLK (sky130_fd_sc_hd__dfxtp_1)",
                 "   0.004434    0.034518    0.318606    0.318606 v _90_/Q (sky130_fd_sc_hd__dfxtp_1)",
                 "               0.034518    0.000000    0.318606 v _85_/D (sky130_fd_sc_hd__dfxtp_1)",
                 "                                       0.318606   data arrival time", "(Path is unconstrained)",
                 "utflip: end"])


def test_sta_report_parse_fixed_report():
    r = parse_sta_report(REPORT)
    w = r.worst
    # the format sta_path.tcl prints: the paths to the register's D unconstrained (no setup table)
    assert (w.startpoint, w.endpoint, w.d_edge, len(w.stages)) == ("_90_", "_85_/D", "fall", 7)
    assert w.data_arrival_s == pytest.approx(0.389218e-9, rel=1e-12, abs=0) and w.arrival_s == pytest.approx(0.389218e-9, rel=1e-6, abs=0)
    q = w.stages[1]
    assert (q.pin, q.instance, q.port, q.edge) == ("_90_/Q", "_90_", "Q", "fall")
    assert (q.load_f, q.transition_s, q.arrival_s) == pytest.approx((4.434e-15, 3.4518e-11, 3.18606e-10), rel=1e-12, abs=0)
    y = w.stages[3]
    assert (y.pin, y.cell, y.edge) == ("_45_/Y", "sky130_fd_sc_hd__inv_1", "rise")
    assert (y.load_f, y.transition_s, y.arrival_s) == pytest.approx((2.428e-15, 3.1193e-11, 3.60646e-10), rel=1e-12, abs=0)
    assert w.stages[2].load_f is None and w.stages[-1].pin == "_85_/D"
    # the rise path's clock arrives at 0.05 ns: its arrival after the clock is 0.455872 - 0.05 ns
    assert r.rise.d_edge == "rise" and r.rise.arrival_s == pytest.approx(0.405872e-9, rel=1e-9, abs=0)
    assert r.fall.d_edge == "fall" and r.fall.arrival_s == pytest.approx(0.318606e-9, rel=1e-9, abs=0)


def test_sta_report_parse_refuses_an_incomplete_report():
    with pytest.raises(UtflipError):
        parse_sta_report(REPORT.replace("0.389218   data arrival time", ""))
    with pytest.raises(UtflipError, match="no fall path"):
        parse_sta_report(REPORT.split("utflip: path fall")[0])


# -- the gate ------------------------------------------------------------------------------------------

def test_path_ok_just_inside_and_past():
    assert PATH_ERR_MAX_PCT == 10.0
    assert path_ok(9.999) and path_ok(-9.999) and path_ok(10.0) and path_ok(0.0)
    assert not path_ok(10.001) and not path_ok(-10.001) and not path_ok(math.nan)


# -- ngspice against the STA ------------------------------------------------------------------------------

# The 1.8 V library written from this project's runs (docs/sample/liberty/, by `utflip liberty`): the
# path check runs on it, its operating point and netlist read from the library itself. CI writes the
# same library afresh and runs `utflip libcheck` on it (the same path check) before the tests, in
# the same run cache. The 0.8 V library's path check (its transistor-level run of the mapped design
# takes some 6 minutes on 2 cores) is in its committed check report, not rerun here.
SAMPLE_LIBS = Path(__file__).resolve().parents[1] / "docs" / "sample" / "liberty"
OPERATING_POINTS = ("tt_025C_1v80",)


@pytest.fixture(scope="module", params=OPERATING_POINTS)
def path_lib(request) -> Path:
    lib = SAMPLE_LIBS / f"utflip_sky130_fd_sc_hd__{request.param}.lib"
    assert lib.is_file(), f"{lib.name}: written by utflip liberty (README) and committed"
    return lib


@pytest.fixture(scope="module")
def comparison(path_lib, kit, cache_path, tmp_path_factory):
    op = read_library(path_lib).op
    mapped = map_design(path_lib, DESIGN, tmp_path_factory.mktemp("map"))
    return compare_path(path_lib, mapped.netlist, op, kit, cache_path, netlist=op.netlist)


def test_ngspice_run_follows_the_sta_paths(comparison):
    """Each net of both STA paths switches in the run with the STA's edge, one stage after the other,
    the paths' side inputs static; the arrival is measured after the launch clock."""
    paths = {"rise": comparison.sta.rise, "fall": comparison.sta.fall}
    for res, edge in ((comparison.rise, "rise"), (comparison.fall, "fall")):
        assert res.edge == edge and res.nets[-1].edge == edge and res.static_side_inputs
        assert res.sta_s == paths[edge].arrival_s and res.launch == paths[edge].startpoint
        assert all(n.switched for n in res.nets), [n for n in res.nets if not n.switched]
        times = [n.spice_s for n in res.nets]
        assert all(b > a for a, b in zip(times, times[1:])) and times[0] > 0
        assert res.spice_s == times[-1]
        assert res.err_pct == pytest.approx((res.sta_s - res.spice_s) / res.spice_s * 100)


def test_ngspice_arrival_within_the_bound_of_the_sta(comparison):
    assert path_ok(comparison.rise.err_pct) and path_ok(comparison.fall.err_pct), (
        comparison.rise.err_pct, comparison.fall.err_pct)
