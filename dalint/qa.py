"""The main job: characterise a cell list at a list of corners, write and check each corner's Liberty."""

from __future__ import annotations

import json
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import arcs as arcs_module
from .unseen import unseen_energies, unseen_tables
from .chain import ChainError, chain_unit, failure_text, ring_chain, time_chains
from .cell import (DRIVER, Limits, Setup, bench_ports, cell_circuit, check_kit_cell, driver_circuit, driver_ports,
                   kit_index)
from .characterise import (arc_of, arcs_left_out, calibration, cell_job, cell_report, compose_periodic,
                           compose_power, gather, periodic_tables)
from .checks.balance import balance_line, balance_unit, balance_verdict
from .checks.power import check_power_written, load_slope
from .checks.repeated import RepeatedError, check_repeated, periodic_points, run_repeated
from .report import commit as findings_commit, write_report
from .grid import arc_job, hidden_job
from .checks.capacitance import SECOND_SIMULATION_BOUND, check_capacitance
from .checks.findings import failure_text as second_failure
from .checks.gate import check_written
from .checks.written import check_read_back, header_digest
from .checks import leakage as leakage_check
from .kit import CELL_PREFIX, Corner, Kit, find_kit, full_name, parse_corner
from .liberty.header import Header, read_header
from .liberty.library import WrittenLibrary, read_written
from .liberty.read import read_cell
from .liberty.write import power_templates_of, templates_of, write_fragment, write_library, write_whole
from .measure import MeasureError
from .measure.waveform import REFERENCE, REFERENCE_PINS, measure_waveform
from .netlist import checked_ports, extracted
from .spice.models import device_library, devices_of
from .spice.cache import Cache
from .spice.pool import Pool, Unit, figures_line, group_line

DEFAULT_CELLS = ["a2bb2oi_1", "mux2i_2", "fa_1", "xnor3_1", "nor4b_4", "clkinv_8"]
DEFAULT_CORNER = "tt_025C_1v80"

# Cells whose written model misses the timed paths under fanout of tests/test_paths.py, which no run of
# dalint qa times. They are characterised and gated like the rest at every corner, but go into a library of
# their own under build/left_out/CORNER/, never into the written or the periodic library.
PATH_MISSES = {
    f"{CELL_PREFIX}xnor3_1": "no one rise_capacitance of C holds the paths into C at A=B and at A!=B, because "
                             "C takes more of its charge before the midpoint of a slow edge at A!=B alone",
}
LEFT_OUT_NOTE = ("Models left out of the written library, because they miss the timed paths under fanout. "
                 "Checked as the written library is, and not to be used for timing.")


class QaError(Exception):
    pass


@dataclass
class Runs:
    """One run over several corners: the stages they share, the pool's figures and each corner's Run."""
    build: Path
    corners: list["Run"] = field(default_factory=list)
    stages: list[tuple[str, float]] = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @contextmanager
    def timed(self, name: str):
        started = time.monotonic()
        yield
        seconds = time.monotonic() - started
        self.stages.append((name, seconds))
        say(f"stage {name}: {seconds:.1f} s")


@dataclass(frozen=True)
class Failure:
    """A failed check under the signoff/pending key that may list it. A gate's miss is never listed."""
    key: str
    text: str
    gate: bool = False

    def __str__(self) -> str:
        return self.text


@dataclass
class Run:
    corner: str
    build: Path
    stages: list[tuple[str, float]] = field(default_factory=list)
    misses: list[str] = field(default_factory=list)
    written_failures: list[Failure] = field(default_factory=list)
    check_failures: list[Failure] = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    def stage(self, name: str, started: float) -> None:
        seconds = time.monotonic() - started
        self.stages.append((name, seconds))
        print(f"{self.corner} stage {name}: {seconds:.1f} s", flush=True)

    @contextmanager
    def timed(self, name: str):
        """A stage that raises prints no time."""
        started = time.monotonic()
        yield
        self.stage(name, started)


