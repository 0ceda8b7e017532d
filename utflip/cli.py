"""The utflip command line: nodes, qcrit, characterise, validate, playback, liberty, libcheck, libkit,
drivers, glitch, report."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path
from typing import TYPE_CHECKING

from .cache import RunCache, default_cache_path
from .cellmodel import latch_of, load_cell_model
from .errors import UtflipError
from .kit import find_kit
from .model import DIRECTIONS, Corner
from .roles import known_cells
from .tables import FAILURES
from . import spec

if TYPE_CHECKING:
    from .validation_report import Judged

ENGINES = ("ngspice", "solver", "surrogate")


class _Parser(argparse.ArgumentParser):
    def error(self, message: str) -> None:  # one line, no usage block
        raise UtflipError(f"{message} (see '{self.prog} --help')")


def parse_vdd_grid(text: str) -> list[float]:
    """'0.7:1.5:0.1' or '0.7,1.0' -> volts, each within spec.VDD_RANGE_V."""
    try:
        if ":" in text:
            a, b, s = (float(x) for x in text.split(":"))
            if s <= 0 or b < a:
                raise ValueError
            n = int(round((b - a) / s))
            vals = [round(a + k * s, 6) for k in range(n + 1)]
        else:
            vals = [float(x) for x in text.split(",")]
    except ValueError:
        raise UtflipError(f"bad voltage grid {text!r}: use START:STOP:STEP or V1,V2,... in volts") from None
    lo, hi = spec.VDD_RANGE_V
    bad = [v for v in vals if not lo <= v <= hi]
    if bad:
        raise UtflipError(f"supply {bad[0]:g} V is outside {lo:g}-{hi:g} V")
    return vals


def parse_temps(text: str) -> list[float]:
    try:
        vals = [float(x) for x in text.split(",")]
    except ValueError:
        raise UtflipError(f"bad temperature list {text!r}: use T1,T2,... in C") from None
    lo, hi = spec.TEMP_RANGE_C
    bad = [t for t in vals if not lo <= t <= hi]
    if bad:
        raise UtflipError(f"temperature {bad[0]:g} C is outside {lo:g}..{hi:g} C")
    return vals


def _check_engine(name: str) -> None:
    from .engines import AVAILABLE
    if name not in AVAILABLE:
        raise UtflipError(f"engine {name!r} is not available in this release: use --engine "
                          f"{' or '.join(AVAILABLE)}")


def _cache(args: argparse.Namespace) -> Path:
    # absolute: Magic extracts in a folder of its own beside the cache
    path = (Path(args.cache) if args.cache else default_cache_path()).resolve()
    RunCache(path)  # a clear error now for a read-only, corrupt or foreign cache
    return path


def _settings(args: argparse.Namespace):
    from .search import SearchSettings
    if not 0 < args.resolution < 0.5:
        raise UtflipError("--resolution is relative and must be between 0 and 0.5 (e.g. 0.01)")
    if args.qmax <= 0:
        raise UtflipError("--qmax must be positive (fC)")
    return SearchSettings(resolution=args.resolution, q_max_fc=args.qmax, tmax_s=args.tmax_ps * 1e-12)


def _rows_on(netlist: str | None, rows: list) -> list:
    """rows, after checking that each was made on netlist (None: any)."""
    other = [r for r in rows if netlist is not None and r.netlist != netlist]
    if other:
        raise UtflipError(f"{len(other)} rows were made on the {other[0].netlist} netlist, not {netlist}")
    return rows


def cmd_nodes(args: argparse.Namespace) -> int:
    model = load_cell_model(find_kit(), args.cell)
    print(f"{model.cell.name}: {len(model.latches)} latch(es)")
    for latch in model.latches:
        print(f"latch {'/'.join(latch.storage_nodes)}  holds while {latch.hold_text}")
        for sp in latch.struck_points:
            kind = "storage" if sp.net in latch.storage_nodes else "stack"
            print(f"  {sp.net:14s} {kind:8s} nfet drains: {','.join(sp.nfets) or '-':12s} "
                  f"pfet drains: {','.join(sp.pfets) or '-':12s} directions: {' '.join(sp.directions) or '-'}"
                  + (f"  (held at {sp.tied_to} in functional mode)" if sp.tied_to else ""))
    return 0


def cmd_qcrit(args: argparse.Namespace) -> int:
    from .engines import check_netlist, layout_for, make_engine
    from .search import search_qcrit
    kit = find_kit()
    _check_engine(args.engine)
    check_netlist(args.engine, args.netlist)
    kit.check_corner(args.corner)
    model = load_cell_model(kit, args.cell)
    latch = latch_of(model, args.node)
    if args.dir not in latch.point(args.node).directions:
        raise UtflipError(f"{args.node} has no {'NMOS' if args.dir == '1to0' else 'PMOS'} drain in its latch: "
                          f"directions are {' '.join(latch.point(args.node).directions)}")
    vdd = parse_vdd_grid(str(args.vdd))[0]
    temp = parse_temps(str(args.temp))[0]
    settings = _settings(args)
    cache = _cache(args)
    layout = layout_for(args.netlist, kit, model.cell, cache.parent)  # Magic's extraction, cached beside the runs
    engine = make_engine(args.engine, kit, cache, layout)
    r = search_qcrit(engine, model, latch, args.node, args.dir, Corner(args.corner, vdd, temp), settings)
    print(f"cell={r.cell} node={r.net} dir={r.direction} hold={r.hold.replace(' ', ',')} "
          f"vdd_V={vdd:g} temp_C={temp:g} corner={args.corner} bit={r.bit} "
          f"resolution_fC={'' if r.resolution_fc is None else f'{r.resolution_fc:.4g}'} "
          f"extrapolated={'true' if r.corner.extrapolated else 'false'} "
          f"engine={args.engine} netlist={args.netlist} simulated={engine.simulated} cached={engine.cached}" + (f" note={r.message!r}" if r.message else ""))
    q = "" if r.qcrit_fc is None else f"{r.qcrit_fc:.6g}"
    print(f"qcrit_fC={q} status={r.status} n_transients={r.n_transients}")
    return 1 if r.status in FAILURES else 0


def cmd_characterise(args: argparse.Namespace) -> int:
    from .characterise import run_searches, tasks_for, write_tables
    kit = find_kit()
    if args.engine != "surrogate":
        _check_engine(args.engine)
    from .engines import check_netlist
    for e in (("solver", "ngspice") if args.engine == "surrogate" else (args.engine,)):
        check_netlist(e, args.netlist)
    kit.check_corner(args.corner)
    cells = args.cells or known_cells()
    for c in cells:
        load_cell_model(kit, c)
    vdds = parse_vdd_grid(args.vdd)
    temps = parse_temps(args.temp)
    settings = _settings(args)
    cache = _cache(args)
    corners = [Corner(args.corner, v, t) for v in vdds for t in temps]
    if args.engine == "surrogate":
        from .surrogate import holdout_points
        for c in cells:  # a grid without room for holdout points: refused before anything runs
            holdout_points(vdds, temps, c)
    tasks = tasks_for(kit, cells, corners)
    print(f"utflip: {len(tasks)} searches ({len(cells)} cells, {len(corners)} corners) by {args.engine} on "
          f"{args.jobs} workers, resolution {settings.resolution:.2%}, cache {cache}", file=sys.stderr)
    if any(c.extrapolated for c in corners):
        print(f"utflip: note: temperatures below {spec.MODEL_RANGE_C[0]:g} C or above "
              f"{spec.MODEL_RANGE_C[1]:g} C extrapolate the sky130 models",
              file=sys.stderr)
    out = Path(args.out)
    if args.engine == "surrogate":
        from .surrogate_tables import (characterise_surrogate, summary_path, validation_path,
                                       write_summary, write_validation)
        run = characterise_surrogate(kit, cells, args.corner, vdds, temps, settings, cache, args.jobs,
                                     netlist=args.netlist)
        results = run.results
        vpath, spath = validation_path(out, args.corner, args.netlist), summary_path(out, args.corner, args.netlist)
        write_validation(vpath, run.checks)
        write_summary(spath, run)
        print(f"wrote {vpath}")
        print(f"wrote {spath}")
        hold = [abs(c.surrogate_err_pct) for c in run.checks
                if c.role == "holdout" and c.surrogate_err_pct is not None]
        if hold:
            print(f"holdout points={len(hold)} worst_err_pct={max(hold):.3g}")
        print(f"ngspice_transients={run.ngspice_transients} brute_force_transients={run.brute_force_transients} "
              f"wall_s={run.wall_s:.0f}")
    else:
        results = run_searches(kit, tasks, settings, cache, args.jobs, engine=args.engine, netlist=args.netlist)
    paths = write_tables(kit, results, out, cache.parent, settings.tmax_s)
    counts: dict[str, int] = {}
    for r in results:
        counts[r.status] = counts.get(r.status, 0) + 1
    for p in paths:
        print(f"wrote {p}")
    print("searches " + " ".join(f"{k}={v}" for k, v in sorted(counts.items())))
    return 1 if any(counts.get(s, 0) for s in FAILURES) else 0


def cmd_playback(args: argparse.Namespace) -> int:
    from .playback import playback, verdict
    from .tables import read_rows
    kit = find_kit()
    rows = _rows_on(args.netlist, [r for p in args.csv for r in read_rows(Path(p))])
    replays = playback(kit, rows, _cache(args), args.jobs) if any(r.status == "ok" for r in rows) else []
    for r in replays:
        if not r.passed:
            print(f"FAIL {r.cell} {r.node} {r.direction} {r.corner.vdd_v:g}V {r.corner.temp_c:g}C "
                  f"qcrit={r.qcrit_fc:.4g} fC: {spec.PLAYBACK_FACTORS[0]:g}x -> {r.low_kind}, "
                  f"{spec.PLAYBACK_FACTORS[1]:g}x -> {r.high_kind}")
    ok, line = verdict(rows, replays)
    print(line)
    return 0 if ok else 1


def _tighter(value: float, bound: float, flag: str) -> float:
    """A bound given on the command line may tighten the issue's bound, never loosen it."""
    if not 0 <= value:  # also nan
        raise UtflipError(f"{flag} {value:g} is not a percentage of 0 or more")
    if value > bound:
        raise UtflipError(f"{flag} {value:g} is looser than the issues' bound {bound:g} %: it may only tighten it")
    return value


