"""ngspice as a shared library, for many analyses of one circuit in one process."""

import ctypes
import os
import re
import resource
import sys

import numpy

LIBRARY = "/usr/local/lib/libngspice.so"

# ngspice reports most failures as text and still returns 0, so its output is
# read line by line and these lines void the command.
FAILURE = re.compile(r"error|abort|too small|not found|no such|cannot|can.t|unknown|fatal",
                     re.IGNORECASE)
# At the first pause after an operating point that needed gmin stepping, ngspice
# repeats the stepping's stale "Too many iterations without convergence" line.
# The line does not void the pause, because _reached checks how far the run got.
PAUSE = re.compile(r"pause requested|simulation interrupted|condition met")


class SimulatorError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    """The one ngspice instance of this process; ngSpice_Init may run only once."""

    instance = None

    def __init__(self, path):
        try:
            self.handle = ctypes.CDLL(path)
        except OSError as error:
            raise SimulatorError(f"cannot load {path}: {error}")
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Command.restype = ctypes.c_int
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.handle.ngSpice_running.restype = ctypes.c_bool
        self.lines = []
        self.log = None
        self.exited = None
        self.callbacks = (_PRINT(self._print), _STATUS(self._status), _EXIT(self._exit), _THREAD(self._thread))
        if self.handle.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                                    self.callbacks[3], None) != 0:
            raise SimulatorError("ngSpice_Init failed")

    @classmethod
    def get(cls, path):
        if cls.instance is None:
            cls.instance = cls(path)
        return cls.instance

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, immediate, quit, ident, user):
        self.exited = status
        return 0

    def _thread(self, running, ident, user):
        return 0


class Simulator:
    """One circuit in the ngspice library, driven command by command.

    Everything ngspice and the code models write, on their own or through the
    library's print callback, goes to the log, so that nothing but the bench's
    figures reaches standard output.
    """

    def __init__(self, log_path, library=LIBRARY):
        self.log_path = log_path
        self.library = _Library.get(library)
        self.saved_output = None
        self.paused = False

    def __enter__(self):
        if self.library.exited is not None:
            raise SimulatorError(f"ngspice has exited with status {self.library.exited}")
        self.log = open(self.log_path, "a", buffering=1)
        self.library.log = self.log
        sys.stdout.flush()
        self.saved_output = os.dup(1)
        os.dup2(self.log.fileno(), 1)
        return self

    def __exit__(self, kind, value, traceback):
        os.dup2(self.saved_output, 1)
        os.close(self.saved_output)
        self.library.log = None
        self.log.close()
        return False

    def command(self, text, may_pause=False):
        """Run one command; any failure line, a non-zero return or an exit raises."""
        if self.library.exited is not None:
            raise SimulatorError(f"ngspice has exited with status {self.library.exited}")
        self.log.write(f"> {text}\n")
        first = len(self.library.lines)
        result = self.library.handle.ngSpice_Command(text.encode())
        lines = self.library.lines[first:]
        if self.library.exited is not None:
            raise SimulatorError(f"ngspice exited with status {self.library.exited} on '{text}'")
        failures = [line for line in lines if line.startswith("stderr") and FAILURE.search(line)]
        if result != 0 or failures:
            raise SimulatorError(f"'{text}' failed: " + "; ".join(failures or [f"returned {result}"]))
        self.paused = any(PAUSE.search(line) for line in lines)
        if self.paused and not may_pause:
            raise SimulatorError(f"'{text}' stopped early: " + "; ".join(line for line in lines if PAUSE.search(line)))
        return lines

    def use_deck_settings(self):
        """The settings that signoff gives its own decks, because the library reads no .spiceinit."""
        for setting in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"):
            self.command(setting)

    def load(self, deck):
        if not os.path.isfile(deck):
            raise SimulatorError(f"no deck {deck}")
        lines = self.command(f"source {deck}")
        if not any(line.startswith("stdout Circuit:") for line in lines):
            raise SimulatorError(f"no circuit loaded from {deck}")

    def plot(self):
        name = self.library.handle.ngSpice_CurPlot()
        return name.decode() if name else ""

    def transient(self, step, stop, max_step, pause=None):
        """Run a transient from time zero; with pause, stop just past that time.

        Returns True when the analysis stopped at the pause and can resume.
        """
        # Drop the earlier analyses' plots first, because ngspice keeps every plot of a session in memory.
        self.command("destroy all")
        before = self.plot()
        self.command("delete all")
        if pause is not None:
            self.command(f"stop when time > {pause:.6g}")
        self.command(f"tran {step:.6g} {stop:.6g} 0 {max_step:.6g}", may_pause=pause is not None)
        if self.plot() == before or not self.plot().startswith("tran"):
            raise SimulatorError(f"the transient made no new plot (still {self.plot()})")
        return self._reached(stop, pause)

    def resume(self, stop, pause=None):
        self.command("delete all")
        if pause is not None:
            self.command(f"stop when time > {pause:.6g}")
        self.command("resume", may_pause=pause is not None)
        return self._reached(stop, pause)

    def _reached(self, stop, pause):
        end = self.vector("time")[-1]
        target = pause if self.paused else stop
        if end < target * (1 - 1e-9):
            raise SimulatorError(f"the transient ended at {end:.6g} s, short of {target:.6g} s")
        return self.paused

    def vector(self, name):
        info = self.library.handle.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulatorError(f"no vector {name} in {self.plot()}")
        vector = info.contents
        if not vector.real or vector.length < 2:
            raise SimulatorError(f"vector {name} has no real samples")
        values = numpy.ctypeslib.as_array(vector.real, (vector.length,)).copy()
        if not numpy.all(numpy.isfinite(values)):
            raise SimulatorError(f"vector {name} has a sample that is not finite")
        return values

    def table(self, names):
        """The run's time and the named vectors, all of one length."""
        table = {"time": self.vector("time")}
        for name in names:
            table[name] = self.vector(name)
            if len(table[name]) != len(table["time"]):
                raise SimulatorError(f"vector {name} is not on the time scale")
        if numpy.any(numpy.diff(table["time"]) < 0):
            raise SimulatorError("time runs backwards")
        return table


def peak_memory_mb():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime
