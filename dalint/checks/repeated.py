"""Periodic tables against a standalone repeated-edge deck, run by the ngspice command line."""

from __future__ import annotations

import hashlib
import math
import numbers
import os
import re
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..cell import (EDGE_DELAY, MAX_STEP, STEPS_PER_RAMP, Limits, Setup, cell_circuit, kit_group, kit_value, level,
                    other_load)
from ..measure.energy import toggle_half, toggle_loads
from ..measure.timing import TripPoints, trip_points
from ..spice.bench import deck_template, file_digest, model_digest, number
from ..spice.ngspice import (_ERROR_START, _STDERR_ERRORS, _STDOUT_ERRORS, BEHAVIOUR, SPICEINIT, SpiceError,
                             spice_number)

EDGES = ("rise", "fall")
CROSSINGS = ("in", "out", "lower", "upper")
REACHED = "reached"

# ngspice prints a .meas result to six digits by default, which is only 0.1 ps at 40 ns
PRECISION = 12

MEASURE_ERROR = re.compile(r"^error: measure\s+(\w+)\s*(.*)$", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\.meas\w*\s+tran\s+(\w+)\b.*failed!$", re.IGNORECASE)
MEASUREMENTS = "Measurements for Transient Analysis"
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)")


class RepeatedError(Exception):
    pass


def is_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class RepeatedPoint:
    output: str
    related_pin: str
    state: dict[str, int]
    input_edge: str
    slew: float
    load: float
    half: float
    delay: float
    transition: float

    @property
    def label(self) -> str:
        side = " ".join(f"{pin}={value}" for pin, value in self.state.items())
        return (f"{self.related_pin} {self.input_edge} to {self.output}" + (f" ({side})" if side else "")
                + f" at {self.slew * 1e12:.6g} ps and {self.load * 1e15:.6g} fF, "
                f"{self.half * 1e9:.6g} ns after the preceding edge")


@dataclass(frozen=True)
class Copy:
    """One point's own copy of the cell in the deck."""

    index: int
    point: RepeatedPoint
    output_edge: str
    trips: TripPoints
    ramp: float
    tail: float
    kit_slew: float

    @property
    def name(self) -> str:
        return f"c{self.index}"

    def node(self, pin: str) -> str:
        return f"{self.name}_{pin}"

    def measure(self, crossing: str) -> str:
        return f"{self.name}_{crossing}"


# planning

def plan_copy(setup: Setup, point: RepeatedPoint, index: int) -> Copy:
    """The copy of one point, or why no deck can measure it."""
    cell = setup.cell
    if point.input_edge not in EDGES:
        raise RepeatedError(f"{point.label}: input edge {point.input_edge!r} is neither rise nor fall")
    if point.related_pin not in cell.inputs:
        raise RepeatedError(f"{point.label}: {cell.name} has no input {point.related_pin}")
    if point.output not in cell.outputs:
        raise RepeatedError(f"{point.label}: {cell.name} has no output {point.output}")
    sides = set(cell.inputs) - {point.related_pin}
    if set(point.state) != sides or any(value not in (0, 1) for value in point.state.values()):
        raise RepeatedError(f"{point.label}: the state must set each of {', '.join(sorted(sides))} to 0 or 1")
    for name in ("slew", "load", "half"):
        value = getattr(point, name)
        if not (is_number(value) and value > 0):
            raise RepeatedError(f"{point.label}: {name} {value!r} is not a positive number")

    arcs = [arc for arc in setup.arcs if arc.output == point.output and arc.related_pin == point.related_pin
            and any(state.as_dict() == point.state for state in arc.states)]
    if len(arcs) != 1:
        raise RepeatedError(f"{point.label}: the state sensitizes {len(arcs)} arcs of {cell.name}, not one")
    arc = arcs[0]
    output_edge = arc.output_edge(point.input_edge)

    ramp = setup.slew_ramp(point.slew)
    if point.half <= ramp:
        raise RepeatedError(f"{point.label}: the edges overlap, as the ramp takes {ramp * 1e12:.4g} ps")

    # The kit sizes the tail and the step, as it sizes every window, and nothing else.
    tail = toggle_half(setup, point.related_pin, point.slew, toggle_loads(setup, point.output, point.load))
    table = kit_group(cell, arc).tables[f"{output_edge}_transition"]
    return Copy(index, point, output_edge, trip_points(setup.header, point.input_edge, output_edge), ramp, tail,
                kit_value(setup, table, point.slew, point.load))


