"""One ngspice held in this process through libngspice, so that the kit's models load once for many runs."""

import ctypes
import ctypes.util
import math
import os
import re
from pathlib import Path

import numpy

from insh import ngspice
from insh.char import models
from insh.ngspice import NgspiceError

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")

# the settings that signoff gives ngspice on sky130, sent before the deck is read
SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue", "set numdgt=10")

# Every run ends by pausing at a rise of this source, never at the analysis's final time, because with the
# step callback installed libngspice cuts the last step to nothing and stops with "timestep too small".
ARM = "insh_arm"
ARM_RAMP = 1e-12
FINAL_MARGIN = 2e-12

_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
_GetSource = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                              ctypes.c_int, ctypes.c_void_p)
_GetSync = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                            ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_PAUSED = re.compile(r"condition met: stop\s+when (.*)$")
_PAUSE_LINES = re.compile(r"pause requested|simulation interrupted", re.IGNORECASE)


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_opened = None


def _open_library():
    global _opened
    if _opened is not None:
        raise NgspiceError("libngspice is already held by a session in this process")
    path = os.environ.get("INSH_LIBNGSPICE")
    names = [path] if path else list(LIBRARY_NAMES) + [ctypes.util.find_library("ngspice")]
    for name in filter(None, names):
        try:
            _opened = ctypes.CDLL(name)
            return _opened
        except OSError:
            continue
    raise NgspiceError(f"libngspice not found (tried {', '.join(filter(None, names))})")


