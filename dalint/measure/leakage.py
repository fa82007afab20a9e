"""Leakage power of every static input vector, from an operating point and from a held transient."""

from __future__ import annotations

import math

from .. import arcs as arcs_module
from ..arcs import State
from ..cell import Setup, cell_circuit, level, other_load, step_for
from ..spice.bench import Load, Point, Source
from . import MeasureError

LEAKAGE_SOURCES = ("VPWR", "VPB", "VGND", "VNB")


def source_voltages(setup, vector) -> dict[str, float]:
    """Every source of the cell bench and its level in this vector."""
    values = vector.as_dict()
    voltages = {"VPWR": setup.vdd, "VPB": setup.vdd, "VGND": 0.0, "VNB": 0.0}
    voltages.update({f"V{pin}": setup.vdd if values[pin] else 0.0 for pin in setup.cell.inputs})
    return voltages


def leakage_power(setup, vector, run: dict) -> float:
    """Power delivered by every source; a source's current flows from its + node through it."""
    if "failed" in run:
        raise MeasureError(f"{setup.cell.name} leakage {vector.when}: {run['failed']}")
    voltages = source_voltages(setup, vector)
    missing = set(voltages) - set(run["currents"])
    if missing:
        raise MeasureError(f"{setup.cell.name} leakage {vector.when}: no current of {sorted(missing)}")
    return -sum(voltage * run["currents"][name] for name, voltage in voltages.items())


def settled_leakage_power(setup, vector, run: dict) -> float:
    """Mean power delivered by every source between the first and last mark of a held transient."""
    what = f"{setup.cell.name} settled leakage {vector.when}"
    if "failed" in run:
        raise MeasureError(f"{what}: {run['failed']}")
    marks = run.get("marks", [])
    if len(marks) < 2:
        raise MeasureError(f"{what}: the run needs two marks to average between")
    start, end = marks[0], marks[-1]

    voltages = source_voltages(setup, vector)
    charges = run.get("marked", {}).get("charges", {})
    missing = set(voltages) - set(charges)
    if missing:
        raise MeasureError(f"{what}: no charge of {sorted(missing)}")
    energy = 0.0
    for name, voltage in voltages.items():
        moved = charges[name][-1] - charges[name][0]
        if not math.isfinite(moved):
            raise MeasureError(f"{what}: charge of {name} is not a number")
        energy -= voltage * moved
    return energy / (end - start)


# leakage benches

SETTLED_FROM = 1e-9
SETTLED_STOP = 2e-9


def held_sources(setup: Setup, vector: State) -> tuple[Source, ...]:
    values = vector.as_dict()
    return tuple(Source(pin, pin, level(setup, values[pin]), level(setup, values[pin]), 0.0, 1e-12)
                 for pin in setup.cell.inputs)


def leakage_points(setup: Setup, circuit=None) -> list[Point]:
    circuit = circuit or cell_circuit(setup)
    names = LEAKAGE_SOURCES + tuple(f"V{pin}" for pin in setup.cell.inputs)
    points = []
    for vector in arcs_module.static_vectors(setup.cell.inputs):
        sources = held_sources(setup, vector)
        loads = tuple(Load(out, other_load(setup, out)) for out in setup.cell.outputs)
        points.append(Point(circuit=circuit, sources=sources, loads=loads, analysis="op", currents=names))
    return points


def settled_leakage_points(setup: Setup) -> list[Point]:
    """A transient held at every static vector, with marks at both ends of the averaged part."""
    # The transient starts from the vector's own operating point. Floating stack nodes settle by leakage
    # over milliseconds, so a transient entering the vector from another one would not settle in time.
    circuit = cell_circuit(setup)
    names = LEAKAGE_SOURCES + tuple(f"V{pin}" for pin in setup.cell.inputs)
    outputs = tuple(setup.cell.outputs)
    points = []
    for vector in arcs_module.static_vectors(setup.cell.inputs):
        inputs = {pin: bool(value) for pin, value in vector.as_dict().items()}
        levels = tuple(level(setup, arcs_module.parse_function(setup.cell.pins[out].function).evaluate(inputs))
                       for out in outputs)
        points.append(Point(
            circuit=circuit, sources=held_sources(setup, vector),
            loads=tuple(Load(out, other_load(setup, out)) for out in outputs), analysis="tran",
            stop=SETTLED_STOP, step=step_for(SETTLED_STOP, 1.0), charges=names, finals=outputs, targets=levels,
            marks=(SETTLED_FROM, SETTLED_STOP), mark_targets=(levels, levels)))
    return points
