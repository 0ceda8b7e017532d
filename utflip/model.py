"""Typed values that flow between the stages: corners, strikes, run plans and measurements."""

from __future__ import annotations

from dataclasses import dataclass, field

from .spec import TAU_F_S, TAU_R_S, extrapolated
DIRECTIONS = ("1to0", "0to1")
STRIKE_WINDOW_S = 20 * TAU_F_S  # after the strike's start, steps are at most the plan's tmax_s


@dataclass(frozen=True)
class Corner:
    """An operating point: process corner name, supply (V), temperature (C)."""

    process: str
    vdd_v: float
    temp_c: float

    @property
    def extrapolated(self) -> bool:
        """True where sky130's models are used outside their stated range (spec.MODEL_RANGE_C)."""
        return extrapolated(self.temp_c)


@dataclass(frozen=True)
class Strike:
    """A charge q_fC injected at net in direction '1to0' or '0to1', starting at t_s (s)."""

    net: str
    direction: str
    q_fc: float
    t_s: float


@dataclass(frozen=True)
class Plan:
    """One transient: the written bit, the hold condition it ends in, its timing (s) and strike."""

    corner: Corner
    hold: tuple[tuple[str, int], ...]
    bit: int
    t_phase_s: float
    t_stop_s: float
    strike: Strike | None
    tmax_s: float                       # maximum step (s): in the strike window, or everywhere
    quiet_tmax_s: float | None = None   # maximum step (s) outside [t_s, t_s + STRIKE_WINDOW_S]

    @property
    def step_outside_window_s(self) -> float:
        """Maximum step (s) outside the strike window (tmax_s where no quiet step is set)."""
        return self.quiet_tmax_s if self.quiet_tmax_s is not None else self.tmax_s

    @property
    def t_hold_s(self) -> float:
        """Start of the final hold phase (after three write phases)."""
        return 3 * self.t_phase_s


@dataclass(frozen=True)
class Trace:
    """Measurements of one node in one transient (V, s, V/s)."""

    v_at_strike: float          # just before the strike (for a probe: at the end)
    v_end: float
    v_min_after: float          # after the strike (for a probe: over the final hold phase)
    v_max_after: float
    t_last_outside_s: float     # last time |v - v_end| exceeded the settle band (0 if never)
    slope_end_v_per_s: float    # |dV/dt| over the last SLOPE_WINDOW of the run
    slope_phase_ends_v_per_s: float  # largest |dV/dt| at the end of the three write phases


@dataclass(frozen=True)
class RunResult:
    """Measurements of one transient, by lower-case node name, and its number of time points."""

    traces: dict[str, Trace] = field(default_factory=dict)
    points: int = 0
