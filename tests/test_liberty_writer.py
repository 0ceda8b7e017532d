"""utflip.liberty.writer: a library of made-up cells (numbers of awkward digits, in SI) written as
Liberty and read back (utflip.liberty.readback): every number survives the unit conversion to the
printed digits; the text keeps the readers' conventions; OpenSTA and Yosys read it with no error
and no warning; a broken library is reported by the checker."""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from utflip.liberty import Liberty
from utflip.liberty.flow import check_library, check_yosys_reads, lint_library
from utflip.liberty.model import Cell, FlipFlop, Leakage, Library, OperatingPoint, Pin, Table, Table1, Timing
from utflip.liberty.readback import read_library
from utflip.liberty.writer import NS_PER_S, NW_PER_W, PF_PER_F, library_path, library_text, num, write_library

SLEWS_S = (7.3e-12, 2.31234567e-11, 6.1e-11, 1.7e-10, 4.9e-10, 1.3e-9, 3.61e-9)
LOADS_F = (5.1e-16, 1.3104e-15, 3.4345e-15, 9.0016e-15, 2.35923e-14, 6.18331e-14, 1.620583e-13)
CONSTRAINT_SLEWS_S = (1.1e-11, 5.2e-10, 1.61e-9)


def _delay_table(base_s: float, per_slew: float, per_f: float) -> Table:
    return Table("input_net_transition", "total_output_net_capacitance", SLEWS_S, LOADS_F,
                 tuple(tuple(base_s + per_slew * s + per_f * c for c in LOADS_F) for s in SLEWS_S))


def _arc(related: str, sense: str, timing_type: str = "combinational", base_s: float = 2.0123456e-11) -> Timing:
    return Timing(related, timing_type, sense, {
        "cell_rise": _delay_table(base_s, 0.31, 7123.4567), "cell_fall": _delay_table(0.8 * base_s, 0.27, 4987.6),
        "rise_transition": _delay_table(1.1e-11, 0.05, 11012.3),
        "fall_transition": _delay_table(7.7e-12, 0.04, 6543.21)})


def _constraint(base_s: float) -> Table:
    return Table("related_pin_transition", "constrained_pin_transition", CONSTRAINT_SLEWS_S, CONSTRAINT_SLEWS_S,
                 tuple(tuple(base_s + 0.123 * r + 0.271 * c for c in CONSTRAINT_SLEWS_S) for r in CONSTRAINT_SLEWS_S))


