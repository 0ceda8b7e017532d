"""A pin's `capacitance` in a written library: the larger of its rise and fall capacitance
(model.Pin.capacitance_f), as written, as read back, as the definitional check (checks.py) judges
it and as the entry check (entries.py) compares it with ngspice. Each on unequal rise and fall
values in both orders, so that the smaller one in its place fails; and the committed libraries
with the smaller value planted into every input pin."""

from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace
from typing import NamedTuple

import pytest

from test_liberty_writer import made_up_library
from utflip.gates import liberty_entry_ok
from utflip.liberty import entries
from utflip.liberty.checks import CAPACITANCE_REL, capacitance_checks, capacitance_mismatches
from utflip.liberty.entries import _flop_keys, _pin_point, capacitance_point, is_capacitance_point
from utflip.liberty.model import Cell, Library, OperatingPoint, Pin
from utflip.liberty.readback import read_library
from utflip.liberty.writer import PF_PER_F, library_text, num, write_library

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted((ROOT / "docs" / "sample" / "liberty").glob("*.lib"))
V18 = ROOT / "docs" / "sample" / "liberty" / "utflip_sky130_fd_sc_hd__tt_025C_1v80.lib"
BIG_F, SMALL_F = 2.2e-15, 2.0e-15          # 10 % apart: past the entry gate (5 %) either way
ORDERS = pytest.mark.parametrize("rise_f,fall_f", [(BIG_F, SMALL_F), (SMALL_F, BIG_F)],
                                 ids=["rise_larger", "fall_larger"])


def _one_pin_library(rise_f: float, fall_f: float) -> Library:
    inv = made_up_library().cells[0]
    pins = (replace(inv.pins[0], rise_capacitance_f=rise_f, fall_capacitance_f=fall_f), inv.pins[1])
    return Library(OperatingPoint("tt", 0.8, 27.0), (replace(inv, pins=pins),))


def _set_capacitance(text: str, pick) -> str:
    """The library text with every input pin's `capacitance` replaced by pick(rise, fall) (pF as
    printed)."""
    def one(m: re.Match) -> str:
        body = m.group(0)
        if 'direction : "input"' not in body:
            return body
        r = float(re.search(r"\n\s*rise_capacitance : ([-0-9.eE+]+);", body).group(1))
        f = float(re.search(r"\n\s*fall_capacitance : ([-0-9.eE+]+);", body).group(1))
        return re.sub(r"(\n\s*capacitance : )[-0-9.eE+]+;", lambda c: f"{c.group(1)}{num(pick(r, f))};", body, count=1)
    return re.sub(r'\n {8}pin \("\w+"\) \{.*?\n {8}\}', one, text, flags=re.S)


# -- written and read back ----------------------------------------------------------------------
@ORDERS
def test_written_capacitance_is_the_larger(tmp_path, rise_f, fall_f):
    lib = _one_pin_library(rise_f, fall_f)
    assert lib.cells[0].pins[0].capacitance_f == BIG_F
    assert re.findall(r"\n\s*capacitance : ([^;]+);", library_text(lib)) == [num(BIG_F * PF_PER_F)]
    pin = read_library(write_library(lib, tmp_path)).cells[0].pins[0]
    assert pin.file_capacitance_f == pytest.approx(BIG_F, rel=1e-12, abs=0)
    assert pin.capacitance_f == pytest.approx(BIG_F, rel=1e-12, abs=0)


def test_a_pin_without_capacitances_has_none():
    assert Pin("Y", "output").capacitance_f is None
    assert Pin("A", "input", None, 1.0e-15).capacitance_f == 1.0e-15


