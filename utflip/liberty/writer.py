"""Writing a model.Library (SI units) as Liberty text in the kit's conventions (sky130_fd_sc_hd).

Units in the file: time ns, capacitance pF, leakage nW, voltage V (the kit's: time_unit "1ns",
capacitive_load_unit(1, "pf"), leakage_power_unit "1nW"). Every number is printed with NUMBER_DIGITS
significant digits (%g: a small value keeps its digits, never rounded to 0). What the readers need
and the kit does: every library-level attribute before the first cell, every user attribute
declared with define(...), every `function` quoted, no newline inside a quoted value (the rows of
values(...) are split across lines by a backslash outside the quotes), each table with its own
index_1/index_2, one lu_table_template per distinct (variables, sizes), `ff` groups with
next_state and clocked_on, pg_pins as the kit writes them.
"""

from __future__ import annotations

from pathlib import Path

from .. import spec
from .model import Cell, Leakage, Library, Pin, Table, Table1, Timing

NUMBER_DIGITS = 7                  # significant digits of every number written (the kit's tables hold 7)
NS_PER_S = 1e9                     # time_unit "1ns"
PF_PER_F = 1e12                    # capacitive_load_unit(1, "pf")
NW_PER_W = 1e9                     # leakage_power_unit "1nW"
DELAY_THRESHOLD_PCT = spec.LIBERTY_DELAY_THRESHOLD_PCT  # input/output_threshold_pct_rise/fall
SLEW_THRESHOLDS_PCT = spec.LIBERTY_SLEW_THRESHOLDS_PCT  # slew_lower/upper_threshold_pct_rise/fall
SLEW_DERATE = 1.0                  # slew_derate_from_library: the tables hold the 20-80 % time itself
# The criterion of the setup and hold tables (the issue's: CLK->Q degraded by 10 %), written in each
# constraint timing group as the kit does (violation_delay_degrade_pct).
VIOLATION_DELAY_DEGRADE_PCT = spec.VIOLATION_DELAY_DEGRADE_PCT
CAPACITANCE_VARS = ("total_output_net_capacitance",)   # table variables in F (all others: s)
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "removal_rising")
LIBRARY_DEFINES = ("define(utflip_netlist, library, string);",
                   "define(violation_delay_degrade_pct, timing, string);")
# The kit's pg_pins of every sky130_fd_sc_hd cell: (name, pg_type, extra attributes).
PG_PINS = (
    ("VGND", "primary_ground", (("related_bias_pin", "VNB"),)),
    ("VNB", "pwell", (("physical_connection", "device_layer"),)),
    ("VPB", "nwell", (("physical_connection", "device_layer"),)),
    ("VPWR", "primary_power", (("related_bias_pin", "VPB"),)),
)
# Template names in the kit's style for the variable pairs it uses; others get tbl_<k>_<n1>_<n2>.
_TEMPLATE_NAMES = {
    ("input_net_transition", "total_output_net_capacitance"): "del_1_{n1}_{n2}",
    ("total_output_net_capacitance", "input_net_transition"): "del_2_{n1}_{n2}",
    ("related_pin_transition", "constrained_pin_transition"): "vio_{n1}_{n2}_1",
    ("constrained_pin_transition", "related_pin_transition"): "vio_{n1}_{n2}_2",
    ("related_pin_transition", ""): "constraint_{n1}_0_1",
}
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
               "fall_constraint")
IND = "    "


def num(x: float) -> str:
    """A number as written: NUMBER_DIGITS significant digits, no '-0'."""
    s = f"{x:.{NUMBER_DIGITS}g}"
    return "0" if s in ("-0", "0") else s


def q(s: str) -> str:
    """A quoted Liberty string (no newline or quote may be inside)."""
    if "\n" in s or '"' in s:
        raise ValueError(f"a Liberty string may hold no newline or quote: {s!r}")
    return f'"{s}"'


def _scale(variable: str) -> float:
    """File units per SI unit of a table variable (pF per F for loads, ns per s otherwise)."""
    return PF_PER_F if variable in CAPACITANCE_VARS else NS_PER_S


def template_key(t: Table | Table1) -> tuple[str, str, int, int]:
    """(variable_1, variable_2, n1, n2); a one-axis table's variable_2 is '' and n2 0."""
    if isinstance(t, Table1):
        return (t.variable_1, "", len(t.index_1), 0)
    return (t.variable_1, t.variable_2, len(t.index_1), len(t.index_2))


def _pulse_tables(pin: Pin) -> list[Table1]:
    return [t for t in (pin.min_pulse_width_high, pin.min_pulse_width_low) if t is not None]


def _tables(lib: Library) -> list[Table | Table1]:
    return [t for c in lib.cells for p in c.pins
            for t in [*(t for tm in p.timings for t in tm.tables.values()), *_pulse_tables(p)]]


