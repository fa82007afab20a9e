"""Timing, capacitance and leakage of one cell at one corner, from our own ngspice runs."""

from __future__ import annotations

import zlib
from dataclasses import dataclass, field

import numpy as np

from . import arcs as arcs_module
from .arcs import Arc, State
from .cell import (EDGE_DELAY, MAX_STEP, Limits, Setup, cell_circuit, driver_circuit, final_value, kit_edge_time, level,
                   meter, other, other_load, sensitizing_states, step_for, vector_of, window)
from .measure import MeasureError, energy
from .measure.capacitance import matched_capacitance, pin_charge
from .measure.interp import bilinear, linear
from .measure.leakage import LEAKAGE_SOURCES, leakage_power, settled_leakage_power
from .measure.timing import delay_and_slew, probes, trip_points
from .spice.bench import Circuit, Load, Point, Source

UNSEEN_SEED = 20240611
UNSEEN_PER_TABLE = 4
STEP_TEST_HALVINGS = 3
STEP_TEST_PCT = 0.5
STEP_TEST_PS = 0.2
CALIBRATION_LOADS = np.geomspace(0.25e-15, 64e-15, 14)
CAPACITANCE_SLEW_INDEX = 2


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
    problems: list[str] = field(default_factory=list)
    power: list = field(default_factory=list)


# timing points

def timing_point(setup: Setup, circuit: Circuit, arc: Arc, state: State, input_edge: str,
                 slew: float, load: float, stop: float, step: float) -> Point:
    output_edge = arc.output_edge(input_edge)
    trips = trip_points(setup.header, input_edge, output_edge)
    side = state.as_dict()
    start, end = (0, 1) if input_edge == "rise" else (1, 0)
    sources = []
    for pin in setup.cell.inputs:
        if pin == arc.related_pin:
            sources.append(Source(pin, pin, level(setup, start), level(setup, end), EDGE_DELAY, setup.slew_ramp(slew)))
        else:
            sources.append(Source(pin, pin, level(setup, side[pin]), level(setup, side[pin]), EDGE_DELAY, 1e-12))
    loads = tuple(Load(out, load if out == arc.output else other_load(setup, out)) for out in setup.cell.outputs)
    finals = tuple(setup.cell.outputs)
    targets = tuple(level(setup, final_value(setup, out, side, arc.related_pin, end)) for out in finals)
    return Point(
        circuit=circuit, sources=tuple(sources), loads=loads, analysis="tran", stop=stop, step=step,
        probes=probes(arc.related_pin, arc.output, input_edge, output_edge, trips),
        charges=(f"V{arc.related_pin}", "VPWR", "VPB"), finals=finals, targets=targets,
    )


def sweep_points(setup, circuit, arc, input_edge, slews, loads, factor):
    """Every state at every (slew, load) pair; returns the points in state-major order."""
    output_edge = arc.output_edge(input_edge)
    points = []
    for state in arc.states:
        for slew, load in zip(slews, loads):
            stop = window(setup, arc, output_edge, slew, load)
            points.append(timing_point(setup, circuit, arc, state, input_edge, slew, load, stop,
                                       step_for(stop, factor, setup.slew_ramp(slew))))
    return points


def reduce_states(setup, arc, input_edge, results, count):
    """Delay and slew of every state at each of `count` points, (states, count) each, or the reasons a
    state failed."""
    output_edge = arc.output_edge(input_edge)
    trips = trip_points(setup.header, input_edge, output_edge)
    delays = np.full((len(arc.states), count), np.nan)
    slews = np.full((len(arc.states), count), np.nan)
    reasons = []
    for k, result in enumerate(results):
        s, p = divmod(k, count)
        if "failed" in result:
            reasons.append(f"state {arc.states[s].when or '-'}: {result['failed']}")
            continue
        try:
            delays[s, p], slews[s, p] = delay_and_slew(result, arc.related_pin, arc.output, input_edge,
                                                       output_edge, trips)
        except MeasureError as error:
            reasons.append(f"state {arc.states[s].when or '-'}: {error}")
    return delays, slews, reasons


def slowest_of(delays, slews):
    """Delay and slew of the slowest state at each point, and that state's index."""
    pick = arcs_module.slowest(delays)
    columns = np.arange(delays.shape[1])
    return delays[pick, columns], slews[pick, columns], pick


