"""Open chains of one cell, simulated whole in ngspice and timed by OpenSTA on our written library."""

from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path


from .arcs import Arc, State, find_arcs, parse_function
from .cell import EDGE_DELAY, Setup, bench_ports, kit_edge_time, level, other, step_for
from .checks.chain import judge_chain
from .grid import STEP_TEST_HALVINGS, STEP_TEST_PCT, STEP_TEST_PS
from .kit import CELL_PREFIX
from .liberty.write import write_whole
from .measure import MeasureError
from .measure.capacitance import capacitance_slew
from .measure.path import path_delay, path_probes
from .measure.timing import trip_points
from .opensta import StaError, run_chain
from .spice.bench import Circuit, Instance, Load, Point, Source
from .spice.pool import Pool, Unit, figures_line

STAGES = 11
WIRES = (0.0, 2e-15)
INPUT = "chain_in"
EDGES = ("rise", "fall")
MIN_STAGE_TIME = 20e-12
WINDOW_MARGIN = 1.5

# the arc a ring of each cell runs through: input, output and side state
RING_ARCS = {
    "clkinv_8": ("A", "Y", ""),
    "xnor3_1": ("A", "X", "B=0 C=0"),
    "nor4b_4": ("A", "Y", "B=0 C=0 D_N=1"),
    "a2bb2oi_1": ("B1", "Y", "A1_N=1 A2_N=0 B2=1"),
    "mux2i_2": ("A0", "Y", "S=0 A1=0"),
    "fa_1": ("A", "SUM", "B=1 CIN=0"),
}


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Chain:
    cell: str
    input: str
    output: str
    side: State
    stages: int
    inverting: bool
    tail: bool = True

    @property
    def name(self) -> str:
        state = " ".join(f"{pin}={value}" for pin, value in self.side.values)
        arc = f"{self.cell.removeprefix(CELL_PREFIX)} {self.input}->{self.output}"
        return f"{arc} {state}" if state else arc

    @property
    def count(self) -> int:
        """Instances in the chain, the untimed tail included."""
        return self.stages + int(self.tail)

    def net(self, stage: int) -> str:
        return INPUT if stage == 0 else f"n{stage}"

    @property
    def last(self) -> str:
        return self.net(self.stages)

    def output_edge(self, input_edge: str) -> str:
        return other(input_edge) if self.inverting and self.stages % 2 else input_edge

    def arc(self) -> Arc:
        sense = "negative_unate" if self.inverting else "positive_unate"
        return Arc(self.output, self.input, sense, (self.side,))


# definition

def parse_state(text: str) -> dict[str, int]:
    values = {}
    for token in text.replace(",", " ").split():
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)=([01])", token)
        if match is None:
            raise ChainError(f"side state {text!r}: {token!r} is not PIN=0 or PIN=1")
        pin, value = match.group(1), int(match.group(2))
        if pin in values:
            raise ChainError(f"side state {text!r}: {pin} given twice")
        values[pin] = value
    return values


