"""Delay of a whole path, from the trip point at its input to the trip point at its end."""

from __future__ import annotations

from ..spice.bench import Probe
from .timing import MeasureError, TripPoints


def path_probes(start: str, end: str, input_edge: str, output_edge: str, trips: TripPoints) -> tuple[Probe, Probe]:
    return Probe(start, input_edge, trips.input), Probe(end, output_edge, trips.output)


def path_delay(result: dict, probes: tuple[Probe, Probe]) -> float:
    if "failed" in result:
        raise MeasureError(result["failed"])
    crossings = result.get("crossings")
    if crossings is None:
        raise MeasureError(f"no crossings in result: {result.get('error')}")
    times = []
    for probe in probes:
        value = crossings.get(probe.key)
        if value is None:
            raise MeasureError(f"{probe.node} never crosses {probe.fraction:.0%} ({probe.direction})")
        times.append(value)
    return times[1] - times[0]
