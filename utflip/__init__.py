"""Utflip: single-event-upset critical charge of standard-cell registers (sky130)."""

__version__ = "0.1.0"