def read_limits(path: Path) -> Limits:
    # each limit lies above zero and below its bound
    bounds = {"arc_error_pct": (100, "%"), "arc_error_ps": (1000, "ps")}
    if not path.is_file():
        raise QaError(f"{path}: limits file missing")
    try:
        limits = tomllib.loads(path.read_text())["limits"]
    except KeyError:
        raise QaError(f"{path}: table [limits] missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise QaError(f"{path}: garbled: {error}") from None
    if not isinstance(limits, dict):
        raise QaError(f"{path}: garbled: limits is not a table")

    values = {}
    for name, (bound, unit) in bounds.items():
        if name not in limits:
            raise QaError(f"{path}: limit '{name}' missing")
        value = limits[name]
        # TOML true is an int to Python, and would read as 1 %
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise QaError(f"{path}: garbled: limit {name} = {value!r} is not a number")
        if not 0 < value < bound:
            raise QaError(f"{path}: limit {name} = {value!r} must be above 0 and below {bound} {unit}")
        values[name] = float(value)
    return Limits(**values)


def ensure_extracted(build: Path, config: Path, cells: list[str]) -> None:
    missing = [cell for cell in cells if not (build / "extracted" / f"{cell}.spice").is_file()]
    if not missing:
        return
    # signoff's own work folder goes inside the build too, so that two builds never share it
    command = ["signoff", "extract", str(config), *missing, "--to", str(build / "extracted"),
               "--out", str(build / "signoff" / "extract")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise QaError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    for cell in missing:
        extracted(build, cell)


def edge_header(header: Header, corner: Corner, models: Path, build: Path, cached_only: bool = False,
                report: dict | None = None) -> Header:
    """The kit's header with the driver waveform that every bench drives, measured at the corner."""
    cache = Cache(build / "cache" / "sim.sqlite")
    try:
        waveform, record = measure_waveform(header, models, corner.process, extracted(build, REFERENCE).resolve(),
                                            build / "run" / "edge", cache=cache, cached_only=cached_only)
    except MeasureError as error:
        raise QaError(f"{corner.name}: {error}") from None
    finally:
        cache.db.close()
    say(f"{corner.name} driver waveform: a ramp through a low-pass of {record['tail']:.3f} of its length, "
        f"{waveform.rail_time(100e-12) / 100e-12:.3f} slews from rail to rail (inv_2 fanout of four, edges of "
        + " and ".join(f"{value:.1f} ps {edge}" for edge, value in record["slews_ps"].items()) + ")")
    if report is not None:
        report["driver_waveform"] = record
    return replace(header, driver_waveform=waveform)


def check_netlists(build: Path, cells) -> None:
    for cell in cells:
        bench_ports(extracted(build, cell.name), cell)
    driver_ports(extracted(build, DRIVER))


def say(text: str) -> None:
    print(text, flush=True)


@dataclass
class RunState:
    """What the stages of one run hand each other."""
    run: Run
    names: list[str]
    build: Path
    corner: Corner | None = None
    kit: Kit | None = None
    liberty: Path | None = None
    header: Header | None = None
    limits: Limits | None = None
    kit_cells: dict = field(default_factory=dict)
    setups: list[Setup] = field(default_factory=list)
    plans: list = field(default_factory=list)
    outcomes: list = field(default_factory=list)
    chain_rows: list = field(default_factory=list)
    balances: list = field(default_factory=list)
    results: list = field(default_factory=list)
    fragments: list[Path] = field(default_factory=list)
    records: list[dict] = field(default_factory=list)
    power_records: list[dict] = field(default_factory=list)
    written: dict = field(default_factory=lambda: dict(cells={}))
    report: dict = field(default_factory=dict)
    library_path: Path | None = None
    library: WrittenLibrary | None = None
    periodic_results: list = field(default_factory=list)
    periodic_fragments: list[Path] = field(default_factory=list)
    periodic_written: dict = field(default_factory=lambda: dict(cells={}))
    periodic_records: list[dict] = field(default_factory=list)
    periodic_path: Path | None = None
    left_out_results: list = field(default_factory=list)
    left_out_fragments: list[Path] = field(default_factory=list)
    left_out_records: list[dict] = field(default_factory=list)
    left_out_power_records: list[dict] = field(default_factory=list)
    left_out_written: dict = field(default_factory=lambda: dict(cells={}))
    left_out_path: Path | None = None
    left_out_library: WrittenLibrary | None = None
    cached_only: bool = False

    @property
    def reports(self) -> Path:
        return self.build / "reports" / self.run.corner

    def kept(self, setup: Setup) -> bool:
        return any(result.name == setup.cell.name for result in self.results)

    def results_by_setup(self) -> list:
        """Each setup's written result, None where the cell was left out."""
        written = {result.name: result for result in self.results}
        return [written.get(setup.cell.name) for setup in self.setups]


def run_qa(cells: list[str], corners: list[str], build: Path, jobs: int, limits_path: Path,
           config: Path, library_name: str | None = None, cached_only: bool = False, chains: bool = True) -> Runs:
    if not cells:
        raise QaError("no cells given")
    names = [full_name(cell) for cell in cells]
    if len(set(names)) != len(names):
        raise QaError(f"a cell is named twice: {' '.join(cells)}")
    if not corners:
        raise QaError("no corner given")
    if len(set(corners)) != len(corners):
        raise QaError(f"a corner is named twice: {' '.join(corners)}")
    runs = Runs(build)
    states = []
    for corner_name in corners:
        run = Run(corner_name, build)
        runs.corners.append(run)
        states.append(RunState(run, names, build, report=dict(corner=corner_name, cells={}), cached_only=cached_only))

    # every corner is read before anything is simulated
    with runs.timed("kit, header and cells"):
        limits = read_limits(limits_path)
        for state in states:
            read_kit(state, limits)
    with runs.timed("extract"):
        extract(states, config)
    for state in states:
        prepare(state)
    with runs.timed("characterise " + " ".join(name.removeprefix(CELL_PREFIX) for name in names)
                    + " at " + " ".join(corners)):
        characterise(states, jobs, cached_only, chains, runs)

    for state in states:
        finish(state, library_name, chains, jobs)
    return runs


def finish(state: "RunState", library_name: str | None, chains: bool, jobs: int = 1) -> None:
    run = state.run
    compose(state)
    with run.timed("write and check written library"):
        write(state, library_name)
        check(state)
    with run.timed("repeated-edge decks"):
        check_second_deck(state, jobs)
    with run.timed("energy balance"):
        balance(state)
    with run.timed("findings"):
        findings(state)
    if chains:
        with run.timed("chains"):
            time_written_chains(state)
    else:
        say(f"{run.corner} chains: not run (--no-chains)")
    record_run(state, chains)


def record_run(state: RunState, chains: bool) -> None:
    """qa.json ends with what the run left out and what failed, which the corners summary reads."""
    run = state.run
    state.report.update(written=[result.name for result in state.results], left_out=run.misses,
                        written_failures=list(map(str, run.written_failures)),
                        check_failures=list(map(str, run.check_failures)),
                        chains=state.report.get("chains", []) if chains else None)
    write_whole(state.reports / "qa.json", json.dumps(state.report, indent=1))


# kit and extraction

def read_kit(state: RunState, limits: Limits) -> None:
    state.kit = find_kit()
    state.corner = parse_corner(state.run.corner)
    state.liberty = state.kit.liberty(state.run.corner)
    state.header = read_header(state.liberty, state.corner)
    state.limits = limits
    state.kit_cells = {name: read_cell(state.liberty, name) for name in state.names}
    for cell in state.kit_cells.values():
        check_kit_cell(cell)


def extract(states: list[RunState], config: Path) -> None:
    build = states[0].build
    ensure_extracted(build, config, states[0].names + [DRIVER])
    for state in states:
        check_netlists(build, state.kit_cells.values())
    ensure_extracted(build, config, [REFERENCE])
    checked_ports(extracted(build, REFERENCE), REFERENCE, REFERENCE_PINS)


def prepare(state: RunState) -> None:
    build = state.build
    netlists = [extracted(build, name) for name in state.names + [DRIVER, REFERENCE]]
    models = device_library(state.kit.models, state.corner.process, devices_of(netlists), build / "models")
    state.header = edge_header(state.header, state.corner, models, build, state.cached_only, state.report)
    for name in state.names:
        cell = state.kit_cells[name]
        setup = Setup(cell=cell, corner=state.corner, header=state.header, models=models,
                      netlist=extracted(build, name).resolve(),
                      driver_netlist=extracted(build, DRIVER).resolve(), limits=state.limits)
        setup.arcs = arcs_module.find_arcs(cell.inputs, {out: cell.pins[out].function for out in cell.outputs})
        state.setups.append(setup)


# characterisation

def cell_unit(setup: Setup, shared: dict) -> Unit:
    circuit = cell_circuit(setup)
    jobs = [cell_job(setup, shared)]
    jobs += [arc_job(setup, circuit, arc) for arc in setup.arcs]
    holding = arcs_module.holding_states(setup.cell.inputs,
                                         {out: setup.cell.pins[out].function for out in setup.cell.outputs})
    for pin, states in holding.items():
        if states:
            arc = next(arc for arc in setup.arcs if arc.related_pin == pin)
            jobs.append(hidden_job(setup, circuit, pin, states, kit_index(setup, arc, "rise")[0]))
    return Unit(unit_name(setup), jobs, {circuit, driver_circuit(setup, with_cell=True)}, group=setup.corner.name)


def unit_name(setup: Setup) -> str:
    return f"{setup.cell.name.removeprefix(CELL_PREFIX)} at {setup.corner.name}"


@dataclass
class CornerUnits:
    calibration: Unit
    cells: list[Unit]
    chains: list[Unit]
    balances: list[Unit]


def corner_units(state: RunState, chains: bool) -> CornerUnits:
    setups, corner = state.setups, state.run.corner
    shared: dict = {}
    calibration_unit = Unit(f"inv_1 calibration at {corner}", [calibration(setups[0], shared)],
                            {driver_circuit(setups[0], with_cell=False)}, group=corner)
    if chains:
        for setup in setups:
            if setup.cell.name in PATH_MISSES:
                say(f"chain {setup.cell.name.removeprefix(CELL_PREFIX)}: not run, the cell is left out for its paths")
                continue
            try:
                state.plans.append((setup, ring_chain(setup.cell)))
            except ChainError as error:
                state.run.check_failures.append(Failure(f"gate:chain:{setup.cell.name}",
                                                        f"chain {setup.cell.name}: {error}", gate=True))
    units = CornerUnits(calibration_unit, [cell_unit(setup, shared) for setup in setups],
                        [chain_unit(setup, chain) for setup, chain in state.plans],
                        [balance_unit(setup) for setup in setups])
    for unit in units.chains + units.balances:
        unit.name += f" at {corner}"
        unit.group = corner
    return units


def characterise(states: list[RunState], jobs: int, cached_only: bool, chains: bool, runs: Runs) -> None:
    """Every corner's cells are units of one pool run, so the cores stay busy across corners."""
    planned = [corner_units(state, chains) for state in states]

    # The chains and the energy balances need no written library to simulate, so they fill the cores
    # while the last cells finish. They come after every cell, because a unit holds its places.
    cells = [unit for units in planned for unit in units.cells]
    later = [unit for units in planned for unit in units.chains + units.balances]
    with Pool(jobs, states[0].build, progress=say, cached_only=cached_only) as pool:
        # the calibrations' circuits are shared, so they run and are retired before any cell holds a place
        pool.run_units([units.calibration for units in planned])
        outcomes = dict(zip(map(id, cells + later), pool.run_units(cells + later)))
        runs.figures = pool.figures()
        groups = pool.group_figures()
    say(figures_line(runs.figures))

    for state, units in zip(states, planned):
        state.run.figures = groups[state.run.corner]
        if len(states) > 1:
            say(group_line(state.run.corner, state.run.figures))
        state.outcomes = [outcomes[id(unit)] for unit in units.cells]
        state.chain_rows = [outcomes[id(unit)] for unit in units.chains]
        state.balances = [outcomes[id(unit)] for unit in units.balances]


# results



def compose(state: RunState) -> None:
    run, corner_name = state.run, state.run.corner
    results = []
    energies = {}
    for setup, (result, *jobs_done) in zip(state.setups, state.outcomes):
        results.append(result)
        energies[setup.cell.name] = gather(result, jobs_done)
        power_misses = compose_power(setup, result, energies[setup.cell.name])
        if power_misses:
            key = f"cell:{setup.cell.name}/{corner_name}/power"
            run.check_failures += [Failure(key, f"power {setup.cell.name}: {miss}") for miss in power_misses]
            run.misses.append(f"{key}  {'; '.join(power_misses)}"[:900])

    for setup, result in zip(state.setups, results):
        cell = setup.cell
        left_out = arcs_left_out(result.failed)
        for arc_name, reasons in left_out.items():
            run.misses.append(f"arc:{cell.name}/{corner_name}/{arc_name}  {'; '.join(reasons)}")
        result.tables = [table for table in result.tables if arc_of(table.name) not in left_out]
        compose_periodic(setup, result, energies[cell.name])
        for arc_name, reasons in arcs_left_out(result.periodic_failed).items():
            run.misses.append(f"periodic:{cell.name}/{corner_name}/{arc_name}  left out of the periodic library: "
                              f"{'; '.join(reasons)}"[:900])
        state.report["cells"][cell.name] = cell_report(result)
        if any(row.startswith(f"cell:{cell.name}/") for row in run.misses):
            continue
        if cell.name in PATH_MISSES:
            path = left_out_folder(state.build, corner_name) / "fragments" / f"{cell.name}.lib"
            state.left_out_written["cells"][cell.name] = write_fragment(path, cell, state.header, result,
                                                                        f"dalint_left_out__{corner_name}")
            state.left_out_fragments.append(path)
            state.left_out_results.append(result)
            state.left_out_records += unseen_tables(cell, result)
            state.left_out_power_records += unseen_energies(cell, result)
            run.misses.append(f"cell:{cell.name}/{corner_name}/paths  left out of the written library: "
                              f"{PATH_MISSES[cell.name]} (its model: {left_out_path(state.build, corner_name)})")
            continue
        state.results.append(result)
        path = state.build / "fragments" / corner_name / f"{cell.name}.lib"
        state.written["cells"][cell.name] = write_fragment(path, cell, state.header, result, f"dalint__{corner_name}")
        state.fragments.append(path)
        state.records += unseen_tables(cell, result)
        state.power_records += unseen_energies(cell, result)

        periodic = periodic_result(result)
        state.periodic_results.append(periodic)
        path = periodic_folder(state.build, corner_name) / "fragments" / f"{cell.name}.lib"
        state.periodic_written["cells"][cell.name] = write_fragment(path, cell, state.header, periodic,
                                                                    f"dalint_periodic__{corner_name}", PERIODIC_NOTE)
        state.periodic_fragments.append(path)
        state.periodic_records += unseen_tables(cell, periodic)


# writing and the checks of the written library

PERIODIC_NOTE = ("Repeated-edge timing: every delay and slew is the toggle bench's second pair, each edge "
                 "following the opposite edge of the same pin by the ramp, twice the kit's delay plus slew of the "
                 "pin's slowest arc and edge, and 20 ps (longer where an output had not settled). Not signed off, "
                 "as signoff times first edges; see the README.")


def periodic_folder(build: Path, corner: str) -> Path:
    return build / "periodic" / corner


def left_out_folder(build: Path, corner: str) -> Path:
    return build / "left_out" / corner


def left_out_path(build: Path, corner: str) -> Path:
    return left_out_folder(build, corner) / f"dalint_left_out__{corner}.lib"


def periodic_result(result):
    """The cell's result with its periodic tables in place of the first-edge ones."""
    kept = periodic_tables(result)
    gates = {outcome.name: outcome for outcome in result.periodic}
    return replace(result, tables=kept, gates={table.name: gates[table.name].gate for table in kept},
                   state_gates={table.name: gates[table.name].state_gates for table in kept})


def write(state: RunState, library_name: str | None) -> None:
    corner_name, build = state.run.corner, state.build
    name = library_name or f"dalint__{corner_name}"
    library = state.library_path = build / "lib" / corner_name / f"{name}.lib"
    write_library(library, state.header, name, state.fragments, templates_of(state.results),
                  power_templates_of(state.results))
    state.written["header_sha256"] = header_digest(library)
    state.periodic_path = periodic_folder(build, corner_name) / f"dalint_periodic__{corner_name}.lib"
    write_library(state.periodic_path, state.header, f"dalint_periodic__{corner_name}", state.periodic_fragments,
                  templates_of(state.periodic_results), power_templates_of(state.periodic_results), PERIODIC_NOTE)
    state.periodic_written["header_sha256"] = header_digest(state.periodic_path)
    if state.left_out_results:
        state.left_out_path = left_out_path(build, corner_name)
        write_library(state.left_out_path, state.header, f"dalint_left_out__{corner_name}", state.left_out_fragments,
                      templates_of(state.left_out_results), power_templates_of(state.left_out_results), LEFT_OUT_NOTE)
        state.left_out_written["header_sha256"] = header_digest(state.left_out_path)
    write_whole(state.reports / "unseen.json",
                json.dumps(dict(corner=corner_name, library=str(library.relative_to(build)), tables=state.records,
                                power=state.power_records, written=state.written), indent=1))
    state.report["simulation"] = state.run.figures


def check(state: RunState) -> None:
    state.library = read_written(state.library_path, state.corner)
    state.run.written_failures += [Failure(f"gate:written:{state.run.corner}", text, gate=True)
                                   for text in check_read_back(state.library, state.written)]
    check_timing(state)
    check_periodic(state)
    check_pin_capacitance(state)
    check_energy(state)
    check_load_slopes(state)
    check_cell_leakage(state)
    if state.left_out_results:
        check_left_out(state)


def check_left_out(state: RunState) -> None:
    """The models left out for their paths, read back and checked from their file as the written library is,
    because the path rows time them."""
    run = state.run
    written, checked = len(run.written_failures), len(run.check_failures)
    view = replace(state, results=state.left_out_results, library_path=state.left_out_path,
                   records=state.left_out_records, power_records=state.left_out_power_records,
                   written=state.left_out_written)
    view.library = state.left_out_library = read_written(view.library_path, state.corner)
    run.written_failures += [Failure(f"gate:written:{run.corner}", text, gate=True)
                             for text in check_read_back(view.library, view.written)]
    check_timing(view)
    check_pin_capacitance(view)
    check_energy(view)
    check_load_slopes(view)
    check_cell_leakage(view)
    run.written_failures[written:] = [replace(failure, text=f"left-out model {failure.text}")
                                      for failure in run.written_failures[written:]]
    run.check_failures[checked:] = [replace(failure, text=f"left-out model {failure.text}")
                                    for failure in run.check_failures[checked:]]


def check_timing(state: RunState) -> None:
    for row in check_written(state.library, state.records, state.limits, state.header):
        if not row["passed"]:
            when = f" when {row['when']}" if row["when"] else ""
            state.run.written_failures.append(Failure(f"gate:written:{row['cell']}/{state.run.corner}",
                                                      f"{row['cell']} {row['table']}{when}: {row['worst']}", gate=True))


def check_periodic(state: RunState) -> None:
    """The periodic file read back, and its timing gated again from the file."""
    periodic = read_written(state.periodic_path, state.corner)
    state.run.written_failures += [Failure(f"gate:written:{state.run.corner}", f"periodic library: {text}", gate=True)
                                   for text in check_read_back(periodic, state.periodic_written)]
    for row in check_written(periodic, state.periodic_records, state.limits, state.header):
        if not row["passed"]:
            when = f" when {row['when']}" if row["when"] else ""
            state.run.written_failures.append(Failure(
                f"gate:written:{row['cell']}/{state.run.corner}",
                f"periodic library {row['cell']} {row['table']}{when}: {row['worst']}", gate=True))


def check_second_deck(state: RunState, jobs: int) -> None:
    """One point per edge and state of every periodic table against a standalone repeated-edge deck, one deck
    a cell, since the gate and step test read their references through the toggle bench itself."""
    kept = [(setup, result) for setup, result in zip(state.setups, state.results_by_setup()) if result is not None]
    folder = periodic_folder(state.build, state.run.corner) / "decks"

    def one(pair):
        setup, result = pair
        points = periodic_points(setup, periodic_tables(result))
        if not points:
            return setup, []
        # a connection a thread, as sqlite wants
        cache = Cache(state.build / "cache" / "sim.sqlite")
        try:
            measured = run_repeated(setup, points, folder, cache=cache, cached_only=state.cached_only)
        finally:
            cache.db.close()
        return setup, check_repeated(points, measured, state.limits)

    try:
        with ThreadPoolExecutor(max(1, jobs)) as executor:
            checked = list(executor.map(one, kept))
    except RepeatedError as error:
        raise QaError(f"{state.run.corner} repeated-edge decks: {error}") from None
    for setup, rows in checked:
        cell = setup.cell.name
        state.report["cells"][cell]["periodic"]["second_deck"] = rows
        failed = [row for row in rows if not row["passed"]]
        say(f"{state.run.corner} {cell} repeated-edge decks: {len(rows) - len(failed)} of {len(rows)} points within "
            f"{state.limits.arc_error_pct:g} % or {state.limits.arc_error_ps:g} ps")
        if failed:
            state.run.check_failures.append(Failure(
                f"check:repeated-edge:{cell}/{state.run.corner}",
                f"{cell} periodic tables against the repeated-edge deck: "
                + "; ".join(repeated_text(row) for row in failed)[:800]))


def repeated_text(row: dict) -> str:
    where = (f"{row['related_pin']} {row['input_edge']} to {row['output']} at {row['slew'] * 1e12:.4g} ps, "
             f"{row['load'] * 1e15:.4g} fF")
    if row["share"] is None:
        return f"{where}: {row.get('reason', 'not judged')}"
    return where + ", " + ", ".join(f"{quantity} {error['table'] * 1e12:.2f} ps against {error['deck'] * 1e12:.2f} ps"
                                    for quantity, error in row["errors"].items())


def check_pin_capacitance(state: RunState) -> None:
    second = [dict(cell=result.name, **record) for result in state.results for record in result.second_capacitance]
    for row in check_capacitance(state.library, second, state.header):
        state.report["cells"][row["cell"]].setdefault("capacitance_check", {})[row["pin"]] = dict(
            passed=row["passed"], differences=row["differences"], problems=row["problems"],
            written_ff={edge: value * 1e15 for edge, value in row["written"].items()},
            pin_delay_ps={edge: value * 1e12 for edge, value in row["delays"].items()},
            capacitor_delay_ps={edge: value * 1e12 for edge, value in row["second"].items()})
        if not row["passed"]:
            state.run.check_failures.append(Failure(
                f"check:capacitance:{row['cell']}/{state.run.corner}/{row['pin']}",
                f"{row['cell']} {row['pin']} capacitance: "
                + "; ".join(row["problems"] + [
                    f"{edge} written {row['written'][edge] * 1e15:.2f} fF, inv_1 {row['second'][edge] * 1e12:.2f} ps "
                    f"into it against {row['delays'][edge] * 1e12:.2f} ps into the pin" for edge in ("rise", "fall")])
                + f" (bound {100 * SECOND_SIMULATION_BOUND:.0f} %)"))


def check_energy(state: RunState) -> None:
    for row in check_power_written(state.library, state.power_records, state.header):
        if row["reason"]:
            state.run.written_failures.append(Failure(
                f"gate:written:{row['cell']}/{state.run.corner}",
                f"{row['cell']} {row['group']} {row['edge']} energy: {row['reason']}", gate=True))
        elif not row["passed"]:
            worst = row["worst"]
            state.run.written_failures.append(Failure(
                f"gate:written:{row['cell']}/{state.run.corner}",
                f"{row['cell']} {row['group']} {row['edge']} energy: {worst['error_fj']:+.3f} fJ "
                f"({worst['error_pct']:+.2f} %) at slew {worst['slew'] * 1e12:.1f} ps", gate=True))


def check_load_slopes(state: RunState) -> None:
    for setup in state.setups:
        if not state.kept(setup):
            continue
        slope = load_slope(state.library, setup.cell.name, state.header)
        state.report["cells"][setup.cell.name]["load_slope"] = slope
        if not slope["passed"]:
            state.run.check_failures.append(Failure(
                f"check:load-slope:{setup.cell.name}/{state.run.corner}",
                f"{setup.cell.name} load slope: internal {slope['edge']} energy of {slope['pin']} grows "
                f"{slope['slope_fj_per_ff']:.3f} fJ/fF, not below half of VDD^2 "
                f"(VDD^2 is {slope['vdd_squared_fj_per_ff']:.3f} fJ/fF)"))


def check_cell_leakage(state: RunState) -> None:
    settled = [dict(cell=result.name, vectors=[dict(values=vector.as_dict(), power=power)
                                               for vector, power in result.settled_leakage])
               for result in state.results]
    for checked in leakage_check.check_leakage(state.library, settled, state.header):
        state.report["cells"][checked["cell"]]["leakage_check"] = [leakage_check.report_row(row)
                                                                   for row in checked["rows"]]
        state.run.check_failures += [Failure(f"check:leakage:{checked['cell']}/{state.run.corner}",
                                             leakage_check.failure_text(row))
                                     for row in checked["rows"] if not row["passed"]]


# energy balance, findings and chains

def balance(state: RunState) -> None:
    models = {result.name for result in state.left_out_results}
    for setup, (simulated,) in zip(state.setups, state.balances):
        if state.kept(setup):
            library, model = state.library, ""
        elif setup.cell.name in models:
            library, model = state.left_out_library, "left-out model "
        else:
            continue
        # The sequence switches every arc, and an arc left out has no tables to book its events by.
        left_out = [row.split()[0] for row in state.run.misses
                    if row.startswith(f"arc:{setup.cell.name}/{state.run.corner}/")]
        if left_out:
            text = f"{model}{setup.cell.name} energy balance: not judged, as {', '.join(left_out)} is left out"
            state.report["cells"][setup.cell.name]["energy_balance"] = dict(passed=False, failed=text)
            say(f"{state.run.corner} {text}")
            state.run.check_failures.append(Failure(left_out[0], text))
            continue
        row = balance_verdict(setup, library, simulated)
        state.report["cells"][setup.cell.name]["energy_balance"] = row
        say(f"{state.run.corner} {model}{balance_line(row)}")
        if not row["passed"]:
            state.run.check_failures.append(Failure(f"check:energy-balance:{setup.cell.name}/{state.run.corner}",
                                                    f"{model}{setup.cell.name} energy balance: "
                                                    + balance_failure(row)))


def balance_failure(row: dict) -> str:
    if "failed" in row:
        return row["failed"]
    return (f"booked {row['booked'] * 1e15:.2f} fJ against {row['measured'] * 1e15:.2f} fJ from the supplies, "
            f"{row['difference_pct']:+.2f} % (bound {row['bound_pct']:g} %)"
            + "".join(f"; {problem}" for problem in row["problems"]))


def findings(state: RunState) -> None:
    made_by = (f"`dalint qa {' '.join(name.removeprefix(CELL_PREFIX) for name in state.names)} "
               f"--corner {state.run.corner}` at commit {findings_commit()}")
    found, checked = write_report(state.names, state.corner, state.liberty, state.library, state.reports,
                                  state.limits, made_by, state.periodic_path)
    state.run.check_failures += [Failure(f"check:second-source:{row['cell']}/{state.run.corner}", second_failure(row))
                                 for row in checked if not row["passed"]]
    compared = sum(row.compared for cell in found for row in cell.rows)
    say(f"findings: {compared} shipped entries compared, in {state.reports / 'findings.md'}")


def time_written_chains(state: RunState) -> None:
    written_names = {result.name for result in state.results}
    missed = {row.split()[0] for row in state.run.misses}
    timed = []
    for plan, (rows,) in zip(state.plans, state.chain_rows):
        setup, chain = plan
        if setup.cell.name not in written_names:
            say(f"chain {chain.name}: not timed, the cell is left out of the library")
            continue
        # A chain through an arc left out has no tables to be timed by, like a cell left out, and it runs
        # again once that arc's row is met.
        sense = "negative_unate" if chain.inverting else "positive_unate"
        arc = f"arc:{setup.cell.name}/{state.run.corner}/{chain.output}/{chain.input}/{sense}"
        if arc in missed:
            text = f"chain {chain.name}: not timed, as {arc} is left out"
            say(text)
            state.run.check_failures.append(Failure(arc, text))
            continue
        timed.append((plan, rows))
    if timed:
        for verdict in time_chains([plan for plan, _ in timed], [rows for _, rows in timed], state.library_path,
                                   state.build, progress=say):
            worst = verdict["worst"]
            state.report.setdefault("chains", []).append(dict(
                chain=verdict["chain"], passed=verdict["passed"],
                worst_pct=None if worst is None else 100 * worst["error"], bound_pct=100 * verdict["bound"]))
            if not verdict["passed"]:
                state.run.check_failures += chain_failures(verdict)


def chain_failures(verdict: dict) -> list[Failure]:
    """A path delay past its bound, or one that cannot be judged, is a miss of the timed-path gate; an SDF
    round trip that changes a path is a check of its own."""
    cell, text = verdict["cell"], failure_text(verdict)
    failures = []
    if any(not row["passed"] for row in verdict["rows"]) or not verdict["rows"]:
        failures.append(Failure(f"gate:chain:{cell}", text, gate=True))
    if verdict["sdf_problems"]:
        failures.append(Failure(f"check:sdf-round-trip:{cell}/{verdict['corner']}", text))
    return failures or [Failure(f"gate:chain:{cell}", text, gate=True)]
