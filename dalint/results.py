"""What characterisation hands on: timing tables, gate results and everything one cell gives at one corner."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .arcs import Arc, State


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
    charge: dict[str, dict[str, float]] = field(default_factory=dict)
    charge_state: dict[str, dict[str, State]] = field(default_factory=dict)
    charges: dict[str, dict[str, dict[State, float]]] = field(default_factory=dict)
    second_capacitance: list[dict] = field(default_factory=list)
    leakage: list[tuple[State, float]] = field(default_factory=list)
    settled_leakage: list[tuple[State, float]] = field(default_factory=list)
    step_tests: list[dict] = field(default_factory=list)
    refined: dict[str, dict] = field(default_factory=dict)
    refinement: dict[str, dict] = field(default_factory=dict)
    doublings: list[dict] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    power: list = field(default_factory=list)
    periodic: list = field(default_factory=list)
    periodic_failed: dict[str, str] = field(default_factory=dict)


def doubled_runs(bench: str, labels: list[dict], results: list[dict]) -> list[dict]:
    """The runs whose window the convergence check had to double, each with its label and count."""
    return [dict(bench=bench, **label, doublings=result["doublings"])
            for label, result in zip(labels, results, strict=True) if result.get("doublings")]
