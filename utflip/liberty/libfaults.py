"""Planted faults in a Liberty library (issue 14 item 1): proof that the checks catch what a wrong
library looks like.

Each fault goes into a copy of the written library (the model changed, written by writer.py and
read back from that file, as every check reads a library) or into the netlist characterised,
and is judged on one arc by the comparison a clean run uses there, on the clean library too:

- swap_rise_fall: inv_1's cell_rise and cell_fall tables swapped (they differ by far more than
  the tolerance at both operating points);
- unit_1000: inv_1's cell_fall written in ps under the library's ns (its values x 1000);
- length_inv_1: inv_1's nfet with its length doubled in the netlist characterised (its four
  tables measured again at the library's index points);
  each of these judged by the table's worst error at its off-grid midpoints against direct
  ngspice on the clean netlist (entries.py's points and gate, LIBERTY_ENTRY_MAX_PCT);
- hold_as_setup: the setup_rising tables written with the hold_rising values (min for max),
  judged by a setup table against direct searches at its midpoints (the D edge whose clean table
  passes there: UNMET.md U26 lists the setup tables that miss);
- sense_inv_1: inv_1's timing_sense positive_unate, judged by its cell_rise at the midpoints
  against ngspice read as the sense says (the output's rise after the input's fall for
  negative_unate, after its rise for positive_unate: the same transients);
- clock_edge: dfxtp_1's CLK->Q timing_type falling_edge for rising_edge, judged by OpenSTA's
  arrival at the capture D of the mapped design against ngspice's run of it (pathsim.py,
  PATH_ARRIVAL_MAX_PCT), the worse of the two edges;
- length_keeper: the keeper of dfxtp_1 (faults.keeper_of: the device storage-node discovery finds
  restoring the net of the library's smallest 1to0 Qcrit) with its length doubled in the netlist
  characterised; the attribute utflip_qcrit_min_<dir>_fc characterised again (every struck net of
  that direction searched on the faulted netlist), judged against a fresh search at that net on
  the clean netlist (FAULT_TOLERANCE).

A fault is caught when the clean library passes that comparison and the faulted one does not,
both from completed runs; a failed run or a tool error is an error, never a catch.
"""

from __future__ import annotations

import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from .. import spec
from ..errors import UtflipError
from ..gates import liberty_entry_err_pct, liberty_entry_ok, outside_tolerance, path_arrival_ok
from ..kit import Kit
from ..netlist import read_cell
from .combinational import CellWork, arc_tables, cell_layout, run_lines
from .decks import SLEW_FRACTION
from .constraints import Arc as ConstraintArc
from .entries import library_value, search_from
from .function import cell_function
from .model import Cell, Library, Pin, Table, Timing
from .offgrid import interpolate, midpoints
from .readback import read_library
from .runs import LibRunner
from .sequential import Bench, run_items
from .writer import library_text

FAULTS = ("swap_rise_fall", "unit_1000", "length_inv_1", "hold_as_setup", "sense_inv_1", "clock_edge",
          "length_keeper")
INV = "inv_1"
FLOP = "dfxtp_1"


@dataclass(frozen=True)
class LibFault:
    """One planted fault judged: the arc, the clean and faulted values of the comparison (text),
    the tolerance, and whether the clean run passed and the faulted one did not."""

    fault: str
    arc: str
    clean: str
    faulted: str
    tolerance: str
    clean_passed: bool
    faulted_failed: bool

    @property
    def caught(self) -> bool:
        return self.clean_passed and self.faulted_failed

    def line(self) -> str:
        return (f"fault={self.fault} arc={self.arc} clean={self.clean} faulted={self.faulted} "
                f"tolerance={self.tolerance} clean_run={'pass' if self.clean_passed else 'FAIL'} "
                f"caught={'yes' if self.caught else 'no'}")


# -- changing a library ---------------------------------------------------------------------------
def _cell(lib: Library, name: str) -> Cell:
    for c in lib.cells:
        if c.name == name:
            return c
    raise UtflipError(f"the library has no cell {name}")


