"""Energy balance: the supply charge of a fixed-seed input sequence against what our written library books."""

from __future__ import annotations

import math
import zlib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..arcs import FunctionError, State, holding_states, parse_function
from ..cell import EDGE_DELAY, Setup, cell_circuit, kit_index, level
from ..kit import CELL_PREFIX
from ..liberty.header import HeaderError
from ..liberty.library import WrittenLibrary
from ..liberty.parse import LibertyError
from ..liberty.read import Cell
from ..measure.energy import toggle_half, toggle_step
from ..spice.bench import Circuit, Load, Point
from .power import lookup
from ..spice.pool import Unit

SEED = 5207
BURSTS = 12
HELD_EVERY = 3
WARM_EDGES = 2
BOOKED_EDGES = 3
DRAW_MARGIN = 0.15
BOUND_PCT = 2.0
SUPPLIES = ("VPWR", "VPB")
SLEW_VARIABLES = ("input_transition_time", "input_net_transition")
LOAD_VARIABLE = "total_output_net_capacitance"


class BalanceError(Exception):
    pass


# sequence

@dataclass(frozen=True)
class Event:
    """One move of the inputs, from `before` to `after`, and the interval it owns."""

    start: float
    length: float
    ramp: float
    slew: float
    before: State
    after: State
    booked: bool = False
    moves: tuple[tuple[str, str], ...] = ()

    @property
    def end(self) -> float:
        return self.start + self.length

    @property
    def pins(self) -> tuple[str, ...]:
        after = self.after.as_dict()
        return tuple(pin for pin, value in self.before.values if after[pin] != value)

    @property
    def pin(self) -> str:
        pins = self.pins
        if len(pins) != 1:
            raise BalanceError(f"event at {self.start:.4g} s moves {len(pins)} pins, a booked edge moves one")
        return pins[0]

    @property
    def edge(self) -> str:
        return "rise" if self.after.as_dict()[self.pin] else "fall"

    @property
    def side(self) -> State:
        pin = self.pin
        return State(tuple((name, value) for name, value in self.before.values if name != pin))


@dataclass(frozen=True)
class Sequence:
    events: tuple[Event, ...]
    loads: tuple[tuple[str, float], ...]

    @property
    def marks(self) -> tuple[float, ...]:
        return tuple(event.start for event in self.events) + (self.events[-1].end,)

    @property
    def booked(self) -> list[Event]:
        return [event for event in self.events if event.booked]

    def stretched(self, factor: float) -> "Sequence":
        """The sequence as a window `factor` times as long plays it: every interval stretches about the
        first event's start, and the input ramps keep their length."""
        origin = self.events[0].start
        return replace(self, events=tuple(replace(event, start=origin + (event.start - origin) * factor,
                                                  length=event.length * factor) for event in self.events))

    def counts(self) -> dict[str, int]:
        edges = [edge for event in self.booked for _, edge in event.moves]
        return dict(rises=edges.count("rise"), falls=edges.count("fall"),
                    held=sum(1 for event in self.booked if not event.moves))


@dataclass(frozen=True)
class Burst:
    pin: str
    side: State
    slew: float
    start: int


def off_grid(rng: np.random.Generator, index) -> float:
    """A value inside a random interval of the index, clear of both ends."""
    index = np.asarray(index, dtype=float)
    k = int(rng.integers(0, len(index) - 1))
    share = rng.uniform(DRAW_MARGIN, 1 - DRAW_MARGIN)
    return float(index[k] + share * (index[k + 1] - index[k]))


def common_index(indexes, what: str) -> np.ndarray:
    """The span that every table of a pin or output covers, on the points of the first index inside it.

    A draw inside it can be booked from each of those tables."""
    indexes = [np.asarray(index, dtype=float) for index in indexes]
    low, high = max(index[0] for index in indexes), min(index[-1] for index in indexes)
    if not low < high:
        raise BalanceError(f"{what}: the indexes of its tables do not overlap")
    first = indexes[0]
    return np.concatenate([[low], first[(first > low) & (first < high)], [high]])


def load_index(setup: Setup, output: str) -> np.ndarray:
    arcs = [arc for arc in setup.arcs if arc.output == output]
    if not arcs:
        raise BalanceError(f"{setup.cell.name}: output {output} has no arc")
    return common_index([kit_index(setup, arc, edge)[1] for arc in arcs for edge in ("rise", "fall")],
                        f"{setup.cell.name} output {output} loads")


