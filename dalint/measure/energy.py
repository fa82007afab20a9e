"""The toggle bench, the supply energy of its edges, and the internal energy left after load and leakage."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from ..arcs import Arc, State, when_holds
from ..cell import (EDGE_DELAY, MAX_STEP, STEPS_PER_RAMP, Setup, final_value, kit_edge_time, kit_index, level,
                    other_load, vector_of)
from ..spice.bench import Circuit, Load, Point, Source
from . import MeasureError
from .interp import bilinear, linear
from .periodic import periodic_probes

SUPPLIES = ("VPWR", "VPB")


def edge_supply(result: dict, vdd: float, what: str, sources: tuple[str, ...] = SUPPLIES) -> list[float]:
    """Energy the sources at VDD deliver between consecutive marks."""
    if "failed" in result:
        raise MeasureError(f"{what}: {result['failed']}")
    marked = result.get("marked")
    if not marked or any(source not in marked["charges"] for source in sources):
        raise MeasureError(f"{what}: no supply charge at the marks")
    charge = np.sum([np.asarray(marked["charges"][source], dtype=float) for source in sources], axis=0)
    if not np.all(np.isfinite(charge)):
        raise MeasureError(f"{what}: supply charge is not a number")
    return (-vdd * np.diff(charge)).tolist()


def edge_load(result: dict, vdd: float, loads: dict[str, float], rising: list[set[str]], what: str) -> list[float]:
    """Charge the supply put on each rising output's load over each edge, times VDD.

    Measured from the output's own levels, so an edge whose window ends short of the rail books only the
    charge it delivered. A falling or held output takes nothing from the supply."""
    levels = result["marked"]["levels"]
    energies = []
    for k, outputs in enumerate(rising):
        energy = 0.0
        for output in outputs:
            if output not in levels:
                raise MeasureError(f"{what}: no level of {output} at the marks")
            energy += loads[output] * vdd * (levels[output][k + 1] - levels[output][k])
        energies.append(energy)
    return energies


def leakage_energy(before: float, after: float, start: float, middle: float, end: float) -> float:
    """Leakage over an edge's window: the old vector's up to the input ramp's middle, the new one's after."""
    return before * (middle - start) + after * (end - middle)


def input_share(groups, values: dict[str, int], edge: str, slew: float) -> float:
    """What an STA power tool adds from the input pin's own groups for this toggle: every group whose
    when holds, or has no when. `groups` holds (when, {edge: callable of slew}) pairs."""
    share = 0.0
    logic = {pin: bool(value) for pin, value in values.items()}
    for when, tables in groups:
        if when is None or when_holds(when, logic):
            share += tables[edge](slew)
    return share


def joint_split(table: np.ndarray, index_2: np.ndarray, base_load: float) -> np.ndarray:
    """An output's share of an event that switches another output too: its own table less half of its
    value at the smallest load, which is the part no load of its own changes."""
    rest = np.array([np.interp(base_load, index_2, row) for row in np.atleast_2d(table)])
    return table - 0.5 * rest[:, None]


def joint_outputs(setup: Setup, arc: Arc, state: State) -> tuple[str, ...]:
    """The other outputs that an arc's toggle in this state switches too."""
    side = state.as_dict()
    return tuple(out for out in setup.cell.outputs if out != arc.output
                 and final_value(setup, out, side, arc.related_pin, 0)
                 != final_value(setup, out, side, arc.related_pin, 1))


def within(value: float, reference: float, pct: float, floor: float) -> bool:
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise MeasureError(f"energy {value!r} or {reference!r} is not a number")
    return abs(value - reference) <= max(pct / 100 * abs(reference), floor)


# toggle bench

TOGGLE_EDGES = 4
TOGGLE_EDGE_TIMES = 2
TOGGLE_STEPS_PER_HALF = 200


