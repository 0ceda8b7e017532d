"""The brief's values, in one place: every number the issues fix, read by every check, CLI default
and report. No other module defines one of these numbers; tests/test_spec.py compares each with
the value written in the issues, so that a changed constant fails.

Units are in the names (V, C, s, fC, pct) or stated beside them; fractions are plain ratios.
"""

from __future__ import annotations

# -- grid (issue 2 item 10: the defaults of `utflip characterise`) ---------------------------------
VDD_GRID_V = (0.7, 1.5, 0.1)             # start, stop, step
TEMPS_C = (-50.0, 0.0, 27.0, 125.0, 200.0)
DEFAULT_CORNER = "tt"
NETLISTS = ("plain", "extracted")        # issue 11 item 1: the kit's plain netlist, Magic's extracted layout
DEFAULT_NETLIST = "extracted"            # issue 11 item 1: extracted is the default of every command
VDD_RANGE_V = (0.5, 2.0)                 # issue 2 done-when: a supply outside it is refused
TEMP_RANGE_C = (-60.0, 225.0)            # the CLI refuses temperatures outside (project's bound, not an issue's)
MODEL_RANGE_C = (-40.0, 125.0)           # sky130 models' stated range; outside it rows are extrapolated

# -- the strike (issue 2 item 4) -------------------------------------------------------------------
TAU_R_S = 50e-12
TAU_F_S = 164e-12

# -- outcome and search (issue 2 items 5, 6) -------------------------------------------------------
GLITCH_FRACTION = 0.20                   # output excursion, fraction of the swing: >= is a glitch
RESOLUTION = 0.01                        # relative bisection resolution (default)
Q_MAX_FC = 100.0                         # largest charge tried; above it a row is censored
TMAX_PS = 10.0                           # maximum timestep of strike transients (project's default)

# -- settling (issue 17 item 1): write phases double from the first until the latch settles -------
T_PHASE_START_NS = 5.0                   # the first write phase tried
PHASE_DOUBLINGS_MAX = 12                 # the longest: 5 ns x 2**12 = 20.48 us (at least 20.48 us asked)

