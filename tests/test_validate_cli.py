"""`utflip validate DIR` against its bounds, on synthetic validation CSVs (no ngspice).

Every bound of the command (surrogate holdout worst, solver worst, solver median) is shown to
pass just inside and to fail just outside, for errors above and below ngspice; refine points
are printed but not bounded; a bound flag may only tighten. A bounded point where the engines
disagree in status (one has a Qcrit, the other not; different statuses; failed or non_monotonic
in both) fails the check and is named, one beside it inside the bound passes; both engines
censored, without a state or unwritable agree and pass, counted among the points; the issue's
input (tests/fixtures/unjudged/) fails and the committed sample's file passes. Limits come from utflip.spec, so
these tests follow it; tests/test_spec.py pins the numbers themselves.
"""

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from utflip import spec
from utflip.surrogate_tables import VALIDATION_COLUMNS, validation_path

CELL = "c_v"
INSIDE = 1 - 1e-3   # relative: just inside a bound
OUTSIDE = 1 + 1e-3  # relative: just outside it
NETLIST = "plain"   # the validation file's netlist (validation_tt_plain.csv)
N_FC = 10.0         # ngspice Qcrit of every synthetic row, fC


def point(role, err_solver=0.0, err_surrogate=None, direction="1to0", node="a_891_413#",
          vdd=1.0, temp=27.0, n_fc=N_FC):
    """One validation row: ngspice n_fc, the solver and the surrogate off by the signed errors (%)."""
    solver = n_fc * (1 + err_solver / 100)
    surrogate = None if err_surrogate is None else n_fc * (1 + err_surrogate / 100)
    return {"cell": CELL, "corner": "tt", "netlist": NETLIST, "vdd_V": repr(vdd), "temp_C": repr(temp), "node": node,
            "direction": direction, "role": role, "ngspice_status": "ok",
            "ngspice_qcrit_fC": repr(n_fc), "ngspice_resolution_fC": repr(n_fc * spec.RESOLUTION),
            "solver_status": "ok", "solver_qcrit_fC": repr(solver),
            "surrogate_qcrit_fC": "" if surrogate is None else repr(surrogate),
            "solver_err_pct": f"{100 * (solver - n_fc) / n_fc:.6f}",
            "surrogate_err_pct": "" if surrogate is None else f"{100 * (surrogate - n_fc) / n_fc:.6f}",
            "correction": "" if role != "holdout" else "linear"}


def base_rows():
    """Design points exact in the solver, one holdout exact in both: passes every bound."""
    return [point("design", 0.0, 0.0, vdd=0.7), point("design", 0.0, 0.0, "0to1", vdd=0.7),
            point("holdout", 0.0, 0.0, vdd=0.8)]


