"""SolverEngine: the table-based transient solver behind the same run(model, plan) interface as Engine.

Tables come from devtables (one ngspice sweep per device type and corner, cached as .npz beside
the run cache); results are cached in the same RunCache under keys that hash a canonical plan and
netlist description (never a deck text, so they cannot collide with ngspice keys). The part of a
strike transient before the strike is the same for every charge of a search: it is simulated once
per process and reused (the result is identical to simulating it again).

The extracted layout (a SolverEngine given a layout, or netlist='extracted': the layout of each cell
from utflip.extract.extract_layout) is simulated as ngspice's `--netlist extracted` deck: Magic's
parasitic capacitors as linear capacitors between their nets (solver.Circuit.cap_nets/cap_f), and
each device's own AD/AS (um^2) and PD/PS (um). The latter without a table per geometry (the seven
cells have 137 distinct (model, W, L, AD, AS, PD, PS), 10 (model, W, L)): each (model, W, L) has a
table swept with a reference geometry (devtables.ref_junctions), and each device's junctions add
the difference of its own geometry to the reference, linear in area and perimeter as BSIM4's
junction capacitance and diode saturation current are (devtables.junction_tables; solver.Circuit.jx).
"""

from __future__ import annotations

import hashlib
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path
from typing import TYPE_CHECKING

import numpy as np

from .cache import RunCache
from .decks import LOAD_F, BODY_TIES, observed_nets
from .devtables import (I_REF, DeviceType, cap_charge_table, channel_tables, forward_frame, junction_tables,
                        load_tables, ref_junctions)
from .errors import UtflipError
from .initial import start_volts
from .kit import Kit
from .measure import MEASURE_VERSION, measure
from .progress import line as progress_line
from .model import TAU_F_S, TAU_R_S, Plan, RunResult
from .runner import CellModel
from .solver import (DEFAULT_H_AFTER_BREAK, LTE_TOL_V, SOLVER_VERSION, Circuit, State, StepLimit, Tables,
                     dc_op, transient)
from .stimulus import pin_levels_pwl

if TYPE_CHECKING:
    from .extract import LayoutParasitics

EXTRACTED_VERSION = "1"   # in the run keys of the extracted layout only (the plain keys stay as they were)
STRIKE_WINDOW_TAUF = 20   # the strike's max step applies from t_s to t_s + this many tau_f
PHASE_STEPS = 200         # elsewhere the step is at most t_phase / PHASE_STEPS (s)


def _devtype(d) -> DeviceType:
    """The plain-netlist type (model, W, L) of a cell device."""
    return DeviceType(d.model, round(d.w_um, 6), round(d.l_um, 6))


def _table_type(d: DeviceType, extracted: bool) -> DeviceType:
    """The type whose table a device of plain type d uses: d itself on the plain netlist, d with the
    reference junction geometry on the extracted layout."""
    return d.plain_with(ref_junctions(d.w_um)) if extracted else d


def cell_device_types(model: CellModel, extracted: bool = False) -> list[DeviceType]:
    """The cell's MOSFET table types, sorted: (model, W, L), with the reference junction geometry
    (devtables.ref_junctions) on the extracted layout."""
    return sorted({_table_type(_devtype(d), extracted) for d in model.cell.devices}, key=DeviceType.sort_key)


