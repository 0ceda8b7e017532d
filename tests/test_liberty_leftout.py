"""utflip/liberty/leftout.py: what every library leaves out (UNMET.md U26, U39, U2), on the kit's
own cells (read in place) and on made-up ones: no left-out entry is characterised, written,
expected by the entry check or compared with the kit, and a cell left out as a whole is refused."""

from __future__ import annotations

import pytest

from utflip.errors import UtflipError
from utflip.liberty.entries import ENTRY_TYPES, expected_entries
from utflip.liberty.kitcompare import kit_cells, written_kit_cells
from utflip.liberty.leftout import (LEFT_OUT, check_cell_written, left_out, left_out_lines, written,
                                    written_cell)
from utflip.liberty.library import check_cells, default_cells

CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


def test_every_left_out_entry_is_an_entry_type_with_its_unmet_row():
    from pathlib import Path
    unmet = (Path(__file__).resolve().parents[1] / "UNMET.md").read_text()
    for lo in LEFT_OUT:
        assert set(lo.entries) <= set(ENTRY_TYPES) | {"cell"}
        row = next(ln for ln in unmet.splitlines() if ln.startswith(f"| {lo.unmet} |"))
        assert "left out" in row and (lo.cell == "*" or lo.cell in row), lo.unmet


@pytest.mark.parametrize("netlist", ["extracted", "plain"])
def test_what_is_left_out(netlist):
    for e in CONSTRAINTS:
        assert not written("dfxtp_1", e, netlist) and left_out("dfxtp_1", e, netlist).unmet == "U26"
    for c in ("dfxtp_1", "inv_1", "buf_1", "nand2_1"):
        assert not written(c, "leakage", netlist)
    for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin_capacitance"):
        assert written("inv_1", e, netlist) and written("nand2_1", e, netlist)
    for e in ("cell_rise", "min_pulse_width_high", "min_pulse_width_low", "pin_capacitance"):
        assert written("dfxtp_1", e, netlist) == (netlist == "extracted")


def test_a_cell_left_out_as_a_whole_is_refused(kit):
    assert default_cells("extracted") == ["dfxtp_1", "inv_1", "buf_1", "nand2_1"]
    assert default_cells("plain") == ["inv_1", "buf_1", "nand2_1"]
    with pytest.raises(UtflipError, match="dfxtp_1: left out of every library on the plain netlist.*U2"):
        check_cell_written("dfxtp_1", "plain")
    with pytest.raises(UtflipError, match="U2"):
        check_cells(kit, ["inv_1", "dfxtp_1"], "plain")
    check_cells(kit, ["inv_1", "dfxtp_1"], "extracted")
    lines = left_out_lines(["dfxtp_1", "inv_1"], "plain")
    assert any("U2" in ln and "dfxtp_1: the cell" in ln for ln in lines)
    assert any("U39" in ln and "dfxtp_1, inv_1: leakage" in ln for ln in lines)


def test_the_kits_cells_as_written(kit):
    """The kit's dfxtp_1 has setup, hold and leakage; as written on the extracted layout none is
    left, and CLK->Q and the pulse widths stay; on the plain netlist the flop is gone."""
    inv, dff = kit_cells(kit, ["inv_1", "dfxtp_1"])
    assert dff.leakages and {tm.timing_type for p in dff.pins for tm in p.timings} >= {"setup_rising", "hold_rising"}
    w = written_cell(dff, "extracted")
    pins = {p.name: p for p in w.pins}
    assert pins["D"].timings == () and not w.leakages and w.cell_leakage_w is None
    assert [tm.timing_type for tm in pins["Q"].timings] == ["rising_edge"] and pins["CLK"].min_pulse_width_high
    assert written_cell(dff, "plain") is None
    assert [c.name for c in written_kit_cells(kit, ["inv_1", "dfxtp_1"], "plain")] == ["inv_1"]
    want = expected_entries([written_cell(inv, "extracted"), w], "extracted")
    assert {e for e, c in want if c == "dfxtp_1"} == set(ENTRY_TYPES) - set(CONSTRAINTS) - {"leakage"}
    assert {e for e, c in want if c == "inv_1"} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                  "pin_capacitance"}