def define_chain(cell, input_pin: str, output_pin: str, state: str, stages: int, ring: bool = False,
                 tail: bool = True) -> Chain:
    """A chain through one arc of the cell; refused unless the side state sensitizes that arc.

    With `ring`, the stages must also add up to an odd number of inversions, as a ring oscillator needs."""
    short = cell.name.removeprefix(CELL_PREFIX)
    if input_pin not in cell.inputs:
        raise ChainError(f"{short} has no input pin {input_pin} (inputs: {', '.join(cell.inputs)})")
    if output_pin not in cell.outputs:
        raise ChainError(f"{short} has no output pin {output_pin} (outputs: {', '.join(cell.outputs)})")
    if stages < 1:
        raise ChainError(f"a chain needs at least one stage, not {stages}")

    side = parse_state(state)
    others = [pin for pin in cell.inputs if pin != input_pin]
    if input_pin in side:
        raise ChainError(f"side state {state!r} holds {input_pin}, the chain's own input")
    unknown = sorted(set(side) - set(others))
    if unknown:
        raise ChainError(f"side state {state!r}: {short} has no input pin {', '.join(unknown)} "
                         f"(inputs: {', '.join(cell.inputs)})")
    missing = [pin for pin in others if pin not in side]
    if missing:
        raise ChainError(f"side state {state!r} leaves {', '.join(missing)} of {short} open; "
                         "every other input must be held at 0 or 1")

    function = parse_function(cell.pins[output_pin].function)
    low = function.evaluate({**side, input_pin: 0})
    high = function.evaluate({**side, input_pin: 1})
    shown = state.strip() or "no side inputs"
    if low == high:
        raise ChainError(f"{short} {output_pin} stays {int(low)} whatever {input_pin} does with {shown}, "
                         f"so that state does not sensitize the arc {input_pin} to {output_pin}")
    inverting = not high
    if ring and not (inverting and stages % 2):
        what = "does not invert" if not inverting else f"inverts, but {stages} stages are an even number"
        raise ChainError(f"{short} {input_pin} to {output_pin} {what} with {shown}, so a ring of {stages} "
                         "stages through it would not oscillate")
    return Chain(cell.name, input_pin, output_pin, State(tuple((pin, side[pin]) for pin in others)), stages,
                 inverting, tail)


def ring_chain(cell, stages: int = STAGES) -> Chain:
    """The chain through the arc a ring of the cell uses: the table's, or else the first inverting arc in
    the order of the cell's outputs and inputs, in its first sensitizing state. A cell with no inverting
    arc is chained through its first arc and makes no ring."""
    short = cell.name.removeprefix(CELL_PREFIX)
    if short in RING_ARCS:
        input_pin, output_pin, state = RING_ARCS[short]
        return define_chain(cell, input_pin, output_pin, state, stages, ring=True)
    found = find_arcs(cell.inputs, {output: cell.pins[output].function for output in cell.outputs})
    if not found:
        raise ChainError(f"{short} has no arc to chain")
    inverting = [arc for arc in found if arc.sense == "negative_unate"]
    arc = (inverting or found)[0]
    state = " ".join(f"{pin}={value}" for pin, value in arc.states[0].values)
    return define_chain(cell, arc.related_pin, arc.output, state, stages, ring=bool(inverting))


# ngspice bench

def stage_instance(setup: Setup, chain: Chain, prefix: str, input_net: str, output_net: str, name: str) -> Instance:
    """One stage of a chain, ring or stage bench: side inputs on the rails, every other output on a net of
    its own, `prefix`_PIN."""
    cell = setup.cell
    nodes = {pin: "VPWR" if value else "VGND" for pin, value in chain.side.values}
    nodes.update({pin: f"{prefix}_{pin}" for pin in cell.outputs})
    nodes[chain.input] = input_net
    nodes[chain.output] = output_net
    return Instance(name, tuple(nodes.get(port, port) for port in bench_ports(setup.netlist, cell)), cell.name)


def chain_circuit(setup: Setup, chain: Chain) -> Circuit:
    cell = setup.cell
    instances = [stage_instance(setup, chain, f"open{stage}", chain.net(stage - 1), chain.net(stage),
                                f"Xstage{stage}" if stage <= chain.stages else "Xtail")
                 for stage in range(1, chain.count + 1)]
    return Circuit(
        bench="chain", template="chain.sp", cell=cell.name, corner=setup.corner.name,
        section=setup.corner.process, temperature=setup.header.temperature, vdd=setup.vdd, shape=setup.shape,
        models=str(setup.models), netlist=str(setup.netlist), instances=tuple(instances),
        source_pins=((INPUT, INPUT),), load_nodes=tuple(chain.net(stage) for stage in range(1, chain.count + 1)),
    )


