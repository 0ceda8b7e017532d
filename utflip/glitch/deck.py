"""The glitch deck (utflip/decks/glitch.sp) of one driver cell, input vector, strike and load.

The driver: the kit's cell (plain netlist, or its extracted layout as the Qcrit decks use it),
each input pin a DC source at the vector's level. The load on its output: a capacitor (F), or a
register's own transistor netlist (Load.register: the kit's plain netlist of the register kind,
its devices and internal nets renamed with RL_/rl_ so that they cannot meet the driver's, the
loaded pin on the driver's output, every other input pin at a DC level: clock and gate pins at 0
(the first latch transparent, so that the loaded pin sees it), reset, enable and scan enable at
the levels pin_roles.json fixes, other data pins at 0). The strike: the EXP source of the Qcrit
decks on the output net, 1to0 out of it, 0to1 into it, starting at T0_S.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from .. import spec
from ..decks import TSTEP_S, TSTOP_PAD, Deck, _num, _time, extracted_netlist, plain_netlist, template
from ..errors import UtflipError
from ..extract import LayoutParasitics
from ..kit import Kit
from ..liberty.model import OperatingPoint
from ..model import STRIKE_WINDOW_S
from ..netlist import Cell, read_cell
from ..roles import pin_role_map, pin_roles

T0_S = 50e-12          # the strike's start (s): the output sits at its rail from the operating point
RAILS = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}


@dataclass(frozen=True)
class Load:
    """The driver's load: a capacitor of capacitance_f (F), or register's pin (a register kind
    of pin_roles.json) by its own transistor netlist."""

    capacitance_f: float | None = None
    register: str | None = None
    pin: str | None = None

    def __post_init__(self) -> None:
        if (self.capacitance_f is None) == (self.register is None):
            raise UtflipError("a glitch load is either a capacitance or a register's pin")
        if self.capacitance_f is not None and not self.capacitance_f > 0:
            raise UtflipError(f"load capacitance {self.capacitance_f!r} F is not positive")

    @property
    def text(self) -> str:
        """The table's load column: '<fF>fF' or '<register>.<pin>'."""
        return f"{self.capacitance_f * 1e15:g}fF" if self.register is None else f"{self.register}.{self.pin}"


def register_load(kit: Kit, register: str, pin: str, net: str) -> tuple[list[str], dict[str, int]]:
    """The register's device lines as a load on net (module doc) and its other input pins' levels
    (0/1), keyed by their renamed nets."""
    roles = pin_role_map(register)
    if roles.get(pin) in (None, "clock"):
        raise UtflipError(f"{register} has no data, enable, reset, scan or gate pin {pin!r}")
    fixed = pin_roles(register).fixed
    reg = read_cell(kit.cell_spice, register)
    levels = {f"rl_{p}": fixed.get(p, 0) for p in roles if p != pin}
    ports = {pin: net, **{p: f"rl_{p}" for p in roles if p != pin}}

    def rename(n: str) -> str:
        return RAILS.get(n) or ports.get(n) or f"rl_{n}"
    lines = [f"XRL_{d.name.lstrip('Xx')} {rename(d.drain)} {rename(d.gate)} {rename(d.source)} {rename(d.body)} "
             f"{d.model} w={_num(d.w_um)} l={_num(d.l_um)}" for d in reg.devices]
    return lines, levels


def struck_devices(cell: Cell, output: str, direction: str) -> tuple[str, ...]:
    """The driver's devices whose drain or source is the output, of the type a strike in the
    direction hits (nfets for 1to0: the output is high; pfets for 0to1)."""
    kind = "nfet" if direction == "1to0" else "pfet"
    return tuple(d.name for d in cell.devices if d.kind == kind and output in (d.drain, d.source))


def window_pulse(window_step_s: float) -> str:
    """PULSE parameters of the step window: an edge every window_step_s over STRIKE_WINDOW_S from T0_S
    (decks.window_pulse's triangles)."""
    h = window_step_s
    n = int(math.ceil(STRIKE_WINDOW_S / (3 * h)))
    return f"0 1 {_time(T0_S)} {_num(h)} {_num(h)} {_num(h)} {_num(3 * h)} {n}"


def render_glitch(kit: Kit, cell: Cell, op: OperatingPoint, levels: dict[str, int], output: str, direction: str,
                  q_fc: float, load: Load, t_stop_s: float, tmax_s: float,
                  layout: LayoutParasitics | None = None, window_step_s: float | None = None) -> Deck:
    """The deck of one glitch transient (module doc), run to t_stop_s with steps of at most tmax_s,
    and of at most window_step_s over the strike window (default tmax_s)."""
    if direction not in ("1to0", "0to1"):
        raise UtflipError(f"direction {direction!r}: 1to0 or 0to1")
    nl = plain_netlist(cell) if layout is None else extracted_netlist(cell, layout)
    pin_src = [f"V{p} {p} 0 DC 0" for p in levels]
    alters = [f"alter V{p} dc={_num(v * op.vdd_v)}" for p, v in levels.items()]
    if load.register is None:
        load_lines, load_alt, note = [f"CLOAD {output} 0 1e-15"], [f"alter CLOAD {_num(load.capacitance_f)}"], \
            f"{load.text} on {output}"
    else:
        lines, lv = register_load(kit, load.register, load.pin, output)
        load_lines = lines + [f"V{n} {n} 0 DC 0" for n in lv]
        load_alt = [f"alter V{n} dc={_num(v * op.vdd_v)}" for n, v in lv.items()]
        note = f"{load.register}'s {load.pin} (its plain netlist) on {output}"
    a, b = (output, "0") if direction == "1to0" else ("0", output)
    amp = q_fc * 1e-15 / (spec.TAU_F_S - spec.TAU_R_S)
    text = template("glitch.sp").substitute(
        cell=cell.name, subckt=cell.subckt, load_note=note, corner=op.process, model_lib=kit.model_lib,
        tau_r=_num(spec.TAU_R_S), tau_f=_num(spec.TAU_F_S), netlist=nl.note, devices=nl.devices,
        parasitics=nl.parasitics, pin_sources="\n".join(pin_src), load="\n".join(load_lines),
        strike_from=a, strike_to=b, temp_c=_num(op.temp_c), vdd_v=_num(op.vdd_v), pin_alters="\n".join(alters),
        load_alters="\n".join(load_alt), amp=_num(amp), t0=_time(T0_S), vectors=output.lower(),
        window_pulse=window_pulse(tmax_s if window_step_s is None else window_step_s),
        tstep=_num(TSTEP_S), tstop=_num(t_stop_s + TSTOP_PAD * tmax_s), tmax=_num(tmax_s))
    lines = text.splitlines()
    i, j = lines.index(".control"), lines.index(".endc")
    return Deck(text, tuple(lines[:i]) + (".end",), tuple(ln for ln in lines[i + 1:j] if ln.strip()), (output,))