# toggle bench

TOGGLE_EDGES = 4
TOGGLE_EDGE_TIMES = 2
TOGGLE_STEPS_PER_HALF = 200


def toggle_point(setup: Setup, circuit: Circuit, pin: str, state: State, slew: float, loads: dict[str, float],
                 half: float, factor: float = 1.0, edges: int = TOGGLE_EDGES) -> Point:
    """The pin rises, falls, rises and falls in one side state, `half` apart; a mark at every edge's start
    and at the end splits the supply charge by edge."""
    side = state.as_dict()
    ramp = setup.slew_ramp(slew)
    sources = []
    for other_pin in setup.cell.inputs:
        if other_pin == pin:
            sources.append(Source(pin, pin, 0.0, setup.vdd, EDGE_DELAY, ramp, half=half))
        else:
            held = level(setup, side[other_pin])
            sources.append(Source(other_pin, other_pin, held, held, EDGE_DELAY, 1e-12))
    outputs = tuple(setup.cell.outputs)
    settled = {value: tuple(level(setup, final_value(setup, out, side, pin, value)) for out in outputs)
               for value in (0, 1)}
    marks = tuple(EDGE_DELAY + k * half for k in range(edges + 1))
    stop = marks[-1]

    # The step follows the half period and not the ramp, as a ramp-sized step over four long levels
    # costs five times the run; the step test checks the energy at half the step.
    return Point(
        circuit=circuit, sources=tuple(sources), loads=tuple(Load(out, loads[out]) for out in outputs),
        analysis="tran", stop=stop, step=toggle_step(half, factor), charges=("VPWR", "VPB"),
        finals=outputs, targets=settled[0], marks=marks,
        mark_targets=tuple(settled[k % 2] for k in range(edges + 1)))


def toggle_half(setup: Setup, pin: str, slew: float, loads: dict[str, float]) -> float:
    """Time each level of a toggle is held: the ramp, twice the kit's delay plus slew of the pin's slowest
    arc and edge, and 20 ps; the convergence check doubles it where an output has not settled."""
    guess = 20e-12
    for arc in setup.arcs:
        if arc.related_pin == pin:
            for edge in ("rise", "fall"):
                guess = max(guess, kit_edge_time(setup, arc, edge, slew, loads[arc.output]))
    return setup.slew_ramp(slew) + TOGGLE_EDGE_TIMES * guess + 20e-12


def toggle_step(half: float, factor: float = 1.0) -> float:
    return min(MAX_STEP, half / TOGGLE_STEPS_PER_HALF) * factor


def base_loads(setup: Setup) -> dict[str, float]:
    return {out: other_load(setup, out) for out in setup.cell.outputs}


def toggle_loads(setup: Setup, output: str | None, load: float | None) -> dict[str, float]:
    loads = base_loads(setup)
    if output is not None:
        loads[output] = load
    return loads


def toggle_at(setup: Setup, circuit: Circuit, pin: str, state: State, slew: float, output: str | None,
              load: float | None, factor: float) -> Point:
    loads = toggle_loads(setup, output, load)
    return toggle_point(setup, circuit, pin, state, slew, loads, toggle_half(setup, pin, slew, loads), factor)


def toggle_raw(setup: Setup, point: Point, result: dict, pin: str, state: State, what: str) -> dict:
    """Supply energy and the rising loads' share per edge, with the marks and the input ramp."""
    side = state.as_dict()
    rising = []
    for k in range(len(point.marks) - 1):
        before, after = k % 2, 1 - k % 2
        rising.append({out for out in setup.cell.outputs
                       if not final_value(setup, out, side, pin, before) and final_value(setup, out, side, pin, after)})
    loads = {load.node: load.value for load in point.loads}
    ramp = next(source.ramp for source in point.sources if source.pin == pin)
    return dict(supply=energy.edge_supply(result, setup.vdd, what),
                load=energy.edge_load(result, setup.vdd, loads, rising, what),
                marks=list(result["marks"]), ramp=ramp)


