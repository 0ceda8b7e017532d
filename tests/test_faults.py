"""The fault harness (faults/run.py) without ngspice: its patches, how it applies them, and its
Qcrit verdicts on made-up values.

Every patch file starts with the deliberate-test-bug lines, names only files of the project, applies
cleanly to a copy of the current tree and, there, changes what its header says and nothing else that
is probed here; a patch that does not apply is an error of the harness (exit 2), never a skip; the
keeper patches name the keeper that storage-node discovery finds. The verdicts: a claim within the
tolerance of its fresh search passes, one outside it (and refuted by playback) is caught, on both
sides of the tolerance; a failed run is an error, never a catch. CI runs the harness itself with
ngspice on its fresh sample and library (.ci/run).
"""

from __future__ import annotations

import json
import os
import py_compile
import sqlite3
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from fault_harness import load
from utflip import spec
from utflip.cellmodel import latch_of, load_cell_model
from utflip.kit import find_kit
from utflip.tables import Row, read_rows

H = load()
ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "docs" / "sample" / "qcrit_dfxtp_1_tt_1v0_27C.csv"
IN, OUT = 1 - 1e-3, 1 + 1e-3   # relative: just inside, just outside a bound
T = spec.FAULT_TOLERANCE
Q = 5.0
QMAX = spec.Q_MAX_FC
ALL = [("qcrit", f) for f in H.QCRIT_FAULTS] + [("liberty", f) for f in H.LIBERTY_FAULTS]


def _patch(kind: str, fault: str):
    return H.read_patch(H.HERE / kind / f"{fault}.patch")


# -- the patch files -------------------------------------------------------------------------------
def test_the_fixed_lists_are_the_patch_files():
    assert H.QCRIT_FAULTS == ("swap_directions", "unit_aC", "strike_polarity", "keeper_length")
    assert H.LIBERTY_FAULTS == ("swap_rise_fall", "unit_1000", "sense_inv_1", "length_inv_1", "clock_edge",
                                "length_keeper", "capacitance_min")
    for kind, faults in (("qcrit", H.QCRIT_FAULTS), ("liberty", H.LIBERTY_FAULTS)):
        assert sorted(p.stem for p in (H.HERE / kind).glob("*")) == sorted(faults)
        assert [p.fault for p in H.patches(kind)] == list(faults)


@pytest.mark.parametrize("kind,fault", ALL)
def test_patch_starts_with_the_deliberate_test_bug_lines(kind, fault):
    text = (H.HERE / kind / f"{fault}.patch").read_text()
    head = text.split("\ndiff --git ")[0]
    first = "DELIBERATE TEST BUG: this patch plants a fault on purpose; it is not a fix."
    assert head.splitlines()[0].startswith(first)
    assert "never\napplied to the project itself" in head
    p = _patch(kind, fault)
    assert p.fault == fault and p.header["changes"] and p.header["judged"]
    assert not any(ln.startswith(("+#", "+    #")) for ln in text.splitlines())  # the diff adds no comment


@pytest.mark.parametrize("kind,fault", ALL)
def test_patch_names_only_files_of_the_project(kind, fault):
    p = _patch(kind, fault)
    assert p.files and all((ROOT / f).is_file() and f.startswith("utflip/") for f in p.files)


@pytest.mark.parametrize("kind,fault", ALL)
def test_patch_applies_to_a_copy_of_the_tree(kind, fault, tmp_path):
    p = _patch(kind, fault)
    tree = H.copy_project(tmp_path)
    chk = subprocess.run(["git", "apply", "--check", str(p.path)], cwd=tree, capture_output=True, text=True)
    assert chk.returncode == 0, chk.stderr
    H.apply_patch(p.path, tree)
    for f in p.files:
        py_compile.compile(str(tree / f), doraise=True)
        assert (tree / f).read_text() != (ROOT / f).read_text()
    assert not (ROOT / "utflip").samefile(tree / "utflip")


def test_a_patch_that_does_not_apply_is_an_error(tmp_path, capsys):
    good = _patch("qcrit", "unit_aC")
    bad = tmp_path / "unit_aC.patch"
    bad.write_text(good.path.read_text().replace("        for r in rows:\n", "        for row in rows:\n"))
    p = H.read_patch(bad)
    with pytest.raises(H.HarnessError, match="does not apply"):
        H.apply_patch(p.path, H.copy_project(tmp_path / "a"))
    cache = tmp_path / "c" / "runs.sqlite"
    cache.parent.mkdir()
    sqlite3.connect(cache).close()
    rc = H.run_all(lambda q: H.faulted_copy(q, cache, 1, tmp_path / "b"), [p])
    out = capsys.readouterr().out.splitlines()
    assert rc == 2 and out[0].startswith("fault=unit_aC error:") and "does not apply" in out[0]
    assert out[-1] == "faults planted=1 caught=0"