def made_up_library(op: OperatingPoint = OperatingPoint("tt", 0.8, 27.0)) -> Library:
    """inv_1, buf_1, nand2_1 and dfxtp_1 with plausible made-up numbers (SI units)."""
    inv = Cell("inv_1", 3.7536, (Pin("A", "input", 2.3912345e-15, 2.2141e-15),
                                 Pin("Y", "output", function="(!A)", timings=(_arc("A", "negative_unate"),))),
               (Leakage("A", 1.04575e-11), Leakage("!A", 3.2e-21)), 5.3266821e-12)
    buf = Cell("buf_1", 3.7536, (Pin("A", "input", 1.4e-15, 1.3e-15),
                                 Pin("X", "output", function="(A)", timings=(_arc("A", "positive_unate"),))),
               (Leakage("A", 2.1e-11), Leakage("!A", 1.9e-11)), 2.0e-11)
    nand = Cell("nand2_1", 3.7536, (Pin("A", "input", 2.39e-15, 2.21e-15), Pin("B", "input", 2.41e-15, 2.32e-15),
                                    Pin("Y", "output", function="(!A) | (!B)",
                                        timings=(_arc("A", "negative_unate"),
                                                 _arc("B", "negative_unate", base_s=2.4e-11)))),
                tuple(Leakage(w, p) for w, p in
                      (("!A&!B", 1.1e-12), ("!A&B", 2.2e-12), ("A&!B", 3.3e-12), ("A&B", 4.4e-11))),
                1.275e-11)
    clk = Pin("CLK", "input", 1.877e-15, 1.712e-15, clock=True,
              min_pulse_width_high=Table1("related_pin_transition", (1.1e-11, 5.0e-10, 1.5e-9),
                                          (1.686861e-10, 8.333333e-10, 2.5e-09)),
              min_pulse_width_low=Table1("related_pin_transition", (1.1e-11, 5.0e-10, 1.5e-9),
                                         (2.082325e-10, 8.4e-10, 2.6e-09)))
    d = Pin("D", "input", 1.674e-15, 1.681e-15, timings=(
        Timing("CLK", "setup_rising", None,
               {"rise_constraint": _constraint(5.3e-11), "fall_constraint": _constraint(8.1e-11)}),
        Timing("CLK", "hold_rising", None,
               {"rise_constraint": _constraint(-3.3e-11), "fall_constraint": _constraint(-5.7e-11)})))
    q = Pin("Q", "output", function="IQ", timings=(_arc("CLK", "non_unate", "rising_edge", base_s=2.652426e-10),))
    dff = Cell("dfxtp_1", 20.0192, (clk, d, q), (Leakage("CLK&D&!Q", 9.126e-12), Leakage("!CLK&!D&!Q", 8.0516e-12)),
               8.438635e-12, FlipFlop("IQ", "IQ_N", "D", "CLK"),
               {"utflip_qcrit_min_1to0_fc": 1.2345678, "utflip_qcrit_min_0to1_fc": 0.98765})
    return Library(op, (inv, buf, nand, dff))


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> tuple[Library, Path]:
    lib = made_up_library()
    return lib, write_library(lib, tmp_path_factory.mktemp("lib"))


def _printed(x: float, scale: float) -> float:
    """What the file holds for x (SI) once printed in its unit, back in SI."""
    return float(num(x * scale)) / scale


def _same(got: float, want: float, scale: float) -> None:
    assert got == pytest.approx(_printed(want, scale), rel=1e-12, abs=0.0)
    assert got == pytest.approx(want, rel=6e-7)


def _same_table(got: Table, want: Table) -> None:
    assert (got.variable_1, got.variable_2) == (want.variable_1, want.variable_2)
    s1 = PF_PER_F if want.variable_1 == "total_output_net_capacitance" else NS_PER_S
    s2 = PF_PER_F if want.variable_2 == "total_output_net_capacitance" else NS_PER_S
    for a, b in zip(got.index_1, want.index_1, strict=True):
        _same(a, b, s1)
    for a, b in zip(got.index_2, want.index_2, strict=True):
        _same(a, b, s2)
    for ra, rb in zip(got.values, want.values, strict=True):
        for a, b in zip(ra, rb, strict=True):
            _same(a, b, NS_PER_S)


def test_file_name_is_the_library_name(tmp_path):
    assert library_path(made_up_library(), tmp_path).name == "utflip_sky130_fd_sc_hd__tt_027C_0v80.lib"
    lib18 = made_up_library(OperatingPoint("tt", 1.8, 25.0))
    assert write_library(lib18, tmp_path / "x").name == "utflip_sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_every_number_survives_the_round_trip(written):
    want, path = written
    got = read_library(path)
    assert got.op == want.op and got.name == want.name
    assert [c.name for c in got.cells] == [c.name for c in want.cells]
    for gc, wc in zip(got.cells, want.cells, strict=True):
        assert gc.area_um2 == float(num(wc.area_um2))
        _same(gc.cell_leakage_w, wc.cell_leakage_w, NW_PER_W)
        assert [lk.when for lk in gc.leakages] == [lk.when for lk in wc.leakages]
        for a, b in zip(gc.leakages, wc.leakages, strict=True):
            _same(a.power_w, b.power_w, NW_PER_W)
        assert gc.ff == wc.ff
        assert gc.user_attributes == {k: float(num(v)) for k, v in wc.user_attributes.items()}
        for gp, wp in zip(gc.pins, wc.pins, strict=True):
            assert (gp.name, gp.direction, gp.function, gp.clock) == (wp.name, wp.direction, wp.function, wp.clock)
            for attr, scale in (("rise_capacitance_f", PF_PER_F), ("fall_capacitance_f", PF_PER_F)):
                a, b = getattr(gp, attr), getattr(wp, attr)
                assert (a is None) == (b is None)
                if b is not None:
                    _same(a, b, scale)
            for attr in ("min_pulse_width_high", "min_pulse_width_low"):
                a, b = getattr(gp, attr), getattr(wp, attr)
                assert (a is None) == (b is None)
                if b is not None:
                    assert a.variable_1 == b.variable_1
                    for x, y in zip((*a.index_1, *a.values), (*b.index_1, *b.values), strict=True):
                        _same(x, y, NS_PER_S)
            assert len(gp.timings) == len(wp.timings)
            for gt, wt in zip(gp.timings, wp.timings):
                assert ((gt.related_pin, gt.timing_type, gt.timing_sense)
                        == (wt.related_pin, wt.timing_type, wt.timing_sense))
                assert set(gt.tables) == set(wt.tables)
                for k in wt.tables:
                    _same_table(gt.tables[k], wt.tables[k])


