"""Storage-node discovery (utflip/storage.py) against the expected sets in
tests/cases/storage_nodes.json: per cell, each latch's storage-node pair, hold level and struck nets
with their nfets and pfets, and a note naming the devices of the kit's .subckt text the latch rests
on. The file came in with the first storage.py; how its sets were first produced is not recorded."""

import json
from pathlib import Path

import pytest

from utflip.kit import find_kit
from utflip.netlist import read_cell
from utflip.roles import pin_roles
from utflip.storage import find_latches

EXPECTED = json.loads((Path(__file__).parent / "cases" / "storage_nodes.json").read_text())


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_latches_match_the_expected_sets(cell):
    got = find_latches(read_cell(find_kit().cell_spice, cell), pin_roles(cell))
    got_map = {
        l.storage_nodes: (dict(l.hold),
                          {p.net: {"nfet": list(p.nfets), "pfet": list(p.pfets)} for p in l.struck_points})
        for l in got}
    exp_map = {tuple(l["storage_nodes"]): (l["hold"], l["struck_points"]) for l in EXPECTED[cell]}
    assert got_map == exp_map


def test_dfxtp_1_master_and_slave_hold_conditions():
    latches = find_latches(read_cell(find_kit().cell_spice, "dfxtp_1"), pin_roles("dfxtp_1"))
    holds = {l.storage_nodes: dict(l.hold) for l in latches}
    assert holds[("a_466_413#", "a_634_159#")] == {"CLK": 1}
    assert holds[("a_1059_315#", "a_891_413#")] == {"CLK": 0}
    slave = next(l for l in latches if "a_891_413#" in l.storage_nodes)
    assert "a_975_413#" in {p.net for p in slave.struck_points}


def test_stack_nodes_held_by_reset_have_no_strike_direction():
    """dfrtp_2: a_805_47# and a_1462_47# sit on VGND through the RESET_B nfets (on at RESET_B=1):
    never high, so no 1to0 strike applies to them."""
    latches = find_latches(read_cell(find_kit().cell_spice, "dfrtp_2"), pin_roles("dfrtp_2"))
    points = {p.net: p for l in latches for p in l.struck_points}
    for net in ("a_805_47#", "a_1462_47#"):
        assert points[net].tied_to == "VGND" and points[net].directions == ()
    assert points["a_639_47#"].directions == ("1to0",)
