"""The cells that drive the registers (utflip/glitch/drivers.py, issue 12 item 1): a small netlist
written in the kit's cells, not synthesised (tests/cases/drivers_small.v), against the drivers its
five instances connect (listed in the test's docstring); the project's always-on design
synthesised by Yosys onto sky130_fd_sc_hd (the kit's Liberty read in place) and every non-clock
register pin accounted for."""

from __future__ import annotations

from pathlib import Path

import pytest

from utflip.errors import UtflipError
from utflip.glitch.drivers import PORT, PROJECT_DESIGN, combinational_drivers, drivers_of

CASES = Path(__file__).parent / "cases"


def test_small_mapped_netlist(kit, tmp_path):
    """nand2_1 drives r0.D and r2.GATE_N (data 1, gate 1), inv_1 r1.D, the port rst_n r0.RESET_B,
    the register dfrtp_2 r2.D; the clocks are not counted."""
    got = {d.driver: d for d in drivers_of(CASES / "drivers_small.v", kit, tmp_path, False)}
    assert {k: (v.pins, v.roles, v.register) for k, v in got.items()} == {
        "nand2_1": (2, {"data": 1, "gate": 1}, False), "inv_1": (1, {"data": 1}, False),
        PORT: (1, {"reset": 1}, False), "dfrtp_2": (1, {"data": 1}, True)}
    assert combinational_drivers(list(got.values())) == ["nand2_1", "inv_1"]


def test_rtl_without_synth_is_refused(kit, tmp_path):
    with pytest.raises(UtflipError, match="--synth"):
        drivers_of(PROJECT_DESIGN, kit, tmp_path, False)


def test_project_design(kit, tmp_path):
    """Every non-clock pin of its registers counted once: 8 edfxtp_1 (D, DE), 8 dfrtp_2 (D,
    RESET_B), dfxtp_1 and dfxtp_4 (D), sdfxtp_1 (D, SCD, SCE), 4 dlxbn_1 (D, GATE_N), dlclkp_1
    (GATE): 46; the drivers include inverters, NAND, NOR and a mux, and no register kind is missing."""
    got = drivers_of(None, kit, tmp_path, False)
    assert sum(d.pins for d in got) == 16 + 16 + 2 + 3 + 8 + 1
    comb = combinational_drivers(got)
    assert {"inv_1", "nand2_1", "nor2_1", "mux2_1"} <= set(comb)
    assert next(d for d in got if d.driver == PORT).roles["reset"] == 8