def build_tables(kit: Kit, cache_path: Path, points: list[tuple], jobs: int, progress: bool = True) -> None:
    """Sweep (in jobs parallel ngspice runs) every device table that the points need and that the
    cache folder lacks. A point is (cell, process, temp C) for the plain netlist or (cell, process,
    temp C, netlist) with netlist 'plain' or 'extracted' (the extracted layout's tables: reference
    junction geometry, and the junction unit tables; no Magic run needed, the layout only enters
    each circuit)."""
    from .cellmodel import load_cell_model
    by_corner: dict[tuple[str, float], set[DeviceType]] = {}
    junc: dict[tuple[str, float], set[DeviceType]] = {}
    for point in points:
        cell, process, temp_c = point[:3]
        netlist = point[3] if len(point) > 3 else "plain"
        if netlist not in ("plain", "extracted"):
            raise UtflipError(f"netlist {netlist!r} is not known: use plain or extracted")
        model = load_cell_model(kit, cell)
        key = (process, float(temp_c))
        by_corner.setdefault(key, set()).update(cell_device_types(model, netlist == "extracted"))
        if netlist == "extracted":
            junc.setdefault(key, set()).update(cell_device_types(model))
    cache_dir = Path(cache_path).parent
    work = []  # (process, temp C, loader, device type): the device sweeps first (the longest)
    for (process, temp_c), devs in sorted(by_corner.items()):
        js = junc.get((process, temp_c), set())
        if progress:
            print(f"utflip: device tables {process} {temp_c:g} C ({len(devs)} types"
                  + (f", {len(js)} junction unit tables" if js else "") + ")", file=sys.stderr, flush=True)
        work += [(process, temp_c, load_tables, d) for d in sorted(devs, key=DeviceType.sort_key)]
        work += [(process, temp_c, junction_tables, d) for d in sorted(js, key=DeviceType.sort_key)]
    work.sort(key=lambda w: w[2] is junction_tables)
    # one pool over every corner (a pool per corner idled while its last sweeps ran); each task
    # finds its table cached or sweeps it
    t0 = time.time()
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = {ex.submit(w[2], kit, [w[3]], w[0], w[1], cache_dir, 1): w for w in work}
        for k, fut in enumerate(as_completed(futs), 1):
            fut.result()
            process, temp_c, kind, d = futs[fut]
            if progress:
                progress_line(k, len(work), t0, f"{'junction' if kind is junction_tables else 'device'} "
                                                f"table {d.model} w={d.w_um:g} l={d.l_um:g} {process} {temp_c:g} C")


@dataclass
class SolverEngine:
    """Runs plans with the table solver; counts simulated and cached transients like Engine.

    hmax_scale multiplies every maximum step (tests halve it); lte_tol_v is the local-error bound.
    layout (utflip.extract.extract_layout of the one cell the engine runs): the extracted layout
    instead of the plain netlist; netlist='extracted' without a layout: each cell's own layout,
    extracted (cached by Magic's output in the run cache's folder) when the cell is first met.
    """

    kit: Kit
    cache_path: Path
    hmax_scale: float = 1.0
    lte_tol_v: float = LTE_TOL_V
    layout: LayoutParasitics | None = None
    netlist: str = "plain"
    simulated: int = 0
    cached: int = 0
    _cache: RunCache | None = field(default=None, repr=False)
    _tables: dict = field(default_factory=dict, repr=False)
    _prefix: dict = field(default_factory=dict, repr=False)
    _dc: dict = field(default_factory=dict, repr=False)
    _layouts: dict = field(default_factory=dict, repr=False)
    _jx: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        if self.layout is not None:
            self.netlist = "extracted"
        if self.netlist not in ("plain", "extracted"):
            raise UtflipError(f"netlist {self.netlist!r} is not known: use plain or extracted")

    @property
    def extracted(self) -> bool:
        return self.netlist == "extracted"

    def layout_of(self, model: CellModel) -> LayoutParasitics | None:
        """The extracted layout the engine simulates for the cell (None on the plain netlist)."""
        if not self.extracted:
            return None
        name = model.cell.name
        if self.layout is not None:
            if self.layout.cell != name:
                raise UtflipError(f"extracted layout of {self.layout.cell} given for cell {name}")
            return self.layout
        if name not in self._layouts:
            from .extract import extract_layout
            self._layouts[name] = extract_layout(self.kit, model.cell, Path(self.cache_path).parent)
        return self._layouts[name]

    # -- tables ----------------------------------------------------------------------------
    def tables(self, model: CellModel, process: str, temp_c: float) -> tuple[Tables, dict, list[str]]:
        """Stacked tables of the cell's device types, the type index (by plain type: model, W, L),
        and the table keys (on the extracted layout: the reference-geometry tables', then the
        junction unit tables')."""
        k = (model.cell.name, process, float(temp_c))
        if k not in self._tables:
            # one cell and corner at a time: a worker that kept every (cell, temperature) it met
            # held ~2 GB of tables, prefixes and DC points after a few hundred searches
            self._tables.clear()
            self._prefix.clear()
            self._dc.clear()
            self._jx.clear()
            plain = cell_device_types(model)
            devs = [_table_type(d, self.extracted) for d in plain]
            got = load_tables(self.kit, devs, process, temp_c, Path(self.cache_path).parent)
            parts = [channel_tables(got[d][1]["ia"], got[d][1]["iba"], got[d][1]["diag_id"], got[d][1]["diag_is"], d.sign) for d in devs]
            stack = np.stack([np.stack([lg, iba, got[d][1]["qg"].astype(np.float64), *forward_frame(got[d][1]["qd"])],
                                       axis=-1) for d, (lg, iba, _) in zip(devs, parts)])
            bsplit = np.array([w for _, _, w in parts])
            capj = np.stack([got[d][1]["capj"] for d in devs])
            qj = np.stack([cap_charge_table(x) for x in capj])
            capov = np.stack([got[d][1]["capov"] for d in devs])
            qov = np.stack([cap_charge_table(x) for x in capov])
            keys = [got[d][0] for d in devs]
            junit = None
            if self.extracted:
                jt = junction_tables(self.kit, plain, process, temp_c, Path(self.cache_path).parent)
                junit = np.stack([np.stack([jt[d][1][q] for q in ("cap_area", "cap_perim", "i_area", "i_perim")])
                                  for d in plain])
                keys += [jt[d][0] for d in plain]
            tb = Tables(stack, capj, qj, capov, qov, bsplit, junit)
            index = {d: i for i, d in enumerate(plain)}
            if self.extracted:
                self._jx[k] = junction_extras(model, self.layout_of(model), tb, index)
            self._tables[k] = (tb, index, keys)
        return self._tables[k]

    # -- circuit ---------------------------------------------------------------------------
    def circuit(self, model: CellModel, plan: Plan, index: dict, clamp: dict[str, float] | None = None) -> Circuit:
        """The plan's circuit; clamp (net -> V): nets held as fixed nets at those levels (the start
        state's operating point, utflip.initial)."""
        cell, roles = model.cell, model.roles
        vdd = plan.corner.vdd_v
        pins = pin_levels_pwl(roles, dict(plan.hold), plan.bit, vdd, plan.t_phase_s)
        fixed = {"VPWR": [(0.0, vdd)], "VGND": [(0.0, 0.0)], **pins,
                 **{n: [(0.0, v)] for n, v in (clamp or {}).items()}}
        nets: list[str] = []
        for d in cell.devices:
            for n in (d.drain, d.gate, d.source):
                if n not in nets and n not in fixed and n not in BODY_TIES:
                    nets.append(n)
        for o in roles.outputs:
            if o not in nets:
                nets.append(o)
        n_free = len(nets)
        fixed_names = list(fixed)
        allnets = nets + fixed_names
        ix = {n: i for i, n in enumerate(allnets)}
        ix.update({k: ix[v] for k, v in BODY_TIES.items()})
        devs = cell.devices
        c_load = np.zeros(n_free)
        for o in roles.outputs:
            c_load[ix[o]] += LOAD_F
        pwl = [(np.array([p[0] for p in fixed[n]] + [1.0]), np.array([p[1] for p in fixed[n]] + [fixed[n][-1][1]]))
               for n in fixed_names]
        bps = sorted({t for n in fixed_names for t, _ in fixed[n] if t > 0})
        c = Circuit(allnets, n_free,
                    tix=np.array([index[_devtype(d)] for d in devs]),
                    term=np.array([[ix[d.gate], ix[d.drain], ix[d.source]] for d in devs]),
                    sign=np.array([_devtype(d).sign for d in devs], dtype=float),
                    body_net=np.array([ix[BODY_TIES.get(d.body, d.body)] for d in devs]),
                    c_load=c_load, pwl=pwl, breakpoints=np.array(bps),
                    tau_r_s=TAU_R_S, tau_f_s=TAU_F_S)
        if self.extracted:
            layout = self.layout_of(model)
            c.cap_nets, c.cap_f = linear_caps(layout, ix, n_free)
            tk = (cell.name, plan.corner.process, float(plan.corner.temp_c))
            if tk not in self._jx:
                self.tables(model, plan.corner.process, plan.corner.temp_c)
            c.jx = self._jx[tk]
        st = plan.strike
        if st is not None and st.q_fc > 0:
            amp = st.q_fc * 1e-15 / (TAU_F_S - TAU_R_S)
            c.strike_net = ix[st.net]
            c.strike_amp_a = -amp if st.direction == "1to0" else amp
            c.strike_t_s = st.t_s
            c.breakpoints = np.array(sorted(set(bps) | {st.t_s}))
        return c

    # -- keys ------------------------------------------------------------------------------
    def key(self, model: CellModel, plan: Plan, table_keys: list[str]) -> str:
        desc = {
            "engine": "utflip-solver", "solver": SOLVER_VERSION, "measure": MEASURE_VERSION,
            "plan": asdict(plan), "cell": model.cell.name,
            "devices": [[d.name, d.drain, d.gate, d.source, d.body, d.model, d.w_um, d.l_um]
                        for d in model.cell.devices],
            "roles": repr(model.roles), "observed": observed_nets(model.cell, model.roles, model.latches),
            "tables": table_keys, "hmax_scale": self.hmax_scale, "lte_tol_v": self.lte_tol_v,
            "load_f": LOAD_F,
        }
        layout = self.layout_of(model)
        if layout is not None:  # (absent on the plain netlist: its keys as before)
            desc["layout"] = {
                "version": EXTRACTED_VERSION,
                "areas": [[a.device, a.ad_um2, a.as_um2, a.pd_um, a.ps_um]
                          for a in (layout.areas[d.name] for d in model.cell.devices)],
                "caps": [[c.net_a, c.net_b, c.farads] for c in layout.caps],
                "ref_junctions": [list(ref_junctions(d.w_um)) for d in cell_device_types(model)],
            }
        return hashlib.sha256(json.dumps(desc, sort_keys=True, default=str).encode()).hexdigest()

    # -- running ---------------------------------------------------------------------------
    def waveforms(self, model: CellModel, plan: Plan, extra: list[str] = ()
                  ) -> tuple[np.ndarray, dict[str, np.ndarray]]:
        """Simulate the plan: time (s) and observed-net (plus extra) voltages (V) by lower-case name."""
        tb, index, _ = self.tables(model, plan.corner.process, plan.corner.temp_c)
        obs = observed_nets(model.cell, model.roles, model.latches) + list(extra)
        c = self.circuit(model, plan, index)
        rec = np.array([c.nets.index(n) for n in obs])
        h_quiet = plan.t_phase_s / PHASE_STEPS * self.hmax_scale
        st = plan.strike
        if st is None or st.q_fc <= 0:
            t, v, _ = transient(c, tb, plan.t_stop_s, h_quiet, start=self._dc_start(model, plan, c, tb),
                                record=rec, lte_tol=self.lte_tol_v)
        else:
            pkey = (model.cell.name, replace(plan, strike=None, t_stop_s=st.t_s))
            if pkey not in self._prefix:
                c0 = self.circuit(model, replace(plan, strike=None), index)
                c0.breakpoints = np.array(sorted(set(c0.breakpoints) | {st.t_s}))
                self._prefix[pkey] = transient(c0, tb, st.t_s, h_quiet, start=self._dc_start(model, plan, c0, tb),
                                               record=rec, lte_tol=self.lte_tol_v)
            t0, v0, s0 = self._prefix[pkey]
            h_strike = plan.tmax_s * self.hmax_scale
            t_end_win = st.t_s + STRIKE_WINDOW_TAUF * TAU_F_S

            hmax_at = StepLimit(h_strike, t_end_win, h_quiet)
            start = State(s0.t, s0.v, s0.h)
            t1, v1, _ = transient(c, tb, plan.t_stop_s, h_quiet, start=start, hmax_at=hmax_at,
                                  record=rec, lte_tol=self.lte_tol_v)
            t = np.concatenate([t0, t1[1:]])
            v = np.concatenate([v0, v1[1:]])
        return t, {n.lower(): v[:, i] for i, n in enumerate(obs)}

    def _dc_start(self, model: CellModel, plan: Plan, c: Circuit, tb: Tables) -> State:
        """The start of a transient at t = 0: the DC point with every storage node held at its level
        for the other bit (utflip.initial: the clamped nets as fixed nets, as SPICE's .ic), computed
        once per cell, corner, bit and t = 0 input levels (the probes of one written bit at every
        phase length, and the strike prefix, share it)."""
        clamp = start_volts(model.cell, model.roles, model.latches, plan.bit, plan.corner.vdd_v)
        k = (model.cell.name, plan.corner, tuple(c.nets), tuple(np.round(c.fixed_v(0.0), 12)),
             tuple(clamp.items()))
        if k not in self._dc:
            _, index, _ = self.tables(model, plan.corner.process, plan.corner.temp_c)
            cd = self.circuit(model, replace(plan, strike=None), index, clamp=clamp)
            vd = dc_op(cd, tb, 0.0)
            pos = {n: i for i, n in enumerate(cd.nets)}
            self._dc[k] = np.array([vd[pos[n]] for n in c.nets])
        return State(0.0, self._dc[k].copy(), DEFAULT_H_AFTER_BREAK)

    def run(self, model: CellModel, plan: Plan) -> RunResult:
        """Measurements of the plan's transient, from the cache or from the solver (then cached).

        Raises SolverRunError (an NgspiceRunError) when Newton fails at the minimum step.
        """
        if self._cache is None:
            self._cache = RunCache(self.cache_path)
        _, _, tkeys = self.tables(model, plan.corner.process, plan.corner.temp_c)
        key = self.key(model, plan, tkeys)
        hit = self._cache.get(key)
        if hit is not None:
            self.cached += 1
            return hit
        t, v = self.waveforms(model, plan)
        result = measure(plan, t, v)
        self.simulated += 1
        self._cache.put(key, result)
        return result


