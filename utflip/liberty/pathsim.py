"""The transistor-level check of the STA: the mapped design in ngspice against OpenSTA's arrival at
the capture register's D on its longest reg-to-reg path, rising and falling.

Steps (compare_path):
1. OpenSTA (flow.sta_paths) gives the longest path to the capture D for each D edge.
2. Logic (the cells' Liberty functions, read from the library): a launch state that sensitises each
   path -- the launch register toggles with the STA's edge, every net of the path switches with the
   STA's edge, and (where some state allows it) every side input of the path's gates stays put, so
   that the run's events travel the STA's path alone. The registers of the capture D's cone are
   loaded from the input ports, so input vectors set that state.
3. ngspice (utflip/decks/libpath.sp): every instance a subcircuit of its kit cell (the extracted
   layout by default, the plain netlist on request), wires ideal, the clock and inputs PWL ramps
   with the STA's input transition, the output ports loaded as in the STA. Four input vectors:
   before/after of the rising path, then of the falling path, launched at the clock's 2nd and 4th
   rising edges.
4. The arrival: the capture D's 50 % crossing after the launch clock's 50 % crossing (the rise, or
   the fall before it where the STA's path starts with a fall at the launch register's clock
   pin), against the
   STA's data arrival time minus the launch clock's arrival (0 with an ideal clock); path_ok is the
   gate (PATH_ERR_MAX_PCT). Every net of the STA path is checked to switch, with its own arrival.
"""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..decks import TSTEP_S, TSTOP_PAD, Deck, _num, _time, extracted_netlist, plain_netlist, template
from .. import spec
from ..errors import UtflipError
from ..gates import path_arrival_ok
from ..kit import Kit
from ..netlist import read_cell
from .decks import SLEW_FRACTION
from .flow import INPUT_TRANSITION_S, OUTPUT_LOAD_F, CLOCK_PORT, Instance, MappedNetlist, StaPath, StaReport, \
    read_mapped, sta_paths
from .model import OperatingPoint
from .reader import Liberty
from .runs import LibRunner, Reducer

PATH_ERR_MAX_PCT = spec.PATH_ARRIVAL_MAX_PCT  # issue 13: |STA - ngspice| / ngspice of the arrival at the capture D
SIM_PERIOD_FACTOR = 3.0       # the run's clock period: this many times the longer STA arrival ...
SIM_PERIOD_MIN_RAMPS = 20.0   # ... and at least this many clock ramps (0-100 %)
SIM_TMAX_FRACTION = 0.2       # the run's largest step: this fraction of the smallest STA transition on the paths
SEARCH_VARIABLES_MAX = 16     # the state searches enumerate at most 2**16 assignments
REDUCER_VERSION = "1"
EDGES = ("rise", "fall")


def path_ok(err_pct: float) -> bool:
    """The gate (gates.path_arrival_ok): the STA's arrival within PATH_ERR_MAX_PCT of ngspice's
    (either sign; NaN fails)."""
    return bool(path_arrival_ok(err_pct))


# -- Liberty functions ----------------------------------------------------------------------------

_FTOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!'&*|+^()]|[01])")


def parse_function(text: str) -> tuple:
    """A Liberty function ('(!A) | (!B)', 'A B', "A'", ...) as a tree of ('var', name), ('const', v),
    ('not', x), ('and'|'or'|'xor', x, y). Precedence: ! and ' over ^ over & (and juxtaposition) over |."""
    toks = _FTOK.findall(text)
    if "".join(toks) != re.sub(r"\s+", "", text):
        raise UtflipError(f"cannot read Liberty function {text!r}")
    pos = [0]

    def peek() -> str | None:
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take() -> str:
        if pos[0] >= len(toks):
            raise UtflipError(f"Liberty function {text!r} ends early")
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom() -> tuple:
        t = take()
        if t == "(":
            x = orx()
            if take() != ")":
                raise UtflipError(f"unbalanced Liberty function {text!r}")
        elif t == "!":
            return ("not", atom())
        elif t in ("0", "1"):
            x = ("const", int(t))
        elif re.fullmatch(r"[A-Za-z_]\w*", t):
            x = ("var", t)
        else:
            raise UtflipError(f"unexpected {t!r} in Liberty function {text!r}")
        while peek() == "'":
            take()
            x = ("not", x)
        return x

    def xorx() -> tuple:
        x = atom()
        while peek() == "^":
            take()
            x = ("xor", x, atom())
        return x

    def andx() -> tuple:
        x = xorx()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")", "^", "'")):
            if peek() in ("&", "*"):
                take()
            x = ("and", x, xorx())
        return x

    def orx() -> tuple:
        x = andx()
        while peek() in ("|", "+"):
            take()
            x = ("or", x, andx())
        return x

    tree = orx()
    if peek() is not None:
        raise UtflipError(f"trailing {peek()!r} in Liberty function {text!r}")
    return tree