def _judged_lines(name: str, model: str, cell: str, j: Judged, worst_bound: float,
                  median_bound: float | None) -> tuple[bool, list[str]]:
    """One check of one cell: a FAIL line per point missed (named, with both answers), then the
    cell's line: every bounded point counted (compared, agreed without a Qcrit, disagreed)."""
    ok = j.passes(worst_bound, median_bound)
    out = [f"FAIL {name} cell={cell} disagreement at {r.where()} ({r.role}): ngspice {n}, "
           f"{model} {m}" for r, n, m in j.missed]
    head = (f"{name} cell={cell} points={j.points} compared={len(j.compared)} agreed={len(j.agreed)} "
            f"disagreed={len(j.missed)}")
    s = j.stats
    if not s.n:
        return ok, out + [f"{head}: no points with both values FAIL"]
    out.append(f"{head} median_err_pct={s.median_abs_pct:.3g} worst_err_pct={s.worst_abs_pct:.3g} at "
               f"{s.worst.where()} bound={worst_bound:g}"
               + (f"/median {median_bound:g}" if median_bound is not None else "") + f" {'pass' if ok else 'FAIL'}")
    return ok, out


def cmd_validate(args: argparse.Namespace) -> int:
    from .surrogate_tables import validation_path
    from .validation_report import judge, read_validation_rows, role_stats
    path = validation_path(Path(args.dir), args.corner, args.netlist)
    if not path.exists():
        raise UtflipError(f"{path} not found: run 'utflip characterise --engine surrogate --corner {args.corner} "
                          f"--netlist {args.netlist} --out {args.dir}' first")
    hold_max = _tighter(args.max_holdout_err_pct, spec.HOLDOUT_MAX_PCT, "--max-holdout-err-pct")
    worst_max = _tighter(args.max_solver_err_pct, spec.SOLVER_WORST_MAX_PCT, "--max-solver-err-pct")
    median_max = _tighter(args.max_solver_median_pct, spec.SOLVER_MEDIAN_MAX_PCT, "--max-solver-median-pct")
    rows = read_validation_rows(path)
    bad = 0
    checks = (("surrogate holdout", "surrogate", ("holdout",), hold_max, None),
              ("solver vs ngspice", "solver", spec.SOLVER_BOUNDED_ROLES, worst_max, median_max))
    groups = sorted({r.group for r in rows})
    hold = judge(rows, "surrogate", ("holdout",))
    for name, model, roles, worst_bound, median_bound in checks:
        for (cell, _, _), j in judge(rows, model, roles, groups).items():
            ok, lines = _judged_lines(name, model, cell, j, worst_bound, median_bound)
            bad += not ok
            print("\n".join(lines))
    for (cell, _, _), s in role_stats(rows, "solver", spec.SOLVER_REPORTED_ROLES).items():
        if s.n:
            print(f"solver at {'/'.join(spec.SOLVER_REPORTED_ROLES)} points (reported, not bounded) "
                  f"cell={cell} points={s.n} median_err_pct={s.median_abs_pct:.3g} "
                  f"worst_err_pct={s.worst_abs_pct:.3g} at {s.worst.where()}")
    worst = max((j.stats.worst_abs_pct for j in hold.values() if j.stats.n), default=float("nan"))
    print(f"validate holdout_points={sum(j.points for j in hold.values())} "
          f"holdout_compared={sum(len(j.compared) for j in hold.values())} "
          f"holdout_disagreed={sum(len(j.missed) for j in hold.values())} "
          f"worst_holdout_err_pct={worst:.3g} failed={bad}")
    return 1 if bad else 0