def linear_caps(layout: LayoutParasitics, ix: dict[str, int], n_free: int) -> tuple[np.ndarray, np.ndarray]:
    """The layout's parasitic capacitors as (K, 2) net indices and (K,) F, those with a free net at
    either end (a capacitor between two fixed nets moves no charge the solver sees)."""
    nets, farads = [], []
    for cap in layout.caps:
        ends = [BODY_TIES.get(n, n) for n in (cap.net_a, cap.net_b)]
        missing = [n for n in ends if n not in ix]
        if missing:
            raise UtflipError(f"cell {layout.cell}: parasitic capacitor on net {missing[0]}, which is not a "
                              "net of the solver's circuit")
        a, b = ix[ends[0]], ix[ends[1]]
        if a < n_free or b < n_free:
            nets.append((a, b))
            farads.append(cap.farads)
    return np.array(nets, dtype=np.int64).reshape(-1, 2), np.array(farads, dtype=np.float64)


def junction_extras(model: CellModel, layout: LayoutParasitics, tb: Tables, index: dict) -> np.ndarray:
    """solver.Circuit.jx of the cell on its extracted layout: per device (cell order), drain and
    source, the junction of its own geometry less that of its table's (devtables.ref_junctions):
    capacitance (F) dA c_area + dP c_perim, its integral (C) and asinh(I / I_REF) of the diode
    current dA i_area + dP i_perim (A), dA and dP the area (um^2) and perimeter (um) differences."""
    devs = model.cell.devices
    out = np.zeros((len(devs), 2, 3, tb.junit.shape[-1]))
    for k, d in enumerate(devs):
        if d.name not in layout.areas:
            raise UtflipError(f"cell {model.cell.name}: no extracted diffusion areas for device {d.name}")
        t = _devtype(d)
        ca, cp, ia, ip = tb.junit[index[t]]
        ref_ad, ref_as, ref_pd, ref_ps = ref_junctions(t.w_um)
        a = layout.areas[d.name]
        for side, (da, dp) in enumerate(((a.ad_um2 - ref_ad, a.pd_um - ref_pd), (a.as_um2 - ref_as, a.ps_um - ref_ps))):
            cap = da * ca + dp * cp
            out[k, side, 0] = cap
            out[k, side, 1] = cap_charge_table(cap)
            out[k, side, 2] = np.arcsinh((da * ia + dp * ip) / I_REF)
    return out
