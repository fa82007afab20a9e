"""A session process: one libngspice instance, one run folder and one loaded circuit for its whole life."""

from __future__ import annotations

import multiprocessing
import os
import signal
import time
import traceback
from multiprocessing import reduction
from pathlib import Path

import numpy as np

from .bench import Circuit, Point, held_waves, number, session_deck, shaped_alters
from .convergence import converge, trials
from .ngspice import NgSpice, SpiceError


def crossing(time_: np.ndarray, wave: np.ndarray, level: float, direction: str, after: float = 0.0,
             cubic: bool = False) -> float | None:
    """First crossing of `level` in `direction` after `after`, linearly interpolated or, for `cubic`, from
    the cubic through the samples on either side; None if it never happens."""
    begin = int(np.searchsorted(time_, after, side="left")) if after else 0
    hits = crossing_indexes(wave[begin:], level, direction)
    if len(hits) == 0:
        return None
    k = begin + hits[0]
    linear = float(interpolated(time_, wave, level, k))
    if not cubic or k == 0 or k + 2 >= len(time_):
        return linear
    return cubic_crossing(time_[k - 1:k + 3], wave[k - 1:k + 3], level, linear)


def crossing_indexes(wave: np.ndarray, level: float, direction: str) -> np.ndarray:
    """Indexes of the samples after which `wave` crosses `level` in `direction`."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    above = wave >= level if direction == "rise" else wave <= level
    return np.nonzero(above[1:] & ~above[:-1])[0]


def interpolated(time_: np.ndarray, wave: np.ndarray, level: float, k):
    """Time of `level` on the straight line from sample k to k + 1."""
    v0, v1 = wave[k], wave[k + 1]
    return time_[k] + (level - v0) * (time_[k + 1] - time_[k]) / (v1 - v0)


def cubic_crossing(times: np.ndarray, values: np.ndarray, level: float, linear: float) -> float:
    """The root of the cubic through four samples that lies between the middle two, else `linear`."""
    origin, scale = times[1], times[2] - times[1]
    if scale <= 0:
        return linear
    try:
        coefficients = np.polyfit((times - origin) / scale, values - level, 3)
    except (np.linalg.LinAlgError, ValueError):
        return linear
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    if len(roots) != 1:
        return linear
    return float(origin + roots[0] * scale)


def crossings(time_: np.ndarray, wave: np.ndarray, level: float, direction: str) -> list[float]:
    """Every crossing of `level` in `direction`, each linearly interpolated."""
    return interpolated(time_, wave, level, crossing_indexes(wave, level, direction)).tolist()


def train_record(time_: np.ndarray, wave: np.ndarray, level: float, direction: str, count: int,
                 currents: dict[str, np.ndarray]) -> dict:
    """The first `count` crossings, and the running charge of each current at those times."""
    times = crossings(time_, wave, level, direction)[:count]
    return {"times": times,
            "charges": {source: np.interp(times, time_, running_integral(time_, current)).tolist()
                        for source, current in currents.items()}}


def integral(time_: np.ndarray, wave: np.ndarray) -> float:
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time_)))


def running_integral(time_: np.ndarray, wave: np.ndarray) -> np.ndarray:
    return np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time_))])


class Session:
    """Owns the process's NgSpice and its run folder, and holds one circuit."""

    def __init__(self, run_dir: Path, circuit: Circuit):
        self.move(run_dir)
        self.spice = NgSpice()
        self.version = self.spice.version()
        self.circuit = circuit
        self.analysis_seconds = 0.0
        started = time.perf_counter()
        self.waves = held_waves(circuit)
        self.spice.load(session_deck(circuit).splitlines())
        self.load_seconds = time.perf_counter() - started

    def hold(self, waves) -> None:
        """Load the circuit again with a point's PWL waves.

        The waves are loaded with the deck because ngspice copies a command into a 1024-byte buffer, which
        an `alter` of a long PWL vector overruns."""
        if tuple(pin for pin, _ in waves) != self.circuit.wave_pins:
            raise SpiceError(f"point gives waves on {', '.join(pin for pin, _ in waves) or 'no pin'}, "
                             f"the {self.circuit.bench} bench has PWL sources on {', '.join(self.circuit.wave_pins) or 'no pin'}")
        self.spice.load(session_deck(self.circuit, waves).splitlines())
        self.waves = waves

    def move(self, run_dir: Path) -> None:
        run_dir.mkdir(parents=True, exist_ok=True)
        os.chdir(run_dir)

    def simulate(self, point: Point) -> dict:
        if point.circuit != self.circuit:
            raise SpiceError(f"session holds {self.circuit.bench} bench of {self.circuit.cell}, "
                             f"not the point's {point.circuit.bench} bench of {point.circuit.cell}")
        if point.waves != self.waves:
            self.hold(point.waves)
        for source in point.sources:
            for text in shaped_alters(source):
                self.spice.alter(text)
        for load in point.loads:
            self.spice.alter(f"c{load.node} = {number(load.value)}")
        try:
            if point.analysis == "tran":
                return self._tran(point)
            if point.analysis == "op":
                return self._op(point)
        except SpiceError as error:
            return {"error": str(error)[:2000]}
        finally:
            if not self.spice.exited:
                self.spice.destroy_plots()
        raise ValueError(f"unknown analysis {point.analysis}")

    def converge(self, point: Point, known: list) -> tuple[dict, list[tuple[int, dict]], int]:
        """The point's converged result, the trials simulated here by index, and the cached ones used."""
        index = {trial: k for k, trial in enumerate(trials(point))}
        simulated = []
        used = 0

        def lookup(trial):
            nonlocal used
            k = index[trial]
            if k < len(known) and known[k] is not None:
                used += 1
                return known[k]
            result = self.simulate(trial)
            simulated.append((k, result))
            return result

        return converge(lookup, point), simulated, used

    def _analyse(self, command: str) -> None:
        started = time.perf_counter()
        try:
            self.spice.run(command)
        finally:
            self.analysis_seconds += time.perf_counter() - started

    def _tran(self, point: Point) -> dict:
        self._analyse(f"tran {number(point.step)} {number(point.stop)} 0 {number(point.step)}")
        names = {probe.node for probe in point.probes} | set(point.finals) | {train.node for train in point.trains}
        waves = self.spice.vectors(["time"] + [node.lower() for node in names]
                                   + [f"{source.lower()}#branch" for source in point.charges])
        time_ = waves["time"]
        vdd = point.circuit.vdd
        crossings = {
            probe.key: crossing(time_, waves[probe.node.lower()], probe.fraction * vdd, probe.direction,
                                probe.after, probe.cubic)
            for probe in point.probes
        }
        charges = {source: integral(time_, waves[f"{source.lower()}#branch"]) for source in point.charges}
        finals = {node: float(waves[node.lower()][-1]) for node in point.finals}
        result = {"crossings": crossings, "charges": charges, "finals": finals,
                  "end": float(time_[-1]), "stop": point.stop}
        if point.marks:
            marks = np.asarray(point.marks)
            result["marked"] = {
                "charges": {source: np.interp(marks, time_, running_integral(time_, waves[f"{source.lower()}#branch"]))
                            .tolist() for source in point.charges},
                "levels": {node: np.interp(marks, time_, waves[node.lower()]).tolist() for node in point.finals}}
        if point.trains:
            currents = {source: waves[f"{source.lower()}#branch"] for source in point.charges}
            result["trains"] = {
                train.key: train_record(time_, waves[train.node.lower()], train.fraction * vdd, train.direction,
                                        train.count, currents)
                for train in point.trains}
        return result

    def _op(self, point: Point) -> dict:
        self._analyse("op")
        waves = self.spice.vectors([f"{name.lower()}#branch" for name in point.currents])
        return {"currents": {name: float(waves[f"{name.lower()}#branch"][0]) for name in point.currents}}


