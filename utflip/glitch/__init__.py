"""Glitch widths of the cells that drive the registers (issue 12): the driver set (drivers.py)."""
