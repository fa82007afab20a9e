"""Benches: one loaded circuit a session, one standalone deck a point."""

from __future__ import annotations

import hashlib
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import jinja2

from .models import MARK
from .ngspice import BEHAVIOUR, SPICEINIT

TEMPLATES = Path(__file__).resolve().parent.parent / "decks"


@dataclass(frozen=True)
class Source:
    pin: str
    node: str
    v1: float
    v2: float
    delay: float = 0.0
    ramp: float = 1e-12
    half: float = 0.0

    @property
    def width(self) -> float:
        """A single edge holds for a second; a toggling source spends `half` at each level, ramp included."""
        return self.half - self.ramp if self.half else 1.0

    @property
    def period(self) -> float:
        return 2 * self.half if self.half else 2.0


@dataclass(frozen=True)
class Load:
    node: str
    value: float


@dataclass(frozen=True)
class Instance:
    name: str
    ports: tuple[str, ...]
    cell: str


@dataclass(frozen=True)
class Probe:
    """A crossing of `node` at `fraction` of the supply, in `direction`, the first one after `after`.

    A cubic probe takes its crossing from a cubic through the four samples around it, for a bench whose
    step is long against the edge it times."""

    node: str
    direction: str
    fraction: float
    after: float = 0.0
    cubic: bool = False

    @property
    def key(self) -> str:
        key = f"{self.node}:{self.direction}:{self.fraction:.6f}"
        if self.after:
            key += f":after:{self.after:.6e}"
        return key + (":cubic" if self.cubic else "")


@dataclass(frozen=True)
class Train:
    """The first `count` crossings of `node` at `fraction` of the supply in `direction`, each with the
    running charge of the point's charged sources at that time."""

    node: str
    direction: str
    fraction: float
    count: int

    @property
    def key(self) -> str:
        return f"{self.node}:{self.direction}:{self.fraction:.6f}:{self.count}"


@dataclass(frozen=True)
class Circuit:
    """What a session loads once: models, netlists, instances, source and load names."""

    bench: str
    cell: str
    corner: str
    section: str
    temperature: float
    vdd: float
    models: str
    netlist: str
    instances: tuple[Instance, ...]
    source_pins: tuple[tuple[str, str], ...]
    load_nodes: tuple[str, ...]
    options: str = "gmin=1e-15"
    extra_includes: tuple[str, ...] = ()
    meters: tuple[tuple[str, str, str], ...] = ()
    template: str = "cell.sp"
    wave_pins: tuple[str, ...] = ()
    shape: tuple[float, ...] = (0.0, 0.0, 1.0, 1.0)


@dataclass(frozen=True)
class Point:
    circuit: Circuit
    sources: tuple[Source, ...]
    loads: tuple[Load, ...]
    analysis: str
    stop: float = 0.0
    step: float = 0.0
    probes: tuple[Probe, ...] = ()
    charges: tuple[str, ...] = ()
    finals: tuple[str, ...] = ()
    targets: tuple[float, ...] = ()
    currents: tuple[str, ...] = field(default=())
    marks: tuple[float, ...] = ()
    mark_targets: tuple[tuple[float, ...], ...] = ()
    waves: tuple[tuple[str, tuple[float, ...]], ...] = ()
    trains: tuple[Train, ...] = ()

    def with_window(self, stop: float, step: float) -> "Point":
        return replace(self, stop=stop, step=step)

    def stretched(self, factor: float) -> "Point":
        """The window `factor` times as long; a toggling bench stretches its half periods and marks
        about the first mark, so every edge keeps its place in the train. PWL waves stretch their holds
        about the same mark and keep the length of every ramp."""
        if not self.marks:
            return replace(self, stop=self.stop * factor)
        start = self.marks[0]
        return replace(
            self, stop=start + (self.stop - start) * factor,
            marks=tuple(start + (mark - start) * factor for mark in self.marks),
            probes=tuple(replace(probe, after=start + (probe.after - start) * factor) if probe.after > start
                         else probe for probe in self.probes),
            sources=tuple(replace(source, half=source.half * factor) for source in self.sources),
            waves=tuple((pin, stretched_wave(values, start, factor)) for pin, values in self.waves))


