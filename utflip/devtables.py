"""MOSFET tables from ngspice DC sweeps of the kit's devices, and their C1 interpolation.

For every device type (model, W um, L um) and corner (process, temperature C) one deck
(decks/dcsweep.sp) sweeps the three terminal voltages relative to the body over a cubic grid
u in [U_LO, U_HI] V by U_STEP V, where u = sign * (V - Vbody), sign = +1 NMOS, -1 PMOS. A table holds

- ``ia[g, d, s]``: asinh(I_d / I_REF), I_d the current into the drain terminal (A);
- ``iba[g, d, s]``: asinh(I_b / I_REF), I_b = I_d + I_s (I_s into the source terminal), the
  current that leaves through the body (junctions, GIDL, impact ionisation). Both terminal currents are tabulated because the
  junction current is not a function of its own junction voltage alone: with a forward-biased
  source junction and the channel on (rbodymod = 1 in the kit's models), ngspice gives the hvt
  PMOS source 1.6e-5 A where the same junction carries 5.8e-5 A with the channel off (-50 C,
  0.59 V forward); the asinh scale keeps subthreshold currents (pA..nA) accurate under cubic
  interpolation;
- ``diag_id[j, g, u]``, ``diag_is[j, g, u]``: currents (A) into drain and source with the drain
  DIAG_DELTA_V above (j = 0) and below (j = 1) the source at u (decks/dcdiag.sp): the channel
  conductance where u_d = u_s, which the grid's currents cannot give;
- ``qg``, ``qd``: BSIM4 intrinsic gate and drain charges (C), overlaps and junctions excluded,
  as ngspice reports them: in the NMOS-like frame (a PMOS's physical charge is -1 times these);
  BSIM4 reports qd/qs in its internal frame (drain = the higher of the two in u), so the drain
  charge is qd where u_d >= u_s and qs elsewhere;
- ``capj[k]``: drain-body junction capacitance (F) at u_d = grid[k] (gate, source and body at 0);
- ``capov[k]``: gate-drain overlap capacitance (F) at u_g - u_d = ov_grid()[k] (BSIM4's qg/qd
  exclude the overlap charges; cgdo depends on Vgd only, and the source overlap is the same).

The device is symmetric: source quantities are the drain ones with d and s swapped.
Tables are cached as ``<cache dir>/devtables/<key>.npz``, key = sha256(both deck texts + ngspice
version).

The extracted layout gives each device its own junction geometry (AD/AS um^2, PD/PS um), which
matters twice over: the junction capacitance, and the diode current, whose saturation current
BSIM4 sets to 1e-14 A (temperature-free) where area and perimeter are both 0, as on the plain
netlist, and to area x jss + (perimeter - Weffcj) x jssw + Weffcj x jsswg otherwise (tens of
times less at 27 C, far less at -50 C). One table per extracted geometry would take 137 sweeps per corner for the seven
cells; instead each (model, W, L) has one table swept with a reference geometry (DeviceType
.junctions = ref_junctions(W)), and junction_tables (decks/dcjunction.sp) gives the capacitance
and diode current per um^2 of area and per um of perimeter around it, from which the solver adds
each device's difference to the reference (both are linear in area and perimeter in BSIM4; the
diode current through the model's 50-ohm body resistors only to first order).
"""

from __future__ import annotations

import hashlib
import os
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .decks import _num, template
from .errors import UtflipError
from .kit import Kit
from .ngspice import ngspice_version

U_LO, U_HI, U_STEP = -1.0, 2.9, 0.05   # V: covers -1 V .. (1.8 V supply + 1.1 V)
N_U = int(round((U_HI - U_LO) / U_STEP)) + 1
I_REF = 1e-12                          # A, asinh scale of the current table
TABLE_VERSION = "6"
OV_LO = -U_HI                          # V, overlap grid (u_g - u_d) from -U_HI to U_HI by U_STEP
N_OV = 2 * int(round(U_HI / U_STEP)) + 1
OUT_NAME = "sweep.txt"


