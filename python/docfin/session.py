"""One ngspice process for a search: commands, vectors and errors through libngspice."""

import ctypes
import ctypes.util
import os
import resource

import numpy as np


class SpiceError(RuntimeError):
    """ngspice reported an error, or a vector is missing."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

ERROR_WORDS = ("error", "fatal", "timestep too small", "simulation(s) aborted", "could not find", "unable to open")


class Session:
    """A running ngspice. Every command's output goes to the log; an error line raises."""

    def __init__(self, log_path):
        library = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so"
        self._library = ctypes.CDLL(library)
        self._log = open(log_path, "w")
        self._errors = []
        self._exited = False
        self._callbacks = (_PRINT(self._on_print), _STATUS(lambda *_: 0), _EXIT(self._on_exit),
                           _DATA(lambda *_: 0), _INIT(lambda *_: 0), _RUNNING(lambda *_: 0))
        self._library.ngSpice_Init(*self._callbacks[:5], self._callbacks[5], None)
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

    def _on_print(self, text, _identity, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self._log.write(line + "\n")
        lowered = line.lower()
        if any(word in lowered for word in ERROR_WORDS) and "error = " not in lowered:
            self._errors.append(line.strip())
        return 0

    def _on_exit(self, status, _unload, _quit, _identity, _user):
        self._exited = True
        return 0

    def command(self, text):
        self._errors.clear()
        self._library.ngSpice_Command(text.encode())
        self._log.flush()
        if self._errors or self._exited:
            raise SpiceError(f"ngspice failed on '{text}': {'; '.join(self._errors[:3]) or 'it exited'}")

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"ngspice has no real vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        self._log.close()


def cpu_seconds():
    """CPU time of this process, ngspice included, and of its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
