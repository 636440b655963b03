# ==============================================================================
# session.py    One ngspice transient steered from Python
# ==============================================================================
import ctypes
import ctypes.util
from pathlib import Path

import numpy as np


class SimulationError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p),
                ("type", ctypes.c_int),
                ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)),
                ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)

# Lines of ngspice's output that void a run. Node listings contain names such
# as cal_error, so only a line that starts with "error" counts as one. A pause
# at a breakpoint can print "too many iterations without convergence" with the
# transient intact, so that line is left to the check on the time reached.
FATAL = ("timestep too small", "singular matrix", "simulation interrupted due to error",
         "simulation(s) aborted")


class Session:
    """A deck loaded into libngspice, run in pieces between breakpoints.

    The transient starts with the first advance() and continues with each
    later one, so every conversion lands in one simulation.
    """

    def __init__(self, deck, log, setup=()):
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        self.library = ctypes.CDLL(name)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.log = open(log, "w")
        self.faults = []
        self.exited = None
        # keep the callbacks referenced, or ctypes frees them
        self._callbacks = (SEND_CHAR(self._output), SEND_STAT(self._status),
                           CONTROLLED_EXIT(self._exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, None, None)
        self.started = False
        # Settings that change how the deck is read (ngbehavior above all) must
        # come before it is sourced, as a .spiceinit would give them to ngspice -b.
        for line in setup:
            self.command(line)
        self.command(f"source {Path(deck).resolve()}")

    # ---- callbacks ------------------------------------------------------------------
    def _output(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[-1].strip().lower()
        if body.startswith("error") or any(phrase in body for phrase in FATAL):
            self.faults.append(line)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return status

    # ---- commands -------------------------------------------------------------------
    def command(self, text):
        self.log.write(f"> {text}\n")
        code = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if code != 0 or self.faults or self.exited is not None:
            detail = "; ".join(self.faults[-3:]) or f"exit {self.exited}"
            raise SimulationError(f"'{text}' failed: {detail}")

    def advance(self, until, step="5n", stop="1"):
        """Run the transient up to time `until` (seconds) and pause there."""
        self.command("delete all")
        self.command(f"stop when time > {until:.6e}")
        if self.started:
            self.command("resume")
        else:
            self.command(f"tran {step} {stop}")
            self.started = True
        reached = self.vector("time")[-1]
        if reached < until:
            raise SimulationError(f"transient stopped at {reached:.4e} s before {until:.4e} s")

    def advance_until(self, until, conditions):
        """Run on until time `until` or until any of the conditions holds.

        Each condition is an ngspice expression such as "v(x) > 0.9". Returns
        the time reached, which is below `until` when a condition stopped it.
        """
        self.command("delete all")
        self.command(f"stop when time > {until:.6e}")
        for condition in conditions:
            self.command(f"stop when {condition}")
        if self.started:
            self.command("resume")
        else:
            raise SimulationError("the transient must start with advance()")
        return self.vector("time")[-1]

    def alter(self, source, value):
        self.command(f"alter {source} dc = {value:.9g}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata:
            raise SimulationError(f"no vector {name}")
        length = info.contents.length
        return np.abs(np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()) \
            if name == "time" else np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()

    def close(self):
        self.log.close()