def slew_index(setup: Setup, pin: str) -> np.ndarray:
    return common_index([kit_index(setup, arc, edge)[0] for arc in setup.arcs if arc.related_pin == pin
                         for edge in ("rise", "fall")], f"{setup.cell.name} pin {pin} slews")


def functions(setup: Setup) -> dict[str, str]:
    return {output: setup.cell.pins[output].function for output in setup.cell.outputs}


def plan(setup: Setup) -> tuple[tuple[tuple[str, float], ...], list[Burst]]:
    """Loads and bursts of a cell, drawn from a seed of its own."""
    rng = np.random.default_rng([SEED, zlib.crc32(setup.cell.name.encode())])
    if not setup.arcs:
        raise BalanceError(f"{setup.cell.name}: no arcs to build a sequence from")

    # loads
    loads = [(output, off_grid(rng, load_index(setup, output))) for output in setup.cell.outputs]

    # candidates
    switching = []
    for arc in setup.arcs:
        for state in arc.states:
            if all((pin, side) != (arc.related_pin, state) for pin, side, _ in switching):
                switching.append((arc.related_pin, state, arc.output))
    holding = holding_states(setup.cell.inputs, functions(setup))
    held = [(pin, state, None) for pin in setup.cell.inputs for state in holding[pin]]
    orders = {False: [switching[k] for k in rng.permutation(len(switching))],
              True: [held[k] for k in rng.permutation(len(held))]}
    taken = {False: 0, True: 0}

    # bursts
    bursts = []
    for number in range(BURSTS):
        held_burst = bool(held) and number % HELD_EVERY == HELD_EVERY - 1
        pin, side, output = orders[held_burst][taken[held_burst] % len(orders[held_burst])]
        taken[held_burst] += 1
        slew = off_grid(rng, slew_index(setup, pin))

        # A switching burst starts where its output is low and a held burst with its pin low, so the first
        # and third booked edges are rises. Rises then outnumber falls two to one, and a swapped rise and
        # fall table shows in the sum.
        start = 0
        if output is not None:
            values = {**side.as_dict(), pin: 0}
            start = int(parse_function(setup.cell.pins[output].function).evaluate(values))
        bursts.append(Burst(pin, side, slew, start))
    return tuple(loads), bursts


def build(setup: Setup, loads: tuple[tuple[str, float], ...], bursts: list[Burst]) -> Sequence:
    inputs = list(setup.cell.inputs)
    outputs = {output: parse_function(text) for output, text in functions(setup).items()}
    load_of = dict(loads)
    levels = {pin: 0 for pin in inputs}
    events = []
    time = EDGE_DELAY

    def move(changes: dict[str, int], slew: float, booked: bool) -> None:
        nonlocal time
        before = State(tuple((pin, levels[pin]) for pin in inputs))
        levels.update(changes)
        after = State(tuple((pin, levels[pin]) for pin in inputs))
        moves = []
        for output, function in outputs.items():
            old, new = function.evaluate(before.as_dict()), function.evaluate(after.as_dict())
            if old != new:
                moves.append((output, "rise" if new else "fall"))
        length = max(toggle_half(setup, pin, slew, load_of) for pin in changes)
        events.append(Event(time, length, setup.slew_ramp(slew), slew, before, after, booked, tuple(moves)))
        time += length

    for burst in bursts:
        target = {**burst.side.as_dict(), burst.pin: burst.start}
        changes = {pin: value for pin, value in target.items() if levels[pin] != value}
        if changes:
            move(changes, burst.slew, False)
        for k in range(WARM_EDGES + BOOKED_EDGES):
            move({burst.pin: levels[burst.pin] ^ 1}, burst.slew, k >= WARM_EDGES)
    return Sequence(tuple(events), loads)


def balance_sequence(setup: Setup) -> Sequence:
    sequence = build(setup, *plan(setup))
    counts = sequence.counts()
    if counts["rises"] == counts["falls"]:
        raise BalanceError(f"{setup.cell.name}: the sequence books {counts['rises']} output rises and as many "
                           "falls, so a swapped rise and fall table would not show")
    return sequence


# bench

