"""Worker pool: one process, one run folder and one loaded circuit a batch."""

from __future__ import annotations

import math
import multiprocessing
import os
import time
from concurrent.futures import Executor, ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from .bench import Point, point_key, standalone_deck
from .cache import Cache

WINDOW_DOUBLINGS = 3
SETTLE_FRACTION = 0.01
POINTS_PER_BATCH = 150


def problem(point: Point, result: dict) -> str | None:
    """Why a raw result cannot be used, or None."""
    if "error" in result:
        first = result["error"].splitlines()[0] if result["error"] else "error"
        return f"ngspice: {first}"
    if point.analysis == "op":
        return None
    if abs(result["end"] - point.stop) > 1e-6 * point.stop:
        return f"stopped at {result['end']:.4g} s of {point.stop:.4g} s"
    missing = [key for key, value in result["crossings"].items() if value is None]
    if missing:
        return f"no crossing {', '.join(missing)}"
    for node, target in zip(point.finals, point.targets):
        if abs(result["finals"][node] - target) > SETTLE_FRACTION * point.circuit.vdd:
            return f"{node} at {result['finals'][node]:.4f} V, not settled to {target:.3f} V"
    return None


def trials(point: Point):
    if point.analysis != "tran":
        yield point
        return
    for doubling in range(WINDOW_DOUBLINGS + 1):
        yield replace(point, stop=point.stop * 2**doubling)


def converge(lookup, point: Point) -> dict | None:
    """Run a point, doubling its window until every trip point exists and every output settles.

    `lookup(trial)` gives a raw result, or None when it is neither cached nor simulated, and then
    so does this."""
    reason = None
    for doubling, trial in enumerate(trials(point)):
        result = lookup(trial)
        if result is None:
            return None
        reason = problem(trial, result)
        if reason is None:
            return dict(result, doublings=doubling)
        if "error" in result:
            break
    return {"failed": reason}


_session = None
_rows: list = []
_hits = 0


def _worker_lookup(trial: Point) -> dict:
    global _hits
    key = point_key(trial, _session.version)
    cached = _session.cache.get(key)
    if cached is not None:
        _hits += 1
        return cached
    result = _session.simulate(trial)
    _rows.append((key, standalone_deck(trial), result))
    return result


def _run(build: str, index: int, points: list[Point]) -> tuple[list[dict], list, dict]:
    """One batch in a fresh process: a session loads its circuit once, because ngspice reloads
    grow slower with every circuit a process has loaded."""
    global _session
    from .session import Session

    root = Path(build)
    _session = Session(root / "run" / f"worker-{index}", root / "cache" / "sim.sqlite")
    results = [converge(_worker_lookup, point) for point in points]
    return results, list(_rows), dict(simulated=_session.simulated, hits=_hits, loads=_session.loads,
                                      analysis_seconds=_session.analysis_seconds)


class Pool:
    """Runs points in worker processes, batched by circuit; the parent owns the cache."""

    def __init__(self, jobs: int, build: Path, executor: Executor | None = None):
        self.jobs = jobs
        self.build = Path(build).resolve()
        self.cache = Cache(self.build / "cache" / "sim.sqlite")
        self.version = None
        self.simulated = 0
        self.batches = 0
        self.hits = 0
        self.loads = 0
        self.analysis_seconds = 0.0
        self.started = time.monotonic()
        self.executor = executor or ProcessPoolExecutor(
            max_workers=jobs, mp_context=multiprocessing.get_context("spawn"), max_tasks_per_child=1)

    def _version(self) -> str:
        if self.version is None:
            self.version = self.executor.submit(_version).result()
        return self.version

    def _cached(self, trial: Point) -> dict | None:
        result = self.cache.get(point_key(trial, self._version()))
        self.hits += result is not None
        return result

    def run(self, points: list[Point]) -> list[dict]:
        unique = list(dict.fromkeys(points))
        found = dict(zip(unique, self._run(unique)))
        return [found[point] for point in points]

    def _run(self, points: list[Point]) -> list[dict]:
        results: list[dict | None] = [converge(self._cached, point) for point in points]
        missing = [k for k, result in enumerate(results) if result is None]

        groups: dict = {}
        for k in missing:
            groups.setdefault(points[k].circuit, []).append(k)
        batches = []
        for members in groups.values():
            count = max(1, min(self.jobs, math.ceil(len(members) / POINTS_PER_BATCH)))
            size = math.ceil(len(members) / count)
            batches += [members[start:start + size] for start in range(0, len(members), size)]
        batches.sort(key=len, reverse=True)

        futures = [self.executor.submit(_run, str(self.build), self.batches + n, [points[k] for k in batch])
                   for n, batch in enumerate(batches)]
        self.batches += len(batches)
        for batch, future in zip(batches, futures):
            batch_results, rows, counts = future.result()
            self.simulated += counts["simulated"]
            self.hits += counts["hits"]
            self.loads += counts["loads"]
            self.analysis_seconds += counts["analysis_seconds"]
            self.cache.put_many(rows)
            for k, result in zip(batch, batch_results):
                results[k] = result
        return results

    def figures(self) -> dict:
        wall = time.monotonic() - self.started
        return dict(simulated=self.simulated, cache_hits=self.hits, sessions=self.batches, model_loads=self.loads,
                    analysis_seconds=self.analysis_seconds, wall_seconds=wall, jobs=self.jobs,
                    efficiency=self.analysis_seconds / (wall * self.jobs))

    def close(self) -> None:
        self.executor.shutdown()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def _version() -> str:
    from .ngspice import NgSpice

    return NgSpice().version()


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def figures_line(figures: dict) -> str:
    return (f"ngspice runs {figures['simulated']} simulated, {figures['cache_hits']} from the cache; "
            f"{figures['sessions']} sessions, {figures['model_loads']} model loads; "
            f"analysis {figures['analysis_seconds']:.1f} s in {figures['wall_seconds']:.1f} s wall on "
            f"{figures['jobs']} jobs, efficiency {figures['efficiency']:.2f}")
