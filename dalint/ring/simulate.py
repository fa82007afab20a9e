"""Transistor rings of one cell, simulated whole, and the ring CSV they fill."""

from __future__ import annotations

import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cell import MIN_EDGE_TIME, Setup, kit_group, kit_pin_capacitance, kit_value, step_for
from ..chain import EDGES, STAGES, Chain, ChainError, define_chain, ring_chain, stage_instance, within_step
from ..grid import STEP_TEST_HALVINGS, STEP_TEST_PCT, STEP_TEST_PS
from ..kit import CELL_PREFIX, full_name
from ..liberty.write import write_whole
from ..measure import MeasureError
from ..measure.capacitance import capacitance_slew
from ..measure.energy import SUPPLIES
from ..measure.ring import (MEASURED_PERIODS, SETTLING_PERIODS, ShortWindow, ring_figures, ring_trains)
from ..qa import DEFAULT_CORNER
from ..spice.bench import Circuit, Load, Point
from ..spice.convergence import WINDOW_DOUBLINGS
from ..spice.pool import Pool, Unit, default_jobs, figures_line
from . import RingError
from .setups import kit_state, ring_setups

# the written cells of the CI sample, whose rings our tables can predict
DEFAULT_CELLS = ["clkinv_8", "nor4b_4"]
DEFAULT_WIRES = "0,2e-15"
WINDOW_MARGIN = 1.1
COLUMNS = ("cell", "stages", "vdd_v", "temp_c", "frequency_hz", "idd_per_stage_a",
           "input_pin", "output_pin", "side_state", "wire_cap_per_stage_f")


@dataclass(frozen=True)
class RingPlan:
    cell: str
    stages: int
    input_pin: str
    output_pin: str
    side_state: str
    wire: float


# definition

def check_plan(plan: RingPlan) -> None:
    stages = plan.stages
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise RingError(f"ring of {plan.cell}: {stages!r} stages, but a ring needs an odd integer of at least 3")
    wire = plan.wire
    if isinstance(wire, bool) or not isinstance(wire, (int, float)) or not (math.isfinite(wire) and wire >= 0):
        raise RingError(f"ring of {plan.cell}: wire {wire!r} F a stage must be a finite number of at least zero")


def ring_of(cell, plan: RingPlan) -> Chain:
    try:
        return define_chain(cell, plan.input_pin, plan.output_pin, plan.side_state, plan.stages, ring=True,
                            tail=False)
    except ChainError as error:
        raise RingError(f"ring of {cell.name.removeprefix(CELL_PREFIX)}: {error}") from None


def ring_plans(cells: list[str], corner: str, build: Path, limits: Path, stages: int,
               wires: list[float]) -> list[RingPlan]:
    """Each cell's ring through its ring arc, once a wire."""
    state = kit_state(cells, corner, build, limits)
    plans = []
    for name in state.names:
        cell = state.kit_cells[name]
        try:
            chain = ring_chain(cell, stages)
        except ChainError as error:
            raise RingError(f"ring of {name.removeprefix(CELL_PREFIX)}: {error}") from None
        if not chain.inverting:
            raise RingError(f"ring of {name.removeprefix(CELL_PREFIX)}: no arc inverts, so the cell makes no ring")
        state_text = " ".join(f"{pin}={value}" for pin, value in chain.side.values)
        plans += [RingPlan(name, stages, chain.input, chain.output, state_text, wire) for wire in wires]
    return plans


# ngspice bench

def ring_net(stage: int) -> str:
    return f"n{stage}"


def ring_circuit(setup: Setup, chain: Chain) -> Circuit:
    cell = setup.cell
    instances = [stage_instance(setup, chain, f"open{stage}", ring_net(stage - 1 or chain.stages), ring_net(stage),
                                f"Xstage{stage}")
                 for stage in range(1, chain.stages + 1)]
    return Circuit(
        bench="ring", template="ring.sp", cell=cell.name, corner=setup.corner.name,
        section=setup.corner.process, temperature=setup.header.temperature, vdd=setup.vdd, shape=setup.shape,
        models=str(setup.models), netlist=str(setup.netlist), instances=tuple(instances),
        source_pins=(), load_nodes=tuple(ring_net(stage) for stage in range(1, chain.stages + 1)),
    )


def ring_window(setup: Setup, chain: Chain, wire: float) -> float:
    """A first guess from the kit's tables: N (d_rise + d_fall) a period, at the slew a stage makes, and a
    tenth to spare. The kit's tables run slower than our netlists, so the guess seldom falls short."""
    group = kit_group(setup.cell, chain.arc())
    load = wire + kit_pin_capacitance(setup.cell, chain.input) * setup.header.capacitance_unit
    start = capacitance_slew(setup)
    slew = sum(kit_value(setup, group.tables[f"{edge}_transition"], start, load) for edge in EDGES) / 2
    stage = sum(kit_value(setup, group.tables[f"cell_{edge}"], slew, load) for edge in EDGES)
    period = chain.stages * max(stage, 2 * MIN_EDGE_TIME)
    return WINDOW_MARGIN * (SETTLING_PERIODS + MEASURED_PERIODS + 1) * period