def stretched_wave(values: tuple[float, ...], origin: float, factor: float) -> tuple[float, ...]:
    """A PWL wave whose holds after `origin` last `factor` times as long, each ramp following its start."""
    times, levels = values[0::2], values[1::2]
    moved = []
    for k, (time, level) in enumerate(zip(times, levels)):
        if k and level != levels[k - 1]:
            moved.append(moved[-1] + time - times[k - 1])
        else:
            moved.append(origin + (time - origin) * factor if time > origin else time)
    return tuple(value for pair in zip(moved, levels) for value in pair)


def _environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


@lru_cache(maxsize=None)
def deck_template(name: str) -> jinja2.Template:
    return _environment().get_template(name)


def number(value: float) -> str:
    return f"{value:.9g}"


# The selector of a shaped source turns while the unit ramp rests at 0 or 1, where both branches agree, and
# ends its turn a step before the ramp moves: with both corners at one instant ngspice stopped on a step
# too small.
TURN = 1e-12


def shaped(source: Source) -> dict:
    """The PULSE values of a shaped source: its unit ramp, and the selector that is high from just before each
    rising ramp until just before its falling one, so falling edges take the mirrored shape."""
    return dict(pin=source.pin, node=source.node, v1=number(source.v1), v2=number(source.v2),
                delay=number(source.delay), ramp=number(source.ramp), width=number(source.width),
                period=number(source.period), turn=number(max(source.delay - 2 * TURN, 0.0)), flip=number(TURN),
                hold=number(source.ramp + source.width - TURN))


def shaped_alters(source: Source) -> list[str]:
    values = shaped(source)
    pin = source.pin.lower()
    return [f"@v{pin}_u[pulse] = [ 0 1 {values['delay']} {values['ramp']} {values['ramp']} {values['width']} "
            f"{values['period']} ]",
            f"@v{pin}_d[pulse] = [ 0 1 {values['turn']} {values['flip']} {values['flip']} {values['hold']} "
            f"{values['period']} ]",
            f"@v{pin}_lo[dc] = {values['v1']}",
            f"@v{pin}_hi[dc] = {values['v2']}"]


def _measures(point: Point) -> list[str]:
    lines = []
    if point.analysis == "tran":
        for index, probe in enumerate(point.probes):
            level = number(probe.fraction * point.circuit.vdd)
            after = f" td={number(probe.after)}" if probe.after else ""
            lines.append(f".meas tran x{index} when v({probe.node})={level} {probe.direction}=1{after}")
            if probe.cubic:
                lines.append(f"* x{index} is taken from a cubic through the samples either side")
        for source in point.charges:
            lines.append(f".meas tran q_{source.lower()} integ i({source}) from=0 to={number(point.stop)}")
        for node in point.finals:
            lines.append(f".meas tran f_{node.lower()} find v({node}) at={number(point.stop)}")
        for k, mark in enumerate(point.marks):
            for source in point.charges:
                lines.append(f".meas tran m{k}_q_{source.lower()} integ i({source}) from=0 to={number(mark)}")
            for node in point.finals:
                lines.append(f".meas tran m{k}_v_{node.lower()} find v({node}) at={number(mark)}")
    return lines


def _pwl_lines(values: tuple[float, ...], pairs: int = 4) -> list[str]:
    """Time and level pairs of a PWL wave, a few to a continuation line."""
    if len(values) % 2:
        raise ValueError(f"a PWL wave needs time and level pairs, got {len(values)} numbers")
    texts = [f"{number(values[k])} {number(values[k + 1])}" for k in range(0, len(values), 2)]
    return ["  ".join(texts[k:k + pairs]) for k in range(0, len(texts), pairs)]


def _train_lines(point: Point) -> list[str]:
    lines = []
    for index, train in enumerate(point.trains):
        level = number(train.fraction * point.circuit.vdd)
        for k in range(1, train.count + 1):
            name = f"t{index}_{k}"
            lines.append(f"meas tran {name} when v({train.node})={level} {train.direction}={k}")
            for source in point.charges:
                lines.append(f"meas tran {name}_q_{source.lower()} integ i({source}) from=0 to=$&{name}")
    return lines


def _analysis(point: Point) -> str:
    if point.analysis == "tran":
        tran = f"tran {number(point.step)} {number(point.stop)} 0 {number(point.step)}"
        if not point.trains:
            return f".{tran}"
        # A .meas line takes no measured time as a bound, so the charge at each crossing is measured
        # in a control block, which can.
        return "\n".join([".control", tran, *_train_lines(point), ".endc"])
    if point.analysis == "op":
        currents = " ".join(f"i({name})" for name in point.currents)
        return f".control\nop\nprint {currents}\n.endc"
    raise ValueError(f"unknown analysis {point.analysis}")