def evaluate(tree: tuple, values: dict[str, int]) -> int:
    op = tree[0]
    if op == "var":
        return values[tree[1]]
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return a & b if op == "and" else a | b if op == "or" else a ^ b


@dataclass(frozen=True)
class CellLogic:
    """A cell's logic from its Liberty group: input pins, output pin -> function tree, and for a
    flip-flop its ff group (state names, next_state, clocked_on)."""

    name: str
    inputs: tuple[str, ...]
    outputs: dict[str, tuple]
    ff: tuple[str, str, str, str] | None = None


def cell_logic(lib: Liberty, full_name: str) -> CellLogic:
    g = lib.cell(full_name)
    pins = [p for p in g.groups if p.name == "pin"]
    ins = tuple(p.args[0] for p in pins if p.attr("direction") == "input")
    outs = {p.args[0]: parse_function(p.attr("function")) for p in pins if p.attr("direction") == "output"}
    ffs = g.subgroups("ff")
    ff = None if not ffs else (ffs[0].args[0], ffs[0].args[1], ffs[0].attr("next_state"), ffs[0].attr("clocked_on"))
    return CellLogic(full_name, ins, outs, ff)


# -- the netlist's logic ----------------------------------------------------------------------------

class Logic:
    """Zero-delay logic of a mapped netlist: flip-flop states (by instance) and input ports are the
    variables; every other net follows from them."""

    def __init__(self, nl: MappedNetlist, cells: dict[str, CellLogic]) -> None:
        self.nl, self.cells = nl, cells
        self.instances = {i.name: i for i in nl.instances}
        self.driver: dict[str, tuple[Instance, str]] = {}
        for inst in nl.instances:
            for pin in cells[inst.cell].outputs:
                if pin in inst.pins:
                    self.driver[nl.net(inst.pins[pin])] = (inst, pin)
        self.flops = {i.name: i for i in nl.instances if cells[i.cell].ff}
        self.order = self._order([i for i in nl.instances if not cells[i.cell].ff])

    def pin_net(self, inst: str, pin: str) -> str:
        return self.nl.net(self.instances[inst].pins[pin])

    def _order(self, comb: list[Instance]) -> list[Instance]:
        done = set(self.nl.inputs) | {n for n, (inst, _) in self.driver.items() if inst.name in self.flops}
        order, todo = [], list(comb)
        while todo:
            ready = [i for i in todo if all(self.nl.net(i.pins[p]) in done for p in self.cells[i.cell].inputs)]
            if not ready:
                raise UtflipError(f"mapped netlist: a combinational loop or an undriven net at {todo[0].name}")
            for i in ready:
                order.append(i)
                done.update(self.nl.net(i.pins[p]) for p in self.cells[i.cell].outputs if p in i.pins)
            todo = [i for i in todo if i not in ready]
        return order

    def evaluate(self, variables: dict[str, int]) -> dict[str, int]:
        """Every net's level for flip-flop states and input levels (missing variables are 0)."""
        v = {n: variables.get(n, 0) for n in self.nl.inputs}
        for name, f in self.flops.items():
            c = self.cells[f.cell]
            s = variables.get(name, 0)
            for pin, tree in c.outputs.items():
                if pin in f.pins:
                    v[self.nl.net(f.pins[pin])] = evaluate(tree, {c.ff[0]: s, c.ff[1]: 1 - s})
        for i in self.order:
            c = self.cells[i.cell]
            ins = {p: v[self.nl.net(i.pins[p])] for p in c.inputs}
            for pin, tree in c.outputs.items():
                if pin in i.pins:
                    v[self.nl.net(i.pins[pin])] = evaluate(tree, ins)
        return v

    def cone(self, net: str) -> set[str]:
        """The variables (flip-flop instances, input ports) a net depends on."""
        out, stack, seen = set(), [self.nl.net(net)], set()
        while stack:
            n = stack.pop()
            if n in seen:
                continue
            seen.add(n)
            if n in self.nl.inputs:
                out.add(n)
                continue
            if n not in self.driver:
                raise UtflipError(f"mapped netlist: net {n} has no driver")
            inst, _ = self.driver[n]
            if inst.name in self.flops:
                out.add(inst.name)
            else:
                stack += [self.nl.net(inst.pins[p]) for p in self.cells[inst.cell].inputs]
        return out

    def d_net(self, flop: str) -> str:
        return self.pin_net(flop, self.cells[self.flops[flop].cell].ff[2])


