"""Worker pool: one process, one run folder and one ngspice session a worker."""

from __future__ import annotations

import multiprocessing
import os
from concurrent.futures import Executor, ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from .bench import Point

WINDOW_DOUBLINGS = 3
SETTLE_FRACTION = 0.01

_session = None


def _start(counter, build: str) -> None:
    global _session
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    from .session import Session

    root = Path(build)
    _session = Session(root / "run" / f"worker-{index}", root / "cache" / "sim.sqlite")


def problem(point: Point, result: dict) -> str | None:
    """Why a raw result cannot be used, or None."""
    if "error" in result:
        return f"ngspice: {result['error'].splitlines()[0] if result['error'] else 'error'}"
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


def converge(session, point: Point) -> dict:
    """Run a point, doubling its window until every trip point exists and every output settles."""
    reason = None
    for doubling in range(WINDOW_DOUBLINGS + 1):
        trial = replace(point, stop=point.stop * 2**doubling) if point.analysis == "tran" else point
        result = session.result(trial)
        reason = problem(trial, result)
        if reason is None:
            return dict(result, doublings=doubling)
        if "error" in result or point.analysis == "op":
            break
    return {"failed": reason}


def _run(points: list[Point]) -> tuple[list[dict], int]:
    before = _session.simulated
    results = [converge(_session, point) for point in points]
    return results, _session.simulated - before


class Pool:
    """Runs points in worker processes, batched by circuit so a worker keeps its loaded deck."""

    def __init__(self, jobs: int, build: Path, executor: Executor | None = None, batch: int = 40):
        self.jobs = jobs
        self.batch = batch
        self.simulated = 0
        if executor is None:
            context = multiprocessing.get_context("spawn")
            counter = context.Value("i", 0)
            executor = ProcessPoolExecutor(
                max_workers=jobs, mp_context=context, initializer=_start,
                initargs=(counter, str(Path(build).resolve())),
            )
        self.executor = executor

    def run(self, points: list[Point]) -> list[dict]:
        order = sorted(range(len(points)), key=lambda k: (points[k].circuit.cell, points[k].circuit.bench))
        batches = []
        current: list[int] = []
        for k in order:
            if current and (len(current) >= self.batch
                            or points[current[-1]].circuit != points[k].circuit):
                batches.append(current)
                current = []
            current.append(k)
        if current:
            batches.append(current)

        futures = [self.executor.submit(_run, [points[k] for k in batch]) for batch in batches]
        results: list[dict | None] = [None] * len(points)
        for batch, future in zip(batches, futures):
            batch_results, simulated = future.result()
            self.simulated += simulated
            for k, result in zip(batch, batch_results):
                results[k] = result
        return results

    def close(self) -> None:
        self.executor.shutdown()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))
