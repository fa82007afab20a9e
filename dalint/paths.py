"""Timed paths under real fanout: a kit inv_2 drives a string of stages whose every net carries real input pins."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .arcs import parse_function
from .cell import EDGE_DELAY, other
from .chain import parse_state
from .checks.repeated import RepeatedError, command_line, read_printed
from .grid import STEP_TEST_HALVINGS, STEP_TEST_PCT, STEP_TEST_PS
from .kit import CELL_PREFIX, find_kit, parse_corner
from .liberty.header import read_header
from .liberty.read import read_cell
from .netlist import checked_ports
from .spice.bench import deck_template, number
from .spice.models import device_library, devices_of
from .spice.ngspice import SPICEINIT, SpiceError, spice_number

DRIVER = CELL_PREFIX + "inv_2"
DRIVER_SLEW = 53.1329e-12
OFF_PATH_LOAD = 0.5e-15
BOUND = 0.10
EDGES = ("rise", "fall")
TCL = Path(__file__).resolve().parent.parent / "sta" / "path.tcl"
DESIGN = "path"
START, END = "path_in", "path_out"
TIES = {0: "tie_lo", 1: "tie_hi"}
PATH_LINE = re.compile(r"^path (rise|fall) (rise|fall) (\S+)$")
SLEW_WINDOWS = 3
# the window is sized from OpenSTA's path delay, and doubles where the end has not settled
WINDOW_SHARE = 1.5
SETTLE = 2e-9
STEPS_PER_WINDOW = 400
MAX_STEP = 40e-12


class PathError(Exception):
    pass


@dataclass(frozen=True)
class StringCase:
    """`stages` copies of one arc of a kit cell in a string, every stage input among `fanout` pins of the same
    cell and pin in the same side state, judged on a library."""

    name: str
    corner: str
    library: str
    cell: str
    input: str
    output: str
    state: tuple[tuple[str, int], ...]
    stages: int
    fanout: int

    @property
    def full_cell(self) -> str:
        return CELL_PREFIX + self.cell


@dataclass(frozen=True)
class PathCase(StringCase):
    """A timed string; every timed net, the last one included, carries `fanout` input pins, the next stage's
    among them."""

    input_edge: str
    listed: str = ""
    listed_error: float | None = None

    def net(self, stage: int) -> str:
        if stage == 0:
            return START
        return END if stage == self.stages else f"n{stage}"


def read_cases(path: Path) -> list[PathCase]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{path}: {error}") from error
    rows = data.get("case")
    if not isinstance(rows, list) or not rows:
        raise PathError(f"{path}: no [[case]] table")
    keys = {"name", "corner", "library", "cell", "input", "output", "state", "stages", "fanout", "input_edge"}
    cases = []
    for number_, row in enumerate(rows, 1):
        where = f"{path}: case {number_}"
        listing = {"listed", "listed_error_pct"}
        if not keys <= set(row) <= keys | listing:
            missing, extra = sorted(keys - set(row)), sorted(set(row) - keys - listing)
            raise PathError(f"{where}: missing {missing or 'nothing'}, unknown {extra or 'nothing'}")
        listed, error = row.get("listed", ""), row.get("listed_error_pct")
        if ("listed" in row) != ("listed_error_pct" in row):
            raise PathError(f"{where}: listed and listed_error_pct come together")
        if "listed" in row and not (isinstance(listed, str) and listed.startswith("cell:")):
            raise PathError(f"{where}: listed {listed!r} is not a cell: key of signoff/pending")
        if "listed" in row and not (isinstance(error, float) and math.isfinite(error)):
            raise PathError(f"{where}: listed_error_pct {error!r} is not a percentage")
        for key in ("stages", "fanout"):
            if not (isinstance(row[key], int) and not isinstance(row[key], bool) and row[key] >= 1):
                raise PathError(f"{where}: {key} {row[key]!r} is not a whole number of at least 1")
        if row["input_edge"] not in EDGES:
            raise PathError(f"{where}: input_edge {row['input_edge']!r} is not rise or fall")
        parse_corner(row["corner"])
        try:
            state = tuple(sorted(parse_state(row["state"]).items()))
        except Exception as error:
            raise PathError(f"{where}: {error}") from error
        cases.append(PathCase(row["name"], row["corner"], row["library"], row["cell"], row["input"], row["output"],
                              state, row["stages"], row["fanout"], row["input_edge"], listed, error))
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise PathError(f"{path}: a case name is given twice")
    return cases


# the circuit

@dataclass(frozen=True)
class Use:
    """One instance: its name, cell and the net on each of its signal pins."""

    name: str
    cell: str
    nets: tuple[tuple[str, str], ...]


def side_state(case, cell) -> dict[str, int]:
    """The case's side state, which must hold every other input of an arc the cell has."""
    if case.input not in cell.inputs or case.output not in cell.outputs:
        raise PathError(f"{case.name}: {case.cell} has no arc {case.input} to {case.output}")
    state = dict(case.state)
    if set(state) != set(cell.inputs) - {case.input}:
        others = ', '.join(sorted(set(cell.inputs) - {case.input}))
        raise PathError(f"{case.name}: side state must hold exactly {others}")
    return state


