"""One ngspice held in this process through libngspice, so that the kit's models load once for many runs."""

import ctypes
import ctypes.util
import math
import os
from pathlib import Path

import numpy

from insh import ngspice
from insh.ngspice import NgspiceError

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")

# the settings that signoff gives ngspice on sky130, sent before the deck is read
SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue", "set numdgt=10")

_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)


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
        self._callbacks = (_SendChar(self._print), _SendStat(self._status), _ControlledExit(self._exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None,
                                  None)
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

    def command(self, text):
        """Run one command and return what it printed. Any error line fails it."""
        if self.exited is not None:
            raise NgspiceError(f"ngspice has exited (status {self.exited}); see {self.folder / 'run.log'}")
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        code = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        printed = self.lines[start:]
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
        """Read a deck, which holds the models, the cell and its fixture but no analysis."""
        path = self.folder / "deck.sp"
        path.write_text(deck)
        self.command(f"source {path.resolve()}")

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

    def transient(self, stop, names, max_step=10e-12):
        """Run a transient to stop (s) and return time and the named vectors (None: every vector), then free
        the plot."""
        stop = float(f"{stop:.9e}")
        self.command(f"tran {max_step:.6g} {stop:.9e} 0 {max_step:.6g}")
        self.runs += 1
        try:
            time = self.vector("time")
            if not math.isclose(time[-1], stop, rel_tol=1e-6, abs_tol=1e-15):
                raise NgspiceError(f"the transient ended at {time[-1]:.6g} s, not {stop:.6g} s")
            if numpy.any(numpy.diff(time) <= 0):
                raise NgspiceError("the time vector does not increase")
            waves = {"time": time}
            if names is None:
                names = [name for name in self.vector_names() if name != "time"]
            for name in names:
                waves[name] = self.vector(name)
                if len(waves[name]) != len(time):
                    raise NgspiceError(f"vector {name!r} has {len(waves[name])} points, time has {len(time)}")
            return waves
        finally:
            self.command("destroy all")

    def close(self):
        self.log.close()