def wave(setup: Setup, sequence: Sequence, pin: str) -> tuple[float, ...]:
    values = [0.0, level(setup, sequence.events[0].before.as_dict()[pin])]
    for event in sequence.events:
        if pin in event.pins:
            edge = setup.header.driver_waveform.points(event.slew, event.start,
                                                       level(setup, event.before.as_dict()[pin]),
                                                       level(setup, event.after.as_dict()[pin]))
            values += [value for point in edge for value in point]
    return tuple(values)


def balance_circuit(setup: Setup) -> Circuit:
    return replace(cell_circuit(setup), bench="balance", source_pins=(), template="balance.sp",
                   wave_pins=tuple(setup.cell.inputs))


def settled(setup: Setup, state: State) -> tuple[float, ...]:
    values = state.as_dict()
    return tuple(level(setup, int(parse_function(setup.cell.pins[output].function).evaluate(values)))
                 for output in setup.cell.outputs)


def input_source(pin: str) -> str:
    return f"V{pin}"


def balance_point(setup: Setup, sequence: Sequence) -> Point:
    """The whole sequence in one transient, with a mark at every event's start and at the end. The
    convergence check doubles the window like any other, with the ramps kept."""
    events = sequence.events
    stop = events[-1].end
    return Point(
        circuit=balance_circuit(setup), sources=(),
        loads=tuple(Load(output, value) for output, value in sequence.loads),
        analysis="tran", stop=stop, step=min(toggle_step(event.length) for event in events),
        charges=SUPPLIES + tuple(input_source(pin) for pin in setup.cell.inputs),
        finals=tuple(setup.cell.outputs), targets=settled(setup, events[-1].after), marks=sequence.marks,
        mark_targets=tuple(settled(setup, event.before) for event in events) + (settled(setup, events[-1].after),),
        waves=tuple((pin, wave(setup, sequence, pin)) for pin in setup.cell.inputs))


def played(sequence: Sequence, result: dict) -> tuple[Sequence, int]:
    """The sequence as the run that held played it, and the window doublings it took."""
    doublings = result.get("doublings")
    marks = result.get("marks")
    if not isinstance(doublings, int) or isinstance(doublings, bool) or doublings < 0 or marks is None:
        raise BalanceError("balance bench: the result gives no window doublings and marks")
    stretched = sequence.stretched(2 ** doublings)
    expected = np.asarray(stretched.marks)
    if len(marks) != len(expected) or not np.allclose(marks, expected, rtol=1e-9, atol=0):
        raise BalanceError(f"balance bench: the run's {len(marks)} marks are not those of the sequence "
                           f"after {doublings} window doublings")
    return stretched, doublings


def measured_energy(sequence: Sequence, result: dict, vdd: float) -> float:
    """VDD times the charge VPWR and VPB deliver over the booked intervals."""
    if "failed" in result:
        raise BalanceError(f"balance bench: {result['failed']}")
    marked = result["marked"]["charges"]
    total = np.sum([np.asarray(marked[source], dtype=float) for source in SUPPLIES], axis=0)
    if total.shape != (len(sequence.events) + 1,):
        raise BalanceError(f"balance bench: {total.size} marked charges for {len(sequence.events)} events")
    return float(sum(-vdd * (total[k + 1] - total[k]) for k, event in enumerate(sequence.events) if event.booked))


def input_energy(sequence: Sequence, result: dict, vdd: float) -> float:
    """VDD times the charge the input sources give over the booked intervals where a driving cell's supply
    would give it: the moving pin on its rise, and every pin held high. A falling pin, or one held low,
    sends its charge to ground."""
    marked = result["marked"]["charges"]
    energy = 0.0
    for k, event in enumerate(sequence.events):
        if not event.booked:
            continue
        after = event.after.as_dict()
        for pin, level in event.before.values:
            if not (after[pin] and (level or pin == event.pin)):
                continue
            charge = marked.get(input_source(pin))
            if charge is None or len(charge) != len(sequence.events) + 1:
                raise BalanceError(f"balance bench: no charge of {input_source(pin)} at the marks")
            energy += -vdd * (charge[k + 1] - charge[k])
    return float(energy)


# library

@dataclass
class Library:
    path: Path
    cell: Cell
    time_unit: float
    capacitance_unit: float
    energy_unit: float
    leakage_unit: float
    templates: dict[str, tuple[str | None, str | None]]