def template_names(lib: Library) -> dict[tuple[str, str, int, int], str]:
    """One lu_table_template name per distinct (variable_1, variable_2, n1, n2) of the library."""
    out: dict[tuple[str, str, int, int], str] = {}
    for t in _tables(lib):
        key = template_key(t)
        if key not in out:
            fmt = _TEMPLATE_NAMES.get(key[:2], "tbl_" + str(len(out) + 1) + "_{n1}_{n2}")
            out[key] = fmt.format(n1=key[2], n2=key[3])
    return out


def _template_lines(key: tuple[str, str, int, int], name: str) -> list[str]:
    v1, v2, n1, n2 = key
    if not n2:
        return [f"lu_table_template ({q(name)}) {{", f"{IND}variable_1 : {q(v1)};",
                f"{IND}index_1({q(', '.join(str(k + 1) for k in range(n1)))});", "}"]
    return [f"lu_table_template ({q(name)}) {{",
            f"{IND}variable_1 : {q(v1)};", f"{IND}variable_2 : {q(v2)};",
            f"{IND}index_1({q(', '.join(str(k + 1) for k in range(n1)))});",
            f"{IND}index_2({q(', '.join(str(k + 1) for k in range(n2)))});", "}"]


def user_attribute_names(lib: Library) -> list[str]:
    return sorted({k for c in lib.cells for k in c.user_attributes})


def header_lines(lib: Library) -> list[str]:
    """Everything of the library group before its first cell."""
    op = lib.op
    lo, hi = SLEW_THRESHOLDS_PCT
    out = [*LIBRARY_DEFINES, *(f"define({k}, cell, float);" for k in user_attribute_names(lib)),
           'technology("cmos");', 'delay_model : "table_lookup";', 'time_unit : "1ns";', 'voltage_unit : "1V";',
           'leakage_power_unit : "1nW";', 'current_unit : "1mA";', 'pulling_resistance_unit : "1kohm";',
           'capacitive_load_unit(1, "pf");', f"utflip_netlist : {q(op.netlist)};",
           f"nom_process : {num(1.0)};", f"nom_temperature : {num(op.temp_c)};", f"nom_voltage : {num(op.vdd_v)};"]
    for edge in ("rise", "fall"):
        out += [f"input_threshold_pct_{edge} : {num(DELAY_THRESHOLD_PCT)};",
                f"output_threshold_pct_{edge} : {num(DELAY_THRESHOLD_PCT)};",
                f"slew_lower_threshold_pct_{edge} : {num(lo)};", f"slew_upper_threshold_pct_{edge} : {num(hi)};"]
    out += [f"slew_derate_from_library : {num(SLEW_DERATE)};",
            f"default_operating_conditions : {q(op.name)};",
            f"operating_conditions ({q(op.name)}) {{", f"{IND}process : {num(1.0)};",
            f"{IND}temperature : {num(op.temp_c)};", f"{IND}voltage : {num(op.vdd_v)};",
            f'{IND}tree_type : "balanced_tree";', "}"]
    for net, v in (("VGND", 0.0), ("VNB", 0.0), ("VPB", op.vdd_v), ("VPWR", op.vdd_v)):
        out.append(f"voltage_map({q(net)}, {num(v)});")
    for key, name in template_names(lib).items():
        out += _template_lines(key, name)
    return out


def table_lines(kind: str, t: Table, template: str) -> list[str]:
    """A table group: index_1, index_2 and one quoted row per index_1 point, in file units (ns, pF)."""
    s1, s2, sv = _scale(t.variable_1), _scale(t.variable_2), NS_PER_S
    rows = [q(", ".join(num(v * sv) for v in row)) for row in t.values]
    out = [f"{kind} ({q(template)}) {{",
           f"{IND}index_1({q(', '.join(num(x * s1) for x in t.index_1))});",
           f"{IND}index_2({q(', '.join(num(x * s2) for x in t.index_2))});"]
    if len(rows) == 1:
        return out + [f"{IND}values({rows[0]});", "}"]
    out.append(f"{IND}values({rows[0]}, \\")
    out += [f"{IND}{IND}{r}, \\" for r in rows[1:-1]]
    return out + [f"{IND}{IND}{rows[-1]});", "}"]


def timing_lines(tm: Timing, names: dict[tuple[str, str, int, int], str]) -> list[str]:
    out = ["timing () {", f"{IND}related_pin : {q(tm.related_pin)};", f"{IND}timing_type : {q(tm.timing_type)};"]
    if tm.timing_sense:
        out.append(f"{IND}timing_sense : {q(tm.timing_sense)};")
    if tm.timing_type in CONSTRAINT_TYPES:
        out.append(f"{IND}violation_delay_degrade_pct : {num(VIOLATION_DELAY_DEGRADE_PCT)};")
    for kind in sorted(tm.tables, key=lambda k: TABLE_NAMES.index(k) if k in TABLE_NAMES else len(TABLE_NAMES)):
        t = tm.tables[kind]
        out += [IND + ln for ln in table_lines(kind, t, names[template_key(t)])]
    return out + ["}"]


