"""The brief's values, written here as literals from the issues' text, against utflip.spec.

Each line quotes where the value is written; a constant moved in utflip/spec.py fails here.
"""

import pytest

from utflip import spec

ISSUES = [
    # issue 2 item 10: --vdd 0.7:1.5:0.1 --temp -50,0,27,125,200 --corner tt
    ("VDD_GRID_V", (0.7, 1.5, 0.1)),
    ("TEMPS_C", (-50.0, 0.0, 27.0, 125.0, 200.0)),
    ("DEFAULT_CORNER", "tt"),
    # issue 11 item 1: --netlist extracted|plain
    ("NETLISTS", ("plain", "extracted")),
    ("DEFAULT_NETLIST", "extracted"),
    # issue 2 done-when: "a voltage grid outside 0.5-2.0 V"
    ("VDD_RANGE_V", (0.5, 2.0)),
    # issue 10 item 1: the model range (-40..125 C)
    ("MODEL_RANGE_C", (-40.0, 125.0)),
    # issue 2 item 4: tau_r = 50 ps, tau_f = 164 ps
    ("TAU_R_S", 50e-12),
    ("TAU_F_S", 164e-12),
    # issue 2 item 5: excursion under 20 % of the swing is no effect
    ("GLITCH_FRACTION", 0.20),
    # issue 2 item 6: default 1 % relative; Q_max default 100 fC
    ("RESOLUTION", 0.01),
    ("Q_MAX_FC", 100.0),
    # issue 2 done-when: halving the maximum timestep changes every Qcrit by under 1 %
    ("TIMESTEP_HALVING_MAX", 0.01),
    # issue 2 item 10: replays every ok row at 0.95 and 1.05 Qcrit
    ("PLAYBACK_FACTORS", (0.95, 1.05)),
    # issue 17 item 1: the longest write phase, counted in doublings from 5 ns, at least 20.48 us
    ("T_PHASE_START_NS", 5.0),
    ("PHASE_DOUBLINGS_MAX", 12),
    # issue 10 item 1: the holdout bound (5 %)
    ("HOLDOUT_MAX_PCT", 5.0),
    # issue 3 item 4: target median <= 2 %, worst <= 5 %
    ("SOLVER_MEDIAN_MAX_PCT", 2.0),
    ("SOLVER_WORST_MAX_PCT", 5.0),
    # issue 3 item 4 ("design, holdout and direct points" in issue 11 item 2)
    ("SOLVER_BOUNDED_ROLES", ("design", "holdout", "direct")),
    ("SOLVER_REPORTED_ROLES", ("refine",)),
    # issue 3 item 6: speedup >= 100
    ("SOLVER_SPEEDUP_MIN", 100.0),
    # issue 10 item 1: 20x fewer transients, 30 min on 8 cores; issue 11 item 4: 16-step bisection
    ("COST_RATIO_MIN", 20.0),
    ("COST_WALL_MAX_MIN", 30.0),
    ("COST_CORES", 8),
    ("BRUTE_FORCE_STEPS", 16),
    # issue 10 item 1: CLK-to-Q against the kit's Liberty (median 10 % extracted, 25 % plain)
    ("CLK_TO_Q_MEDIAN_MAX_PCT", {"extracted": 10.0, "plain": 25.0}),
    # issue 10 item 1: the fault tolerance (the playback band, 5 %)
    ("FAULT_TOLERANCE", 0.05),
    # issue 13: the spine's cells and operating points (tt at 1.8 V, 25 C and tt at 0.8 V, 27 C)
    ("LIBERTY_CELLS", ("dfxtp_1", "inv_1", "buf_1", "nand2_1")),
    ("LIBERTY_OPERATING_POINTS", (("tt", 1.8, 25.0), ("tt", 0.8, 27.0))),
    # the developers' guide: 7x7 delay and 3x3 constraint tables, delays 50 %-50 %, slews 20-80 %
    ("LIBERTY_DELAY_POINTS", 7),
    ("LIBERTY_CONSTRAINT_POINTS", 3),
    ("LIBERTY_DELAY_THRESHOLD_PCT", 50.0),
    ("LIBERTY_SLEW_THRESHOLDS_PCT", (20.0, 80.0)),
    # issue 13 item 2: CLK->Q degraded by 10 %; item 4: worst <= 5 % per type, within 10 % on the path
    ("VIOLATION_DELAY_DEGRADE_PCT", 10.0),
    ("LIBERTY_ENTRY_MAX_PCT", 5.0),
    # issue 14 item 2: against the kit's tt_025C_1v80 tables at 1.8 V, 25 C: median <= 10 % on the
    # extracted layout, <= 25 % on the plain netlist
    # issue 12 item 2: a charge grid (log-spaced, 1-100 fC), widths at 50 % of the supply, the threshold
    # charge where the pulse first reaches 50 % of the supply, by bisection to 1 %
    ("GLITCH_Q_RANGE_FC", (1.0, 100.0)),
    ("GLITCH_LEVEL_FRACTION", 0.5),
    ("GLITCH_THRESHOLD_RESOLUTION", 0.01),
    # issue 12 item 4: within 5 % on widths above 20 ps; item 6: <= 15 minutes on 8 cores
    ("GLITCH_INTERP_MAX_PCT", 5.0),
    ("GLITCH_INTERP_MIN_WIDTH_PS", 20.0),
    ("GLITCH_COST_WALL_MAX_MIN", 15.0),
    ("LIBERTY_KIT_LIBRARY", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("LIBERTY_KIT_POINT", ("tt", 1.8, 25.0)),
    ("LIBERTY_KIT_MEDIAN_MAX_PCT", {"extracted": 10.0, "plain": 25.0}),
    ("PATH_ARRIVAL_MAX_PCT", 10.0),
    # issue 10 item 1: the CI limit (60 min on 2 cores)
    ("CI_LIMIT_MIN", 60.0),
    ("CI_CORES", 2),
]


@pytest.mark.parametrize("name,value", ISSUES, ids=[n for n, _ in ISSUES])
def test_spec_value_is_the_issues(name, value):
    got = getattr(spec, name)
    if isinstance(value, float):
        assert got == pytest.approx(value, rel=1e-12, abs=0), name
    else:
        assert got == value, name


def test_every_spec_value_is_checked():
    """A value added to spec.py without its issue line here fails."""
    public = {n for n in dir(spec) if n.isupper()}
    # the project's own choices, not the issues': pinned here as literals, each asserted below
    own = {"TEMP_RANGE_C", "TMAX_PS", "LIBERTY_ERR_FLOOR_FRACTION", "STA_CLOCK_PERIOD_S",
           "STA_INPUT_TRANSITION_S", "STA_OUTPUT_LOAD_F", "LIBERTY_KIT_RISE_ENTRIES",
           "LIBERTY_KIT_RISE_EXTRACTED_MAX_PCT"}
    assert public - {n for n, _ in ISSUES} == own
    # the class bound of the rising outputs on the extracted layout: at most twice the issues' 10 %
    assert spec.LIBERTY_KIT_RISE_ENTRIES == ("cell_rise", "rise_transition")
    assert spec.LIBERTY_KIT_RISE_EXTRACTED_MAX_PCT == 20.0 <= 2 * spec.LIBERTY_KIT_MEDIAN_MAX_PCT["extracted"]
    assert spec.TEMP_RANGE_C == (-60.0, 225.0)
    assert spec.TMAX_PS == 10.0
    assert spec.LIBERTY_ERR_FLOOR_FRACTION == 0.1
    assert (spec.STA_CLOCK_PERIOD_S, spec.STA_INPUT_TRANSITION_S, spec.STA_OUTPUT_LOAD_F) == (200e-9, 100e-12, 5e-15)


def test_cli_defaults_read_the_spec():
    from utflip.cli import build_parser
    a = build_parser().parse_args(["characterise", "--out", "x"])
    assert a.vdd == "0.7:1.5:0.1" and a.temp == "-50,0,27,125,200" and a.corner == "tt"
    assert a.resolution == 0.01 and a.qmax == 100.0
    v = build_parser().parse_args(["validate", "d"])
    assert (v.max_holdout_err_pct, v.max_solver_err_pct, v.max_solver_median_pct) == (5.0, 5.0, 2.0)


def test_checks_read_the_spec():
    """The modules that decide read the spec's objects, not copies."""
    from utflip import model, playback, search
    assert (playback.LOW, playback.HIGH) == spec.PLAYBACK_FACTORS
    assert (model.TAU_R_S, model.TAU_F_S) == (spec.TAU_R_S, spec.TAU_F_S)
    s = search.SearchSettings()
    assert (s.resolution, s.q_max_fc, s.tmax_s) == (spec.RESOLUTION, spec.Q_MAX_FC, spec.TMAX_PS * 1e-12)
    from utflip.model import Corner
    assert Corner("tt", 1.0, -40.0).extrapolated is False and Corner("tt", 1.0, -40.1).extrapolated is True
    from utflip import outcome
    assert spec.t_phase_max_ns() == 20480.0  # issue 17 item 1: 20.48 us
    assert outcome.T_PHASE_MAX_S == pytest.approx(20.48e-6, rel=1e-12, abs=0)
    assert outcome.T_PHASE_START_S == pytest.approx(5e-9, rel=1e-12, abs=0)
    assert Corner("tt", 1.0, 125.0).extrapolated is False and Corner("tt", 1.0, 125.1).extrapolated is True


def test_fault_harness_reads_the_spec():
    """The fault harness (faults/run.py, outside the package) judges with the spec's tolerance,
    the object itself."""
    from fault_harness import load
    harness = load()
    assert harness.TOLERANCE is spec.FAULT_TOLERANCE
    assert harness.spec is spec
