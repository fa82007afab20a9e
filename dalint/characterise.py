"""Timing, capacitance and leakage of one cell at one corner, from our own ngspice runs."""

from __future__ import annotations

import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from .arcs import Arc, State
from .kit import CELL_PREFIX
from .measure.interp import bilinear
from .measure.timing import MeasureError, delay_and_slew, probes, trip_points
from .netlist import subckt_ports
from .spice.bench import Circuit, Instance, Load, Point, Source

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0.0, "VNB": 0.0}
EDGE_DELAY = 10e-12
MAX_STEP = 10e-12
STEPS_PER_WINDOW = 400
HELDOUT_SEED = 20240611
HELDOUT_PER_TABLE = 4
STEP_TEST_HALVINGS = 3
STEP_TEST_PCT = 0.5
STEP_TEST_PS = 0.2
DRIVER = CELL_PREFIX + "inv_1"
CALIBRATION_LOADS = np.geomspace(0.25e-15, 64e-15, 14)
CAPACITANCE_SLEW_INDEX = 2
CHARGE_AGREEMENT = 0.10


def other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Limits:
    arc_error_pct: float
    arc_error_ps: float

    def tolerance(self, reference: float) -> float:
        return max(self.arc_error_pct / 100 * abs(reference), self.arc_error_ps * 1e-12)


@dataclass
class Setup:
    cell: object
    corner: object
    header: object
    models: Path
    netlist: Path
    driver_netlist: Path
    limits: Limits
    arcs: list[Arc] = field(default_factory=list)

    @property
    def vdd(self) -> float:
        return self.header.voltage

    def slew_ramp(self, slew: float) -> float:
        return self.header.driver_waveform.rail_time(slew)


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
    window: np.ndarray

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
    reason: str = ""
    heldout: list[dict] = field(default_factory=list)


@dataclass
class CellResult:
    name: str
    corner: str
    tables: list[Table] = field(default_factory=list)
    gates: dict[str, GateResult] = field(default_factory=dict)
    failed: dict[str, str] = field(default_factory=dict)
    capacitance: dict[str, dict[str, float]] = field(default_factory=dict)
    charge_check: dict = field(default_factory=dict)
    leakage: list[tuple[State, float]] = field(default_factory=list)
    step_tests: list[dict] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)


# circuits

def cell_circuit(setup: Setup) -> Circuit:
    cell = setup.cell
    ports = subckt_ports(setup.netlist, cell.name)
    return Circuit(
        bench="cell", cell=cell.name, corner=setup.corner.name, section=setup.corner.process,
        temperature=setup.header.temperature, vdd=setup.vdd, models=str(setup.models),
        netlist=str(setup.netlist), instances=(Instance("Xdut", ports, cell.name),),
        source_pins=tuple((pin, pin) for pin in cell.inputs), load_nodes=tuple(cell.outputs),
    )


def driver_circuit(setup: Setup, with_cell: bool) -> Circuit:
    """The kit's inv_1 driving either a capacitor (calibration) or each input of the cell."""
    driver_ports = subckt_ports(setup.driver_netlist, DRIVER)
    if not with_cell:
        ports = tuple({"A": "in", "Y": "pin"}.get(port, port) for port in driver_ports)
        return Circuit(
            bench="calibrate", cell=DRIVER, corner=setup.corner.name, section=setup.corner.process,
            temperature=setup.header.temperature, vdd=setup.vdd, models=str(setup.models),
            netlist=str(setup.driver_netlist), instances=(Instance("Xdrv", ports, DRIVER),),
            source_pins=(("in", "in"),), load_nodes=("pin",),
        )
    cell = setup.cell
    instances = []
    for pin in cell.inputs:
        ports = tuple({"A": f"in_{pin}", "Y": pin}.get(port, port) for port in driver_ports)
        instances.append(Instance(f"Xdrv_{pin}", ports, DRIVER))
    instances.append(Instance("Xdut", subckt_ports(setup.netlist, cell.name), cell.name))
    return Circuit(
        bench="capacitance", cell=cell.name, corner=setup.corner.name, section=setup.corner.process,
        temperature=setup.header.temperature, vdd=setup.vdd, models=str(setup.models),
        netlist=str(setup.netlist), instances=tuple(instances),
        source_pins=tuple((f"in_{pin}", f"in_{pin}") for pin in cell.inputs),
        load_nodes=tuple(cell.outputs), extra_includes=(str(setup.driver_netlist),),
    )


