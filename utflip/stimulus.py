"""Pin waveforms from pin roles: write a bit, then bring the cell into a latch's hold condition.

Clock/gate pins go through four phases [not H, H, not H, H], each t_phase_s long, where H is the
level at which the struck latch holds: whatever the latch's position (master, slave, single
latch), by the last phase the written bit has passed every transparent stage and is held.
Data pins carry the written bit throughout; fixed controls (reset, scan enable, data enable)
stay at their functional level.
"""

from __future__ import annotations

from .roles import PinRoles

SLEW_S = 100e-12
N_PHASES = 4


def pin_levels_pwl(roles: PinRoles, hold: dict[str, int], bit: int, vdd_v: float,
                   t_phase_s: float) -> dict[str, list[tuple[float, float]]]:
    """PWL points (time s, volts) per input pin."""
    out: dict[str, list[tuple[float, float]]] = {}
    for pin in roles.toggled:
        h = hold[pin]
        levels = [(1 - h) if k % 2 == 0 else h for k in range(N_PHASES)]
        pts = [(0.0, levels[0] * vdd_v)]
        for k in range(1, N_PHASES):
            t = k * t_phase_s
            pts += [(t, levels[k - 1] * vdd_v), (t + SLEW_S, levels[k] * vdd_v)]
        out[pin] = pts
    for pin in roles.data:
        out[pin] = [(0.0, bit * vdd_v)]
    for pin, level in roles.fixed.items():
        out[pin] = [(0.0, level * vdd_v)]
    return out
