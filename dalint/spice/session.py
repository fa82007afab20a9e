"""A worker's ngspice session: one loaded circuit, points set with alter."""

from __future__ import annotations

import os
import time
from pathlib import Path

import numpy as np

from .bench import Circuit, Point, number, session_deck
from .cache import Cache
from .ngspice import NgSpice, SpiceError


def crossing(time: np.ndarray, wave: np.ndarray, level: float, direction: str) -> float | None:
    """First crossing of `level` in `direction`, linearly interpolated; None if it never happens."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    above = wave >= level if direction == "rise" else wave <= level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    v0, v1 = wave[k], wave[k + 1]
    return float(time[k] + (level - v0) * (time[k + 1] - time[k]) / (v1 - v0))


def integral(time: np.ndarray, wave: np.ndarray) -> float:
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)))


class Session:
    """Owns the process's NgSpice and its run folder; loads a circuit once and reuses it."""

    def __init__(self, run_dir: Path, cache_path: Path):
        run_dir.mkdir(parents=True, exist_ok=True)
        os.chdir(run_dir)
        self.spice = NgSpice()
        self.version = self.spice.version()
        self.cache = Cache(cache_path)
        self.loaded: Circuit | None = None
        self.simulated = 0
        self.loads = 0
        self.analysis_seconds = 0.0

    def load(self, circuit: Circuit) -> None:
        if self.loaded == circuit:
            return
        self.loaded = None
        self.spice.load(session_deck(circuit).splitlines())
        self.loads += 1
        self.loaded = circuit

    def simulate(self, point: Point) -> dict:
        self.load(point.circuit)
        for source in point.sources:
            self.spice.alter(
                f"@v{source.pin}[pulse] = [ {number(source.v1)} {number(source.v2)} "
                f"{number(source.delay)} {number(source.ramp)} {number(source.ramp)} 1 2 ]"
            )
        for load in point.loads:
            self.spice.alter(f"c{load.node} = {number(load.value)}")
        self.simulated += 1
        try:
            if point.analysis == "tran":
                return self._tran(point)
            if point.analysis == "op":
                return self._op(point)
        except SpiceError as error:
            return {"error": str(error)[:2000]}
        finally:
            self.spice.destroy_plots()
        raise ValueError(f"unknown analysis {point.analysis}")

    def _analyse(self, command: str) -> None:
        started = time.perf_counter()
        try:
            self.spice.run(command)
        finally:
            self.analysis_seconds += time.perf_counter() - started

    def _tran(self, point: Point) -> dict:
        self._analyse(f"tran {number(point.step)} {number(point.stop)} 0 {number(point.step)}")
        names = {probe.node for probe in point.probes} | set(point.finals)
        waves = self.spice.vectors(["time"] + [node.lower() for node in names]
                                   + [f"{source.lower()}#branch" for source in point.charges])
        time = waves["time"]
        vdd = point.circuit.vdd
        crossings = {
            probe.key: crossing(time, waves[probe.node.lower()], probe.fraction * vdd, probe.direction)
            for probe in point.probes
        }
        charges = {source: integral(time, waves[f"{source.lower()}#branch"]) for source in point.charges}
        finals = {node: float(waves[node.lower()][-1]) for node in point.finals}
        return {"crossings": crossings, "charges": charges, "finals": finals,
                "end": float(time[-1]), "stop": point.stop}

    def _op(self, point: Point) -> dict:
        self._analyse("op")
        waves = self.spice.vectors([f"{name.lower()}#branch" for name in point.currents])
        return {"currents": {name: float(waves[f"{name.lower()}#branch"][0]) for name in point.currents}}
