"""Storage-node discovery from a cell's transistor netlist (no per-cell lists of nodes).

Method (switch level):
1. For each value of the cell's clock/gate pin, propagate constants (rails, pins at fixed levels)
   through the transistor network to find which devices are off.
2. With off devices removed, group nets into channel-connected components (CCCs); a gate net
   drives every net of the CCC its devices sit in. Strongly connected components of that
   gate->net graph are feedback loops; a loop's storage nodes are the nets that drive a device
   whose CCC lies inside the loop.
3. Latch transistors are those on channel paths from a storage node to a rail that the clock does
   not cut off (devices switched off only by a fixed control level, such as a reset pull-up in
   a NAND keeper, stay: their diffusions are on the node). Their non-rail terminals are the
   struck points.
"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from .netlist import Cell, Device
from .roles import PinRoles

RAILS = {"VPWR": 1, "VGND": 0}


@dataclass(frozen=True)
class StruckPoint:
    """One struck electrical net of a latch with the latch devices having a diffusion on it."""

    net: str
    nfets: tuple[str, ...]
    pfets: tuple[str, ...]
    tied_to: str | None = None  # rail the net is held at by a device the fixed controls keep on

    @property
    def directions(self) -> tuple[str, ...]:
        """'1to0' if an NMOS drain is on the net, '0to1' if a PMOS drain is; a net held at VGND
        is never high (no 1to0), one held at VPWR never low (no 0to1)."""
        out = []
        if self.nfets and self.tied_to != "VGND":
            out.append("1to0")
        if self.pfets and self.tied_to != "VPWR":
            out.append("0to1")
        return tuple(out)


@dataclass(frozen=True)
class Latch:
    """A closed feedback loop: its hold condition (pin -> level), storage nodes and struck points."""

    hold: tuple[tuple[str, int], ...]
    storage_nodes: tuple[str, ...]
    struck_points: tuple[StruckPoint, ...]

    @property
    def hold_text(self) -> str:
        return " ".join(f"{p}={v}" for p, v in self.hold)

    def point(self, net: str) -> StruckPoint:
        for sp in self.struck_points:
            if sp.net == net:
                return sp
        raise KeyError(net)


def _device_state(d: Device, values: dict[str, int]) -> bool | None:
    """True on, False off, None unknown, for a switch with the given gate values."""
    g = values.get(d.gate)
    if g is None:
        return None
    return bool(g) if d.kind == "nfet" else not g


def propagate(cell: Cell, fixed: dict[str, int]) -> dict[str, int]:
    """Switch-level constant propagation: net -> 0/1 for every net forced by rails and fixed pins.

    A net is 1 when an on-path reaches VPWR and no possibly-on path reaches VGND (and vice versa).
    """
    values = dict(RAILS)
    values.update(fixed)
    changed = True
    while changed:
        changed = False
        on_adj: dict[str, list[str]] = {}
        maybe_adj: dict[str, list[str]] = {}
        for d in cell.devices:
            st = _device_state(d, values)
            if st is False:
                continue
            for a, b in ((d.drain, d.source), (d.source, d.drain)):
                maybe_adj.setdefault(a, []).append(b)
                if st:
                    on_adj.setdefault(a, []).append(b)
        for net in cell.nets:
            if net in values:
                continue
            reach_on = _reach(net, on_adj)
            reach_maybe = _reach(net, maybe_adj)
            for rail, level in RAILS.items():
                other = "VGND" if rail == "VPWR" else "VPWR"
                if rail in reach_on and other not in reach_maybe:
                    values[net] = level
                    changed = True
    return values


def _reach(start: str, adj: dict[str, list[str]]) -> set[str]:
    """Nets reachable from start through adj, not passing through rails or fixed pins."""
    seen = {start}
    stack = [start]
    while stack:
        n = stack.pop()
        for m in adj.get(n, ()):
            if m not in seen:
                seen.add(m)
                if m not in RAILS:
                    stack.append(m)
    return seen


def _sccs(nodes: list[str], edges: dict[str, set[str]]) -> list[set[str]]:
    """Tarjan's strongly connected components."""
    index: dict[str, int] = {}
    low: dict[str, int] = {}
    on_stack: set[str] = set()
    stack: list[str] = []
    out: list[set[str]] = []
    counter = [0]

    def visit(v: str) -> None:
        index[v] = low[v] = counter[0]
        counter[0] += 1
        stack.append(v)
        on_stack.add(v)
        for w in edges.get(v, ()):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on_stack:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = set()
            while True:
                w = stack.pop()
                on_stack.discard(w)
                comp.add(w)
                if w == v:
                    break
            out.append(comp)

    for v in nodes:
        if v not in index:
            visit(v)
    return out


