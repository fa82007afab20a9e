"""Session pool: processes that each hold one loaded circuit for their whole life.

Work comes as units (a cell, or a shared calibration), each a set of generator jobs that yield point
lists and receive their results. A unit is admitted only when every circuit it needs has a place,
runs its jobs in rounds of its own, and gives its places back when its last job returns. A circuit
pays one model load however many sessions serve it, because further sessions fork the loaded one."""

from __future__ import annotations

import multiprocessing
import os
import signal
import time
from collections import deque
from dataclasses import dataclass, field
from multiprocessing import reduction
from multiprocessing.connection import Connection, wait
from pathlib import Path

from .bench import Circuit, Point, point_key, standalone_deck
from .cache import Cache
from .convergence import converge, trials
from .ngspice import SpiceError

RESENDS = 2
SESSIONS_PER_JOB = 2
LOAD_DEATHS = 2


class PoolError(Exception):
    pass


class Unit:
    """Jobs that run together and the circuits they need."""

    def __init__(self, name: str, jobs: list, circuits, group: str = ""):
        self.name = name
        self.group = group
        self.jobs = list(jobs)
        self.circuits = frozenset(circuits)
        self.results: list = [None] * len(self.jobs)
        self.asked: dict[int, list[Point]] = {}
        self.answers: dict[Point, dict] = {}
        self.waiting = 0
        self.round = 0


@dataclass
class Tally:
    simulated: int = 0
    hits: int = 0
    loads: int = 0
    analysis_seconds: float = 0.0
    units: int = 0
    first: float | None = None
    last: float = 0.0


@dataclass
class Task:
    point: Point
    known: list
    tag: int
    units: list[Unit] = field(default_factory=list)
    sent: int = 0


@dataclass
class Handle:
    number: int
    circuit: Circuit
    connection: Connection
    process: multiprocessing.Process | None = None
    pid: int | None = None
    ready: bool = False
    task: Task | None = None
    forking: int | None = None
    retiring: bool = False