def render(circuit: Circuit, sources, loads, waves, point: Point | None = None) -> str:
    context = dict(
        bench=circuit.bench,
        cell=circuit.cell,
        corner=circuit.corner,
        models=circuit.models,
        section=circuit.section,
        netlist=circuit.netlist,
        extra_includes=list(circuit.extra_includes),
        temperature=number(circuit.temperature),
        options=circuit.options,
        vdd=number(circuit.vdd),
        sources=[shaped(source) for source in sources],
        shape=", ".join(number(value) for value in circuit.shape),
        instances=[dict(name=i.name, ports=list(i.ports), cell=i.cell) for i in circuit.instances],
        meters=[dict(name=name, plus=plus, minus=minus) for name, plus, minus in circuit.meters],
        loads=[dict(node=load.node, value=number(load.value)) for load in loads],
        waves=[dict(pin=pin, lines=_pwl_lines(values)) for pin, values in waves],
        analysis=_analysis(point) if point else None,
        measures=_measures(point) if point else [],
    )
    return deck_template(circuit.template).render(**context)


def held_waves(circuit: Circuit) -> tuple[tuple[str, tuple[float, ...]], ...]:
    return tuple((pin, (0.0, 0.0)) for pin in circuit.wave_pins)


def session_deck(circuit: Circuit, waves=None) -> str:
    """The deck a session loads: every source low, every load at 1 fF, no analysis, and the PWL waves
    given (every wave pin held low unless given)."""
    sources = [Source(pin, node, 0.0, 0.0) for pin, node in circuit.source_pins]
    loads = [Load(node, 1e-15) for node in circuit.load_nodes]
    return render(circuit, sources, loads, held_waves(circuit) if waves is None else waves)


def standalone_deck(point: Point) -> str:
    return render(point.circuit, point.sources, point.loads, point.waves, point)


def write_standalone(point: Point, path: Path) -> Path:
    """The point's standalone deck, with the .spiceinit that the ngspice command line needs beside it to read
    the models as a session does."""
    path.write_text(standalone_deck(point))
    (path.parent / ".spiceinit").write_text(SPICEINIT)
    return path


def file_digest(path: str) -> str:
    return _file_digest(path, Path(path).stat().st_mtime_ns)


@lru_cache(maxsize=None)
def _file_digest(path: str, mtime: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@lru_cache(maxsize=None)
def folder_digest(path: str) -> str:
    """Every file in the folder of a model library, which its sections include by relative path.

    Read once a process, because the models never change during a run."""
    folder = Path(path).resolve().parent
    digest = hashlib.sha256()
    for item in sorted(folder.rglob("*")):
        if item.is_file():
            digest.update(str(item.relative_to(folder)).encode())
            digest.update(item.read_bytes())
    return digest.hexdigest()


def model_digest(path: str) -> str:
    """A cut-down device library holds everything it reads; the kit's includes its folder."""
    return file_digest(path) if _cut_down(path, Path(path).stat().st_mtime_ns) else folder_digest(path)


@lru_cache(maxsize=None)
def _cut_down(path: str, mtime: int) -> bool:
    with open(path, "rb") as models:
        return models.read(len(MARK)) == MARK.encode()


def point_key(point: Point, version: str) -> str:
    """Cache key: the standalone deck, the ngspice version and compatibility mode, and every file it reads.

    Model and netlist paths are taken out of the deck, since their contents are hashed anyway, so that a
    copy of the project and its build finds its runs in the copied cache."""
    deck = standalone_deck(point)
    for path in (point.circuit.models, point.circuit.netlist, *point.circuit.extra_includes):
        deck = deck.replace(f'"{path}"', f'"{Path(path).name}"')
    digest = hashlib.sha256()
    digest.update(deck.encode())
    digest.update(version.encode())
    digest.update(BEHAVIOUR.encode())
    digest.update(model_digest(point.circuit.models).encode())
    for path in (point.circuit.netlist, *point.circuit.extra_includes):
        digest.update(file_digest(path).encode())
    return digest.hexdigest()