def chain_window(setup: Setup, chain: Chain, input_edge: str, wire: float) -> float:
    """A first guess from the kit's tables, one stage after another; the convergence check doubles it if short."""
    slew = capacitance_slew(setup)
    arc = chain.arc()
    pin = setup.cell.pins[chain.input]
    pin_load = (pin.capacitance or 0.0) * setup.header.capacitance_unit
    total = 0.0
    edge = input_edge
    for stage in range(1, chain.count + 1):
        edge = edge if not chain.inverting else other(edge)
        load = wire + (pin_load if stage < chain.count else 0.0)
        total += max(kit_edge_time(setup, arc, edge, slew, load), MIN_STAGE_TIME)
    return EDGE_DELAY + setup.slew_ramp(slew) + WINDOW_MARGIN * total + MIN_STAGE_TIME


def chain_point(setup: Setup, chain: Chain, circuit: Circuit, input_edge: str, wire: float,
                factor: float = 1.0) -> Point:
    slew = capacitance_slew(setup)
    ramp = setup.slew_ramp(slew)
    output_edge = chain.output_edge(input_edge)
    start, end = (0, 1) if input_edge == "rise" else (1, 0)
    stop = chain_window(setup, chain, input_edge, wire)
    finals, targets, value = [], [], end
    for stage in range(1, chain.count + 1):
        value ^= int(chain.inverting)
        finals.append(chain.net(stage))
        targets.append(level(setup, value))
    return Point(
        circuit=circuit,
        sources=(Source(INPUT, INPUT, level(setup, start), level(setup, end), EDGE_DELAY, ramp),),
        loads=tuple(Load(node, wire) for node in circuit.load_nodes),
        analysis="tran", stop=stop, step=step_for(stop, factor, ramp),
        probes=path_probes(INPUT, chain.last, input_edge, output_edge,
                           trip_points(setup.header, input_edge, output_edge)),
        finals=tuple(finals), targets=tuple(targets),
    )


def within_step(value: float, reference: float) -> bool:
    return abs(value - reference) <= max(STEP_TEST_PCT / 100 * abs(reference), STEP_TEST_PS * 1e-12)


def chain_job(setup: Setup, chain: Chain, wires=WIRES):
    """A generator: both input edges on every wire, and the point with the coarsest step again at half
    of it. Where the two disagree, the step halves for every point, at most three times."""
    circuit = chain_circuit(setup, chain)
    plan = [(wire, edge) for wire in wires for edge in EDGES]
    factor = 1.0
    for _ in range(STEP_TEST_HALVINGS + 1):
        points = [chain_point(setup, chain, circuit, edge, wire, factor) for wire, edge in plan]
        tested = max(range(len(plan)), key=lambda k: (points[k].step, points[k].stop))
        wire, edge = plan[tested]
        check = chain_point(setup, chain, circuit, edge, wire, factor / 2)
        results = yield points + [check]

        rows = []
        for (wire, edge), point, result in zip(plan, points, results):
            row = dict(input_edge=edge, output_edge=chain.output_edge(edge), wire=wire, step_factor=factor)
            try:
                row["ngspice"] = path_delay(result, point.probes)
            except MeasureError as error:
                row["failed"] = f"ngspice at {factor:g} of the step: {error}"
            rows.append(row)
        row = rows[tested]
        if "failed" in row:
            return rows
        try:
            row["ngspice_half_step"] = path_delay(results[-1], check.probes)
        except MeasureError as error:
            row["failed"] = f"ngspice at {factor / 2:g} of the step: {error}"
            return rows
        if within_step(row["ngspice_half_step"], row["ngspice"]):
            return rows
        factor /= 2

    failed = (f"step test: {row['ngspice'] * 1e12:.2f} ps at {factor * 2:g} of the step, "
              f"{row['ngspice_half_step'] * 1e12:.2f} ps at half of it after {STEP_TEST_HALVINGS} halvings "
              f"(bound {STEP_TEST_PCT} % or {STEP_TEST_PS} ps)")
    for row in rows:
        row.pop("ngspice", None)
        row["failed"] = failed
    return rows


