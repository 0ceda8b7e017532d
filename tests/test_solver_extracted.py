"""The table solver on the extracted layout (`utflip qcrit --engine solver --netlist extracted`):
linear capacitors against closed-form answers worked out in the tests' docstrings (the divider
Cc / (Cc + Cg), charge kept on two free nets, the RC decay; fast, no device tables), one extracted
device's currents and junction capacitance against an ngspice op, and Qcrit against ngspice on
the extracted dfxtp_1 (slow: device tables and junction unit tables are swept on first use)."""

import re
import shutil

import numpy as np
import pytest

from conftest import ngspice_batch

from utflip import solver as solver_mod
from utflip.cellmodel import latch_of, load_cell_model
from utflip.devtables import N_OV, N_U
from utflip.engines import check_netlist, make_engine
from utflip.errors import UtflipError
from utflip.model import Corner
from utflip.runner import Engine
from utflip.search import SearchSettings, search_qcrit
from utflip.solver import Circuit, State, Tables, evaluate, transient
from utflip.solver_engine import SolverEngine, _devtype, junction_extras



def _need(what: str, present: bool) -> None:
    """A tool the test needs (the README requires Magic and a C compiler): missing is a failure, never a skip."""
    if not present:
        pytest.fail(f"{what}: the README requires it; a test that cannot run fails")

QCRIT_BOUND = 0.05  # solver vs ngspice on the extracted layout (measured 0.00-0.25 % at 0.1 % resolution)
FF = 1e-15
T_STEP_S, RISE_S = 1e-9, 20e-12  # the stepping net: 0 -> 1 V over RISE_S at T_STEP_S


def _no_tables() -> Tables:
    """Tables for a circuit without devices (nothing is looked up in them)."""
    z = np.zeros((1, N_U))
    return Tables(np.zeros((1, 4, 4, 4, 5)), z, z, np.zeros((1, N_OV)), np.zeros((1, N_OV)), np.ones(1))


def _cap_circuit(nets: list[str], n_free: int, caps: list[tuple[str, str, float]], gmin_s: float = 0.0) -> Circuit:
    """Free nets then fixed nets 'gnd' (0 V) and 'step' (0 -> 1 V at T_STEP_S); no devices."""
    ix = {n: i for i, n in enumerate(nets)}
    pwl = {"gnd": (np.array([0.0, 1.0]), np.array([0.0, 0.0])),
           "step": (np.array([0.0, T_STEP_S, T_STEP_S + RISE_S, 1.0]), np.array([0.0, 0.0, 1.0, 1.0]))}
    return Circuit(nets, n_free, tix=np.zeros(0, dtype=int), term=np.zeros((0, 3), dtype=int),
                   sign=np.zeros(0), body_net=np.zeros(0, dtype=int), c_load=np.zeros(n_free),
                   pwl=[pwl[n] for n in nets[n_free:]], breakpoints=np.array([T_STEP_S, T_STEP_S + RISE_S]),
                   gmin_s=gmin_s, cap_nets=np.array([[ix[a], ix[b]] for a, b, _ in caps]),
                   cap_f=np.array([f for _, _, f in caps]))


@pytest.fixture(params=["kernel", "numpy"])
def path(request, monkeypatch):
    """Both implementations: the C kernel (where it builds) and the numpy reference."""
    if request.param == "numpy":
        monkeypatch.setattr(solver_mod, "kernel", lambda c, tb: None)
    elif solver_mod._lib() is None:
        _need("a C compiler for the solver's kernel", False)
    return request.param


def _run(c: Circuit, t_stop: float, hmax: float = 50e-12):
    return transient(c, _no_tables(), t_stop, hmax, start=State(0.0, np.zeros(len(c.nets)), 1e-12))


