"""CLK-to-Q delay of a register cell, in ngspice and in the table solver, on one capture stimulus.

What is measured (for a library engineer)
-----------------------------------------
- Delay: from the related (clock or gate) pin crossing 50 % of the supply to the output crossing
  50 % of the supply, in seconds (Liberty's input/output_threshold_pct of 50 %).
- Input transition (``slew_s``): the time between 20 % and 80 % of the supply of every input ramp,
  as the sky130 Liberty's slew_lower/upper_threshold_pct (20/80) and its ``ramp`` driver waveform
  define it. The ramps are linear, so each runs 0-100 % in slew_s / 0.6. This is the
  ``input_net_transition`` (index_1) of a Liberty cell_rise/cell_fall table.
- Output load (``load_f``): a capacitance (F) from every output pin to ground, as Liberty's
  ``total_output_net_capacitance`` (index_2); the cell's own pin capacitance is in its netlist.
  Default: utflip.decks.LOAD_F, the load of the strike decks.
- Edge: ``bit`` is the value the output ends at; bit 1 gives the output's rising delay (Liberty
  cell_rise), bit 0 the falling delay (cell_fall).

The capture stimulus, in phases of t_phase_s (P), input ramps of slew_s / 0.6
-----------------------------------------------------------------------------
- Flip-flops (a ``clock`` pin: dfxtp, dfrtp, sdfxtp, edfxtp): data pins at (1 - bit) from the
  start; CLK (idle low) pulses high over [P, 2P] and writes 1 - bit; data pins ramp to bit at 3P;
  CLK rises at 4P and captures bit: the measured edge is that rising CLK edge (Liberty
  ``rising_edge`` arc CLK -> Q). Reset stays inactive, scan enable off and DE enabling, at the
  levels of utflip/data/pin_roles.json. ngspice's DC point with the data pins already at bit
  would hold Q = D (nothing to capture), and the table solver's DC point may pick either state:
  the first pulse writes the opposite value in both engines before the measured edge.
- Latches (a ``gate`` pin: dlxbn with GATE_N, transparent low): the same with the gate pin idle
  at its closed level: it opens over [P, 2P] (writes 1 - bit), closes, D ramps to bit at 3P and
  the gate opens again at 4P: the measured edge is GATE_N falling (Liberty ``falling_edge`` arc
  GATE_N -> Q), not the combinational D -> Q arc.
- Integrated clock gate (output GCLK: dlclkp): GCLK = CLK AND the enable latched while CLK is low.
  The enable (GATE) is 1 throughout; for bit 1 CLK rises at 4P (GCLK rises), for bit 0 CLK rises
  at 3P and falls at 4P (GCLK falls): Liberty's combinational CLK -> GCLK arc, whose cell_fall is
  timed from the falling CLK edge. No data pin changes here.
The run stops at 5P. The output must sit within SETTLED_FRACTION of the supply from the rail of
1 - bit just before the measured edge and of bit at the end; otherwise CaptureError.

Netlist
-------
By default the kit's plain netlist (W and L only: no junction areas, no wiring capacitance), as
every other deck of the project. With ``layout`` (utflip.extract.extract_layout) the ngspice deck
simulates the extracted layout instead: each device line also carries its AD/AS (um^2) and PD/PS (um)
from Magic (the deck's ``.option scale=1e-6`` scales them to m^2 and m, as it does W and L), and
Magic's parasitic capacitors are added between the plain netlist's nets and the rails (engine
label 'ngspice_ext'). The table solver has no such variant.
"""

from __future__ import annotations

import json
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from .decks import LOAD_F, TSTEP_S, TSTOP_PAD, Deck, _num, _time, extracted_netlist, plain_netlist, template
from .devtables import load_tables
from .errors import UtflipError
from .extract import LayoutParasitics
from .kit import Kit
from .model import Corner, Plan
from .ngspice import Session, process_session
from .roles import PinRoles
from .runner import SESSION_SETUP, CellModel
from .solver import Circuit, transient
from .solver_engine import SolverEngine, cell_device_types

SLEW_FRACTION = 0.6          # the 20-80 % part of a linear 0-100 % ramp
DEFAULT_SLEW_S = 23.0506e-12  # 20-80 % input transition: a point of the sky130 Liberty's index_1
T_PHASE_S = 4e-9             # phase length: CLK-to-Q is < 1.5 ns down to 1.0 V for these cells
TMAX_S = 2e-12               # largest time step of both engines
SETTLED_FRACTION = 0.1       # output within this fraction of the supply from a rail = settled
N_PHASES = 5