def toggle_energy(setup: Setup, raw: dict, k: int, pin: str, state: State, leakage: dict[State, float]) -> float:
    """Edge k of a toggle run less its rising loads' charge and the leakage over its window."""
    side = state.as_dict()
    vectors = [vector_of(setup, {**side, pin: value}) for value in (k % 2, 1 - k % 2)]
    start, end = raw["marks"][k], raw["marks"][k + 1]
    spent = energy.leakage_energy(leakage[vectors[0]], leakage[vectors[1]], start, start + raw["ramp"] / 2, end)
    return raw["supply"][k] - raw["load"][k] - spent


# unseen gate

def unseen_draw(name: str, index_1: np.ndarray, index_2: np.ndarray) -> list[tuple[float, float]]:
    """Points off the grid in both axes; the first three sit in a last interval."""
    rng = np.random.default_rng([UNSEEN_SEED, zlib.crc32(name.encode())])
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    intervals = [(last_1, last_2), (last_1, None), (None, last_2)] + [(None, None)] * (UNSEEN_PER_TABLE - 3)
    draw = []
    for i, j in intervals:
        i = int(rng.integers(0, last_1 + 1)) if i is None else i
        j = int(rng.integers(0, last_2 + 1)) if j is None else j
        u, v = rng.uniform(0.15, 0.85, size=2)
        draw.append((float(index_1[i] + u * (index_1[i + 1] - index_1[i])),
                     float(index_2[j] + v * (index_2[j + 1] - index_2[j]))))
    return draw


def judge(limits: Limits, table_delay, table_slew, draw, reference_delay, reference_slew) -> GateResult:
    """Worst unseen error of delay and slew, as a share of the tolerance at each point."""
    points = []
    worst = None
    for k, (x, y) in enumerate(draw):
        for quantity, predicted, reference in (("delay", table_delay[k], reference_delay[k]),
                                               ("slew", table_slew[k], reference_slew[k])):
            if not (np.isfinite(predicted) and np.isfinite(reference)):
                raise MeasureError(f"{quantity} at slew {x:.3e} s, load {y:.3e} F is not a number")
            error = predicted - reference
            ratio = abs(error) / limits.tolerance(reference)
            row = dict(slew=x, load=y, quantity=quantity, table=float(predicted), ngspice=float(reference),
                       error_ps=error * 1e12, error_pct=100 * error / reference, ratio=ratio)
            points.append(row)
            if worst is None or ratio > worst["ratio"]:
                worst = row
    if worst is None:
        raise MeasureError("no unseen points to judge")
    return GateResult(points, worst, bool(worst["ratio"] <= 1.0))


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


# capacitance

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
        stop = EDGE_DELAY + ramp + 400e-12
        points[pin_edge] = [
            Point(circuit=circuit,
                  sources=(Source("in", "in", level(setup, start), level(setup, end), EDGE_DELAY, ramp),),
                  loads=(Load("pin", float(load)),), analysis="tran", stop=stop, step=step_for(stop, 1.0, ramp),
                  probes=probes("in", "pin", input_edge, pin_edge, trips)[:2],
                  finals=("pin",), targets=(level(setup, end ^ 1),))
            for load in CALIBRATION_LOADS]
    return points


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


def capacitance_points(setup: Setup) -> dict[tuple[str, str], list[Point]]:
    """inv_1 driving each pin in each of its sensitizing states, per edge at the pin."""
    circuit = driver_circuit(setup, with_cell=True)
    ramp = setup.slew_ramp(capacitance_slew(setup))
    plans = {}
    for pin in setup.cell.inputs:
        for pin_edge in ("rise", "fall"):
            input_edge = other(pin_edge)
            start, end = (0, 1) if input_edge == "rise" else (1, 0)
            trips = trip_points(setup.header, input_edge, pin_edge)
            points = []
            for state in sensitizing_states(setup, pin):
                side = state.as_dict()
                sources = []
                for other_pin in setup.cell.inputs:
                    node = f"in_{other_pin}"
                    if other_pin == pin:
                        sources.append(Source(node, node, level(setup, start), level(setup, end), EDGE_DELAY, ramp))
                    else:
                        held = level(setup, side[other_pin] ^ 1)
                        sources.append(Source(node, node, held, held, EDGE_DELAY, 1e-12))
                settled = tuple(setup.cell.outputs)
                stop = EDGE_DELAY + ramp + 600e-12
                points.append(Point(
                    circuit=circuit, sources=tuple(sources),
                    loads=tuple(Load(out, other_load(setup, out)) for out in setup.cell.outputs),
                    analysis="tran", stop=stop, step=step_for(stop, 1.0, ramp),
                    probes=probes(f"in_{pin}", pin, input_edge, pin_edge, trips)[:2], charges=(meter(pin),),
                    finals=(pin,) + settled,
                    targets=(level(setup, end ^ 1),) + tuple(
                        level(setup, final_value(setup, out, side, pin, end ^ 1)) for out in settled)))
            plans[(pin, pin_edge)] = points
    return plans


