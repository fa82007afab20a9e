"""Pin capacitance: the inv_1 calibration, the pin benches, charge over swing and delay matching."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from ..arcs import State, holding_states
from ..cell import (CHECK, EDGE_DELAY, Setup, driver_circuit, driver_edge_time, driver_slew, driver_window,
                    edge_window, final_value, kit_edge_time, kit_pin_capacitance, level, meter, other, other_load,
                    sensitizing_states, step_for)
from ..spice.bench import Load, Point, Source
from . import MeasureError
from .timing import probes, trip_points

CALIBRATION_LOADS = np.geomspace(0.25e-15, 64e-15, 14)
CAPACITANCE_SLEW_INDEX = 2
CALIBRATION_SETTLE = 400e-12
CAPACITANCE_SETTLE = 600e-12


def pin_charge(result: dict, source: str, vdd: float, what: str) -> float:
    """The charge a source gave the pin over the whole run, over the supply."""
    if "failed" in result:
        raise MeasureError(f"{what}: {result['failed']}")
    charge = result.get("charges", {}).get(source)
    if charge is None or not math.isfinite(charge):
        raise MeasureError(f"{what}: no charge through {source}")
    return abs(charge) / vdd


def matched_capacitance(delay: float, curve: tuple[np.ndarray, np.ndarray], what: str) -> float:
    """The load at which the driver alone shows the same delay (the thesis, section 3.1.2)."""
    delays, loads = curve
    if not delays[0] <= delay <= delays[-1]:
        raise MeasureError(f"{what}: delay {delay:.3e} s outside the inv_1 calibration")
    return float(np.interp(delay, delays, loads))


# calibration

def calibration_points(setup: Setup) -> dict[str, list[Point]]:
    """The kit's inv_1 driving known capacitors, per edge at its output."""
    circuit = driver_circuit(setup, with_cell=False)
    slew = capacitance_slew(setup)
    ramp = setup.slew_ramp(slew)
    points = {}
    for pin_edge in ("rise", "fall"):
        input_edge = other(pin_edge)
        start, end = (0, 1) if input_edge == "rise" else (1, 0)
        trips = trip_points(setup.header, input_edge, pin_edge)
        points[pin_edge] = []
        for load in CALIBRATION_LOADS:
            stop = calibration_window(setup, pin_edge, slew, float(load))
            points[pin_edge].append(Point(
                circuit=circuit,
                sources=(Source("in", "in", level(setup, start), level(setup, end), EDGE_DELAY, ramp),),
                loads=(Load("pin", float(load)),), analysis="tran", stop=stop, step=step_for(stop, 1.0, ramp),
                probes=probes("in", "pin", input_edge, pin_edge, trips)[:2],
                finals=("pin",), targets=(level(setup, end ^ 1),)))
    return points


def calibration_window(setup: Setup, pin_edge: str, slew: float, load: float) -> float:
    # A light load keeps its 400 ps past the ramp where the kit asks for less, so its deck and
    # cached run at tt stay as they were.
    return max(EDGE_DELAY + setup.slew_ramp(slew) + CALIBRATION_SETTLE, driver_window(setup, pin_edge, slew, load))


def calibration_curves(points: dict[str, list[Point]], results: dict[str, list[dict]]):
    curves = {}
    for pin_edge, edge_points in points.items():
        delays = np.array([edge_delay(point, result, "inv_1 calibration")
                           for point, result in zip(edge_points, results[pin_edge])])
        if np.any(np.diff(delays) <= 0):
            raise MeasureError("inv_1 calibration delay does not grow with load")
        curves[pin_edge] = (delays, CALIBRATION_LOADS.copy())
    return curves


def edge_delay(point: Point, result: dict, what: str) -> float:
    if "failed" in result:
        raise MeasureError(f"{what}: {result['failed']}")
    crossings = result["crossings"]
    return crossings[point.probes[1].key] - crossings[point.probes[0].key]


def capacitance_slew(setup: Setup) -> float:
    index_1 = setup.header.driver_waveform.slews
    return float(index_1[min(CAPACITANCE_SLEW_INDEX, len(index_1) - 1)])


# capacitance benches

def pin_states(setup: Setup, pin: str) -> list[State]:
    """The pin's sensitizing states, then its holding states, which give a charge and no delay."""
    functions = {output: setup.cell.pins[output].function for output in setup.cell.outputs}
    holding = holding_states(list(setup.cell.inputs), functions)[pin]
    return sensitizing_states(setup, pin) + [state for state in holding if state not in sensitizing_states(setup, pin)]


def capacitance_points(setup: Setup) -> dict[tuple[str, str], list[Point]]:
    """inv_1 driving each pin in each of its states, per edge at the pin."""
    circuit = driver_circuit(setup, with_cell=True)
    ramp = setup.slew_ramp(capacitance_slew(setup))
    plans = {}
    for pin in setup.cell.inputs:
        for pin_edge in ("rise", "fall"):
            input_edge = other(pin_edge)
            start, end = (0, 1) if input_edge == "rise" else (1, 0)
            trips = trip_points(setup.header, input_edge, pin_edge)
            points = []
            for state in pin_states(setup, pin):
                side = state.as_dict()
                sources = [Source(f"in_{CHECK}", f"in_{CHECK}", 0.0, 0.0, EDGE_DELAY, 1e-12)]
                for other_pin in setup.cell.inputs:
                    node = f"in_{other_pin}"
                    if other_pin == pin:
                        sources.append(Source(node, node, level(setup, start), level(setup, end), EDGE_DELAY, ramp))
                    else:
                        held = level(setup, side[other_pin] ^ 1)
                        sources.append(Source(node, node, held, held, EDGE_DELAY, 1e-12))
                settled = tuple(setup.cell.outputs)
                stop = capacitance_window(setup, pin, pin_edge, state)
                points.append(Point(
                    circuit=circuit, sources=tuple(sources),
                    loads=tuple(Load(out, other_load(setup, out)) for out in setup.cell.outputs)
                    + (Load(CHECK, 1e-15),),
                    analysis="tran", stop=stop, step=step_for(stop, 1.0, ramp),
                    probes=probes(f"in_{pin}", pin, input_edge, pin_edge, trips)[:2], charges=(meter(pin),),
                    finals=(pin,) + settled,
                    targets=(level(setup, end ^ 1),) + tuple(
                        level(setup, final_value(setup, out, side, pin, end ^ 1)) for out in settled)))
            plans[(pin, pin_edge)] = points
    return plans


