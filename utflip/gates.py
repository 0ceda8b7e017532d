"""Gates: every bound that decides pass or fail, as one small function each, on the values of
utflip.spec. Checks, `utflip validate`, the report and the tests call these; none compares with a
number of its own. Percentages are |errors| in percent; fractions are plain ratios.
"""

from __future__ import annotations

from . import spec


def holdout_ok(worst_abs_pct: float, bound_pct: float = spec.HOLDOUT_MAX_PCT) -> bool:
    """Surrogate holdout: the worst |surrogate - ngspice| / ngspice of a cell within the bound
    (the issues' bound, or a tighter one given by the caller)."""
    return worst_abs_pct <= bound_pct


def solver_ok(median_abs_pct: float, worst_abs_pct: float, median_max_pct: float = spec.SOLVER_MEDIAN_MAX_PCT,
              worst_max_pct: float = spec.SOLVER_WORST_MAX_PCT) -> bool:
    """Solver against ngspice at the bounded roles: median and worst |error| within their bounds
    (the issues' bounds, or tighter ones given by the caller)."""
    return solver_median_ok(median_abs_pct, median_max_pct) and solver_worst_ok(worst_abs_pct, worst_max_pct)


def solver_median_ok(median_abs_pct: float, bound_pct: float = spec.SOLVER_MEDIAN_MAX_PCT) -> bool:
    """The solver's median |error| against ngspice within its bound."""
    return median_abs_pct <= bound_pct


def solver_worst_ok(worst_abs_pct: float, bound_pct: float = spec.SOLVER_WORST_MAX_PCT) -> bool:
    """The solver's worst |error| against ngspice within its bound."""
    return worst_abs_pct <= bound_pct


def timestep_change(q_fc: float, q_half_fc: float) -> float:
    """Relative change of a Qcrit (fC) when the maximum timestep is halved."""
    return abs(q_half_fc - q_fc) / q_fc


def timestep_ok(q_fc: float, q_half_fc: float) -> bool:
    """Halving the timestep moves the Qcrit by under the bound (strictly)."""
    return timestep_change(q_fc, q_half_fc) < spec.TIMESTEP_HALVING_MAX


def playback_ok(low_kind: str, high_kind: str) -> bool:
    """A replayed row: no upset at the low factor, an upset at the high one."""
    return low_kind != "upset" and high_kind == "upset"


def cost_ok(brute_force_transients: int, ngspice_transients: int) -> bool:
    """Full tables: at least COST_RATIO_MIN times fewer ngspice transients than the brute force."""
    return ngspice_transients > 0 and brute_force_transients / ngspice_transients >= spec.COST_RATIO_MIN


def wall_ok(wall_s: float) -> bool:
    """Full tt tables within COST_WALL_MAX_MIN minutes (on spec.COST_CORES cores)."""
    return wall_s <= 60.0 * spec.COST_WALL_MAX_MIN


def speedup_ok(speedup: float) -> bool:
    """Solver CPU per Qcrit point at least SOLVER_SPEEDUP_MIN times below ngspice's."""
    return speedup >= spec.SOLVER_SPEEDUP_MIN


def clk_to_q_ok(median_abs_pct: float, netlist: str) -> bool:
    """CLK-to-Q against the kit's Liberty: median |error| within the netlist's bound."""
    return median_abs_pct <= spec.CLK_TO_Q_MEDIAN_MAX_PCT[netlist]


def outside_tolerance(clean: float, seen: float) -> bool:
    """A value differs from the clean one by more than the fault tolerance (relative)."""
    return abs(seen - clean) / abs(clean) > spec.FAULT_TOLERANCE


def is_glitch(excursion: float) -> bool:
    """An output excursion (fraction of the swing) that counts as a glitch, not 'no effect'."""
    return excursion >= spec.GLITCH_FRACTION


def liberty_entry_err_pct(table_value: float, direct_value: float, transition_s: float | None = None) -> float:
    """|table - direct| in % of the direct ngspice value (a Liberty entry off the table's grid). For a
    time value (delay, transition, constraint: give transition_s, the point's input transition, s)
    the reference is never less than spec.LIBERTY_ERR_FLOOR_FRACTION of that transition."""
    ref = abs(direct_value)
    if transition_s is not None:
        ref = max(ref, spec.LIBERTY_ERR_FLOOR_FRACTION * transition_s)
    return 100.0 * abs(table_value - direct_value) / ref


def liberty_entry_ok(err_pct: float) -> bool:
    """A Liberty entry type's worst error against direct ngspice within spec.LIBERTY_ENTRY_MAX_PCT."""
    return err_pct <= spec.LIBERTY_ENTRY_MAX_PCT


def path_arrival_ok(err_pct: float) -> bool:
    """STA's arrival at the capture D within spec.PATH_ARRIVAL_MAX_PCT of the transistor-level run's
    (either sign; NaN fails)."""
    return abs(err_pct) <= spec.PATH_ARRIVAL_MAX_PCT


def kit_median_bound_pct(netlist: str, entry: str = "") -> float:
    """The bound on an entry type's median |error| against the kit's tables on the netlist:
    spec.LIBERTY_KIT_MEDIAN_MAX_PCT, or for the rising outputs on the extracted layout the
    project's class bound spec.LIBERTY_KIT_RISE_EXTRACTED_MAX_PCT (its measured reason in spec.py)."""
    if netlist == "extracted" and entry in spec.LIBERTY_KIT_RISE_ENTRIES:
        return spec.LIBERTY_KIT_RISE_EXTRACTED_MAX_PCT
    return spec.LIBERTY_KIT_MEDIAN_MAX_PCT[netlist]


def kit_median_ok(median_abs_pct: float, netlist: str, entry: str = "") -> bool:
    """An entry type's median |error| against the kit's tt_025C_1v80 tables over the kit's index
    points within kit_median_bound_pct of the netlist and entry type (NaN fails)."""
    return median_abs_pct <= kit_median_bound_pct(netlist, entry)


def glitch_interp_ok(worst_abs_pct: float) -> bool:
    """A glitch table read between its rows against direct ngspice: the worst |error| on widths
    above spec.GLITCH_INTERP_MIN_WIDTH_PS within spec.GLITCH_INTERP_MAX_PCT (NaN fails)."""
    return worst_abs_pct <= spec.GLITCH_INTERP_MAX_PCT