def test_capacitive_divider_step(path):
    """Cc from x to a net stepping by 1 V, Cg from x to ground: x jumps by Cc / (Cc + Cg) = 0.25 V
    (the charge C dV/dt injected through Cc, as ngspice's capacitor) and stays there."""
    cc, cg = 1 * FF, 3 * FF
    c = _cap_circuit(["x", "gnd", "step"], 1, [("x", "step", cc), ("x", "gnd", cg)])
    t, v, _ = _run(c, 3e-9)
    assert np.max(np.abs(v[t < T_STEP_S, 0])) < 1e-12
    assert v[-1, 0] == pytest.approx(cc / (cc + cg), rel=1e-9)
    half = np.argmin(np.abs(t - (T_STEP_S + RISE_S / 2)))
    assert v[half, 0] == pytest.approx(0.5 * cc / (cc + cg), abs=0.02)  # follows the ramp


def test_coupled_free_nets(path):
    """Two free nets: Cc from x to the stepping net, Cg from x to ground, Ck between x and y, Cy
    from y to ground (1, 2, 1, 1 fF). Charge on each free net is conserved across the step:
    [[Cc+Cg+Ck, -Ck], [-Ck, Cy+Ck]] [dx, dy] = [Cc, 0] * 1 V gives dx = 2/7 V, dy = 1/7 V."""
    c = _cap_circuit(["x", "y", "gnd", "step"], 2,
                     [("x", "step", 1 * FF), ("gnd", "x", 2 * FF), ("y", "x", 1 * FF), ("y", "gnd", 1 * FF)])
    _, v, _ = _run(c, 3e-9)
    assert v[-1, 0] == pytest.approx(2 / 7, rel=1e-9)
    assert v[-1, 1] == pytest.approx(1 / 7, rel=1e-9)


def test_rc_decay_after_the_step(path):
    """With a conductance g from x to ground (gmin_s) the divider's jump decays as an RC:
    x(t) = Cc/(Cc+Cg) exp(-(t - t_step) / tau), tau = (Cc + Cg) / g = 4 ns (1 mV step error bound)."""
    cc, cg, g = 1 * FF, 3 * FF, 1e-6
    c = _cap_circuit(["x", "gnd", "step"], 1, [("x", "step", cc), ("x", "gnd", cg)], gmin_s=g)
    tau = (cc + cg) / g
    t, v, _ = _run(c, T_STEP_S + RISE_S + 2 * tau)
    for k in (0.5, 1.0, 2.0):
        tk = T_STEP_S + RISE_S + k * tau
        got = np.interp(tk, t, v[:, 0])
        # the ramp's own decay (RISE_S << tau) moves the start by < RISE_S / tau relative
        assert got == pytest.approx(0.25 * np.exp(-k), rel=0.01), k


def test_kernel_and_numpy_evaluate_alike_with_caps():
    """Charges and Jacobian of the linear capacitors: the C kernel equals the numpy code, and both
    are C (v_a - v_b) summed over each net's capacitors, written out in the asserts below."""
    _need("a C compiler for the solver's kernel", solver_mod._lib() is not None)
    c = _cap_circuit(["x", "y", "gnd", "step"], 2, [("x", "step", 1 * FF), ("y", "x", 2 * FF)])
    tb = _no_tables()
    v = np.array([0.3, -0.2, 0.0, 1.0])
    _, q, _, dq = evaluate(c, tb, v)
    _, qk, _, dqk = solver_mod.kernel(c, tb).evaluate(v)
    assert q[0] == pytest.approx(1 * FF * (0.3 - 1.0) + 2 * FF * (0.3 + 0.2), rel=1e-12)
    assert q[1] == pytest.approx(2 * FF * (-0.2 - 0.3), rel=1e-12)
    assert dq[0, 0] == pytest.approx(3 * FF, rel=1e-6, abs=0) and dq[0, 1] == pytest.approx(-2 * FF, rel=1e-6, abs=0) and dq[0, 3] == pytest.approx(-1 * FF, rel=1e-6, abs=0)
    np.testing.assert_allclose(qk, q, rtol=1e-13, atol=1e-30)
    np.testing.assert_allclose(dqk, dq, rtol=1e-13, atol=1e-30)


