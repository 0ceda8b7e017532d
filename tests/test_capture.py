"""CLK-to-Q delay (utflip/capture.py): the table solver against ngspice, and ngspice's run checked
on its own (a real capture, a positive delay under half a phase).

dfxtp_1, tt, 27 C, at 1.0 V and 1.8 V, both output edges, default conditions (20-80 % input
transition capture.DEFAULT_SLEW_S, load decks.LOAD_F). Device tables for the solver are swept on
first use (two ngspice processes at a time) into the folder of the test run cache.
The extracted-layout variant of the ngspice deck (device AD/AS/PD/PS and Magic's parasitic
capacitors; needs magic) against the plain one: deck text and delay.
"""

import re
import tempfile
from pathlib import Path

import numpy as np
import pytest

from utflip.capture import (CaptureConditions, capture_stimulus, ngspice_capture,
                            prebuild_tables, render_capture, solver_capture)
from utflip.cellmodel import load_cell_model
from utflip.decks import PLAIN_NETLIST_NOTE
from utflip.extract import extract_layout
from utflip.liberty import Liberty, parse
from utflip.model import Corner
from utflip.ngspice import process_session
from utflip.solver_engine import SolverEngine

CLK_Q_BOUND = 0.05  # solver vs ngspice, relative (measured 0.2-0.5 %)


@pytest.fixture(scope="module")
def solver_engine(kit, cache_path):
    return SolverEngine(kit, cache_path)


@pytest.fixture(scope="module")
def dfxtp(kit):
    return load_cell_model(kit, "dfxtp_1")


@pytest.fixture(scope="module")
def dfxtp_layout(kit, cache_path, dfxtp):
    return extract_layout(kit, dfxtp.cell, cache_path.parent)


def test_stimulus_captures_the_opposite_value(dfxtp):
    """D holds 1 - bit through the first CLK pulse, changes, then CLK rises at the measured edge."""
    cond = CaptureConditions(Corner("tt", 1.8, 27.0))
    p, r = cond.t_phase_s, cond.ramp_s
    for bit in (0, 1):
        s = capture_stimulus(dfxtp.roles, bit, cond)
        t_clk, v_clk = np.array(s.pins["CLK"]).T
        t_d, v_d = np.array(s.pins["D"]).T
        assert s.arc.related_edge == "rise" and s.arc.output_edge == ("rise" if bit else "fall")
        assert np.interp(1.5 * p, t_clk, v_clk) == 1.8 and np.interp(1.5 * p, t_d, v_d) == (1 - bit) * 1.8
        assert np.interp(s.arc.t_edge_s - 0.1 * p, t_d, v_d) == bit * 1.8
        assert np.interp(s.arc.t_edge_s, t_clk, v_clk) == 0 and np.interp(s.arc.t_edge_s + r, t_clk, v_clk) == 1.8
        assert np.isclose(r * 0.6, cond.slew_s)  # 20-80 % of a linear ramp


@pytest.mark.slow
@pytest.mark.parametrize("vdd", [1.0, 1.8])
def test_clk_to_q_solver_vs_ngspice(kit, cache_path, solver_engine, dfxtp, vdd):
    cond = CaptureConditions(Corner("tt", vdd, 27.0))
    prebuild_tables(kit, dfxtp, cond.corner, cache_path.parent, jobs=2)
    for bit in (1, 0):
        ng = ngspice_capture(kit, dfxtp, bit, cond)
        so = solver_capture(solver_engine, dfxtp, bit, cond)
        # ngspice's run on its own: a real capture (Q moves from 1 - bit to bit after the edge), a
        # positive delay under half a phase
        assert ng.delay_s > 0
        assert abs(ng.output_before_v - (1 - bit) * vdd) < 0.05 * vdd
        assert abs(ng.output_end_v - bit * vdd) < 0.05 * vdd
        assert ng.delay_s < cond.t_phase_s / 2
        print(f"{vdd} V Q {ng.arc.output_edge}: ngspice {ng.delay_s * 1e12:.1f} ps, "
              f"solver {so.delay_s * 1e12:.1f} ps")
        assert abs(so.delay_s - ng.delay_s) / ng.delay_s < CLK_Q_BOUND


def test_liberty_reader_on_a_snippet():
    """Units, templates and both table orders, on a made-up library (not the kit's numbers)."""
    text = """library ("x") {
  time_unit : "1ns"; capacitive_load_unit(1.0, "pf");
  input_threshold_pct_rise : 50; output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  lu_table_template ("t1") { variable_1 : "input_net_transition"; variable_2 : "total_output_net_capacitance"; }
  lu_table_template ("t2") { variable_1 : "total_output_net_capacitance"; variable_2 : "input_net_transition"; }
  /* a comment */
  cell ("c") {
    pin ("Q") { direction : "output";
      timing () { related_pin : "CLK"; timing_type : "rising_edge";
        cell_rise ("t1") { index_1("0.1, 0.2"); index_2("0.001, 0.002, 0.003");
          values("1, 2, 3", \\
                 "4, 5, 6"); }
        cell_fall ("t2") { index_1("0.001, 0.002, 0.003"); index_2("0.1, 0.2");
          values("1, 4", "2, 5", "3, 6"); } }
      timing () { related_pin : "RESET_B"; timing_type : "clear";
        cell_fall ("t1") { index_1("0.1"); index_2("0.001"); values("9"); } } } }
}
"""
    with tempfile.TemporaryDirectory() as tmp:
        p = Path(tmp) / "x.lib"
        p.write_text(text)
        lib = Liberty(p)
        a = lib.arc("c", "Q", "CLK")
    assert lib.thresholds.slew_lower_pct == 20 and lib.thresholds.slew_upper_pct == 80
    assert a.timing_type == "rising_edge"
    assert a.cell_rise.transitions_s == pytest.approx((1e-10, 2e-10), rel=1e-6, abs=0)
    assert a.cell_rise.loads_f == pytest.approx((1e-15, 2e-15, 3e-15), rel=1e-6, abs=0)
    assert a.cell_rise.at(1, 2) == pytest.approx(6e-9, rel=1e-6, abs=0)
    assert a.cell_fall.values_s == a.cell_rise.values_s  # transposed template read the same way
    assert len(parse(text).groups) == 1