def test_units_converted(written):
    """Expected lines: made_up_library's SI values (in the comments) converted F -> pF, s -> ns,
    W -> nW, 7 significant digits, small values kept."""
    text = written[1].read_text()
    assert "rise_capacitance : 0.002391235;" in text       # 2.3912345e-15 F
    assert "fall_capacitance : 0.0022141;" in text         # 2.2141e-15 F
    assert 'index_1("0.0073, 0.02312346, 0.061, 0.17, 0.49, 1.3, 3.61");' in text   # s -> ns
    assert 'index_2("0.00051, 0.0013104, 0.0034345, 0.0090016, 0.0235923, 0.0618331, 0.1620583");' in text
    assert "value : 3.2e-12;" in text                      # 3.2e-21 W: never rounded to 0
    assert "cell_leakage_power : 0.005326682;" in text     # 5.3266821e-12 W
    assert 'values("0.1686861, 0.8333333, 2.5");' in text     # min pulse widths, ns, as the kit writes them
    assert 'values("0.2082325, 0.84, 2.6");' in text and 'index_1("0.011, 0.5, 1.5");' in text
    # cell_rise of inv_1 at (7.3 ps, 0.51 fF): 20.123456 ps + 0.31 * 7.3 ps + 7123.4567 * 0.51 fF
    # = 20.123456 + 2.263 + 3.63296292 ps = 26.01941892 ps
    assert 'values("0.02601942, ' in text
    assert num(-0.0) == "0" and num(1.23456789e-20) == "1.234568e-20"


def test_conventions_of_the_text(written):
    lib, path = written
    text = path.read_text()
    assert lint_library(text) == []
    head = text[:text.index("cell (")]
    for attr in ('time_unit : "1ns";', 'capacitive_load_unit(1, "pf");', 'leakage_power_unit : "1nW";',
                 'delay_model : "table_lookup";', "slew_derate_from_library : 1;",
                 "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
                 "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;", "nom_voltage : 0.8;",
                 'default_operating_conditions : "tt_027C_0v80";', 'voltage_map("VPWR", 0.8);',
                 "define(utflip_qcrit_min_1to0_fc, cell, float);", 'lu_table_template ("del_1_7_7")',
                 'lu_table_template ("vio_3_3_1")', 'lu_table_template ("constraint_3_0_1")'):
        assert attr in head, attr
    assert "normalized_voltage" not in text
    # every table (inv_1 4, buf_1 4, nand2_1 8, dfxtp_1 4 + setup 2 + hold 2) and the 2 templates;
    # index_1 also in the two min_pulse_width tables and their template
    assert text.count("index_2(") == 4 + 4 + 8 + 4 + 2 * 2 + 2
    assert text.count("index_1(") == 4 + 4 + 8 + 4 + 2 * 2 + 2 + 2 + 1
    assert 'ff ("IQ", "IQ_N") {' in text and 'next_state : "D";' in text and 'clocked_on : "CLK";' in text
    assert 'function : "(!A) | (!B)";' in text and 'clock : "true";' in text