def toggle_point(setup: Setup, circuit: Circuit, pin: str, state: State, slew: float, loads: dict[str, float],
                 half: float, factor: float = 1.0, edges: int = TOGGLE_EDGES, arc: Arc | None = None) -> Point:
    """The pin rises, falls, rises and falls in one side state, `half` apart; a mark at every edge's start
    and at the end splits the supply charge by edge. With an arc, the second pair is timed too."""
    side = state.as_dict()
    ramp = setup.slew_ramp(slew)

    # A side pin held high takes charge through its driver's PMOS when the toggled pin moves the cell's inner
    # nodes, so its source counts as a supply; one held low sinks to ground and costs nothing.
    high = tuple(f"V{other_pin}" for other_pin in setup.cell.inputs if other_pin != pin and side[other_pin])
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

    # The step is also held to a share of the ramp, because a fast input into a large load sat between a
    # few 10 ps steps and scattered the energy by nearly a femtojoule.
    return Point(
        circuit=circuit, sources=tuple(sources), loads=tuple(Load(out, loads[out]) for out in outputs),
        analysis="tran", stop=stop, step=toggle_step(half, factor, ramp), charges=SUPPLIES + high,
        probes=periodic_probes(setup.header, arc, marks) if arc is not None else (),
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


def toggle_step(half: float, factor: float = 1.0, ramp: float | None = None) -> float:
    """A share of the half period, of the input ramp where given, and never above 10 ps."""
    step = min(MAX_STEP, half / TOGGLE_STEPS_PER_HALF)
    if ramp is not None:
        step = min(step, ramp / STEPS_PER_RAMP)
    return step * factor


def base_loads(setup: Setup) -> dict[str, float]:
    return {out: other_load(setup, out) for out in setup.cell.outputs}


def toggle_loads(setup: Setup, output: str | None, load: float | None) -> dict[str, float]:
    loads = base_loads(setup)
    if output is not None:
        loads[output] = load
    return loads


def toggle_at(setup: Setup, circuit: Circuit, pin: str, state: State, slew: float, output: str | None,
              load: float | None, factor: float, arc: Arc | None = None) -> Point:
    loads = toggle_loads(setup, output, load)
    return toggle_point(setup, circuit, pin, state, slew, loads, toggle_half(setup, pin, slew, loads), factor,
                        arc=arc)


def toggle_raw(setup: Setup, point: Point, result: dict, pin: str, state: State, what: str) -> dict:
    """Supply energy, side pins held high included, and the rising loads' share per edge, with the marks and
    the input ramp."""
    side = state.as_dict()
    rising = []
    for k in range(len(point.marks) - 1):
        before, after = k % 2, 1 - k % 2
        rising.append({out for out in setup.cell.outputs
                       if not final_value(setup, out, side, pin, before) and final_value(setup, out, side, pin, after)})
    loads = {load.node: load.value for load in point.loads}
    ramp = next(source.ramp for source in point.sources if source.pin == pin)
    return dict(supply=edge_supply(result, setup.vdd, what, point.charges),
                load=edge_load(result, setup.vdd, loads, rising, what),
                marks=list(result["marks"]), ramp=ramp)


def toggle_energy(setup: Setup, raw: dict, k: int, pin: str, state: State, leakage: dict[State, float]) -> float:
    """Edge k of a toggle run less its rising loads' charge and the leakage over its window."""
    side = state.as_dict()
    vectors = [vector_of(setup, {**side, pin: value}) for value in (k % 2, 1 - k % 2)]
    start, end = raw["marks"][k], raw["marks"][k + 1]
    spent = leakage_energy(leakage[vectors[0]], leakage[vectors[1]], start, start + raw["ramp"] / 2, end)
    return raw["supply"][k] - raw["load"][k] - spent


# internal energy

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
    constant: bool = False

    @property
    def name(self) -> str:
        where = f"{self.pin}/{self.related_pin}" if self.related_pin else f"{self.pin}/hidden"
        return f"{where} when {self.state.when or '-'}"


def energy_share(predicted: float, reference: float) -> float:
    """An energy error as a share of 5 % or 0.5 fJ, whichever is larger."""
    return abs(predicted - reference) / max(ENERGY_ERROR_PCT / 100 * abs(reference), ENERGY_ERROR_J)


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
            ratio = energy_share(float(predicted), reference)
            row = dict(edge=edge, slew=point["slew"], load=point.get("load"), table=float(predicted),
                       ngspice=reference, error_fj=error * 1e15,
                       error_pct=100 * error / reference if reference else float("inf"), ratio=ratio)
            if worst is None or ratio > worst["ratio"]:
                worst = row
    if worst is None:
        raise MeasureError(f"{group.name}: no unseen energy points")
    return dict(group=group.name, passed=bool(worst["ratio"] <= 1.0), worst=worst)


def internal_groups(setup: Setup, outcome, leakage: dict[State, float], hidden: list[PowerGroup]) -> list[PowerGroup]:
    """Output internal energy of each sensitizing state, one table per output edge on the arc's energy index.

    The input pin's own groups that hold in the state are taken off, as an STA tool adds them on the same
    toggle; with hidden groups on holding states only, none holds here. An event that switches another
    output too is split (see joint_split)."""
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
        joint = joint_outputs(setup, arc, state)
        group = PowerGroup(arc.output, pin, state, {}, joint=joint)
        index_1, index_2 = outcome.index
        for input_edge, k in (("rise", 2), ("fall", 3)):
            before = {**side, pin: k % 2}

            def internal(raw, x, edge_index=k):
                return (toggle_energy(setup, raw, edge_index, pin, state, leakage)
                        - input_share(own, before, input_edge, x))

            values = np.array([[internal(outcome.grid[(s, float(x), float(y))], x) for y in index_2]
                               for x in index_1])
            first = np.array([[internal(outcome.grid[(s, float(x), float(y))], x, k - 2) for y in index_2]
                              for x in index_1])
            unseen = [dict(slew=x, load=y, energy=internal(outcome.unseen[(s, x, y)], x))
                      for x, y in outcome.energy_draws]
            output_edge = arc.output_edge(input_edge)
            group.excess[output_edge] = float((first - values).flat[np.argmax(np.abs(first - values))])
            if joint:
                base = other_load(setup, arc.output)
                for point in unseen:
                    point["energy"] -= 0.5 * float(bilinear(index_1, index_2, values, point["slew"], base))
                values = joint_split(values, index_2, base)
            group.tables[output_edge] = (index_1, index_2, values)
            group.unseen[output_edge] = unseen
        groups.append(group)
    return groups


# pin charge

def charge_groups(setup: Setup, written: dict[str, dict[str, float]],
                  charges: dict[str, dict[str, dict[State, float]]]) -> list[PowerGroup]:
    """The charge each state of a pin draws on its rise beyond the written rise_capacitance, times VDD.

    A driver's supply gives the pin its whole charge on the rise and nothing on the fall, while a power tool
    books only rise_capacitance * VDD^2 for it, so the rest goes on the pin's rise_power in a group with
    related_pin on the pin itself, beside the hidden groups. It is a constant in slew, because the gate
    charge of a settled state does not depend on how the pin got there."""
    groups = []
    for pin in setup.cell.inputs:
        if pin not in written:
            continue
        arc = next(arc for arc in setup.arcs if arc.related_pin == pin)
        slews = kit_index(setup, arc, "rise")[0]
        index_1 = np.array([slews[0], slews[-1]], dtype=float)
        for state, charge in charges[pin]["rise"].items():
            term = (charge - written[pin]["rise"]) * setup.vdd ** 2
            groups.append(PowerGroup(pin, pin, state, {"rise": (index_1, None, np.full(2, term)),
                                                       "fall": (index_1, None, np.zeros(2))}, constant=True))
    return groups
