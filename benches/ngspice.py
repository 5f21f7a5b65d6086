"""One shared-library ngspice session: load a deck once, then alter sources and rerun."""

import ctypes
import os
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0")


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that mean the analysis result cannot be trusted.
FATAL = ("error", "timestep too small", "singular matrix", "could not find", "unknown subckt",
         "no such vector", "simulation interrupted", "aborted")


# Lines of a transient halted at a stop condition, which resume carries on.
PAUSE = ("interrupted", "pause requested")


class Session:
    """A single ngspice instance in this process. ngspice keeps global state, so there is one per process."""

    _library = None

    def __init__(self, log_path=None, init=()):
        if Session._library is not None:
            raise SimulationError("only one ngspice session per process")
        Session._library = ctypes.CDLL(LIBRARY)
        self.lib = Session._library
        self.lines = []
        self.log = open(log_path, "a") if log_path else None
        self.exited = False
        self._callbacks = (
            _PRINT(self._on_print),
            _STATUS(lambda *args: 0),
            _EXIT(self._on_exit),
            _DATA(lambda *args: 0),
            _INIT(lambda *args: 0),
            _RUNNING(lambda *args: 0),
        )
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Init(*self._callbacks[:5], None, None)
        # the shared library reads .spiceinit from the process's folder, not the run's, so say it here
        self.command("set num_threads=1")
        for line in init:
            self.command(line)

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text, pausing=False):
        """Run one command and return what it printed; raise on a line that voids the result.

        With pausing, a halt at a stop condition that was set is expected, and its interrupt lines
        pass when the condition is reported met.
        """
        start = len(self.lines)
        if self.log:
            self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        if status != 0 or self.exited:
            raise SimulationError(f"ngspice refused {text!r}: " + " | ".join(printed[-5:]))
        halted = pausing and any("condition met" in line for line in printed)
        bad = [line for line in printed if any(word in line.lower() for word in FATAL)
               and not (halted and any(word in line.lower() for word in PAUSE))]
        if bad:
            raise SimulationError(f"{text!r}: " + " | ".join(bad[:5]))
        return printed

    def load(self, deck):
        path = Path(deck).resolve()
        self.command(f"source {path}")
        if not self.command("listing")[:1]:
            raise SimulationError(f"no circuit loaded from {path}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name!r} in plot {self.lib.ngSpice_CurPlot().decode()}")
        vec = info.contents
        if not vec.realdata or vec.length <= 0:
            raise SimulationError(f"vector {name!r} holds no real data")
        return np.ctypeslib.as_array(vec.realdata, shape=(vec.length,)).copy()

    def tran(self, step, stop, start=0.0, uic=True, limit=None):
        # full precision, so that the stop that ngspice is given is the stop that is checked below
        bound = f" {limit:.15g}" if limit else ""
        self.command(f"tran {step:.15g} {stop:.15g} {start:.15g}{bound}" + (" uic" if uic else ""))
        time = self.vector("time")
        if time[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"transient stopped at {time[-1]:g} s of {stop:g} s")
        return time

    def tran_until(self, step, stop, pause, limit=None):
        """Start a transient towards stop that halts once past pause; resume_until carries it on."""
        self._halt_at(pause)
        bound = f" {limit:.15g}" if limit else ""
        self.command(f"tran {step:.15g} {stop:.15g} 0{bound} uic", pausing=True)
        return self._reached(pause)

    def resume_until(self, pause):
        """Carry on the halted transient until it passes pause."""
        self._halt_at(pause)
        self.command("resume", pausing=True)
        return self._reached(pause)

    def _halt_at(self, pause):
        self.command("delete all")
        self.command(f"stop when time > {pause:.15g}")

    def _reached(self, pause):
        time = self.vector("time")
        if time[-1] < pause * (1 - 1e-6):
            raise SimulationError(f"transient halted at {time[-1]:g} s, before {pause:g} s")
        return time