class Pool:
    """Keeps session processes keyed by circuit; the parent owns the cache and writes every row."""

    def __init__(self, jobs: int, build: Path, cap: int | None = None, progress=print, cached_only: bool = False):
        if jobs < 1:
            raise PoolError(f"jobs must be at least 1, not {jobs}")
        self.jobs = jobs
        self.cached_only = cached_only
        self.cap = cap if cap is not None else SESSIONS_PER_JOB * jobs
        self.build = Path(build).resolve()
        self.cache = Cache(self.build / "cache" / "sim.sqlite")
        self.progress = progress or (lambda text: None)
        self.context = multiprocessing.get_context("spawn")
        self.version = None

        self.handles: dict[int, Handle] = {}
        self.queues: dict[Circuit, deque[Task]] = {}
        self.held: dict[Circuit, int] = {}
        self.inflight: dict[Point, Task] = {}
        self.load_deaths: dict[Circuit, int] = {}
        self.active: list[Unit] = []
        self.pids: list[int] = []
        self.numbers = 0
        self.tags = 0
        self.units_done = 0
        self.units_total = 0

        self.simulated = 0
        self.forked_runs = 0
        self.hits = 0
        self.started_sessions = 0
        self.loads = 0
        self.load_seconds = 0.0
        self.analysis_seconds = 0.0
        self.deaths = 0
        self.resent = 0
        self.peak = 0
        self.started = time.monotonic()
        self.groups: dict[str, Tally] = {}
        self.circuit_groups: dict[Circuit, str] = {}

    # public

    def run(self, points: list[Point]) -> list[dict]:
        """Results of a plain point list, as one unit with one job."""
        def job():
            return (yield list(points))

        unit = Unit("points", [job()], {point.circuit for point in points})
        return self.run_units([unit])[0][0]

    def run_units(self, units: list[Unit]) -> list[list]:
        for unit in units:
            if len(unit.circuits) > self.cap:
                raise PoolError(f"{unit.name} needs {len(unit.circuits)} circuits, and the pool holds at most "
                                f"{self.cap} sessions ({self.jobs} jobs)")
        waiting = deque(units)
        self.units_total += len(units)
        while waiting or self.active:
            while waiting and self._admit(waiting[0]):
                self._begin(waiting.popleft())
            if not self.active:
                if waiting:
                    raise PoolError(f"{waiting[0].name} cannot be admitted to an idle pool")
                break
            self._dispatch()
            self._listen()
        return [unit.results for unit in units]

    def group_figures(self) -> dict[str, dict]:
        """Figures of each group of units (a corner); the spans of groups overlap in one pool run."""
        return {name: dict(simulated=tally.simulated, cache_hits=tally.hits, model_loads=tally.loads,
                           analysis_seconds=tally.analysis_seconds, units=tally.units,
                           span_seconds=tally.last - tally.first if tally.first is not None else 0.0)
                for name, tally in self.groups.items()}

    def figures(self) -> dict:
        wall = time.monotonic() - self.started
        return dict(simulated=self.simulated, forked_runs=self.forked_runs, cache_hits=self.hits,
                    sessions=self.started_sessions, model_loads=self.loads, peak_sessions=self.peak, deaths=self.deaths, resent=self.resent,
                    load_seconds=self.load_seconds, analysis_seconds=self.analysis_seconds, wall_seconds=wall,
                    jobs=self.jobs, efficiency=self.analysis_seconds / (wall * self.jobs))

    def sessions(self) -> list[tuple[int | None, Circuit, Point | None]]:
        """Each live session's pid, circuit and the point it is running."""
        return [(handle.pid, handle.circuit, handle.task.point if handle.task else None)
                for handle in list(self.handles.values())]

    def close(self) -> None:
        self._stop_all(list(self.handles.values()))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    # units

    def _places_free(self) -> int:
        unspawned = sum(1 for circuit in self.held if not self._of(circuit))
        forking = sum(1 for handle in self.handles.values() if handle.forking is not None)
        return self.cap - len(self.handles) - forking - unspawned

    def _admit(self, unit: Unit) -> bool:
        needed = len(unit.circuits - set(self.held))
        if self._places_free() < needed:
            # an idle extra session gives its place to a waiting unit, so no circuit waits on it
            for handle in sorted(self.handles.values(), key=lambda handle: handle.process is not None):
                if self._places_free() >= needed:
                    break
                if (handle.ready and handle.task is None and handle.forking is None
                        and len(self._of(handle.circuit)) > 1):
                    self._stop(handle)
        if self._places_free() < needed:
            return False
        for circuit in unit.circuits:
            self.held[circuit] = self.held.get(circuit, 0) + 1
            self.queues.setdefault(circuit, deque())
            self.circuit_groups[circuit] = unit.group
        self.active.append(unit)
        tally = self._tally(unit.group)
        if tally.first is None:
            tally.first = time.monotonic()
        return True

    def _begin(self, unit: Unit) -> None:
        for k, job in enumerate(unit.jobs):
            try:
                unit.asked[k] = next(job)
            except StopIteration as stop:
                unit.results[k] = stop.value
        self._round(unit)

    def _round(self, unit: Unit) -> None:
        while unit.asked:
            points = list(dict.fromkeys(point for points in unit.asked.values() for point in points))
            strangers = {point.circuit for point in points} - unit.circuits
            if strangers:
                raise PoolError(f"{unit.name} asked for a point on a circuit it did not declare "
                                f"({', '.join(sorted(circuit.bench for circuit in strangers))} bench)")
            unit.round += 1
            unit.answers = {}
            missing = []
            for point in points:
                known = []
                result = converge(self._cached(known, unit.group), point)
                if result is None:
                    missing.append((point, known))
                else:
                    unit.answers[point] = result
            self.progress(f"{unit.name} round {unit.round}: {len(points) - len(missing)} points cached, "
                          f"{len(missing)} to simulate ({self.simulated} simulated so far, "
                          f"{self.units_done} of {self.units_total} units done)")
            if missing and self.cached_only:
                raise PoolError(f"{unit.name} round {unit.round}: {len(missing)} points are not in the cache, "
                                f"the first on the {missing[0][0].circuit.bench} bench")
            if missing:
                unit.waiting = len(missing)
                for point, known in missing:
                    self._enqueue(unit, point, known)
                return
            self._feed(unit)
        self._finish(unit)

    def _feed(self, unit: Unit) -> None:
        asked = {}
        for k, points in unit.asked.items():
            try:
                asked[k] = unit.jobs[k].send([unit.answers[point] for point in points])
            except StopIteration as stop:
                unit.results[k] = stop.value
        unit.asked = asked
        unit.answers = {}

    def _finish(self, unit: Unit) -> None:
        self.active.remove(unit)
        self.units_done += 1
        tally = self._tally(unit.group)
        tally.units += 1
        tally.last = time.monotonic()
        for circuit in unit.circuits:
            self.held[circuit] -= 1
            if self.held[circuit] == 0:
                del self.held[circuit]
                del self.queues[circuit]
                self._stop_all(self._of(circuit))

    def _deliver(self, task: Task, result: dict) -> None:
        del self.inflight[task.point]
        for unit in task.units:
            unit.answers[task.point] = result
            unit.waiting -= 1
            if unit.waiting == 0:
                self._feed(unit)
                self._round(unit)

    # cache

    def _version(self) -> str:
        if self.version is None:
            receive, send = self.context.Pipe(duplex=False)
            process = self.context.Process(target=_report_version, args=(send,))
            process.start()
            send.close()
            try:
                self.version = receive.recv()
            except EOFError:
                raise SpiceError("the ngspice version process died before it answered") from None
            finally:
                process.join()
            if isinstance(self.version, Exception):
                raise self.version
        return self.version

    def _cached(self, known: list, group: str):
        def lookup(trial: Point) -> dict | None:
            result = self.cache.get(point_key(trial, self._version()), trial)
            known.append(result)
            self.hits += result is not None
            self._tally(group).hits += result is not None
            return result
        return lookup

    def _tally(self, group: str) -> "Tally":
        return self.groups.setdefault(group, Tally())

    def _store(self, point: Point, simulated: list[tuple[int, dict]]) -> None:
        if not simulated:
            return
        versions = trials(point)
        rows = [(point_key(versions[k], self._version()), standalone_deck(versions[k]), raw) for k, raw in simulated]
        self.cache.put_many(rows)

    # sessions

    def _of(self, circuit: Circuit) -> list[Handle]:
        return [handle for handle in self.handles.values() if handle.circuit == circuit]

    def _busy(self) -> int:
        return sum(1 for handle in self.handles.values() if handle.task is not None or not handle.ready)

    def _enqueue(self, unit: Unit, point: Point, known: list) -> None:
        task = self.inflight.get(point)
        if task is None:
            self.tags += 1
            task = Task(point, known, self.tags)
            self.inflight[point] = task
            self.queues[point.circuit].append(task)
        task.units.append(unit)

    def _order(self) -> list[Circuit]:
        """Circuits with queued points, those of the earliest admitted unit first."""
        order = []
        for unit in self.active:
            for circuit in sorted(unit.circuits, key=lambda circuit: (circuit.bench, circuit.cell)):
                if circuit not in order and self.queues.get(circuit):
                    order.append(circuit)
        return order

    def _dispatch(self) -> None:
        order = self._order()
        for circuit in order:
            queue = self.queues[circuit]
            for handle in self._of(circuit):
                if not queue or self._busy() >= self.jobs:
                    break
                if handle.ready and handle.task is None and not handle.retiring:
                    self._send(handle, queue.popleft())

        for circuit in order:
            if self._busy() >= self.jobs:
                break
            if not self.queues[circuit]:
                continue
            sessions = self._of(circuit)
            if not sessions:
                self._spawn(circuit)
            elif not any(handle.ready and handle.task is None for handle in sessions) and self._places_free() > 0:
                source = next((handle for handle in sessions if handle.ready and not handle.retiring), None)
                if source is not None and all(handle.forking is None for handle in sessions):
                    self._fork(source)

    def _send(self, handle: Handle, task: Task) -> None:
        task.sent += 1
        handle.task = task
        # A session can die after it was last heard from and before this send, so a closed pipe here is
        # that death and not a fault of the pool.
        try:
            handle.connection.send(("point", task.tag, task.point, task.known))
        except OSError:
            self._died(handle, "the session process ended")

    def _spawn(self, circuit: Circuit) -> None:
        self.numbers += 1
        run_dir = self.build / "run" / f"session-{self.numbers}"
        ours, theirs = self.context.Pipe()
        saved = {name: os.environ.get(name) for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS")}
        os.environ.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
        try:
            process = self.context.Process(target=_serve, args=(theirs, str(run_dir), circuit), daemon=True)
            process.start()
        finally:
            for name, value in saved.items():
                if value is None:
                    os.environ.pop(name, None)
                else:
                    os.environ[name] = value
        theirs.close()
        self._add(Handle(self.numbers, circuit, ours, process=process, pid=process.pid))

    def _fork(self, source: Handle) -> None:
        self.numbers += 1
        source.forking = self.numbers
        try:
            source.connection.send(("fork", str(self.build / "run" / f"session-{self.numbers}"), os.getpid()))
        except OSError:
            self._died(source, "the session process ended")

    def _add(self, handle: Handle) -> None:
        self.handles[handle.number] = handle
        self.started_sessions += 1
        self.peak = max(self.peak, len(self.handles))

    def _listen(self) -> None:
        connections = {handle.connection: handle for handle in self.handles.values()}
        if not connections:
            return
        for connection in wait(list(connections)):
            handle = connections[connection]
            if handle.number not in self.handles:
                continue
            try:
                message = connection.recv()
            except (EOFError, OSError):
                self._died(handle, "the session process ended")
                continue
            self._take(handle, message)

    def _take(self, handle: Handle, message: tuple) -> None:
        kind = message[0]
        if kind == "ready":
            _, handle.pid, version, load_seconds = message
            self.pids.append(handle.pid)
            if handle.process is not None:
                self.loads += 1
                self.load_seconds += load_seconds
                self._tally(self.circuit_groups.get(handle.circuit, "")).loads += 1
            if self.version is not None and version != self.version:
                raise SpiceError(f"a session runs {version}, the cache keys hold {self.version}")
            handle.ready = True
        elif kind == "forked":
            number, handle.forking = handle.forking, None
            try:
                fd = reduction.recv_handle(handle.connection)
            except (EOFError, OSError, RuntimeError):
                _kill(message[1])
                self._died(handle, "the session process ended while it forked")
                return
            self._add(Handle(number, handle.circuit, Connection(fd), pid=message[1]))
        elif kind == "result":
            _, tag, result, simulated, used, seconds = message
            task = handle.task
            if task is None or task.tag != tag:
                raise PoolError(f"session {handle.number} answered a point it was not given")
            handle.task = None
            self.simulated += len(simulated)
            if handle.process is None:
                self.forked_runs += len(simulated)
            self.hits += used
            self.analysis_seconds += seconds
            tally = self._tally(task.units[0].group)
            tally.simulated += len(simulated)
            tally.hits += used
            tally.analysis_seconds += seconds
            self._store(task.point, simulated)
            self._deliver(task, result)
        elif kind == "crashed":
            self._died(handle, message[2].strip().splitlines()[-1] if message[2].strip() else "crashed")
        elif kind == "load failed":
            self._stop(handle)
            raise SpiceError(f"{handle.circuit.bench} bench of {handle.circuit.cell} did not load: {message[1]}")
        else:
            raise PoolError(f"session {handle.number} sent {kind!r}")

    def _died(self, handle: Handle, reason: str) -> None:
        """A dead session's point goes to another session, at most twice again; nothing of it is cached."""
        self.deaths += 1
        self._stop(handle)
        task = handle.task
        if not handle.ready:
            self.load_deaths[handle.circuit] = self.load_deaths.get(handle.circuit, 0) + 1
            if self.load_deaths[handle.circuit] > LOAD_DEATHS:
                raise SpiceError(f"{handle.circuit.bench} bench of {handle.circuit.cell}: a session died while "
                                 f"loading, {LOAD_DEATHS + 1} times ({reason})")
        if task is None:
            return
        if task.sent > RESENDS:
            self._deliver(task, {"failed": f"ngspice session died on this point {task.sent} times ({reason})"})
            return
        self.resent += 1
        self.queues[task.point.circuit].appendleft(task)

    def _stop_all(self, handles: list[Handle]) -> None:
        # forked sessions first, so that their spawned parent is still there to reap them
        for handle in sorted(handles, key=lambda handle: handle.process is not None):
            self._stop(handle)

    def _stop(self, handle: Handle) -> None:
        self.handles.pop(handle.number, None)
        handle.retiring = True
        try:
            handle.connection.send(("stop",))
        except OSError:
            pass
        if handle.process is not None:
            handle.process.join(timeout=None if handle.ready and handle.task is None else 0)
            if handle.process.is_alive():
                handle.process.kill()
                handle.process.join()
        elif handle.pid is not None and handle.task is not None:
            _kill(handle.pid)
        handle.connection.close()


def _kill(pid: int) -> None:
    try:
        os.kill(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def _serve(connection, run_dir: str, circuit: Circuit) -> None:
    from .session import serve

    serve(connection, run_dir, circuit)


def _report_version(connection) -> None:
    from .ngspice import NgSpice

    try:
        connection.send(NgSpice().version())
    except SpiceError as error:
        connection.send(error)


def figures_line(figures: dict) -> str:
    return (f"ngspice runs {figures['simulated']} simulated, {figures['cache_hits']} from the cache; "
            f"{figures['sessions']} sessions, {figures['model_loads']} model loads; "
            f"analysis {figures['analysis_seconds']:.1f} s in {figures['wall_seconds']:.1f} s wall on "
            f"{figures['jobs']} jobs, efficiency {figures['efficiency']:.2f}")


def group_line(group: str, figures: dict) -> str:
    return (f"{group}: ngspice runs {figures['simulated']} simulated, {figures['cache_hits']} from the cache; "
            f"{figures['model_loads']} model loads; analysis {figures['analysis_seconds']:.1f} s; "
            f"{figures['units']} units over {figures['span_seconds']:.1f} s")


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))