def place(case, cell, state: dict[str, int], name: str, input_net: str, output_net: str | None) -> Use:
    """One instance of the case's cell: side inputs on the tie nets, and every output but the case's own on a
    net of its own."""
    nets = {pin: TIES[value] for pin, value in state.items()}
    nets[case.input] = input_net
    for pin in cell.outputs:
        nets[pin] = output_net if (pin == case.output and output_net) else f"{name}_{pin}"
    return Use(name, cell.name, tuple((pin, nets[pin]) for pin in cell.pins))


def uses(case: PathCase, cell) -> list[Use]:
    """Stages and loads; side inputs on the tie nets, outputs off the path on nets of their own."""
    state = side_state(case, cell)
    found = [place(case, cell, state, f"stage{stage}", case.net(stage - 1), case.net(stage))
             for stage in range(1, case.stages + 1)]
    for stage in range(1, case.stages + 1):
        extra = case.fanout - (1 if stage < case.stages else 0)
        for load in range(1, extra + 1):
            found.append(place(case, cell, state, f"load{stage}_{load}", case.net(stage), None))
    return found


def open_nets(case: PathCase, found: list[Use]) -> list[str]:
    path_nets = {case.net(stage) for stage in range(case.stages + 1)}
    return [net for use in found for _, net in use.nets if net not in path_nets and net not in TIES.values()]


def verilog(case: PathCase, found: list[Use]) -> str:
    outputs = open_nets(case, found)
    wires = [case.net(stage) for stage in range(1, case.stages)]
    ports = [START, *TIES.values(), END, *outputs]
    lines = [f"module {DESIGN} ({', '.join(ports)});",
             f"  input {', '.join([START, *TIES.values()])};",
             f"  output {', '.join([END, *outputs])};"]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    for use in found:
        pins = ", ".join(f".{pin}({net})" for pin, net in use.nets)
        lines.append(f"  {use.cell} {use.name} ({pins});")
    return "\n".join(lines + ["endmodule", ""])


@dataclass
class Bench:
    case: PathCase
    vdd: float
    temperature: float
    section: str
    models: Path
    netlists: tuple[Path, ...]
    ramp: float
    thresholds: dict
    derate: float
    found: list[Use]
    output_edge: str
    driver_ports: tuple[str, ...]
    cell_ports: tuple[str, ...]


def spice_instance(use: Use, ports: tuple[str, ...]) -> str:
    nets = dict(use.nets)
    return f"X{use.name} {' '.join(nets.get(port, port) for port in ports)} {use.cell}"


def render(bench: Bench, stop: float, step: float) -> str:
    case = bench.case
    driver_edge = "fall" if case.input_edge == "rise" else "rise"
    v1, v2 = (0.0, bench.vdd) if driver_edge == "rise" else (bench.vdd, 0.0)
    driver = spice_instance(Use("drv", DRIVER, (("A", "drive"), ("Y", START))), bench.driver_ports)
    ties = {TIES[0]: 0.0, TIES[1]: bench.vdd}
    output_edge = bench.output_edge
    thresholds = bench.thresholds
    measures = [
        f".meas tran in_lower WHEN v({START})={number(thresholds['lower_in'] * bench.vdd)} {case.input_edge}=1",
        f".meas tran in_mid WHEN v({START})={number(thresholds['input'] * bench.vdd)} {case.input_edge}=1",
        f".meas tran in_upper WHEN v({START})={number(thresholds['upper_in'] * bench.vdd)} {case.input_edge}=1",
        f".meas tran out_mid WHEN v({END})={number(thresholds['output'] * bench.vdd)} {output_edge}=1",
        f".meas tran settled FIND v({END}) AT={number(stop - step)}",
        f".meas tran reached FIND v(VPWR) AT={number(stop - step)}",
    ]
    return deck_template("path.sp").render(
        case=case.name, corner=case.corner, models=bench.models, section=bench.section,
        netlists=[str(path) for path in bench.netlists], temperature=number(bench.temperature),
        vdd=number(bench.vdd), ties=ties,
        source=dict(v1=number(v1), v2=number(v2), delay=number(EDGE_DELAY), ramp=number(bench.ramp)),
        driver=driver, instances=[spice_instance(use, bench.cell_ports) for use in bench.found],
        loads=[dict(node=net, value=number(OFF_PATH_LOAD)) for net in open_nets(case, bench.found)],
        analysis=f".tran {number(step)} {number(stop)} 0 {number(step)}", measures=measures)


