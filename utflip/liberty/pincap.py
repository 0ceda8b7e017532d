"""Input pin capacitances (F) of a combinational cell at one operating point.

rise_capacitance: the charge the pin's source delivers into the pin while the pin ramps 0 -> VDD
(the whole 0-100 % of its linear ramp), divided by VDD; fall_capacitance: the charge it takes out
of the pin while the pin ramps VDD -> 0, divided by VDD. The other inputs sit at the pin's
sensitising levels (function.py), so the output switches, as in the kit's Liberty, where pin
capacitance is measured with the output switching: the gate charge plus the Miller charge of the
gate-drain overlap as far as the output moves during the ramp.

Where (the library's value is the one at a defined point): the index point of the pin's first
arc's tables nearest the geometric middle of each axis (CENTRE: index_1[3], index_2[3] of 7 points:
the chosen index points put the middle one near, not at, the geometric middle of the range). Both
edges come from that table point's own arc transient (combinational.measure_arc: no run of its
own); its input ramps are collinear PWL segments, each end a breakpoint, so the source current is
sampled through the ramp whatever the run's largest step (inv_1 at 0.8 V, 92.6 ps and 130 fF, the
worst corner for this: 10 segments against 20 moved the value by 0.3 %).
The charge within the ramp depends on how far the output moves during it, so the values differ at
other transitions and loads (inv_1, extracted, on the geometric grid of before: at 0.8 V 27 C
1.74 / 1.61 fF (rise / fall) at its middle and 1.55 to 1.92 fF over the table's four corners; at
1.8 V 25 C 2.22 / 2.07 fF and 1.93 to 2.42 fF); at the entry check's pin point, 1.1 times the
middle's transition and load, within 1.56 % at 1.8 V and 0.87 % at 0.8 V (docs/sample/liberty's
check reports).
"""

from __future__ import annotations

from ..extract import LayoutParasitics
from ..kit import Kit
from ..netlist import Cell
from .combinational import ArcPoint, ArcSettings, measure_arc
from .function import Arc, CellFunction
from .model import OperatingPoint
from .runs import LibRunner

def pin_capacitance(runner: LibRunner, kit: Kit, cell: Cell, op: OperatingPoint, arc: Arc,
                    transition_s: float, load_f: float, layout: LayoutParasitics | None,
                    settings: ArcSettings = ArcSettings()) -> tuple[float, float]:
    """(rise, fall) capacitance (F) of arc.input at this input transition (s) and output load (F):
    a run of its own (any point, on or off the tables' grid)."""
    return point_capacitance(measure_arc(runner, kit, cell, op, arc, transition_s, load_f, layout,
                                         settings=settings), op.vdd_v)


def point_capacitance(p: ArcPoint, vdd_v: float) -> tuple[float, float]:
    """(rise, fall) capacitance (F) of an arc point's input: its ramps' charges / VDD."""
    return p.rise_charge_c / vdd_v, p.fall_charge_c / vdd_v


def pin_arcs(func: CellFunction) -> dict[str, Arc]:
    """Each input pin's first arc (the one its capacitance is measured through)."""
    arcs = func.arcs()
    out = {}
    for pin in func.inputs:
        arc = next((a for a in arcs if a.input == pin), None)
        if arc is None:
            from ..errors import UtflipError
            raise UtflipError(f"input {pin} changes no output, so no switching run gives its capacitance")
        out[pin] = arc
    return out


def pin_capacitances_at(func: CellFunction, points: dict[Arc, ArcPoint],
                        vdd_v: float) -> dict[str, tuple[float, float]]:
    """Input pin -> (rise, fall) capacitance (F), each through its first arc, from that arc's
    point given (the middle of both ranges, module doc)."""
    return {pin: point_capacitance(points[arc], vdd_v) for pin, arc in pin_arcs(func).items()}