def test_plain_deck_text_unchanged(kit, dfxtp, kit_device_lines):
    """Without a layout the deck is the plain netlist's, as before the extracted variant existed:
    the kit's device lines (read from its netlist text here), directly followed by the supplies, and
    the same netlist note."""
    cond = CaptureConditions(Corner("tt", 1.8, 27.0))
    stim = capture_stimulus(dfxtp.roles, 1, cond)
    deck = render_capture(kit, dfxtp, stim, cond)
    lines = deck.text.splitlines()
    i = lines.index(".option scale=1e-6 num_threads=1") + 1
    devs = kit_device_lines("dfxtp_1")
    assert len(devs) == 24 and devs[-1] == "X23 VGND a_1059_315# Q VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    assert lines[i:i + len(devs)] == devs
    assert lines[i + len(devs)] == "VVPWR VPWR 0 DC 0"
    assert f"* Netlist: {PLAIN_NETLIST_NOTE}" in lines
    assert PLAIN_NETLIST_NOTE == "the kit's plain netlist of the cell, flattened (VPB on VPWR, VNB on VGND)."
    assert "${" not in deck.text
    assert not re.search(r"\b(ad|as|pd|ps)=", deck.text) and not re.search(r"^CP\d", deck.text, re.M)


def test_extracted_deck_adds_areas_and_capacitors_only(kit, dfxtp, dfxtp_layout):
    cond = CaptureConditions(Corner("tt", 1.8, 27.0))
    stim = capture_stimulus(dfxtp.roles, 1, cond)
    plain = render_capture(kit, dfxtp, stim, cond).circuit_lines
    ext = render_capture(kit, dfxtp, stim, cond, dfxtp_layout).circuit_lines
    caps = [ln for ln in ext if ln.startswith("CP")]
    assert len(caps) == len(dfxtp_layout.caps) > 0
    for dev in dfxtp.cell.devices:
        line = next(ln for ln in ext if ln.split()[0] == dev.name)
        a = dfxtp_layout.areas[dev.name]
        assert line.endswith(f" ad={a.ad_um2:.6g} as={a.as_um2:.6g} pd={a.pd_um:.6g} ps={a.ps_um:.6g}")
    stripped = [re.sub(r" ad=\S+ as=\S+ pd=\S+ ps=\S+$", "", ln) for ln in ext
                if not ln.startswith("CP") and not ln.startswith("* Netlist:")]
    assert stripped == [ln for ln in plain if not ln.startswith("* Netlist:")]


def test_extracted_layout_clk_to_q_longer(kit, dfxtp, dfxtp_layout):
    """dfxtp_1 at 1.8 V, 27 C: junctions and wiring capacitance slow CLK -> Q. Measured (ngspice 45,
    Magic 8.3.629): rise 185.7 -> 289.7 ps, fall 164.1 -> 300.8 ps (x1.56, x1.83)."""
    cond = CaptureConditions(Corner("tt", 1.8, 27.0))
    plain = [ngspice_capture(kit, dfxtp, bit, cond) for bit in (1, 0)]
    ext = [ngspice_capture(kit, dfxtp, bit, cond, dfxtp_layout) for bit in (1, 0)]
    # the extracted circuit is loaded now: ngspice holds the areas in m^2 and m (.option scale=1e-6)
    a = dfxtp_layout.areas["X23"]
    shown = " ".join(process_session().command("show m.x23.msky130_fd_pr__nfet_01v8 : ad as pd ps"))
    values = [float(v) for v in re.findall(r"\b(?:ad|as|pd|ps)\s+(\S+)", shown)]
    assert values == pytest.approx([a.ad_um2 * 1e-12, a.as_um2 * 1e-12, a.pd_um * 1e-6, a.ps_um * 1e-6], rel=1e-6, abs=0)
    for p, e in zip(plain, ext):
        ratio = e.delay_s / p.delay_s
        print(f"Q {p.arc.output_edge}: plain {p.delay_s * 1e12:.1f} ps, extracted {e.delay_s * 1e12:.1f} ps "
              f"(x{ratio:.2f})")
        assert e.engine == "ngspice_ext" and p.engine == "ngspice"
        assert 1.3 < ratio < 2.5