def cmd_liberty(args: argparse.Namespace) -> int:
    from .engines import check_netlist
    from .liberty.leftout import left_out_lines
    from .liberty.library import characterise_library, check_cells, default_cells
    from .liberty.model import OperatingPoint
    from .liberty.writer import library_text
    kit = find_kit()
    kit.check_corner(args.corner)
    check_netlist("ngspice", args.netlist)
    cells = args.cells or default_cells(args.netlist)
    check_cells(kit, cells, args.netlist)
    op = OperatingPoint(args.corner, parse_vdd_grid(str(args.vdd))[0], parse_temps(str(args.temp))[0], args.netlist)
    out = Path(args.out)
    path = out if out.suffix == ".lib" else out / f"{op.library_name()}.lib"
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise UtflipError(f"cannot create {path.parent}: {e.strerror}") from None
    cache = _cache(args)
    print(f"utflip: Liberty of {', '.join(cells)} at {op.name} ({op.netlist}) on {args.jobs} workers, cache {cache}",
          file=sys.stderr)
    for line in left_out_lines(list(spec.LIBERTY_CELLS) if not args.cells else cells, op.netlist):
        print(line, file=sys.stderr)
    run = characterise_library(kit, cells, op, cache, args.jobs)
    path.write_text(library_text(run.library))
    print(f"wrote {path}")
    if not args.check:
        return 0
    from .liberty.checks import run_checks
    return 0 if run_checks(kit, [path], cache, args.jobs) else 1