def level(setup: Setup, value: int) -> float:
    return setup.vdd if value else 0.0


# kit index and windows

def kit_group(cell, arc: Arc):
    pin = cell.pins[arc.output]
    same_pin = [group for group in pin.timing if group.related_pin == arc.related_pin]
    for group in same_pin:
        if group.timing_sense == arc.sense:
            return group
    if same_pin:
        return same_pin[0]
    if pin.timing:
        return pin.timing[0]
    raise MeasureError(f"{cell.name}: the kit has no timing group on {arc.output} to take an index from")


def kit_index(setup: Setup, arc: Arc, output_edge: str) -> tuple[np.ndarray, np.ndarray]:
    table = kit_group(setup.cell, arc).tables[f"cell_{output_edge}"]
    return (np.asarray(table.index_1) * setup.header.time_unit,
            np.asarray(table.index_2) * setup.header.capacitance_unit)


def window(setup: Setup, arc: Arc, output_edge: str, slew: float, load: float) -> float:
    """A first guess of the time an edge needs; the convergence check doubles it if short."""
    group = kit_group(setup.cell, arc)
    scale = setup.header.time_unit
    guess = 0.0
    for name in (f"cell_{output_edge}", f"{output_edge}_transition"):
        table = group.tables[name]
        guess += bilinear(np.asarray(table.index_1) * scale, np.asarray(table.index_2) * setup.header.capacitance_unit,
                          np.asarray(table.values) * scale, slew, load)
    return EDGE_DELAY + setup.slew_ramp(slew) + 3 * max(guess, 20e-12) + 20e-12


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


def other_load(setup: Setup, output: str) -> float:
    pin = setup.cell.pins[output]
    if not pin.timing:
        raise MeasureError(f"{setup.cell.name}: no kit index for output {output}")
    return float(pin.timing[0].tables["cell_rise"].index_2[0]) * setup.header.capacitance_unit


def final_value(setup: Setup, output: str, side: dict, related: str, value: int) -> int:
    values = {pin: bool(level_) for pin, level_ in side.items()}
    values[related] = bool(value)
    return int(arcs_module.parse_function(setup.cell.pins[output].function).evaluate(values))


def step_for(stop: float, factor: float) -> float:
    return min(MAX_STEP, stop / STEPS_PER_WINDOW) * factor


def sweep_points(setup, circuit, arc, input_edge, slews, loads, factor):
    """Every state at every (slew, load) pair; returns the points in state-major order."""
    output_edge = arc.output_edge(input_edge)
    points = []
    for state in arc.states:
        for slew, load in zip(slews, loads):
            stop = window(setup, arc, output_edge, slew, load)
            points.append(timing_point(setup, circuit, arc, state, input_edge, slew, load, stop,
                                       step_for(stop, factor)))
    return points


def reduce_slowest(setup, arc, input_edge, results, count):
    """Delay and slew of the slowest state at each of `count` points; NaN where any state failed."""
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
    if reasons:
        return None, None, None, reasons
    pick = arcs_module.slowest(delays)
    columns = np.arange(count)
    return delays[pick, columns], slews[pick, columns], pick, []


def within_step(a: float, b: float) -> bool:
    return abs(a - b) <= max(STEP_TEST_PCT / 100 * abs(b), STEP_TEST_PS * 1e-12)


def characterise_table(setup, pool, circuit, arc, input_edge, factor=1.0):
    output_edge = arc.output_edge(input_edge)
    index_1, index_2 = kit_index(setup, arc, output_edge)
    grid_slew, grid_load = np.meshgrid(index_1, index_2, indexing="ij")
    slews, loads = grid_slew.ravel(), grid_load.ravel()
    points = sweep_points(setup, circuit, arc, input_edge, slews, loads, factor)
    results = pool.run(points)
    delay, slew, pick, reasons = reduce_slowest(setup, arc, input_edge, results, len(slews))
    if reasons:
        return None, reasons
    shape = grid_slew.shape
    stops = np.array([p.stop for p in points[: len(slews)]]).reshape(shape)
    return Table(arc, input_edge, index_1, index_2, delay.reshape(shape), slew.reshape(shape),
                 pick.reshape(shape), factor, stops), []