def write(dirpath, rows):
    with open(validation_path(dirpath, "tt", NETLIST), "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(VALIDATION_COLUMNS))
        w.writeheader()
        w.writerows(rows)
    return dirpath


def validate(dirpath, *flags):
    p = subprocess.run([sys.executable, "-m", "utflip.cli", "validate", str(dirpath), "--netlist", NETLIST, *flags],
                       capture_output=True, text=True, timeout=60)
    assert "Traceback" not in p.stderr, p.stderr
    return p


def line_of(p, prefix):
    lines = [ln for ln in p.stdout.splitlines() if ln.startswith(prefix)]
    assert len(lines) == 1, p.stdout
    return lines[0]


def verdict(p, prefix):
    """'pass' or 'FAIL' of the one stdout line that starts with prefix."""
    return line_of(p, prefix).rsplit(" ", 1)[1]


def failed_count(p):
    last = p.stdout.strip().splitlines()[-1]
    assert last.startswith("validate holdout_points=")
    return int(last.rsplit("failed=", 1)[1])


def assert_one_line_error(p, *words):
    assert p.returncode not in (0, 1)
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1, p.stderr
    assert lines[0].startswith("utflip: error:")
    for w in words:
        assert w in lines[0], lines[0]


def test_clean_run_passes(tmp_path):
    p = validate(write(tmp_path, base_rows()))
    assert p.returncode == 0, p.stdout + p.stderr
    assert verdict(p, f"surrogate holdout cell={CELL} points=1 ") == "pass"
    assert verdict(p, f"solver vs ngspice cell={CELL} points=3 ") == "pass"
    assert failed_count(p) == 0


# -- surrogate holdout worst bound ---------------------------------------------------------------

@pytest.mark.parametrize("direction", ["1to0", "0to1"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("factor,code,word", [(INSIDE, 0, "pass"), (OUTSIDE, 1, "FAIL")],
                         ids=["inside", "outside"])
def test_holdout_bound(tmp_path, direction, sign, factor, code, word):
    err = sign * spec.HOLDOUT_MAX_PCT * factor
    rows = base_rows() + [point("holdout", 0.0, err, direction, node="a_975_413#", vdd=1.2, temp=125.0)]
    p = validate(write(tmp_path, rows))
    assert p.returncode == code, p.stdout + p.stderr
    line = line_of(p, f"surrogate holdout cell={CELL} points=2 ")
    assert line.endswith(word)
    assert f"at a_975_413# {direction}, 1.2 V, 125 C" in line   # the worst row is the one planted
    assert f"bound={spec.HOLDOUT_MAX_PCT:g} " in line
    worst = float(line.split("worst_err_pct=")[1].split()[0])
    assert worst == pytest.approx(abs(err), rel=2e-3)
    assert verdict(p, f"solver vs ngspice cell={CELL} ") == "pass"  # only the surrogate is off
    assert failed_count(p) == code


def test_holdout_exactly_at_bound_passes(tmp_path):
    n = 100.0
    q = n + spec.HOLDOUT_MAX_PCT  # 100 * (105 - 100) / 100 = 5 exactly in binary: the bound itself
    assert 100.0 * (q - n) / n == spec.HOLDOUT_MAX_PCT
    row = point("holdout", 0.0, None, n_fc=n)
    row["surrogate_qcrit_fC"] = repr(q)
    p = validate(write(tmp_path, base_rows() + [row]))
    assert p.returncode == 0, p.stdout
    assert verdict(p, f"surrogate holdout cell={CELL} ") == "pass"


def test_design_point_surrogate_error_is_not_a_holdout(tmp_path):
    """In-sample residuals of the fit are not bounded: a design row's surrogate error far out passes."""
    rows = base_rows() + [point("design", 0.0, 10 * spec.HOLDOUT_MAX_PCT)]
    p = validate(write(tmp_path, rows))
    assert p.returncode == 0, p.stdout
    assert verdict(p, f"surrogate holdout cell={CELL} points=1 ") == "pass"


# -- solver worst bound ---------------------------------------------------------------------------

@pytest.mark.parametrize("role", spec.SOLVER_BOUNDED_ROLES)
@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("factor,code,word", [(INSIDE, 0, "pass"), (OUTSIDE, 1, "FAIL")],
                         ids=["inside", "outside"])
def test_solver_worst_bound(tmp_path, role, sign, factor, code, word):
    err = sign * spec.SOLVER_WORST_MAX_PCT * factor
    rows = base_rows() + [point(role, err, 0.0 if role == "holdout" else None, "0to1", vdd=1.5, temp=-50.0)]
    p = validate(write(tmp_path, rows))
    assert p.returncode == code, p.stdout + p.stderr
    line = line_of(p, f"solver vs ngspice cell={CELL} points=4 ")
    assert line.endswith(word)
    assert "at a_891_413# 0to1, 1.5 V, -50 C" in line
    assert f"bound={spec.SOLVER_WORST_MAX_PCT:g}/median {spec.SOLVER_MEDIAN_MAX_PCT:g} " in line
    median = float(line.split("median_err_pct=")[1].split()[0])
    assert median <= spec.SOLVER_MEDIAN_MAX_PCT  # the worst alone decides here
    assert verdict(p, f"surrogate holdout cell={CELL} ") == "pass"
    assert failed_count(p) == code


# -- solver median bound --------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("factor,code,word", [(INSIDE, 0, "pass"), (OUTSIDE, 1, "FAIL")],
                         ids=["inside", "outside"])
def test_solver_median_bound_odd(tmp_path, sign, factor, code, word):
    """Five bounded points, |err| 0, 0, m, m, w: the median is m, the worst w inside its bound."""
    m = spec.SOLVER_MEDIAN_MAX_PCT * factor
    w = spec.SOLVER_WORST_MAX_PCT * INSIDE
    assert w > m  # the worst bound is the looser one
    rows = [point("design", 0.0, vdd=0.7), point("holdout", 0.0, 0.0, vdd=0.8),
            point("design", sign * m, vdd=0.9), point("direct", -sign * m, direction="0to1", vdd=1.0),
            point("holdout", sign * w, 0.0, vdd=1.1)]
    p = validate(write(tmp_path, rows))
    assert p.returncode == code, p.stdout + p.stderr
    line = line_of(p, f"solver vs ngspice cell={CELL} points=5 ")
    assert line.endswith(word)
    median = float(line.split("median_err_pct=")[1].split()[0])
    worst = float(line.split("worst_err_pct=")[1].split()[0])
    assert median == pytest.approx(m, rel=2e-3)
    assert worst == pytest.approx(w, rel=2e-3)
    assert worst <= spec.SOLVER_WORST_MAX_PCT
    assert failed_count(p) == code


@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("factor,code", [(INSIDE, 0), (OUTSIDE, 1)], ids=["inside", "outside"])
def test_solver_median_bound_even(tmp_path, sign, factor, code):
    """Four bounded points, |err| 0, m - d, m + d, w: the median is the mean of the middle two."""
    m = spec.SOLVER_MEDIAN_MAX_PCT * factor
    d = 0.25 * spec.SOLVER_MEDIAN_MAX_PCT
    w = spec.SOLVER_WORST_MAX_PCT * INSIDE
    rows = [point("holdout", 0.0, 0.0, vdd=0.8), point("design", sign * (m - d), vdd=0.9),
            point("direct", sign * (m + d), vdd=1.0), point("design", -sign * w, vdd=1.1)]
    p = validate(write(tmp_path, rows))
    assert p.returncode == code, p.stdout
    line = line_of(p, f"solver vs ngspice cell={CELL} points=4 ")
    assert float(line.split("median_err_pct=")[1].split()[0]) == pytest.approx(m, rel=2e-3)
    assert line.endswith("pass" if code == 0 else "FAIL")


# -- refine points: reported, not bounded ---------------------------------------------------------

def test_refine_points_reported_not_bounded(tmp_path):
    huge = 20 * spec.SOLVER_WORST_MAX_PCT
    rows = base_rows() + [point("refine", huge, None, "0to1", node="a_1059_315#", vdd=0.9, temp=0.0),
                          point("refine", -huge / 2, None, "1to0", node="a_1059_315#", vdd=0.9, temp=0.0)]
    p = validate(write(tmp_path, rows))
    assert p.returncode == 0, p.stdout + p.stderr
    # the bounded line does not count them
    assert verdict(p, f"solver vs ngspice cell={CELL} points=3 ") == "pass"
    line = line_of(p, "solver at " + "/".join(spec.SOLVER_REPORTED_ROLES) + " points (reported, not bounded)")
    assert f"cell={CELL} points=2 " in line
    assert "at a_1059_315# 0to1, 0.9 V, 0 C" in line
    assert float(line.split("worst_err_pct=")[1].split()[0]) == pytest.approx(huge, rel=2e-3)
    assert float(line.split("median_err_pct=")[1].split()[0]) == pytest.approx(0.75 * huge, rel=2e-3)
    assert failed_count(p) == 0


def test_refine_role_is_not_a_bounded_role():
    assert not set(spec.SOLVER_REPORTED_ROLES) & set(spec.SOLVER_BOUNDED_ROLES)


def test_bounded_and_refine_together(tmp_path):
    """A refine point far out beside a bounded point just outside: the run fails for the bounded one."""
    rows = base_rows() + [point("refine", 20 * spec.SOLVER_WORST_MAX_PCT),
                          point("direct", spec.SOLVER_WORST_MAX_PCT * OUTSIDE, node="a_975_413#")]
    p = validate(write(tmp_path, rows))
    assert p.returncode == 1
    line = line_of(p, f"solver vs ngspice cell={CELL} points=4 ")
    assert line.endswith("FAIL") and "at a_975_413# 1to0" in line
    assert "points=1 " in line_of(p, "solver at ")


# -- bound flags may only tighten -----------------------------------------------------------------

@pytest.mark.parametrize("flag,bound", [("--max-holdout-err-pct", spec.HOLDOUT_MAX_PCT),
                                        ("--max-solver-err-pct", spec.SOLVER_WORST_MAX_PCT),
                                        ("--max-solver-median-pct", spec.SOLVER_MEDIAN_MAX_PCT)])
def test_looser_flag_is_an_error(tmp_path, flag, bound):
    d = write(tmp_path, base_rows())
    assert_one_line_error(validate(d, flag, repr(bound * OUTSIDE)), flag, "looser", "only tighten")
    assert validate(d, flag, repr(bound)).returncode == 0  # the spec's own bound is allowed


TIGHT_HOLD = spec.HOLDOUT_MAX_PCT / 2
TIGHT_WORST = spec.SOLVER_WORST_MAX_PCT / 2
TIGHT_MEDIAN = spec.SOLVER_MEDIAN_MAX_PCT / 2


@pytest.mark.parametrize("err,flags,code", [
    (-spec.HOLDOUT_MAX_PCT * INSIDE, [], 0),                                    # inside the spec bound
    (-spec.HOLDOUT_MAX_PCT * INSIDE, ["--max-holdout-err-pct", repr(TIGHT_HOLD)], 1),  # fails when tightened
    (TIGHT_HOLD * INSIDE, ["--max-holdout-err-pct", repr(TIGHT_HOLD)], 0),      # the tightened bound's inside
    (TIGHT_HOLD * OUTSIDE, ["--max-holdout-err-pct", repr(TIGHT_HOLD)], 1),     # and outside
], ids=["spec-inside", "tight-spec-inside", "tight-inside", "tight-outside"])
def test_tighter_holdout_flag(tmp_path, err, flags, code):
    p = validate(write(tmp_path, base_rows() + [point("holdout", 0.0, err, "0to1")]), *flags)
    assert p.returncode == code, p.stdout + p.stderr
    line = line_of(p, f"surrogate holdout cell={CELL} ")
    assert line.endswith("pass" if code == 0 else "FAIL")
    assert f"bound={(TIGHT_HOLD if flags else spec.HOLDOUT_MAX_PCT):g} " in line


@pytest.mark.parametrize("errs,flags,code", [
    ([spec.SOLVER_WORST_MAX_PCT * INSIDE], ["--max-solver-err-pct", repr(TIGHT_WORST)], 1),
    ([TIGHT_WORST * INSIDE], ["--max-solver-err-pct", repr(TIGHT_WORST)], 0),
    ([spec.SOLVER_MEDIAN_MAX_PCT * INSIDE, -spec.SOLVER_MEDIAN_MAX_PCT * INSIDE], [], 0),
    ([spec.SOLVER_MEDIAN_MAX_PCT * INSIDE, -spec.SOLVER_MEDIAN_MAX_PCT * INSIDE],
     ["--max-solver-median-pct", repr(TIGHT_MEDIAN)], 1),
    ([TIGHT_MEDIAN * INSIDE, -TIGHT_MEDIAN * INSIDE], ["--max-solver-median-pct", repr(TIGHT_MEDIAN)], 0),
], ids=["worst-tight-spec-inside", "worst-tight-inside", "median-spec-inside",
        "median-tight-spec-inside", "median-tight-inside"])
def test_tighter_solver_flags(tmp_path, errs, flags, code):
    """Bounded points: one exact holdout, then design points with the given errors (%)."""
    rows = [point("holdout", 0.0, 0.0)] + [point("design", e, vdd=0.7 + 0.1 * i) for i, e in enumerate(errs)]
    p = validate(write(tmp_path, rows), *flags)
    assert p.returncode == code, p.stdout + p.stderr
    assert verdict(p, f"solver vs ngspice cell={CELL} points={len(rows)} ") == ("pass" if code == 0 else "FAIL")


# -- missing input --------------------------------------------------------------------------------

def test_folder_without_validation_file(tmp_path):
    (tmp_path / "qcrit_dfxtp_1_tt.csv").write_text("cell\n")
    assert_one_line_error(validate(tmp_path), "validation_tt_plain.csv", "not found")


def test_no_points_with_both_values_fails(tmp_path):
    """A file whose bounded rows have no solver value cannot pass by having nothing to check."""
    row = point("holdout", 0.0, 0.0)
    row["solver_status"], row["solver_qcrit_fC"] = "failed", ""
    p = validate(write(tmp_path, [row]))
    assert p.returncode == 1
    assert (f"FAIL solver vs ngspice cell={CELL} disagreement at a_891_413# 1to0, 1 V, 27 C (holdout): "
            f"ngspice ok {N_FC:.4g} fC, solver failed") in p.stdout
    assert (f"solver vs ngspice cell={CELL} points=1 compared=0 agreed=0 disagreed=1: "
            "no points with both values FAIL") in p.stdout
    assert failed_count(p) == 1


def test_a_cell_without_holdout_points_fails(tmp_path):
    """Two cells, one with a holdout inside the bound and one with none: the second is no pass."""
    rows = [point("holdout", 0.0, 0.0), point("design", 0.0, 0.0)]
    other = point("design", 0.0, 0.0)
    other["cell"] = "c_w"
    p = validate(write(tmp_path, rows + [other]))
    assert p.returncode == 1
    assert "surrogate holdout cell=c_w points=0 compared=0 agreed=0 disagreed=0: no points with both values FAIL" in p.stdout
    assert f"surrogate holdout cell={CELL} points=1 " in p.stdout
    assert failed_count(p) == 1


def test_nan_or_negative_bound_is_refused(tmp_path):
    rows = [point("holdout", 0.0, 0.0)]
    for v in ("nan", "-1"):
        assert_one_line_error(validate(write(tmp_path, rows), "--max-holdout-err-pct", v), "not a percentage")


# -- status disagreements at bounded points (issue 31) -------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
UNJUDGED = Path(__file__).parent / "fixtures" / "unjudged"


def status_row(role, ngspice, solver, surrogate_fc=None, node="a_1059_315#", direction="0to1", vdd=0.7, temp=0.0):
    """A bounded row with the given statuses: 'ok' carries N_FC (ngspice, solver), the surrogate surrogate_fc."""
    row = point(role, 0.0, None, direction, node=node, vdd=vdd, temp=temp)
    row["ngspice_status"], row["solver_status"] = ngspice, solver
    if ngspice != "ok":
        row["ngspice_qcrit_fC"] = row["ngspice_resolution_fC"] = ""
    if solver != "ok":
        row["solver_qcrit_fC"] = ""
    row["surrogate_qcrit_fC"] = "" if surrogate_fc is None else repr(surrogate_fc)
    row["solver_err_pct"] = row["surrogate_err_pct"] = ""
    return row


# (ngspice, solver, surrogate fC, the surrogate's answer printed, the solver check fails too)
HOLDOUT_DISAGREEMENTS = [
    ("ok", "censored", None, "none (solver censored)", True),          # the issue's input 1
    ("censored", "ok", N_FC, f"{N_FC:.4g} fC", True),                  # ngspice censored, the surrogate a value
    ("ok", "ok", None, "none (solver ok)", False),                    # no correction: no surrogate value
    ("no_state", "unwritable", None, "none (solver unwritable)", True),  # both without a Qcrit, different
    ("failed", "failed", None, "none (solver failed)", True),          # neither measured an outcome
    ("non_monotonic", "non_monotonic", None, "none (solver non_monotonic)", True),
]


@pytest.mark.parametrize("ngspice,solver,surrogate,answer,solver_fails", HOLDOUT_DISAGREEMENTS,
                         ids=["ok-censored", "censored-ok", "ok-no-correction", "no_state-unwritable",
                              "both-failed", "both-non_monotonic"])
def test_holdout_status_disagreement_fails(tmp_path, ngspice, solver, surrogate, answer, solver_fails):
    """Beside holdouts inside the bound, one holdout the error cannot judge: the check fails, the
    point is named with both answers and counted among the points."""
    rows = base_rows() + [status_row("holdout", ngspice, solver, surrogate)]
    p = validate(write(tmp_path, rows))
    assert p.returncode == 1, p.stdout
    n_text = f"ok {N_FC:.4g} fC" if ngspice == "ok" else ngspice
    assert (f"FAIL surrogate holdout cell={CELL} disagreement at a_1059_315# 0to1, 0.7 V, 0 C (holdout): "
            f"ngspice {n_text}, surrogate {answer}") in p.stdout
    line = line_of(p, f"surrogate holdout cell={CELL} points=2 compared=1 agreed=0 disagreed=1 ")
    assert line.endswith("FAIL") and "worst_err_pct=0 " in line   # the error alone would pass
    assert verdict(p, f"solver vs ngspice cell={CELL} ") == ("FAIL" if solver_fails else "pass")
    assert failed_count(p) == 1 + solver_fails
    assert "holdout_points=2 holdout_compared=1 holdout_disagreed=1 " in p.stdout


@pytest.mark.parametrize("status", ["censored", "no_state", "unwritable"])
@pytest.mark.parametrize("role", ["holdout", "design", "direct"])
def test_agreement_without_qcrit_passes(tmp_path, status, role):
    """Both engines censored (or without a state, or unwritable) at a bounded point: agreement,
    counted, not failed."""
    p = validate(write(tmp_path, base_rows() + [status_row(role, status, status)]))
    assert p.returncode == 0, p.stdout
    hold = 2 if role == "holdout" else 1
    line = line_of(p, f"surrogate holdout cell={CELL} points={hold} compared=1 agreed={hold - 1} disagreed=0 ")
    assert line.endswith("pass")
    assert verdict(p, f"solver vs ngspice cell={CELL} points=4 compared=3 agreed=1 disagreed=0 ") == "pass"
    assert "FAIL" not in p.stdout and failed_count(p) == 0


@pytest.mark.parametrize("role", spec.SOLVER_BOUNDED_ROLES)
@pytest.mark.parametrize("ngspice,solver", [("ok", "censored"), ("censored", "ok"), ("censored", "no_state")],
                         ids=["ok-censored", "censored-ok", "censored-no_state"])
def test_solver_status_disagreement_at_a_bounded_role_fails(tmp_path, role, ngspice, solver):
    surrogate = N_FC if role == "holdout" and ngspice == "ok" else None
    rows = base_rows() + [status_row(role, ngspice, solver, surrogate, node="a_975_413#", vdd=1.5, temp=-50.0)]
    p = validate(write(tmp_path, rows))
    assert p.returncode == 1, p.stdout
    n_text = f"ok {N_FC:.4g} fC" if ngspice == "ok" else ngspice
    s_text = f"ok {N_FC:.4g} fC" if solver == "ok" else solver
    assert (f"FAIL solver vs ngspice cell={CELL} disagreement at a_975_413# 0to1, 1.5 V, -50 C ({role}): "
            f"ngspice {n_text}, solver {s_text}") in p.stdout
    assert verdict(p, f"solver vs ngspice cell={CELL} points=4 compared=3 agreed=0 disagreed=1 ") == "FAIL"


def test_status_disagreement_at_a_refine_point_is_not_bounded(tmp_path):
    """Refine points are reported, not bounded: a disagreement there leaves the run passing."""
    p = validate(write(tmp_path, base_rows() + [status_row("refine", "ok", "censored")]))
    assert p.returncode == 0, p.stdout
    assert verdict(p, f"solver vs ngspice cell={CELL} points=3 compared=3 agreed=0 disagreed=0 ") == "pass"


@pytest.mark.parametrize("surrogate,code", [(N_FC * (1 + spec.HOLDOUT_MAX_PCT * INSIDE / 100), 0),
                                            (N_FC * (1 + spec.HOLDOUT_MAX_PCT * OUTSIDE / 100), 1),
                                            (None, 1)], ids=["value-inside", "value-outside", "no-value"])
def test_holdout_value_inside_outside_or_missing(tmp_path, surrogate, code):
    """The same holdout with a surrogate value just inside the bound passes, just outside fails, and
    without a value (the solver censored there) fails too: no value is never a pass."""
    solver = "ok" if surrogate is not None else "censored"
    p = validate(write(tmp_path, base_rows() + [status_row("holdout", "ok", solver, surrogate)]))
    assert p.returncode == code, p.stdout
    assert verdict(p, f"surrogate holdout cell={CELL} points=2 ") == ("pass" if code == 0 else "FAIL")


def test_ngspice_ok_without_a_value_is_not_judged(tmp_path):
    """ngspice 'ok' with an empty Qcrit (or zero) gives no error: a disagreement, not a point fewer."""
    for q in ("", "0.0"):
        row = point("holdout", 0.0, 0.0)
        row["ngspice_qcrit_fC"] = q
        p = validate(write(tmp_path, base_rows() + [row]))
        assert p.returncode == 1, p.stdout
        assert "ngspice ok without a value" in p.stdout
        assert verdict(p, f"surrogate holdout cell={CELL} points=2 compared=1 agreed=0 disagreed=1 ") == "FAIL"


def test_issue_input_holdout_left_unjudged_fails():
    """The committed dfxtp_1 validation file with one holdout changed (issue 31, input 1): ngspice ok
    at 7.51341 fC, the solver censored, no surrogate value. 36 holdouts counted, the row named."""
    p = validate(UNJUDGED / "holdout_dropped", "--netlist", "extracted")
    assert p.returncode == 1, p.stdout
    assert ("FAIL surrogate holdout cell=dfxtp_1 disagreement at a_1059_315# 0to1, 0.7 V, 0 C (holdout): "
            "ngspice ok 7.513 fC, surrogate none (solver censored)") in p.stdout
    assert ("FAIL solver vs ngspice cell=dfxtp_1 disagreement at a_1059_315# 0to1, 0.7 V, 0 C (holdout): "
            "ngspice ok 7.513 fC, solver censored") in p.stdout
    assert verdict(p, "surrogate holdout cell=dfxtp_1 points=36 compared=33 agreed=2 disagreed=1 ") == "FAIL"
    assert "holdout_points=36 holdout_compared=33 holdout_disagreed=1 " in p.stdout
    assert failed_count(p) == 2


def test_committed_validation_file_passes():
    """docs/sample/dfxtp_1_tt/validation_tt_extracted.csv as committed: every bounded row compared or
    both censored (2 holdouts, 2 design points), none disagreeing."""
    p = validate(ROOT / "docs" / "sample" / "dfxtp_1_tt", "--netlist", "extracted")
    assert p.returncode == 0, p.stdout
    assert verdict(p, "surrogate holdout cell=dfxtp_1 points=36 compared=34 agreed=2 disagreed=0 ") == "pass"
    assert verdict(p, "solver vs ngspice cell=dfxtp_1 points=96 compared=92 agreed=4 disagreed=0 ") == "pass"
    assert "FAIL" not in p.stdout and failed_count(p) == 0