def deck_step(copies: list[Copy], factor: float = 1.0) -> float:
    """Largest time step: a 20th of the shortest input ramp and of the kit's fastest output slew, at most 10 ps."""
    shortest = min(min(copy.ramp, copy.kit_slew) for copy in copies)
    return min(MAX_STEP, shortest / STEPS_PER_RAMP) * factor


# deck

def render_deck(setup: Setup, copies: list[Copy], factor: float = 1.0) -> str:
    """Every measured edge starts at the same time, each copy's preceding edge its own interval earlier, so the
    deck lasts the longest interval and the longest tail."""
    circuit = cell_circuit(setup)
    ports = circuit.instances[0].ports
    start = EDGE_DELAY + max(copy.point.half for copy in copies)
    stop = start + max(copy.tail for copy in copies)
    step = deck_step(copies, factor)

    rendered = []
    for copy in copies:
        point = copy.point
        high = point.input_edge == "rise"
        end, begin = level(setup, int(high)), level(setup, int(not high))
        before = start - point.half
        waveform = setup.header.driver_waveform
        wave = [(0.0, end), *waveform.points(point.slew, before, end, begin),
                *waveform.points(point.slew, start, begin, end)]

        # side inputs tie straight to the rails
        nodes = []
        for port in ports:
            if port == point.related_pin or port in setup.cell.outputs:
                nodes.append(copy.node(port))
            elif port in point.state:
                nodes.append("VPWR" if point.state[port] else "VGND")
            else:
                nodes.append(port)

        loads = [dict(node=copy.node(output), value=number(point.load if output == point.output
                                                            else other_load(setup, output)))
                 for output in setup.cell.outputs]
        crossings = [(point.related_pin, point.input_edge, copy.trips.input),
                     (point.output, copy.output_edge, copy.trips.output),
                     (point.output, copy.output_edge, copy.trips.lower),
                     (point.output, copy.output_edge, copy.trips.upper)]
        measures = [dict(name=copy.measure(crossing), node=copy.node(pin), level=number(fraction * setup.vdd),
                         direction=direction)
                    for crossing, (pin, direction, fraction) in zip(CROSSINGS, crossings)]
        rendered.append(dict(name=copy.name, label=point.label, input=copy.node(point.related_pin),
                             wave=" ".join(f"{number(time)} {number(value)}" for time, value in wave),
                             ports=nodes, loads=loads, measures=measures, after=number(start)))

    # the deck runs in its own folder, so it names every file it reads by its whole path
    return deck_template("repeated.sp").render(
        cell=setup.cell.name, corner=circuit.corner, models=Path(circuit.models).resolve(), section=circuit.section,
        netlist=Path(circuit.netlist).resolve(), temperature=number(circuit.temperature), options=circuit.options,
        vdd=number(circuit.vdd), copies=rendered, step=number(step), stop=number(stop), reached=REACHED,
        last=number(stop - step))


# ngspice command line