@dataclass(frozen=True)
class DeviceType:
    """A MOSFET type as the cells instantiate it: model name, W and L in um, and the junction
    geometry given to it (ad, as um^2, pd, ps um): None on the kit's plain netlist (the kit's
    subcircuits then default all four to 0), ref_junctions(w_um) for the extracted layout's tables
    (each device's own geometry is then added by junction unit tables, see junction_tables)."""

    model: str
    w_um: float
    l_um: float
    junctions: tuple[float, float, float, float] | None = None

    @property
    def sign(self) -> int:
        return -1 if "pfet" in self.model else 1

    def plain_with(self, junctions: tuple[float, float, float, float] | None) -> "DeviceType":
        """The same model, W and L with the junction geometry junctions (None: the plain netlist's)."""
        return DeviceType(self.model, self.w_um, self.l_um, junctions)

    def sort_key(self) -> tuple:
        return (self.model, self.w_um, self.l_um, self.junctions or ())


# Junction geometry of the extracted layout's device tables, per um of W: area (um^2) and
# perimeter beyond W (um) of each diffusion, in the middle of the seven cells' extracted junctions
# (area 0.105-0.525 W, median 0.18 W; perimeter W + 0.21 .. W + 1.66 um, median W + 0.37). Any
# nonzero geometry matters: with ad = pd = 0 (the plain netlist) BSIM4 gives each junction a
# saturation current of 1e-14 A, temperature-free, and an hvt PMOS (W 0.42 um, 27 C, 0.5 V forward)
# then carries 4.9e-8 A against 1.4e-9 A with pd = W + 0.5 um (decks/dcjunction.sp's probes).
REF_AREA_PER_W_UM = 0.2
REF_PERIM_OVER_W_UM = 0.6


def ref_junctions(w_um: float) -> tuple[float, float, float, float]:
    """(ad, as, pd, ps) of the extracted layout's table of a device of width w_um (um^2, um)."""
    a = round(REF_AREA_PER_W_UM * w_um, 6)
    p = round(w_um + REF_PERIM_OVER_W_UM, 6)
    return (a, a, p, p)


def _geometry(dev: DeviceType) -> str:
    """The device line's junction parameters ('' on the plain netlist: the deck text as before)."""
    if dev.junctions is None:
        return ""
    ad, as_, pd, ps = dev.junctions
    return f" ad={_num(ad)} as={_num(as_)} pd={_num(pd)} ps={_num(ps)}"


def grid() -> np.ndarray:
    """The bias grid u (V)."""
    return U_LO + U_STEP * np.arange(N_U)


def ov_grid() -> np.ndarray:
    """The overlap-capacitance grid x = u_g - u_d (V)."""
    return OV_LO + U_STEP * np.arange(N_OV)


def render_sweep(kit: Kit, dev: DeviceType, process: str, temp_c: float) -> str:
    """The sweep deck text (writes OUT_NAME in its working folder)."""
    s = dev.sign
    return template("dcsweep.sp").substitute(
        model=dev.model, w_um=_num(dev.w_um), l_um=_num(dev.l_um), geometry=_geometry(dev), corner=process,
        temp_c=_num(temp_c), model_lib=kit.model_lib, sign=str(s), u_lo=_num(U_LO),
        u_hi=_num(U_HI), u_step=_num(U_STEP), n_u=str(N_U),
        v_start=_num(s * U_LO), v_stop=_num(s * (U_HI + 0.25 * U_STEP)), v_step=_num(s * U_STEP),
        out=OUT_NAME)


DIAG_DELTA_V = 1e-3  # V, drain above and below the source in the diagonal deck
DIAG_OUT_NAME = "diag.txt"


def render_diag(kit: Kit, dev: DeviceType, process: str, temp_c: float) -> str:
    """The diagonal deck text (decks/dcdiag.sp; writes DIAG_OUT_NAME in its working folder)."""
    s = dev.sign
    return template("dcdiag.sp").substitute(
        model=dev.model, w_um=_num(dev.w_um), l_um=_num(dev.l_um), geometry=_geometry(dev), corner=process,
        temp_c=_num(temp_c), model_lib=kit.model_lib, sign=str(s), u_lo=_num(U_LO),
        u_hi=_num(U_HI), u_step=_num(U_STEP), n_u=str(N_U), delta_v=_num(DIAG_DELTA_V),
        d_plus=_num(s * DIAG_DELTA_V), d_minus=_num(-s * DIAG_DELTA_V),
        v_start=_num(s * U_LO), v_stop=_num(s * (U_HI + 0.25 * U_STEP)), v_step=_num(s * U_STEP),
        out=DIAG_OUT_NAME)


