"""The driver waveform: a filtered ramp whose tail is set by the delays a real inv_2 edge causes."""

from __future__ import annotations

import hashlib
import math
from pathlib import Path

import numpy as np

from ..kit import CELL_PREFIX
from ..liberty.header import DriverWaveform
from ..netlist import checked_ports
from ..spice.bench import deck_template, file_digest, model_digest, number
from ..spice.ngspice import BEHAVIOUR, SPICEINIT, SpiceError, spice_number
from . import MeasureError

REFERENCE = CELL_PREFIX + "inv_2"
REFERENCE_PINS = ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
NAME = "inv_2_fanout_4"
FANOUT = 4
STAGES = 4
MEASURED = 3
# Dense levels keep the bends of the PWL shape small, since a cell driven by a slow edge switches wherever
# its trip point falls on it.
LEVELS = tuple(round(0.02 * step, 2) for step in range(51))
# The shape's 0 and 1 stand where the filtered ramp is 1 % from its rails, since it only nears the far one.
ENDS = 0.01
FIRST_HALF = 2e-9
DOUBLINGS = 3
STEPS_PER_HALF = 4000
MAX_STEP = 1e-12
TAIL_STEP = 10e-12
STEPS_PER_SLEW = 20
EDGE_DELAY = 100e-12
TAILS = np.linspace(0.0, 1.5, 7)


# crossings of each inv_2 edge, as progress from its first rail; the last shows that the edge has ended
CROSSINGS = ("start", "lower", "middle", "upper", "end")


def crossing_levels(header) -> dict[str, float]:
    return dict(start=ENDS, lower=header.slew_lower_rise, middle=header.input_threshold_rise,
                upper=header.slew_upper_rise, end=1 - ENDS)


def edge_deck(header, models: Path, section: str, netlist: Path, half: float) -> str:
    """inv_2 stages in a string, each output loaded by four inv_2 inputs; the third stage's output is timed."""
    ports = checked_ports(netlist, REFERENCE, REFERENCE_PINS)

    def instance(name, input_net, output_net):
        nets = {"A": input_net, "Y": output_net}
        return f"X{name} {' '.join(nets.get(port, port) for port in ports)} {REFERENCE}"

    instances = []
    for stage in range(1, STAGES + 1):
        instances.append(instance(f"stage{stage}", f"n{stage - 1}", f"n{stage}"))
        for load in range(FANOUT - (1 if stage < STAGES else 0)):
            instances.append(instance(f"load{stage}_{load}", f"n{stage}", f"open{stage}_{load}"))

    # a rising input makes the third stage fall, and the falling input after half a period makes it rise
    vdd = header.voltage
    ramp = header.driver_waveform.rail_time(header.driver_waveform.slews[min(2, len(header.driver_waveform.slews) - 1)])
    stop = EDGE_DELAY + 2 * half
    step = min(MAX_STEP, half / STEPS_PER_HALF)
    node = f"v(n{MEASURED})"
    measures = []
    for crossing, progress in crossing_levels(header).items():
        measures.append(f".meas tran fall_{crossing} when {node}={number((1 - progress) * vdd)} fall=1")
        measures.append(f".meas tran rise_{crossing} when {node}={number(progress * vdd)} rise=1 "
                        f"td={number(EDGE_DELAY + half)}")
    # the fourth stage, driven by the measured edges, gives the delays each shape must reproduce
    following = f"v(n{MEASURED + 1})"
    measures.append(f".meas tran out_rise when {following}={number(0.5 * vdd)} rise=1")
    measures.append(f".meas tran out_fall when {following}={number(0.5 * vdd)} fall=1 td={number(EDGE_DELAY + half)}")
    measures.append(f".meas tran reached find v(VPWR) at={number(stop - step)}")
    return deck_template("edge.sp").render(
        reference=REFERENCE, fanout=FANOUT, corner=header.operating_conditions, models=models, section=section,
        netlist=netlist, temperature=number(header.temperature), vdd=number(vdd), delay=number(EDGE_DELAY),
        ramp=number(ramp), width=number(half - ramp), period=number(2 * half), instances=instances,
        step=number(step), stop=number(stop), measures=measures)