def test_not_a_fault_patch_is_refused(tmp_path):
    p = tmp_path / "x.patch"
    p.write_text((H.HERE / "qcrit" / "unit_aC.patch").read_text().split("\n", 3)[3])
    with pytest.raises(H.HarnessError, match="not a fault patch"):
        H.read_patch(p)


def test_the_copy_imports_its_own_package_and_the_cache_is_copied(tmp_path):
    cache = tmp_path / "given" / "runs.sqlite"
    (tmp_path / "given" / "extract" / "inv_1").mkdir(parents=True)
    (tmp_path / "given" / "extract" / "inv_1" / "x.spice").write_text("* made up\n")
    db = sqlite3.connect(cache)
    db.execute("CREATE TABLE runs (key TEXT PRIMARY KEY, result TEXT)")
    db.execute("INSERT INTO runs VALUES ('k', 'v')")
    db.commit()
    db.close()
    f = H.faulted_copy(_patch("qcrit", "unit_aC"), cache, 2, tmp_path / "work")
    assert f.cache != cache and sqlite3.connect(f.cache).execute("SELECT result FROM runs").fetchall() == [("v",)]
    assert (f.cache.parent / "extract" / "inv_1" / "x.spice").is_file()
    f.check_imports_copy()
    assert "1000.0" in (f.tree / "utflip" / "tables.py").read_text()


# -- what each patch changes, probed in the copy against a clean copy ------------------------------
PROBE = r'''
import json, sys
from pathlib import Path
out, tmp = {}, Path(sys.argv[1])
from utflip.kit import find_kit
from utflip.netlist import read_cell
from utflip.decks import device_lines, render_strike
from utflip.cellmodel import load_cell_model
from utflip.model import Corner, Plan, Strike
from utflip.tables import Row, write_rows
from utflip.liberty.function import cell_function
from utflip.liberty.writer import library_text
from test_liberty_writer import made_up_library
kit = find_kit()
for c in ("inv_1", "dfxtp_1"):
    out["devices " + c] = device_lines(read_cell(kit.cell_spice, c))
m = load_cell_model(kit, "dfxtp_1")
plan = Plan(Corner("tt", 1.0, 27.0), (("CLK", 0),), 1, 40e-9, 100e-9, Strike("a_891_413#", "1to0", 5.0, 82e-9), 10e-12)
deck = render_strike(kit, m.cell, m.roles, m.latches, plan)
out["strike sources"] = [ln for ln in deck.circuit_lines if ln.startswith("IS")]
out["senses"] = {c: cell_function(read_cell(kit.cell_spice, c)).functions["Y"].senses for c in ("inv_1", "nand2_1")}
rows = [Row("dfxtp_1", "tt", 1.0, 27.0, "CLK=0", n, 1, d, "X12", "nfet", 0.1, q, 0.05, "ok", "ngspice", 10, False, 10.0)
        for n, d, q in (("a_891_413#", "1to0", 4.5), ("a_891_413#", "0to1", 8.5))]
write_rows(tmp / "t.csv", rows)
(tmp / "l.lib").write_text(library_text(made_up_library()))
print(json.dumps(out))
'''