def test_pg_pins_as_the_kit_writes_them(written, kit):
    """Each cell's pg_pin groups hold the kit's pg_type, voltage_name and bias/connection attributes
    (the kit's Liberty read in place for dfxtp_1)."""
    kit_lib = Liberty(kit.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    ours = Liberty(written[1])

    def pg(group):
        return {g.args[0]: {k: v[0][0] for k, v in g.attrs.items()} for g in group.subgroups("pg_pin")}
    want = pg(kit_lib.cell("sky130_fd_sc_hd__dfxtp_1"))
    for cell in written[0].cells:
        assert pg(ours.cell(cell.full_name)) == want


def test_left_out_leakage_and_constraints_are_not_written(tmp_path):
    """A library as `utflip liberty` writes it (leftout.written_cell: no setup or hold group, no
    leakage): the file holds none of them, reads back as written, and OpenSTA and Yosys read it."""
    from utflip.liberty.leftout import written_cell
    lib = made_up_library()
    cut = Library(lib.op, tuple(written_cell(c, lib.op.netlist) for c in lib.cells))
    assert all(c.cell_leakage_w is None and not c.leakages for c in cut.cells)
    path = write_library(cut, tmp_path)
    text = path.read_text()
    for word in ("leakage_power ()", "cell_leakage_power", "setup_rising", "hold_rising", "vio_3_3_1"):
        assert word not in text, word
    got = read_library(path)
    assert [(c.name, c.leakages, c.cell_leakage_w) for c in got.cells] == [(c.name, (), None) for c in cut.cells]
    pins = {p.name: p for p in next(c for c in got.cells if c.name == "dfxtp_1").pins}
    assert pins["D"].timings == () and pins["CLK"].min_pulse_width_high is not None
    assert check_library(path) == [] and check_yosys_reads(path, tmp_path) == []


def test_opensta_and_yosys_read_it(written, tmp_path):
    assert check_library(written[1]) == []
    assert check_yosys_reads(written[1], tmp_path) == []


def test_a_broken_library_is_reported(written, tmp_path):
    text = written[1].read_text()
    unquoted = tmp_path / "unquoted.lib"
    unquoted.write_text(text.replace('function : "(!A)";', "function : !A;", 1))
    assert any("function not quoted" in p for p in check_library(unquoted))
    late = tmp_path / "late.lib"
    assert text.endswith("    }\n}\n")
    late.write_text(text[:-2] + "    nom_voltage : 0.8;\n}\n")
    assert check_library(late) == ["library-level nom_voltage after the first cell"]
    undeclared = tmp_path / "undeclared.lib"
    undeclared.write_text(text.replace("define(utflip_qcrit_min_0to1_fc, cell, float);\n", ""))
    assert any("utflip_qcrit_min_0to1_fc not declared" in p for p in check_library(undeclared))
    split = tmp_path / "split.lib"
    split.write_text(text.replace('values("0.1686861, ', 'values("0.1686861\n, '))
    assert any("newline inside" in p for p in check_library(split))
    no_next = tmp_path / "no_next.lib"
    no_next.write_text(text.replace('next_state : "D";', ""))
    assert "ff group without next_state" in check_library(no_next)


def test_zero_and_negative_values_print_plainly():
    assert [num(x) for x in (0.0, -3.3e-2, 1e-3, 123456789.0)] == ["0", "-0.033", "0.001", "1.234568e+08"]
    assert not math.isnan(float(num(1e-30)))
    with pytest.raises(ValueError):
        quote_inside = Cell("inv_1", 1.0, (Pin("Y", "output", function='"A'),), (), 0.0)
        library_text(Library(OperatingPoint("tt", 0.8, 27.0), (quote_inside,)))
