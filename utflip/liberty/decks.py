"""Rendering the Liberty decks (utflip/decks/libtran.sp and libop.sp) of one cell and operating
point, with the netlist text of the strike decks (decks.plain_netlist / extracted_netlist)."""

from __future__ import annotations

from ..decks import TSTEP_S, TSTOP_PAD, Deck, _num, _time, extracted_netlist, plain_netlist, template
from ..extract import LayoutParasitics
from ..kit import Kit
from ..netlist import Cell
from .model import OperatingPoint

SLEW_FRACTION = 0.6   # the 20-80 % part of a linear 0-100 % ramp


def _split(text: str, vectors: list[str]) -> Deck:
    lines = text.splitlines()
    i, j = lines.index(".control"), lines.index(".endc")
    return Deck(text, tuple(lines[:i]) + (".end",), tuple(ln for ln in lines[i + 1:j] if ln.strip()),
                tuple(vectors))


def _netlist(cell: Cell, layout: LayoutParasitics | None):
    return plain_netlist(cell) if layout is None else extracted_netlist(cell, layout)


def render_tran(kit: Kit, cell: Cell, op: OperatingPoint, pins: dict[str, list[tuple[float, float]]],
                loads_f: dict[str, float], vectors: list[str], t_stop_s: float, tmax_s: float,
                layout: LayoutParasitics | None = None) -> Deck:
    """A transient of the cell: PWL points (time s, V) per input pin (each list ends at its last
    level, held to the end), a load capacitor (F) per output pin, saved vectors (node names, or
    i(v<pin>) for a pin source's current), run to t_stop_s with steps of at most tmax_s."""
    nl = _netlist(cell, layout)
    pin_src = [f"V{p} {p} 0 PWL(0 0 1 0)" for p in pins]
    pin_alt = ["alter @V{}[pwl] = [ {} ]".format(
        p, " ".join(f"{_time(t)} {_num(v)}" for t, v in pts + [(1.0, pts[-1][1])])) for p, pts in pins.items()]
    loads = [f"CL{o} {o} 0 1e-15" for o in loads_f]
    load_alt = [f"alter CL{o} {_num(c)}" for o, c in loads_f.items()]
    text = template("libtran.sp").substitute(
        cell=cell.name, subckt=cell.subckt, corner=op.process, model_lib=kit.model_lib, netlist=nl.note,
        devices=nl.devices, parasitics=nl.parasitics, pin_sources="\n".join(pin_src), loads="\n".join(loads),
        temp_c=_num(op.temp_c), vdd_v=_num(op.vdd_v), load_alters="\n".join(load_alt),
        pin_alters="\n".join(pin_alt), vectors=" ".join(v.lower() for v in vectors), tstep=_num(TSTEP_S),
        tstop=_num(t_stop_s + TSTOP_PAD * tmax_s), tmax=_num(tmax_s))
    return _split(text, vectors)


def render_op(kit: Kit, cell: Cell, op: OperatingPoint, levels: dict[str, int], gmin_s: float,
              vectors: list[str], nodesets_v: dict[str, float] | None = None,
              layout: LayoutParasitics | None = None) -> Deck:
    """The DC operating point of the cell with each input pin at its level (0/1), gmin_s (S), and
    optional .nodeset guesses (V) for internal nets (a latch's state: part of the circuit)."""
    nl = _netlist(cell, layout)
    pin_src = [f"V{p} {p} 0 DC 0" for p in levels]
    pin_alt = [f"alter V{p} dc={_num(lv * op.vdd_v)}" for p, lv in levels.items()]
    ns = "" if not nodesets_v else ".nodeset " + " ".join(f"v({n})={_num(v)}" for n, v in nodesets_v.items())
    text = template("libop.sp").substitute(
        cell=cell.name, subckt=cell.subckt, corner=op.process, model_lib=kit.model_lib, netlist=nl.note,
        devices=nl.devices, parasitics=nl.parasitics, pin_sources="\n".join(pin_src), nodesets=ns,
        temp_c=_num(op.temp_c), gmin=_num(gmin_s), vdd_v=_num(op.vdd_v), pin_alters="\n".join(pin_alt))
    return _split(text, vectors)
