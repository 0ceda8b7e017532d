"""A small reader of Liberty (.lib) timing tables: just the cell_rise/cell_fall of one arc.

The file is read in place (the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, say); nothing of it is
copied. Only the library header (units, thresholds, table templates) and the one cell asked for
are parsed. Values are converted to SI: times in s, capacitances in F.

How to read a table (as the sky130 library defines it):
- cell_rise / cell_fall: delay (50 % of the related pin to 50 % of the output, the library's
  input/output_threshold_pct) for the output rising / falling.
- index_1: ``input_net_transition`` of the related pin, measured between the library's
  slew_lower/upper_threshold_pct (20 % and 80 % for sky130); index_2:
  ``total_output_net_capacitance`` (the load on the output pin). The variables come from the
  table's lu_table_template; LibertyTable always holds transitions first, loads second.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import UtflipError

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!*]+|[(){}:;,]')
_UNITS_S = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "10ns": 1e-8, "100ns": 1e-7, "1us": 1e-6}
_CAP_F = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
TRANSITION_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)


@dataclass
class Group:
    """A Liberty group: name, arguments, simple/complex attributes (name -> list of values,
    each a list of strings) and subgroups in file order."""

    name: str
    args: list[str]
    attrs: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def attr(self, name: str) -> str | None:
        v = self.attrs.get(name)
        return v[0][0] if v and v[0] else None

    def subgroups(self, name: str) -> list["Group"]:
        return [g for g in self.groups if g.name == name]


def _tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    return _TOKEN.findall(text)


def _unquote(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def _parse_body(tok: list[str], i: int, group: Group) -> int:
    """Parse statements into group from tok[i] to the closing '}' (or the end); return the index
    after it."""
    while i < len(tok):
        t = tok[i]
        if t == "}":
            return i + 1
        if t == ";":
            i += 1
            continue
        name = t
        i += 1
        if i < len(tok) and tok[i] == ":":  # simple attribute
            j = i + 1
            vals = []
            while j < len(tok) and tok[j] not in (";", "}"):
                if vals and _looks_statement(tok, j):  # the previous statement lacked its ';'
                    break
                vals.append(_unquote(tok[j]))
                j += 1
            group.attrs.setdefault(name, []).append(vals)
            i = j
        elif i < len(tok) and tok[i] == "(":
            j = i + 1
            args = []
            while j < len(tok) and tok[j] != ")":
                if tok[j] != ",":
                    args.append(_unquote(tok[j]))
                j += 1
            j += 1
            if j < len(tok) and tok[j] == "{":
                sub = Group(name, args)
                j = _parse_body(tok, j + 1, sub)
                group.groups.append(sub)
            else:
                group.attrs.setdefault(name, []).append(args)
            i = j
        # a stray token: skip it
    return i


def _looks_statement(tok: list[str], j: int) -> bool:
    """True where tok[j] starts a new statement (a simple attribute written without ';')."""
    return j + 1 < len(tok) and tok[j + 1] in (":", "(")


def parse(text: str) -> Group:
    """Parse Liberty text (one or more statements) into a root group named ''."""
    root = Group("", [])
    _parse_body(_tokens(text), 0, root)
    return root


def _numbers(vals: list[str]) -> list[float]:
    out = []
    for v in vals:
        out += [float(x) for x in v.replace(",", " ").split()]
    return out


@dataclass(frozen=True)
class LibertyTable:
    """One delay table in SI units: transitions (s, 20-80 % for sky130), loads (F), values (s),
    values[i][j] at transition i and load j."""

    transitions_s: tuple[float, ...]
    loads_f: tuple[float, ...]
    values_s: tuple[tuple[float, ...], ...]

    def at(self, i_transition: int, j_load: int) -> float:
        """The value at a grid point (s): no interpolation."""
        return self.values_s[i_transition][j_load]


@dataclass(frozen=True)
class TimingArc:
    """A timing group of an output pin: related pin, timing_type/sense, and its delay tables."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    cell_rise: LibertyTable | None
    cell_fall: LibertyTable | None


@dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds of the library (% of the supply)."""

    input_delay_pct: float
    output_delay_pct: float
    slew_lower_pct: float
    slew_upper_pct: float


class Liberty:
    """One Liberty file, read in place; the header is parsed once, cells on request."""

    def __init__(self, path: Path) -> None:
        self.path = Path(path)
        if not self.path.is_file():
            raise UtflipError(f"Liberty file not found: {self.path}")
        self._text = self.path.read_text(errors="replace")
        m = re.search(r"^\s*cell\s*\(", self._text, flags=re.M)
        head = self._text[:m.start()] if m else self._text
        lib = parse(head).groups
        if not lib or lib[0].name != "library":
            raise UtflipError(f"{self.path}: no library group")
        self.header = lib[0]
        self.time_s = _UNITS_S[self.header.attr("time_unit").replace(" ", "").lower()]
        cu = self.header.attrs["capacitive_load_unit"][0]
        self.cap_f = float(cu[0]) * _CAP_F[cu[1].lower()]
        self.templates = {g.args[0]: g for g in self.header.subgroups("lu_table_template")}

    @property
    def thresholds(self) -> Thresholds:
        def pct(name: str) -> float:
            return float(self.header.attr(name))
        return Thresholds(pct("input_threshold_pct_rise"), pct("output_threshold_pct_rise"),
                          pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"))

    def cell(self, name: str) -> Group:
        """The cell group of the full cell name (e.g. sky130_fd_sc_hd__dfxtp_1)."""
        m = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', self._text, flags=re.M)
        if not m:
            raise UtflipError(f"{self.path.name}: no cell {name}")
        depth, i = 1, m.end()
        while depth and i < len(self._text):
            c = self._text[i]
            depth += (c == "{") - (c == "}")
            i += 1
        return parse(self._text[m.start():i]).groups[0]

    def _table(self, g: Group) -> LibertyTable:
        tpl = self.templates.get(g.args[0]) if g.args else None
        v1 = tpl.attr("variable_1") if tpl else None
        v2 = tpl.attr("variable_2") if tpl else None
        i1 = _numbers(g.attrs["index_1"][0])
        i2 = _numbers(g.attrs["index_2"][0])
        rows = [_numbers([r]) for r in g.attrs["values"][0]]
        if v1 in TRANSITION_VARS and v2 in LOAD_VARS:
            pass
        elif v1 in LOAD_VARS and v2 in TRANSITION_VARS:
            i1, i2 = i2, i1
            rows = [list(r) for r in zip(*rows)]
        else:
            raise UtflipError(f"{self.path.name}: table template {g.args} has variables {v1}, {v2}")
        return LibertyTable(tuple(x * self.time_s for x in i1), tuple(x * self.cap_f for x in i2),
                            tuple(tuple(x * self.time_s for x in r) for r in rows))

    def arcs(self, cell: str, pin: str) -> list[TimingArc]:
        """Every timing group of the output pin of the cell (full cell name)."""
        g = self.cell(cell)
        pins = [p for p in g.groups if p.name == "pin" and pin in p.args]
        if not pins:
            raise UtflipError(f"{self.path.name}: cell {cell} has no pin {pin}")
        out = []
        for t in pins[0].subgroups("timing"):
            rise = t.subgroups("cell_rise")
            fall = t.subgroups("cell_fall")
            out.append(TimingArc(cell, pin, t.attr("related_pin") or "", t.attr("timing_type") or "combinational",
                                 t.attr("timing_sense") or "", self._table(rise[0]) if rise else None,
                                 self._table(fall[0]) if fall else None))
        return out

    def arc(self, cell: str, pin: str, related_pin: str) -> TimingArc:
        """The delay arc related_pin -> pin (asynchronous clear/preset arcs left out)."""
        got = [a for a in self.arcs(cell, pin) if a.related_pin == related_pin
               and a.timing_type not in ("clear", "preset") and (a.cell_rise or a.cell_fall)]
        if len(got) != 1:
            raise UtflipError(f"{self.path.name}: {cell} {related_pin} -> {pin}: {len(got)} delay arcs")
        return got[0]
