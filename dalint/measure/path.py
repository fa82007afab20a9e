"""Delay of a whole path, from the trip point at its input to the trip point at its end."""

from __future__ import annotations

from ..spice.bench import Probe
from . import MeasureError
from .timing import TripPoints, crossing_times


def path_probes(start: str, end: str, input_edge: str, output_edge: str, trips: TripPoints) -> tuple[Probe, Probe]:
    return Probe(start, input_edge, trips.input), Probe(end, output_edge, trips.output)


def path_delay(result: dict, probes: tuple[Probe, Probe]) -> float:
    if "failed" in result:
        raise MeasureError(result["failed"])
    start, end = crossing_times(result, probes)
    return end - start
