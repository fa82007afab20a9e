"""Delay and slew of the toggle bench's second pair of edges, the repeated edges a ring runs on."""

from __future__ import annotations

from ..arcs import Arc
from ..spice.bench import Probe
from . import MeasureError
from .timing import crossing_times, trip_points

# toggle edge of each recorded input edge: the pin rises at mark 2 and falls at mark 3
RECORDED = {"rise": 2, "fall": 3}


def periodic_probes(header, arc: Arc, marks) -> tuple[Probe, ...]:
    """Input trip, then output trip, lower and upper point of each recorded edge, searched after its mark.

    The toggle step is set by the slowest edge of the pin, so a fast output edge is sampled coarsely and
    its crossings are taken from a cubic."""
    probes = []
    for input_edge, k in RECORDED.items():
        output_edge = arc.output_edge(input_edge)
        trips = trip_points(header, input_edge, output_edge)
        after = marks[k]
        probes += [Probe(arc.related_pin, input_edge, trips.input, after, True),
                   Probe(arc.output, output_edge, trips.output, after, True),
                   Probe(arc.output, output_edge, trips.lower, after, True),
                   Probe(arc.output, output_edge, trips.upper, after, True)]
    return tuple(probes)


def periodic_timing(header, arc: Arc, result: dict, what: str) -> dict[str, tuple[float, float]]:
    """Delay and slew of each recorded edge, keyed by input edge.

    The marks are the result's, since a window the convergence check doubled moves them and the probes."""
    marks = result.get("marks")
    if not marks or len(marks) < max(RECORDED.values()) + 2:
        raise MeasureError(f"{what}: the toggle run has no marks")
    probes = periodic_probes(header, arc, marks)
    timing = {}
    for n, (input_edge, k) in enumerate(RECORDED.items()):
        output_edge = arc.output_edge(input_edge)
        trips = trip_points(header, input_edge, output_edge)
        try:
            t_in, t_out, t_lower, t_upper = crossing_times(result, probes[4 * n:4 * n + 4])
        except MeasureError as error:
            raise MeasureError(f"{what}: input {input_edge} of the second pair: {error}") from None
        end = marks[k + 1]
        if max(t_out, t_lower, t_upper) > end:
            raise MeasureError(f"{what}: {arc.output} {output_edge} of the second pair ends after the next edge")
        timing[input_edge] = (t_out - t_in, abs(t_upper - t_lower) / trips.derate)
    return timing
