"""Transient solver of a flattened cell on device tables: nodal analysis, trapezoidal integration.

Units: V, A, s, F, C. Unknowns are the voltages of the free nets; rails and input pins are ideal
voltage sources (fixed nets, PWL in time). Each MOSFET contributes the table currents into its
drain and source and the table charges on its gate, drain and source (BSIM4 intrinsic + overlap),
plus its drain/source junction charges (integrated junction capacitance); the body sits on a rail.
Output pins carry a load capacitance to ground; the strike is the EXP current of the ngspice deck.
On the extracted layout (SolverEngine with a layout) two more terms: linear capacitors between any
two nets (free or fixed: Magic's parasitic capacitors; a charge C (v_a - v_b) on each end, so that
a capacitor to a switching input injects C dV/dt as in ngspice), and per device and junction the
difference between its own extracted junction (AD/AS, PD/PS) and that of the device table's
(Circuit.jx: capacitance, its integral, and the diode current, each a function of that junction's
own voltage against the body). Without them (the plain netlist) nothing of either is evaluated.

Each step solves Q(v1) - Q(v0) + h/2 [I(v1) + I(v0) - Iext(t1) - Iext(t0)] = 0 by Newton
(backward Euler on the first step after a breakpoint); the step adapts to a local-error estimate
(difference between the solution and a quadratic predictor) and lands on every breakpoint.
All device evaluations are one vectorised table lookup (devtables.interp3).

Speed: where a C compiler is present, the same evaluation, the Newton solve of a step and the
whole step loop of transient() run in a small C kernel (source below, built once into the cache
folder, loaded by ctypes); it also bypasses a device whose terminals moved less than BYPASS_V
since its last table evaluation (linearised there, as SPICE's bypass). The numpy code stays the
reference and the fallback (UTFLIP_SOLVER_NUMPY=1 forces it).
"""

from __future__ import annotations

import ctypes
import hashlib
import os
import subprocess
import sys
from importlib import resources
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .devtables import I_REF, OV_LO, U_LO, U_STEP, body_split, interp1, interp3, interp_cap
from .ngspice import NgspiceRunError
from .spec import TAU_F_S, TAU_R_S

SOLVER_VERSION = "5"  # 5: transients start with every latch holding the other bit (utflip.initial)
GMIN_DC_S = 1e-12       # S from every free net to ground while the DC point is sought (floating
# stack nodes leave Newton singular without it); transients have none, as ngspice's (a 1 pA source
# into 1e-18 F there ramps to 20 V in 20 us)
NEWTON_MAX = 25
NEWTON_VTOL = 1e-6      # V, Newton converged when every update is below this
DV_LIMIT = 0.3          # V, largest Newton update per iteration (damping)
LTE_TOL_V = 1e-3        # V, accepted predictor-corrector difference per step
H_MIN_S = 1e-16
DEFAULT_H_AFTER_BREAK = 2e-12  # s, first step after a breakpoint
BYPASS_V = float(os.environ.get("UTFLIP_SOLVER_BYPASS_V", "1e-4"))  # V (C kernel): a device whose
# terminals moved less than this since its last table evaluation is linearised at that evaluation
# (the error is second order: ~(1e-4 V / 35 mV)^2 / 2 = 4e-6 relative on a subthreshold current)
PARTITION_BLEND_V = 0.02  # V, drain/source charge roles blend over |Vds| below this
PSEUDO_RAMP_S = 1e-9    # s, supply ramp of the power-up pseudo-transient
PSEUDO_HOLD_S = 20e-9   # s, settling after the ramp
PTC_START_S, PTC_END_S = 1e-8, 1e3  # s, first and last step of the pseudo-transient continuation
PSEUDO_UP_V = 1.5       # V, the supply the pseudo-transient powers up at before coming down
PSEUDO_MAX_ROUNDS = 10  # pseudo-transient extensions (doubling: up to 20 us of power-up)


class SolverRunError(NgspiceRunError):
    """The solver could not converge (Newton failed at the minimum step): the point is failed.

    A subclass of NgspiceRunError (a UtflipError) so that search_qcrit reports status=failed."""


@dataclass
class Tables:
    """Stacked device tables (T, N, N, N, 5): [log channel conductance G (S), body current
    asinh(I_b / I_REF), qg, qh, ql (C)]; junction and overlap capacitances (F) and their integrals
    (C), (T, N) and (T, N_OV); the body-current split width (V) per table (devtables.body_split);
    on the extracted layout's tables also the junction unit tables (T, 4, N): capacitance per um^2
    and per um, diode current per um^2 and per um (devtables.junction_tables), else None."""

    stack: np.ndarray
    capj: np.ndarray
    qj: np.ndarray
    capov: np.ndarray
    qov: np.ndarray
    bsplit: np.ndarray
    junit: np.ndarray | None = None


