"""Typed values of a written Liberty library, in SI units (s, F, W, V, C); the writer converts them
to the library's units (ns, pF, nW) and the reader back.

Conventions (the kit's, sky130_fd_sc_hd): delays from 50 % of the related pin to 50 % of the output;
transitions between 20 % and 80 % of the supply (slew_derate_from_library 1.0); delay and
transition tables over input transition (index_1) x output load (index_2), 7 x 7; constraint
tables over the constrained pin's transition (index_1) x the related (clock) pin's transition
(index_2), 3 x 3.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .. import spec

CELL_PREFIX = "sky130_fd_sc_hd__"
LIBRARY_PREFIX = "utflip_sky130_fd_sc_hd"
DELAY_POINTS = spec.LIBERTY_DELAY_POINTS            # index points per axis of delay and transition tables
CONSTRAINT_POINTS = spec.LIBERTY_CONSTRAINT_POINTS  # index points per axis of setup and hold tables


@dataclass(frozen=True)
class OperatingPoint:
    """Process corner, supply (V), temperature (C) and the netlist characterised."""

    process: str
    vdd_v: float
    temp_c: float
    netlist: str = "extracted"

    @property
    def name(self) -> str:
        """The kit's style: tt_025C_1v80, ss_n40C_1v44 (temperature in whole C, supply in 10 mV)."""
        t = int(round(self.temp_c))
        temp = f"n{-t:02d}C" if t < 0 else f"{t:03d}C"
        mv = int(round(self.vdd_v * 100))
        return f"{self.process}_{temp}_{mv // 100}v{mv % 100:02d}"

    def library_name(self) -> str:
        return f"{LIBRARY_PREFIX}__{self.name}"


@dataclass(frozen=True)
class Table:
    """A lookup table: index_1 and index_2 (SI: s for transitions, F for loads) and values (SI),
    values[i][j] at index_1[i], index_2[j]. variable_1/2 are Liberty's variable names."""

    variable_1: str
    variable_2: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __post_init__(self) -> None:
        if len(self.values) != len(self.index_1) or any(len(r) != len(self.index_2) for r in self.values):
            raise ValueError(f"table values {len(self.values)}x{len(self.values[0]) if self.values else 0} "
                             f"do not match its indices {len(self.index_1)}x{len(self.index_2)}")


@dataclass(frozen=True)
class Table1:
    """A one-axis lookup table (a clock pin's min_pulse_width over its own transition, as the kit
    writes it): index_1 (s) and values (s), values[i] at index_1[i]."""

    variable_1: str
    index_1: tuple[float, ...]
    values: tuple[float, ...]

    def __post_init__(self) -> None:
        if len(self.values) != len(self.index_1) or not self.index_1:
            raise ValueError(f"table of {len(self.values)} values does not match its {len(self.index_1)} index points")


@dataclass(frozen=True)
class Timing:
    """A timing group of a pin: related pin, Liberty timing_type and timing_sense, and its tables by
    Liberty name (cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint,
    fall_constraint)."""

    related_pin: str
    timing_type: str          # combinational, rising_edge, setup_rising, hold_rising, ...
    timing_sense: str | None  # positive_unate, negative_unate, non_unate; None: not written
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass(frozen=True)
class Pin:
    """A signal pin: direction, capacitances (F; inputs), function (outputs), clock flag, its
    timing groups and, for a clock, the minimum pulse widths high and low (s) over its own
    transition (s; Liberty's min_pulse_width timing group: rise_constraint the high pulse,
    fall_constraint the low one)."""

    name: str
    direction: str                     # input / output
    rise_capacitance_f: float | None = None
    fall_capacitance_f: float | None = None
    function: str | None = None
    clock: bool = False
    timings: tuple[Timing, ...] = ()
    min_pulse_width_high: Table1 | None = None
    min_pulse_width_low: Table1 | None = None
    # the file's own `capacitance` (F) as read back (readback.py), checked against capacitance_f
    # and ngspice; None in a model built from measurements (the writer writes capacitance_f)
    file_capacitance_f: float | None = field(default=None, compare=False)

    @property
    def capacitance_f(self) -> float | None:
        """The larger of rise and fall capacitance (F), as Liberty's pin capacitance."""
        caps = [c for c in (self.rise_capacitance_f, self.fall_capacitance_f) if c is not None]
        return max(caps) if caps else None


@dataclass(frozen=True)
class Leakage:
    """Leakage power (W) with the input state it holds in (Liberty 'when', e.g. '!A&B'), or None for
    the cell's overall value."""

    when: str | None
    power_w: float


@dataclass(frozen=True)
class FlipFlop:
    """Liberty's ff group: internal state names, next_state and clocked_on (functions of pins)."""

    iq: str
    iqn: str
    next_state: str
    clocked_on: str


@dataclass(frozen=True)
class Cell:
    """One characterised cell: its name (without the kit's prefix), area (um^2, the kit's LEF),
    pins, ff group, leakage per state and in total (W), and user attributes (declared with define)."""

    name: str
    area_um2: float
    pins: tuple[Pin, ...]
    leakages: tuple[Leakage, ...]
    cell_leakage_w: float | None         # None (and no leakages): left out (leftout.py)
    ff: FlipFlop | None = None
    user_attributes: dict[str, float] = field(default_factory=dict)

    @property
    def full_name(self) -> str:
        return CELL_PREFIX + self.name


@dataclass(frozen=True)
class Library:
    """A written library: its operating point and cells."""

    op: OperatingPoint
    cells: tuple[Cell, ...]

    @property
    def name(self) -> str:
        return self.op.library_name()