def _probe(tree: Path, tmp: Path) -> dict:
    tmp.mkdir()
    env = dict(os.environ, PYTHONPATH=f"{tree}{os.pathsep}{ROOT / 'tests'}")
    p = subprocess.run([sys.executable, "-c", PROBE, str(tmp)], cwd=tree, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    got = json.loads(p.stdout)
    from utflip.liberty.readback import read_library
    got["rows"] = [(r.node, r.direction, r.qcrit_fC) for r in read_rows(tmp / "t.csv")]
    lib = read_library(tmp / "l.lib")
    got["library"] = lib
    return got


@pytest.fixture(scope="module")
def clean_probe(tmp_path_factory):
    t = tmp_path_factory.mktemp("clean")
    return _probe(H.copy_project(t), t / "probe")


def _lib_changes(clean, faulted) -> dict:
    """(cell, pin, what) -> (clean, faulted) over the libraries' pins and timings."""
    out = {}
    for c, f in zip(clean.cells, faulted.cells):
        for pc, pf in zip(c.pins, f.pins):
            for k in ("rise_capacitance_f", "fall_capacitance_f", "file_capacitance_f"):
                if getattr(pc, k) != getattr(pf, k):
                    out[c.name, pc.name, k] = (getattr(pc, k), getattr(pf, k))
            for i, (tc, tf) in enumerate(zip(pc.timings, pf.timings)):
                for k in ("timing_type", "timing_sense"):
                    if getattr(tc, k) != getattr(tf, k):
                        out[c.name, pc.name, k] = (getattr(tc, k), getattr(tf, k))
                for n in tc.tables:
                    if tc.tables[n] != tf.tables.get(n):
                        out[c.name, pc.name, n] = (tc.tables[n], tf.tables.get(n))
    return out


@pytest.mark.parametrize("kind,fault", ALL)
def test_patch_changes_what_its_header_says(kind, fault, tmp_path, clean_probe):
    tree = H.copy_project(tmp_path)
    H.apply_patch(_patch(kind, fault).path, tree)
    got = _probe(tree, tmp_path / "probe")
    changed = {k for k in clean_probe if k != "library" and got[k] != clean_probe[k]}
    lib = _lib_changes(clean_probe["library"], got["library"])
    want = {"swap_directions": {"rows"}, "unit_aC": {"rows"}, "strike_polarity": {"strike sources"},
            "keeper_length": {"devices dfxtp_1"}, "length_keeper": {"devices dfxtp_1"},
            "length_inv_1": {"devices inv_1"}, "sense_inv_1": {"senses"}}.get(fault, set())
    assert changed == want
    if fault == "swap_directions":
        assert got["rows"] == [("a_891_413#", "0to1", 4.5), ("a_891_413#", "1to0", 8.5)]
    if fault == "unit_aC":
        assert got["rows"] == [("a_891_413#", "1to0", 4500.0), ("a_891_413#", "0to1", 8500.0)]
    if fault == "strike_polarity":
        flipped = [" ".join(t[:1] + t[2:0:-1] + t[3:]) for t in (ln.split() for ln in clean_probe["strike sources"])]
        assert got["strike sources"] == flipped
    if fault in ("keeper_length", "length_keeper", "length_inv_1"):
        p = _patch(kind, fault)
        cell, dev = p.field("cell"), p.field("device")
        diff = [(a, b) for a, b in zip(clean_probe[f"devices {cell}"], got[f"devices {cell}"]) if a != b]
        assert len(diff) == 1 and diff[0][0].split()[0] == dev
        assert diff[0][0].endswith(" l=0.15") and diff[0][1] == diff[0][0][:-len("0.15")] + "0.3"
    if fault == "sense_inv_1":
        assert got["senses"] == {"inv_1": {"A": "positive_unate"}, "nand2_1": clean_probe["senses"]["nand2_1"]}
    if kind == "qcrit" or fault in ("length_inv_1", "length_keeper", "sense_inv_1"):
        assert lib == {}
    if fault == "swap_rise_fall":
        assert {k[2] for k in lib} == {"cell_rise", "cell_fall"}
        assert all(lib[c, p, "cell_rise"][1] == lib[c, p, "cell_fall"][0] for c, p, _ in lib)
    if fault == "unit_1000":  # every table of a timing group; the pulse widths and every index as they were
        assert {k[2] for k in lib} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                       "rise_constraint", "fall_constraint"}
        for a, b in lib.values():
            assert b.index_1 == pytest.approx(a.index_1) and b.index_2 == pytest.approx(a.index_2)
            for ra, rb in zip(a.values, b.values):
                assert rb == pytest.approx([1000 * v for v in ra], rel=1e-6)
        clk = [next(p for p in next(c for c in x.cells if c.name == "dfxtp_1").pins if p.name == "CLK")
               for x in (clean_probe["library"], got["library"])]
        assert clk[0].min_pulse_width_high == clk[1].min_pulse_width_high
    if fault == "clock_edge":
        assert lib == {("dfxtp_1", "Q", "timing_type"): ("rising_edge", "falling_edge")}
    if fault == "capacitance_min":
        assert {k[2] for k in lib} == {"file_capacitance_f"}
        for (c, p, _), (a, b) in lib.items():
            pin = next(x for x in next(x for x in clean_probe["library"].cells if x.name == c).pins if x.name == p)
            assert a == pytest.approx(pin.capacitance_f) and b == pytest.approx(min(pin.rise_capacitance_f,
                                                                                      pin.fall_capacitance_f))


# -- the keeper patches name the keeper storage-node discovery finds -------------------------------
@pytest.fixture(scope="module")
def flop():
    return load_cell_model(find_kit(), "dfxtp_1")