def _mpw_lines(pin: Pin, names: dict[tuple[str, str, int, int], str]) -> list[str]:
    """The minimum pulse widths of a clock pin as the kit writes them: a min_pulse_width timing group
    (rise_constraint: the high pulse, fall_constraint: the low pulse), one-axis tables over the
    pin's own transition (related_pin_transition, ns)."""
    out = ["timing () {", f"{IND}related_pin : {q(pin.name)};", f'{IND}timing_type : "min_pulse_width";']
    for kind, t in (("rise_constraint", pin.min_pulse_width_high), ("fall_constraint", pin.min_pulse_width_low)):
        if t is not None:
            out += [f"{IND}{kind} ({q(names[template_key(t)])}) {{",
                    f"{IND}{IND}index_1({q(', '.join(num(x * NS_PER_S) for x in t.index_1))});",
                    f"{IND}{IND}values({q(', '.join(num(v * NS_PER_S) for v in t.values))});", f"{IND}}}"]
    return out + ["}"]


def pin_lines(pin: Pin, names: dict[tuple[str, str, int, int], str]) -> list[str]:
    out = [f"pin ({q(pin.name)}) {{", f"{IND}direction : {q(pin.direction)};"]
    if pin.direction == "input":
        out.append(f"{IND}clock : {q('true' if pin.clock else 'false')};")
    if pin.capacitance_f is not None:
        out.append(f"{IND}capacitance : {num(pin.capacitance_f * PF_PER_F)};")
    for attr, c in (("rise_capacitance", pin.rise_capacitance_f), ("fall_capacitance", pin.fall_capacitance_f)):
        if c is not None:
            out.append(f"{IND}{attr} : {num(c * PF_PER_F)};")
    if pin.function is not None:
        out.append(f"{IND}function : {q(pin.function)};")
    if pin.direction == "output":
        out.append(f'{IND}power_down_function : "(!VPWR + VGND)";')
    out += [f'{IND}related_ground_pin : "VGND";', f'{IND}related_power_pin : "VPWR";']
    for tm in pin.timings:
        out += [IND + ln for ln in timing_lines(tm, names)]
    if _pulse_tables(pin):
        out += [IND + ln for ln in _mpw_lines(pin, names)]
    return out + ["}"]


def _leakage_lines(lk: Leakage) -> list[str]:
    out = ["leakage_power () {", f"{IND}value : {num(lk.power_w * NW_PER_W)};"]
    if lk.when is not None:
        out.append(f"{IND}when : {q(lk.when)};")
    return out + ["}"]


def cell_lines(cell: Cell, names: dict[tuple[str, str, int, int], str]) -> list[str]:
    out = [f"cell ({q(cell.full_name)}) {{", f"{IND}area : {num(cell.area_um2)};"]
    if cell.cell_leakage_w is not None:     # None: left out (leftout.py)
        out.append(f"{IND}cell_leakage_power : {num(cell.cell_leakage_w * NW_PER_W)};")
    out += [f"{IND}{k} : {num(v)};" for k, v in sorted(cell.user_attributes.items())]
    for lk in cell.leakages:
        out += [IND + ln for ln in _leakage_lines(lk)]
    if cell.ff is not None:
        out += [f"{IND}ff ({q(cell.ff.iq)}, {q(cell.ff.iqn)}) {{",
                f"{IND}{IND}clocked_on : {q(cell.ff.clocked_on)};",
                f"{IND}{IND}next_state : {q(cell.ff.next_state)};", f"{IND}}}"]
    for name, pg_type, extra in PG_PINS:
        out += [f"{IND}pg_pin ({q(name)}) {{", f"{IND}{IND}pg_type : {q(pg_type)};",
                *(f"{IND}{IND}{k} : {q(v)};" for k, v in extra), f"{IND}{IND}voltage_name : {q(name)};", f"{IND}}}"]
    for pin in cell.pins:
        out += [IND + ln for ln in pin_lines(pin, names)]
    return out + ["}"]


def library_text(lib: Library) -> str:
    """The whole Liberty file of the library."""
    names = template_names(lib)
    out = [f"library ({q(lib.name)}) {{", *(IND + ln for ln in header_lines(lib))]
    for cell in lib.cells:
        out.append("")
        out += [IND + ln for ln in cell_lines(cell, names)]
    return "\n".join(out + ["}", ""])


def library_path(lib: Library, out_dir: Path) -> Path:
    """<out_dir>/<library name>.lib, e.g. utflip_sky130_fd_sc_hd__tt_027C_0v80.lib."""
    return Path(out_dir) / f"{lib.name}.lib"


def write_library(lib: Library, out_dir: Path) -> Path:
    """Write the library into out_dir (created if missing); return the file's path."""
    path = library_path(lib, out_dir)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(lib))
    return path