class CaptureError(UtflipError):
    """The capture stimulus did not give a clean output transition (nothing to measure)."""


@dataclass(frozen=True)
class CaptureConditions:
    """Operating point and measurement conditions of a CLK-to-Q run (see the module doc).

    slew_s: 20-80 % input transition of every input ramp (s); load_f: output load (F);
    t_phase_s: stimulus phase (s); tmax_s: largest time step (s) of both engines."""

    corner: Corner
    slew_s: float = DEFAULT_SLEW_S
    load_f: float = LOAD_F
    t_phase_s: float = T_PHASE_S
    tmax_s: float = TMAX_S

    @property
    def ramp_s(self) -> float:
        """0-100 % time of a linear input ramp (s)."""
        return self.slew_s / SLEW_FRACTION


@dataclass(frozen=True)
class CaptureArc:
    """The measured arc: related pin and its edge, output pin and its edge ('rise'/'fall'),
    and the start of the related pin's measured ramp (s)."""

    cell: str
    related_pin: str
    related_edge: str
    output: str
    output_edge: str
    t_edge_s: float


@dataclass(frozen=True)
class CaptureStimulus:
    """PWL points (time s, volts V) per input pin, the measured arc and the run's stop time (s)."""

    arc: CaptureArc
    pins: dict[str, list[tuple[float, float]]] = field(hash=False)
    t_stop_s: float = 0.0


@dataclass(frozen=True)
class CaptureResult:
    """One measured delay: arc, engine ('ngspice', 'ngspice_ext' on the extracted layout, 'solver'),
    delay (s), the output just before the measured edge and at the end of the run (V)."""

    arc: CaptureArc
    engine: str
    delay_s: float
    output_before_v: float
    output_end_v: float


def capture_kind(roles: PinRoles) -> str:
    """'clock_gate' (an output named GCLK), 'latch' (a gate pin) or 'flop' (a clock pin)."""
    if "GCLK" in roles.outputs:
        return "clock_gate"
    if len(roles.toggled) != 1:
        raise UtflipError(f"{roles.cell}: capture needs exactly one clock/gate pin, has {roles.toggled}")
    spec = _pin_spec(roles.cell, roles.toggled[0])
    return "latch" if spec["role"] == "gate" else "flop"


def _pin_spec(cell: str, pin: str) -> dict:
    data = json.loads(resources.files("utflip").joinpath("data/pin_roles.json").read_text())
    return data["cells"][cell]["pins"][pin]


def _idle_level(roles: PinRoles, pin: str) -> int:
    """Level at which the clock/gate pin does not capture: low for a rising-edge clock and an
    active-high gate, high for an active-low gate."""
    return 1 if _pin_spec(roles.cell, pin).get("active_low") else 0


class _Wave:
    """A PWL waveform built by linear ramps of ramp_s between levels (0/1) at given times."""

    def __init__(self, level: int, vdd: float, ramp_s: float) -> None:
        self.pts = [(0.0, level * vdd)]
        self.level, self.vdd, self.ramp = level, vdd, ramp_s

    def to(self, t_s: float, level: int) -> None:
        if level != self.level:
            self.pts += [(t_s, self.level * self.vdd), (t_s + self.ramp, level * self.vdd)]
            self.level = level


def capture_stimulus(roles: PinRoles, bit: int, cond: CaptureConditions) -> CaptureStimulus:
    """The pin waveforms that end with the output at bit, captured at 4 * t_phase_s (module doc)."""
    vdd, p, r = cond.corner.vdd_v, cond.t_phase_s, cond.ramp_s
    kind = capture_kind(roles)
    out = roles.outputs[0]
    waves: dict[str, _Wave] = {}
    if kind == "clock_gate":
        clk = roles.toggled[0]
        for pin in roles.data:
            waves[pin] = _Wave(1, vdd, r)
        w = waves[clk] = _Wave(0, vdd, r)
        if bit == 0:
            w.to(3 * p, 1)
        w.to(4 * p, bit)
        edge = "rise" if bit else "fall"
    else:
        clk = roles.toggled[0]
        idle = _idle_level(roles, clk)
        w = waves[clk] = _Wave(idle, vdd, r)
        w.to(p, 1 - idle)
        w.to(2 * p, idle)
        w.to(4 * p, 1 - idle)
        for pin in roles.data:
            d = waves[pin] = _Wave(1 - bit, vdd, r)
            d.to(3 * p, bit)
        edge = "fall" if idle else "rise"
    for pin, level in roles.fixed.items():
        waves[pin] = _Wave(level, vdd, r)
    arc = CaptureArc(roles.cell, clk, edge, out, "rise" if bit else "fall", 4 * p)
    return CaptureStimulus(arc, {k: v.pts for k, v in waves.items()}, N_PHASES * p)


