"""A combinational cell's Boolean function, from its transistor netlist at switch level.

Pins: the signal ports (not VPWR/VGND/VPB/VNB); an output is a port on a drain or source of a
device, an input a port that drives gates only. For every input vector utflip.storage.propagate
gives each output's level; a vector that leaves an output undriven (a latch, a tristate) is an
error: the cell is not combinational.

From the truth table:
- the Liberty function string (the writer quotes it): the shorter of a minimal sum of prime
  implicants of f ('A&B|!C') and the negation of one of !f ('!(A&B)'), shorter meaning fewer
  literals and operators ('!', '&', '|'); a tie keeps the sum of f. Constants are '0' and '1'.
- each input's timing_sense: positive_unate when raising it never lowers the output and raises it
  for some side-input vector, negative_unate for the converse, non_unate when it does both;
  an input that never changes the output has no timing arc.
- each input's sensitising side-input vectors (the levels of the other inputs at which the output
  follows it: the non-controlling values); an Arc takes the first in counting order.
"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import combinations, product

from ..errors import UtflipError
from ..netlist import SUPPLY_NETS, Cell
from ..storage import propagate

POSITIVE, NEGATIVE, NON_UNATE = "positive_unate", "negative_unate", "non_unate"


@dataclass(frozen=True)
class Arc:
    """A combinational timing arc: input -> output with the side inputs held at sensitising levels.
    positive: the output moves the way the input does at those levels (cell_rise on input rise)."""

    cell: str
    input: str
    output: str
    side: tuple[tuple[str, int], ...]
    positive: bool

    @property
    def name(self) -> str:
        side = " ".join(f"{p}={v}" for p, v in self.side)
        return f"{self.cell} {self.input}->{self.output}" + (f" ({side})" if side else "")


@dataclass(frozen=True)
class OutputFunction:
    """One output's function of the inputs: truth table (input vector in input order -> level),
    Liberty function string, timing sense and sensitising side vectors per input."""

    output: str
    inputs: tuple[str, ...]
    truth: dict[tuple[int, ...], int]
    expression: str
    senses: dict[str, str]
    sensitising: dict[str, tuple[dict[str, int], ...]]


@dataclass(frozen=True)
class CellFunction:
    """A combinational cell's pins and the function of each output."""

    cell: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, OutputFunction]

    def arcs(self) -> tuple[Arc, ...]:
        """One arc per (input, output) the input affects, at its first sensitising vector."""
        out = []
        for o in self.outputs:
            f = self.functions[o]
            for i in self.inputs:
                if f.sensitising[i]:
                    side = f.sensitising[i][0]
                    vec = lambda x: tuple(x if p == i else side[p] for p in self.inputs)  # noqa: E731
                    out.append(Arc(self.cell, i, o, tuple(side.items()), f.truth[vec(1)] > f.truth[vec(0)]))
        return tuple(out)


def pin_directions(cell: Cell) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """(inputs, outputs) in port order: outputs sit on a drain or source, inputs on gates only."""
    channel = {n for d in cell.devices for n in (d.drain, d.source)}
    gates = {d.gate for d in cell.devices}
    ins, outs = [], []
    for p in cell.ports:
        if p in SUPPLY_NETS:
            continue
        if p in channel:
            outs.append(p)
        elif p in gates:
            ins.append(p)
        else:
            raise UtflipError(f"cell {cell.name}: port {p} is on no device")
    return tuple(ins), tuple(outs)


def truth_table(cell: Cell, inputs: tuple[str, ...], output: str) -> dict[tuple[int, ...], int]:
    """output's level for every input vector (first input most significant in counting order)."""
    table = {}
    for vec in product((0, 1), repeat=len(inputs)):
        got = propagate(cell, dict(zip(inputs, vec))).get(output)
        if got is None:
            state = " ".join(f"{p}={v}" for p, v in zip(inputs, vec))
            raise UtflipError(f"cell {cell.name}: output {output} is not driven at {state} "
                              "(not a combinational cell)")
        table[vec] = got
    return table


def cell_function(cell: Cell) -> CellFunction:
    """The cell's pins and each output's function, from switch-level propagation."""
    ins, outs = pin_directions(cell)
    if not outs:
        raise UtflipError(f"cell {cell.name}: no output port")
    funcs = {}
    for o in outs:
        t = truth_table(cell, ins, o)
        senses, sens = {}, {}
        for i in ins:
            sens[i] = sensitising_vectors(ins, t, i)
            senses[i] = timing_sense(ins, t, i)
        funcs[o] = OutputFunction(o, ins, t, liberty_function(ins, t), senses, sens)
    return CellFunction(cell.name, ins, outs, funcs)