# -- checks --------------------------------------------------------------------------------------
TIMESTEP_HALVING_MAX = 0.01              # issue 2: halving tmax moves every Qcrit by under 1 %
PLAYBACK_FACTORS = (0.95, 1.05)          # issue 2 item 10: no upset at the first, upset at the second
HOLDOUT_MAX_PCT = 5.0                    # issue 4 item 2: worst |surrogate - ngspice| / ngspice at holdouts
SOLVER_MEDIAN_MAX_PCT = 2.0              # issue 3 item 4
SOLVER_WORST_MAX_PCT = 5.0               # issue 3 item 4
SOLVER_BOUNDED_ROLES = ("design", "holdout", "direct")  # points the solver bounds apply to
SOLVER_REPORTED_ROLES = ("refine",)      # chosen where the solver is off: reported beside, not bounded
SOLVER_SPEEDUP_MIN = 100.0               # issue 3 item 6: solver CPU per point against ngspice's
COST_RATIO_MIN = 20.0                    # issue 4: brute-force transients / ngspice transients (tt)
BRUTE_FORCE_STEPS = 16                   # issue 4: a 16-step bisection of every grid point
COST_WALL_MAX_MIN = 30.0                 # issue 4: full tt tables on COST_CORES cores, minutes
COST_CORES = 8
CLK_TO_Q_MEDIAN_MAX_PCT = {"extracted": 10.0, "plain": 25.0}  # issues 3 item 7 and 10 item 1
FAULT_TOLERANCE = 0.05                   # relative: the fault harness (faults/) counts a value outside it as caught
# -- Liberty (issue 13) -----------------------------------------------------------------------------
LIBERTY_CELLS = ("dfxtp_1", "inv_1", "buf_1", "nand2_1")            # issue 13: the spine's four cells
LIBERTY_OPERATING_POINTS = (("tt", 1.8, 25.0), ("tt", 0.8, 27.0))   # issue 13 item 3: (corner, V, C)
LIBERTY_DELAY_POINTS = 7                 # the kit's conventions: 7x7 delay and transition tables ...
LIBERTY_CONSTRAINT_POINTS = 3            # ... and 3x3 constraint tables
LIBERTY_DELAY_THRESHOLD_PCT = 50.0       # delays 50 %-50 %
LIBERTY_SLEW_THRESHOLDS_PCT = (20.0, 80.0)  # slews 20-80 % (slew_derate_from_library 1.0)
VIOLATION_DELAY_DEGRADE_PCT = 10.0       # issue 13 item 2: setup/hold where CLK->Q is degraded by 10 %
LIBERTY_ENTRY_MAX_PCT = 5.0              # issue 13 item 4: every entry type against direct ngspice, worst
PATH_ARRIVAL_MAX_PCT = 10.0              # issue 13 item 4: STA arrival at the capture D against ngspice
# -- Liberty against the kit (issue 14 item 2) -------------------------------------------------------
LIBERTY_KIT_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80.lib"   # the kit's tables compared with (read in place)
LIBERTY_KIT_POINT = ("tt", 1.8, 25.0)                        # its operating point: (corner, V, C)
LIBERTY_KIT_MEDIAN_MAX_PCT = {"extracted": 10.0, "plain": 25.0}  # median |err| per entry type
# project's: one wider bound for one class of arcs, the rising outputs (cell_rise, rise_transition)
# on the extracted layout, twice the specification's. Measured reason: the kit's rising tables are
# faster than the kit's own layout under the kit's own models, measured by a deck that shares
# nothing with this project (issue 29: inv_1 on Magic's extraction at 16 of the kit's index points,
# median cell_rise 26.5 %, rise_transition 28.7 % off the kit; its falls 3.9 %, 3.1 %), while that
# deck and this project's tables agree within 4.2 % (../shared/cases/c-liberty-afresh, issue 30)
LIBERTY_KIT_RISE_ENTRIES = ("cell_rise", "rise_transition")
LIBERTY_KIT_RISE_EXTRACTED_MAX_PCT = 20.0
LIBERTY_ERR_FLOOR_FRACTION = 0.1         # project's: a time value (delay, constraint) nearer zero than this
# fraction of its point's input transition is compared against that fraction (a relative error of
# a value near zero measures nothing: inv_1's cell_fall is -35 ps at a 1.68 ns input, 1.8 V)
# -- glitch widths (issue 12) -----------------------------------------------------------------------
GLITCH_Q_RANGE_FC = (1.0, 100.0)         # item 2: the charge grid, log-spaced
GLITCH_LEVEL_FRACTION = 0.5              # item 2: width at 50 % of the supply; the threshold reaches it
GLITCH_THRESHOLD_RESOLUTION = 0.01       # item 2: the threshold charge bisected to 1 %
GLITCH_INTERP_MAX_PCT = 5.0              # item 4: interpolated widths against direct ngspice, worst ...
GLITCH_INTERP_MIN_WIDTH_PS = 20.0        # ... on widths above 20 ps
GLITCH_COST_WALL_MAX_MIN = 15.0          # item 6: the default driver set over the full grid at tt, 8 cores
# the STA's constraints (SDC) of the path check (project's: issue 13 gives none)
STA_CLOCK_PERIOD_S = 200e-9              # long enough for any reg-to-reg path at 0.8 V (slack not checked)
STA_INPUT_TRANSITION_S = 100e-12         # 20-80 % transition of the clock and every input
STA_OUTPUT_LOAD_F = 5e-15                # load on every output port
CI_LIMIT_MIN = 60.0                      # CI on CI_CORES cores, minutes
CI_CORES = 2


def default_vdd_text() -> str:
    """The supply grid as the CLI writes it: 'START:STOP:STEP' in V."""
    return ":".join(f"{v:g}" for v in VDD_GRID_V)


def default_temps_text() -> str:
    """The temperature list as the CLI writes it: 'T1,T2,...' in C."""
    return ",".join(f"{t:g}" for t in TEMPS_C)


def t_phase_max_ns() -> float:
    """The longest write phase tried (ns): T_PHASE_START_NS doubled PHASE_DOUBLINGS_MAX times."""
    return T_PHASE_START_NS * 2 ** PHASE_DOUBLINGS_MAX


def extrapolated(temp_c: float) -> bool:
    """True where sky130's models are used outside their stated range (MODEL_RANGE_C)."""
    return temp_c < MODEL_RANGE_C[0] or temp_c > MODEL_RANGE_C[1]