# ---------------------------------------------------------------------------------------------
# Measurement

def _crossing(t: np.ndarray, v: np.ndarray, level: float, edge: str, after_s: float) -> float | None:
    """First time after after_s at which v crosses level upwards ('rise') or downwards ('fall'),
    by linear interpolation between samples; None if it never does."""
    s = np.sign(v - level) if edge == "rise" else np.sign(level - v)
    k = np.nonzero((t[1:] > after_s) & (s[:-1] < 0) & (s[1:] >= 0))[0]
    if not len(k):
        return None
    i = k[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def measure_delay(stim: CaptureStimulus, cond: CaptureConditions, engine: str, t: np.ndarray,
                  related: np.ndarray, output: np.ndarray) -> CaptureResult:
    """Delay (s) of the arc from the waveforms of the related pin and the output (V)."""
    arc, vdd = stim.arc, cond.corner.vdd_v
    bit = 1 if arc.output_edge == "rise" else 0
    before = float(np.interp(arc.t_edge_s, t, output))
    end = float(output[-1])
    where = f"{arc.cell} {arc.related_pin} {arc.related_edge} -> {arc.output} {arc.output_edge} ({engine})"
    if abs(before - (1 - bit) * vdd) > SETTLED_FRACTION * vdd:
        raise CaptureError(f"{where}: output at {before:.3f} V before the edge, expected {(1 - bit) * vdd:g} V")
    if abs(end - bit * vdd) > SETTLED_FRACTION * vdd:
        raise CaptureError(f"{where}: output at {end:.3f} V at the end, expected {bit * vdd:g} V")
    t_in = _crossing(t, related, vdd / 2, arc.related_edge, arc.t_edge_s - 1e-15)
    t_out = _crossing(t, output, vdd / 2, arc.output_edge, arc.t_edge_s - 1e-15)
    if t_in is None or t_out is None:
        raise CaptureError(f"{where}: no 50 % crossing after the edge")
    return CaptureResult(arc, engine, t_out - t_in, before, end)


# ---------------------------------------------------------------------------------------------
# ngspice

def render_capture(kit: Kit, model: CellModel, stim: CaptureStimulus, cond: CaptureConditions,
                   layout: LayoutParasitics | None = None) -> Deck:
    """The capture deck (utflip/decks/capture.sp): circuit part per cell, corner and load; control
    part per stimulus. Devices are flattened exactly as decks.render_strike does. With layout, the
    extracted layout's device areas and parasitic capacitors are added (module doc); without, the
    text is the plain netlist's deck."""
    cell, roles = model.cell, model.roles
    nl = plain_netlist(cell) if layout is None else extracted_netlist(cell, layout)
    pin_src = [f"V{p} {p} 0 PWL(0 0 1 0)" for p in stim.pins]
    pin_alt = ["alter @V{}[pwl] = [ {} ]".format(
        p, " ".join(f"{_time(t)} {_num(v)}" for t, v in pts + [(1.0, pts[-1][1])]))
        for p, pts in stim.pins.items()]
    loads = [f"CL{o} {o} 0 {_num(cond.load_f)}" for o in roles.outputs]
    vectors = [stim.arc.related_pin, *roles.outputs]
    text = template("capture.sp").substitute(
        cell=cell.name, subckt=cell.subckt, corner=cond.corner.process, model_lib=kit.model_lib,
        load=_num(cond.load_f), netlist=nl.note, devices=nl.devices, parasitics=nl.parasitics,
        pin_sources="\n".join(pin_src),
        loads="\n".join(loads), temp_c=_num(cond.corner.temp_c), vdd_v=_num(cond.corner.vdd_v),
        pin_alters="\n".join(pin_alt), vectors=" ".join(v.lower() for v in vectors),
        tstep=_num(TSTEP_S), tstop=_num(stim.t_stop_s + TSTOP_PAD * cond.tmax_s), tmax=_num(cond.tmax_s))
    lines = text.splitlines()
    i, j = lines.index(".control"), lines.index(".endc")
    circuit = tuple(lines[:i]) + (".end",)
    control = tuple(ln for ln in lines[i + 1:j] if ln.strip())
    return Deck(text, circuit, control, tuple(vectors))


def _session() -> Session:
    s = process_session()
    for c in SESSION_SETUP:
        s.command(c)
    return s


def ngspice_capture(kit: Kit, model: CellModel, bit: int, cond: CaptureConditions,
                    layout: LayoutParasitics | None = None) -> CaptureResult:
    """CLK-to-Q delay in ngspice (this process's session) for the output ending at bit: on the plain
    netlist (engine 'ngspice'), or with layout on the extracted layout (engine 'ngspice_ext')."""
    stim = capture_stimulus(model.roles, bit, cond)
    deck = render_capture(kit, model, stim, cond, layout)
    s = _session()
    s.load("\n".join(deck.circuit_lines), list(deck.circuit_lines))
    tr = s.transient(list(deck.control_lines), stim.t_stop_s, [v.lower() for v in deck.vectors])
    engine = "ngspice" if layout is None else "ngspice_ext"
    return measure_delay(stim, cond, engine, tr.time_s, tr.v[stim.arc.related_pin.lower()],
                         tr.v[stim.arc.output.lower()])


# ---------------------------------------------------------------------------------------------
# Table solver

def prebuild_tables(kit: Kit, model: CellModel, corner: Corner, cache_dir: Path, jobs: int = 2) -> None:
    """Sweep the cell's missing device tables with at most jobs ngspice processes at once
    (SolverEngine.tables would start one per missing table, up to the number of cores)."""
    load_tables(kit, cell_device_types(model), corner.process, corner.temp_c, Path(cache_dir), jobs)


def solver_circuit(engine: SolverEngine, model: CellModel, stim: CaptureStimulus,
                   cond: CaptureConditions) -> Circuit:
    """The solver Circuit of the cell with the stimulus's PWL pins and cond.load_f on every output.

    The net structure comes from SolverEngine.circuit (on a placeholder plan without a strike);
    its pin waveforms, breakpoints and output loads are then replaced."""
    tb, index, _ = engine.tables(model, cond.corner.process, cond.corner.temp_c)
    roles = model.roles
    placeholder = Plan(cond.corner, tuple((p, 1) for p in roles.toggled), 0, cond.t_phase_s,
                       stim.t_stop_s, None, cond.tmax_s)
    c = engine.circuit(model, placeholder, index)
    fixed_names = c.nets[c.n_free:]
    if set(stim.pins) - set(fixed_names):
        raise UtflipError(f"{model.cell.name}: stimulus pins {sorted(stim.pins)} not all inputs of the circuit")
    pwl = list(c.pwl)
    for k, name in enumerate(fixed_names):
        if name in stim.pins:
            pts = stim.pins[name]
            pwl[k] = (np.array([t for t, _ in pts] + [1.0]), np.array([v for _, v in pts] + [pts[-1][1]]))
    c.pwl = pwl
    c.breakpoints = np.array(sorted({t for pts in stim.pins.values() for t, _ in pts if t > 0}))
    c.c_load = np.zeros(c.n_free)
    for o in roles.outputs:
        c.c_load[c.nets.index(o)] += cond.load_f
    return c


def solver_capture(engine: SolverEngine, model: CellModel, bit: int, cond: CaptureConditions) -> CaptureResult:
    """CLK-to-Q delay in the table solver (from its DC point at t = 0) for the output ending at bit."""
    stim = capture_stimulus(model.roles, bit, cond)
    c = solver_circuit(engine, model, stim, cond)
    tb, _, _ = engine.tables(model, cond.corner.process, cond.corner.temp_c)
    names = [stim.arc.related_pin, stim.arc.output]
    rec = np.array([c.nets.index(n) for n in names])
    t, v, _ = transient(c, tb, stim.t_stop_s, cond.tmax_s, record=rec, lte_tol=engine.lte_tol_v)
    return measure_delay(stim, cond, "solver", t, v[:, 0], v[:, 1])


@dataclass(frozen=True)
class ClkToQ:
    """Rising and falling CLK-to-Q results of one cell in one engine."""

    rise: CaptureResult
    fall: CaptureResult


def clk_to_q(model: CellModel, cond: CaptureConditions, kit: Kit | None = None,
             solver: SolverEngine | None = None, layout: LayoutParasitics | None = None) -> ClkToQ:
    """Both edges in ngspice (kit given; on the extracted layout if layout is given too) or in the
    solver (solver given)."""
    if (kit is None) == (solver is None):
        raise ValueError("give exactly one of kit (ngspice) and solver")
    if solver is not None:
        if layout is not None:
            raise ValueError("the solver has no extracted-layout variant: give layout with kit only")
        return ClkToQ(solver_capture(solver, model, 1, cond), solver_capture(solver, model, 0, cond))
    return ClkToQ(ngspice_capture(kit, model, 1, cond, layout), ngspice_capture(kit, model, 0, cond, layout))