def chain_unit(setup: Setup, chain: Chain, wires=WIRES) -> Unit:
    return Unit(f"{chain.name} chain", [chain_job(setup, chain, wires)], {chain_circuit(setup, chain)})


def check_wires(wires) -> None:
    for wire in wires:
        if not (math.isfinite(wire) and wire >= 0):
            raise ChainError(f"wire capacitance {wire:g} F must be a finite number of at least zero")


# both sides and the gate

def run_chains(plans: list[tuple[Setup, Chain]], library: Path, build: Path, jobs: int, wires=WIRES,
               progress=print) -> list[dict]:
    """Simulate every chain, time it with OpenSTA on `library` and judge it; writes chains.json."""
    check_wires(wires)
    with Pool(jobs, build, progress=progress) as pool:
        outcomes = pool.run_units([chain_unit(setup, chain, wires) for setup, chain in plans])
        progress(figures_line(pool.figures()))
    return time_chains(plans, [rows for rows, in outcomes], library, build, wires, progress)


def time_chains(plans: list[tuple[Setup, Chain]], simulated: list[list[dict]], library: Path, build: Path,
                wires=WIRES, progress=print) -> list[dict]:
    """OpenSTA on `library` for every chain whose ngspice rows are given, and the gate; writes chains.json."""
    corner = plans[0][0].corner.name
    verdicts = []
    for (setup, chain), rows in zip(plans, simulated, strict=True):
        folder = build / "chains" / corner / chain.cell.removeprefix(CELL_PREFIX)
        reports = {}
        for wire in wires:
            try:
                reports[wire] = run_chain(library, setup.cell, chain, wire, capacitance_slew(setup),
                                          folder / f"wire-{wire * 1e15:g}fF")
            except StaError as error:
                reports[wire] = None
                for row in rows:
                    if row["wire"] == wire:
                        row.setdefault("failed", f"OpenSTA: {error}")
        verdict = judge_chain(chain, rows, reports, resolution=setup.header.time_unit)
        verdict.update(corner=corner, library=str(library), slew=capacitance_slew(setup))
        verdicts.append(verdict)
        for line in chain_lines(verdict):
            progress(line)

    write_whole(build / "reports" / corner / "chains.json",
                json.dumps(dict(corner=corner, library=str(library), chains=verdicts), indent=1))
    return verdicts


def row_text(row: dict, bound: float) -> str:
    head = f"wire {row['wire'] * 1e15:g} fF, input {row['input_edge']}:"
    if row.get("error") is None:
        return f"{head} cannot be judged: {row.get('failed', 'no figures')}"
    return (f"{head} ngspice {row['ngspice'] * 1e12:.2f} ps, OpenSTA {row['opensta'] * 1e12:.2f} ps, "
            f"{100 * row['error']:+.2f} % ({'within' if row['passed'] else 'MISSES'} {100 * bound:.0f} %)")


def sdf_texts(verdict: dict) -> list[str]:
    return [f"wire {row['wire'] * 1e15:g} fF: SDF round trip fails: {row['problem']}"
            for row in verdict["sdf_problems"]]


def chain_lines(verdict: dict) -> list[str]:
    lines = [f"chain {verdict['chain']}, {verdict['stages']} stages: {'pass' if verdict['passed'] else 'FAIL'}"]
    texts = [row_text(row, verdict["bound"]) for row in verdict["rows"]] + sdf_texts(verdict)
    return lines + [f"  {text}" for text in texts]


def failure_text(verdict: dict) -> str:
    texts = [row_text(row, verdict["bound"]) for row in verdict["rows"] if not row["passed"]] + sdf_texts(verdict)
    return f"chain {verdict['chain']}, {verdict['stages']} stages: {'; '.join(texts) or 'no rows'}"