def cmd_libcheck(args: argparse.Namespace) -> int:
    from .liberty.checks import run_checks
    paths = [Path(p) for p in args.lib]
    for p in paths:
        if not p.is_file():
            raise UtflipError(f"Liberty file not found: {p}")
    return 0 if run_checks(find_kit(), paths, _cache(args), args.jobs, design=args.design,
                           entries=not args.tools_only, report=args.report) else 1


def cmd_libkit(args: argparse.Namespace) -> int:
    from .engines import check_netlist
    from .liberty.kitcompare import run_kit_comparison
    from .liberty.library import check_cells
    kit = find_kit()
    cells = args.cells or list(spec.LIBERTY_CELLS)
    check_cells(kit, cells)
    nets = args.netlist.split(",")
    for n in nets:
        check_netlist("ngspice", n)
    return 0 if run_kit_comparison(kit, cells, nets, _cache(args), args.jobs, args.report) else 1


def cmd_drivers(args: argparse.Namespace) -> int:
    import tempfile
    from .glitch.drivers import combinational_drivers, drivers_of
    netlist = Path(args.netlist) if args.netlist else None
    if netlist is not None and not netlist.is_file():
        raise UtflipError(f"netlist {netlist} not found")
    with tempfile.TemporaryDirectory(prefix="utflip-drivers-") as tmp:
        got = drivers_of(netlist, find_kit(), Path(tmp), args.synth)
    for d in got:
        print(d.line())
    comb = combinational_drivers(got)
    print(f"drivers register_pins={sum(d.pins for d in got)} combinational={','.join(comb) or '-'}")
    return 0


