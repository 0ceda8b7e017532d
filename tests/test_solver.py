"""The table solver against ngspice: one device bias, dfxtp_1 Qcrit, timestep halving, CLK-to-Q.

Device tables are built on first use (one ngspice sweep per device type and corner, minutes)
and cached beside the test run cache.
"""

import re

import numpy as np
import pytest

from conftest import ngspice_batch

from utflip.cellmodel import latch_of, load_cell_model
from utflip.model import Corner
from utflip.outcome import probe_plan
from utflip.runner import Engine
from utflip.search import SearchSettings, search_qcrit
from utflip import solver as solver_mod
from utflip.solver import Circuit, evaluate
from utflip.solver_engine import SolverEngine


QCRIT_BOUND = 0.03     # solver vs ngspice Qcrit, relative (measured 0.5 % on a_891_413# 1to0)


@pytest.fixture(scope="module")
def solver_engine(kit, cache_path):
    return SolverEngine(kit, cache_path)


def _ngspice_op(kit, model, w, l, vg, vd, vs):
    """ngspice op of one device (body at 0): drain current (A, into the drain), qg (C), cgg (F)."""
    inst = f"@m.x1.m{model}"
    deck = f"""* op
.lib "{kit.model_lib}" tt
.option scale=1e-6 num_threads=1
X1 d g s 0 {model} w={w} l={l}
Vd d 0 {vd}
Vg g 0 {vg}
Vs s 0 {vs}
.control
op
print -i(vd) {inst}[qg] {inst}[cgg]
.endc
.end
"""
    out = ngspice_batch(deck)
    vals = [float(x) for x in re.findall(r"=\s*([-+0-9.eE]+)", out)]
    return vals[-3:]


def test_table_matches_ngspice_op(kit, solver_engine):
    """nfet_01v8 W=0.65 L=0.15 at Vg=0.8, Vd=0.5, Vs=0 V (grid point and off-grid point)."""
    model = load_cell_model(kit, "dfxtp_1")
    tb, index, _ = solver_engine.tables(model, "tt", 27.0)
    dev = next(d for d in index if d.model == "sky130_fd_pr__nfet_01v8" and abs(d.w_um - 0.65) < 1e-9)
    for vg, vd in ((0.8, 0.5), (0.63, 0.37)):
        c = Circuit(["g", "d", "s", "b"], 3, tix=np.array([index[dev]]), term=np.array([[0, 1, 2]]),
                    sign=np.array([1.0]), body_net=np.array([3]), c_load=np.zeros(3), pwl=[],
                    breakpoints=np.array([]))
        v = np.array([vg, vd, 0.0, 0.0])
        current, charge, _, dq = evaluate(c, tb, v)
        i_ng, qg_ng, cgg_ng = _ngspice_op(kit, dev.model, 0.65, 0.15, vg, vd, 0.0)
        # the table adds the gate overlap charges (BSIM4 reports them outside qg): compare
        # currents exactly-ish and the total gate capacitance against cgg + cgso + cgdo
        assert current[1] == pytest.approx(i_ng, rel=0.01), (vg, vd)
        assert dq[0, 0] > cgg_ng  # overlap on top of the intrinsic cgg
        if (vg, vd) == (0.8, 0.5):  # the ngspice side itself: its op gave Id = 5.7535e-06 A here
            assert i_ng == pytest.approx(5.7535e-6, rel=1e-3)


def _ngspice_terminal_currents(kit, model, w, l, vg, vd, vs, vb, temp):
    """ngspice op of one device: currents (A) into its drain and source terminals."""
    deck = f"""* op
.lib "{kit.model_lib}" tt
.option scale=1e-6 num_threads=1
.temp {temp}
X1 d g s b {model} w={w} l={l}
Vd d 0 {vd}
Vg g 0 {vg}
Vs s 0 {vs}
Vb b 0 {vb}
.control
op
print i(vd) i(vs)
.endc
.end
"""
    out = ngspice_batch(deck)
    return [-float(x) for x in re.findall(r"^i\(v[ds]\)\s*=\s*([-+0-9.eE]+)", out, re.M)]


def test_source_junction_with_the_channel_on(kit, solver_engine):
    """Both terminal currents of the hvt PMOS with its source 0.6 V above the well and the channel
    on (dfxtp_1's X0 when a 0to1 strike lifts a_975_413# above the supply, -50 C): ngspice gives the
    source junction 1.6e-5 A here against 5.8e-5 A with the channel off (rbodymod = 1). The solver
    took the junction current from its own junction voltage alone and sank 4e-5 A too much from the
    struck node, which made its Qcrit 18 % high (48.9 fC against 41.6)."""
    model = load_cell_model(kit, "dfxtp_1")
    tb, index, _ = solver_engine.tables(model, "tt", -50.0)
    dev = next(d for d in index if d.model == "sky130_fd_pr__pfet_01v8_hvt" and abs(d.w_um - 0.42) < 1e-9
               and abs(d.l_um - 0.15) < 1e-9)
    c = Circuit(["g", "d", "s", "b"], 3, tix=np.array([index[dev]]), term=np.array([[0, 1, 2]]),
                sign=np.array([-1.0]), body_net=np.array([3]), c_load=np.zeros(3), pwl=[],
                breakpoints=np.array([]))
    for vg, vd, vs in ((0.0, 0.4, 2.1), (0.0, 0.4, 2.09), (1.5, 0.4, 2.09), (1.57, 2.08, 1.5)):
        current, *_ = evaluate(c, tb, np.array([vg, vd, vs, 1.5]))
        i_d, i_s = _ngspice_terminal_currents(kit, dev.model, 0.42, 0.15, vg, vd, vs, 1.5, -50)
        assert current[1] == pytest.approx(i_d, rel=0.02), (vg, vd, vs)
        assert current[2] == pytest.approx(i_s, rel=0.02), (vg, vd, vs)