def read_library(written: WrittenLibrary, name: str) -> Library:
    path = written.path
    if not written.present:
        raise BalanceError(f"{path}: library file not found")
    try:
        header = written.header
        cell = written.cell(name)
        top = written.header_group
    except (HeaderError, LibertyError) as error:
        raise BalanceError(str(error)) from None
    templates = {}
    for kind in ("power_lut_template", "lu_table_template"):
        for group in top.children(kind):
            if group.args:
                templates[group.args[0]] = (group.attrs.get("variable_1"), group.attrs.get("variable_2"))
    return Library(path, cell, header.time_unit, header.capacitance_unit,
                   header.capacitance_unit * header.voltage_unit ** 2, header.leakage_unit, templates)


def holds(when: str | None, state: State, where: str) -> bool:
    if when is None:
        return True
    try:
        return parse_function(when).evaluate(state.as_dict())
    except FunctionError as error:
        raise BalanceError(f"{where}: {error}") from None


def inside(index: np.ndarray, value: float, what: str, where: str) -> None:
    if not index[0] <= value <= index[-1]:
        raise BalanceError(f"{where}: {what} {value:.4g} lies outside the table's index "
                           f"({index[0]:.4g} to {index[-1]:.4g})")


def energy(library: Library, group, name: str, where: str, slew: float, load: float | None = None) -> float:
    """A table's energy in joules at the slew (and load), bilinear in 2-D and linear in 1-D."""
    table = group.tables.get(name)
    where = f"{where}, {name}"
    if table is None:
        raise BalanceError(f"{where}: table missing")
    variables = library.templates.get(table.template)
    if variables is None:
        raise BalanceError(f"{where}: template {table.template} is not defined in the header")
    if load is None:
        if table.index_2 is not None or variables[0] not in SLEW_VARIABLES or variables[1] is not None:
            raise BalanceError(f"{where}: an input pin's table must be indexed by input slew alone "
                               f"(template {table.template} has {variables})")
    elif table.index_2 is None or variables[0] not in SLEW_VARIABLES or variables[1] != LOAD_VARIABLE:
        raise BalanceError(f"{where}: an output pin's table must be indexed by input slew and output load "
                           f"(template {table.template} has {variables})")
    try:
        value = float(lookup(table, library.time_unit, library.capacitance_unit, library.energy_unit, slew, load))
    except ValueError as error:
        raise BalanceError(f"{where}: {error}") from None
    inside(np.asarray(table.index_1, dtype=float) * library.time_unit, slew, "slew", where)
    if load is not None:
        inside(np.asarray(table.index_2, dtype=float) * library.capacitance_unit, load, "load", where)
    return value


def leakage(library: Library, vector: State, problems: list[str]) -> float:
    where = f"{library.path}: {library.cell.name}"
    found = [entry for entry in library.cell.leakage if holds(entry.when, vector, f"{where}, leakage_power")]
    if len(found) != 1:
        problems.append(f"{len(found)} leakage_power groups hold in {vector.when}, not one")
        return 0.0
    return found[0].value * library.leakage_unit


# booking

@dataclass
class Booking:
    switching: float = 0.0
    internal: float = 0.0
    hidden: float = 0.0
    leakage: float = 0.0
    inputs: float = 0.0
    problems: list[str] = field(default_factory=list)

    @property
    def total(self) -> float:
        return self.switching + self.internal + self.hidden + self.leakage + self.inputs


def book(sequence: Sequence, library: Library, vdd: float) -> Booking:
    """What the library books for every booked event of the sequence."""
    cell = library.cell
    loads = dict(sequence.loads)
    booking = Booking()
    for event in sequence.booked:
        pin, edge, side = event.pin, event.edge, event.side
        where = f"{library.path}: {cell.name} {pin} {edge} in {side.when or 'any state'}"
        if pin not in cell.pins:
            raise BalanceError(f"{where}: pin {pin} missing")

        # output switching and internal energy
        for output, output_edge in event.moves:
            if output not in cell.pins:
                raise BalanceError(f"{where}: pin {output} missing")
            if output_edge == "rise":
                booking.switching += loads[output] * vdd ** 2
            groups = [group for group in cell.pins[output].internal_power
                      if group.related_pin == pin and holds(group.when, side, where)]
            if not groups:
                booking.problems.append(f"{pin} {edge} in {side.when or 'any state'}: no internal_power group "
                                        f"of {output} holds")
            for group in groups:
                booking.internal += energy(library, group, f"{output_edge}_power", f"{where}, {output}",
                                           event.slew, loads[output])

        # the input net's rise, booked at the pin's written capacitance
        if edge == "rise":
            capacitance = cell.pins[pin].rise_capacitance
            if capacitance is None:
                capacitance = cell.pins[pin].capacitance
            if capacitance is None:
                raise BalanceError(f"{where}: neither rise_capacitance nor capacitance given")
            booking.inputs += capacitance * library.capacitance_unit * vdd ** 2

        # hidden energy and pin charge on the input pin
        groups = [group for group in cell.pins[pin].internal_power
                  if group.related_pin in (None, pin) and holds(group.when, side, where)]
        if not event.moves and not any(group.related_pin is None for group in groups):
            booking.problems.append(f"{pin} {edge} in {side.when or 'any state'}: held toggle, no internal_power "
                                    f"group of {pin} holds")
        for group in groups:
            booking.hidden += energy(library, group, f"{edge}_power", where, event.slew)

        # leakage, split at the middle of the input ramp
        middle = event.ramp / 2
        booking.leakage += (leakage(library, event.before, booking.problems) * middle
                            + leakage(library, event.after, booking.problems) * (event.length - middle))
    return booking