JUNCTION_OUT_NAME = "junction.txt"
JUNCTION_DA_UM2 = 0.2   # um^2, drain area added by the junction deck's area probe
JUNCTION_DP_UM = 1.0    # um, drain perimeter added by its perimeter probe


def render_junction(kit: Kit, dev: DeviceType, process: str, temp_c: float) -> str:
    """The junction unit deck text (decks/dcjunction.sp; writes JUNCTION_OUT_NAME in its working
    folder) of a device's model, W and L around the extracted tables' geometry ref_junctions."""
    s = dev.sign
    ad, as_, pd, ps = ref_junctions(dev.w_um)
    return template("dcjunction.sp").substitute(
        model=dev.model, w_um=_num(dev.w_um), l_um=_num(dev.l_um), corner=process,
        temp_c=_num(temp_c), model_lib=kit.model_lib, sign=str(s), u_lo=_num(U_LO),
        u_hi=_num(U_HI), u_step=_num(U_STEP), ref=_geometry(dev.plain_with(ref_junctions(dev.w_um))).strip(),
        ad=_num(ad), pd=_num(pd), ps=_num(ps), **{"as": _num(as_)},
        ad_plus=_num(ad + JUNCTION_DA_UM2), pd_plus=_num(pd + JUNCTION_DP_UM),
        da=_num(JUNCTION_DA_UM2), dp=_num(JUNCTION_DP_UM),
        v_start=_num(s * U_LO), v_stop=_num(s * (U_HI + 0.25 * U_STEP)), v_step=_num(s * U_STEP),
        out=JUNCTION_OUT_NAME)


def run_junction(deck_text: str) -> dict[str, np.ndarray]:
    """Run a junction unit deck with `ngspice -b`: the junction's capacitance (F) and diode current
    (A, into the drain terminal) per um^2 of area ('cap_area', 'i_area') and per um of perimeter
    ('cap_perim', 'i_perim') on grid() (u of the drain against the body, NMOS-like)."""
    out = _run_deck(deck_text, JUNCTION_OUT_NAME)
    try:
        lines = out.read_text().splitlines()
    finally:
        shutil.rmtree(out.parent, ignore_errors=True)
    body = " ".join(ln for ln in lines if ln.strip() and not ln.lstrip()[0].isalpha())
    a = np.array(body.split(), dtype=np.float64)
    if a.size != N_U * 7:
        raise UtflipError(f"junction sweep gave {a.size // 7} points, expected {N_U}")
    a = a.reshape(N_U, 7)  # v, i(vam0..2) (into the drains), capbd 0..2
    return {
        "i_area": (a[:, 2] - a[:, 1]) / JUNCTION_DA_UM2,
        "i_perim": (a[:, 3] - a[:, 1]) / JUNCTION_DP_UM,
        "cap_area": (a[:, 5] - a[:, 4]) / JUNCTION_DA_UM2,
        "cap_perim": (a[:, 6] - a[:, 4]) / JUNCTION_DP_UM,
    }


def junction_tables(kit: Kit, devs: list[DeviceType], process: str, temp_c: float, cache_dir: Path,
                    jobs: int | None = None) -> dict[DeviceType, tuple[str, dict[str, np.ndarray]]]:
    """(key, run_junction arrays) per device type (its model, W and L; the junction geometry of
    the type is ignored); missing ones are swept (in parallel) and cached beside the device tables."""
    out: dict[DeviceType, tuple[str, dict[str, np.ndarray]]] = {}
    todo = []
    for dev in devs:
        text = render_junction(kit, dev, process, temp_c)
        key = table_key(text)
        path = table_path(cache_dir, key)
        if path.exists():
            with np.load(path) as z:
                out[dev] = (key, {k: z[k] for k in z.files})
        else:
            todo.append((dev, text, key, path))
    if todo:
        n = jobs or min(len(todo), os.cpu_count() or 1)
        with ThreadPoolExecutor(n) as ex:
            results = list(ex.map(lambda t: run_junction(t[1]), todo))
        for (dev, _, key, path), arr in zip(todo, results):
            _save(path, arr)
            out[dev] = (key, arr)
    return out