def with_cell(lib: Library, cell: Cell) -> Library:
    return replace(lib, cells=tuple(cell if c.name == cell.name else c for c in lib.cells))


def with_timing(cell: Cell, pin: str, index: int, timing: Timing) -> Cell:
    pins = []
    for p in cell.pins:
        if p.name == pin:
            ts = list(p.timings)
            ts[index] = timing
            p = replace(p, timings=tuple(ts))
        pins.append(p)
    return replace(cell, pins=tuple(pins))


def _pin(cell: Cell, name: str) -> Pin:
    return next(p for p in cell.pins if p.name == name)


def through_file(lib: Library, work: Path, name: str) -> tuple[Library, Path]:
    """The library written to work/name.lib and read back (as every check reads one)."""
    path = Path(work) / f"{name}.lib"
    path.write_text(library_text(lib))
    return read_library(path), path


def planted_library(lib: Library, fault: str) -> Library:
    """The library with a fault that changes only its text (not the netlist ones)."""
    inv = _cell(lib, INV)
    out_pin = next(p for p in inv.pins if p.direction == "output")
    t = out_pin.timings[0]
    if fault == "swap_rise_fall":
        tabs = dict(t.tables, cell_rise=t.tables["cell_fall"], cell_fall=t.tables["cell_rise"])
        return with_cell(lib, with_timing(inv, out_pin.name, 0, replace(t, tables=tabs)))
    if fault == "unit_1000":
        f = t.tables["cell_fall"]
        tabs = dict(t.tables, cell_fall=replace(f, values=tuple(tuple(v * 1000.0 for v in r) for r in f.values)))
        return with_cell(lib, with_timing(inv, out_pin.name, 0, replace(t, tables=tabs)))
    if fault == "sense_inv_1":
        return with_cell(lib, with_timing(inv, out_pin.name, 0, replace(t, timing_sense="positive_unate")))
    flop = _cell(lib, FLOP)
    if fault == "clock_edge":
        q = _pin(flop, "Q")
        k = next(i for i, tm in enumerate(q.timings) if tm.timing_type == "rising_edge")
        return with_cell(lib, with_timing(flop, "Q", k, replace(q.timings[k], timing_type="falling_edge")))
    if fault == "hold_as_setup":
        d = _pin(flop, "D")
        ks = {tm.timing_type: i for i, tm in enumerate(d.timings)}
        hold = d.timings[ks["hold_rising"]]
        k = ks["setup_rising"]
        return with_cell(lib, with_timing(flop, "D", k, replace(d.timings[k], tables=dict(hold.tables))))
    raise UtflipError(f"fault {fault!r} is not a change of the library's text")


# -- the comparisons --------------------------------------------------------------------------------
@dataclass(frozen=True)
class Harness:
    """What the faults share: kit, run cache, the clean library (read from its file) and its path,
    the design mapped for the path check, worker count, a scratch folder."""

    kit: Kit
    cache_path: Path
    clean: Library
    clean_path: Path
    design: Path
    jobs: int
    work: Path


def _inv_work(h: Harness, lengths_x: tuple[tuple[str, float], ...] = ()) -> tuple[CellWork, object]:
    net = read_cell(h.kit.cell_spice, INV)
    w = CellWork(h.kit, Path(h.cache_path), INV, h.clean.op, cell_layout(h.kit, net, h.clean.op, h.cache_path),
                 lengths_x=lengths_x)
    return w, cell_function(net).arcs()[0]