# held-out gate

def heldout_draw(name: str, index_1: np.ndarray, index_2: np.ndarray) -> list[tuple[float, float]]:
    """Points off the grid in both axes; the first three sit in a last interval."""
    rng = np.random.default_rng([HELDOUT_SEED, zlib.crc32(name.encode())])
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    intervals = [(last_1, last_2), (last_1, None), (None, last_2)] + [(None, None)] * (HELDOUT_PER_TABLE - 3)
    draw = []
    for i, j in intervals:
        i = int(rng.integers(0, last_1 + 1)) if i is None else i
        j = int(rng.integers(0, last_2 + 1)) if j is None else j
        u, v = rng.uniform(0.15, 0.85, size=2)
        draw.append((float(index_1[i] + u * (index_1[i + 1] - index_1[i])),
                     float(index_2[j] + v * (index_2[j + 1] - index_2[j]))))
    return draw


def heldout_reference(setup, pool, circuit, table: Table, draw, factor):
    slews = np.array([x for x, _ in draw])
    loads = np.array([y for _, y in draw])
    points = sweep_points(setup, circuit, table.arc, table.input_edge, slews, loads, factor)
    results = pool.run(points)
    return reduce_slowest(setup, table.arc, table.input_edge, results, len(draw))


def judge(limits: Limits, table_delay, table_slew, draw, reference_delay, reference_slew) -> GateResult:
    points = []
    worst = None
    for k, (x, y) in enumerate(draw):
        for quantity, predicted, reference in (("delay", table_delay[k], reference_delay[k]),
                                               ("slew", table_slew[k], reference_slew[k])):
            error = predicted - reference
            ratio = abs(error) / limits.tolerance(reference)
            row = dict(slew=x, load=y, quantity=quantity, table=float(predicted), ngspice=float(reference),
                       error_ps=error * 1e12, error_pct=100 * error / reference, ratio=ratio)
            points.append(row)
            if worst is None or ratio > worst["ratio"]:
                worst = row
    passed = worst is not None and worst["ratio"] <= 1.0
    return GateResult(points, worst, passed)


def gate_table(setup, pool, circuit, table: Table) -> tuple[GateResult, list[tuple]]:
    draw = heldout_draw(f"{setup.cell.name}/{setup.corner.name}/{table.name}", table.index_1, table.index_2)
    reference_delay, reference_slew, _, reasons = heldout_reference(setup, pool, circuit, table, draw, table.step)
    if reasons:
        return GateResult([], None, False, "; ".join(reasons)), draw
    xs = np.array([x for x, _ in draw])
    ys = np.array([y for _, y in draw])
    predicted_delay = bilinear(table.index_1, table.index_2, table.delay, xs, ys)
    predicted_slew = bilinear(table.index_1, table.index_2, table.slew, xs, ys)
    gate = judge(setup.limits, predicted_delay, predicted_slew, draw, reference_delay, reference_slew)
    gate.heldout = [dict(slew=x, load=y, delay=float(d), slew_ngspice=float(s))
                    for (x, y), d, s in zip(draw, reference_delay, reference_slew)]
    return gate, draw