# -- the definitional check -----------------------------------------------------------------------
@ORDERS
def test_definition_check_passes_the_larger_fails_the_smaller(tmp_path, rise_f, fall_f, capsys):
    good = write_library(_one_pin_library(rise_f, fall_f), tmp_path)
    assert capacitance_mismatches(read_library(good)) == (1, [])
    assert capacitance_checks(good)
    bad = tmp_path / "smaller" / good.name
    bad.parent.mkdir()
    bad.write_text(_set_capacitance(good.read_text(), min))
    judged, mism = capacitance_mismatches(read_library(bad))
    assert judged == 1 and [(m.cell, m.pin) for m in mism] == [("inv_1", "A")]
    assert mism[0].capacitance_f == pytest.approx(SMALL_F, rel=1e-12, abs=0)
    lines: list[str] = []
    assert not capacitance_checks(bad, lines)
    assert lines[0].startswith("FAIL ") and "inv_1/A" in lines[0] and lines[0] in capsys.readouterr().out


def test_definition_check_tolerance_and_missing(tmp_path):
    """Within CAPACITANCE_REL of the larger passes, twice it fails; a file without `capacitance`
    fails; a library without input pins judges nothing and fails."""
    path = write_library(_one_pin_library(BIG_F, SMALL_F), tmp_path)
    pin = read_library(path).cells[0].pins[0]
    for factor, ok in ((1 + CAPACITANCE_REL / 2, True), (1 + 2 * CAPACITANCE_REL, False),
                       (1 - 2 * CAPACITANCE_REL, False)):
        lib = Library(OperatingPoint("tt", 0.8, 27.0), (Cell("inv_1", 1.0, (
            replace(pin, file_capacitance_f=pin.capacitance_f * factor),), (), 0.0),))
        assert (capacitance_mismatches(lib)[1] == []) is ok
    missing = tmp_path / "missing" / path.name
    missing.parent.mkdir()
    missing.write_text(re.sub(r"\n\s*capacitance : [-0-9.eE+]+;", "", path.read_text()))
    assert read_library(missing).cells[0].pins[0].file_capacitance_f is None
    assert not capacitance_checks(missing)
    assert capacitance_mismatches(Library(OperatingPoint("tt", 0.8, 27.0), ())) == (0, [])


# -- the entry check against ngspice --------------------------------------------------------------
@ORDERS
@pytest.mark.parametrize("written", ["larger", "smaller"])
def test_entry_point_against_the_larger_of_ngspice(rise_f, fall_f, written):
    """ngspice's rise and fall in either order: the file's `capacitance` is compared with the
    larger; the larger written passes, the smaller fails."""
    pin = Pin("A", "input", rise_f, fall_f, file_capacitance_f=BIG_F if written == "larger" else SMALL_F)
    p = capacitance_point("inv_1", pin, "A capacitance", rise_f, fall_f)
    assert p.ngspice == BIG_F and p.library == pin.file_capacitance_f and is_capacitance_point(p)
    assert liberty_entry_ok(p.err_pct) is (written == "larger")
    assert not liberty_entry_ok(capacitance_point("inv_1", Pin("A", "input", rise_f, fall_f), "x", rise_f,
                                                  fall_f).err_pct)   # no `capacitance` in the file: NaN fails


class _Arc(NamedTuple):
    input: str
    output: str


@ORDERS
def test_gate_entry_points_include_capacitance(monkeypatch, tmp_path, rise_f, fall_f):
    """combinational_points (its runs replaced by made-up points): A's rise, fall and `capacitance`
    comparisons, the last against the larger of the run's two."""
    inv = read_library(write_library(_one_pin_library(BIG_F, SMALL_F), tmp_path)).cells[0]
    arc = _Arc("A", "Y")
    func = SimpleNamespace(arcs=lambda: [arc])

    def point(s, c):
        return SimpleNamespace(transition_s=s, load_f=c, value=lambda name: 1e-10, caps=(rise_f, fall_f))

    def run_lines(w, lines, jobs, extra):
        return [[point(s, c) for s, c in pts] for _, pts in lines], [[1e-11, 1e-11]]
    for name, fn in (("read_cell", lambda spice, name: None), ("cell_function", lambda net: func),
                     ("cell_layout", lambda *a: None), ("run_lines", run_lines),
                     ("pin_arcs", lambda f: {"A": arc}), ("point_capacitance", lambda p, vdd: p.caps)):
        monkeypatch.setattr(entries, name, fn)
    pts = [p for p in entries.combinational_points(SimpleNamespace(cell_spice=None), inv,
                                                    OperatingPoint("tt", 0.8, 27.0), tmp_path, 1)
           if p.entry == "pin_capacitance"]
    assert [p.where.split(") ")[-1] for p in pts] == ["rise", "fall", "capacitance"]
    assert [p.ngspice for p in pts] == [rise_f, fall_f, BIG_F]
    assert pts[2].library == pytest.approx(BIG_F, rel=1e-12, abs=0) and liberty_entry_ok(pts[2].err_pct)


