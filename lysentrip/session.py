"""One ngspice circuit kept loaded through the shared library, so that a search pays the model set-up once."""

import ctypes
import ctypes.util
import os
import re

from .ngspice import ERROR, SimulationError

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class Session:
    """A loaded deck. Commands run in the caller's thread and their output is kept for error checks."""

    def __init__(self, deck_text, log_path):
        name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not name:
            raise SimulationError("the ngspice shared library is not installed")
        self.library = ctypes.CDLL(name)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lines = []
        self.exited = False
        self.log = open(log_path, "w")
        self.callbacks = (SEND_CHAR(self._output), SEND_STAT(lambda *_: 0), CONTROLLED_EXIT(self._exit),
                          BG_RUNNING(lambda *_: 0))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                                  self.callbacks[3], None)
        for line in ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"):
            self.command(line)
        self.log_path = log_path
        self.loaded = False
        self.load(deck_text)

    def load(self, deck_text):
        """Loads a deck in place of the one before, whose circuit is removed so that memory stays flat."""
        if self.loaded:
            self.command("remcirc")
        circuit = [line.encode() for line in deck_text.splitlines()] + [None]
        array = (ctypes.c_char_p * len(circuit))(*circuit)
        mark = len(self.lines)
        if self.library.ngSpice_Circ(array) != 0:
            raise SimulationError(f"ngspice could not load the deck; see {self.log_path}")
        self._check(mark, "loading the deck")
        self.loaded = True

    def _output(self, text, _ident, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        return 0

    def _check(self, mark, what):
        found = [line for line in self.lines[mark:] if ERROR.search(line)]
        if found or self.exited:
            self.log.flush()
            raise SimulationError(f"ngspice failed in {what}: {' | '.join(found[:3]) or 'it exited'}")

    def command(self, text):
        mark = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        self._check(mark, text)
        return self.lines[mark:]

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"ngspice has no real vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def final_values(self):
        """Last value of every node voltage of the current plot, by node name."""
        names = self.library.ngSpice_AllVecs(self.library.ngSpice_CurPlot())
        values, index = {}, 0
        while names[index]:
            name = names[index].decode()
            index += 1
            if name != "time" and "#" not in name and not name.startswith("@"):
                values[name] = self.vector(name)[-1]
        return values

    def close(self):
        self.log.close()