class Session:
    """Commands to one ngspice, with its printed lines kept in folder/run.log and checked for errors."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = open(self.folder / "run.log", "w")
        self.lines = []
        self.exited = None
        self.runs = 0

        self.library = _open_library()
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]

        # keep the callbacks referenced for as long as ngspice may call them
        self._callbacks = (_SendChar(self._print), _SendStat(self._status), _ControlledExit(self._exit),
                           _GetSource(self._source), _GetSync(self._sync))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None,
                                  None)
        self._ident = ctypes.c_int(0)
        self.library.ngSpice_Init_Sync(self._callbacks[3], self._callbacks[3], self._callbacks[4],
                                       ctypes.byref(self._ident), None)
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.schedule = None
        self.paused = None
        for setting in SETTINGS:
            self.command(setting)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _source(self, value, time, name, ident, user):
        return 0

    def _sync(self, time, delta, old, redo, ident, location, user):
        """Before each step: no step longer than the schedule allows where it begins, and none that crosses into
        the next part of the schedule."""
        for until, step in self.schedule or ():
            if time < until:
                delta[0] = min(delta[0], step, max(until - time, step * 1e-3))
                break
        return 0

    def command(self, text, pausing=False):
        """Run one command and return what it printed. Any error line fails it; a command that may pause the
        analysis at a stop condition may print that it did."""
        if self.exited is not None:
            raise NgspiceError(f"ngspice has exited (status {self.exited}); see {self.folder / 'run.log'}")
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        code = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        printed = self.lines[start:]
        if pausing and any(_PAUSED.search(line) for line in printed):
            printed = [line for line in printed if not _PAUSE_LINES.search(line)]
        found = ngspice.errors("\n".join(printed))
        if self.exited is not None:
            found.append(f"ngspice exited with status {self.exited}")
        if code != 0 and not found:
            found.append(f"command returned {code}")
        if found:
            self.log.flush()
            raise NgspiceError(f"ngspice error on '{text}': {'; '.join(found[:3])} (see {self.folder / 'run.log'})")
        return printed

    def load(self, deck):
        """Read a deck, which holds the models, the cell and its fixture but no analysis.

        The deck is sent from memory, with each model directive replaced by the subcircuit it names, and the
        source that ends every run added before its .end. deck.sp keeps it as given, directives and all.
        """
        lines = deck.splitlines()
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
        if not ends:
            raise NgspiceError("the deck has no .end line")
        lines.insert(ends[-1], f"v{ARM} {ARM} 0 pwl(0 0 1 0)")
        (self.folder / "deck.sp").write_text("\n".join(lines) + "\n")
        sent = models.expand("\n".join(lines))
        array = (ctypes.c_char_p * (len(sent) + 1))(*[line.encode() for line in sent], None)
        start = len(self.lines)
        self.log.write(f"> circuit from {self.folder / 'deck.sp'}\n")
        code = self.library.ngSpice_Circ(array)
        self.log.flush()
        found = ngspice.errors("\n".join(self.lines[start:]))
        if code != 0 and not found:
            found.append(f"ngSpice_Circ returned {code}")
        if found:
            raise NgspiceError(f"ngspice error on the deck: {'; '.join(found[:3])} (see {self.folder / 'run.log'})")

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise NgspiceError(f"ngspice has no vector {name!r} (see {self.folder / 'run.log'})")
        info = pointer.contents
        if info.v_length <= 0 or not info.v_realdata:
            raise NgspiceError(f"vector {name!r} is empty")
        values = numpy.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
        if not numpy.all(numpy.isfinite(values)):
            raise NgspiceError(f"vector {name!r} holds a value that is not finite")
        return values

    def vector_names(self):
        """Names of the vectors of the current plot."""
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        plot = self.library.ngSpice_CurPlot()
        listed = self.library.ngSpice_AllVecs(plot)
        names = []
        index = 0
        while listed and listed[index]:
            names.append(listed[index].decode())
            index += 1
        return names

    def operating_point(self, names):
        """Run a DC operating point and return the named vectors' values, then free the plot."""
        self.command("op")
        try:
            return {name: float(self.vector(name)[0]) for name in names}
        finally:
            self.command("destroy all")

    def _waves(self, names, end):
        """The vectors up to end, which the run must have reached, or up to where it halted (end None)."""
        time = self.vector("time")
        if numpy.any(numpy.diff(time) <= 0):
            raise NgspiceError("the time vector does not increase")
        kept = len(time)
        if end is not None:
            if not end < time[-1] <= end + ARM_RAMP * (1 + 1e-6):
                raise NgspiceError(f"the transient paused at {time[-1]:.9g} s, not at {end:.9g} s")
            kept = int(numpy.searchsorted(time, end * (1 + 1e-9), side="right"))
            if not math.isclose(time[kept - 1], end, rel_tol=1e-6, abs_tol=1e-15):
                raise NgspiceError(f"the transient has no point at {end:.6g} s")
        waves = {"time": time[:kept]}
        if names is None:
            names = [name for name in self.vector_names() if name != "time"]
        for name in names:
            values = self.vector(name)
            if len(values) != len(time):
                raise NgspiceError(f"vector {name!r} has {len(values)} points, time has {len(time)}")
            waves[name] = values[:kept]
        return waves

    def _arm(self, times):
        """The arm source rises by one at each of the times, which the runs then pause at."""
        points = [(0.0, 0.0)]
        for level, when in enumerate(times):
            points += [(when, float(level)), (when + ARM_RAMP, float(level + 1))]
        self.command(f"alter @v{ARM}[pwl] = [ " + " ".join(f"{when:.12e} {value:g}" for when, value in points) + " ]")

    def _pause(self, text):
        """Run an analysis command that must pause, and the condition that paused it."""
        printed = self.command(text, pausing=True)
        met = [match.group(1).strip() for match in map(_PAUSED.search, printed) if match]
        if len(met) != 1:
            raise NgspiceError(f"'{text}' ended without pausing at a stop condition (see {self.folder / 'run.log'})")
        return met[0]

    def start(self, stop, names, max_step=10e-12, schedule=None, end=None):
        """Run a transient to stop (s) and return time and the named vectors (None: every vector). The analysis
        stays paused there, so that resume() can carry it on to end.

        A schedule is a list of (until, step) in rising time: before each until no step is longer than its
        step, and after the last one the maximum step is max_step. A run with a step of 10 ps up to some time
        follows a run at 10 ps exactly up to there.
        """
        self.free()
        stop = float(f"{stop:.9e}")
        times = [stop] + ([float(f"{end:.9e}")] if end is not None else [])
        if end is not None and times[1] <= stop:
            raise NgspiceError(f"the run would end at {end:.6g} s, not after its pause at {stop:.6g} s")
        schedule = list(schedule or ())
        if any(later <= earlier for (earlier, _), (later, _) in zip(schedule, schedule[1:])):
            raise NgspiceError(f"the step schedule {schedule} does not rise in time")
        step = min([max_step, *(part for _, part in schedule)])
        self.schedule = schedule
        self._arm(times)
        self.command(f"stop when v({ARM}) > 0.5")
        self.paused = {"end": end and times[-1], "names": names}
        self.runs += 1
        self._pause(f"tran {step:.6g} {times[-1] + FINAL_MARGIN:.9e} 0 {max_step:.6g}")
        return self._waves(names, stop)

    def resume(self, halt=None):
        """Carry the paused run on to its end, or until the first of the halt conditions (such as 'v(q) < 0.9')
        holds. Returns the vectors from the start and whether a halt condition stopped the run."""
        if self.paused is None or self.paused["end"] is None:
            raise NgspiceError("no paused run to resume to an end")
        self.command("delete all")
        self.command(f"stop when v({ARM}) > 1.5")
        for condition in halt or ():
            self.command(f"stop when {condition}")
        met = self._pause("resume")
        end, self.paused["end"] = self.paused["end"], None
        halted = f"v({ARM})" not in met.replace(" ", "")
        return self._waves(self.paused["names"], None if halted else end), halted

    def free(self):
        """Drop the last run: its pause, its stop conditions and its vectors."""
        if self.paused is not None:
            self.paused = None
            self.command("delete all")
            self.command("destroy all")
        self.schedule = None

    def transient(self, stop, names, max_step=10e-12):
        """Run a transient to stop (s) and return time and the named vectors (None: every vector), then free
        the plot."""
        try:
            return self.start(stop, names, max_step)
        finally:
            self.free()

    def close(self):
        self.log.close()