@pytest.mark.parametrize("vg,vd,vs", [(1.0, 0.21, 0.2), (1.0, 0.2, 0.2125), (0.35, 0.11, 0.1),
                                      (1.5, 0.03, 0.0), (0.3, 0.6, 0.58)])
def test_small_vds_at_minus_50(kit, solver_engine, vg, vd, vs):
    """Drain current of an nfet at Vds within one grid step (50 mV) of zero, -50 C, strong inversion
    and subthreshold: the table's conductance on its diagonal is BSIM4's gds, not an extrapolation
    (which was 40 % low for the on device at Vg = 1.0 V)."""
    model = load_cell_model(kit, "dfxtp_1")
    tb, index, _ = solver_engine.tables(model, "tt", -50.0)
    dev = next(d for d in index if d.model == "sky130_fd_pr__nfet_01v8" and abs(d.w_um - 0.42) < 1e-9)
    c = Circuit(["g", "d", "s", "b"], 3, tix=np.array([index[dev]]), term=np.array([[0, 1, 2]]),
                sign=np.array([1.0]), body_net=np.array([3]), c_load=np.zeros(3), pwl=[],
                breakpoints=np.array([]))
    current, *_ = evaluate(c, tb, np.array([vg, vd, vs, 0.0]))
    i_d, i_s = _ngspice_terminal_currents(kit, dev.model, dev.w_um, dev.l_um, vg, vd, vs, 0.0, -50)
    assert current[1] == pytest.approx(i_d, rel=0.03)
    assert current[2] == pytest.approx(i_s, rel=0.03)


def test_compiled_kernel_matches_numpy(kit, solver_engine):
    """The C kernel's device evaluation equals solver.evaluate (numpy) to rounding, on random biases
    over and beyond the rails (a dfxtp_1 circuit, every device)."""
    model = load_cell_model(kit, "dfxtp_1")
    tb, index, _ = solver_engine.tables(model, "tt", 27.0)
    latch = latch_of(model, "a_891_413#")
    c = solver_engine.circuit(model, probe_plan(Corner("tt", 1.0, 27.0), latch, 1, 5e-9), index)
    k = solver_mod.kernel(c, tb)
    assert k is not None, "no C compiler (cc): the solver runs on numpy, its kernel untested"
    rng = np.random.default_rng(3)
    for _ in range(50):
        v = rng.uniform(-0.9, 2.0, len(c.nets))
        for a, b in zip(evaluate(c, tb, v), k.evaluate(v)):
            assert np.max(np.abs(a - b)) <= 1e-12 * np.max(np.abs(a)) + 1e-30


def _qcrit_pair(kit, cache_path, solver_engine, net, direction, vdd=1.0, temp=27.0):
    model = load_cell_model(kit, "dfxtp_1")
    latch = latch_of(model, net)
    corner = Corner("tt", vdd, temp)
    ng = search_qcrit(Engine(kit, cache_path), model, latch, net, direction, corner, SearchSettings())
    so = search_qcrit(solver_engine, model, latch, net, direction, corner, SearchSettings())
    return ng, so


@pytest.mark.slow
@pytest.mark.parametrize("net,direction", [("a_891_413#", "1to0"), ("a_466_413#", "1to0"),
                                           ("a_634_159#", "0to1")])
def test_qcrit_solver_vs_ngspice(kit, cache_path, solver_engine, net, direction):
    ng, so = _qcrit_pair(kit, cache_path, solver_engine, net, direction)
    assert ng.status == so.status == "ok", (ng.message, so.message)
    err = abs(so.qcrit_fc - ng.qcrit_fc) / ng.qcrit_fc
    print(f"{net} {direction}: ngspice {ng.qcrit_fc:.4f} fC, solver {so.qcrit_fc:.4f} fC ({err:.2%})")
    assert err < QCRIT_BOUND


@pytest.mark.slow
def test_solver_timestep_halving(kit, cache_path):
    model = load_cell_model(kit, "dfxtp_1")
    net, direction = "a_891_413#", "1to0"
    latch = latch_of(model, net)
    corner = Corner("tt", 1.0, 27.0)
    full = search_qcrit(SolverEngine(kit, cache_path), model, latch, net, direction, corner,
                        SearchSettings(resolution=0.001))
    half = search_qcrit(SolverEngine(kit, cache_path, hmax_scale=0.5), model, latch, net, direction,
                        corner, SearchSettings(resolution=0.001, tmax_s=5e-12))
    assert full.status == half.status == "ok"
    change = abs(half.qcrit_fc - full.qcrit_fc) / full.qcrit_fc
    print(f"{full.qcrit_fc:.4f} -> {half.qcrit_fc:.4f} fC ({change:.3%})")
    assert change < 0.01


# CLK-to-Q (solver vs ngspice, on a capture stimulus with a D transition): tests/test_capture.py
