"""Rendering SPICE decks from the templates in the package's decks/ folder."""

from __future__ import annotations

import math
from dataclasses import dataclass
from importlib import resources
from string import Template
from typing import TYPE_CHECKING

from .errors import UtflipError
from .initial import INIT_G_S, INIT_RELEASE_S, start_volts
from .kit import Kit
from .model import STRIKE_WINDOW_S, TAU_F_S, TAU_R_S, Plan
from .netlist import Cell
from .roles import PinRoles
from .stimulus import pin_levels_pwl
from .storage import Latch

if TYPE_CHECKING:  # extract imports this module (BODY_TIES)
    from .extract import LayoutParasitics

LOAD_F = 2e-15  # capacitive load on every output pin (about two inverter inputs), F
TSTEP_S = 1e-12  # tran print step; a step as large as tmax made ngspice abort at tstop
# ngspice 45 aborted ('timestep too small' at tstop) on runs whose tstop was a whole multiple of
# tmax; the stop time is padded by a fraction of tmax that keeps it off such multiples.
TSTOP_PAD = 0.371
BODY_TIES = {"VPB": "VPWR", "VNB": "VGND"}
# The decks' '* Netlist:' header line on the plain netlist (the text of every deck before the
# extracted variant existed: run-cache keys hash it) and on the extracted layout.
PLAIN_NETLIST_NOTE = "the kit's plain netlist of the cell, flattened (VPB on VPWR, VNB on VGND)."
EXTRACTED_NETLIST_NOTE = ("the kit's plain netlist of the cell, flattened (VPB on VPWR, VNB on VGND), "
                          "with AD/AS (um^2) and PD/PS (um) and the parasitic capacitors (CP*) of "
                          "Magic's extraction of its layout.")


def window_pulse(plan: Plan) -> str:
    """PULSE parameters of the step-window source: an edge every tmax_s over the strike window.

    ngspice has one maximum step per transient, but its steps also stop at every source
    breakpoint. VWIN's triangle pulses (rise, width and fall of tmax_s each, NP of them) put a
    breakpoint every tmax_s from the strike's start to the end of the strike window, so that the
    steps there are at most tmax_s while the tran's maximum (plan.step_outside_window_s) applies
    elsewhere. Outside a strike the pulse starts at 1 s, after every run's end.
    """
    st = plan.strike
    h = plan.tmax_s
    if st is None or plan.step_outside_window_s <= h:
        return f"0 0 1 {_num(h)} {_num(h)} {_num(h)} {_num(3 * h)} 1"
    n = int(math.ceil(STRIKE_WINDOW_S / (3 * h)))
    return f"0 1 {_time(st.t_s)} {_num(h)} {_num(h)} {_num(h)} {_num(3 * h)} {n}"


def template(name: str) -> Template:
    return Template(resources.files("utflip").joinpath(f"decks/{name}").read_text())


def _num(x: float) -> str:
    return f"{x:.6g}"


def _time(t_s: float) -> str:
    """A time (s) for a deck, exact to 1e-12 relative: a microsecond-scale strike time rounded to
    six digits moved the strike by picoseconds against its measurement window."""
    return f"{t_s:.12g}"


@dataclass(frozen=True)
class Deck:
    """A rendered deck: full text (the cache key's content), its circuit part and control part."""

    text: str
    circuit_lines: tuple[str, ...]
    control_lines: tuple[str, ...]
    vectors: tuple[str, ...]


def strike_sources(latches: list[Latch]) -> list[tuple[str, str, str]]:
    """(source name, net, direction) for every struck net and direction of the cell, stable order."""
    out = []
    for latch in latches:
        for sp in latch.struck_points:
            for d in sp.directions:
                if not any(n == sp.net and dd == d for _, n, dd in out):
                    out.append((f"IS{len(out)}", sp.net, d))
    return out


def observed_nets(cell: Cell, roles: PinRoles, latches: list[Latch]) -> list[str]:
    nets: dict[str, None] = {}
    for o in roles.outputs:
        nets[o] = None
    for latch in latches:
        for n in latch.storage_nodes:
            nets[n] = None
        for sp in latch.struck_points:
            nets[sp.net] = None
    return list(nets)


def device_lines(cell: Cell) -> list[str]:
    """The cell's devices as deck lines, flattened: bodies on the rails (BODY_TIES), W and L in um
    (the decks set .option scale=1e-6)."""
    return [f"{d.name} {d.drain} {d.gate} {d.source} {BODY_TIES.get(d.body, d.body)} {d.model} "
            f"w={_num(d.w_um)} l={_num(d.l_um)}" for d in cell.devices]


def init_sources(cell: Cell, roles: PinRoles, latches: list[Latch], plan: Plan) -> tuple[list[str], list[str]]:
    """The hold of every storage node at its start level (utflip.initial): circuit lines (a B source
    of INIT_G_S x w(t) x (v(node) - v(target)) per node, w from VINIT: 1 at t = 0, 0 from
    INIT_RELEASE_S on) and the control lines that set each target's level (V) for the plan's bit."""
    start = start_volts(cell, roles, latches, plan.bit, plan.corner.vdd_v)
    src = [f"VINIT utflip_init 0 PWL(0 {_num(INIT_G_S)} {_num(INIT_RELEASE_S)} 0)"]
    alt = []
    for k, (net, v) in enumerate(start.items()):
        src += [f"BINIT{k} {net} 0 I = v(utflip_init) * (v({net}) - v(utflip_ic{k}))",
                f"VIC{k} utflip_ic{k} 0 DC 0"]
        alt.append(f"alter VIC{k} dc={_num(v)}")
    return src, alt


