"""The timing bench, and delay and slew from its raw crossings at the header's trip points."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import arcs as arcs_module
from ..arcs import Arc, State
from ..cell import EDGE_DELAY, Setup, final_value, level, other_load, step_for, window
from ..spice.bench import Circuit, Load, Point, Probe, Source
from . import MeasureError


@dataclass(frozen=True)
class TripPoints:
    input: float
    output: float
    lower: float
    upper: float
    derate: float


def trip_points(header, input_edge: str, output_edge: str) -> TripPoints:
    return TripPoints(
        input=getattr(header, f"input_threshold_{input_edge}"),
        output=getattr(header, f"output_threshold_{output_edge}"),
        lower=getattr(header, f"slew_lower_{output_edge}"),
        upper=getattr(header, f"slew_upper_{output_edge}"),
        derate=header.slew_derate,
    )


def probes(related: str, output: str, input_edge: str, output_edge: str, trips: TripPoints) -> tuple[Probe, ...]:
    return (
        Probe(related, input_edge, trips.input),
        Probe(output, output_edge, trips.output),
        Probe(output, output_edge, trips.lower),
        Probe(output, output_edge, trips.upper),
    )


def delay_and_slew(result: dict, related: str, output: str, input_edge: str, output_edge: str,
                   trips: TripPoints) -> tuple[float, float]:
    """Delay (input trip to output trip) and slew ((upper - lower) / derate), in seconds."""
    t_in, t_out, t_lower, t_upper = crossing_times(result, probes(related, output, input_edge, output_edge, trips))
    slew = abs(t_upper - t_lower) / trips.derate
    return t_out - t_in, slew


def crossing_times(result: dict, wanted) -> list[float]:
    """The time of each probe's crossing in a raw result; a missing one fails."""
    crossings = result.get("crossings")
    if crossings is None:
        raise MeasureError(f"no crossings in result: {result.get('failed', result.get('error'))}")
    times = []
    for probe in wanted:
        value = crossings.get(probe.key)
        if value is None:
            raise MeasureError(f"{probe.node} never crosses {probe.fraction:.0%} ({probe.direction})")
        times.append(value)
    return times


# timing points

def timing_point(setup: Setup, circuit: Circuit, arc: Arc, state: State, input_edge: str,
                 slew: float, load: float, stop: float, step: float) -> Point:
    output_edge = arc.output_edge(input_edge)
    trips = trip_points(setup.header, input_edge, output_edge)
    side = state.as_dict()
    start, end = (0, 1) if input_edge == "rise" else (1, 0)
    sources = []
    for pin in setup.cell.inputs:
        if pin == arc.related_pin:
            sources.append(Source(pin, pin, level(setup, start), level(setup, end), EDGE_DELAY, setup.slew_ramp(slew)))
        else:
            sources.append(Source(pin, pin, level(setup, side[pin]), level(setup, side[pin]), EDGE_DELAY, 1e-12))
    loads = tuple(Load(out, load if out == arc.output else other_load(setup, out)) for out in setup.cell.outputs)
    finals = tuple(setup.cell.outputs)
    targets = tuple(level(setup, final_value(setup, out, side, arc.related_pin, end)) for out in finals)
    return Point(
        circuit=circuit, sources=tuple(sources), loads=loads, analysis="tran", stop=stop, step=step,
        probes=probes(arc.related_pin, arc.output, input_edge, output_edge, trips),
        charges=(f"V{arc.related_pin}", "VPWR", "VPB"), finals=finals, targets=targets,
    )


def sweep_points(setup, circuit, arc, input_edge, slews, loads, factor):
    """Every state at every (slew, load) pair; returns the points in state-major order."""
    output_edge = arc.output_edge(input_edge)
    points = []
    for state in arc.states:
        for slew, load in zip(slews, loads):
            stop = window(setup, arc, output_edge, slew, load)
            points.append(timing_point(setup, circuit, arc, state, input_edge, slew, load, stop,
                                       step_for(stop, factor, setup.slew_ramp(slew))))
    return points


def reduce_states(setup, arc, input_edge, results, count):
    """Delay and slew of every state at each of `count` points, (states, count) each, or the reasons a
    state failed."""
    output_edge = arc.output_edge(input_edge)
    trips = trip_points(setup.header, input_edge, output_edge)
    delays = np.full((len(arc.states), count), np.nan)
    slews = np.full((len(arc.states), count), np.nan)
    reasons = []
    for k, result in enumerate(results):
        s, p = divmod(k, count)
        if "failed" in result:
            reasons.append(f"state {arc.states[s].when or '-'}: {result['failed']}")
            continue
        try:
            delays[s, p], slews[s, p] = delay_and_slew(result, arc.related_pin, arc.output, input_edge,
                                                       output_edge, trips)
        except MeasureError as error:
            reasons.append(f"state {arc.states[s].when or '-'}: {error}")
    return delays, slews, reasons


def slowest_of(delays, slews):
    """Delay and slew of the slowest state at each point, and that state's index."""
    pick = arcs_module.slowest(delays)
    columns = np.arange(delays.shape[1])
    return delays[pick, columns], slews[pick, columns], pick