@dataclass(frozen=True)
class KitCircuit:
    """What a string of one kit cell behind the kit driver is built from at the case's corner."""

    corner: object
    header: object
    cell: object
    inverting: bool
    netlists: tuple[Path, Path]
    cell_ports: tuple[str, ...]
    driver_ports: tuple[str, ...]
    models: Path


def kit_circuit(case, netlists: Path, folder: Path) -> KitCircuit:
    """The corner's header and kit cell, whose output must follow the input in the side state, the extracted
    netlists of the cell and the driver in `netlists` with their ports, and the corner's models."""
    kit = find_kit()
    corner = parse_corner(case.corner)
    liberty = kit.liberty(corner.name)
    header = read_header(liberty, corner)
    cell = read_cell(liberty, case.full_cell)
    function = parse_function(cell.pins[case.output].function)
    state = dict(case.state)
    low, high = function.evaluate({**state, case.input: 0}), function.evaluate({**state, case.input: 1})
    if low == high:
        raise PathError(f"{case.name}: {case.output} does not follow {case.input} in that side state")

    paths = (Path(netlists) / f"{cell.name}.spice", Path(netlists) / f"{DRIVER}.spice")
    for path in paths:
        if not path.is_file():
            raise PathError(f"{path}: extracted netlist missing")
    cell_ports = checked_ports(paths[0], cell.name, [*cell.pins, *(group.args[0] for group in cell.pg_pins)])
    driver_ports = checked_ports(paths[1], DRIVER, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"])
    models = device_library(kit.models, corner.process, devices_of(paths), Path(folder) / "models")
    return KitCircuit(corner, header, cell, not high, paths, cell_ports, driver_ports, models)


def make_bench(case: PathCase, netlists: Path, folder: Path) -> Bench:
    """The case's circuit on the extracted netlists in `netlists`, with the kit's driver and corner header."""
    built = kit_circuit(case, netlists, folder)
    header, cell, corner = built.header, built.cell, built.corner
    output_edge = other(case.input_edge) if built.inverting and case.stages % 2 else case.input_edge
    thresholds = dict(input=getattr(header, f"input_threshold_{case.input_edge}"),
                      output=getattr(header, f"output_threshold_{output_edge}"),
                      lower_in=getattr(header, f"slew_lower_{case.input_edge}"),
                      upper_in=getattr(header, f"slew_upper_{case.input_edge}"))
    return Bench(case, header.voltage, header.temperature, corner.process, built.models, built.netlists,
                 header.driver_waveform.rail_time(DRIVER_SLEW), thresholds, header.slew_derate,
                 uses(case, cell), output_edge, built.driver_ports, built.cell_ports)


def simulate(bench: Bench, folder: Path, stop: float, step: float) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"path-{number(step)}.sp"
    deck.write_text(render(bench, stop, step))
    (folder / ".spiceinit").write_text(SPICEINIT)
    printed = command_line(folder, deck.name)
    try:
        values, failed = read_printed(printed["returncode"], printed["stdout"], printed["stderr"])
    except RepeatedError as error:
        return dict(failed=str(error))
    times = {}
    for name in ("in_lower", "in_mid", "in_upper", "out_mid", "settled"):
        if name in failed or name not in values:
            return dict(failed=f".meas {name}: {failed.get(name, 'not printed')}")
        try:
            times[name] = spice_number(values[name])
        except SpiceError:
            return dict(failed=f".meas {name} printed {values[name]!r}")
        if not math.isfinite(times[name]):
            return dict(failed=f".meas {name} printed {values[name]!r}")
    target = bench.vdd if bench.output_edge == "rise" else 0.0
    settled = abs(times["settled"] - target) <= 0.01 * bench.vdd
    return dict(delay=times["out_mid"] - times["in_mid"],
                slew=abs(times["in_upper"] - times["in_lower"]) / bench.derate, settled=settled, deck=str(deck))


def ngspice_path(bench: Bench, folder: Path, guess: float) -> dict:
    """The path delay and the input slew; the window doubles until the end has settled, and the step halves
    until a run at half of it agrees within the step test's bound."""
    stop = EDGE_DELAY + bench.ramp + guess
    for _ in range(SLEW_WINDOWS + 1):
        step = min(MAX_STEP, stop / STEPS_PER_WINDOW)
        result = simulate(bench, folder, stop, step)
        if "failed" in result or result["settled"]:
            break
        stop *= 2
    if "failed" in result:
        return result
    if not result["settled"]:
        return dict(failed=f"the path end had not settled after {SLEW_WINDOWS} doublings of the window")
    for _ in range(STEP_TEST_HALVINGS):
        half = simulate(bench, folder, stop, step / 2)
        if "failed" in half:
            return half
        if abs(half["delay"] - result["delay"]) <= max(STEP_TEST_PCT / 100 * abs(half["delay"]), STEP_TEST_PS * 1e-12):
            return dict(half, step=step / 2, stop=stop)
        result, step = half, step / 2
    return dict(failed=f"step test: the delay still moves at {number(step)} s of step")


# OpenSTA

def opensta_path(case: PathCase, found: list[Use], library: Path, slew: float, folder: Path) -> dict[tuple, float]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / "path.v"
    design.write_text(verilog(case, found))
    sta = shutil.which("sta")
    if sta is None:
        raise PathError("OpenSTA (sta) is not on the path")
    environment = dict(os.environ, DALINT_LIBERTY=str(library), DALINT_VERILOG=str(design.resolve()),
                       DALINT_SLEW=number(slew), DALINT_LOAD=number(OFF_PATH_LOAD),
                       DALINT_OPEN=" ".join(open_nets(case, found)))
    done = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(TCL)], env=environment,
                          cwd=folder,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0 or "warning" in text.lower() or "error" in text.lower():
        raise PathError(f"OpenSTA on {library}: exit {done.returncode}: {text.strip()[-2000:]}")
    paths = {}
    for line in done.stdout.splitlines():
        match = PATH_LINE.match(line.strip())
        if match:
            paths[(match.group(1), match.group(2))] = float(match.group(3))
        elif line.strip() and line.strip() != "done":
            raise PathError(f"OpenSTA printed a line not understood: {line!r}")
    return paths