def capacitance_values(setup, plans, results, curves, result: CellResult) -> None:
    """Charge over swing per edge, largest over states, is written; delay matching is reported beside it."""
    for (pin, pin_edge), points in plans.items():
        if not points:
            result.problems.append(f"{pin}: no sensitizing state, capacitance not measured")
            continue
        what = f"{setup.cell.name} {pin} {pin_edge} capacitance"
        runs = results[(pin, pin_edge)]
        charges = [pin_charge(run, meter(pin), setup.vdd, what) for run in runs]
        matched = [matched_capacitance(edge_delay(point, run, what), curves[pin_edge], what)
                   for point, run in zip(points, runs)]
        largest = int(np.argmax(charges))
        result.capacitance.setdefault(pin, {})[pin_edge] = charges[largest]
        result.capacitance_state.setdefault(pin, {})[pin_edge] = sensitizing_states(setup, pin)[largest]
        result.delay_matching.setdefault(pin, {})[pin_edge] = max(matched)


def charge_points(setup: Setup, pin: str) -> dict[tuple[str, State], Point]:
    """An ideal ramp alone on the pin, in every sensitizing state, per edge at the pin."""
    circuit = cell_circuit(setup)
    slew = capacitance_slew(setup)
    points = {}
    for state in sensitizing_states(setup, pin):
        arc = next(arc for arc in setup.arcs if arc.related_pin == pin and state in arc.states)
        load = other_load(setup, arc.output)
        for pin_edge in ("rise", "fall"):
            stop = window(setup, arc, arc.output_edge(pin_edge), slew, load)
            points[(pin_edge, state)] = timing_point(setup, circuit, arc, state, pin_edge, slew, load, stop,
                                                     step_for(stop, 1.0, setup.slew_ramp(slew)))
    return points


def charge_values(setup: Setup, pin: str, results: dict[tuple[str, State], dict]) -> dict[tuple[str, State], float]:
    return {key: pin_charge(run, f"V{pin}", setup.vdd, f"{setup.cell.name} {pin} {key[0]} ideal ramp")
            for key, run in results.items()}


# leakage

SETTLED_FROM = 1e-9
SETTLED_STOP = 2e-9


def held_sources(setup: Setup, vector: State) -> tuple[Source, ...]:
    values = vector.as_dict()
    return tuple(Source(pin, pin, level(setup, values[pin]), level(setup, values[pin]), 0.0, 1e-12)
                 for pin in setup.cell.inputs)


def leakage_points(setup: Setup) -> list[Point]:
    circuit = cell_circuit(setup)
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


# energy tables

ENERGY_ERROR_PCT = 5.0
ENERGY_ERROR_J = 0.5e-15


@dataclass
class PowerGroup:
    """One written internal_power group: tables keyed by the edge of the pin it sits on."""
    pin: str
    related_pin: str | None
    state: State
    tables: dict[str, tuple]
    unseen: dict[str, list[dict]] = field(default_factory=dict)
    excess: dict[str, float] = field(default_factory=dict)
    joint: tuple[str, ...] = ()
    gate: dict | None = None

    @property
    def name(self) -> str:
        where = f"{self.pin}/{self.related_pin}" if self.related_pin else f"{self.pin}/hidden"
        return f"{where} when {self.state.when or '-'}"