def edge_times(values: dict[str, str], failed: dict[str, str]) -> dict[str, np.ndarray] | None:
    """The crossings of both edges, in the order of CROSSINGS, and the real delays of the stage they drive, or
    None where an edge had not ended in the window."""
    names = {edge: [f"{edge}_{crossing}" for crossing in CROSSINGS] for edge in ("rise", "fall")}
    names["delay"] = ["out_rise", "out_fall"]
    found = {}
    for key, row in names.items():
        if any(name in failed or name not in values for name in row):
            return None
        found[key] = np.array([printed_time(values, name, "edge") for name in row])
    # the fourth stage rises after the third falls, and falls after it rises
    middle = CROSSINGS.index("middle")
    for edge in ("rise", "fall"):
        if np.any(np.diff(found[edge]) <= 0):
            raise MeasureError(f"edge bench: the {edge} crossings do not follow each other")
    found["delay"] = found["delay"] - np.array([found["fall"][middle], found["rise"][middle]])
    return found


def printed_time(values: dict[str, str], name: str, bench: str) -> float:
    try:
        time = spice_number(values[name])
    except SpiceError:
        time = math.nan
    if not math.isfinite(time):
        raise MeasureError(f"{bench} bench: .meas {name} printed {values[name]!r}, not a time")
    return time


def check_thresholds(header) -> None:
    if not (math.isclose(1 - header.slew_upper_fall, header.slew_lower_rise)
            and math.isclose(1 - header.slew_lower_fall, header.slew_upper_rise)
            and math.isclose(header.input_threshold_rise, 1 - header.input_threshold_fall)):
        raise MeasureError("edge bench: one shape serves both edges only where the fall thresholds mirror the "
                           "rise ones")


def filtered(tail: float, header) -> np.ndarray:
    """Time at each level, from 0 at its first rail and with a time of 1 between the slew thresholds, of a
    ramp through a first-order low-pass whose time constant is `tail` times the ramp's length."""
    steps = np.linspace(0.0, 1.0 + 12 * tail, 200001)
    if tail > 0:
        level = np.where(steps <= 1, steps - tail * (1 - np.exp(-steps / tail)),
                         1 - tail * (np.exp(-(steps - 1) / tail) - np.exp(-steps / tail)))
    else:
        level = steps.copy()
    levels = np.clip(np.array(LEVELS), ENDS, 1 - ENDS) if tail > 0 else np.array(LEVELS)
    shape = np.interp(levels, level, steps)
    shape = shape - shape[0]
    share = np.array(LEVELS)
    return shape / (np.interp(header.slew_upper_rise, share, shape) - np.interp(header.slew_lower_rise, share, shape))


def balance_tail(tails: np.ndarray, errors: np.ndarray) -> float:
    """The tail at which the errors of the two edges' delays add to zero, read linearly between the grid
    values; where they never change sign, the value of the smallest sum."""
    if len(tails) != len(errors) or len(tails) < 2 or np.any(~np.isfinite(errors)):
        raise MeasureError("tail bench: no delay error at some tail")
    for k in range(len(tails) - 1):
        if errors[k] == 0:
            return float(tails[k])
        if errors[k] * errors[k + 1] < 0:
            return float(tails[k] + (tails[k + 1] - tails[k]) * errors[k] / (errors[k] - errors[k + 1]))
    return float(tails[int(np.argmin(np.abs(errors)))])


def shaped_waveform(header, shape: np.ndarray) -> DriverWaveform:
    """The kit's slew index with the shape scaled to each slew."""
    slews = header.driver_waveform.slews
    times = np.outer(slews * header.slew_derate, shape)
    levels = np.array(LEVELS)
    for array in (slews, levels, times):
        array.setflags(write=False)
    return DriverWaveform(slews=slews.copy(), levels=levels, times=times, name=NAME)


