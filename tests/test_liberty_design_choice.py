"""utflip libcheck's design by the library's cells (utflip.liberty.designs, checks.tool_checks): a
library with a flip-flop is mapped with tests/cases/liberty_spine.v and gets the STA path check; one
without is mapped with tests/cases/liberty_comb.v and the path check's line says it was not run and
why (no pass: the last line and the report count it); a library the mapping cannot use fails.

PLAIN is a library from elsewhere: the issues' case c-plain-libcheck's copy of a library written by
`utflip liberty --netlist plain --vdd 1.8 --temp 25` at a66ea03 (inv_1, buf_1 and nand2_1; dfxtp_1
is written into no plain-netlist library, UNMET.md U2). GARBLED is it with every cell_fall group
renamed cell_fxll, as the case garbles it, which OpenSTA warns about. No ngspice runs here: on a
library with a flip-flop the path check is replaced by a stand-in that records what it was given.
OpenSTA (`sta`) and Yosys must be on PATH: without them these tests fail."""

from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from test_liberty_writer import made_up_library
from utflip import cli
from utflip.liberty import checks
from utflip.liberty.check_report import NOT_RUN, check_report_text
from utflip.liberty.designs import COMB_DESIGN, NO_PATH_REASON, SPINE_DESIGN, choose_design, flip_flops
from utflip.liberty.model import OperatingPoint
from utflip.liberty.readback import read_library
from utflip.liberty.writer import write_library

PLAIN = Path(__file__).parent / "fixtures" / "plain_libcheck" / "utflip_sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = "sky130_fd_sc_hd__"


def _made_up(tmp_path: Path, names: tuple[str, ...], netlist: str = "extracted") -> Path:
    """made_up_library's cells of names only, written into tmp_path."""
    full = made_up_library(OperatingPoint("tt", 1.8, 25.0, netlist))
    lib = dataclasses.replace(full, cells=tuple(c for c in full.cells if c.name in names))
    return write_library(lib, tmp_path / "_".join(names or ("none",)))


def _garbled(tmp_path: Path) -> Path:
    text = PLAIN.read_text()
    assert text.count("cell_fall (") == 4
    out = tmp_path / "garbled" / PLAIN.name
    out.parent.mkdir()
    out.write_text(text.replace("cell_fall (", "cell_fxll ("))
    return out


def _libcheck(lib: Path, tmp_path: Path, capsys) -> tuple[int, list[str]]:
    rc = cli.main(["libcheck", str(lib), "--tools-only", "--cache", str(tmp_path / "runs.sqlite"),
                   "--report", str(tmp_path / "report.md")])
    return rc, capsys.readouterr().out.splitlines()


# -- the rule ----------------------------------------------------------------------------------------

def test_the_design_follows_the_flip_flops_not_the_name_or_netlist(tmp_path):
    full = made_up_library(OperatingPoint("tt", 1.8, 25.0, "plain"))
    assert flip_flops(full) == ("dfxtp_1",)
    c = choose_design(full)
    assert (c.design, c.flops, c.path_check, c.why) == (SPINE_DESIGN, ("dfxtp_1",), True,
                                                        "flip-flop dfxtp_1 in the library")
    plain = read_library(PLAIN)
    assert [x.name for x in plain.cells] == ["inv_1", "buf_1", "nand2_1"] and plain.op.netlist == "plain"
    c = choose_design(plain)
    assert (c.design, c.flops, c.path_check, c.why) == (COMB_DESIGN, (), False, "no flip-flop in the library")
    # the same gates said to be extracted: the same choice (the netlist does not choose)
    assert choose_design(dataclasses.replace(plain, op=full.op)) == c
    assert choose_design(dataclasses.replace(full, cells=())).design == COMB_DESIGN
    # a given design replaces the file; the path check still follows the flip-flops
    given = tmp_path / "given.v"
    assert (choose_design(plain, given).design, choose_design(plain, given).path_check) == (given, False)
    assert choose_design(full, given).path_check and choose_design(full, given).why == "given with --design"
    assert COMB_DESIGN.is_file() and SPINE_DESIGN.is_file()


def test_mapping_problems_gate():
    lib = read_library(PLAIN)
    assert checks.mapping_problems(lib, {CELLS + "inv_1": 4, CELLS + "nand2_1": 3, CELLS + "buf_1": 0}) == []
    assert checks.mapping_problems(lib, {CELLS + "inv_1": 4, CELLS + "dfxtp_1": 1}) == [
        f"{CELLS}dfxtp_1 is no cell of the library"]
    assert checks.mapping_problems(lib, {CELLS + "inv_1": 1, "$_NOT_": 1}) == ["$_NOT_ is no cell of the library"]
    assert checks.mapping_problems(lib, {}) == ["no cell of the library in the mapped netlist"]
    assert checks.mapping_problems(lib, {CELLS + "inv_1": 0}) == ["no cell of the library in the mapped netlist"]


# -- the plain library and its garbled copy --------------------------------------------------------------