def ring_point(circuit: Circuit, wire: float, stop: float, factor: float) -> Point:
    return Point(
        circuit=circuit, sources=(), loads=tuple(Load(node, wire) for node in circuit.load_nodes),
        analysis="tran", stop=stop, step=step_for(stop, factor), charges=SUPPLIES, finals=circuit.load_nodes,
        trains=ring_trains(circuit.load_nodes[-1]).all,
    )


def ring_job(setup: Setup, chain: Chain, wires: tuple[float, ...]):
    """A generator: the ring on every wire, and the one with the coarsest step again at half of it, as the
    chains do. A window with too few periods doubles, at most WINDOW_DOUBLINGS times; where the two periods
    disagree, the step halves for every wire, at most three times. Gives one dict a wire."""
    circuit = ring_circuit(setup, chain)
    trains = ring_trains(circuit.load_nodes[-1])
    stops = {wire: ring_window(setup, chain, wire) for wire in wires}
    doublings = dict.fromkeys(wires, 0)
    factor, halvings = 1.0, 0
    while True:
        points = [ring_point(circuit, wire, stops[wire], factor) for wire in wires]
        tested = max(range(len(wires)), key=lambda k: (points[k].step, points[k].stop))
        wire = wires[tested]
        results = yield points + [ring_point(circuit, wire, stops[wire], factor / 2)]

        figures, short = [], []
        for result, (at, run_wire) in zip(results, [(factor, w) for w in wires] + [(factor / 2, wire)]):
            try:
                figures.append(ring_figures(result, trains, chain.stages, setup.vdd))
            except ShortWindow as error:
                figures.append(None)
                short.append((run_wire, f"wire {run_wire * 1e15:g} fF at {at:g} of the step: {error}"))
            except MeasureError as error:
                return [{"failed": f"wire {run_wire * 1e15:g} fF at {at:g} of the step: {error}"}] * len(wires)
        if short:
            for run_wire, text in short:
                if doublings[run_wire] == WINDOW_DOUBLINGS:
                    return [{"failed": f"{text}, after {WINDOW_DOUBLINGS} doublings of the window"}] * len(wires)
            for run_wire in dict(short):
                doublings[run_wire] += 1
                stops[run_wire] *= 2
            continue

        coarse, fine = figures[tested], figures[-1]
        if within_step(fine.period, coarse.period):
            rings = []
            for run_wire, ring in zip(wires, figures):
                rings.append(dict(period=ring.period, frequency=ring.frequency,
                                  energy_per_cycle=ring.energy_per_cycle, current_per_stage=ring.current_per_stage,
                                  periods=ring.periods, step_factor=factor, settling_periods=SETTLING_PERIODS,
                                  drift=ring.drift, window=stops[run_wire], window_doublings=doublings[run_wire],
                                  step_tested=run_wire == wire,
                                  period_half_step=fine.period if run_wire == wire else None))
            return rings
        if halvings == STEP_TEST_HALVINGS:
            return [{"failed": f"step test on wire {wire * 1e15:g} fF: period {coarse.period * 1e12:.2f} ps at "
                               f"{factor:g} of the step, {fine.period * 1e12:.2f} ps at half of it after "
                               f"{STEP_TEST_HALVINGS} halvings (bound {STEP_TEST_PCT} % or {STEP_TEST_PS} ps)"}] * len(wires)
        halvings += 1
        factor /= 2


def ring_name(chain: Chain, wire: float) -> str:
    return f"{chain.name}, {chain.stages} stages, {wire * 1e15:g} fF a stage"


# the runs