def _flop_done(dff: Cell, caps: tuple[float, float, float, float], widths: tuple[float, float]) -> tuple[dict, float]:
    """Made-up results for every key of the flop's check: pin capacitances (CLK rise, fall, D rise,
    fall), each pulse width the larger of the two captured values' widths (rise, fall: what
    constraints.pulse_width gives, test_extremes.py) and constraints of 1 ns."""
    keys, load = _flop_keys(dff)
    q = SimpleNamespace(rise_delay_s=1e-10, fall_delay_s=1e-10, rise_transition_s=1e-10, fall_transition_s=1e-10)
    c = SimpleNamespace(clk_rise_f=caps[0], clk_fall_f=caps[1], d_rise_f=caps[2], d_fall_f=caps[3])
    done = {}
    for k in keys:
        if k[0] == "s":
            done[k] = SimpleNamespace(value_s=1e-9)
        elif k[0] == "w":
            done[k] = SimpleNamespace(width_s=max(widths))
        else:
            done[k] = q if k[0] == "q" else c
    return done, load


@ORDERS
def test_flop_entry_points_include_capacitance(tmp_path, rise_f, fall_f):
    """CLK with rise and fall in the given order, D in the other: each pin's `capacitance`
    comparison against its larger."""
    lib = made_up_library()
    dff = lib.cells[-1]
    pins = tuple(replace(p, rise_capacitance_f=a, fall_capacitance_f=b) if p.direction == "input" else p
                 for p, (a, b) in zip(dff.pins, ((rise_f, fall_f), (fall_f, rise_f), (None, None))))
    dff = read_library(write_library(Library(lib.op, (replace(dff, pins=pins),)), tmp_path)).cells[0]
    done, load = _flop_done(dff, (rise_f, fall_f, fall_f, rise_f), (1e-10, 1e-10))
    pts = [p for p in entries._flop_compare(dff, done, load) if is_capacitance_point(p)]
    assert [p.where.split()[0] for p in pts] == ["CLK", "D"]
    assert all(p.ngspice == BIG_F and liberty_entry_ok(p.err_pct) for p in pts)


# -- the committed libraries with the smaller value planted -----------------------------------------
@pytest.mark.parametrize("lib", LIBS, ids=[p.stem.split("__")[-1] for p in LIBS])
def test_committed_libraries_pass_planted_smaller_fails(tmp_path, lib):
    """Every input pin's `capacitance` of the committed library is the larger of its two; with the
    smaller planted into each, the definitional check fails on every pin whose two differ."""
    judged, bad = capacitance_mismatches(read_library(lib))
    assert judged >= 6 and bad == []
    planted = tmp_path / lib.name
    planted.write_text(_set_capacitance(lib.read_text(), min))
    pins = [p for c in read_library(planted).cells for p in c.pins if p.direction == "input"]
    differ = {(c.name, p.name) for c in read_library(lib).cells for p in c.pins
              if p.direction == "input" and p.rise_capacitance_f != p.fall_capacitance_f}
    judged, bad = capacitance_mismatches(read_library(planted))
    assert judged == len(pins) and {(m.cell, m.pin) for m in bad} == differ and differ
    assert not capacitance_checks(planted)
    larger = tmp_path / "larger" / lib.name
    larger.parent.mkdir()
    larger.write_text(_set_capacitance(lib.read_text(), max))
    assert capacitance_checks(larger)