# session process

def serve(connection, run_dir: str, circuit: Circuit) -> None:
    """Entry of a spawned session: load the circuit, then answer the pool until it says stop."""
    # forked sessions are reaped by the kernel, because the pool cannot wait for them
    signal.signal(signal.SIGCHLD, signal.SIG_IGN)
    try:
        session = Session(Path(run_dir), circuit)
    except SpiceError as error:
        connection.send(("load failed", str(error)[:4000]))
        return
    connection.send(("ready", os.getpid(), session.version, session.load_seconds))
    answer(connection, session)


def answer(connection, session: Session) -> None:
    while True:
        try:
            message = connection.recv()
        except (EOFError, OSError):
            return
        kind = message[0]
        if kind == "stop":
            return
        if kind == "fork":
            fork(connection, session, *message[1:])
        elif kind == "point":
            tag, point, known = message[1:]
            before = session.analysis_seconds
            try:
                result, simulated, used = session.converge(point, known)
            except Exception:
                reason = "ngspice asked to exit" if session.spice.exited else traceback.format_exc()[-4000:]
                connection.send(("crashed", tag, reason))
                return
            if session.spice.exited:
                connection.send(("crashed", tag, "ngspice asked to exit"))
                return
            connection.send(("result", tag, result, simulated, used, session.analysis_seconds - before))
        else:
            connection.send(("crashed", None, f"unknown message {kind!r}"))
            return


def fork(connection, session: Session, run_dir: str, pool_pid: int) -> None:
    """A copy of this loaded session on a pipe of its own; the pool receives the pipe's other end."""
    ours, theirs = multiprocessing.Pipe()
    pid = os.fork()
    if pid == 0:
        try:
            theirs.close()
            connection.close()
            session.move(Path(run_dir))
            session.analysis_seconds = 0.0
            ours.send(("ready", os.getpid(), session.version, 0.0))
            answer(ours, session)
        finally:
            os._exit(0)
    ours.close()
    connection.send(("forked", pid))
    reduction.send_handle(connection, theirs.fileno(), pool_pid)
    theirs.close()
