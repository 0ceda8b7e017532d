"""Reading a Liberty file written by utflip.liberty.writer back into a model.Library (SI units).

Added beside reader.py (which reads one delay arc of a kit library): here every part the writer
writes is read back -- operating point, cells, areas, pins and capacitances (`capacitance` as
Pin.file_capacitance_f), functions, ff groups, timing groups with all their tables (delay,
transition, constraint), minimum pulse widths, leakages and user attributes -- with the file's
units (time_unit, capacitive_load_unit, leakage_power_unit) converted to s, F and W. A round trip
writer -> readback checks the unit conversions number by number.
"""

from __future__ import annotations

import re
from pathlib import Path

from ..errors import UtflipError
from .model import CELL_PREFIX, Cell, FlipFlop, Leakage, Library, OperatingPoint, Pin, Table, Table1, Timing
from .reader import Group, parse

TIME_S = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "10ns": 1e-8, "100ns": 1e-7, "1us": 1e-6}
CAP_F = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
POWER_W = {"1pw": 1e-12, "1nw": 1e-9, "1uw": 1e-6, "1mw": 1e-3}
LOAD_VARIABLES = ("total_output_net_capacitance",)


def floats(vals: list[str]) -> list[float]:
    """The numbers of an attribute's values (each a string of comma- or space-separated numbers)."""
    return [float(x) for v in vals for x in v.replace(",", " ").split()]


class _Units:
    """The file's units as SI factors."""

    def __init__(self, lib: Group) -> None:
        try:
            self.time_s = TIME_S[lib.attr("time_unit").replace(" ", "").lower()]
            cu = lib.attrs["capacitive_load_unit"][0]
            self.cap_f = float(cu[0]) * CAP_F[cu[1].lower()]
            self.power_w = POWER_W[lib.attr("leakage_power_unit").replace(" ", "").lower()]
        except (KeyError, AttributeError, TypeError) as e:
            raise UtflipError(f"library {lib.args}: units not readable ({e})") from None

    def of_variable(self, variable: str) -> float:
        return self.cap_f if variable in LOAD_VARIABLES else self.time_s


def _library_group(path: Path) -> Group:
    groups = parse(Path(path).read_text()).groups
    if len(groups) != 1 or groups[0].name != "library":
        raise UtflipError(f"{path}: not one library group")
    return groups[0]


def operating_point(lib: Group) -> OperatingPoint:
    """The default operating conditions (name like tt_027C_0v80: process before the first '_')."""
    name = lib.attr("default_operating_conditions")
    oc = [g for g in lib.subgroups("operating_conditions") if g.args and g.args[0] == name]
    if not oc:
        raise UtflipError(f"library {lib.args}: no operating_conditions {name!r}")
    return OperatingPoint(name.split("_")[0], float(oc[0].attr("voltage")), float(oc[0].attr("temperature")),
                          lib.attr("utflip_netlist") or "extracted")


def read_table(g: Group, templates: dict[str, Group], units: _Units) -> Table:
    """A 2-D table group (index_1, index_2 and values given in the group; variables from its template)."""
    tpl = templates.get(g.args[0]) if g.args else None
    if tpl is None:
        raise UtflipError(f"table {g.name}: template {g.args} not declared")
    v1, v2 = tpl.attr("variable_1"), tpl.attr("variable_2")
    i1 = [x * units.of_variable(v1) for x in floats(g.attrs["index_1"][0])]
    i2 = [x * units.of_variable(v2) for x in floats(g.attrs["index_2"][0])]
    rows = [floats([r]) for r in g.attrs["values"][0]]
    vals = tuple(tuple(x * units.time_s for x in r) for r in rows)
    return Table(v1, v2, tuple(i1), tuple(i2), vals)


def read_table1(g: Group, templates: dict[str, Group], units: _Units) -> Table1:
    """A one-axis table group (index_1 and values given in the group; the variable from its template)."""
    tpl = templates.get(g.args[0]) if g.args else None
    if tpl is None:
        raise UtflipError(f"table {g.name}: template {g.args} not declared")
    v1 = tpl.attr("variable_1")
    i1 = [x * units.of_variable(v1) for x in floats(g.attrs["index_1"][0])]
    return Table1(v1, tuple(i1), tuple(x * units.time_s for x in floats(g.attrs["values"][0])))


def read_pin(g: Group, templates: dict[str, Group], units: _Units) -> Pin:
    timings, mpw = [], {}
    for t in g.subgroups("timing"):
        if t.attr("timing_type") == "min_pulse_width":
            for kind in ("rise_constraint", "fall_constraint"):
                for sub in t.subgroups(kind):
                    mpw[kind] = read_table1(sub, templates, units)
            continue
        tables = {sub.name: read_table(sub, templates, units) for sub in t.groups if "values" in sub.attrs}
        timings.append(Timing(t.attr("related_pin"), t.attr("timing_type") or "combinational",
                              t.attr("timing_sense"), tables))

    def cap(name: str) -> float | None:
        v = g.attr(name)
        return None if v is None else float(v) * units.cap_f
    return Pin(g.args[0], g.attr("direction"), cap("rise_capacitance"), cap("fall_capacitance"), g.attr("function"),
               g.attr("clock") == "true", tuple(timings), mpw.get("rise_constraint"), mpw.get("fall_constraint"),
               cap("capacitance"))


def read_cell(g: Group, templates: dict[str, Group], units: _Units, user_names: set[str]) -> Cell:
    name = g.args[0]
    ff = None
    if g.subgroups("ff"):
        f = g.subgroups("ff")[0]
        ff = FlipFlop(f.args[0], f.args[1], f.attr("next_state"), f.attr("clocked_on"))
    leak = tuple(Leakage(lk.attr("when"), float(lk.attr("value")) * units.power_w)
                 for lk in g.subgroups("leakage_power"))
    user = {k: float(v[0][0]) for k, v in g.attrs.items() if k in user_names}
    return Cell(name[len(CELL_PREFIX):] if name.startswith(CELL_PREFIX) else name, float(g.attr("area")),
                tuple(read_pin(p, templates, units) for p in g.subgroups("pin")), leak,
                _leak_total(g, units), ff, user)


def _leak_total(g: Group, units: _Units) -> float | None:
    """cell_leakage_power (W), None where the cell has none (left out, leftout.py)."""
    return float(g.attr("cell_leakage_power")) * units.power_w if "cell_leakage_power" in g.attrs else None


def user_attributes(lib: Group, group_type: str = "cell") -> set[str]:
    """Names declared with define(name, group_type, type)."""
    return {v[0] for v in lib.attrs.get("define", []) if len(v) == 3 and v[1] == group_type}


def read_library(path: Path) -> Library:
    """The whole library file as a model.Library (SI units)."""
    lib = _library_group(path)
    units = _Units(lib)
    templates = {g.args[0]: g for g in lib.subgroups("lu_table_template")}
    names = user_attributes(lib)
    cells = tuple(read_cell(c, templates, units, names) for c in lib.subgroups("cell"))
    return Library(operating_point(lib), cells)


def library_name(path: Path) -> str:
    """The name of the library group (without parsing the cells)."""
    m = re.search(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)', Path(path).read_text(), flags=re.M)
    if not m:
        raise UtflipError(f"{path}: no library group")
    return m.group(1)