@dataclass(frozen=True)
class NetlistText:
    """The netlist part of a deck: device lines, extra lines after them (parasitic capacitors, each
    with its leading newline; empty on the plain netlist) and the header's '* Netlist:' note."""

    devices: str
    parasitics: str
    note: str


def plain_netlist(cell: Cell) -> NetlistText:
    """The kit's plain netlist: W and L only (device_lines), no parasitics."""
    return NetlistText("\n".join(device_lines(cell)), "", PLAIN_NETLIST_NOTE)


def extracted_device_lines(cell: Cell, layout: LayoutParasitics) -> list[str]:
    """device_lines with each device's extracted ad/as (um^2) and pd/ps (um) appended."""
    if layout.cell != cell.name:
        raise UtflipError(f"extracted layout of {layout.cell} given for cell {cell.name}")
    lines = []
    for dev, line in zip(cell.devices, device_lines(cell)):
        if dev.name not in layout.areas:
            raise UtflipError(f"cell {cell.name}: no extracted diffusion areas for device {dev.name}")
        a = layout.areas[dev.name]
        lines.append(f"{line} ad={_num(a.ad_um2)} as={_num(a.as_um2)} pd={_num(a.pd_um)} ps={_num(a.ps_um)}")
    return lines


def parasitic_lines(layout: LayoutParasitics) -> list[str]:
    """One capacitor line (F) per extracted parasitic capacitor."""
    return [f"CP{k} {c.net_a} {c.net_b} {_num(c.farads)}" for k, c in enumerate(layout.caps)]


def extracted_netlist(cell: Cell, layout: LayoutParasitics) -> NetlistText:
    """The extracted layout (utflip.extract.extract_layout): each device line with its AD/AS
    (um^2) and PD/PS (um), and one CP line per parasitic capacitor (F)."""
    return NetlistText("\n".join(extracted_device_lines(cell, layout)),
                       "".join("\n" + ln for ln in parasitic_lines(layout)), EXTRACTED_NETLIST_NOTE)


def render_strike(kit: Kit, cell: Cell, roles: PinRoles, latches: list[Latch], plan: Plan,
                  postprocess: str = "", layout: LayoutParasitics | None = None) -> Deck:
    """The strike deck for one transient of the plan (probe if plan.strike is None).

    On the kit's plain netlist without layout (the text is then the same as before the layout
    option existed, so cached runs stay valid); with layout (utflip.extract.extract_layout of this
    cell) on the extracted layout: device areas and parasitic capacitors added (extracted_netlist)."""
    nl = plain_netlist(cell) if layout is None else extracted_netlist(cell, layout)
    pins = pin_levels_pwl(roles, dict(plan.hold), plan.bit, plan.corner.vdd_v, plan.t_phase_s)
    pin_src = [f"V{p} {p} 0 PWL(0 0 1 0)" for p in pins]
    pin_alt = ["alter @V{}[pwl] = [ {} ]".format(
        p, " ".join(f"{_time(t)} {_num(v)}" for t, v in pts)) for p, pts in pins.items()]
    loads = [f"CL{o} {o} 0 {_num(LOAD_F)}" for o in roles.outputs]
    sources = strike_sources(latches)
    s_src, s_alt = [], []
    for name, net, direction in sources:
        a, b = (net, "0") if direction == "1to0" else ("0", net)
        s_src.append(f"{name} {a} {b} EXP(0 0 1 {_num(TAU_R_S)} 1 {_num(TAU_F_S)})")
        amp, t0 = 0.0, 1e-9
        st = plan.strike
        if st is not None and st.net == net and st.direction == direction and st.q_fc > 0:
            amp = st.q_fc * 1e-15 / (TAU_F_S - TAU_R_S)
            t0 = st.t_s
        s_alt.append(f"alter @{name}[exp] = [ 0 {_num(amp)} {_time(t0)} {_num(TAU_R_S)} "
                     f"{_time(t0)} {_num(TAU_F_S)} ]")
    i_src, i_alt = init_sources(cell, roles, latches, plan)
    vectors = observed_nets(cell, roles, latches)
    text = template("strike.sp").substitute(
        cell=cell.name, subckt=cell.subckt, corner=plan.corner.process, model_lib=kit.model_lib,
        tau_r=_num(TAU_R_S), tau_f=_num(TAU_F_S), netlist=nl.note, devices=nl.devices,
        parasitics=nl.parasitics,
        pin_sources="\n".join(pin_src), loads="\n".join(loads), strike_sources="\n".join(s_src),
        init_sources="\n".join(i_src), init_alters="\n".join(i_alt),
        temp_c=_num(plan.corner.temp_c), vdd_v=_num(plan.corner.vdd_v),
        pin_alters="\n".join(pin_alt), strike_alters="\n".join(s_alt),
        vectors=" ".join(v.lower() for v in vectors),
        window_pulse=window_pulse(plan), tstep=_num(TSTEP_S),
        tstop=_num(plan.t_stop_s + TSTOP_PAD * plan.step_outside_window_s),
        tmax=_num(plan.step_outside_window_s),
        postprocess=postprocess)
    lines = text.splitlines()
    i, j = lines.index(".control"), lines.index(".endc")
    circuit = tuple(lines[:i]) + (".end",)
    control = tuple(ln for ln in lines[i + 1:j] if ln.strip() and ln.strip() not in postprocess.splitlines())
    return Deck(text, circuit, control, tuple(vectors))