def capacitance_window(setup: Setup, pin: str, pin_edge: str, state: State) -> float:
    """The inv_1's edge at the kit's pin capacitance, then the slowest output edge it moves in the state,
    sized from the kit's tables as window() sizes a timing point."""
    slew = capacitance_slew(setup)
    load = kit_pin_capacitance(setup.cell, pin) * setup.header.capacitance_unit
    guess = driver_edge_time(setup, pin_edge, slew, load)
    pin_slew = driver_slew(setup, pin_edge, slew, load)
    guess += max((kit_edge_time(setup, arc, arc.output_edge(pin_edge), pin_slew, other_load(setup, arc.output))
                  for arc in setup.arcs if arc.related_pin == pin and state in arc.states), default=0.0)

    # as in the calibration, the fixed 600 ps past the ramp stays where the kit asks for less
    return max(EDGE_DELAY + setup.slew_ramp(slew) + CAPACITANCE_SETTLE, edge_window(setup, slew, guess))


@dataclass
class PinCapacitance:
    """Per pin and edge at the pin: the written delay-matching figure and the slowest state's inv_1 delay it
    maps, the charge over swing of every state, and the largest charge with its state, reported beside it."""
    written: dict[str, dict[str, float]] = field(default_factory=dict)
    delay: dict[str, dict[str, float]] = field(default_factory=dict)
    charge: dict[str, dict[str, float]] = field(default_factory=dict)
    state: dict[str, dict[str, State]] = field(default_factory=dict)
    charges: dict[str, dict[str, dict[State, float]]] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)


def capacitance_values(setup, plans, results, curves) -> PinCapacitance:
    """The load at which the inv_1 alone takes the pin's slowest sensitizing state's delay is written, per edge.
    Charge over swing is kept for every state, since the pin's groups book what the written figure leaves."""
    values = PinCapacitance()
    for (pin, pin_edge), points in plans.items():
        sensitizing = len(sensitizing_states(setup, pin))
        if not sensitizing:
            values.problems.append(f"{pin}: no sensitizing state, capacitance not measured")
            continue
        what = f"{setup.cell.name} {pin} {pin_edge} capacitance"
        runs = results[(pin, pin_edge)]
        states = pin_states(setup, pin)
        charges = [pin_charge(run, meter(pin), setup.vdd, what) for run in runs]
        delay = max(edge_delay(point, run, what) for point, run in zip(points[:sensitizing], runs[:sensitizing]))
        largest = int(np.argmax(charges))
        values.written.setdefault(pin, {})[pin_edge] = matched_capacitance(delay, curves[pin_edge], what)
        values.delay.setdefault(pin, {})[pin_edge] = delay
        values.charge.setdefault(pin, {})[pin_edge] = charges[largest]
        values.state.setdefault(pin, {})[pin_edge] = states[largest]
        values.charges.setdefault(pin, {})[pin_edge] = dict(zip(states, charges))
    return values


def check_points(setup: Setup, written: dict[str, dict[str, float]]) -> dict[tuple[str, str], Point]:
    """The spare inv_1 of the capacitance bench into a capacitor of each written value, every pin held low."""
    circuit = driver_circuit(setup, with_cell=True)
    slew = capacitance_slew(setup)
    ramp = setup.slew_ramp(slew)
    points = {}
    for pin, edges in written.items():
        for pin_edge, value in edges.items():
            input_edge = other(pin_edge)
            start, end = (0, 1) if input_edge == "rise" else (1, 0)
            trips = trip_points(setup.header, input_edge, pin_edge)
            sources = [Source(f"in_{CHECK}", f"in_{CHECK}", level(setup, start), level(setup, end), EDGE_DELAY, ramp)]
            sources += [Source(f"in_{other_pin}", f"in_{other_pin}", level(setup, 1), level(setup, 1), EDGE_DELAY,
                               1e-12) for other_pin in setup.cell.inputs]
            stop = calibration_window(setup, pin_edge, slew, value)
            points[(pin, pin_edge)] = Point(
                circuit=circuit, sources=tuple(sources),
                loads=tuple(Load(out, other_load(setup, out)) for out in setup.cell.outputs) + (Load(CHECK, value),),
                analysis="tran", stop=stop, step=step_for(stop, 1.0, ramp),
                probes=probes(f"in_{CHECK}", CHECK, input_edge, pin_edge, trips)[:2],
                finals=(CHECK,), targets=(level(setup, end ^ 1),))
    return points


def check_delays(points: dict[tuple[str, str], Point], results: dict[tuple[str, str], dict], what: str) -> dict:
    return {key: edge_delay(point, results[key], f"{what} {key[0]} {key[1]} capacitance check")
            for key, point in points.items()}
