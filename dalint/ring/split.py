"""The error split of a ring row: its period error in parts, each measured by a simulation of its own."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

from ..cell import EDGE_DELAY, Setup, cell_circuit, level, other, other_load, step_for, window
from ..chain import Chain, stage_instance
from ..grid import STEP_TEST_HALVINGS, STEP_TEST_PCT, STEP_TEST_PS, within_step
from ..measure import MeasureError
from ..measure.energy import TOGGLE_EDGES, toggle_at, toggle_half, toggle_loads, toggle_point, toggle_step
from ..measure.periodic import RECORDED, periodic_timing
from ..measure.timing import crossing_times, delay_and_slew, timing_point, trip_points
from ..spice.bench import Circuit, Load, Point, Probe, Source
from ..spice.pool import Unit
from . import RingError

EDGES = ("rise", "fall")

# runs of each input edge, in the order their differences telescope
FIRST_EDGE = "first_edge"
BENCH_INTERVAL = "bench_interval"
RING_INTERVAL = "ring_interval"
NEXT_STAGE = "next_stage"
DRIVEN = "driven"
RUNS = (FIRST_EDGE, BENCH_INTERVAL, RING_INTERVAL, NEXT_STAGE, DRIVEN)

# part, and the two delays whose difference it is ("table" and "first_table" are the library's)
PARTS = {
    "table": ("table", BENCH_INTERVAL),
    "interval": (BENCH_INTERVAL, RING_INTERVAL),
    "pin_capacitance": (RING_INTERVAL, NEXT_STAGE),
    "waveform": (NEXT_STAGE, DRIVEN),
}
BESIDE = {
    "first_table": ("first_table", FIRST_EDGE),
    "history": (FIRST_EDGE, BENCH_INTERVAL),
}

# stage bench nets
SOURCE = "ramp"
STAGE_IN = "stage_in"
STAGE_OUT = "stage_out"
NEXT_OUT = "next_out"


@dataclass(frozen=True)
class StagePoint:
    """One input edge of a ring stage at the periodic fixed point; times in s, load in F."""
    input_edge: str
    slew: float
    load: float
    table_delay: float
    first_delay: float


# stage bench

def stage_circuit(setup: Setup, chain: Chain, driven: bool) -> Circuit:
    """The stage under test between a next stage and, where asked, a previous one, all tied as in the ring."""
    cell = setup.cell
    stages = [("previous", SOURCE, STAGE_IN)] if driven else []
    stages += [("stage", STAGE_IN, STAGE_OUT), ("next", STAGE_OUT, NEXT_OUT)]
    instances = [stage_instance(setup, chain, name, into, out, f"X{name}") for name, into, out in stages]
    others = [f"{name}_{pin}" for name, _, _ in stages for pin in cell.outputs if pin != chain.output]
    wires = (STAGE_IN, STAGE_OUT) if driven else (STAGE_OUT,)
    return Circuit(
        bench="driven stage" if driven else "stage", template="stage.sp", cell=cell.name,
        corner=setup.corner.name, section=setup.corner.process, temperature=setup.header.temperature,
        vdd=setup.vdd, shape=setup.shape, models=str(setup.models), netlist=str(setup.netlist),
        instances=tuple(instances), source_pins=((SOURCE, SOURCE if driven else STAGE_IN),),
        load_nodes=wires + (NEXT_OUT,) + tuple(others),
    )


def marks_of(half: float) -> tuple[float, ...]:
    return tuple(EDGE_DELAY + k * half for k in range(TOGGLE_EDGES + 1))


def stage_probes(setup: Setup, chain: Chain, input_edge: str, marks, driven: bool) -> tuple[Probe, ...]:
    """Input and output trip of the recorded edge, and on a driven stage its input's slew points."""
    output_edge = chain.arc().output_edge(input_edge)
    trips = trip_points(setup.header, input_edge, output_edge)
    after = marks[RECORDED[input_edge]]
    probes = (Probe(STAGE_IN, input_edge, trips.input, after, True),
              Probe(STAGE_OUT, output_edge, trips.output, after, True))
    if driven:
        header = setup.header
        probes += (Probe(STAGE_IN, input_edge, getattr(header, f"slew_lower_{input_edge}"), after, True),
                   Probe(STAGE_IN, input_edge, getattr(header, f"slew_upper_{input_edge}"), after, True))
    return probes


