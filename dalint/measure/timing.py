"""Delay and slew from raw crossings, at the header's trip points."""

from __future__ import annotations

from dataclasses import dataclass

from ..spice.bench import Probe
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