def read_printed(returncode: int, stdout: str, stderr: str) -> tuple[dict[str, str], dict[str, str]]:
    """The .meas values a batch run printed, and the reason of each that failed; a failed run raises.

    A line is an error by the rules a session judges its own output with."""
    failed = {}
    errors = []
    for stream, rules in ((stderr, _STDERR_ERRORS), (stdout, _STDOUT_ERRORS)):
        for line in stream.splitlines():
            text = line.strip()
            measure = MEASURE_ERROR.match(text) or MEASURE_FAILED.match(text)
            if measure:
                failed.setdefault(measure.group(1).lower(), text)
            elif _ERROR_START.match(text) or any(rule in text.lower() for rule in rules):
                errors.append(text)
    if returncode != 0:
        errors.append(f"ngspice exited {returncode}")
    if errors:
        raise RepeatedError("ngspice run failed: " + " | ".join(errors))

    lines = stdout.splitlines()
    heading = [k for k, line in enumerate(lines) if line.strip() == MEASUREMENTS]
    if len(heading) != 1:
        raise RepeatedError(f"ngspice printed {len(heading)} measurement sections, not one")
    values = {}
    for line in lines[heading[0] + 1:]:
        found = PRINTED.match(line.strip())
        if found:
            name = found.group(1).lower()
            if name in values:
                raise RepeatedError(f"ngspice printed {name} twice")
            values[name] = found.group(2)
    if REACHED in failed or REACHED not in values:
        raise RepeatedError("ngspice run did not reach its stop time")
    return values, failed


def copy_result(copy: Copy, values: dict[str, str], failed: dict[str, str]) -> dict:
    """Delay and transition of one copy from the printed crossings, or why there are none."""
    times = {}
    for crossing in CROSSINGS:
        name = copy.measure(crossing)
        if name in failed:
            return dict(failed=f"{copy.point.label}: {failed[name]}")
        if name not in values:
            return dict(failed=f"{copy.point.label}: .meas {name} missing from the ngspice output")
        try:
            time = spice_number(values[name])
        except SpiceError:
            time = math.nan
        if not math.isfinite(time):
            return dict(failed=f"{copy.point.label}: .meas {name} printed {values[name]!r}, not a time")
        times[crossing] = time
    return dict(delay=times["out"] - times["in"],
                transition=abs(times["upper"] - times["lower"]) / copy.trips.derate,
                crossings=times)


def printed_results(copies: list[Copy], returncode: int, stdout: str, stderr: str) -> list[dict]:
    """The result of each copy from what a batch run of its deck printed."""
    try:
        values, failed = read_printed(returncode, stdout, stderr)
    except RepeatedError as error:
        return [dict(failed=str(error)) for _ in copies]
    return [copy_result(copy, values, failed) for copy in copies]


def run_repeated(setup: Setup, points: list[RepeatedPoint], folder: Path, factor: float = 1.0, cache=None,
                 cached_only: bool = False) -> list[dict]:
    """One deck for the cell with a copy per point, run by `ngspice -b`; a result a point, in order, holding
    its delay and transition or the reason it failed. With a cache, what ngspice printed is kept by the deck's
    key and read again, and with `cached_only` a deck not in it stops the check."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results: list[dict] = [{} for _ in points]
    copies = []
    for index, point in enumerate(points):
        try:
            copies.append(plan_copy(setup, point, index))
        except RepeatedError as error:
            results[index] = dict(failed=str(error))
    if not copies:
        return results

    deck = folder / f"{setup.cell.name}__{setup.corner.name}.sp"
    text = render_deck(setup, copies, factor)
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    try:
        key = deck_key(setup, text) if cache is not None else None
        printed = cached_output(folder, deck.name, text, key, cache, cached_only, "the repeated-edge deck")
        found = printed_results(copies, printed["returncode"], printed["stdout"], printed["stderr"])
    except OSError as error:
        found = [dict(failed=f"ngspice cannot run: {error}") for _ in copies]
    for copy, result in zip(copies, found):
        results[copy.index] = dict(result, deck=str(deck))
    return results


def cached_output(folder: Path, deck: str, text: str, key: str | None, cache, cached_only: bool, what: str) -> dict:
    """What the command line printed for a deck, from the cache by its key where it is there."""
    printed = cache.get_printed(key) if key else None
    if printed is None and cached_only:
        raise RepeatedError(f"{deck}: {what} is not in the cache")
    if printed is None:
        printed = command_line(folder, deck)
        if cache is not None:
            cache.put_printed(key, text, printed)
    return printed


def command_line(folder: Path, deck: str) -> dict:
    # one thread, as in a session, and every .meas printed to 12 digits
    environment = dict(os.environ, OMP_NUM_THREADS="1", NGSPICE_MEAS_PRECISION=str(PRECISION))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    return dict(returncode=done.returncode, stdout=done.stdout, stderr=done.stderr)


@lru_cache(maxsize=None)
def command_line_version() -> str:
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"\bngspice-\d+(?:\.\d+)*\+?", done.stdout + done.stderr)
    if done.returncode != 0 or found is None:
        raise OSError(f"ngspice -v exited {done.returncode} and printed no version")
    return found.group(0)


def deck_key(setup: Setup, text: str) -> str:
    """The deck with its model and netlist paths by name, the command line's version and mode, the
    precision, and the files it reads, as a session point's key holds them."""
    for path in (setup.models, setup.netlist):
        text = text.replace(f'"{path}"', f'"{Path(path).name}"')
    digest = hashlib.sha256()
    for part in (text, command_line_version(), BEHAVIOUR, str(PRECISION), model_digest(str(setup.models)),
                 file_digest(str(setup.netlist))):
        digest.update(part.encode())
    return digest.hexdigest()