def _pairs(inputs: tuple[str, ...], truth: dict[tuple[int, ...], int], pin: str):
    """(side vector, f at pin=0, f at pin=1) over the other inputs' vectors, in counting order."""
    k = inputs.index(pin)
    for vec in product((0, 1), repeat=len(inputs) - 1):
        lo, hi = vec[:k] + (0,) + vec[k:], vec[:k] + (1,) + vec[k:]
        side = {p: v for p, v in zip(inputs[:k] + inputs[k + 1:], vec)}
        yield side, truth[lo], truth[hi]


def timing_sense(inputs: tuple[str, ...], truth: dict[tuple[int, ...], int], pin: str) -> str | None:
    """positive_unate, negative_unate, non_unate, or None when pin never changes the output."""
    ups = any(hi > lo for _, lo, hi in _pairs(inputs, truth, pin))
    downs = any(hi < lo for _, lo, hi in _pairs(inputs, truth, pin))
    if ups and downs:
        return NON_UNATE
    return POSITIVE if ups else NEGATIVE if downs else None


def sensitising_vectors(inputs: tuple[str, ...], truth: dict[tuple[int, ...], int],
                        pin: str) -> tuple[dict[str, int], ...]:
    """The side-input levels (other input -> 0/1) at which the output follows pin."""
    return tuple(side for side, lo, hi in _pairs(inputs, truth, pin) if lo != hi)


# -- the function string ---------------------------------------------------------------------
Cube = tuple[int | None, ...]  # per input: 1 (literal), 0 (negated literal), None (absent)


def _merge(a: Cube, b: Cube) -> Cube | None:
    diff = [k for k, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(diff) != 1 or a[diff[0]] is None or b[diff[0]] is None:
        return None
    return a[:diff[0]] + (None,) + a[diff[0] + 1:]


def prime_implicants(minterms: list[tuple[int, ...]]) -> list[Cube]:
    """Quine-McCluskey: every prime implicant of the function with these minterms."""
    cubes: set[Cube] = set(minterms)
    primes: set[Cube] = set()
    while cubes:
        merged, used = set(), set()
        for a, b in combinations(sorted(cubes, key=str), 2):
            m = _merge(a, b)
            if m is not None:
                merged.add(m)
                used.update((a, b))
        primes |= cubes - used
        cubes = merged
    return sorted(primes, key=lambda c: (sum(x is not None for x in c), str(c)))


def _covers(cube: Cube, vec: tuple[int, ...]) -> bool:
    return all(c is None or c == v for c, v in zip(cube, vec))


def minimal_cover(minterms: list[tuple[int, ...]]) -> list[Cube]:
    """A smallest set of prime implicants covering the minterms (fewest literals among the
    fewest cubes; exhaustive, as these cells have a handful of inputs)."""
    primes = prime_implicants(minterms)
    for n in range(1, len(primes) + 1):
        covers = [c for c in combinations(primes, n) if all(any(_covers(p, m) for p in c) for m in minterms)]
        if covers:
            return list(min(covers, key=lambda c: sum(x is not None for p in c for x in p)))
    return []


def _sop(inputs: tuple[str, ...], cover: list[Cube]) -> str:
    terms = ["&".join(p if v else "!" + p for p, v in zip(inputs, c) if v is not None) for c in cover]
    return "|".join(terms)


def _cost(expr: str) -> int:
    """Literals plus operators of a function string."""
    names = sum(1 for k, ch in enumerate(expr) if ch.isalnum() and (k == 0 or not expr[k - 1].isalnum()))
    return names + sum(expr.count(op) for op in "!&|")


def liberty_function(inputs: tuple[str, ...], truth: dict[tuple[int, ...], int]) -> str:
    """The shorter of a minimal sum of f and the negation of a minimal sum of !f (see module)."""
    ones = [v for v, x in truth.items() if x]
    zeros = [v for v, x in truth.items() if not x]
    if not zeros:
        return "1"
    if not ones:
        return "0"
    direct = _sop(inputs, minimal_cover(ones))
    inner_cover = minimal_cover(zeros)
    inner = _sop(inputs, inner_cover)
    single = len(inner_cover) == 1 and sum(x is not None for x in inner_cover[0]) == 1
    negated = (inner[1:] if inner.startswith("!") else "!" + inner) if single else f"!({inner})"
    return negated if _cost(negated) < _cost(direct) else direct

