"""The committed libraries (docs/sample/liberty/): both operating points, read back from their
files, hold nothing leftout.py leaves out (no setup or hold table, no leakage: UNMET.md U26, U39)
and every input pin's `capacitance` is the larger of its rise and fall values.

Their entry checks against direct ngspice are not run here: `utflip libcheck` made the committed
check reports (docs/sample/liberty/check_report_*.md, each naming its command and commit), and CI
writes a library afresh from ngspice and checks that one (.ci/run)."""

from __future__ import annotations

from pathlib import Path

import pytest

from utflip.liberty.checks import capacitance_mismatches
from utflip.liberty.leftout import written_cell
from utflip.liberty.readback import read_library

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted((ROOT / "docs" / "sample" / "liberty").glob("*.lib"))
V18, V08 = "utflip_sky130_fd_sc_hd__tt_025C_1v80.lib", "utflip_sky130_fd_sc_hd__tt_027C_0v80.lib"


def test_both_operating_points_committed():
    assert [p.name for p in LIBS] == [V18, V08]


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem.split("__")[-1])
def test_committed_library_writes_nothing_left_out(lib):
    got = read_library(lib)
    assert [c.name for c in got.cells] == ["dfxtp_1", "inv_1", "buf_1", "nand2_1"]
    for cell in got.cells:
        assert written_cell(cell, got.op.netlist) == cell, cell.name
        assert not cell.leakages and cell.cell_leakage_w is None
    pins = {p.name: p for p in next(c for c in got.cells if c.name == "dfxtp_1").pins}
    assert pins["D"].timings == () and [tm.timing_type for tm in pins["Q"].timings] == ["rising_edge"]


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem.split("__")[-1])
def test_committed_capacitance_is_the_larger(lib):
    judged, bad = capacitance_mismatches(read_library(lib))
    assert judged == 6 and bad == []


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem.split("__")[-1])
def test_committed_library_read_by_opensta_and_yosys(lib, tmp_path):
    """OpenSTA reads it with no error and no warning; Yosys reads it (flow.check_library,
    check_yosys_reads); the full checks are in its committed check report."""
    from utflip.liberty.flow import check_library, check_yosys_reads
    assert check_library(lib) == [] and check_yosys_reads(lib, tmp_path) == []