def _loops(cell: Cell, values: dict[str, int]) -> list[tuple[set[str], set[str]]]:
    """(storage nodes, loop nets) of every feedback loop with the given constant nets."""
    live = [d for d in cell.devices if _device_state(d, values) is not False]
    signal = [n for n in cell.nets if n not in values]
    adj: dict[str, list[str]] = {}
    for d in live:
        adj.setdefault(d.drain, []).append(d.source)
        adj.setdefault(d.source, []).append(d.drain)
    ccc_of: dict[str, frozenset[str]] = {}
    for n in signal:
        if n not in ccc_of:
            comp = frozenset(m for m in _reach(n, adj) if m not in values)
            for m in comp:
                ccc_of[m] = comp
    drives: dict[str, set[str]] = {}
    for d in live:
        if d.gate in values:
            continue
        for term in (d.drain, d.source):
            if term in ccc_of:
                drives.setdefault(d.gate, set()).update(ccc_of[term])
    loops = []
    for comp in _sccs(signal, drives):
        if len(comp) < 2:
            continue
        storage = {g for g in comp if any(t in comp for t in drives.get(g, ()))}
        if len(storage) >= 2:
            loops.append((storage, comp))
    return loops


def _latch_devices(cell: Cell, storage: set[str], clock_values: dict[str, int]) -> list[Device]:
    """Devices on a simple channel path from a storage node to a rail, not cut off by the clock.

    Paths do not pass through another storage node; the cells are small, so all simple paths
    are enumerated.
    """
    live = [d for d in cell.devices if _device_state(d, clock_values) is not False]
    by_net: dict[str, list[Device]] = {}
    for d in live:
        by_net.setdefault(d.drain, []).append(d)
        by_net.setdefault(d.source, []).append(d)
    picked: dict[str, Device] = {}

    def walk(net: str, visited: set[str], path: list[Device]) -> None:
        for d in by_net.get(net, ()):
            if d in path:
                continue
            nxt = d.source if d.drain == net else d.drain
            if nxt in RAILS:
                for x in path + [d]:
                    picked[x.name] = x
            elif nxt not in visited and nxt not in storage:
                walk(nxt, visited | {nxt}, path + [d])

    for s in storage:
        walk(s, {s}, [])
    return [d for d in live if d.name in picked]


def _tied_rail(cell: Cell, net: str, values: dict[str, int]) -> str | None:
    """The rail a net is connected to through a device whose gate is held at its on-level."""
    for d in cell.devices:
        if net in (d.drain, d.source) and _device_state(d, values) is True:
            other = d.source if d.drain == net else d.drain
            if other in RAILS:
                return other
    return None


def find_latches(cell: Cell, roles: PinRoles) -> list[Latch]:
    """Every latch of the cell with its hold condition, storage nodes and struck points."""
    latches: dict[tuple[str, ...], Latch] = {}
    for levels in product((0, 1), repeat=len(roles.toggled)):
        clock = dict(zip(roles.toggled, levels))
        values = propagate(cell, {**clock, **roles.fixed})
        clock_only = propagate(cell, clock)
        for storage, _comp in _loops(cell, values):
            key = tuple(sorted(storage))
            if key in latches:
                continue
            devices = _latch_devices(cell, storage, clock_only)
            nets: dict[str, dict[str, set[str]]] = {}
            for d in devices:
                for term in (d.drain, d.source):
                    if term in RAILS:
                        continue
                    nets.setdefault(term, {"nfet": set(), "pfet": set()})[d.kind].add(d.name)
            points = tuple(StruckPoint(n, tuple(sorted(v["nfet"])), tuple(sorted(v["pfet"])),
                                       _tied_rail(cell, n, values))
                           for n, v in sorted(nets.items()))
            latches[key] = Latch(tuple(sorted(clock.items())), key, points)
    return sorted(latches.values(), key=lambda l: (-l.hold[0][1] if l.hold else 0, l.storage_nodes))