def energy_gate(group: PowerGroup) -> dict:
    """Worst unseen error of a group's tables, as a share of 5 % or 0.5 fJ."""
    worst = None
    for edge, points in group.unseen.items():
        index_1, index_2, values = group.tables[edge]
        for point in points:
            if index_2 is None:
                predicted = linear(index_1, values, point["slew"])
            else:
                predicted = bilinear(index_1, index_2, values, point["slew"], point["load"])
            reference = point["energy"]
            if not (np.isfinite(predicted) and np.isfinite(reference)):
                raise MeasureError(f"{group.name}: energy at slew {point['slew']:.3e} s is not a number")
            error = float(predicted) - reference
            ratio = abs(error) / max(ENERGY_ERROR_PCT / 100 * abs(reference), ENERGY_ERROR_J)
            row = dict(edge=edge, slew=point["slew"], load=point.get("load"), table=float(predicted),
                       ngspice=reference, error_fj=error * 1e15,
                       error_pct=100 * error / reference if reference else float("inf"), ratio=ratio)
            if worst is None or ratio > worst["ratio"]:
                worst = row
    if worst is None:
        raise MeasureError(f"{group.name}: no unseen energy points")
    return dict(group=group.name, passed=bool(worst["ratio"] <= 1.0), worst=worst)


def hidden_groups(setup: Setup, outcome, leakage: dict[State, float]) -> list[PowerGroup]:
    """Hidden energy of each holding state on its input pin, by slew; the second pair is written."""
    groups = []
    for s, state in enumerate(outcome.states):
        group = PowerGroup(outcome.pin, None, state, {})
        for edge, k in (("rise", 2), ("fall", 3)):
            index_1 = outcome.grids[edge][0]
            values = np.array([toggle_energy(setup, outcome.grid[(s, float(x), None)], k, outcome.pin, state, leakage)
                               for x in index_1])
            group.tables[edge] = (index_1, None, values)
            group.unseen[edge] = [dict(slew=x, energy=toggle_energy(setup, outcome.unseen[(s, x, None)], k,
                                                                    outcome.pin, state, leakage))
                                  for x, _ in outcome.draws[edge]]
            first = [toggle_energy(setup, outcome.grid[(s, float(x), None)], k - 2, outcome.pin, state, leakage)
                     for x in index_1]
            group.excess[edge] = float(max(np.subtract(first, values), key=abs))
        groups.append(group)
    return groups


def internal_groups(setup: Setup, outcome, leakage: dict[State, float], hidden: list[PowerGroup]) -> list[PowerGroup]:
    """Output internal energy of each sensitizing state, one table per output edge on its timing grid.

    The input pin's own groups that hold in the state are taken off, as an STA tool adds them on the same
    toggle; with hidden groups on holding states only, none holds here. An event that switches another
    output too is split (see energy.joint_split)."""
    arc = outcome.arc
    pin = arc.related_pin
    # a group of the empty state is written without a when, and holds in every state
    own = [(group.state.when or None,
            {edge: (lambda x, table=group.tables[edge]: float(linear(table[0], table[2], x)))
             for edge in ("rise", "fall")})
           for group in hidden if group.pin == pin]
    groups = []
    for s, state in enumerate(outcome.states):
        side = state.as_dict()
        joint = tuple(out for out in setup.cell.outputs if out != arc.output
                      and final_value(setup, out, side, pin, 0) != final_value(setup, out, side, pin, 1))
        group = PowerGroup(arc.output, pin, state, {}, joint=joint)
        for input_edge, k in (("rise", 2), ("fall", 3)):
            index_1, index_2 = outcome.grids[input_edge]
            before = {**side, pin: k % 2}

            def internal(raw, x, edge_index=k):
                return (toggle_energy(setup, raw, edge_index, pin, state, leakage)
                        - energy.input_share(own, before, input_edge, x))

            values = np.array([[internal(outcome.grid[(s, float(x), float(y))], x) for y in index_2]
                               for x in index_1])
            first = np.array([[internal(outcome.grid[(s, float(x), float(y))], x, k - 2) for y in index_2]
                              for x in index_1])
            unseen = [dict(slew=x, load=y, energy=internal(outcome.unseen[(s, x, y)], x))
                      for x, y in outcome.draws[input_edge]]
            output_edge = arc.output_edge(input_edge)
            group.excess[output_edge] = float((first - values).flat[np.argmax(np.abs(first - values))])
            if joint:
                base = other_load(setup, arc.output)
                for point in unseen:
                    point["energy"] -= 0.5 * float(bilinear(index_1, index_2, values, point["slew"], base))
                values = energy.joint_split(values, index_2, base)
            group.tables[output_edge] = (index_1, index_2, values)
            group.unseen[output_edge] = unseen
        groups.append(group)
    return groups