def judge(cell: str, corner: str, sequence: Sequence, measured: float, booking: Booking,
          doublings: int = 0) -> dict:
    difference = 100 * (booking.total - measured) / abs(measured) if measured else math.inf
    return dict(cell=cell, corner=corner, measured=measured, booked=booking.total, switching=booking.switching,
                internal=booking.internal, hidden=booking.hidden, leakage=booking.leakage, inputs=booking.inputs,
                **sequence.counts(), events=len(sequence.booked), difference_pct=difference, bound_pct=BOUND_PCT,
                window_doublings=doublings, problems=list(booking.problems),
                passed=not booking.problems and abs(difference) <= BOUND_PCT)


def balance_row(setup: Setup, library: Library, sequence: Sequence, result: dict) -> dict:
    if "failed" in result:
        raise BalanceError(f"balance bench: {result['failed']}")
    sequence, doublings = played(sequence, result)
    measured = measured_energy(sequence, result, setup.vdd) + input_energy(sequence, result, setup.vdd)
    return judge(setup.cell.name, setup.corner.name, sequence, measured, book(sequence, library, setup.vdd),
                 doublings)


# pool

def balance_simulation(setup: Setup):
    """A generator: the cell's balance point. It returns the sequence and its result, or a failed row
    where no sequence can be built."""
    try:
        sequence = balance_sequence(setup)
    except BalanceError as error:
        return dict(cell=setup.cell.name, corner=setup.corner.name, passed=False, failed=str(error))
    (result,) = yield [balance_point(setup, sequence)]
    return sequence, result


def balance_verdict(setup: Setup, written: WrittenLibrary, simulated) -> dict:
    """The cell's row from its simulated balance and the written library."""
    if isinstance(simulated, dict):
        return simulated
    sequence, result = simulated
    try:
        library = read_library(written, setup.cell.name)
        return balance_row(setup, library, sequence, result)
    except BalanceError as error:
        return dict(cell=setup.cell.name, corner=setup.corner.name, passed=False, failed=str(error))


def balance_unit(setup: Setup) -> Unit:
    """The balance runs before the library is written, so it shares the characterisation's pool."""
    return Unit(f"{setup.cell.name.removeprefix(CELL_PREFIX)} balance", [balance_simulation(setup)],
                {balance_circuit(setup)})


def balance_line(row: dict) -> str:
    name = row["cell"].removeprefix(CELL_PREFIX)
    if "failed" in row:
        return f"{name} energy balance: FAIL, {row['failed']}"
    verdict = "PASS" if row["passed"] else "FAIL"
    line = (f"{name} energy balance: measured {row['measured'] * 1e15:.2f} fJ, booked {row['booked'] * 1e15:.2f} fJ "
            f"(switching {row['switching'] * 1e15:.2f}, internal {row['internal'] * 1e15:.2f}, "
            f"hidden and pin charge {row['hidden'] * 1e15:.2f}, leakage {row['leakage'] * 1e15:.4f}, "
            f"input rises {row['inputs'] * 1e15:.2f}), "
            f"{row['rises']} output rises, {row['falls']} falls, {row['held']} held toggles, "
            f"{row['window_doublings']} window doublings, "
            f"{row['difference_pct']:+.2f} % (bound {row['bound_pct']:g} %): {verdict}")
    for problem in row["problems"]:
        line += f"\n    {problem}"
    return line
