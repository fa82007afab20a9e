"""Energy through real loads: the supply charge of cells driving cells against what our library books."""

from __future__ import annotations

import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .arcs import FunctionError, State, parse_function
from .chain import parse_state
from .checks.balance import BalanceError, Library, energy, holds, leakage, read_library
from .checks.repeated import MEASUREMENTS, PRINTED, REACHED, RepeatedError, command_line, read_printed
from .grid import STEP_TEST_HALVINGS
from .kit import KitError, parse_corner
from .liberty.header import Header, HeaderError
from .liberty.library import read_written
from .liberty.parse import LibertyError
from .netlist import NetlistError
from .paths import (DRIVER, TIES, PathError, StringCase, Use, kit_circuit, place, side_state,
                    spice_instance)
from .spice.bench import deck_template, number
from .spice.models import ModelError
from .spice.ngspice import SPICEINIT, SpiceError, spice_number

BOUND = 0.02
EDGES = ("rise", "fall")
# A tie high stands for a driver holding its pin at VDD, whose supply gives what the cells' inner nodes
# draw through the pin, so it counts; the tie low sinks to ground and costs nothing.
COUNTED = ("VPWR", "VPB", f"V{TIES[1]}")
KEYS = ("name", "corner", "library", "cell", "input", "output", "state", "stages", "fanout", "wire_ff", "toggles",
        "interval_ns")
# the driver's input ramps from rail to rail in 0.1 ns
RAMP = 0.1e-9
FIRST_EDGE = 0.5e-9
MAX_STEP = 4e-12
# the error may move by 0.1 percentage point when the step halves
STEP_BOUND = 0.001
SETTLED_SHARE = 0.01
CROSSINGS = ("mid", "lower", "upper")


class LoadedError(Exception):
    pass


# cases

@dataclass(frozen=True)
class LoadedCase(StringCase):
    """A string behind a kit inv_2 whose input toggles `toggles` times `interval` apart; every net carries
    `wire` farads of wire."""

    wire: float
    toggles: int
    interval: float

    @property
    def edge_times(self) -> list[float]:
        return [FIRST_EDGE + k * self.interval for k in range(self.toggles)]

    @property
    def stop(self) -> float:
        return FIRST_EDGE + self.toggles * self.interval


def net(stage: int) -> str:
    return f"n{stage}"


def whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def real(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def read_cases(path: Path) -> list[LoadedCase]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoadedError(f"{path}: {error}") from error
    rows = data.get("case")
    if not isinstance(rows, list) or not rows or set(data) != {"case"}:
        raise LoadedError(f"{path}: expected [[case]] tables and nothing else")
    cases = []
    for count, row in enumerate(rows, 1):
        where = f"{path}: case {count}"
        if set(row) != set(KEYS):
            missing, extra = sorted(set(KEYS) - set(row)), sorted(set(row) - set(KEYS))
            raise LoadedError(f"{where}: missing {missing or 'nothing'}, unknown {extra or 'nothing'}")
        for key in ("name", "corner", "library", "cell", "input", "output"):
            if not isinstance(row[key], str) or not row[key].strip():
                raise LoadedError(f"{where}: {key} {row[key]!r} is not a name")
        if not isinstance(row["state"], str):
            raise LoadedError(f"{where}: state {row['state']!r} is not a string")
        for key in ("stages", "fanout", "toggles"):
            if not whole(row[key]):
                raise LoadedError(f"{where}: {key} {row[key]!r} is not a whole number of at least 1")
        if not (real(row["wire_ff"]) and row["wire_ff"] >= 0):
            raise LoadedError(f"{where}: wire_ff {row['wire_ff']!r} is not a capacitance of 0 or more")
        if not (real(row["interval_ns"]) and row["interval_ns"] * 1e-9 > RAMP):
            raise LoadedError(f"{where}: interval_ns {row['interval_ns']!r} is not a time longer than the "
                              f"{RAMP * 1e9:g} ns ramp")
        try:
            parse_corner(row["corner"])
            state = tuple(sorted(parse_state(row["state"]).items()))
        except Exception as error:
            raise LoadedError(f"{where}: {error}") from error
        cases.append(LoadedCase(row["name"], row["corner"], row["library"], row["cell"], row["input"], row["output"],
                                state, row["stages"], row["fanout"], row["wire_ff"] * 1e-15, row["toggles"],
                                row["interval_ns"] * 1e-9))
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise LoadedError(f"{path}: a case name is given twice")
    return cases


# the circuit

def uses(case: LoadedCase, cell) -> list[Use]:
    """Stages first, in order, then the loads; side inputs on the tie nets, other outputs on nets of their own."""
    try:
        state = side_state(case, cell)
    except PathError as error:
        raise LoadedError(str(error)) from None
    found = [place(case, cell, state, f"stage{stage}", net(stage - 1), net(stage))
             for stage in range(1, case.stages + 1)]
    for stage in range(case.stages):
        for load in range(1, case.fanout):
            found.append(place(case, cell, state, f"load{stage}_{load}", net(stage), None))
    return found


def output_functions(cell) -> dict:
    functions = {}
    for output in cell.outputs:
        text = cell.pins[output].function
        if not text:
            raise LoadedError(f"{cell.name}: output {output} has no function")
        try:
            functions[output] = parse_function(text)
        except FunctionError as error:
            raise LoadedError(f"{cell.name}: {error}") from None
    return functions


def net_levels(found: list[Use], functions: dict, first: int) -> dict[str, int]:
    """The settled level of every net with the first stage's input at `first`."""
    levels = {TIES[0]: 0, TIES[1]: 1, net(0): first}
    for use in found:
        nets = dict(use.nets)
        inputs = {pin: levels[value] for pin, value in nets.items() if pin not in functions}
        for output, function in functions.items():
            levels[nets[output]] = int(function.evaluate(inputs))
    return levels


def wired_nets(found: list[Use], functions: dict) -> list[str]:
    return [net(0)] + [dict(use.nets)[output] for use in found for output in functions]


@dataclass
class Bench:
    case: LoadedCase
    vdd: float
    temperature: float
    section: str
    models: Path
    netlists: tuple[Path, ...]
    header: Header
    found: list[Use]
    functions: dict
    driver_ports: tuple[str, ...]
    cell_ports: tuple[str, ...]

    def levels(self, toggle: int) -> dict[str, int]:
        """Every net's level after `toggle` edges of the source; the source starts low, so n0 starts high."""
        return net_levels(self.found, self.functions, 1 - toggle % 2)

    def edge(self, stage: int, toggle: int) -> str:
        """The edge of net `stage` on the source's edge `toggle`, counted from 1."""
        return "rise" if self.levels(toggle)[net(stage)] else "fall"


def make_bench(case: LoadedCase, netlists: Path, folder: Path) -> Bench:
    """The case's circuit on the extracted netlists in `netlists`, with the kit's driver and corner header."""
    try:
        built = kit_circuit(case, netlists, folder)
    except PathError as error:
        raise LoadedError(str(error)) from None
    except (KitError, HeaderError, LibertyError, FunctionError, NetlistError, ModelError) as error:
        raise LoadedError(f"{case.name}: {error}") from error
    cell = built.cell
    return Bench(case, built.header.voltage, built.header.temperature, built.corner.process, built.models,
                 built.netlists, built.header, uses(case, cell), output_functions(cell), built.driver_ports,
                 built.cell_ports)


def wave(bench: Bench) -> list[str]:
    points = [(0.0, 0.0)]
    for toggle, start in enumerate(bench.case.edge_times):
        before = bench.vdd * (toggle % 2)
        points += [(start, before), (start + RAMP, bench.vdd - before)]
    return [" ".join(f"{number(time)} {number(value)}" for time, value in points[k:k + 4])
            for k in range(0, len(points), 4)]


def threshold(bench: Bench, crossing: str, edge: str) -> float:
    header = bench.header
    name = {"mid": "input_threshold", "lower": "slew_lower", "upper": "slew_upper"}[crossing]
    return getattr(header, f"{name}_{edge}")


def measure_name(stage: int, toggle: int, crossing: str) -> str:
    return f"n{stage}_{toggle}_{crossing}"


def end_name(name: str) -> str:
    # ngspice prints every .meas name in lower case
    return f"end_{name}".lower()


def measures(bench: Bench, step: float) -> dict[str, str]:
    """Every .meas line of the deck by the name ngspice prints it under."""
    case = bench.case
    found = {f"q_{source.lower()}": f"INTEG i({source}) FROM=0 TO={number(case.stop)}" for source in COUNTED}

    # every crossing of every stage net, each looked for from its own source edge on
    for toggle, start in enumerate(case.edge_times, 1):
        for stage in range(case.stages + 1):
            edge = bench.edge(stage, toggle)
            for crossing in CROSSINGS:
                level = number(threshold(bench, crossing, edge) * bench.vdd)
                found[measure_name(stage, toggle, crossing)] = (f"WHEN v({net(stage)})={level} {edge}=1 "
                                                                f"TD={number(start)}")

    # a .meas right at the stop time reads out of its interval, so the end is read one step earlier
    last = number(case.stop - step)
    found[REACHED] = f"FIND v(VPWR) AT={last}"
    for name in wired_nets(bench.found, bench.functions):
        found[end_name(name)] = f"FIND v({name}) AT={last}"
    return found


def render(bench: Bench, step: float) -> str:
    case = bench.case
    driver = spice_instance(Use("drv", DRIVER, (("A", "drive"), ("Y", net(0)), ("VPWR", "drive_vpwr"),
                                                ("VPB", "drive_vpb"))), bench.driver_ports)
    return deck_template("loaded.sp").render(
        case=case.name, corner=case.corner, models=bench.models, section=bench.section,
        netlists=[str(Path(path).resolve()) for path in bench.netlists], temperature=number(bench.temperature),
        vdd=number(bench.vdd), ties={TIES[0]: number(0.0), TIES[1]: number(bench.vdd)}, wave=wave(bench),
        driver=driver, instances=[spice_instance(use, bench.cell_ports) for use in bench.found],
        wired=wired_nets(bench.found, bench.functions), wire=number(case.wire),
        analysis=f".tran {number(step)} {number(case.stop)} 0 {number(step)}",
        measures=[f".meas tran {name} {text}" for name, text in measures(bench, step).items()])


# simulation

@dataclass(frozen=True)
class Edge:
    """One edge of a net: its direction, its 50 % crossing and its slew."""

    net: str
    edge: str
    time: float
    slew: float


@dataclass
class Run:
    supply: float
    edges: list[Edge]
    deck: Path


def printed_value(values: dict[str, str], failed: dict[str, str], name: str) -> float:
    if name in failed:
        raise LoadedError(f".meas {name} failed: {failed[name]}")
    if name not in values:
        raise LoadedError(f".meas {name} missing from the ngspice output")
    try:
        value = spice_number(values[name])
    except SpiceError:
        value = math.nan
    if not math.isfinite(value):
        raise LoadedError(f".meas {name} printed {values[name]!r}, not a number")
    return value


def check_section(stdout: str, names) -> None:
    """Every line of the measurement section is a value of one of the deck's own .meas, each printed once."""
    lines = stdout.splitlines()
    start = [k for k, line in enumerate(lines) if line.strip() == MEASUREMENTS]
    if len(start) != 1:
        raise LoadedError(f"ngspice printed {len(start)} measurement sections, not one")
    printed = []
    for line in lines[start[0] + 1:]:
        text = line.strip()
        if text.startswith("Total analysis time"):
            break
        if not text:
            continue
        found = PRINTED.match(text)
        if found is None:
            raise LoadedError(f"ngspice printed a line not understood: {text!r}")
        printed.append(found.group(1).lower())
    extra = sorted(set(printed) - set(names))
    missing = sorted(set(names) - set(printed))
    twice = sorted({name for name in printed if printed.count(name) > 1})
    if extra or missing or twice:
        raise LoadedError(f"ngspice printed .meas values not asked for {extra or 'none'}, missed "
                          f"{missing[:5] or 'none'}{' and more' if len(missing) > 5 else ''}, "
                          f"printed twice {twice or 'none'}")


def simulate(bench: Bench, folder: Path, step: float) -> Run:
    case = bench.case
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"loaded-{number(step)}.sp"
    deck.write_text(render(bench, step))
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        printed = command_line(folder, deck.name)
        values, failed = read_printed(printed["returncode"], printed["stdout"], printed["stderr"])
        if failed:
            name = sorted(failed)[0]
            raise LoadedError(f"{len(failed)} .meas failed, first {name}: {failed[name]}")
        check_section(printed["stdout"], measures(bench, step))
    except (OSError, RepeatedError, LoadedError) as error:
        raise LoadedError(f"{case.name}: {deck}: {error}") from error

    def value(name: str) -> float:
        try:
            return printed_value(values, failed, name)
        except LoadedError as error:
            raise LoadedError(f"{case.name}: {deck}: {error}") from None

    # each crossing lies between its own source edge and the next one
    edges = []
    ends = case.edge_times[1:] + [case.stop]
    for toggle, (start, end) in enumerate(zip(case.edge_times, ends), 1):
        for stage in range(case.stages + 1):
            times = {crossing: value(measure_name(stage, toggle, crossing)) for crossing in CROSSINGS}
            late = [crossing for crossing, time in times.items() if not start <= time < end]
            if late:
                raise LoadedError(f"{case.name}: {net(stage)} edge {toggle} crosses its {', '.join(late)} "
                                  f"threshold outside {start * 1e9:.4g} to {end * 1e9:.4g} ns")
            if stage < case.stages:
                slew = abs(times["upper"] - times["lower"]) / bench.header.slew_derate
                edges.append(Edge(net(stage), bench.edge(stage, toggle), times["mid"], slew))

    # every net at its rail when the run ends
    final = bench.levels(case.toggles)
    for name in wired_nets(bench.found, bench.functions):
        level = value(end_name(name))
        if abs(level - bench.vdd * final[name]) > SETTLED_SHARE * bench.vdd:
            raise LoadedError(f"{case.name}: {name} is at {level:.4g} V when the run ends, not settled at "
                              f"{bench.vdd * final[name]:g} V")

    supply = -bench.vdd * sum(value(f"q_{source.lower()}") for source in COUNTED)
    return Run(supply, edges, deck)


# booking

@dataclass
class Booking:
    switching: float = 0.0
    internal: float = 0.0
    input_pin: float = 0.0
    leakage: float = 0.0

    @property
    def total(self) -> float:
        return self.switching + self.internal + self.input_pin + self.leakage


def pin_capacitance(library: Library, pin: str, edge: str) -> float:
    found = library.cell.pins.get(pin)
    value = getattr(found, f"{edge}_capacitance", None)
    if value is None:
        raise LoadedError(f"{library.path}: {library.cell.name} pin {pin} has no {edge}_capacitance")
    return value * library.capacitance_unit


def book(library: Library, found: list[Use], wire: float, vdd: float, levels: dict[str, int], edges: list[Edge],
         stop: float) -> Booking:
    """What the library books for the edges, from t = 0 to `stop`: C VDD^2 on every rise of a net a counted
    cell drives, the internal_power groups of every pin an edge toggles, and each instance's leakage in its
    input vector. `levels` gives every input net's level at t = 0."""
    try:
        return _book(library, found, wire, vdd, levels, edges, stop)
    except (BalanceError, FunctionError) as error:
        raise LoadedError(str(error)) from None


def _book(library, found, wire, vdd, levels, edges, stop) -> Booking:
    cell = library.cell
    functions = output_functions(cell)
    inputs = cell.inputs
    levels = dict(levels)
    for use in found:
        if use.cell != cell.name or set(dict(use.nets)) != set(cell.pins):
            raise LoadedError(f"{library.path}: {use.name} is not an instance of {cell.name} with its pins")
    on_net: dict[str, list[tuple[Use, str]]] = {}
    for use in found:
        for pin, value in use.nets:
            if pin in inputs:
                on_net.setdefault(value, []).append((use, pin))
    missing = sorted({value for value in on_net if value not in levels})
    if missing:
        raise LoadedError(f"no level at the start for {', '.join(missing)}")

    def load(name: str, edge: str) -> float:
        return wire + sum(pin_capacitance(library, pin, edge) for _, pin in on_net.get(name, []))

    def vector(use: Use) -> State:
        nets = dict(use.nets)
        return State(tuple((pin, levels[nets[pin]]) for pin in inputs))

    leaking: dict[State, float] = {}

    def leaks(state: State) -> float:
        if state not in leaking:
            problems = []
            leaking[state] = leakage(library, state, problems)
            if problems:
                raise LoadedError(f"{library.path}: {cell.name}: {problems[0]}")
        return leaking[state]

    booking = Booking()
    since = {use.name: 0.0 for use in found}
    for event in sorted(edges, key=lambda item: item.time):
        if event.edge not in EDGES:
            raise LoadedError(f"{event.net}: edge {event.edge!r} is neither rise nor fall")
        if not 0.0 <= event.time <= stop:
            raise LoadedError(f"{event.net} {event.edge} at {event.time:.4g} s lies outside the run")
        if event.net not in levels:
            raise LoadedError(f"{event.net}: no level at the start")
        level = int(event.edge == "rise")
        if levels[event.net] == level:
            raise LoadedError(f"{event.net} {event.edge} at {event.time:.4g} s: the net is already there")

        for use, pin in on_net.get(event.net, []):
            before = vector(use)
            booking.leakage += leaks(before) * (event.time - since[use.name])
            since[use.name] = event.time
            after = State(tuple((name, level if name == pin else value) for name, value in before.values))
            side = State(tuple((name, value) for name, value in before.values if name != pin))
            where = f"{library.path}: {cell.name} {use.name} {pin} {event.edge} in {side.when or 'any state'}"

            # the toggled pin's own groups
            for group in cell.pins[pin].internal_power:
                if group.related_pin in (None, pin) and holds(group.when, side, where):
                    booking.input_pin += energy(library, group, f"{event.edge}_power", where, event.slew)

            # every output the toggle switches
            for output, function in functions.items():
                old, new = function.evaluate(before.as_dict()), function.evaluate(after.as_dict())
                if old == new:
                    continue
                output_edge = "rise" if new else "fall"
                output_net = dict(use.nets)[output]
                output_load = load(output_net, output_edge)
                if output_edge == "rise":
                    booking.switching += output_load * vdd ** 2
                groups = [group for group in cell.pins[output].internal_power
                          if group.related_pin == pin and holds(group.when, side, where)]
                if not groups:
                    raise LoadedError(f"{where}: no internal_power group of {output} holds")
                for group in groups:
                    booking.internal += energy(library, group, f"{output_edge}_power", f"{where}, {output}",
                                               event.slew, output_load)
        levels[event.net] = level

    for use in found:
        booking.leakage += leaks(vector(use)) * (stop - since[use.name])
    return booking


def verdict(booked: float, supply: float) -> dict:
    """The booked energy against the supply's, as a share, and whether it lies within the bound."""
    for value in (booked, supply):
        if not (math.isfinite(value) and value > 0):
            raise LoadedError(f"energy {value!r} is not a positive number")
    error = booked / supply - 1
    return dict(error=error, passed=abs(error) <= BOUND)


# the check

def open_library(case: LoadedCase, root: Path) -> Library:
    path = (Path(root) / case.library).resolve()
    if not path.is_file():
        raise LoadedError(f"{path}: library missing")
    try:
        return read_library(read_written(path, parse_corner(case.corner)), case.full_cell)
    except BalanceError as error:
        raise LoadedError(f"{case.name}: {error}") from error


def balance(bench: Bench, library: Library, folder: Path, step: float) -> dict:
    case = bench.case
    run = simulate(bench, folder, step)
    booking = book(library, bench.found, case.wire, bench.vdd, bench.levels(0), run.edges, case.stop)
    return dict(case=case.name, supply=run.supply, booked=booking.total, switching=booking.switching,
                internal=booking.internal, input_pin=booking.input_pin, leakage=booking.leakage, step=step,
                deck=str(run.deck), **verdict(booking.total, run.supply))


def judge(case: LoadedCase, netlists: Path, root: Path, folder: Path) -> dict:
    """The case's balance at the step that halving moves by less than the step bound; raises where it cannot
    be judged. The row holds the error of the run at twice the step as `coarse_error`."""
    library = open_library(case, root)
    bench = make_bench(case, netlists, folder)
    step = MAX_STEP
    result = balance(bench, library, Path(folder) / "ngspice", step)
    for _ in range(STEP_TEST_HALVINGS):
        half = balance(bench, library, Path(folder) / "ngspice", step / 2)
        if abs(half["error"] - result["error"]) < STEP_BOUND:
            return dict(half, coarse_error=result["error"])
        result, step = half, step / 2
    raise LoadedError(f"{case.name}: step test: the error still moves at {number(step)} s of step")


def summary(row: dict) -> str:
    return (f"{row['case']}: supply {row['supply'] * 1e15:.1f} fJ, booked {row['booked'] * 1e15:.1f} fJ "
            f"(switching {row['switching'] * 1e15:.1f}, internal {row['internal'] * 1e15:.1f}, "
            f"input pin {row['input_pin'] * 1e15:.1f}, leakage {row['leakage'] * 1e15:.3f}), "
            f"{100 * row['error']:+.2f} % (bound {100 * BOUND:g} %)")