def test_plain_library_passes_the_tool_checks_path_check_not_run(tmp_path, capsys):
    rc, out = _libcheck(PLAIN, tmp_path, capsys)
    name = PLAIN.name
    assert rc == 0, out
    assert out == [
        f"pass {name}: capacitance of 4 input pins = max(rise_capacitance, fall_capacitance)",
        f"pass {name}: OpenSTA reads it",
        f"pass {name}: Yosys reads it",
        f"pass {name}: Yosys maps liberty_comb.v (no flip-flop in the library) onto 4 inv_1, 3 nand2_1",
        f"{NOT_RUN} {name}: STA arrival at the capture D against ngspice: {NO_PATH_REASON}",
        "libcheck libraries=1 passed; 1 check not run (see the 'not run' lines)"]
    report = (tmp_path / "report.md").read_text()
    assert out[4] in report and "1 check not run:" in report and "Such a check is no pass" in report


def test_garbled_copy_fails(tmp_path, capsys):
    rc, out = _libcheck(_garbled(tmp_path), tmp_path, capsys)
    assert rc == 1, out
    sta = [ln for ln in out if "OpenSTA reads it" in ln]
    assert len(sta) == 1 and sta[0].startswith("FAIL ") and "missing cell_fall" in sta[0]
    assert out[-1].startswith("libcheck libraries=1 FAILED")


def test_report_without_a_not_run_line_says_nothing_of_it():
    text = check_report_text(["pass x: OpenSTA reads it"], {}, "libcheck libraries=1 passed")
    assert "not run" not in text


# -- a library with a flip-flop: the spine and the path check ----------------------------------------------

class _PathReached(Exception):
    pass


def test_flop_library_maps_the_spine_and_runs_the_path_check(tmp_path, monkeypatch):
    """The made-up four cells: liberty_spine.v maps onto 13 dfxtp_1 and gates, then the path check is
    called on that netlist (here a stand-in that stops there, so no ngspice runs)."""
    got = {}

    def reached(lib_path, mapped_netlist, *args, **kwargs):
        got["netlist"] = Path(mapped_netlist).read_text()
        raise _PathReached
    monkeypatch.setattr(checks, "compare_path", reached)
    lib = _made_up(tmp_path, ("dfxtp_1", "inv_1", "buf_1", "nand2_1"), netlist="plain")
    lines = []
    with pytest.raises(_PathReached):
        checks.tool_checks(None, lib, None, tmp_path / "runs.sqlite", tmp_path / "work", lines)
    assert [ln.split(": ", 1)[1].split(" (")[0] for ln in lines] == [
        "OpenSTA reads it", "Yosys reads it", "Yosys maps liberty_spine.v"]
    assert all(ln.startswith("pass ") for ln in lines), lines
    assert "(flip-flop dfxtp_1 in the library) onto 13 dfxtp_1, " in lines[2]
    assert got["netlist"].count(f"{CELLS}dfxtp_1 ") == 13


# -- a library the mapping cannot use fails --------------------------------------------------------------

@pytest.mark.parametrize("names", [("buf_1",), ("inv_1", "nand2_1"), ("dfxtp_1",), ("dfxtp_1", "buf_1")],
                         ids=lambda n: "+".join(n))
def test_library_with_no_usable_cells_fails_the_yosys_step(names, tmp_path):
    """A buffer alone, or two gates (ABC refuses a library of fewer than three gate types), with or
    without a flip-flop: the chosen design does not map, the line FAILs and no path line follows."""
    lib = _made_up(tmp_path, names)
    lines = []
    assert checks.tool_checks(None, lib, None, tmp_path / "runs.sqlite", tmp_path / "work", lines) is False
    design = "liberty_spine.v" if "dfxtp_1" in names else "liberty_comb.v"
    assert lines[-1].startswith(f"FAIL {lib.name}: Yosys maps {design} "), lines
    assert not any("STA arrival" in ln for ln in lines)


def test_library_with_no_cell_fails(tmp_path, capsys):
    lib = _made_up(tmp_path, ())
    rc, out = _libcheck(lib, tmp_path, capsys)
    assert rc == 1 and out[-1].startswith("libcheck libraries=1 FAILED"), out
    assert any(ln.startswith(f"FAIL {lib.name}: Yosys maps liberty_comb.v ") for ln in out), out


def test_design_mapped_onto_no_cell_fails(tmp_path):
    """A given design of wires only maps onto no cell of the library: a FAIL, not a pass."""
    wires = tmp_path / "wires.v"
    wires.write_text("module wires (input a, output y);\n  assign y = a;\nendmodule\n")
    lines = []
    assert checks.tool_checks(None, PLAIN, wires, tmp_path / "runs.sqlite", tmp_path / "work", lines) is False
    assert lines[-1] == (f"FAIL {PLAIN.name}: Yosys maps wires.v (given with --design) onto no cell: "
                         "no cell of the library in the mapped netlist")


def test_yosys_warning_in_the_mapping_fails(tmp_path):
    """A logic loop through the library's cells, which check -assert cannot see through blackboxes:
    Yosys warns, and the warning fails the mapping."""
    loop = tmp_path / "loop.v"
    loop.write_text("module loop (input a, output y);\n  assign y = ~(a & y);\nendmodule\n")
    lines = []
    assert checks.tool_checks(None, PLAIN, loop, tmp_path / "runs.sqlite", tmp_path / "work", lines) is False
    assert lines[-1].startswith(f"FAIL {PLAIN.name}: Yosys maps loop.v (given with --design): yosys map.ys warned: "
                                "Yosys: Warning: found logic loop"), lines
