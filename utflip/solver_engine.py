"""SolverEngine: the table-based transient solver behind the same run(model, plan) interface as Engine.

Tables come from devtables (one ngspice sweep per device type and corner, cached as .npz beside
the run cache); results are cached in the same RunCache under keys that hash a canonical plan and
netlist description (never a deck text, so they cannot collide with ngspice keys). The part of a
strike transient before the strike is the same for every charge of a search: it is simulated once
per process and reused (the result is identical to simulating it again).
"""

from __future__ import annotations

import hashlib
import json
import sys
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from .cache import RunCache
from .decks import LOAD_F, BODY_TIES, observed_nets
from .devtables import DeviceType, cap_charge_table, channel_tables, forward_frame, load_tables
from .kit import Kit
from .measure import MEASURE_VERSION, measure
from .model import TAU_F_S, TAU_R_S, Plan, RunResult
from .runner import CellModel
from .solver import (DEFAULT_H_AFTER_BREAK, LTE_TOL_V, SOLVER_VERSION, Circuit, State, StepLimit, Tables,
                     dc_op, transient)
from .stimulus import pin_levels_pwl

STRIKE_WINDOW_TAUF = 20   # the strike's max step applies from t_s to t_s + this many tau_f
PHASE_STEPS = 200         # elsewhere the step is at most t_phase / PHASE_STEPS (s)


def _devtype(d) -> DeviceType:
    return DeviceType(d.model, round(d.w_um, 6), round(d.l_um, 6))


def cell_device_types(model: CellModel) -> list[DeviceType]:
    """The cell's MOSFET types (model, W, L), sorted."""
    return sorted({_devtype(d) for d in model.cell.devices}, key=lambda x: (x.model, x.w_um, x.l_um))


def build_tables(kit: Kit, cache_path: Path, points: list[tuple[str, str, float]], jobs: int,
                 progress: bool = True) -> None:
    """Sweep (in jobs parallel ngspice runs) every device table that the (cell, process, temp C)
    points need and that the cache folder lacks."""
    from .cellmodel import load_cell_model
    by_corner: dict[tuple[str, float], set[DeviceType]] = {}
    for cell, process, temp_c in points:
        by_corner.setdefault((process, float(temp_c)), set()).update(
            cell_device_types(load_cell_model(kit, cell)))
    for (process, temp_c), devs in sorted(by_corner.items()):
        if progress:
            print(f"utflip: device tables {process} {temp_c:g} C ({len(devs)} types)",
                  file=sys.stderr, flush=True)
        load_tables(kit, sorted(devs, key=lambda x: (x.model, x.w_um, x.l_um)), process, temp_c,
                    Path(cache_path).parent, jobs)


@dataclass
class SolverEngine:
    """Runs plans with the table solver; counts simulated and cached transients like Engine.

    hmax_scale multiplies every maximum step (tests halve it); lte_tol_v is the local-error bound.
    """

    kit: Kit
    cache_path: Path
    hmax_scale: float = 1.0
    lte_tol_v: float = LTE_TOL_V
    simulated: int = 0
    cached: int = 0
    _cache: RunCache | None = field(default=None, repr=False)
    _tables: dict = field(default_factory=dict, repr=False)
    _prefix: dict = field(default_factory=dict, repr=False)
    _dc: dict = field(default_factory=dict, repr=False)

    # -- tables ----------------------------------------------------------------------------
    def tables(self, model: CellModel, process: str, temp_c: float) -> tuple[Tables, dict, list[str]]:
        """Stacked tables of the cell's device types, the type index, and the table keys."""
        k = (model.cell.name, process, float(temp_c))
        if k not in self._tables:
            # one cell and corner at a time: a worker that kept every (cell, temperature) it met
            # held ~2 GB of tables, prefixes and DC points after a few hundred searches
            self._tables.clear()
            self._prefix.clear()
            self._dc.clear()
            devs = cell_device_types(model)
            got = load_tables(self.kit, devs, process, temp_c, Path(self.cache_path).parent)
            parts = [channel_tables(got[d][1]["ia"], got[d][1]["iba"], got[d][1]["diag_id"], got[d][1]["diag_is"], d.sign) for d in devs]
            stack = np.stack([np.stack([lg, iba, got[d][1]["qg"].astype(np.float64), *forward_frame(got[d][1]["qd"])],
                                       axis=-1) for d, (lg, iba, _) in zip(devs, parts)])
            bsplit = np.array([w for _, _, w in parts])
            capj = np.stack([got[d][1]["capj"] for d in devs])
            qj = np.stack([cap_charge_table(x) for x in capj])
            capov = np.stack([got[d][1]["capov"] for d in devs])
            qov = np.stack([cap_charge_table(x) for x in capov])
            self._tables[k] = (Tables(stack, capj, qj, capov, qov, bsplit), {d: i for i, d in enumerate(devs)},
                               [got[d][0] for d in devs])
        return self._tables[k]

    # -- circuit ---------------------------------------------------------------------------
    def circuit(self, model: CellModel, plan: Plan, index: dict) -> Circuit:
        cell, roles = model.cell, model.roles
        vdd = plan.corner.vdd_v
        pins = pin_levels_pwl(roles, dict(plan.hold), plan.bit, vdd, plan.t_phase_s)
        fixed = {"VPWR": [(0.0, vdd)], "VGND": [(0.0, 0.0)], **pins}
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
        """The start of a transient at t = 0: the DC point (as transient(start=None) computes it),
        computed once per cell, corner and t = 0 input levels (the probes of one written bit at
        every phase length, and the strike prefix, share it)."""
        k = (model.cell.name, plan.corner, tuple(c.nets), tuple(np.round(c.fixed_v(0.0), 12)))
        if k not in self._dc:
            self._dc[k] = dc_op(c, tb, 0.0)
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
