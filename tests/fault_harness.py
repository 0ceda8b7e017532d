"""The fault harness faults/run.py (outside the package), loaded as a module for the tests."""

import importlib.util
import sys
from pathlib import Path

PATH = Path(__file__).resolve().parents[1] / "faults" / "run.py"
NAME = "faults_run"


def load():
    """faults/run.py as the module faults_run (once per session)."""
    if NAME not in sys.modules:
        loader = importlib.util.spec_from_file_location(NAME, PATH)
        mod = importlib.util.module_from_spec(loader)
        sys.modules[NAME] = mod  # before running it: its dataclasses look their module up
        loader.loader.exec_module(mod)
    return sys.modules[NAME]
