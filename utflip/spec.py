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
FAULT_TOLERANCE = 0.05                   # relative: a planted fault is caught outside it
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