@pytest.mark.parametrize("kind,fault", [("qcrit", "keeper_length"), ("liberty", "length_keeper")])
def test_keeper_patch_names_the_keeper_of_its_net(kind, fault, flop):
    p = _patch(kind, fault)
    node, direction = p.field("keeper of").split()
    assert p.field("cell") == "dfxtp_1"
    assert H.keeper_of_net(flop, latch_of(flop, node), node, direction) == p.field("device")


def test_the_keeper_of_a_stack_node_is_its_storage_node_s(flop):
    """a_1017_47# lies between X12 (on the storage node a_891_413#) and X8 (on VGND): its keeper is
    the one restoring a_891_413#; a storage node is its own."""
    latch = latch_of(flop, "a_1017_47#")
    assert H.storage_node_of(flop, latch, "a_1017_47#") == "a_891_413#"
    assert H.storage_node_of(flop, latch, "a_891_413#") == "a_891_413#"
    assert H.keeper_of_net(flop, latch, "a_1017_47#", "1to0") == H.keeper_of(flop, latch, "a_891_413#", "1to0") == "X22"


def test_qcrit_keeper_arc_of_the_sample_is_the_patch_s(flop):
    """The harness judges the first ok storage-node row whose keeper keeper_of finds: on the committed
    sample (the node order of every dfxtp_1 table) that is the patch's net, direction and device."""
    row, keeper = H.keeper_arc(flop, read_rows(SAMPLE))
    p = _patch("qcrit", "keeper_length")
    assert (f"{row.node} {row.direction}", keeper) == (p.field("keeper of"), p.field("device"))
    h = H.QcritContext(SAMPLE, read_rows(SAMPLE), flop, None, None, None, 1, None)
    assert H.qcrit_arc(h, p) == row
    wrong = replace(p, header=dict(p.header, device="X10"))
    with pytest.raises(H.HarnessError, match="whose keeper is X14"):
        H.qcrit_arc(h, wrong)


def test_keeper_of_finds_none_on_a_node_without_one(flop):
    with pytest.raises(H.HarnessError, match="no keeper"):
        H.keeper_of(flop, latch_of(flop, "a_1059_315#"), "a_1059_315#", "1to0")


# -- the Qcrit arcs chosen from the clean table ----------------------------------------------------
def _row(node, direction, q=Q, status="ok", device="X12"):
    return Row("dfxtp_1", "tt", 1.0, 27.0, "CLK=0", node, 1, direction, device, "nfet", 0.1, q, q * spec.RESOLUTION,
               status, "ngspice", 10, False, spec.TMAX_PS, "", 20.0, "extracted")


@pytest.mark.parametrize("flip", [False, True])
def test_swap_arc_is_the_node_whose_directions_differ_most(flip):
    rows = [_row("n1", "1to0", 4.0), _row("n1", "0to1", 8.0), _row("n2", "1to0", 4.0), _row("n2", "0to1", 12.0),
            _row("n3", "1to0", 1.0, "censored")]
    got = H.swap_arc(list(reversed(rows)) if flip else rows)
    assert (got.node, got.direction) == ("n2", "1to0")
    with pytest.raises(H.HarnessError, match="differ"):
        H.swap_arc([_row("n1", "1to0", 4.0), _row("n1", "0to1", 4.0 * (1 + T * IN))])
    assert H.swap_arc([_row("n1", "1to0", 4.0), _row("n1", "0to1", 4.0 * (1 + T * OUT))]).node == "n1"


def test_first_rows_and_one_per_search():
    rows = [_row("n0", "0to1", status="censored"), _row("n1", "0to1"), _row("n1", "0to1", device="X8"),
            _row("n2", "1to0")]
    assert [(r.node, r.drain_device) for r in H.one_per_search(rows)] == [("n1", "X12"), ("n2", "X12")]
    assert H.first_row(rows).node == "n1" and H.first_row(rows, "1to0").node == "n2"
    with pytest.raises(H.HarnessError):
        H.first_row(rows[:3], "1to0")


def test_qcrit_output_is_read_or_refused():
    got = H.parse_qcrit_output("cell=dfxtp_1 ...\nqcrit_fC=4.1875 status=ok n_transients=12\n")
    assert got == H.Claim("ok", 4.1875)
    assert H.parse_qcrit_output("x\nqcrit_fC= status=censored n_transients=9\n") == H.Claim("censored", None)
    with pytest.raises(H.HarnessError):
        H.parse_qcrit_output("utflip: error: something\n")


