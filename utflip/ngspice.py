"""Running ngspice: one libngspice instance per worker process, driven through ctypes.

A Session loads a circuit (and with it the sky130 models, ~3.5 s) once; every transient of a search
is then run inside it by control commands (alter, option, tran), so a bisection costs transients,
not model loads. libngspice is not re-entrant: one Session per process.
"""

from __future__ import annotations

import ctypes
import ctypes.util
import os
import re
import subprocess
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from .errors import UtflipError

_ERROR_PAT = re.compile(
    r"(timestep too small|no convergence|singular matrix|error|aborted|simulation interrupted)", re.I)
_IGNORED_ERRORS = ("warning",)
_STREAM_PREFIX = re.compile(r"^\s*(stdout|stderr)\s*")  # libngspice tags each printed line


class NgspiceRunError(UtflipError):
    """ngspice aborted a run or ended it early: the point is failed, never 'no flip'."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _find_library() -> str:
    for cand in (os.environ.get("UTFLIP_LIBNGSPICE"), ctypes.util.find_library("ngspice"),
                 "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if cand and (os.path.exists(cand) or not cand.startswith("/")):
            return cand
    raise UtflipError("libngspice not found: install ngspice's shared library (libngspice0) "
                      "or set UTFLIP_LIBNGSPICE to its path")


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    """The version line of the ngspice executable (part of every cache key)."""
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError as e:
        raise UtflipError(f"ngspice not runnable: {e}") from None
    m = re.search(r"ngspice-\S+", out)
    if not m:
        raise UtflipError("cannot read ngspice's version from 'ngspice -v'")
    return m.group(0)


@dataclass
class TranResult:
    """Waveforms of one transient: time (s) and node voltages (V), by lower-case vector name."""

    time_s: np.ndarray
    v: dict[str, np.ndarray]
    log: str


def process_session() -> "Session":
    """This process's ngspice Session (libngspice is a process-wide library: one per process)."""
    if Session.current is None or Session.current_pid != os.getpid():
        Session.current = Session()
        Session.current_pid = os.getpid()
    return Session.current


class Session:
    """One libngspice instance with one circuit loaded; get it through process_session()."""

    current: "Session | None" = None
    current_pid: int | None = None

    def __init__(self) -> None:
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        self._lib = ctypes.CDLL(_find_library())
        self._lines: list[str] = []
        self._dead: str | None = None
        self._cb = (
            _SendChar(self._on_char), _SendStat(lambda *a: 0), _ControlledExit(self._on_exit),
            _SendData(lambda *a: 0), _SendInitData(lambda *a: 0), _BGThreadRunning(lambda *a: 0),
        )
        self._lib.ngSpice_Init(*self._cb, None)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._circuit_key: str | None = None

    # -- callbacks -------------------------------------------------------------------------
    def _on_char(self, text: bytes, _id: int, _user: object) -> int:
        self._lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status: int, _unload: bool, _quit: bool, _id: int, _user: object) -> int:
        self._dead = f"ngspice exited (status {status})"
        return 0

    # -- commands --------------------------------------------------------------------------
    def command(self, cmd: str) -> list[str]:
        """Run one control-language command; return what ngspice printed meanwhile."""
        if self._dead:
            raise NgspiceRunError(self._dead)
        start = len(self._lines)
        self._lib.ngSpice_Command(cmd.encode())
        out = self._lines[start:]
        if self._dead:
            raise NgspiceRunError(f"{self._dead} during '{cmd}': {' | '.join(out[-5:])}")
        return out

    def load(self, key: str, circuit_lines: list[str]) -> None:
        """Load a circuit (netlist lines, no .control) unless the circuit with this key is loaded."""
        if self._circuit_key == key:
            return
        if self._circuit_key is not None:
            self.command("remcirc")
        self.command("destroy all")
        arr = (ctypes.c_char_p * (len(circuit_lines) + 1))()
        arr[:-1] = [ln.encode() for ln in circuit_lines]
        arr[-1] = None
        start = len(self._lines)
        self._lib.ngSpice_Circ(arr)
        out = self._lines[start:]
        errors = [ln for ln in out if re.search(r"\berror\b", ln, re.I)]
        if self._dead or errors:
            self._circuit_key = None
            raise NgspiceRunError("circuit did not load: " + " | ".join((errors or out)[-3:]))
        self._circuit_key = key

    def vector(self, name: str) -> np.ndarray:
        p = self._lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise NgspiceRunError(f"no vector {name} after the run")
        vi = p.contents
        if not vi.v_realdata:
            raise NgspiceRunError(f"vector {name} is not real")
        return np.ctypeslib.as_array(vi.v_realdata, shape=(vi.v_length,)).copy()

    def op(self, commands: list[str], vectors: list[str]) -> dict[str, float]:
        """Run the control commands (alters, options, one 'op'); return the named vectors' values
        (node voltages V, source currents A as i(vname)). Raises NgspiceRunError on an error."""
        start = len(self._lines)
        self.command("destroy all")
        for c in commands:
            self.command(c)
        bad = [ln for ln in self._lines[start:] if _ERROR_PAT.search(ln)
               and not _STREAM_PREFIX.sub("", ln).lower().startswith(_IGNORED_ERRORS)]
        if bad:
            raise NgspiceRunError("ngspice: " + bad[-1].strip())
        return {name: float(self.vector(name)[0]) for name in vectors}

    def transient(self, commands: list[str], tstop_s: float, vectors: list[str]) -> TranResult:
        """Run the control commands (alters, options, one 'tran'); return the named vectors.

        Raises NgspiceRunError if ngspice reports an abort/non-convergence or the run ends before
        tstop_s: such a run is an error for its point, never an outcome.
        """
        start = len(self._lines)
        self.command("destroy all")
        for c in commands:
            self.command(c)
        log_lines = self._lines[start:]
        bad = [ln for ln in log_lines if _ERROR_PAT.search(ln)
               and not _STREAM_PREFIX.sub("", ln).lower().startswith(_IGNORED_ERRORS)]
        t = self.vector("time")
        if bad:
            raise NgspiceRunError("ngspice: " + bad[-1].strip())
        if len(t) < 2 or t[-1] < tstop_s * (1 - 1e-9):
            raise NgspiceRunError(f"run ended early at {t[-1] if len(t) else 0:.3e} s of {tstop_s:.3e} s")
        v = {name: self.vector(name) for name in vectors}
        return TranResult(t, v, "".join(log_lines))