def cmd_glitch(args: argparse.Namespace) -> int:
    import tempfile
    from .glitch.deck import Load
    from .glitch.drivers import combinational_drivers, drivers_of
    from .glitch.table import glitch_table, write_table
    from .liberty.library import check_cells
    from .liberty.model import OperatingPoint
    kit = find_kit()
    kit.check_corner(args.corner)
    if args.load_ff is not None and not args.load_ff > 0:
        raise UtflipError(f"--load-ff {args.load_ff:g}: a load capacitance is positive (fF)")
    with tempfile.TemporaryDirectory(prefix="utflip-drivers-") as tmp:
        design = {d.driver: d for d in drivers_of(None, kit, Path(tmp), False)}
    cells = args.cells or combinational_drivers(list(design.values()))
    check_cells(kit, cells)
    ops = [OperatingPoint(args.corner, v, t, args.netlist) for v in parse_vdd_grid(str(args.vdd))
           for t in parse_temps(str(args.temp))]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    bad = False
    for cell in cells:
        if args.load_ff is not None:
            load = Load(capacitance_f=args.load_ff * 1e-15)
        elif cell in design:
            reg, pin = design[cell].main_load
            load = Load(register=reg, pin=pin)
        else:
            raise UtflipError(f"{cell} drives no register of the project's design: give --load-ff C (fF)")
        rows = glitch_table(kit, cell, ops, load, _cache(args), args.jobs)
        if args.holdout:  # checked (and mended) first: a strike that still misses is left out of the file
            from .glitch.holdout import checked_rows, holdout
            from .liberty.function import cell_function
            from .netlist import read_cell
            check = holdout(kit, cell, rows, cell_function(read_cell(kit.cell_spice, cell)).outputs[0], _cache(args),
                            args.jobs)
            print("\n".join(check.lines()), flush=True)
            rows = checked_rows(rows, check)
            bad |= not check.ok
        path = write_table(rows, out / f"glitch_{cell}_{args.corner}.csv")
        print(f"wrote {path} rows={len(rows)} load={load.text}", flush=True)
    return 1 if bad else 0


def cmd_report(args: argparse.Namespace) -> int:
    from .layout_report import layout_section
    from .report import load_tables, table_netlists, write_report
    from .validation_report import validation_sections
    given = [args.qs_ref_nfet, args.qs_ref_pfet, args.qs_ref_l_um]
    if any(v is not None for v in given) and any(v is None for v in given):
        raise UtflipError("the reference Qs needs --qs-ref-nfet, --qs-ref-pfet (fC) and --qs-ref-l-um (um) together")
    qs = None if args.qs_ref_nfet is None else {"nfet": args.qs_ref_nfet, "pfet": args.qs_ref_pfet}
    table_dir = Path(args.dir)
    nets = table_netlists(table_dir)
    for net in nets:  # one report per netlist: the two are kept apart
        name = "report.md" if len(nets) == 1 else f"report_{net}.md"
        tag = "" if len(nets) == 1 else f"_{net}"
        out_path = Path(args.out) / name if args.out else table_dir / name
        extra = validation_sections(table_dir, out_path.parent, netlist=net, tag=tag)
        if net == "extracted" and "plain" in nets:
            extra.append(layout_section(load_tables(table_dir, "extracted")[1], load_tables(table_dir, "plain")[1],
                                        out_path.parent))
        out = write_report(table_dir, out_path, qs_ref_fc=qs, qs_ref_l_um=args.qs_ref_l_um, l_um=args.l_um,
                           extra_sections=extra, netlist=net, tag=tag)
        print(f"wrote {out}")
    return 0


