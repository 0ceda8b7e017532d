"""Diffusion areas and parasitic capacitors from Magic's extraction of the kit layouts (needs
$PDK_ROOT/sky130A and magic)."""

import shutil
import subprocess

import pytest

import utflip.extract as extract_mod
from utflip.errors import UtflipError
from utflip.extract import area_on_net_um2, capacitance_f, extract_drain_areas, extract_layout
from utflip.kit import find_kit
from utflip.netlist import read_cell

CELLS = ("dfxtp_1", "dfxtp_4", "dfrtp_2", "sdfxtp_1", "dlxbn_1", "dlclkp_1", "edfxtp_1")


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


def test_area_of_output_nfet_from_the_mag_rects(kit, cache):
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
    cached = extract_drain_areas(kit, cell, tmp_path)
    assert cached == first
    # read back from the cache, X23's area and perimeter on Q are still the ones computed from the
    # .mag file's rects (test_area_of_output_nfet_from_the_mag_rects: 0.26 um x 0.65 um = 0.169 um^2,
    # 1.82 um)
    assert cached["X23"].as_um2 == pytest.approx(0.169, rel=0.01)
    assert cached["X23"].ps_um == pytest.approx(1.82, rel=0.01)


def test_missing_magic_is_one_line_error(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(UtflipError, match="magic not found"):
        extract_drain_areas(kit, read_cell(kit.cell_spice, "dfxtp_1"), tmp_path)


# ---------------------------------------------------------------------------------------------
# Parasitic capacitors (extract_layout)

def test_capacitance_values_read_with_units():
    """ext2spice writes capacitors in fF with an 'f' suffix ('0.12813f'), zero as a bare '0'."""
    assert capacitance_f("0.12813f") == pytest.approx(0.12813e-15, rel=1e-6, abs=0)
    assert capacitance_f("4.2008f") == pytest.approx(4.2008e-15, rel=1e-6, abs=0)
    assert capacitance_f("0") == 0.0
    assert capacitance_f("3a") == pytest.approx(3e-18, rel=1e-6, abs=0)
    assert capacitance_f("1.5pF") == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    with pytest.raises(UtflipError, match="cannot read capacitance"):
        capacitance_f("12x")


def test_dfxtp_1_parasitics_on_plain_nets_with_plausible_total(kit, cache):
    cell = read_cell(kit.cell_spice, "dfxtp_1")
    layout = extract_layout(kit, cell, cache)
    assert layout.areas == extract_drain_areas(kit, cell, cache)  # same devices in both extractions
    deck_nets = set(cell.nets) | set(cell.signal_ports) | {"VPWR", "VGND"}
    for c in layout.caps:
        assert c.net_a in deck_nets and c.net_b in deck_nets, c
        assert c.net_a != c.net_b and not {c.net_a, c.net_b} <= {"VPWR", "VGND"}
        assert 0 < c.farads < 2e-15, c
    per_net = {n: layout.net_total_f(n) for n in cell.nets if n not in ("VPWR", "VGND")}
    print(f"dfxtp_1: {len(layout.caps)} capacitors, total {layout.total_f * 1e15:.2f} fF; "
          + ", ".join(f"{n} {f * 1e15:.2f}" for n, f in sorted(per_net.items(), key=lambda kv: -kv[1])[:5]))
    # Magic 8.3.629 gives 8.29 fF over 54 capacitors (0.37 fF on Q, 2.9 fF on the internal clock
    # a_27_47#); without the fringe-halo option ("extract no all") it gave ~90 times more.
    assert 4e-15 < layout.total_f < 16e-15
    assert 0.1e-15 < layout.net_total_f("Q") < 1e-15
    assert max(per_net.values()) < 5e-15
    extract_dir = cache / "extract" / "dfxtp_1"
    assert len(list(extract_dir.glob("*.spice"))) == 1, "the device-only extraction keeps its own cache"
    assert layout.spice.parent == cache / "extract_cap" / "dfxtp_1"
    # ext2spice writes every nonzero capacitor in fF ('0.0769f'), a zero one as '0'
    values = [ln.split()[3] for ln in layout.spice.read_text().splitlines() if ln.startswith("C")]
    assert all(v == "0" or v.endswith("f") for v in values) and any(v.endswith("f") for v in values)


def test_unknown_capacitor_net_is_one_line_error(kit, cache, tmp_path, monkeypatch):
    cell = read_cell(kit.cell_spice, "dfxtp_1")
    good = extract_layout(kit, cell, cache).spice
    bad = tmp_path / "bad.spice"
    bad.write_text(good.read_text() + "C999 a_1_1# Q 0.1f\n")
    monkeypatch.setattr(extract_mod, "parasitic_spice", lambda *args: bad)
    with pytest.raises(UtflipError, match=r"net 'a_1_1#', which is neither a net of the plain netlist"):
        extract_layout(kit, cell, cache)


def test_well_and_substrate_nets_map_to_their_rails(kit, cache, tmp_path, monkeypatch):
    """An unlabelled n-well (Magic names it w_n..#) carrying the pfet bodies goes to VPWR, Magic's
    substrate VSUBS to VGND."""
    cell = read_cell(kit.cell_spice, "dfxtp_1")
    plain = extract_layout(kit, cell, cache)
    before = {(c.net_a, c.net_b): c.farads for c in plain.caps}
    text = plain.spice.read_text().replace(" VPB ", " w_n38_261# ").replace(" VPB\n", " w_n38_261#\n")
    assert "VPB" not in text
    spice = tmp_path / "wells.spice"
    spice.write_text(text + "C998 VSUBS Q 0.05f\nC999 w_n38_261# Q 0.07f\n")
    monkeypatch.setattr(extract_mod, "parasitic_spice", lambda *args: spice)
    caps = {(c.net_a, c.net_b): c.farads for c in extract_layout(kit, cell, cache).caps}
    assert not any(n.startswith("w_n") or n in ("VPB", "VNB", "VSUBS") for pair in caps for n in pair)
    assert caps[("Q", "VGND")] == pytest.approx(before[("Q", "VGND")] + 0.05e-15, rel=1e-6, abs=0)
    assert caps[("Q", "VPWR")] == pytest.approx(before[("Q", "VPWR")] + 0.07e-15, rel=1e-6, abs=0)