# check

def check_repeated(points: list[RepeatedPoint], measured: list[dict], limits: Limits) -> list[dict]:
    """A row a point: the table's delay and transition against the deck's, each error as a share of the
    bound, and passed when neither share is above 1. A point the deck did not measure fails."""
    if len(points) != len(measured):
        raise RepeatedError(f"{len(points)} points but {len(measured)} deck results")
    rows = []
    for point, result in zip(points, measured):
        row = dict(output=point.output, related_pin=point.related_pin, state=dict(point.state),
                   input_edge=point.input_edge, slew=point.slew, load=point.load, half=point.half,
                   passed=False, share=None, errors={})
        rows.append(row)
        if "deck" in result:
            row["deck"] = result["deck"]
        if "failed" in result:
            row["reason"] = result["failed"]
            continue
        for quantity in ("delay", "transition"):
            value, reference = getattr(point, quantity), result.get(quantity)
            if not (is_number(value) and is_number(reference)):
                row["reason"] = f"{point.label}: {quantity} {value!r} against {reference!r} is not a number"
                break
            error = value - reference
            row["errors"][quantity] = dict(table=value, deck=reference, error=error,
                                           share=abs(error) / limits.tolerance(reference))
        else:
            row["share"] = max(error["share"] for error in row["errors"].values())
            row["passed"] = row["share"] <= 1.0
    return rows


def worst_repeated(rows: list[dict]) -> dict:
    """The first row the deck could not judge, or else the row with the greatest share of the bound."""
    if not rows:
        raise RepeatedError("no repeated-edge points to judge")
    for row in rows:
        if row["share"] is None:
            return row
    return max(rows, key=lambda row: row["share"])


# the checked points of a cell

def periodic_points(setup: Setup, tables) -> list[RepeatedPoint]:
    """Each state's value of each periodic table at the middle grid point, at the toggle bench's interval.

    The middle point keeps every copy of a cell's deck near one step and one stop, so the deck stays cheap."""
    points = []
    for table in tables:
        i, j = len(table.index_1) // 2, len(table.index_2) // 2
        slew, load = float(table.index_1[i]), float(table.index_2[j])
        arc = table.arc
        half = toggle_half(setup, arc.related_pin, slew, toggle_loads(setup, arc.output, load))
        for k, state in enumerate(arc.states):
            points.append(RepeatedPoint(arc.output, arc.related_pin, state.as_dict(), table.input_edge, slew, load,
                                        half, float(table.state_delay[k, i, j]), float(table.state_slew[k, i, j])))
    return points