def inv_midpoint_values(h: Harness) -> list[tuple[float, float, dict[str, float]]]:
    """(transition s, load F, {table: ngspice value}) at every off-grid midpoint of inv_1's clean
    tables, on the clean netlist."""
    t = next(p for p in _cell(h.clean, INV).pins if p.direction == "output").timings[0].tables["cell_rise"]
    w, arc = _inv_work(h)
    rows, _ = run_lines(w, [(arc, tuple((s, c) for c in midpoints(t.index_2))) for s in midpoints(t.index_1)], h.jobs)
    out = []
    for p in (p for row in rows for p in row):
        v = {n: p.value(n) for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        # the output's rising 50 % crossing after the input's rising one (a positive_unate reading of
        # this negative arc): the output rises only after the input's fall, ramp + wait later
        v["cell_rise_after_input_rise"] = p.cell_rise_s + p.transition_s / SLEW_FRACTION + p.wait_s
        out.append((p.transition_s, p.load_f, v))
    return out


def table_worst(table: Table, name: str, points) -> float:
    """The table's worst error (%) against the ngspice values at the points (entries' gate)."""
    return max(liberty_entry_err_pct(interpolate(table, s, c), v[name], s) for s, c, v in points)


def _inv_tables(lib: Library) -> dict[str, Table]:
    return next(p for p in _cell(lib, INV).pins if p.direction == "output").timings[0].tables


def judge_inv(fault: str, clean: Library, faulted: Library, points) -> LibFault:
    """The inv_1 table whose clean run passes and whose faulted error is largest."""
    ct, ft = _inv_tables(clean), _inv_tables(faulted)
    errs = {n: (table_worst(ct[n], n, points), table_worst(ft[n], n, points)) for n in ct}
    passing = {n: e for n, e in errs.items() if liberty_entry_ok(e[0])}
    name = max(passing or errs, key=lambda n: (passing or errs)[n][1])
    c, f = errs[name]
    return LibFault(fault, f"{INV} A->Y {name} at its {len(points)} midpoints", f"{c:.2f}%", f"{f:.4g}%",
                    f"{spec.LIBERTY_ENTRY_MAX_PCT:g}%", liberty_entry_ok(c), not liberty_entry_ok(f))


def judge_sense(clean: Library, faulted: Library, points) -> LibFault:
    """inv_1's cell_rise against ngspice read as each library's timing_sense says: the output's
    rise after the input's fall (negative_unate) or after its rise (positive_unate), on the same
    transients (the arc's run ramps the input up, waits, ramps it down)."""
    def worst(lib: Library) -> float:
        t = next(p for p in _cell(lib, INV).pins if p.direction == "output").timings[0]
        key = "cell_rise" if t.timing_sense == "negative_unate" else "cell_rise_after_input_rise"
        return max(liberty_entry_err_pct(interpolate(t.tables["cell_rise"], s, c), v[key], s) for s, c, v in points)
    c, f = worst(clean), worst(faulted)
    return LibFault("sense_inv_1", f"{INV} A->Y cell_rise read by its timing_sense at its {len(points)} midpoints",
                    f"{c:.2f}%", f"{f:.4g}%", f"{spec.LIBERTY_ENTRY_MAX_PCT:g}%", liberty_entry_ok(c), not liberty_entry_ok(f))


def inv_length_library(h: Harness) -> Library:
    """inv_1's tables measured again with its nfet's length doubled, at the clean index points."""
    net = read_cell(h.kit.cell_spice, INV)
    nfet = next(d.name for d in net.devices if d.kind == "nfet")
    w, arc = _inv_work(h, ((nfet, 2.0),))
    out = next(p for p in _cell(h.clean, INV).pins if p.direction == "output")
    t = out.timings[0]
    idx = t.tables["cell_rise"]
    rows, _ = run_lines(w, [(arc, tuple((s, c) for c in idx.index_2)) for s in idx.index_1], h.jobs)
    tabs = arc_tables(rows, idx.index_1, idx.index_2)
    return with_cell(h.clean, with_timing(_cell(h.clean, INV), out.name, 0, replace(t, tables=tabs)))


def judge_hold_as_setup(h: Harness, faulted: Library) -> LibFault:
    """A setup table at its midpoints against direct searches: the D edge whose clean table passes."""
    flop = _cell(h.clean, FLOP)
    net = read_cell(h.kit.cell_spice, FLOP)
    bench = Bench(h.kit, net, h.clean.op, cell_layout(h.kit, net, h.clean.op, h.cache_path))
    clk_q = next(tm for tm in _pin(flop, "Q").timings if tm.timing_type == "rising_edge").tables["cell_rise"]
    load = (clk_q.index_2[0] * clk_q.index_2[-1]) ** 0.5
    setup = lambda lib: next(tm for tm in _pin(_cell(lib, FLOP), "D").timings if tm.timing_type == "setup_rising")  # noqa: E731
    arcs = {e: [ConstraintArc("setup", e, d, c, load) for c in midpoints(setup(h.clean).tables[f"{e}_constraint"].index_1)
                for d in midpoints(setup(h.clean).tables[f"{e}_constraint"].index_2)] for e in ("fall", "rise")}
    items = [(search_from, (bench, a, library_value(flop, a)), 15.0) for e in arcs for a in arcs[e]]
    got, _ = run_items(LibRunner(h.kit, Path(h.cache_path)), items, h.jobs)
    found = dict(zip([a for e in arcs for a in arcs[e]], got))
    res = {}
    for e, arcs_e in arcs.items():
        def worst(lib):
            t = setup(lib).tables[f"{e}_constraint"]
            return max(liberty_entry_err_pct(interpolate(t, a.clk_transition_s, a.d_transition_s), found[a].value_s,
                                             min(a.clk_transition_s, a.d_transition_s)) for a in arcs_e)
        res[e] = (worst(h.clean), worst(faulted))
    e = next((e for e in res if liberty_entry_ok(res[e][0])), "fall")
    c, f = res[e]
    return LibFault("hold_as_setup", f"{FLOP} setup_rising {e}_constraint at its 4 midpoints", f"{c:.2f}%", f"{f:.4g}%",
                    f"{spec.LIBERTY_ENTRY_MAX_PCT:g}%", liberty_entry_ok(c), not liberty_entry_ok(f))


def path_errors(h: Harness, lib_path: Path, tag: str) -> tuple[float, str]:
    """The worse |error| (%) of OpenSTA's arrival at the capture D (rise, fall) against ngspice on
    the design mapped onto the library, and the text of both."""
    from .flow import map_design
    from .pathsim import compare_path
    mapped = map_design(lib_path, h.design, h.work / f"map_{tag}")
    cmp = compare_path(lib_path, mapped.netlist, h.clean.op, h.kit, h.cache_path, netlist=h.clean.op.netlist)
    worst = max((abs(e.err_pct) for e in (cmp.rise, cmp.fall)), default=float("nan"))
    return worst, "/".join(f"{e.err_pct:+.2f}%" for e in (cmp.rise, cmp.fall))


def judge_path(h: Harness, fault: str, faulted_path: Path, arc: str) -> LibFault:
    c, ct = path_errors(h, h.clean_path, "clean")
    f, ft = path_errors(h, faulted_path, fault)
    return LibFault(fault, arc, ct, ft, f"{spec.PATH_ARRIVAL_MAX_PCT:g}%", path_arrival_ok(c), not path_arrival_ok(f))


def judge_keeper(h: Harness) -> LibFault:
    """The keeper of the net of the library's smallest Qcrit (1to0 first, else a direction whose
    keeper storage-node discovery finds: at 0.8 V the 0to1 minimum's keeper moves that minimum by
    under 1 %, the 1to0 one's by 11 %) with its length doubled: the attribute characterised again on the faulted
    netlist (every struck net of the direction), clean and faulted against a fresh search at that
    net on the clean netlist."""
    from ..cellmodel import latch_of, load_cell_model
    from ..characterise import layout_of
    from ..faults import keeper_of
    from ..model import Corner
    from ..runner import CellModel, Engine
    from ..search import SearchSettings, search_qcrit
    from .seu import seu_minima
    op, flop = h.clean.op, _cell(h.clean, FLOP)
    model = load_cell_model(h.kit, FLOP)
    engine = Engine(h.kit, Path(h.cache_path), layout=layout_of(h.kit, FLOP, h.cache_path, op.netlist))
    corner, settings = Corner(op.process, op.vdd_v, op.temp_c), SearchSettings()
    for d, m in sorted(seu_minima(h.kit, op, h.cache_path, h.jobs).items(), key=lambda x: x[0] != "1to0"):
        latch = latch_of(model, m.net)
        try:
            keeper = keeper_of(model, latch, m.net, d)
        except UtflipError:
            continue
        attr = flop.user_attributes[m.attribute]
        fresh = search_qcrit(engine, model, latch, m.net, d, corner, settings)
        devices = tuple(replace(x, l_um=2 * x.l_um) if x.name == keeper else x for x in model.cell.devices)
        fm = CellModel(replace(model.cell, devices=devices), model.roles, model.latches)
        got = [search_qcrit(engine, fm, lt, sp.net, d, corner, settings) for lt in fm.latches for sp in lt.struck_points]
        bad = [r for r in [fresh, *got] if r.status in ("failed", "unwritable", "non_monotonic")]
        if bad:
            raise UtflipError(f"length_keeper: {bad[0].net} {d} {bad[0].status}: no verdict")
        faulted_attr = min(r.qcrit_fc for r in got if r.status == "ok")
        return LibFault("length_keeper", f"{FLOP} {m.attribute} (keeper {keeper} of {m.net}, L doubled)",
                        f"{attr:.4g}fC", f"{faulted_attr:.4g}fC (fresh search {fresh.qcrit_fc:.4g}fC)",
                        f"{spec.FAULT_TOLERANCE:.0%}", not outside_tolerance(fresh.qcrit_fc, attr),
                        outside_tolerance(fresh.qcrit_fc, faulted_attr))
    raise UtflipError(f"length_keeper: no keeper found for the nets of {FLOP}'s smallest Qcrit")


# -- the harness -------------------------------------------------------------------------------------
def plant_one(h: Harness, fault: str, inv_points: list | None) -> LibFault:
    """Plant one fault and judge it (module doc)."""
    if fault not in FAULTS:
        raise UtflipError(f"unknown Liberty fault {fault!r}: faults are {', '.join(FAULTS)}")
    if fault == "length_keeper":
        return judge_keeper(h)
    if fault == "length_inv_1":
        faulted, _ = through_file(inv_length_library(h), h.work, fault)
        return judge_inv(fault, h.clean, faulted, inv_points)
    faulted, path = through_file(planted_library(h.clean, fault), h.work, fault)
    if fault in ("swap_rise_fall", "unit_1000"):
        return judge_inv(fault, h.clean, faulted, inv_points)
    if fault == "sense_inv_1":
        return judge_sense(h.clean, faulted, inv_points)
    if fault == "hold_as_setup":
        return judge_hold_as_setup(h, faulted)
    return judge_path(h, fault, path, f"{FLOP} CLK->Q timing_type, STA arrival at the capture D (rise/fall)")


def run_liberty_faults(kit: Kit, lib_path: Path, faults: tuple[str, ...], design: Path, cache_path: Path,
                       jobs: int) -> tuple[int, int]:
    """Plant each fault into the library at lib_path; one line each, then
    'faults planted=<n> caught=<k>'; (planted, caught)."""
    clean = read_library(Path(lib_path))
    names = {c.name for c in clean.cells}
    if not {INV, FLOP} <= names:
        raise UtflipError(f"{Path(lib_path).name}: the Liberty faults need {INV} and {FLOP} in the library")
    caught = 0
    with tempfile.TemporaryDirectory(prefix="utflip-libfaults-") as tmp:
        h = Harness(kit, Path(cache_path), clean, Path(lib_path), Path(design), jobs, Path(tmp))
        inv_points = inv_midpoint_values(h) if set(faults) & set(FAULTS[:3] + ("sense_inv_1",)) else None
        for f in faults:
            r = plant_one(h, f, inv_points)
            caught += r.caught
            print(r.line(), flush=True)
    print(f"faults planted={len(faults)} caught={caught}", flush=True)
    return len(faults), caught