@dataclass
class Circuit:
    """A flattened cell ready to simulate. Net index order: free nets first, then fixed nets."""

    nets: list[str]
    n_free: int
    tix: np.ndarray        # (D,) table index per device
    term: np.ndarray       # (D, 3) net index of gate, drain, source
    sign: np.ndarray       # (D,) +1 NMOS, -1 PMOS
    body_net: np.ndarray   # (D,) net index of the body (a fixed net)
    c_load: np.ndarray     # (n_free,) F to ground
    pwl: list[tuple[np.ndarray, np.ndarray]]  # per fixed net: times (s), volts (V)
    breakpoints: np.ndarray  # s
    strike_net: int = -1   # free-net index, -1 for none
    strike_amp_a: float = 0.0  # signed: positive pushes current into the net
    strike_t_s: float = 0.0
    tau_r_s: float = TAU_R_S
    tau_f_s: float = TAU_F_S
    gmin_s: float = 0.0    # S from every free net to ground (GMIN_DC_S while a DC point is sought)
    cap_nets: np.ndarray | None = None  # (K, 2) net indices (any nets) of linear capacitors
    cap_f: np.ndarray | None = None     # (K,) their capacitances, F
    jx: np.ndarray | None = None  # (D, 2, 3, N_U): per device, drain and source junction, added to
    # the table's: capacitance (F), its integral (C, devtables.cap_charge_table) and
    # asinh(I / I_REF) of the diode current into the terminal (A), on devtables.grid() in
    # u = sign * (v - v_body); None: nothing added (the plain netlist)
    _flat: np.ndarray = field(default=None, repr=False)
    _kern: tuple | None = field(default=None, repr=False)

    def fixed_v(self, t: float) -> np.ndarray:
        return np.array([np.interp(t, ts, vs) for ts, vs in self.pwl])

    def i_ext(self, t: float) -> np.ndarray:
        """External current into each free net at t (A)."""
        out = np.zeros(self.n_free)
        if self.strike_net >= 0 and t > self.strike_t_s:
            x = t - self.strike_t_s
            out[self.strike_net] = self.strike_amp_a * (np.exp(-x / self.tau_f_s) - np.exp(-x / self.tau_r_s))
        return out