def _save(path: Path, arr: dict[str, np.ndarray]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.tmp.npz")
    np.savez(tmp, **arr)
    os.replace(tmp, path)


def table_key(deck_text: str) -> str:
    h = hashlib.sha256()
    for part in (deck_text, ngspice_version(), TABLE_VERSION):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def _parse(path: Path) -> np.ndarray:
    """Numbers of a wrdata file with repeated headers -> (N_U, N_U, N_U, columns) array."""
    lines = path.read_text().splitlines()
    head = [ln for ln in lines if ln.strip() and ln.lstrip()[0].isalpha()]
    ncol = len(head[0].split())
    body = " ".join(ln for ln in lines if ln.strip() and not ln.lstrip()[0].isalpha())
    a = np.array(body.split(), dtype=np.float64)
    if a.size != N_U ** 3 * ncol:
        raise UtflipError(f"device sweep gave {a.size // ncol} points, expected {N_U ** 3}")
    return a.reshape(N_U, N_U, N_U, ncol)  # [g, s, d, column]


def _run_deck(deck_text: str, out_name: str) -> Path:
    """Run a deck with `ngspice -b` in a fresh folder; the path of its output file (A, V)."""
    tmp = tempfile.mkdtemp(prefix="utflip-sweep-")
    deck = Path(tmp) / "sweep.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp, capture_output=True, text=True,
                       env=env)
    out = Path(tmp) / out_name
    if p.returncode != 0 or not out.exists():
        raise UtflipError(f"device sweep failed: {(p.stdout + p.stderr).strip()[-300:]}")
    return out