def build_parser() -> argparse.ArgumentParser:
    p = _Parser(prog="utflip", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True, parser_class=_Parser)

    def common(sp: argparse.ArgumentParser) -> None:
        sp.add_argument("--cache", help="run cache file (default: ~/.cache/utflip/runs.sqlite)")
        sp.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="worker processes")

    def netlist_opt(sp: argparse.ArgumentParser, guard: bool = False) -> None:
        if guard:  # tables say which netlist each row was made on; the flag only checks that
            sp.add_argument("--netlist", choices=spec.NETLISTS,
                            help="refuse rows made on another netlist (default: every row is replayed on "
                                 "the netlist it was made on)")
        else:
            sp.add_argument("--netlist", default=spec.DEFAULT_NETLIST, choices=spec.NETLISTS,
                            help="plain: the kit's cell netlist (W/L only); extracted: the cell's layout as "
                                 "Magic extracts it (device AD/AS/PD/PS and parasitic capacitors) "
                                 f"(default {spec.DEFAULT_NETLIST})")

    def search_opts(sp: argparse.ArgumentParser, engines=("ngspice", "solver"), default="ngspice") -> None:
        sp.add_argument("--corner", default=spec.DEFAULT_CORNER,
                        help=f"process corner of sky130.lib.spice ({spec.DEFAULT_CORNER})")
        sp.add_argument("--engine", default=default, choices=engines,
                        help=f"ngspice (reference), solver (ours) or, for tables, surrogate (default {default})")
        sp.add_argument("--resolution", type=float, default=spec.RESOLUTION, help="relative bisection resolution")
        sp.add_argument("--qmax", type=float, default=spec.Q_MAX_FC, help="largest charge tried, fC")
        sp.add_argument("--tmax-ps", type=float, default=spec.TMAX_PS, help="maximum timestep, ps")

    sp = sub.add_parser("nodes", help="storage nodes and struck points of a cell")
    sp.add_argument("cell")
    sp.set_defaults(func=cmd_nodes)

    sp = sub.add_parser("qcrit", help="Qcrit of one node and direction at one point")
    sp.add_argument("cell")
    sp.add_argument("node")
    sp.add_argument("--dir", required=True, choices=DIRECTIONS)
    sp.add_argument("--vdd", required=True, help="supply, V")
    sp.add_argument("--temp", required=True, help="temperature, C")
    search_opts(sp)
    netlist_opt(sp)
    common(sp)
    sp.set_defaults(func=cmd_qcrit)

    sp = sub.add_parser("characterise", help="Qcrit tables over a grid")
    sp.add_argument("cells", nargs="*", help=f"cells (default: all of {', '.join(known_cells())})")
    sp.add_argument("--vdd", default=spec.default_vdd_text(), help="supply grid, V (START:STOP:STEP or list)")
    sp.add_argument("--temp", default=spec.default_temps_text(), help="temperatures, C")
    sp.add_argument("--out", required=True, help="output folder for the CSV tables")
    search_opts(sp, ENGINES, "surrogate")
    netlist_opt(sp)
    common(sp)
    sp.set_defaults(func=cmd_characterise)

    sp = sub.add_parser("validate", help="holdout and solver errors of a surrogate run against bounds")
    sp.add_argument("dir", help="output folder of 'utflip characterise --engine surrogate'")
    sp.add_argument("--corner", default=spec.DEFAULT_CORNER, help=f"process corner of the run ({spec.DEFAULT_CORNER})")
    netlist_opt(sp)
    sp.add_argument("--max-holdout-err-pct", type=float, default=spec.HOLDOUT_MAX_PCT,
                    help="worst surrogate holdout error allowed per cell, %% (the issues' bound; may only tighten)")
    sp.add_argument("--max-solver-err-pct", type=float, default=spec.SOLVER_WORST_MAX_PCT,
                    help="worst solver error against ngspice allowed per cell, %% (the issues' bound; may only tighten), over "
                         "design, holdout and direct points (refine points are chosen where the solver "
                         "is off, so they are reported, not bounded)")
    sp.add_argument("--max-solver-median-pct", type=float, default=spec.SOLVER_MEDIAN_MAX_PCT,
                    help="median solver error allowed per cell, %% (the issues' bound; may only tighten)")
    sp.set_defaults(func=cmd_validate)

    sp = sub.add_parser("playback", help="replay tables in ngspice at {:g} and {:g} Qcrit".format(*spec.PLAYBACK_FACTORS))
    sp.add_argument("csv", nargs="+")
    netlist_opt(sp, guard=True)
    common(sp)
    sp.set_defaults(func=cmd_playback)
    sp = sub.add_parser("liberty", help="a Liberty library of cells at one operating point, from ngspice")
    sp.add_argument("cells", nargs="*", help=f"cells (default: {' '.join(spec.LIBERTY_CELLS)}; on the plain "
                    "netlist without dfxtp_1, left out there: UNMET.md U2)")
    sp.add_argument("--vdd", required=True, help="supply, V")
    sp.add_argument("--temp", required=True, help="temperature, C")
    sp.add_argument("--corner", default=spec.DEFAULT_CORNER, help=f"process corner ({spec.DEFAULT_CORNER})")
    netlist_opt(sp)
    sp.add_argument("--out", required=True, help="FILE.lib, or a folder for <library name>.lib (named like the kit's)")
    sp.add_argument("--check", action="store_true", help="then run every check of the library (see libcheck)")
    common(sp)
    sp.set_defaults(func=cmd_liberty)

    sp = sub.add_parser("libcheck", help="check written Liberty libraries: OpenSTA, Yosys, STA path and every "
                                         "entry type against direct ngspice")
    sp.add_argument("lib", nargs="+", help="Liberty files written by 'utflip liberty'")
    sp.add_argument("--design", help="Verilog design to map and time (default: chosen from each library's cells: "
                    "tests/cases/liberty_spine.v on a library with a flip-flop, tests/cases/liberty_comb.v, "
                    "with the path check not run, on one without)")
    sp.add_argument("--tools-only", action="store_true", help="OpenSTA, Yosys, the path check and the capacitance "
                    "definition only (no entry checks)")
    sp.add_argument("--report", help="also write the check report (markdown) to this file")
    common(sp)
    sp.set_defaults(func=cmd_libcheck)

    sp = sub.add_parser("libkit", help="our ngspice measurements against the kit's tt_025C_1v80 tables at its own "
                                       "index points, per entry type (median and worst)")
    sp.add_argument("cells", nargs="*", help=f"cells (default: {' '.join(spec.LIBERTY_CELLS)})")
    sp.add_argument("--netlist", default="extracted,plain", help="netlists compared, comma-separated (extracted,plain)")
    sp.add_argument("--report", help="also write the comparison (markdown) to this file")
    common(sp)
    sp.set_defaults(func=cmd_libkit)

    sp = sub.add_parser("drivers", help="the cells driving the registers' data, enable, reset, scan and gate pins "
                                        "of a mapped netlist (default: the project's design, synthesised)")
    sp.add_argument("netlist", nargs="?", help="a netlist mapped onto sky130_fd_sc_hd (or, with --synth, a design)")
    sp.add_argument("--synth", action="store_true", help="synthesise the design first (Yosys, utflip/flow/synth_aon.ys)")
    sp.set_defaults(func=cmd_drivers)

    sp = sub.add_parser("glitch", help="glitch-width tables of driver cells struck on their output "
                                       "(default: the drivers of the project's design)")
    sp.add_argument("cells", nargs="*", help="driver cells (default: the combinational drivers 'utflip drivers' finds)")
    sp.add_argument("--vdd", default=spec.default_vdd_text(), help="supply grid START:STOP:STEP or a list, V")
    sp.add_argument("--temp", default=spec.default_temps_text(), help="temperatures, C")
    sp.add_argument("--corner", default=spec.DEFAULT_CORNER, help=f"process corner ({spec.DEFAULT_CORNER})")
    netlist_opt(sp)
    sp.add_argument("--load-ff", type=float, help="a capacitor (fF) as the load instead of the register pin the "
                                                   "cell drives in the project's design")
    sp.add_argument("--out", required=True, help="folder for glitch_<cell>_<corner>.csv")
    sp.add_argument("--holdout", action="store_true",
                    help="before writing, read each table between its rows against direct ngspice (within 5 %% on "
                         "widths above 20 ps), make the missed midpoints refine rows and check again (3 rounds at "
                         "most), leave out each strike that still misses (exit 1); without it a table is unchecked")
    common(sp)
    sp.set_defaults(func=cmd_glitch)

    sp = sub.add_parser("report", help="markdown report with plots from the tables in DIR")
    sp.add_argument("dir", help="folder with qcrit_*.csv tables")
    sp.add_argument("--out", help="folder of the report (default DIR): report.md, or report_<netlist>.md for "
                                  "each netlist when DIR holds both; plots and CSVs go beside it")
    sp.add_argument("--qs-ref-nfet", type=float, help="reference Qs of NMOS drains, fC (an input; no default)")
    sp.add_argument("--qs-ref-pfet", type=float, help="reference Qs of PMOS drains, fC (an input; no default)")
    sp.add_argument("--qs-ref-l-um", type=float, help="gate length at which the reference Qs holds, um")
    sp.add_argument("--l-um", type=float, default=0.15, help="the cells' gate length, um (sky130: 0.15)")
    sp.set_defaults(func=cmd_report)
    return p


def main(argv: list[str] | None = None) -> int:
    try:
        args = build_parser().parse_args(argv)
        return args.func(args)
    except UtflipError as e:
        print(f"utflip: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("utflip: interrupted (completed runs are in the cache)", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
