"""Liberty: reading a library in place (reader: the kit's, to compare) and writing the project's own
low-voltage libraries from its ngspice runs (the other modules of this subpackage)."""

from .reader import Group, Liberty, LibertyTable, Thresholds, TimingArc, parse

__all__ = ["Group", "Liberty", "LibertyTable", "Thresholds", "TimingArc", "parse"]