def judge(case: PathCase, netlists: Path, root: Path, folder: Path) -> dict:
    """ngspice against OpenSTA on the case's library for one case; raises where it cannot be judged."""
    bench = make_bench(case, netlists, folder)
    library = (Path(root) / case.library).resolve()
    if not library.is_file():
        raise PathError(f"{library}: library missing")
    output_edge = bench.output_edge
    first = opensta_path(case, bench.found, library, DRIVER_SLEW, Path(folder) / "sta-guess")
    if (case.input_edge, output_edge) not in first:
        raise PathError(f"{case.name}: OpenSTA printed no {case.input_edge} to {output_edge} path")
    simulated = ngspice_path(bench, Path(folder) / "ngspice", WINDOW_SHARE * first[(case.input_edge, output_edge)]
                             + SETTLE)
    if "failed" in simulated:
        raise PathError(f"{case.name}: ngspice: {simulated['failed']}")
    timed = opensta_path(case, bench.found, library, simulated["slew"], Path(folder) / "sta")
    opensta = timed[(case.input_edge, output_edge)]
    return dict(case=case.name, ngspice=simulated["delay"], opensta=opensta, slew=simulated["slew"],
                **verdict(opensta, simulated["delay"]))


def verdict(opensta: float, ngspice: float) -> dict:
    """OpenSTA's path delay against ngspice's, as a share, and whether it lies within the bound."""
    for value in (opensta, ngspice):
        if not (math.isfinite(value) and value > 0):
            raise PathError(f"path delay {value!r} is not a positive number")
    error = opensta / ngspice - 1
    return dict(error=error, passed=abs(error) <= BOUND)
