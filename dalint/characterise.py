"""Results of one cell at one corner, and the jobs that gather its benches into rounds."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from . import arcs as arcs_module
from .arcs import Arc, State
from .cell import Setup, sensitizing_states
from .measure.capacitance import (calibration_curves, calibration_points, capacitance_points, capacitance_values,
                                  charge_points, charge_values)
from .measure.leakage import leakage_points, leakage_power, settled_leakage_points, settled_leakage_power
from .spice.bench import Point


@dataclass
class Table:
    arc: Arc
    input_edge: str
    index_1: np.ndarray
    index_2: np.ndarray
    delay: np.ndarray
    slew: np.ndarray
    state: np.ndarray
    step: float
    state_delay: np.ndarray | None = None
    state_slew: np.ndarray | None = None

    @property
    def output_edge(self) -> str:
        return self.arc.output_edge(self.input_edge)

    @property
    def name(self) -> str:
        return f"{self.arc.output}/{self.arc.related_pin}/{self.arc.sense}/{self.input_edge}"


@dataclass
class GateResult:
    points: list[dict]
    worst: dict | None
    passed: bool
    unseen: list[dict] = field(default_factory=list)
    when: str | None = None


@dataclass
class CellResult:
    name: str
    corner: str
    tables: list[Table] = field(default_factory=list)
    gates: dict[str, GateResult] = field(default_factory=dict)
    state_gates: dict[str, list[GateResult]] = field(default_factory=dict)
    failed: dict[str, str] = field(default_factory=dict)
    capacitance: dict[str, dict[str, float]] = field(default_factory=dict)
    capacitance_state: dict[str, dict[str, State]] = field(default_factory=dict)
    delay_matching: dict[str, dict[str, float]] = field(default_factory=dict)
    second_capacitance: list[dict] = field(default_factory=list)
    leakage: list[tuple[State, float]] = field(default_factory=list)
    settled_leakage: list[tuple[State, float]] = field(default_factory=list)
    step_tests: list[dict] = field(default_factory=list)
    refined: dict[str, dict] = field(default_factory=dict)
    refinement: dict[str, dict] = field(default_factory=dict)
    doublings: list[dict] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    power: list = field(default_factory=list)


def doubled_runs(bench: str, labels: list[dict], results: list[dict]) -> list[dict]:
    """The runs whose window the convergence check had to double, each with its label and count."""
    return [dict(bench=bench, **label, doublings=result["doublings"])
            for label, result in zip(labels, results, strict=True) if result.get("doublings")]


class Requests:
    """Point lists asked for by one cell in one round, answered by one pool run."""

    def __init__(self):
        self.lists: list[list[Point]] = []
        self.answers: list[list[dict]] = []

    def ask(self, points: list[Point]) -> int:
        self.lists.append(points)
        return len(self.lists) - 1

    def points(self) -> list[Point]:
        return [point for points in self.lists for point in points]

    def take(self, results: list[dict]) -> None:
        start = 0
        for points in self.lists:
            self.answers.append(results[start:start + len(points)])
            start += len(points)

    def __getitem__(self, handle: int) -> list[dict]:
        return self.answers[handle]


def calibration(setup: Setup, shared: dict):
    points = calibration_points(setup)
    requests = Requests()
    handles = {edge: requests.ask(edge_points) for edge, edge_points in points.items()}
    requests.take((yield requests.points()))
    shared["curves"] = calibration_curves(points, {edge: requests[handle] for edge, handle in handles.items()})
    return shared["curves"]


def cell_job(setup: Setup, shared: dict):
    """A generator: capacitance and leakage of one cell, each with its second simulation, in one round.

    `shared["curves"]` holds the inv_1 calibration by the time the round is back."""
    result = CellResult(setup.cell.name, setup.corner.name)
    requests = Requests()
    capacitance = capacitance_points(setup)
    capacitance_handles = {key: requests.ask(points) for key, points in capacitance.items()}
    ramps = {pin: charge_points(setup, pin) for pin in setup.cell.inputs}
    ramp_handles = {pin: requests.ask(list(points.values())) for pin, points in ramps.items()}
    vectors = arcs_module.static_vectors(setup.cell.inputs)
    leakage_handle = requests.ask(leakage_points(setup))
    settled = settled_leakage_points(setup)
    settled_handle = requests.ask(settled)
    requests.take((yield requests.points()))

    capacitance_values(setup, capacitance, {key: requests[handle] for key, handle in capacitance_handles.items()},
                       shared["curves"], result)
    states = {pin: sensitizing_states(setup, pin) for pin in setup.cell.inputs}
    for (pin, pin_edge), handle in capacitance_handles.items():
        result.doublings += doubled_runs("capacitance", [dict(pin=pin, edge=pin_edge, when=state.when)
                                                         for state in states[pin]], requests[handle])
    for pin, points in ramps.items():
        result.doublings += doubled_runs("capacitance ramp", [dict(pin=pin, edge=edge, when=state.when)
                                                              for edge, state in points], requests[ramp_handles[pin]])
    for pin, points in ramps.items():
        ideal = charge_values(setup, pin, dict(zip(points, requests[ramp_handles[pin]])))
        states = result.capacitance_state.get(pin, {})
        result.second_capacitance.append(dict(pin=pin,
                                              values={edge: ideal[(edge, state)] for edge, state in states.items()},
                                              states={edge: state.when for edge, state in states.items()}))
    result.leakage = [(vector, leakage_power(setup, vector, run))
                      for vector, run in zip(vectors, requests[leakage_handle])]
    result.settled_leakage = [(vector, settled_leakage_power(setup, vector, run))
                              for vector, run in zip(vectors, requests[settled_handle])]
    return result