def test_committed_inv1_against_ngspice_planted_smaller_fails(kit, cache_path, tmp_path):
    """inv_1's A at 1.8 V, 25 C: one run at the entry check's point (entries._pin_point); the
    committed `capacitance` within the entry gate of the larger of the run's rise and fall, the
    planted smaller one past it."""
    from utflip.liberty.combinational import cell_layout
    from utflip.liberty.function import cell_function
    from utflip.liberty.pincap import pin_arcs, pin_capacitance
    from utflip.liberty.runs import LibRunner
    from utflip.netlist import read_cell
    planted = tmp_path / V18.name
    planted.write_text(_set_capacitance(V18.read_text(), min))
    clean, bad = (next(c for c in read_library(p).cells if c.name == "inv_1") for p in (V18, planted))
    net = read_cell(kit.cell_spice, "inv_1")
    op = read_library(V18).op
    s, c = _pin_point(next(p for p in clean.pins if p.name == "Y").timings[0].tables["cell_rise"])
    r, f = pin_capacitance(LibRunner(kit, cache_path), kit, net, op, pin_arcs(cell_function(net))["A"], s, c,
                           cell_layout(kit, net, op, cache_path))
    assert r != f
    got = {name: capacitance_point("inv_1", next(p for p in cell.pins if p.name == "A"), "A capacitance", r, f)
           for name, cell in (("clean", clean), ("planted", bad))}
    assert liberty_entry_ok(got["clean"].err_pct), got["clean"]
    assert not liberty_entry_ok(got["planted"].err_pct), got["planted"]


def test_libcheck_prints_and_fails_on_the_smaller(monkeypatch, tmp_path, capsys):
    """`utflip libcheck --tools-only` (OpenSTA, Yosys and the path replaced by a pass): one line on
    the capacitances, FAIL and exit 1 with the smaller planted, pass and exit 0 on the committed
    library."""
    from utflip import cli
    from utflip.liberty import checks
    monkeypatch.setattr(checks, "tool_checks", lambda *a, **k: True)
    planted = tmp_path / V18.name
    planted.write_text(_set_capacitance(V18.read_text(), min))
    cache = ["--cache", str(tmp_path / "runs.sqlite")]
    assert cli.main(["libcheck", str(planted), "--tools-only", *cache]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith(f"FAIL {V18.name}: capacitance of 6 input pins") and out[-1].endswith("FAILED")
    assert cli.main(["libcheck", str(V18), "--tools-only", *cache]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith(f"pass {V18.name}: capacitance of 6 input pins") and out[-1].endswith("passed")


def test_kit_comparison_leaves_out_capacitance(monkeypatch):
    """The kit writes `capacitance` as the mean of its rise and fall values, not the larger:
    kit_points compares its rise and fall capacitances only."""
    from utflip.liberty import kitcompare
    pin = Pin("A", "input", BIG_F, SMALL_F, file_capacitance_f=(BIG_F + SMALL_F) / 2)
    pts = [entries.compare("pin_capacitance", "inv_1", "A (through A->Y) rise", BIG_F, BIG_F),
           capacitance_point("inv_1", pin, "A (through A->Y) capacitance", BIG_F, SMALL_F),
           capacitance_point("dfxtp_1", pin, "CLK capacitance at 1 ns, 1 fF", BIG_F, SMALL_F)]
    monkeypatch.setattr(kitcompare, "written_kit_cells", lambda kit, names, netlist: [SimpleNamespace(ff=None)])
    monkeypatch.setattr(kitcompare, "combinational_points", lambda *a, **k: pts)
    got = kitcompare.kit_points(None, ["inv_1"], "extracted", Path("."), 1)
    assert [p.where for p in got] == ["A (through A->Y) rise"]