def step_test(setup, pool, circuit, table: Table, draw) -> tuple[bool, dict]:
    """Held-out points and one grid point again at half the step; both runs must agree."""
    middle = (len(table.index_1) // 2, len(table.index_2) // 2)
    pairs = list(draw) + [(float(table.index_1[middle[0]]), float(table.index_2[middle[1]]))]
    slews = np.array([x for x, _ in pairs])
    loads = np.array([y for _, y in pairs])
    coarse = reduce_slowest(setup, table.arc, table.input_edge,
                            pool.run(sweep_points(setup, circuit, table.arc, table.input_edge, slews, loads,
                                                  table.step)), len(pairs))
    fine = reduce_slowest(setup, table.arc, table.input_edge,
                          pool.run(sweep_points(setup, circuit, table.arc, table.input_edge, slews, loads,
                                                table.step / 2)), len(pairs))
    if coarse[3] or fine[3]:
        return False, dict(table=table.name, step=table.step, reason="; ".join(coarse[3] + fine[3]))
    worst = 0.0
    agree = True
    for a, b in ((coarse[0], fine[0]), (coarse[1], fine[1])):
        for x, y in zip(a, b):
            agree &= within_step(x, y)
            worst = max(worst, abs(x - y))
    return bool(agree), dict(table=table.name, step=table.step, worst_ps=worst * 1e12, agree=bool(agree))


def characterise_timing(setup: Setup, pool, result: CellResult) -> None:
    circuit = cell_circuit(setup)
    for arc in setup.arcs:
        for input_edge in ("rise", "fall"):
            factor = 1.0
            for _ in range(STEP_TEST_HALVINGS + 1):
                table, reasons = characterise_table(setup, pool, circuit, arc, input_edge, factor)
                if table is None:
                    break
                gate, draw = gate_table(setup, pool, circuit, table)
                agree, record = step_test(setup, pool, circuit, table, draw)
                result.step_tests.append(record)
                if agree:
                    break
                factor /= 2
            name = f"{arc.output}/{arc.related_pin}/{arc.sense}/{input_edge}"
            if table is None:
                result.failed[name] = "; ".join(reasons)[:500]
                continue
            if not agree:
                result.failed[name] = f"step test: {record}"
                continue
            result.tables.append(table)
            result.gates[table.name] = gate
            if not gate.passed:
                worst = gate.worst
                result.failed[table.name] = (
                    gate.reason or f"held-out {worst['quantity']} error {worst['error_pct']:+.2f} % "
                    f"({worst['error_ps']:+.2f} ps) at slew {worst['slew'] * 1e12:.1f} ps, "
                    f"load {worst['load'] * 1e15:.2f} fF")


# capacitance

def calibrate(setup: Setup, pool) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Delay of the kit's inv_1 against known capacitors, per edge at its output."""
    circuit = driver_circuit(setup, with_cell=False)
    slew = capacitance_slew(setup)
    curves = {}
    for pin_edge in ("rise", "fall"):
        input_edge = other(pin_edge)
        start, end = (0, 1) if input_edge == "rise" else (1, 0)
        trips = trip_points(setup.header, input_edge, pin_edge)
        points = []
        for load in CALIBRATION_LOADS:
            stop = EDGE_DELAY + setup.slew_ramp(slew) + 400e-12
            points.append(Point(
                circuit=circuit,
                sources=(Source("in", "in", level(setup, start), level(setup, end), EDGE_DELAY,
                                setup.slew_ramp(slew)),),
                loads=(Load("pin", float(load)),), analysis="tran", stop=stop, step=step_for(stop, 1.0),
                probes=(probes("in", "pin", input_edge, pin_edge, trips)[:2]),
                finals=("pin",), targets=(level(setup, 1 - end),)))
        delays = []
        for result in pool.run(points):
            if "failed" in result:
                raise MeasureError(f"inv_1 calibration: {result['failed']}")
            crossings = result["crossings"]
            t_in = crossings[points[0].probes[0].key]
            t_out = crossings[points[0].probes[1].key]
            delays.append(t_out - t_in)
        delays = np.array(delays)
        if np.any(np.diff(delays) <= 0):
            raise MeasureError("inv_1 calibration delay does not grow with load")
        curves[pin_edge] = (delays, CALIBRATION_LOADS.copy())
    return curves


def capacitance_slew(setup: Setup) -> float:
    index_1 = setup.header.driver_waveform.slews
    return float(index_1[min(CAPACITANCE_SLEW_INDEX, len(index_1) - 1)])


def sensitizing_states(setup: Setup, pin: str) -> list[State]:
    states = []
    for arc in setup.arcs:
        if arc.related_pin == pin:
            states.extend(state for state in arc.states if state not in states)
    return states


def characterise_capacitance(setup: Setup, pool, result: CellResult, curves) -> None:
    circuit = driver_circuit(setup, with_cell=True)
    slew = capacitance_slew(setup)
    ramp = setup.slew_ramp(slew)
    for pin in setup.cell.inputs:
        states = sensitizing_states(setup, pin)
        if not states:
            result.problems.append(f"{pin}: no sensitizing state, capacitance not measured")
            continue
        values = {}
        for pin_edge in ("rise", "fall"):
            input_edge = other(pin_edge)
            start, end = (0, 1) if input_edge == "rise" else (1, 0)
            trips = trip_points(setup.header, input_edge, pin_edge)
            points = []
            for state in states:
                side = state.as_dict()
                sources = []
                for other_pin in setup.cell.inputs:
                    if other_pin == pin:
                        sources.append(Source(f"in_{pin}", f"in_{pin}", level(setup, start), level(setup, end),
                                              EDGE_DELAY, ramp))
                    else:
                        held = 1 - side[other_pin]
                        sources.append(Source(f"in_{other_pin}", f"in_{other_pin}", level(setup, held),
                                              level(setup, held), EDGE_DELAY, 1e-12))
                stop = EDGE_DELAY + ramp + 600e-12
                points.append(Point(
                    circuit=circuit, sources=tuple(sources),
                    loads=tuple(Load(out, other_load(setup, out)) for out in setup.cell.outputs),
                    analysis="tran", stop=stop, step=step_for(stop, 1.0),
                    probes=probes(f"in_{pin}", pin, input_edge, pin_edge, trips)[:2],
                    finals=(pin,), targets=(level(setup, 1 - end),)))
            capacitances = []
            for point, run in zip(points, pool.run(points)):
                if "failed" in run:
                    raise MeasureError(f"{setup.cell.name} {pin} capacitance: {run['failed']}")
                delay = run["crossings"][point.probes[1].key] - run["crossings"][point.probes[0].key]
                delays, loads = curves[pin_edge]
                if not delays[0] <= delay <= delays[-1]:
                    raise MeasureError(f"{setup.cell.name} {pin} {pin_edge}: delay {delay:.3e} s outside the "
                                       "inv_1 calibration")
                capacitances.append(float(np.interp(delay, delays, loads)))
            values[pin_edge] = max(capacitances)
        result.capacitance[pin] = values


def charge_over_swing(setup: Setup, pool, pin: str) -> dict[str, float]:
    """Pin capacitance as the charge the ideal source gives over its swing, per edge."""
    circuit = cell_circuit(setup)
    arc = next(arc for arc in setup.arcs if arc.related_pin == pin)
    slew = capacitance_slew(setup)
    out = {}
    for pin_edge in ("rise", "fall"):
        output_edge = arc.output_edge(pin_edge)
        load = other_load(setup, arc.output)
        stop = window(setup, arc, output_edge, slew, load)
        point = timing_point(setup, circuit, arc, arc.states[0], pin_edge, slew, load, stop, step_for(stop, 1.0))
        run = pool.run([point])[0]
        if "failed" in run:
            raise MeasureError(f"{setup.cell.name} {pin} charge: {run['failed']}")
        out[pin_edge] = abs(run["charges"][f"V{pin}"]) / setup.vdd
    return out


# leakage

def characterise_leakage(setup: Setup, pool, result: CellResult) -> None:
    circuit = cell_circuit(setup)
    vectors = arcs_module.static_vectors(setup.cell.inputs)
    names = tuple(["VPWR", "VPB", "VGND", "VNB"] + [f"V{pin}" for pin in setup.cell.inputs])
    points = []
    for vector in vectors:
        values = vector.as_dict()
        sources = tuple(Source(pin, pin, level(setup, values[pin]), level(setup, values[pin]), 0.0, 1e-12)
                        for pin in setup.cell.inputs)
        loads = tuple(Load(out, other_load(setup, out)) for out in setup.cell.outputs)
        points.append(Point(circuit=circuit, sources=sources, loads=loads, analysis="op", currents=names))
    for vector, point, run in zip(vectors, points, pool.run(points)):
        if "failed" in run:
            raise MeasureError(f"{setup.cell.name} leakage {vector.when}: {run['failed']}")
        values = vector.as_dict()
        voltages = {"VPWR": setup.vdd, "VPB": setup.vdd, "VGND": 0.0, "VNB": 0.0}
        voltages.update({f"V{pin}": level(setup, values[pin]) for pin in setup.cell.inputs})
        power = -sum(voltages[name] * run["currents"][name] for name in names)
        result.leakage.append((vector, power))


def characterise(setup: Setup, pool, curves) -> CellResult:
    result = CellResult(setup.cell.name, setup.corner.name)
    characterise_timing(setup, pool, result)
    characterise_capacitance(setup, pool, result, curves)
    pin = setup.cell.inputs[0]
    charge = charge_over_swing(setup, pool, pin)
    result.charge_check = dict(pin=pin, charge=charge, delay_matching=result.capacitance.get(pin, {}))
    characterise_leakage(setup, pool, result)
    return result