def evaluate(c: Circuit, tb: Tables, v: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """Net currents I (A, leaving each net into the devices), charges Q (C) and their Jacobians.

    v: (n_nets,) all net voltages. Returns I, Q (n_nets,) and dI/dv, dQ/dv (n_nets, n_nets).
    """
    n = len(c.nets)
    d = len(c.tix)
    s = c.sign
    vb = v[c.body_net]
    u = s[:, None] * (v[c.term] - vb[:, None])            # (D, 3): g, d, s
    fwd = u[:, 1] >= u[:, 2]
    hi = np.where(fwd, u[:, 1], u[:, 2])
    lo = np.where(fwd, u[:, 2], u[:, 1])
    ug = np.concatenate([u[:, 0], u[:, 0]])
    ud = np.concatenate([u[:, 1], hi])
    us = np.concatenate([u[:, 2], lo])
    val, grad = interp3(tb.stack, np.concatenate([c.tix, c.tix]), ug, ud, us)
    gr = grad[:d]
    gf = grad[d:]
    gf = np.where(fwd[:, None, None], gf, gf[:, :, [0, 2, 1]])  # (hi, lo) back to (d, s)
    # channel: I = s G (u_d - u_s) into the drain, out of the source; body current I_b: w of it
    # into the drain, 1 - w into the source (devtables.channel_tables, body_split)
    gch = np.exp(val[:d, 0])
    vds = u[:, 1] - u[:, 2]
    e_ds = np.array([0.0, 1.0, -1.0])[None, :]
    ich = s * gch * vds
    dich = (s * gch)[:, None] * (gr[:, 0, :] * vds[:, None] + e_ds)
    ib = I_REF * np.sinh(val[:d, 1])
    dib = (I_REF * np.cosh(val[:d, 1]))[:, None] * gr[:, 1, :]
    wb, dwb_d = body_split(u[:, 1], u[:, 2], tb.bsplit[c.tix])
    dwb = dwb_d[:, None] * e_ds
    i_t = np.zeros((d, 3))
    i_t[:, 1] = ich + wb * ib
    i_t[:, 2] = -ich + (1 - wb) * ib
    di = np.zeros((d, 3, 3))
    di[:, 1, :] = dich + wb[:, None] * dib + ib[:, None] * dwb
    di[:, 2, :] = -dich + (1 - wb)[:, None] * dib - ib[:, None] * dwb
    # charges of the higher/lower terminal, blended over |u_d - u_s| < PARTITION_BLEND_V (C1)
    qh, ql = val[d:, 3], val[d:, 4]
    dqh, dql = gf[:, 3, :], gf[:, 4, :]
    x = np.clip((u[:, 1] - u[:, 2]) / PARTITION_BLEND_V, -1.0, 1.0)
    w = 0.5 + 0.75 * x - 0.25 * x ** 3
    dw = np.where(np.abs(x) < 1.0, (0.75 - 0.75 * x * x) / PARTITION_BLEND_V, 0.0)
    dwv = np.stack([np.zeros(d), dw, -dw], axis=1)          # d w / d(u_g, u_d, u_s)
    wq = w[:, None]
    q_t = np.stack([val[:d, 2], w * qh + (1 - w) * ql, (1 - w) * qh + w * ql], axis=1)
    dq = np.stack([gr[:, 2, :],
                   wq * dqh + (1 - wq) * dql + (qh - ql)[:, None] * dwv,
                   (1 - wq) * dqh + wq * dql - (qh - ql)[:, None] * dwv], axis=1)
    # junctions (drain, source): q = s * Qj(u), dq/dv = C(u)
    uj = np.concatenate([u[:, 1], u[:, 2]])
    tj = np.concatenate([c.tix, c.tix])
    qj, cj = interp_cap(tb.capj[tj], tb.qj[tj], U_LO, uj)
    # overlaps gate-drain, gate-source: x = u_g - u_{d,s}, q_gate += s * Qov(x), q_{d,s} -= it
    qo, co = interp_cap(tb.capov[tj], tb.qov[tj], OV_LO, np.concatenate([u[:, 0] - u[:, 1], u[:, 0] - u[:, 2]]))
    # currents are physical (source branch currents): d/dv = s d/du. BSIM4 reports charges in its
    # NMOS-like internal frame (a PMOS inverted channel shows as positive gate charge): the
    # physical charge is s * table, so d(charge)/dv = s * s * d(table)/du = d(table)/du.
    di = di * s[:, None, None]
    q_t = q_t * s[:, None]
    q_t[:, 1] += s * qj[:d]
    q_t[:, 2] += s * qj[d:]
    dq[:, 1, 1] += cj[:d]
    dq[:, 2, 2] += cj[d:]
    qod, qos, cod, cos_ = s * qo[:d], s * qo[d:], co[:d], co[d:]
    q_t[:, 0] += qod + qos
    q_t[:, 1] -= qod
    q_t[:, 2] -= qos
    dq[:, 0, 0] += cod + cos_
    dq[:, 0, 1] -= cod
    dq[:, 0, 2] -= cos_
    dq[:, 1, 0] -= cod
    dq[:, 1, 1] += cod
    dq[:, 2, 0] -= cos_
    dq[:, 2, 2] += cos_
    rows = c.term.ravel()
    # (float64 also without devices: bincount of nothing is an int array)
    I = np.bincount(rows, i_t.ravel(), n).astype(np.float64, copy=False)
    Q = np.bincount(rows, q_t.ravel(), n).astype(np.float64, copy=False)
    if c._flat is None:
        c._flat = (c.term[:, :, None] * n + c.term[:, None, :]).ravel()
    dI = np.bincount(c._flat, di.ravel(), n * n).astype(np.float64, copy=False).reshape(n, n)
    dQ = np.bincount(c._flat, dq.ravel(), n * n).astype(np.float64, copy=False).reshape(n, n)
    if c.jx is not None:
        _add_junctions(c, u, I, Q, dI, dQ)
    if c.cap_f is not None and len(c.cap_f):
        _add_linear_caps(c, v, Q, dQ)
    return I, Q, dI, dQ


def _add_junctions(c: Circuit, u: np.ndarray, I: np.ndarray, Q: np.ndarray, dI: np.ndarray,
                   dQ: np.ndarray) -> None:
    """Add each device's extra drain and source junction (Circuit.jx) to I, Q and their Jacobians.

    u: (D, 3) NMOS-like terminal biases against the body. Charge s * Qx(u), capacitance d/dv =
    Cx(u); current (physical, into the terminal) I_REF sinh(table), d/dv = s * d/du."""
    d = len(c.tix)
    s2 = np.concatenate([c.sign, c.sign])
    uj = np.concatenate([u[:, 1], u[:, 2]])
    nets = np.concatenate([c.term[:, 1], c.term[:, 2]])
    tab = np.concatenate([c.jx[:, 0], c.jx[:, 1]])       # (2D, 3, N_U): drains, then sources
    qx, cx = interp_cap(tab[:, 0], tab[:, 1], U_LO, uj)
    val, der = interp1(tab[:, 2], uj)
    ix = I_REF * np.sinh(val)
    dix = I_REF * np.cosh(val) * der
    for k in range(2 * d):  # in the C kernel's order (rounding)
        m = nets[k]
        I[m] += ix[k]
        Q[m] += s2[k] * qx[k]
        dI[m, m] += s2[k] * dix[k]
        dQ[m, m] += cx[k]


def _add_linear_caps(c: Circuit, v: np.ndarray, Q: np.ndarray, dQ: np.ndarray) -> None:
    """Add the linear capacitors: charge C (v_a - v_b) on net a, its negative on net b."""
    for (a, b), f in zip(c.cap_nets, c.cap_f):
        q = f * (v[a] - v[b])
        Q[a] += q
        Q[b] -= q
        dQ[a, a] += f
        dQ[b, b] += f
        dQ[a, b] -= f
        dQ[b, a] -= f


@dataclass(frozen=True)
class StepLimit:
    """Largest step (s) as a function of time: h_strike before t_end (s), h_quiet from then on."""

    h_strike: float
    t_end: float
    h_quiet: float

    def __call__(self, t: float) -> float:
        return self.h_strike if t < self.t_end else self.h_quiet


@dataclass
class State:
    """The solver's state at a time point: time (s), all net voltages (V), last step (s)."""

    t: float
    v: np.ndarray
    h: float


def _newton(c: Circuit, tb: Tables, v_guess: np.ndarray, fixed: np.ndarray, rhs_const: np.ndarray,
            a_q: float, a_i: float, i_ext: np.ndarray, limit: float = DV_LIMIT,
            max_iter: int = NEWTON_MAX) -> np.ndarray | None:
    """Solve a_q*Q_f(v) + a_i*(I_f(v) + gmin v - i_ext) + rhs_const = 0 for the free nets."""
    nf = c.n_free
    v = v_guess.copy()
    v[nf:] = fixed
    for _ in range(max_iter):
        I, Q, dI, dQ = evaluate(c, tb, v)
        vf = v[:nf]
        r = a_q * (Q[:nf] + c.c_load * vf) + a_i * (I[:nf] + c.gmin_s * vf - i_ext) + rhs_const
        J = a_q * (dQ[:nf, :nf] + np.diag(c.c_load)) + a_i * (dI[:nf, :nf] + c.gmin_s * np.eye(nf))
        try:
            dv = -np.linalg.solve(J, r)
        except np.linalg.LinAlgError:
            return None
        m = np.max(np.abs(dv))
        if m > limit:
            dv *= limit / m
        v[:nf] += dv
        if not np.all(np.isfinite(v)):
            return None
        if m < NEWTON_VTOL:
            return v
    return None


def dc_op(c: Circuit, tb: Tables, t: float = 0.0) -> np.ndarray:
    """DC operating point at t: a power-up pseudo-transient, then Newton on the DC equations.

    Every fixed net ramps from 0 V to its value at t scaled up to a PSEUDO_UP_V supply, holds
    PSEUDO_HOLD_S, and ramps down to its value (each ramp PSEUDO_RAMP_S); the state reached (a
    latch is bistable: power-up picks one) is then polished by Newton without the capacitances,
    or, where Newton cycles on a floating node, by backward Euler steps growing to PTC_END_S.
    A latch found at its metastable point is pushed along its unstable mode and powered up on.
    Table currents near 0 V bias sit in ngspice's noise floor (~1e-13 A), which is why plain
    source stepping from 0 V does not converge. All of this runs with GMIN_DC_S from every net to
    ground (floating stack nodes leave Newton singular without it); the point found is polished
    once more without gmin, as ngspice ends its gmin stepping. Raises SolverRunError when no DC
    point is found within PSEUDO_MAX_ROUNDS extensions, or none without gmin.
    """
    if c.cap_f is not None:
        # the linear (parasitic) capacitors carry no DC current, and ngspice's operating point never
        # sees them; in the power-up they coupled the data pin into the latches and picked the
        # written state where ngspice's op has the other (dfxtp_1 extracted, bit 1 at 0.7-1.0 V,
        # -50..125 C), so that a probe at 5 ns phases found the latch "settled" (it never moved)
        # at 0.7 V, -50 C, where ngspice needs microseconds to write it
        c = replace(c, cap_nets=None, cap_f=None, _flat=None, _kern=None)
    target = c.fixed_v(t)
    # power up to PSEUDO_UP_V (every fixed net scaled alike) and come down to the target: at
    # 0.7 V, -50 C a latch powered up at its own supply sits near its metastable point for
    # ~100 us, at 1.5 V it falls to a rail within nanoseconds and keeps its side coming down
    k = max(1.0, PSEUDO_UP_V / max(float(np.max(np.abs(target))), 1e-3))
    t1, t2 = PSEUDO_RAMP_S, PSEUDO_RAMP_S + PSEUDO_HOLD_S
    ramp = [(np.array([0.0, t1, t2, t2 + t1, 1.0]), np.array([0.0, k * x, k * x, x, x])) for x in target]
    pc = replace(c, pwl=ramp, breakpoints=np.array([t1, t2, t2 + t1]), strike_net=-1, _flat=None,
                 _kern=None, gmin_s=GMIN_DC_S)
    cg = replace(c, _flat=None, _kern=None, gmin_s=GMIN_DC_S)
    nf = c.n_free
    t_run = 2 * (PSEUDO_RAMP_S + PSEUDO_HOLD_S)
    _, _, st = transient(pc, tb, t_run, PSEUDO_RAMP_S / 20, start=State(0.0, np.zeros(len(c.nets)), 1e-12))
    v = st.v
    hold = PSEUDO_HOLD_S
    for _ in range(PSEUDO_MAX_ROUNDS):
        w = _newton_any(cg, tb, v, target, np.zeros(nf), 0.0, 1.0, c.i_ext(t), limit=0.05, max_iter=400)
        if w is None:
            # a floating stack node whose table currents sit in the sweep's noise floor
            # (~1e-13 A) makes Newton cycle (0.7 V, -50 C): continue in time instead, by backward
            # Euler steps growing to PTC_END_S, where what is left of C dv/dt is nil
            w = _pseudo_transient_continuation(cg, tb, v, target, c.i_ext(t))
        # a latch left near its metastable point (Newton converges to that unstable equilibrium,
        # or, at 0.7 V, -50 C, powers up there and takes 100 us to leave): push it along its
        # unstable mode and let it fall to a stable state
        x = v if w is None else w
        lam, mode = _unstable_mode(cg, tb, x)
        if w is not None and mode is None:
            if c.gmin_s == cg.gmin_s:
                return w
            # without gmin: floating stack nodes move to their own leakage balance (gmin had
            # pulled them towards 0 V: dfrtp_2 a_1270_413# at 0.47 V where ngspice has 0.70 V)
            polished = _newton_any(c, tb, w, target, np.zeros(nf), 0.0, 1.0, c.i_ext(t), limit=0.05,
                                   max_iter=400)
            if polished is None:
                polished = _pseudo_transient_continuation(c, tb, w, target, c.i_ext(t))
            if polished is None:
                raise SolverRunError("no DC operating point without gmin (floating nodes)")
            return polished
        x = x.copy()
        if mode is not None and w is not None:
            x[:nf] += 0.2 * mode
        # power up for longer (the pseudo-transient's own step limit grows with it)
        _, _, st = transient(pc, tb, t_run + hold, hold / 20, start=State(t_run, x, 1e-12))
        t_run += hold
        hold *= 2
        v = st.v
    raise SolverRunError(f"no DC operating point: Newton did not converge after {t_run * 1e9:.0f} ns "
                         "of power-up")


def _pseudo_transient_continuation(c: Circuit, tb: Tables, v: np.ndarray, fixed: np.ndarray,
                                   i_ext: np.ndarray) -> np.ndarray | None:
    """From state v, backward Euler steps of growing length h (PTC_START_S x10 each to PTC_END_S,
    a third on a failed step): the DC point once h reaches PTC_END_S, None if the steps fail."""
    h = PTC_START_S
    v = v.copy()
    for _ in range(200):
        q0, _ = _charges(c, tb, v)
        w = _newton_any(c, tb, v, fixed, -q0 / h, 1.0 / h, 1.0, i_ext)
        if w is None:
            h /= 3.0
            if h < 1e-12:
                return None
            continue
        v = w
        if h >= PTC_END_S:
            return v
        h *= 10.0
    return None


def _unstable_mode(c: Circuit, tb: Tables, v: np.ndarray) -> tuple[float, np.ndarray | None]:
    """Growth rate (1/s) and fastest-growing mode (free nets, largest entry 1) of the circuit
    linearised at v; the mode is None where none grows faster than 1e3 / s."""
    nf = c.n_free
    _, _, dI, dQ = _evaluate(c, tb, v)
    cm = dQ[:nf, :nf] + np.diag(c.c_load)
    gm = dI[:nf, :nf] + c.gmin_s * np.eye(nf)
    lam, vec = np.linalg.eig(np.linalg.solve(cm, -gm))
    k = int(np.argmax(lam.real))
    if lam[k].real <= 1e3:
        return float(lam[k].real), None
    mode = vec[:, k].real
    m = np.max(np.abs(mode))
    return float(lam[k].real), (mode / m if m > 0 else None)


def _evaluate(c: Circuit, tb: Tables, v: np.ndarray):
    """evaluate() by the compiled kernel where there is one."""
    k = kernel(c, tb)
    return k.evaluate(v) if k is not None else evaluate(c, tb, v)


def _newton_any(c: Circuit, tb: Tables, *args, **kw) -> np.ndarray | None:
    k = kernel(c, tb)
    if k is None:
        return _newton(c, tb, *args, **kw)
    got = k.newton(*args, **kw)
    return None if got is None else got[0]


def _charges(c: Circuit, tb: Tables, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    I, Q, _, _ = _evaluate(c, tb, v)
    nf = c.n_free
    return Q[:nf] + c.c_load * v[:nf], I[:nf] + c.gmin_s * v[:nf]


def transient(c: Circuit, tb: Tables, t_stop: float, hmax: float, start: State | None = None,
              h_after_break: float = DEFAULT_H_AFTER_BREAK, hmax_at=None, lte_tol: float = LTE_TOL_V,
              record: np.ndarray | None = None) -> tuple[np.ndarray, np.ndarray, State]:
    """Integrate from start (or the DC point at 0) to t_stop.

    hmax: largest step (s), or hmax_at(t) -> largest step at t. record: net indices to keep.
    Returns times (s), voltages (len, len(record)) (V), and the final State.
    """
    if start is None:
        v = dc_op(c, tb, 0.0)
        t, h = 0.0, h_after_break
    else:
        t, v, h = start.t, start.v.copy(), start.h
    rec = np.arange(len(c.nets)) if record is None else np.asarray(record)
    nf = c.n_free
    bps = [b for b in np.unique(np.append(c.breakpoints, t_stop)) if t + 1e-18 < b <= t_stop]
    kern = kernel(c, tb)
    if kern is not None and (hmax_at is None or isinstance(hmax_at, StepLimit)):
        hs, tw = (hmax_at.h_strike, hmax_at.t_end) if hmax_at is not None else (hmax, -np.inf)
        hq = hmax_at.h_quiet if hmax_at is not None else hmax
        return kern.transient(c, t, v, h, t_stop, bps, hq, hs, tw, h_after_break, lte_tol, rec)
    ts, vs = [t], [v[rec].copy()]
    hist: list[tuple[float, np.ndarray]] = [(t, v[:nf].copy())]  # since the last breakpoint
    q0, i0 = _charges(c, tb, v)
    e0 = c.i_ext(t)
    first = True
    h = min(h, h_after_break)
    bi = 0
    while t < t_stop * (1 - 1e-12):
        while bi < len(bps) and bps[bi] <= t * (1 + 1e-12) + 1e-18:
            bi += 1
        nb = bps[bi] if bi < len(bps) else t_stop
        hm = hmax_at(t) if hmax_at is not None else hmax
        h = min(h, hm, nb - t)
        if nb - t - h < 0.05 * h:
            h = nb - t
        t1 = t + h
        fixed = c.fixed_v(t1)
        e1 = c.i_ext(t1)
        if first:
            rhs = -q0
            aq, ai = 1.0, h
            e_use = e1
        else:
            rhs = -q0 + 0.5 * h * (i0 - e0)
            aq, ai = 1.0, 0.5 * h
            e_use = e1
        # predictor: linear / quadratic extrapolation of the free nets
        if len(hist) >= 2:
            (ta, va), (tb_, vb_) = hist[-2], hist[-1]
            pred = vb_ + (vb_ - va) * (t1 - tb_) / (tb_ - ta)
            if len(hist) >= 3:
                tc, vc = hist[-3]
                # quadratic Lagrange through the last three points
                l0 = (t1 - ta) * (t1 - tb_) / ((tc - ta) * (tc - tb_))
                l1 = (t1 - tc) * (t1 - tb_) / ((ta - tc) * (ta - tb_))
                l2 = (t1 - tc) * (t1 - ta) / ((tb_ - tc) * (tb_ - ta))
                pred = l0 * vc + l1 * va + l2 * vb_
            guess = v.copy()
            guess[:nf] = pred
        else:
            pred = None
            guess = v
        if kern is not None:
            got = kern.newton(guess, fixed, rhs, aq, ai, e_use)
            if got is None and pred is not None:
                got = kern.newton(v, fixed, rhs, aq, ai, e_use)
            w = None if got is None else got[0]
        else:
            w = _newton(c, tb, guess, fixed, rhs, aq, ai, e_use)
            if w is None and pred is not None:
                w = _newton(c, tb, v, fixed, rhs, aq, ai, e_use)
        if w is None:
            if h < 1e-15:
                raise SolverRunError(f"Newton did not converge at t={t:.4e} s with step {h:.2e} s")
            h *= 0.25
            continue
        if pred is not None:
            err = float(np.max(np.abs(w[:nf] - pred)))
            if err > lte_tol and h > 1e-14:
                h *= max(0.25, 0.9 * (lte_tol / err) ** (1 / 3))
                continue
            grow = min(2.0, 0.9 * (lte_tol / max(err, 1e-12)) ** (1 / 3))
        else:
            grow = 1.5
        t, v = t1, w
        q0, i0 = (got[1], got[2]) if kern is not None else _charges(c, tb, v)
        e0 = e1
        first = False
        hist.append((t, v[:nf].copy()))
        if len(hist) > 3:
            hist.pop(0)
        ts.append(t)
        vs.append(v[rec].copy())
        if bi < len(bps) and abs(t - bps[bi]) <= 1e-18 + 1e-12 * t:
            first = True
            hist = [(t, v[:nf].copy())]
            h = h_after_break
        else:
            h = h * grow
    return np.array(ts), np.array(vs), State(t, v, h)


# ---------------------------------------------------------------------------------------------
# Compiled kernel (utflip/solver_kernel.c): the same evaluation (and the Newton solve of one step) in C, built once per
# machine with the system C compiler into the cache folder and loaded by ctypes. Without a C
# compiler (or with UTFLIP_SOLVER_NUMPY=1) the numpy code above is used; both give the same
# numbers to rounding (tests/test_solver.py compares them).

_C_SRC = resources.files("utflip").joinpath("solver_kernel.c").read_text()


class _Ctx(ctypes.Structure):
    _fields_ = ([(k, ctypes.c_int) for k in ("n", "nf", "D", "N", "NJ", "NOV")]
                + [(k, ctypes.c_void_p) for k in ("tix", "term", "body", "sign", "stack", "capj", "qj",
                                                  "capov", "qov", "bsplit", "c_load")]
                + [(k, ctypes.c_double) for k in ("u_lo", "u_step", "ov_lo", "i_ref", "pblend", "gmin")]
                + [(k, ctypes.c_void_p) for k in ("I", "Q", "dI", "dQ", "J", "r", "dv")]
                + [("bypass_v", ctypes.c_double), ("ref", ctypes.c_void_p)]
                + [("ncap", ctypes.c_int), ("cap_ab", ctypes.c_void_p), ("cap_f", ctypes.c_void_p),
                   ("jx", ctypes.c_void_p)])


_LIB: list = []
# portable flags only: no host-specific tuning (gcc 12 miscompiles with it on some hosts). -O3
# against -O2: the same waveforms bit for bit (probes and strikes of three cells compared), 21 %
# less CPU per Qcrit search (the table interpolation's loops over the five quantities vectorise)
_CFLAGS = ("-O3", "-fPIC", "-shared")


def _lib():
    """The compiled kernel (ctypes library), or None where it cannot be built or is disabled."""
    if _LIB:
        return _LIB[0]
    lib = None
    if not os.environ.get("UTFLIP_SOLVER_NUMPY"):
        try:
            src = (f"#define DV_LIMIT_C {DV_LIMIT!r}\n#define NEWTON_MAX_C {NEWTON_MAX!r}\n"
                   f"#define NEWTON_VTOL_C {NEWTON_VTOL!r}\n" + _C_SRC)
            digest = hashlib.sha256((" ".join(_CFLAGS) + "\n" + src).encode()).hexdigest()[:16]
            base = os.environ.get("XDG_CACHE_HOME") or os.path.join(os.path.expanduser("~"), ".cache")
            d = Path(base) / "utflip" / "solverlib"
            so = d / f"kernel-{digest}.so"
            if not so.exists():
                d.mkdir(parents=True, exist_ok=True)
                with tempfile.TemporaryDirectory(dir=d) as tmp:
                    c_file = Path(tmp) / "kernel.c"
                    c_file.write_text(src)
                    out = Path(tmp) / "kernel.so"
                    subprocess.run([os.environ.get("CC", "cc"), *_CFLAGS, "-o", str(out),
                                    str(c_file), "-lm"], check=True, capture_output=True)
                    os.replace(out, so)
            lib = ctypes.CDLL(str(so))
            P = ctypes.c_void_p
            lib.newton_py.restype = ctypes.c_int
            lib.newton_py.argtypes = [P, P, P, ctypes.c_double, ctypes.c_double, P, ctypes.c_double,
                                   ctypes.c_int, ctypes.c_double, P, P]
            lib.run_transient.restype = ctypes.c_int
            lib.run_transient.argtypes = [P, P, P, P]
            lib.evaluate_out.restype = None
            lib.evaluate_out.argtypes = [P, P, P, P, P, P]
        except (OSError, subprocess.SubprocessError) as e:
            print(f"utflip: warning: solver kernel not built ({e}); using the numpy solver, "
                  "about 100x slower", file=sys.stderr)
            lib = None
    _LIB.append(lib)
    return lib


class _Run(ctypes.Structure):
    _fields_ = [("n_fixed", ctypes.c_int), ("pwl_off", ctypes.c_void_p), ("pwl_t", ctypes.c_void_p),
                ("pwl_v", ctypes.c_void_p), ("strike_net", ctypes.c_int)] \
        + [(k, ctypes.c_double) for k in ("strike_amp", "strike_t", "tau_r", "tau_f")] \
        + [("bps", ctypes.c_void_p), ("nbps", ctypes.c_int)] \
        + [(k, ctypes.c_double) for k in ("t_stop", "hmax", "h_strike", "t_end_win", "h_after_break", "lte_tol")] \
        + [("nrec", ctypes.c_int), ("rec", ctypes.c_void_p), ("cap", ctypes.c_int)] \
        + [(k, ctypes.c_void_p) for k in ("out_t", "out_v", "q0", "i0", "e0", "e1", "rhs", "guess", "w", "pred",
                                         "hist", "qn", "in")]


def _ptr(a: np.ndarray) -> int:
    return a.ctypes.data


class _Kernel:
    """The C context of one circuit on one set of tables (keeps its arrays alive)."""

    def __init__(self, lib, c: "Circuit", tb: "Tables"):
        self.lib = lib
        n, nf = len(c.nets), c.n_free
        keep = dict(
            tix=np.ascontiguousarray(c.tix, dtype=np.int32),
            term=np.ascontiguousarray(c.term, dtype=np.int32),
            body=np.ascontiguousarray(c.body_net, dtype=np.int32),
            sign=np.ascontiguousarray(c.sign, dtype=np.float64),
            stack=np.ascontiguousarray(tb.stack, dtype=np.float64),
            capj=np.ascontiguousarray(tb.capj, dtype=np.float64), qj=np.ascontiguousarray(tb.qj, dtype=np.float64),
            capov=np.ascontiguousarray(tb.capov, dtype=np.float64),
            qov=np.ascontiguousarray(tb.qov, dtype=np.float64),
            bsplit=np.ascontiguousarray(tb.bsplit, dtype=np.float64),
            c_load=np.ascontiguousarray(c.c_load, dtype=np.float64),
            I=np.zeros(n), Q=np.zeros(n), dI=np.zeros(n * n), dQ=np.zeros(n * n), J=np.zeros(nf * nf),
            r=np.zeros(nf), dv=np.zeros(nf), ref=np.zeros((len(c.tix), 29)))
        ncap = 0 if c.cap_f is None else len(c.cap_f)
        if ncap:
            keep["cap_ab"] = np.ascontiguousarray(c.cap_nets, dtype=np.int32).reshape(ncap, 2)
            keep["cap_f"] = np.ascontiguousarray(c.cap_f, dtype=np.float64)
        if c.jx is not None:
            if c.jx.shape != (len(c.tix), 2, 3, tb.stack.shape[1]):
                raise ValueError(f"Circuit.jx has shape {c.jx.shape}, expected {(len(c.tix), 2, 3, tb.stack.shape[1])}")
            keep["jx"] = np.ascontiguousarray(c.jx, dtype=np.float64)
        self.keep = keep
        self.ctx = _Ctx(n=n, nf=nf, D=len(c.tix), N=tb.stack.shape[1], NJ=tb.capj.shape[1],
                        NOV=tb.capov.shape[1], u_lo=U_LO, u_step=U_STEP, ov_lo=OV_LO, i_ref=I_REF,
                        pblend=PARTITION_BLEND_V, gmin=c.gmin_s, bypass_v=BYPASS_V, ncap=ncap,
                        **{k: _ptr(a) for k, a in keep.items()})
        self.pctx = ctypes.byref(self.ctx)
        self.n, self.nf = n, nf

    def evaluate(self, v: np.ndarray):
        v = np.ascontiguousarray(v, dtype=np.float64)
        n = self.n
        I, Q, dI, dQ = np.zeros(n), np.zeros(n), np.zeros((n, n)), np.zeros((n, n))
        self.lib.evaluate_out(self.pctx, _ptr(v), _ptr(I), _ptr(Q), _ptr(dI), _ptr(dQ))
        return I, Q, dI, dQ

    def newton(self, v_guess, fixed, rhs_const, a_q, a_i, i_ext, limit=DV_LIMIT, max_iter=NEWTON_MAX):
        """Like _newton, also returning the charges and currents at the solution (or None)."""
        v = np.array(v_guess, dtype=np.float64)
        v[self.nf:] = fixed
        rhs = np.ascontiguousarray(rhs_const, dtype=np.float64)
        ie = np.ascontiguousarray(i_ext, dtype=np.float64)
        q, i = np.empty(self.nf), np.empty(self.nf)
        k = self.lib.newton_py(self.pctx, _ptr(v), _ptr(rhs), a_q, a_i, _ptr(ie), limit, max_iter,
                            NEWTON_VTOL, _ptr(q), _ptr(i))
        if k < 0:
            return None
        return v, q, i


    def transient(self, c: "Circuit", t: float, v: np.ndarray, h: float, t_stop: float, bps: list[float],
                  hmax: float, h_strike: float, t_end_win: float, h_after_break: float, lte_tol: float,
                  rec: np.ndarray):
        """The loop of transient() in C: times, recorded voltages and the final (t, v, h)."""
        nf, n = self.nf, self.n
        off = np.zeros(len(c.pwl) + 1, dtype=np.int32)
        off[1:] = np.cumsum([len(ts) for ts, _ in c.pwl])
        pt = np.ascontiguousarray(np.concatenate([ts for ts, _ in c.pwl]) if c.pwl else np.zeros(1), dtype=np.float64)
        pv = np.ascontiguousarray(np.concatenate([vs for _, vs in c.pwl]) if c.pwl else np.zeros(1), dtype=np.float64)
        bp = np.ascontiguousarray(bps if len(bps) else [0.0], dtype=np.float64)
        rec32 = np.ascontiguousarray(rec, dtype=np.int32)
        work = {k: np.zeros(3 * nf if k == "hist" else nf) for k in
                ("q0", "i0", "e0", "e1", "rhs", "guess", "pred", "hist", "qn", "in")}
        w = np.zeros(n)
        hmin = min(hmax, h_strike) if t < t_end_win else hmax
        cap = int(2 * (t_stop - t) / hmin) + 4096
        while True:
            out_t = np.zeros(cap)
            out_v = np.zeros((cap, len(rec32)))
            run = _Run(n_fixed=len(c.pwl), pwl_off=_ptr(off), pwl_t=_ptr(pt), pwl_v=_ptr(pv),
                       strike_net=c.strike_net, strike_amp=c.strike_amp_a, strike_t=c.strike_t_s,
                       tau_r=c.tau_r_s, tau_f=c.tau_f_s, bps=_ptr(bp), nbps=len(bps), t_stop=t_stop,
                       hmax=hmax, h_strike=h_strike, t_end_win=t_end_win, h_after_break=h_after_break,
                       lte_tol=lte_tol, nrec=len(rec32), rec=_ptr(rec32), cap=cap, out_t=_ptr(out_t),
                       out_v=_ptr(out_v), w=_ptr(w), **{k: _ptr(a) for k, a in work.items()})
            state = np.array([t, h])
            vv = np.array(v, dtype=np.float64)
            k = self.lib.run_transient(self.pctx, ctypes.byref(run), _ptr(state), _ptr(vv))
            if k == -1:
                cap *= 4
                continue
            if k == -2:
                raise SolverRunError(f"Newton did not converge at t={state[0]:.4e} s with step {state[1]:.2e} s")
            return out_t[:k].copy(), out_v[:k].copy(), State(float(state[0]), vv, float(state[1]))


def kernel(c: "Circuit", tb: "Tables") -> "_Kernel | None":
    """The compiled kernel of c on tb (cached on the circuit), or None for the numpy path."""
    lib = _lib()
    if lib is None:
        return None
    k = c._kern
    if k is None or k[0] is not tb:
        c._kern = (tb, _Kernel(lib, c, tb))
    return c._kern[1]
