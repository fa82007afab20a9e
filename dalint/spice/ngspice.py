"""libngspice session for one worker process, driven through ctypes."""

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SpiceError(Exception):
    def __init__(self, message: str, lines: list[str] | None = None):
        super().__init__(message)
        self.lines = list(lines or [])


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
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# VF_COMPLEX in the vector flags
_COMPLEX = 0x2

COMMAND_BYTES = 1024

# error rules, matched against what ngspice 45 prints
_ERROR_START = re.compile(r"^error\b", re.IGNORECASE)
_STDERR_ERRORS = (
    "simulation(s) aborted",
    "simulation interrupted",
    "timestep too small",
    "doanalyses:",
    "no such",
    "unknown",
    "not available",
    "not yet available",
    "could not find",
    "can't find",
    "is not a valid",
    "cannot recover",
)
_STDOUT_ERRORS = ("solution failed",)

# The kit's own spinit (libs.tech/ngspice) sets HSPICE compatibility for its model cards, and every run
# must read them the same way. Without it the ss and ff sections give other devices (clkinv_8 at
# ff_100C_1v65, 1075 ps and 0.5 fF, rises in 57.93 ps instead of 61.81 ps), while tt reads the same.
BEHAVIOUR = "hsa"
# The command line otherwise runs its device models on two threads, as a session never does.
SPICEINIT = f"set ngbehavior={BEHAVIOUR}\nset num_threads=1\n"

_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE
)

# A tran must end on its stop time. ngspice lands on it exactly, and the
# relative term only matters for stops far beyond our nanosecond windows.
STOP_TOLERANCE = 1e-18
STOP_RELATIVE = 1e-12

_instance = None


def spice_number(text: str) -> float:
    match = _NUMBER.match(text.strip())
    if not match:
        raise SpiceError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


def transient_stop(analysis: str) -> float:
    words = analysis.split()
    if len(words) < 3 or words[0].lower() != "tran":
        raise SpiceError(f"tran analysis {analysis!r} has no stop time")
    return spice_number(words[2])


def stop_reached(last_time: float, stop_time: float) -> bool:
    return abs(last_time - stop_time) <= max(STOP_TOLERANCE, STOP_RELATIVE * abs(stop_time))


def instance(library: str | None = None) -> "NgSpice":
    """The session of this process, started on first use."""
    if _instance is None:
        return NgSpice(library)
    if library is not None and os.path.realpath(library) != _instance.library:
        raise SpiceError(
            f"ngspice is already loaded from {_instance.library}, not {library}"
        )
    return _instance


def _find_library(library: str | None) -> str:
    if library is None:
        library = os.environ.get("DALINT_LIBNGSPICE") or None
        source = "DALINT_LIBNGSPICE"
    else:
        source = "argument"
    if library is None:
        library = ctypes.util.find_library("ngspice")
        if library is None:
            raise SpiceError(
                "libngspice not found: set DALINT_LIBNGSPICE to the shared library"
            )
        return library
    if not os.path.isfile(library):
        raise SpiceError(f"libngspice missing: {library} (from {source}) does not exist")
    return os.path.realpath(library)