def stage_point(setup: Setup, chain: Chain, circuit: Circuit, point: StagePoint, wire: float, half: float,
                step: float, ramp_slew: float) -> Point:
    """The stage's input rises, falls, rises and falls, `half` apart, as on the toggle bench; the source
    ramps at `ramp_slew`, into the stage or into the previous stage."""
    driven = circuit.bench == "driven stage"
    # an inverting previous stage turns a falling ramp into the rising first edge of the stage
    start, end = (setup.vdd, 0.0) if driven and chain.inverting else (0.0, setup.vdd)
    node = SOURCE if driven else STAGE_IN
    source = Source(SOURCE, node, start, end, EDGE_DELAY, setup.slew_ramp(ramp_slew), half=half)

    def settled(value: int) -> tuple[float, ...]:
        output = value ^ int(chain.inverting)
        return tuple(level(setup, bit) for bit in (value, output, output ^ int(chain.inverting)))

    marks = marks_of(half)
    levels = tuple(settled(k % 2) for k in range(len(marks)))
    values = {STAGE_IN: wire, STAGE_OUT: wire, NEXT_OUT: point.load}
    for net in circuit.load_nodes:
        if net not in values:
            values[net] = other_load(setup, net.split("_", 1)[1])
    loads = tuple(Load(net, values[net]) for net in circuit.load_nodes)
    return Point(
        circuit=circuit, sources=(source,), loads=loads, analysis="tran", stop=marks[-1], step=step,
        probes=stage_probes(setup, chain, point.input_edge, marks, driven),
        finals=(STAGE_IN, STAGE_OUT, NEXT_OUT), targets=levels[-1], marks=marks, mark_targets=levels)


def stage_timing(setup: Setup, chain: Chain, input_edge: str, result: dict, driven: bool,
                 what: str) -> tuple[float, float | None]:
    """Delay of the recorded edge, and the real input slew on a driven stage."""
    marks = result.get("marks")
    if not marks or len(marks) < RECORDED[input_edge] + 2:
        raise MeasureError(f"{what}: the run has no marks")
    probes = stage_probes(setup, chain, input_edge, marks, driven)
    try:
        times = crossing_times(result, probes)
    except MeasureError as error:
        raise MeasureError(f"{what}: {error}") from None
    if max(times) > marks[RECORDED[input_edge] + 1]:
        raise MeasureError(f"{what}: the recorded edge ends after the next one starts")
    slew = abs(times[3] - times[2]) / setup.header.slew_derate if driven else None
    return times[1] - times[0], slew


# the runs of one row

@dataclass(frozen=True)
class Plan:
    setup: Setup
    chain: Chain
    wire: float
    points: dict
    half: float
    circuits: dict

    def point(self, input_edge: str, run: str, factor: float) -> Point:
        setup, chain, point = self.setup, self.chain, self.points[input_edge]
        arc = chain.arc()
        cell = self.circuits["cell"]
        if run == FIRST_EDGE:
            output_edge = arc.output_edge(input_edge)
            stop = window(setup, arc, output_edge, point.slew, point.load)
            return timing_point(setup, cell, arc, chain.side, input_edge, point.slew, point.load, stop,
                                step_for(stop, factor, setup.slew_ramp(point.slew)))
        if run == BENCH_INTERVAL:
            return toggle_at(setup, cell, chain.input, chain.side, point.slew, chain.output, point.load, factor, arc)

        # The runs at the ring's interval keep the bench's step (or the ring's, where shorter), so that a
        # part holds what it names and not a change of step.
        loads = toggle_loads(setup, chain.output, point.load)
        ramp = setup.slew_ramp(point.slew)
        step = min(toggle_step(toggle_half(setup, chain.input, point.slew, loads), factor, ramp),
                   toggle_step(self.half, factor, ramp))
        if run == RING_INTERVAL:
            toggled = toggle_point(setup, cell, chain.input, chain.side, point.slew, loads, self.half, factor,
                                   arc=arc)
            return replace(toggled, step=step)
        if run == NEXT_STAGE:
            return stage_point(setup, chain, self.circuits[run], point, self.wire, self.half, step, point.slew)

        # The previous stage ramps at the slew the fixed point gives its own input, which for an inverting
        # stage is that of the other edge, so that it hands the stage about the slew of the point.
        before = other(input_edge) if chain.inverting else input_edge
        return stage_point(setup, chain, self.circuits[run], point, self.wire, self.half, step,
                           self.points[before].slew)

    def measure(self, input_edge: str, run: str, result: dict, what: str) -> tuple[float, float | None]:
        """Delay of the run's recorded edge (and the real input slew of the driven stage)."""
        if "failed" in result:
            raise MeasureError(f"{what}: {result['failed']}")
        # A window the convergence check doubled stretches the half period too, which moves a run off the
        # ring's interval; the bench's own run may double, as the table's run did.
        if run not in (FIRST_EDGE, BENCH_INTERVAL) and result.get("doublings"):
            raise MeasureError(f"{what}: the window doubled {result['doublings']} times, which stretches the "
                               f"half period off the ring's {self.half * 1e12:.1f} ps")
        setup, chain = self.setup, self.chain
        if run == FIRST_EDGE:
            output_edge = chain.arc().output_edge(input_edge)
            try:
                delay, _ = delay_and_slew(result, chain.input, chain.output, input_edge, output_edge,
                                          trip_points(setup.header, input_edge, output_edge))
            except MeasureError as error:
                raise MeasureError(f"{what}: {error}") from None
            return delay, None
        if run in (BENCH_INTERVAL, RING_INTERVAL):
            return periodic_timing(setup.header, chain.arc(), result, what)[input_edge][0], None
        return stage_timing(setup, chain, input_edge, result, run == DRIVEN, what)


