"""Diffusion areas from Magic's extraction of the kit layouts (needs $PDK_ROOT/sky130A and magic)."""

import shutil
import subprocess

import pytest

from utflip.errors import UtflipError
from utflip.extract import area_on_net_um2, extract_drain_areas
from utflip.kit import find_kit
from utflip.netlist import read_cell

CELLS = ("dfxtp_1", "dfxtp_4", "dfrtp_2", "sdfxtp_1", "dlxbn_1", "dlclkp_1", "edfxtp_1")

pytestmark = pytest.mark.skipif(shutil.which("magic") is None, reason="magic not on PATH")


@pytest.fixture(scope="module")
def kit():
    return find_kit()


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("cache")


@pytest.mark.parametrize("name", CELLS)
def test_every_device_matched_with_plausible_areas(kit, cache, name):
    cell = read_cell(kit.cell_spice, name)
    areas = extract_drain_areas(kit, cell, cache)
    assert set(areas) == {d.name for d in cell.devices}
    for dev in cell.devices:
        a = areas[dev.name]
        for area in (a.ad_um2, a.as_um2):
            assert 0.02 < area < 2.0, (name, dev.name, a)
        for perim in (a.pd_um, a.ps_um):
            assert 0.3 < perim < 10.0, (name, dev.name, a)
        assert area_on_net_um2(areas, dev, dev.drain) == a.ad_um2
        assert area_on_net_um2(areas, dev, dev.source) == a.as_um2
    assert not list(kit.mag_dir.glob("*.ext")), "extraction must not write into the kit"


def test_hand_derived_area_of_output_nfet(kit, cache):
    cell = read_cell(kit.cell_spice, "dfxtp_1")
    areas = extract_drain_areas(kit, cell, cache)
    # X23 is the Q output nfet (gate a_1059_315#, W=0.65, drain=VGND, source=Q in the plain netlist;
    # Magic's extraction lists it with drain and source the other way round).
    dev = cell.device("X23")
    assert (dev.gate, dev.drain, dev.source, dev.w_um) == ("a_1059_315#", "VGND", "Q", 0.65)
    # In sky130_fd_sc_hd__dfxtp_1.mag ("magscale 1 2": one internal unit = 0.005 um) its gate is
    # "scnmos rect 1355 47 1385 177" (W = 130 units = 0.65 um) and the diffusion right of it, on Q, is
    # the union of "ndiff rect 1385 164 1437 177", "ndiff rect 1385 130 1395 164",
    # "ndiffc rect 1395 130 1429 164", "ndiff rect 1429 130 1437 164", "ndiff rect 1385 96 1437 130",
    # "ndiff rect 1385 62 1395 96", "ndiffc rect 1395 62 1429 96", "ndiff rect 1429 62 1437 96",
    # "ndiff rect 1385 47 1437 62": exactly the box x 1385..1437, y 47..177 = 52 x 130 units
    # = 0.26 um x 0.65 um = 0.169 um^2, perimeter 2 * (0.26 + 0.65) = 1.82 um.
    assert area_on_net_um2(areas, dev, "Q") == pytest.approx(0.169, rel=0.01)
    assert areas["X23"].ps_um == pytest.approx(1.82, rel=0.01)
    with pytest.raises(UtflipError):
        area_on_net_um2(areas, dev, "a_1059_315#")


def test_second_call_served_from_cache(kit, tmp_path, monkeypatch):
    cell = read_cell(kit.cell_spice, "dfxtp_1")
    first = extract_drain_areas(kit, cell, tmp_path)
    assert len(list((tmp_path / "extract" / "dfxtp_1").glob("*.spice"))) == 1

    def no_run(*args, **kwargs):
        raise AssertionError("magic rerun despite cache")

    monkeypatch.setattr(subprocess, "run", no_run)
    assert extract_drain_areas(kit, cell, tmp_path) == first


def test_missing_magic_is_one_line_error(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(UtflipError, match="magic not found"):
        extract_drain_areas(kit, read_cell(kit.cell_spice, "dfxtp_1"), tmp_path)