def test_solver_accepts_the_extracted_netlist(kit, tmp_path):
    check_netlist("solver", "extracted")
    e = make_engine("solver", kit, tmp_path / "c.sqlite", netlist="extracted")
    assert isinstance(e, SolverEngine) and e.extracted and e.layout is None
    assert not make_engine("solver", kit, tmp_path / "c.sqlite").extracted
    with pytest.raises(UtflipError):
        check_netlist("solver", "layout")


# ---------------------------------------------------------------------------------------------
# with device tables (slow on a fresh cache: one sweep per device type and temperature)

@pytest.fixture(scope="module")
def dfxtp(kit):
    return load_cell_model(kit, "dfxtp_1")


@pytest.fixture(scope="module")
def layout(kit, cache_path, dfxtp):
    if shutil.which("magic") is None:
        _need("magic on PATH", False)
    from utflip.extract import extract_layout
    return extract_layout(kit, dfxtp.cell, cache_path.parent)


def test_run_keys_apart_from_the_plain_netlist(kit, cache_path, dfxtp, layout):
    """Same plan, plain and extracted: different run-cache keys (and different table keys)."""
    from utflip.outcome import probe_plan
    plan = probe_plan(Corner("tt", 1.0, 27.0), latch_of(dfxtp, "a_891_413#"), 1, 5e-9)
    plain, ext = SolverEngine(kit, cache_path), make_engine("solver", kit, cache_path, layout)
    assert ext.layout is layout
    keys = ["k" * 64]
    assert plain.key(dfxtp, plan, keys) != ext.key(dfxtp, plan, keys)
    other = load_cell_model(kit, "dlxbn_1")
    with pytest.raises(UtflipError, match="given for cell"):
        ext.layout_of(other)


def test_kernel_matches_numpy_on_the_extracted_cell(kit, cache_path, dfxtp, layout):
    """The C kernel's evaluation with the extracted layout's capacitors and junction differences
    equals solver.evaluate (numpy) to rounding, on random biases over and beyond the rails."""
    from utflip.outcome import probe_plan
    eng = SolverEngine(kit, cache_path, layout=layout)
    tb, index, _ = eng.tables(dfxtp, "tt", 27.0)
    c = eng.circuit(dfxtp, probe_plan(Corner("tt", 1.0, 27.0), latch_of(dfxtp, "a_891_413#"), 1, 5e-9), index)
    assert c.jx is not None and len(c.cap_f) > 40  # dfxtp_1: 50 capacitors with a free end
    k = solver_mod.kernel(c, tb)
    if k is None:
        _need("a C compiler for the solver's kernel", False)
    rng = np.random.default_rng(5)
    for _ in range(30):
        v = rng.uniform(-0.9, 2.0, len(c.nets))
        for a, b in zip(evaluate(c, tb, v), k.evaluate(v)):
            assert np.max(np.abs(a - b)) <= 1e-12 * np.max(np.abs(a)) + 1e-30


def _ngspice_op(kit, model, w, l, geometry, vg, vd, vs, vb, temp):
    """ngspice op of one device: currents (A) into drain and source, drain junction capacitance (F)."""
    inst = f"@m.x1.m{model}"
    deck = f"""* op
.lib "{kit.model_lib}" tt
.option scale=1e-6 num_threads=1 abstol=1e-18 reltol=1e-6
.temp {temp}
X1 d g s b {model} w={w} l={l} {geometry}
Vd d 0 {vd}
Vg g 0 {vg}
Vs s 0 {vs}
Vb b 0 {vb}
.control
op
print i(vd) i(vs) {inst}[capbd]
.endc
.end
"""
    out = ngspice_batch(deck)
    vals = [float(x) for x in re.findall(r"=\s*([-+0-9.eE]+)\s*$", out, re.M)]
    return -vals[-3], -vals[-2], vals[-1]