def check_inputs(chain: Chain, wire: float, stages: int, points: list[StagePoint], period: float) -> None:
    if stages != chain.stages:
        raise RingError(f"split of {chain.name}: {stages} stages, but the chain has {chain.stages}")
    if not chain.inverting or stages < 3 or stages % 2 == 0:
        raise RingError(f"split of {chain.name}: {stages} stages make no ring")
    if not (math.isfinite(period) and period > 0):
        raise RingError(f"split of {chain.name}: period {period!r} s is not a finite positive number")
    if not (math.isfinite(wire) and wire >= 0):
        raise RingError(f"split of {chain.name}: wire {wire!r} F is not a finite number of at least zero")
    edges = sorted(point.input_edge for point in points)
    if edges != sorted(EDGES):
        raise RingError(f"split of {chain.name}: stage points for input edges {', '.join(edges) or 'none'}, "
                        "but it needs one rise and one fall")
    for point in points:
        for name in ("slew", "load", "table_delay", "first_delay"):
            value = getattr(point, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise RingError(f"split of {chain.name}: input {point.input_edge} {name} {value!r} is not a "
                                "finite positive number")


def split_job(setup: Setup, chain: Chain, wire: float, stages: int, points: list[StagePoint], period: float):
    """A generator: every run of both edges with its step test, then the split.

    Each run is simulated again at half its step; a run whose two disagree halves its own step, at most
    three times."""
    plan = Plan(setup, chain, wire, {point.input_edge: point for point in points}, period / 2,
                {"cell": cell_circuit(setup), NEXT_STAGE: stage_circuit(setup, chain, False),
                 DRIVEN: stage_circuit(setup, chain, True)})
    factors = {(edge, run): 1.0 for edge in EDGES for run in RUNS}
    measured = {edge: {} for edge in EDGES}
    slews = {}
    steps = {edge: {} for edge in EDGES}
    doubled = {edge: {} for edge in EDGES}
    waiting = list(factors)
    for halving in range(STEP_TEST_HALVINGS + 1):
        asked = [plan.point(edge, run, factor) for edge, run in waiting
                 for factor in (factors[(edge, run)], factors[(edge, run)] / 2)]
        results = yield asked
        following = []
        for n, (edge, run) in enumerate(waiting):
            factor = factors[(edge, run)]
            try:
                coarse = plan.measure(edge, run, results[2 * n], f"input {edge}, {run} run at {factor:g} of the step")
                fine = plan.measure(edge, run, results[2 * n + 1],
                                    f"input {edge}, {run} run at {factor / 2:g} of the step")
            except MeasureError as error:
                return dict(failed=str(error)[:500], stages=stages, period=period)
            values = [value for value in coarse if value is not None]
            halved = [value for value in fine if value is not None]
            if all(within_step(a, b) for a, b in zip(values, halved, strict=True)):
                measured[edge][run] = coarse[0]
                if coarse[1] is not None:
                    slews[edge] = coarse[1]
                steps[edge][run] = factor
                doubled[edge][run] = results[2 * n].get("doublings", 0)
                continue
            if halving == STEP_TEST_HALVINGS:
                apart = "; ".join(f"{name} {a * 1e12:.2f} ps at {factor:g} of the step, {b * 1e12:.2f} ps at half of it"
                                  for name, a, b in zip(("delay", "input slew"), values, halved)
                                  if not within_step(a, b))
                return dict(failed=(f"input {edge}, {run} run: step test: {apart}, after {STEP_TEST_HALVINGS} "
                                    f"halvings (bound {STEP_TEST_PCT} % or {STEP_TEST_PS} ps)"),
                            stages=stages, period=period)
            factors[(edge, run)] = factor / 2
            following.append((edge, run))
        waiting = following
        if not waiting:
            break

    split = split_parts(stages, points, period, measured, slews)
    for edge in EDGES:
        split["edges"][edge]["step_factors"] = steps[edge]
        split["edges"][edge]["doublings"] = doubled[edge]
        bench = toggle_half(setup, chain.input, plan.points[edge].slew,
                            toggle_loads(setup, chain.output, plan.points[edge].load))
        split["edges"][edge]["halves"] = dict(bench=bench * 2 ** doubled[edge][BENCH_INTERVAL], ring=plan.half)
    return split


def split_unit(setup: Setup, chain: Chain, wire: float, stages: int, points: list[StagePoint],
               period: float) -> Unit:
    """One unit a ring row: ten runs and their step tests on the cell, stage and driven stage benches."""
    check_inputs(chain, wire, stages, points, period)
    circuits = {cell_circuit(setup), stage_circuit(setup, chain, False), stage_circuit(setup, chain, True)}
    return Unit(f"{chain.name} ring of {stages}, wire {wire * 1e15:g} fF split",
                [split_job(setup, chain, wire, stages, points, period)], circuits, group=setup.corner.name)


# the parts

def share(seconds: float, period: float) -> dict:
    return dict(seconds=seconds, percent=100 * seconds / period)


def split_parts(stages: int, points: list[StagePoint], period: float, measured: dict,
                input_slews: dict | None = None) -> dict:
    """Each part in seconds of ring period and in % of the measured period, from the delays of every run.

    `measured` holds, per input edge, the delay of each run in RUNS. The parts telescope from the periodic
    prediction to the measured period, so they add up to its error exactly; history and the first-edge
    table's own part are given beside, and with the same parts they add up to the first-edge error."""
    if not (math.isfinite(period) and period > 0):
        raise RingError(f"split: period {period!r} s is not a finite positive number")
    by_edge = {point.input_edge: point for point in points}
    if sorted(by_edge) != sorted(EDGES) or len(points) != len(EDGES):
        raise RingError(f"split: stage points for input edges {', '.join(sorted(p.input_edge for p in points))}, "
                        "but it needs one rise and one fall")
    edges = {}
    for edge in EDGES:
        point = by_edge[edge]
        delays = dict(table=point.table_delay, first_table=point.first_delay)
        for run in RUNS:
            value = measured.get(edge, {}).get(run)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RingError(f"split: input {edge}, {run} run: delay {value!r} is not a number")
            delays[run] = float(value)
        per_stage = {name: delays[a] - delays[b] for name, (a, b) in {**PARTS, **BESIDE}.items()}
        edges[edge] = dict(slew=point.slew, load=point.load, input_slew=(input_slews or {}).get(edge),
                           delays=delays, per_stage=per_stage)

    def total(what: str) -> float:
        return stages * sum(edges[edge]["delays"][what] for edge in EDGES)

    def summed(name: str) -> float:
        return stages * sum(edges[edge]["per_stage"][name] for edge in EDGES)

    parts = {name: share(summed(name), period) for name in PARTS}
    parts["remainder"] = share(total(DRIVEN) - period, period)
    periodic, first = total("table"), total("first_table")
    return dict(
        stages=stages, period=period,
        periodic=periodic, error=share(periodic - period, period),
        first=first, first_error=share(first - period, period),
        parts=parts, beside={name: share(summed(name), period) for name in BESIDE},
        largest=largest(parts), edges=edges)


def largest(parts: dict) -> str:
    """The part of greatest size, either sign; the first in order on a tie."""
    return max(parts, key=lambda name: abs(parts[name]["seconds"]))