def _parse_diag(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Currents into drain and source (A), [2 (drain above, below the source), g, u]."""
    lines = path.read_text().splitlines()
    body = " ".join(ln for ln in lines if ln.strip() and not ln.lstrip()[0].isalpha())
    a = np.array(body.split(), dtype=np.float64)
    if a.size != 2 * N_U * N_U * 3:
        raise UtflipError(f"device diagonal sweep gave {a.size // 3} points, expected {2 * N_U * N_U}")
    a = a.reshape(N_U, 2, N_U, 3).transpose(1, 0, 2, 3)  # [+-, g, u, (vs, i(vdel), i(vs))]
    return -a[..., 1], a[..., 1] - a[..., 2]


def run_sweep(deck_text: str, diag_text: str) -> dict[str, np.ndarray]:
    """Run one sweep deck and its diagonal deck with `ngspice -b`; the table arrays."""
    out = _run_deck(deck_text, OUT_NAME)
    try:
        a = _parse(out)
    finally:
        shutil.rmtree(out.parent, ignore_errors=True)
    out = _run_deck(diag_text, DIAG_OUT_NAME)
    try:
        diag_id, diag_is = _parse_diag(out)
    finally:
        shutil.rmtree(out.parent, ignore_errors=True)
    # columns: 0 vd (sweep scale), 1 i(vd), 2 i(vs), 3 qg, 4 qd, 5 qs, 6 capbd, 7 cgdo
    a = a.transpose(0, 2, 1, 3)  # -> [g, d, s, column]
    i0 = int(round(-U_LO / U_STEP))  # grid index of 0 V
    i_d = -a[..., 1]  # into the drain terminal
    i_s = -a[..., 2]  # into the source terminal
    # overlap capacitance vs x = u_g - u_d: gate swept at u_d = 0 for x >= U_LO, drain swept at
    # u_g = 0 (x = -u_d) below
    x = ov_grid()
    cg = a[:, i0, i0, 7]          # x = grid()
    cd = a[i0, :, i0, 7]          # x = -grid()
    capov = np.where(x >= U_LO - 1e-9, np.interp(x, grid(), cg), np.interp(-x, grid(), cd))
    upper = np.arange(N_U)[:, None] >= np.arange(N_U)[None, :]  # [d, s]: u_d >= u_s
    qd_phys = np.where(upper[None, :, :], a[..., 4], a[..., 5])
    return {
        # float64: the channel conductance is the difference I_d - w I_b, and with a forward
        # junction both are 1e5 times the channel current (float32 left 1e-10 A of noise there)
        "ia": np.arcsinh(i_d / I_REF),
        "iba": np.arcsinh((i_d + i_s) / I_REF),
        # beside the diagonal [+-, g, u]: currents into drain and source (A) with the drain
        # DIAG_DELTA_V above (+) and below (-) the source at u
        "diag_id": diag_id,
        "diag_is": diag_is,
        "qg": a[..., 3].astype(np.float32),
        "qd": qd_phys.astype(np.float32),
        "capj": a[i0, :, i0, 6].astype(np.float64),
        "capov": capov.astype(np.float64),
    }


def table_path(cache_dir: Path, key: str) -> Path:
    return Path(cache_dir) / "devtables" / f"{key}.npz"


def load_tables(kit: Kit, devs: list[DeviceType], process: str, temp_c: float, cache_dir: Path,
                jobs: int | None = None) -> dict[DeviceType, tuple[str, dict[str, np.ndarray]]]:
    """(key, arrays) per device type; missing tables are swept (in parallel) and cached."""
    out: dict[DeviceType, tuple[str, dict[str, np.ndarray]]] = {}
    todo = []
    for dev in devs:
        text = render_sweep(kit, dev, process, temp_c)
        diag = render_diag(kit, dev, process, temp_c)
        key = table_key(text + diag)
        path = table_path(cache_dir, key)
        if path.exists():
            with np.load(path) as z:
                out[dev] = (key, {k: z[k] for k in z.files})
        else:
            todo.append((dev, (text, diag), key, path))
    if todo:
        n = jobs or min(len(todo), os.cpu_count() or 1)
        with ThreadPoolExecutor(n) as ex:
            results = list(ex.map(lambda t: run_sweep(*t[1]), todo))
        for (dev, _, key, path), arr in zip(todo, results):
            _save(path, arr)
            out[dev] = (key, arr)
    return out


# ---------------------------------------------------------------------------------------------
# C1 interpolation: tricubic Catmull-Rom on the grid, linear extension outside it.

def _cr_weights(t: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Catmull-Rom weights (P, 4) and their derivatives d/dt for fractions t (P,)."""
    t2, t3 = t * t, t * t * t
    w = np.stack([-0.5 * t3 + t2 - 0.5 * t, 1.5 * t3 - 2.5 * t2 + 1.0,
                  -1.5 * t3 + 2.0 * t2 + 0.5 * t, 0.5 * t3 - 0.5 * t2], axis=-1)
    dw = np.stack([-1.5 * t2 + 2.0 * t - 0.5, 4.5 * t2 - 5.0 * t,
                   -4.5 * t2 + 4.0 * t + 0.5, 1.5 * t2 - t], axis=-1)
    return w, dw


def _axis(u: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """Indices (P, 4), weights, derivative weights (1/V) and out-of-range excess (V) on one axis."""
    uc = np.clip(u, U_LO, U_HI)
    x = (uc - U_LO) / U_STEP
    i = np.minimum(np.floor(x).astype(np.int64), N_U - 2)
    t = x - i
    idx = np.clip(i[:, None] + np.arange(-1, 3)[None, :], 0, N_U - 1)
    w, dw = _cr_weights(t)
    return idx, w, dw / U_STEP, u - uc


def interp3(stack: np.ndarray, tix: np.ndarray, ug: np.ndarray, ud: np.ndarray, us: np.ndarray
            ) -> tuple[np.ndarray, np.ndarray]:
    """Values (P, Q) and gradients (P, Q, 3) [d/dug, d/dud, d/dus] of stacked tables.

    stack: (T, N_U, N_U, N_U, Q) tables; tix: (P,) table index of each point; u*: (P,) biases (V).
    """
    ig, wg, dg, eg = _axis(ug)
    idd, wd, dd, ed = _axis(ud)
    is_, ws, ds, es = _axis(us)
    f = stack[tix[:, None, None, None], ig[:, :, None, None], idd[:, None, :, None],
              is_[:, None, None, :]]  # (P, 4, 4, 4, Q)
    fs = np.einsum("pk,pijkq->pijq", ws, f)
    fsd = np.einsum("pk,pijkq->pijq", ds, f)
    fds = np.einsum("pj,pijq->piq", wd, fs)
    val = np.einsum("pi,piq->pq", wg, fds)
    g_g = np.einsum("pi,piq->pq", dg, fds)
    g_d = np.einsum("pi,pj,pijq->pq", wg, dd, fs)
    g_s = np.einsum("pi,pj,pijq->pq", wg, wd, fsd)
    val = val + g_g * eg[:, None] + g_d * ed[:, None] + g_s * es[:, None]
    return val, np.stack([g_g, g_d, g_s], axis=-1)


def cap_charge_table(cap: np.ndarray) -> np.ndarray:
    """Cumulative integral (C) of a linear-interpolated capacitance on a U_STEP grid (offset free)."""
    return np.concatenate([[0.0], np.cumsum(0.5 * (cap[1:] + cap[:-1]) * U_STEP)])


def interp_cap(cap: np.ndarray, q: np.ndarray, lo: float, x: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Integral Q(x) (C) of a capacitance table and its derivative C(x) (F), C1 in x.

    cap, q: (P, n) rows (one per point) on the grid lo + U_STEP*k; x: (P,) V. Linear extension
    outside the grid.
    """
    n = cap.shape[1]
    hi = lo + U_STEP * (n - 1)
    xc = np.clip(x, lo, hi - 1e-12)
    f = (xc - lo) / U_STEP
    i = np.floor(f).astype(np.int64)
    t = f - i
    rows = np.arange(len(x))
    c0, c1 = cap[rows, i], cap[rows, i + 1]
    c = c0 + (c1 - c0) * t
    qv = q[rows, i] + U_STEP * (c0 * t + 0.5 * (c1 - c0) * t * t)
    return qv + c * (x - xc), c


def forward_frame(qd: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Charges of the higher and lower of drain/source, qh[g, hi, lo] and ql[g, hi, lo] (C).

    BSIM4's charge partition has a kink at Vds = 0 (it swaps its frame there), which a cubic
    across the diagonal would turn into spurious negative capacitances. Both functions are valid
    for hi >= lo; below the diagonal they are extended linearly along hi from the diagonal (ghost
    values), so that the interpolation near the diagonal only sees one side of the kink.
    qd: the physical drain-charge table [g, d, s].
    """
    n = qd.shape[1]
    qh = qd.astype(np.float64).copy()
    ql = np.swapaxes(qd, 1, 2).astype(np.float64).copy()
    for q in (qh, ql):
        for s in range(n):
            k = np.arange(1, s + 1)  # rows hi = s - k below the diagonal
            if not len(k):
                continue
            slope = q[:, s + 1, s] - q[:, s, s] if s + 1 < n else np.zeros(q.shape[0])
            q[:, s - k, s] = q[:, s, s][:, None] - k[None, :] * slope[:, None]
    return qh, ql


G_FLOOR_S = 1e-18  # S, floor of the channel conductance before its log is taken


def body_split(ud: np.ndarray, us: np.ndarray, width_v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Share w of the body current I_b put into the drain (1 - w into the source), and dw/du_d.

    w = 1 / (1 + exp((u_d - u_s) / width_v)), width_v (V) the junctions' n kT/q (junction_width):
    the split of two forward-biased diodes, so that the body current goes to the more
    forward-biased (lower u) terminal as the junctions carry it, and the small current of the
    other terminal is not the difference of two large interpolated ones (any w gives exact
    terminal currents on the grid). dw/du_s = -dw/du_d.
    """
    x = np.clip((np.asarray(ud) - np.asarray(us)) / width_v, -500.0, 500.0)
    w = 1.0 / (1.0 + np.exp(x))
    return w, -w * (1.0 - w) / width_v


def junction_width(i_b: np.ndarray) -> float:
    """n kT/q (V) of the device's junctions: the smallest local slope du / d ln|I_j| of the forward
    junction current I_j(u) = I_b(0, u, u) / 2 over u = -0.5..-0.2 V (above that, series
    resistance flattens it; measured 24-25 mV at -50 C and 32-34 mV at 27 C)."""
    k = int(round(-U_LO / U_STEP))
    u = grid()
    j = np.abs(i_b[k, np.arange(len(u)), np.arange(len(u))])
    sel = np.nonzero((u >= -0.5 - 1e-9) & (u <= -0.2 + 1e-9))[0]
    slopes = [U_STEP / np.log(j[a] / j[a + 1]) for a in sel[:-1] if j[a] > j[a + 1] > 0]
    if not slopes:
        raise UtflipError("device table: no forward junction current to take its slope from")
    return float(min(slopes))


def channel_tables(ia: np.ndarray, iba: np.ndarray, diag_id: np.ndarray, diag_is: np.ndarray, sign: int
                   ) -> tuple[np.ndarray, np.ndarray, float]:
    """Channel conductance and body current tables of a device.

    ia, iba: asinh(I_d / I_REF), asinh(I_b / I_REF) [g, d, s]; diag_id, diag_is: currents (A) into
    drain and source beside the diagonal [+-, g, u] (see the module docstring). The
    solver puts I_d = I_ch + w I_b into the drain and I_s = -I_ch + (1 - w) I_b into the source
    (w from body_split), with I_ch = sign * G * (u_d - u_s) (sign -1 for PMOS: currents are
    physical) and G = sign * (I_d - w I_b) / (u_d - u_s), smooth across Vds = 0 (a
    log-interpolated current would be wrong in the linear region near Vds = 0). Both terminal
    currents are then exact at every grid point (where G is above its floor).
    Returns lg = log(max(G, G_FLOOR_S)) and asinh(I_b / I_REF) [g, d, s], and the split width
    (V, junction_width).
    """
    # I_b as swept, not symmetrised in d, s: the sweep's currents carry ngspice's convergence
    # tolerance (about 1e-4 relative), and with a forward junction a symmetrised I_b moved the
    # channel current by that much of the junction current, 1e-8 A against 1e-9 A
    i_b = I_REF * np.sinh(iba.astype(np.float64))
    i_d = I_REF * np.sinh(ia.astype(np.float64))
    n = i_d.shape[1]
    u = grid()
    width = junction_width(i_b)
    w, _ = body_split(u[:, None], u[None, :], width)
    du = u[None, :, None] - u[None, None, :]
    with np.errstate(divide="ignore", invalid="ignore"):
        g = sign * (i_d - w[None] * i_b) / du
    lg = np.log(np.maximum(np.nan_to_num(g, nan=G_FLOOR_S), G_FLOOR_S))
    # diagonal (u_d = u_s, where I_d - w I_b vanishes): G from its own definition with the drain
    # DIAG_DELTA_V above and below the source (the mean of the two; decks/dcdiag.sp). An
    # extrapolation from the off-diagonal points (a + b x^2 through the two nearest) was 4 % off
    # at the median for on devices and 40-50 % at the 95th percentile (-50 and 27 C): G changes
    # over one grid step by up to exp(-50 mV / n kT/q) in subthreshold. BSIM4's reported gds is
    # no substitute: it was 25 % above the terminal conductance of an on nfet at -50 C.
    g0 = np.zeros(diag_id.shape[1:])
    for j, x in enumerate((DIAG_DELTA_V, -DIAG_DELTA_V)):
        w_x, _ = body_split(x, 0.0, width)
        g0 += 0.5 * sign * (diag_id[j] - w_x * (diag_id[j] + diag_is[j])) / x
    k = np.arange(n)
    lg[:, k, k] = np.log(np.maximum(g0, G_FLOOR_S))
    return lg, np.arcsinh(i_b / I_REF), width


def interp1(tab: np.ndarray, x: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Catmull-Rom value and derivative (per V) of rows tab (P, N_U) on grid() at x (P,)."""
    idx, w, dw, ex = _axis(x)
    f = np.take_along_axis(tab, idx, axis=1)
    val = np.sum(w * f, axis=1)
    der = np.sum(dw * f, axis=1)
    return val + der * ex, der