# -- sensitising a path ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Launch:
    """The capture cone's flip-flop states before and after the launch edge that send an event along
    one STA path; path_nets: (net, edge) from the launch Q to the capture D; static_side_inputs: no
    side input of the path's gates moves."""

    before: dict[str, int]
    after: dict[str, int]
    path_nets: tuple[tuple[str, str], ...]
    static_side_inputs: bool


def path_nets(logic: Logic, path: StaPath) -> tuple[tuple[tuple[str, str, float], ...], list[str]]:
    """(net, edge, STA arrival after the launch clock) of each net of the path from the launch Q on,
    and the nets of the side inputs of its gates."""
    nets, side = [], []
    t0 = path.stages[0].arrival_s
    for st in path.stages[1:]:
        inst, pin = st.instance.replace("\\", ""), st.port
        net = logic.pin_net(inst, pin)
        if not nets or nets[-1][0] != net:
            nets.append((net, st.edge, st.arrival_s - t0))
        cell = logic.cells[logic.instances[inst].cell]
        if pin in cell.inputs and not cell.ff:
            side += [logic.pin_net(inst, p) for p in cell.inputs if p != pin]
    return tuple(nets), side


def find_launch(logic: Logic, path: StaPath) -> Launch:
    """A state of the capture cone's other flip-flops under which toggling the launch register
    switches every net of the path with the STA's edges; one with static side inputs if any."""
    nets, side = path_nets(logic, path)
    launch = path.startpoint.replace("\\", "")
    cone = logic.cone(nets[-1][0])
    if any(v not in logic.flops for v in cone) or launch not in cone:
        raise UtflipError(f"capture cone of {path.endpoint} holds input ports or lacks {launch}: "
                          f"pathsim needs a register-to-register cone")
    others = sorted(cone - {launch})
    if len(others) > SEARCH_VARIABLES_MAX:
        raise UtflipError(f"capture cone of {path.endpoint}: {len(others)} registers, more than {SEARCH_VARIABLES_MAX}")
    want = {"rise": (0, 1), "fall": (1, 0)}
    s0 = next(s for s in (0, 1) if logic.evaluate({launch: s})[nets[0][0]] == want[nets[0][1]][0])
    fallback = None
    for bits in itertools.product((0, 1), repeat=len(others)):
        base = dict(zip(others, bits))
        b, a = logic.evaluate({**base, launch: s0}), logic.evaluate({**base, launch: 1 - s0})
        if all((b[n], a[n]) == want[e] for n, e, _ in nets):
            static = all(b[n] == a[n] for n in side)
            got = Launch({**base, launch: s0}, {**base, launch: 1 - s0}, tuple((n, e) for n, e, _ in nets), static)
            if static:
                return got
            fallback = fallback or got
    if fallback is None:
        raise UtflipError(f"no state sensitises the STA path {path.startpoint} -> {path.endpoint} ({path.d_edge})")
    return fallback