class NgSpice:
    def __init__(self, library: str | None = None):
        global _instance

        path = _find_library(library)
        if _instance is not None:
            raise SpiceError(
                "libngspice keeps global state, so only one NgSpice can exist in a process"
            )

        # One thread a run, because the workers already fill the cores. OpenMP
        # reads the variable when the library loads.
        os.environ["OMP_NUM_THREADS"] = "1"
        try:
            self._lib = ctypes.CDLL(path)
        except OSError as error:
            raise SpiceError(f"cannot load libngspice from {path}: {error}") from error
        _instance = self
        self.library = os.path.realpath(path) if os.path.exists(path) else path

        self._printed: list[str] = []
        self._exit: tuple[int, bool] | None = None
        self._background = False
        self._closed = False
        self._loaded = False
        self.warnings: list[str] = []

        self._declare()

        # ngspice holds raw pointers to these, so they must live as long as we do
        self._callbacks = (
            _SendChar(self._on_char),
            _SendStat(self._on_status),
            _ControlledExit(self._on_exit),
            _BGThreadRunning(self._on_background),
        )
        send_char, send_status, controlled_exit, background = self._callbacks
        status = self._lib.ngSpice_Init(
            send_char, send_status, controlled_exit, None, None, background, None
        )
        banner = self._take()
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}", banner)

        self.command("set num_threads=1")
        self.command(f"set ngbehavior={BEHAVIOUR}")

    def _declare(self):
        lib = self._lib
        lib.ngSpice_Init.argtypes = [
            _SendChar, _SendStat, _ControlledExit, ctypes.c_void_p, ctypes.c_void_p,
            _BGThreadRunning, ctypes.c_void_p,
        ]
        lib.ngSpice_Init.restype = ctypes.c_int
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.restype = ctypes.c_int
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngSpice_Circ.restype = ctypes.c_int
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        lib.ngSpice_CurPlot.argtypes = []
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        lib.ngSpice_AllPlots.argtypes = []
        lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        lib.ngSpice_running.argtypes = []
        lib.ngSpice_running.restype = ctypes.c_bool

    # callbacks
    def _on_char(self, text, ident, user):
        if text is not None:
            self._printed.append(text.decode(errors="replace"))
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_requested, ident, user):
        self._exit = (status, bool(quit_requested))
        return 0

    def _on_background(self, running, ident, user):
        self._background = bool(running)
        return 0

    # printed output
    def _take(self) -> list[str]:
        lines, self._printed = self._printed, []
        return lines

    def _check_usable(self):
        if self._closed:
            raise SpiceError("ngspice session is closed")
        if self._exit is not None:
            status, quit_requested = self._exit
            reason = "on quit" if quit_requested else "after an error it cannot recover from"
            raise SpiceError(
                f"ngspice asked to exit {reason} (status {status}); "
                "the worker process must be restarted"
            )
        if self._background or self._lib.ngSpice_running():
            raise SpiceError("ngspice is running a background thread")

    def _judge(self, what: str, status: int, lines: list[str]) -> list[str]:
        errors = []
        warnings = []
        for line in lines:
            stream, _, text = line.partition(" ")
            if stream not in ("stdout", "stderr"):
                stream, text = "stdout", line
            text = text.strip()
            lowered = text.lower()
            if _ERROR_START.match(text):
                errors.append(text)
            elif stream == "stderr" and any(rule in lowered for rule in _STDERR_ERRORS):
                errors.append(text)
            elif stream == "stdout" and any(rule in lowered for rule in _STDOUT_ERRORS):
                errors.append(text)
            elif stream == "stderr" and text:
                warnings.append(text)
        self.warnings = warnings

        if status != 0:
            errors.append(f"ngspice returned {status}")
        if self._exit is not None:
            errors.append("ngspice asked to exit")
        if errors:
            raise SpiceError(f"{what}: " + " | ".join(errors), lines)
        return lines

    # commands
    def _send(self, text: str) -> tuple[int, list[str]]:
        self._take()
        status = self._lib.ngSpice_Command(text.encode())
        return status, self._take()

    def command(self, text: str) -> list[str]:
        self._check_usable()
        if "\n" in text or not text.strip():
            raise SpiceError(f"not a single ngspice command: {text!r}")
        if text.split()[0].lower().startswith("bg_"):
            raise SpiceError(f"background commands are not used: {text!r}")
        # ngspice copies a command into a buffer of this size without ending it, so a longer one
        # runs on past the buffer
        if len(text.encode()) >= COMMAND_BYTES:
            raise SpiceError(f"ngspice command of {len(text.encode())} bytes, at most {COMMAND_BYTES - 1} "
                             f"are read: {text[:60]!r}")
        status, lines = self._send(text)
        return self._judge(f"ngspice command {text!r}", status, lines)

    def version(self) -> str:
        for line in self.command("version -s"):
            match = re.search(r"\bngspice-\d+(?:\.\d+)*\+?", line)
            if match:
                return match.group(0)
        raise SpiceError("ngspice printed no version")

    # circuit
    def load(self, lines: list[str]):
        self._check_usable()
        cards = [str(line) for line in lines]
        if not cards:
            raise SpiceError("empty netlist")
        for card in cards:
            if "\n" in card or "\r" in card:
                raise SpiceError(f"netlist line holds a line break: {card!r}")
        if cards[-1].strip().lower() != ".end":
            cards.append(".end")

        self._remove_circuit()

        array = (ctypes.c_char_p * (len(cards) + 1))(*[card.encode() for card in cards], None)
        self._take()
        status = self._lib.ngSpice_Circ(array)
        printed = self._take()
        try:
            self._judge(f"loading circuit {cards[0]!r}", status, printed)
        except SpiceError:
            if self._exit is None:
                self._loaded = True
                self._remove_circuit()
            raise
        self._loaded = True

    def _remove_circuit(self):
        self._send("destroy all")
        if self._loaded:
            # a circuit that failed to parse may or may not exist, so the
            # "no circuit loaded" warning is expected here
            self._send("remcirc")
            self._loaded = False

    # analysis
    def _plots(self) -> list[str]:
        return _strings(self._lib.ngSpice_AllPlots())

    def run(self, analysis: str) -> str:
        self._check_usable()
        if not analysis.strip():
            raise SpiceError("empty analysis")
        kind = analysis.split()[0].lower()
        stop = transient_stop(analysis) if kind == "tran" else None
        if not self._loaded:
            raise SpiceError(f"no circuit loaded for {analysis!r}")

        before = set(self._plots())
        problems = []
        printed = []
        try:
            printed = self.command(analysis)
        except SpiceError as error:
            if self._exit is not None:
                raise
            problems.append(str(error))
            printed = error.lines

        plot = (self._lib.ngSpice_CurPlot() or b"").decode()
        if plot in before or plot == "const":
            problems.append(f"{analysis!r} made no new plot")
        elif stop is not None:
            times = self._read(f"{plot}.time", "time", plot)
            if times is None or len(times) == 0:
                problems.append(f"{analysis!r} stored no time points")
            elif not stop_reached(times[-1], stop):
                problems.append(
                    f"{analysis!r} ended at {times[-1]:.6g} s, before its stop time {stop:.6g} s"
                )

        if problems:
            raise SpiceError(" | ".join(problems), printed)
        return plot

    def alter(self, text: str):
        self.command(f"alter {text}")

    def destroy_plots(self):
        self.command("destroy all")

    # vectors
    def _read(self, query: str, name: str, plot: str | None) -> np.ndarray | None:
        pointer = self._lib.ngGet_Vec_Info(query.encode())
        self._take()
        if not pointer:
            return None
        info = pointer.contents
        if info.v_length <= 0:
            return np.empty(0)
        if info.v_flags & _COMPLEX or not info.v_realdata:
            place = f" in plot {plot}" if plot else ""
            raise SpiceError(f"vector {name}{place} is complex, only real vectors are read")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def vector(self, name: str, plot: str | None = None) -> np.ndarray:
        self._check_usable()
        query = f"{plot}.{name}" if plot else name
        values = self._read(query, name, plot)
        place = f" in plot {plot}" if plot else " in the current plot"
        if values is None:
            raise SpiceError(f"no vector {name}{place}")
        if len(values) == 0:
            raise SpiceError(f"vector {name}{place} is empty")
        return values

    def vectors(self, names, plot: str | None = None) -> dict[str, np.ndarray]:
        return {name: self.vector(name, plot) for name in names}

    def vector_names(self, plot: str | None = None) -> list[str]:
        self._check_usable()
        if plot is None:
            plot = (self._lib.ngSpice_CurPlot() or b"").decode()
        if plot not in self._plots():
            raise SpiceError(f"no plot {plot}")
        return _strings(self._lib.ngSpice_AllVecs(plot.encode()))

    @property
    def exited(self) -> bool:
        """ngspice asked to exit; the process cannot run another analysis."""
        return self._exit is not None

    def close(self):
        # libngspice cannot be unloaded safely, so the library stays mapped
        self._closed = True


def _strings(pointer) -> list[str]:
    names = []
    if not pointer:
        return names
    index = 0
    while pointer[index] is not None:
        names.append(pointer[index].decode())
        index += 1
    return names