@pytest.mark.slow
def test_extracted_device_against_ngspice(kit, cache_path, dfxtp, layout):
    """dfxtp_1's X0 (hvt PMOS, W 0.42, its own AD/AS/PD/PS) and X12 (special NMOS) at -50 C, off the
    table grid, a junction forward with the channel on and off: terminal currents within 1 % of
    an ngspice op of the device with its extracted geometry (where the plain netlist's junctions,
    ad = pd = 0, get BSIM4's default saturation current of 1e-14 A: X0's source current at the
    first bias is 1.05e-4 A there, 0.86e-4 A with its extracted geometry), and the drain junction
    capacitance (reference table + the device's own difference) within 1 %."""
    eng = SolverEngine(kit, cache_path, layout=layout)
    tb, index, _ = eng.tables(dfxtp, "tt", -50.0)
    jx = junction_extras(dfxtp, layout, tb, index)
    names = [d.name for d in dfxtp.cell.devices]
    for name, biases in (("X0", [(0.0, 0.41, 2.09, 1.5), (1.5, 0.4, 2.09, 1.5), (1.57, 2.08, 1.51, 1.5)]),
                         ("X12", [(1.0, -0.62, 0.0, 0.0), (0.0, 1.02, -0.64, 0.0)])):
        d = dfxtp.cell.device(name)
        t = _devtype(d)
        a = layout.areas[name]
        c = Circuit(["g", "d", "s", "b"], 3, tix=np.array([index[t]]), term=np.array([[0, 1, 2]]),
                    sign=np.array([float(t.sign)]), body_net=np.array([3]), c_load=np.zeros(3), pwl=[],
                    breakpoints=np.array([]), jx=jx[[names.index(name)]])
        geometry = f"ad={a.ad_um2} as={a.as_um2} pd={a.pd_um} ps={a.ps_um}"
        for vg, vd, vs, vb in biases:
            cur, _, _, _ = evaluate(c, tb, np.array([vg, vd, vs, vb]))
            i_d, i_s, capbd = _ngspice_op(kit, d.model, d.w_um, d.l_um, geometry, vg, vd, vs, vb, -50)
            assert cur[1] == pytest.approx(i_d, rel=0.01, abs=1e-13), (name, vg, vd, vs)
            assert cur[2] == pytest.approx(i_s, rel=0.01, abs=1e-13), (name, vg, vd, vs)
            ud = t.sign * (vd - vb)
            k = names.index(name)
            cj = np.interp(ud, -1.0 + 0.05 * np.arange(N_U), tb.capj[index[t]] + jx[k, 0, 0])
            assert cj == pytest.approx(capbd, rel=0.01), (name, vg, vd, vs)


@pytest.mark.slow
@pytest.mark.parametrize("net,direction", [("a_891_413#", "1to0"), ("a_975_413#", "0to1")])
def test_extracted_qcrit_solver_vs_ngspice(kit, cache_path, dfxtp, layout, net, direction):
    """dfxtp_1 on its extracted layout, 1.0 V, 27 C: solver within 5 % of ngspice (measured 0.00 %
    on both at 0.1 % resolution), and the layout moves the solver's Qcrit as it moves ngspice's."""
    latch = latch_of(dfxtp, net)
    corner = Corner("tt", 1.0, 27.0)
    ng = search_qcrit(Engine(kit, cache_path, layout=layout), dfxtp, latch, net, direction, corner, SearchSettings())
    so = search_qcrit(make_engine("solver", kit, cache_path, layout), dfxtp, latch, net, direction, corner,
                      SearchSettings())
    plain = search_qcrit(SolverEngine(kit, cache_path), dfxtp, latch, net, direction, corner, SearchSettings())
    assert ng.status == so.status == plain.status == "ok", (ng.message, so.message, plain.message)
    err = abs(so.qcrit_fc - ng.qcrit_fc) / ng.qcrit_fc
    print(f"{net} {direction}: ngspice {ng.qcrit_fc:.4f} fC, solver {so.qcrit_fc:.4f} fC ({err:.2%}); "
          f"solver on the plain netlist {plain.qcrit_fc:.4f} fC")
    assert err < QCRIT_BOUND
    assert so.qcrit_fc > 1.15 * plain.qcrit_fc  # 4.22 against 2.78 fC, 8.56 against 6.88 fC