def inputs_for(logic: Logic, state: dict[str, int]) -> dict[str, int]:
    """Input port levels that load the flip-flop states at the next clock edge (each register's D a
    function of input ports only)."""
    ds = {f: logic.d_net(f) for f in state}
    ports = sorted(set().union(*(logic.cone(d) for d in ds.values())))
    if any(p not in logic.nl.inputs for p in ports):
        raise UtflipError("a register of the capture cone is not loaded from input ports alone")
    if len(ports) > SEARCH_VARIABLES_MAX:
        raise UtflipError(f"{len(ports)} input ports to search, more than {SEARCH_VARIABLES_MAX}")
    for bits in itertools.product((0, 1), repeat=len(ports)):
        v = logic.evaluate(dict(zip(ports, bits)))
        if all(v[ds[f]] == s for f, s in state.items()):
            return dict(zip(ports, bits))
    raise UtflipError(f"no input vector loads the state {state}")


# -- the deck ------------------------------------------------------------------------------------------

def node(net: str) -> str:
    """A deck node name for a netlist net (lower case: ngspice's own)."""
    return "n_" + re.sub(r"[^A-Za-z0-9]", "_", net).lower()


def subckt_lines(kit: Kit, cells: list[str], layout_dir: Path | None) -> list[str]:
    """One .subckt per kit cell (signal ports, then VPWR VGND): its devices (bodies on the rails) and,
    with layout_dir (the extraction cache), the extracted layout's AD/AS/PD/PS and capacitors."""
    from ..extract import extract_layout
    out = []
    for full in cells:
        cell = read_cell(kit.cell_spice, full)
        nl = (plain_netlist(cell) if layout_dir is None
              else extracted_netlist(cell, extract_layout(kit, cell, layout_dir)))
        out += [f".subckt {cell.subckt} {' '.join(cell.signal_ports)} VPWR VGND", nl.devices + nl.parasitics, ".ends"]
    return out


def instance_lines(kit: Kit, nl: MappedNetlist) -> list[str]:
    ports = {c: read_cell(kit.cell_spice, c).signal_ports for c in sorted({i.cell for i in nl.instances})}
    out = []
    for inst in nl.instances:
        nets = [node(nl.net(inst.pins[p])) if p in inst.pins else f"nc_{node(inst.name)}_{p.lower()}"
                for p in ports[inst.cell]]
        out.append(f"X{node(inst.name)} {' '.join(nets)} VPWR VGND {inst.cell}")
    return out


@dataclass(frozen=True)
class Stimulus:
    """Clock period (s), ramp (0-100 %, s) and one input vector per cycle; vector k is applied half a
    period before the clock's rising edge k (at (k+1) x period; vector 0 from the start) and loaded
    by it. The run stops a period after the last edge."""

    period_s: float
    ramp_s: float
    vectors: tuple[dict[str, int], ...]

    def edge_s(self, k: int) -> float:
        return (k + 1) * self.period_s

    @property
    def stop_s(self) -> float:
        return self.edge_s(len(self.vectors))  # a period after the last edge, edge_s(len - 1)


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{_time(t)} {_num(v)}" for t, v in points)


def source_lines(stim: Stimulus, inputs: tuple[str, ...], vdd: float) -> list[str]:
    h, T = stim.ramp_s / 2, stim.period_s
    clk = [(0.0, 0.0)]
    for k in range(len(stim.vectors)):
        t = stim.edge_s(k)
        clk += [(t - h, 0.0), (t + h, vdd), (t + T / 2 - h, vdd), (t + T / 2 + h, 0.0)]
    out = [f"VCLK {node(CLOCK_PORT)} 0 PWL({_pwl(clk)})"]
    for port in inputs:
        if port == CLOCK_PORT:
            continue
        levels = [vec.get(port, 0) for vec in stim.vectors]
        pts = [(0.0, levels[0] * vdd)]
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                t = stim.edge_s(k) - T / 2
                pts += [(t - h, levels[k - 1] * vdd), (t + h, levels[k] * vdd)]
        out.append(f"V{node(port)} {node(port)} 0 PWL({_pwl(pts)})")
    return out