def simulate_rings(plans: list[RingPlan], corner: str, build: Path, jobs: int, config: Path, limits: Path,
                   progress=print) -> list[dict]:
    """One dict a plan, in order: its figures, or {"failed": reason}. Bad plans stop before any run."""
    if not plans:
        raise RingError("no ring given")
    for plan in plans:
        check_plan(plan)
    state = kit_state([plan.cell for plan in plans], corner, build, limits)
    chains = [ring_of(state.kit_cells[full_name(plan.cell)], plan) for plan in plans]

    setups = ring_setups(state, config)

    # the wires of one ring share a unit and its step test
    groups: dict[Chain, list[float]] = {}
    for plan, chain in zip(plans, chains):
        groups.setdefault(chain, [])
        if plan.wire not in groups[chain]:
            groups[chain].append(plan.wire)
    units = [Unit(f"{ring_name(chain, wires[0])} at {corner}" if len(wires) == 1
                  else f"{chain.name} ring of {chain.stages} at {corner}",
                  [ring_job(setups[chain.cell], chain, tuple(wires))], {ring_circuit(setups[chain.cell], chain)},
                  group=corner)
             for chain, wires in groups.items()]
    say = progress or (lambda text: None)
    with Pool(jobs, build, progress=say) as pool:
        done = pool.run_units(units)
        say(figures_line(pool.figures()))
    found = {(chain, wire): ring for (chain, wires), (rings,) in zip(groups.items(), done)
             for wire, ring in zip(wires, rings)}
    outcomes = [found[(chain, plan.wire)] for plan, chain in zip(plans, chains)]

    rings = []
    for plan, chain, outcome in zip(plans, chains, outcomes):
        if "failed" in outcome:
            rings.append({"failed": outcome["failed"]})
            continue
        setup = setups[chain.cell]
        rings.append(dict(outcome, cell=chain.cell, stages=chain.stages, input_pin=chain.input,
                          output_pin=chain.output, side_state=plan.side_state, wire=plan.wire, corner=corner,
                          vdd=setup.vdd, temperature=setup.header.temperature))
    return rings


# command

def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", default=DEFAULT_CELLS,
                        help=f"cells, each through its ring arc (default: {' '.join(DEFAULT_CELLS)})")
    parser.add_argument("--corner", default=DEFAULT_CORNER)
    parser.add_argument("--stages", type=int, default=STAGES)
    parser.add_argument("--wire-cap", default=DEFAULT_WIRES, help="farads a stage, comma-separated, one ring each")
    parser.add_argument("--jobs", type=int, default=default_jobs())
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--config", type=Path, default=Path("signoff/dalint.toml"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/dalint.limits.toml"))
    parser.add_argument("--out", type=Path, help="default: BUILD/rings/CORNER/rings.csv")


def parse_wires(text: str) -> list[float]:
    wires = []
    for item in text.split(","):
        try:
            wire = float(item)
        except ValueError:
            raise RingError(f"--wire-cap {text!r}: {item.strip()!r} is not a number") from None
        if not (math.isfinite(wire) and wire >= 0):
            raise RingError(f"--wire-cap {text!r}: {item.strip()} F must be a finite number of at least zero")
        if wire in wires:
            raise RingError(f"--wire-cap {text!r}: {item.strip()} F is given twice")
        wires.append(wire)
    return wires


def csv_text(rings: list[dict]) -> str:
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for ring in rings:
        if "failed" in ring:
            continue
        writer.writerow([ring["cell"].removeprefix(CELL_PREFIX), ring["stages"], repr(ring["vdd"]),
                         repr(ring["temperature"]), repr(ring["frequency"]), repr(ring["current_per_stage"]),
                         ring["input_pin"], ring["output_pin"], ring["side_state"], repr(ring["wire"])])
    return text.getvalue()


def ring_line(plan: RingPlan, ring: dict) -> str:
    state = f" {plan.side_state}" if plan.side_state else ""
    head = (f"ring {plan.cell.removeprefix(CELL_PREFIX)} {plan.input_pin}->{plan.output_pin}{state}, "
            f"{plan.stages} stages, {plan.wire * 1e15:g} fF a stage:")
    if "failed" in ring:
        return f"{head} FAILED: {ring['failed']}"
    return (f"{head} period {ring['period'] * 1e12:.2f} ps ({ring['frequency'] / 1e6:.2f} MHz), "
            f"{ring['current_per_stage'] * 1e6:.3f} uA a stage, {ring['energy_per_cycle'] * 1e12:.4f} pJ a cycle, "
            f"{ring['periods']} periods at {ring['step_factor']:g} of the step")


def command(args) -> int:
    from ..cli import MISSED, PASSED, STOPPED, STOPS

    try:
        wires = parse_wires(args.wire_cap)
        if args.stages < 3 or args.stages % 2 == 0:
            raise RingError(f"--stages {args.stages}: a ring needs an odd integer of at least 3")
        plans = ring_plans(args.cells, args.corner, args.build, args.limits, args.stages, wires)
        rings = simulate_rings(plans, args.corner, args.build, args.jobs, args.config, args.limits,
                               progress=lambda text: print(text, flush=True))
    except STOPS as error:
        print(f"dalint ring simulate: {error}", file=sys.stderr)
        return STOPPED

    out = args.out or args.build / "rings" / args.corner / "rings.csv"
    write_whole(out, csv_text(rings))
    for plan, ring in zip(plans, rings):
        print(ring_line(plan, ring))
    failed = sum("failed" in ring for ring in rings)
    print(f"dalint ring simulate: {len(rings) - failed} of {len(rings)} rings measured, written to {out}")
    return MISSED if failed else PASSED