def tail_deck(header, models: Path, section: str, netlist: Path, times: dict[str, np.ndarray]) -> str:
    """The fourth stage again, once per tail and edge, its input a filtered ramp at the measured edge's slew."""
    ports = checked_ports(netlist, REFERENCE, REFERENCE_PINS)
    vdd = header.voltage
    copies, longest, shortest = [], 0.0, math.inf
    for index, tail in enumerate(TAILS):
        waveform = shaped_waveform(header, filtered(tail, header))
        for input_edge, slew in edge_slews(times, header).items():
            begin, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
            points = waveform.points(slew, EDGE_DELAY, begin, end)
            name = f"w{index}_{input_edge}"
            instances = []
            for load in range(-1, FANOUT):
                nets = {"A": f"{name}_in", "Y": f"{name}_out"} if load < 0 else {"A": f"{name}_out",
                                                                                   "Y": f"{name}_open{load}"}
                label = "stage" if load < 0 else f"load{load}"
                instances.append(f"X{name}_{label} {' '.join(nets.get(port, port) for port in ports)} {REFERENCE}")
            copies.append(dict(name=name, label=f"tail {tail:g}, input {input_edge}",
                               wave=" ".join(f"{number(time)} {number(value)}" for time, value in points),
                               instances=instances, input_level=number(0.5 * vdd), input_edge=input_edge,
                               output_level=number(0.5 * vdd), output_edge="fall" if input_edge == "rise" else "rise"))
            # three times the real rising edge's length after the copy's own edge has ended
            longest = max(longest, points[-1][0] + 3 * (times["rise"][-1] - times["rise"][0]))
            shortest = min(shortest, slew)
    step = min(TAIL_STEP, shortest / STEPS_PER_SLEW)
    return deck_template("tail.sp").render(
        reference=REFERENCE, fanout=FANOUT, corner=header.operating_conditions, models=models, section=section,
        netlist=netlist, temperature=number(header.temperature), vdd=number(vdd), copies=copies,
        step=number(step), stop=number(longest), last=number(longest - step))


def deck_key(text: str, version: str, models: Path, netlist: Path) -> str:
    for path in (models, netlist):
        text = text.replace(f'"{path}"', f'"{Path(path).name}"')
    digest = hashlib.sha256()
    for part in (text, version, BEHAVIOUR, model_digest(str(models)), file_digest(str(netlist))):
        digest.update(part.encode())
    return digest.hexdigest()


def printed(folder: Path, name: str, text: str, models: Path, netlist: Path, cache, cached_only: bool) -> tuple:
    from ..checks.repeated import RepeatedError, cached_output, command_line_version, read_printed

    deck = folder / name
    deck.write_text(text)
    key = deck_key(text, command_line_version(), models, netlist) if cache is not None else None
    try:
        output = cached_output(folder, deck.name, text, key, cache, cached_only, "the deck")
        return read_printed(output["returncode"], output["stdout"], output["stderr"])
    except RepeatedError as error:
        raise MeasureError(f"{deck}: {error}") from None


def edge_slews(times: dict[str, np.ndarray], header) -> dict[str, float]:
    lower, upper = CROSSINGS.index("lower"), CROSSINGS.index("upper")
    return {edge: (times[edge][upper] - times[edge][lower]) / header.slew_derate for edge in ("rise", "fall")}


def measure_waveform(header, models: Path, section: str, netlist: Path, folder: Path, cache=None,
                     cached_only: bool = False) -> tuple[DriverWaveform, dict]:
    """The corner's driver waveform. The edge bench gives the slews of the inv_2's rising and falling edges and
    the delays they cause in the next stage, and the tail bench finds the filtered ramp that errs on those two
    delays by equal and opposite amounts. Both run by `ngspice -b`, and what ngspice printed is kept in `cache`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    corner = header.operating_conditions
    half = FIRST_HALF
    for _ in range(DOUBLINGS + 1):
        values, failed = printed(folder, f"edge__{corner}.sp", edge_deck(header, models, section, netlist, half),
                                 models, netlist, cache, cached_only)
        times = edge_times(values, failed)
        if times is not None:
            break
        half *= 2
    else:
        raise MeasureError(f"edge bench at {corner}: an edge had not ended after {DOUBLINGS} doublings of the "
                           "half period")
    check_thresholds(header)
    values, failed = printed(folder, f"tail__{corner}.sp", tail_deck(header, models, section, netlist, times),
                             models, netlist, cache, cached_only)
    errors = []
    for index, _ in enumerate(TAILS):
        total = 0.0
        for input_edge, real in (("fall", times["delay"][0]), ("rise", times["delay"][1])):
            name = f"w{index}_{input_edge}"
            for part in ("in", "out"):
                if f"{name}_{part}" in failed or f"{name}_{part}" not in values:
                    raise MeasureError(f"tail bench at {corner}: {name}_{part} not measured")
            delay = printed_time(values, f"{name}_out", "tail") - printed_time(values, f"{name}_in", "tail")
            total += delay / real - 1
        errors.append(total)
    tail = balance_tail(TAILS, np.array(errors))
    record = dict(tail=tail, slews_ps={edge: slew * 1e12 for edge, slew in edge_slews(times, header).items()},
                  delays_ps={"after fall": times["delay"][0] * 1e12, "after rise": times["delay"][1] * 1e12},
                  error_sums_pct={f"{value:.1f}": 100 * error for value, error in zip(TAILS, errors)})
    return shaped_waveform(header, filtered(tail, header)), record