def render_path_deck(kit: Kit, op: OperatingPoint, nl: MappedNetlist, stim: Stimulus, vectors: list[str],
                     tmax_s: float, layout_dir: Path | None) -> Deck:
    """The ngspice deck of the mapped netlist under the stimulus (utflip/decks/libpath.sp)."""
    cells = sorted({i.cell for i in nl.instances})
    text = template("libpath.sp").substitute(
        top=nl.module, cells=", ".join(c.split("__")[-1] for c in cells), corner=op.process, model_lib=kit.model_lib,
        netlist="the extracted layout of each cell (Magic)" if layout_dir else "the kit's plain netlist of each cell",
        subckts="\n".join(subckt_lines(kit, cells, layout_dir)), instances="\n".join(instance_lines(kit, nl)),
        vdd_v=_num(op.vdd_v), sources="\n".join(source_lines(stim, nl.inputs, op.vdd_v)),
        loads="\n".join(f"CL{node(o)} {node(nl.net(o))} 0 {_num(OUTPUT_LOAD_F)}" for o in nl.outputs),
        temp_c=_num(op.temp_c), vectors=" ".join(vectors), tstep=_num(TSTEP_S),
        tstop=_num(stim.stop_s + TSTOP_PAD * tmax_s), tmax=_num(tmax_s))
    lines = text.splitlines()
    i, j = lines.index(".control"), lines.index(".endc")
    return Deck(text, tuple(lines[:i]) + (".end",), tuple(ln for ln in lines[i + 1:j] if ln.strip()), tuple(vectors))


# -- measuring ------------------------------------------------------------------------------------------

def crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times (s, linear interpolation) where v crosses level upwards and downwards."""
    a, b = v[:-1] - level, v[1:] - level
    up = np.nonzero((a < 0) & (b >= 0))[0]
    dn = np.nonzero((a > 0) & (b <= 0))[0]

    def at(idx: np.ndarray) -> np.ndarray:
        return t[idx] + (t[idx + 1] - t[idx]) * (level - v[idx]) / (v[idx + 1] - v[idx])
    return at(up), at(dn)


def window_reducer(windows: list[tuple[float, float]], vdd: float) -> Reducer:
    """Per saved node and window: the last 50 % crossing up and down (s, NaN: none), and the levels
    (V) at the window's start and end."""
    def fn(t: np.ndarray, vecs: dict[str, np.ndarray]) -> dict[str, float]:
        out = {}
        for name, v in vecs.items():
            up, dn = crossings(t, v, vdd / 2)
            for w, (a, b) in enumerate(windows):
                for edge, ts in (("rise", up), ("fall", dn)):
                    inside = ts[(ts >= a) & (ts <= b)]
                    out[f"{name}:{w}:{edge}_s"] = float(inside[-1]) if len(inside) else math.nan
                out[f"{name}:{w}:start_v"] = float(np.interp(a, t, v))
                out[f"{name}:{w}:end_v"] = float(np.interp(b, t, v))
        return out
    key = ";".join(f"{_time(a)},{_time(b)}" for a, b in windows)
    return Reducer("libpath_windows", f"{REDUCER_VERSION}:{key}:{_num(vdd)}", fn)


@dataclass(frozen=True)
class NetTiming:
    """One net of the STA path: its edge, STA arrival and ngspice 50 % crossing (s, after the launch
    clock; NaN: none) and whether it switched from the opposite level to the edge's level."""

    net: str
    edge: str
    sta_s: float
    spice_s: float
    switched: bool


@dataclass(frozen=True)
class EdgeResult:
    """The arrival at the capture D for one D edge: STA and ngspice (s after the launch clock's
    50 %), the error (% of ngspice), each net of the path, and whether side inputs stayed static."""

    edge: str
    launch: str
    capture: str
    sta_s: float
    spice_s: float
    err_pct: float
    nets: tuple[NetTiming, ...]
    static_side_inputs: bool

    @property
    def ok(self) -> bool:
        return path_ok(self.err_pct) and all(n.switched for n in self.nets)