# -- the Qcrit verdicts on made-up checks ----------------------------------------------------------
def _checked(fresh_q=Q, played_ok=True, fresh_status="ok", played="0.95x->none 1.05x->upset"):
    return H.Checked(played, played_ok, fresh_status, fresh_q if fresh_status == "ok" else None)


@pytest.mark.parametrize("sign", [+1, -1], ids=["fresh-above", "fresh-below"])
def test_clean_claim_passes_only_within_tolerance(sign):
    ok = H.Claim("ok", Q)
    v = H.qcrit_verdict(ok, _checked(Q * (1 + sign * T * IN)), QMAX)
    assert v.passes and not v.outside
    v = H.qcrit_verdict(ok, _checked(Q * (1 + sign * T * OUT)), QMAX)
    assert v.search_bad and not v.playback_bad and not v.passes and not v.outside
    assert not H.qcrit_verdict(ok, _checked(Q, played_ok=False), QMAX).passes


@pytest.mark.parametrize("sign", [+1, -1])
def test_faulted_claim_caught_only_when_both_checks_refute_it(sign):
    bad = H.Claim("ok", Q)
    assert H.qcrit_verdict(bad, _checked(Q * (1 + sign * T * OUT), played_ok=False), QMAX).outside
    assert not H.qcrit_verdict(bad, _checked(Q * (1 + sign * T * IN), played_ok=False), QMAX).outside
    assert not H.qcrit_verdict(bad, _checked(Q * (1 + sign * T * OUT), played_ok=True), QMAX).outside
    assert H.qcrit_verdict(bad, _checked(fresh_status="censored", played_ok=False), QMAX).outside


def test_censored_claim_against_a_value_found():
    c = H.Claim("censored", None)
    assert H.qcrit_verdict(c, _checked(QMAX * (1 - T * OUT), played_ok=False, played="100fC->upset"), QMAX).outside
    assert not H.qcrit_verdict(c, _checked(QMAX * (1 - T * IN), played_ok=False, played="100fC->upset"), QMAX).outside
    v = H.qcrit_verdict(c, _checked(fresh_status="censored", played="100fC->none"), QMAX)
    assert v.passes
    with pytest.raises(H.HarnessError):
        H.search_disagrees(H.Claim("no_state", None), "ok", Q, QMAX)


@pytest.mark.parametrize("checked", [_checked(fresh_status="failed"),
                                     _checked(played="0.95x->failed: ngspice aborted 1.05x->failed: ngspice aborted",
                                              played_ok=False)])
def test_a_failed_run_is_an_error_never_a_catch(checked):
    with pytest.raises(H.HarnessError, match="failed"):
        H.qcrit_verdict(H.Claim("ok", 1000 * Q), checked, QMAX)
    with pytest.raises(H.HarnessError):
        H.qcrit_line("unit_aC", "a", (H.Claim("ok", Q), _checked()), (H.Claim("ok", 1000 * Q), checked), QMAX)


def test_fault_line_needs_the_clean_run_to_pass():
    faulted = (H.Claim("ok", 1000 * Q), _checked(Q, played_ok=False, played="0.95x->upset 1.05x->upset"))
    r = H.qcrit_line("unit_aC", "dfxtp_1:n:1to0", (H.Claim("ok", Q), _checked(Q)), faulted, QMAX)
    assert r.caught and r.line().startswith("fault=unit_aC arc=dfxtp_1:n:1to0 clean=5fC faulted=5000fC tolerance=5% "
                                            "clean_run=pass caught=yes")
    r = H.qcrit_line("unit_aC", "a", (H.Claim("ok", Q), _checked(Q * (1 + T * OUT))), faulted, QMAX)
    assert not r.clean_passed and not r.caught and "clean_run=FAIL caught=no" in r.line()
    r = H.qcrit_line("strike_polarity", "a", (H.Claim("ok", Q), _checked(Q)),
                     (H.Claim("censored", None), _checked(Q, played_ok=False, played="100fC->upset")), QMAX)
    assert r.caught and f"faulted=censored(>{QMAX:g}fC)" in r.line()


def test_run_all_counts_and_exits():
    line = H.FaultLine("f", "a", "1", "2", "5%", True, True)
    assert H.run_all(lambda p: line, [_patch("qcrit", "unit_aC")]) == 0
    assert H.run_all(lambda p: replace(line, faulted_outside=False), [_patch("qcrit", "unit_aC")]) == 1
    assert H.run_all(lambda p: replace(line, clean_passed=False), [_patch("qcrit", "unit_aC")]) == 1