@dataclass(frozen=True)
class PathComparison:
    sta: StaReport
    rise: EdgeResult
    fall: EdgeResult
    period_s: float
    tmax_s: float
    simulated: int


def _edge_result(path: StaPath, nets: tuple[tuple[str, str, float], ...], launch: Launch, got: dict[str, float],
                 w: int, vdd: float, period_s: float) -> EdgeResult:
    # from the launch clock edge the STA names at the launch register's clock pin: the rise measured,
    # or for a library whose flop launches on the falling edge the clock's fall before it (half a
    # period, source_lines' 50 % duty): ngspice's flop launches on the rise all the same
    t_clk = got[f"{node(CLOCK_PORT)}:{w}:rise_s"] - (period_s / 2 if path.stages[0].edge == "fall" else 0.0)
    timings = []
    for net, edge, sta_s in nets:
        k = node(net)
        lo_hi = (got[f"{k}:{w}:start_v"], got[f"{k}:{w}:end_v"])
        switched = (lo_hi[0] < vdd / 2 < lo_hi[1]) if edge == "rise" else (lo_hi[1] < vdd / 2 < lo_hi[0])
        t = got[f"{k}:{w}:{edge}_s"]
        timings.append(NetTiming(net, edge, sta_s, t - t_clk, bool(switched and not math.isnan(t))))
    d = timings[-1]
    err = (path.arrival_s - d.spice_s) / d.spice_s * 100.0 if d.spice_s > 0 else math.nan
    return EdgeResult(path.d_edge, path.startpoint, path.endpoint, path.arrival_s, d.spice_s, err,
                      tuple(timings), launch.static_side_inputs)


def compare_path(lib_path: Path, mapped_netlist: Path, op: OperatingPoint, kit: Kit, cache_path: Path,
                 netlist: str = "extracted", runner: LibRunner | None = None) -> PathComparison:
    """OpenSTA's arrival at the capture D of the longest reg-to-reg path (rising and falling) against
    ngspice's run of the same mapped netlist at the operating point; netlist 'extracted' (the default:
    each cell's Magic extraction, cached beside the run cache) or 'plain'."""
    nl = read_mapped(mapped_netlist)
    sta = sta_paths(lib_path, mapped_netlist, nl.module)
    lib = Liberty(Path(lib_path))
    logic = Logic(nl, {c: cell_logic(lib, c) for c in sorted({i.cell for i in nl.instances})})
    paths = {"rise": sta.rise, "fall": sta.fall}
    found = {e: (path_nets(logic, p)[0], find_launch(logic, p)) for e, p in paths.items()}
    vectors = []
    for e in EDGES:
        vectors += [inputs_for(logic, found[e][1].before), inputs_for(logic, found[e][1].after)]
    ramp = INPUT_TRANSITION_S / SLEW_FRACTION
    longest = max(p.arrival_s for p in paths.values())
    stim = Stimulus(max(SIM_PERIOD_FACTOR * longest, SIM_PERIOD_MIN_RAMPS * ramp), ramp, tuple(vectors))
    tmax = SIM_TMAX_FRACTION * min(s.transition_s for p in paths.values() for s in p.stages)
    T = stim.period_s
    windows = [(stim.edge_s(k) - T / 4, stim.edge_s(k) + 3 * T / 4) for k in (1, 3)]  # the launch edges
    saved = sorted({node(CLOCK_PORT)} | {node(n) for e in EDGES for n, _, _ in found[e][0]})
    layout_dir = Path(cache_path).parent if netlist == "extracted" else None
    if netlist not in ("extracted", "plain"):
        raise UtflipError(f"netlist {netlist!r}: use extracted or plain")
    deck = render_path_deck(kit, op, nl, stim, saved, tmax, layout_dir)
    runner = runner or LibRunner(kit, Path(cache_path))
    before = runner.simulated
    got = runner.transient(deck, stim.stop_s, window_reducer(windows, op.vdd_v))
    res = {e: _edge_result(paths[e], found[e][0], found[e][1], got, w, op.vdd_v, T) for w, e in enumerate(EDGES)}
    return PathComparison(sta, res["rise"], res["fall"], T, tmax, runner.simulated - before)
