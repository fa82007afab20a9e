"""Period, supply current and energy of a ring oscillator from its crossing record."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ..spice.bench import Train
from . import MeasureError
from .energy import SUPPLIES

SETTLING_PERIODS = 2
MEASURED_PERIODS = 10
DRIFT_PCT = 0.1
MIDDLE = 0.5
SWING_LOW = 0.1
SWING_HIGH = 0.9


class ShortWindow(MeasureError):
    """The ring oscillates, but the window holds too few periods."""


@dataclass(frozen=True)
class RingTrains:
    """The crossings a ring's period, swing and charge are read from, all on one stage net."""

    middle: Train
    high: Train
    low: Train

    @property
    def all(self) -> tuple[Train, Train, Train]:
        return self.middle, self.high, self.low


@dataclass(frozen=True)
class RingFigures:
    period: float
    frequency: float
    current_per_stage: float
    energy_per_cycle: float
    periods: int
    drift: float


def ring_trains(node: str) -> RingTrains:
    count = SETTLING_PERIODS + MEASURED_PERIODS + 1
    return RingTrains(Train(node, "rise", MIDDLE, count), Train(node, "rise", SWING_HIGH, count),
                      Train(node, "fall", SWING_LOW, count))


def ring_figures(result: dict, trains: RingTrains, stages: int, vdd: float) -> RingFigures:
    """Figures over the measured periods, after the settling ones.

    Raises ShortWindow where a longer window may hold enough periods, and MeasureError where it cannot."""
    if "failed" in result:
        raise MeasureError(result["failed"])
    middle, charges = read_train(result, trains.middle, SUPPLIES)
    high, _ = read_train(result, trains.high, ())
    low, _ = read_train(result, trains.low, ())
    finals = read_finals(result)
    needed = trains.middle.count

    # not enough periods
    if len(middle) < needed:
        stuck = {node: level for node, level in finals.items() if SWING_LOW * vdd < level < SWING_HIGH * vdd}
        if len(stuck) == len(finals):
            shown = ", ".join(f"{level:.3f}" for level in sorted(stuck.values()))
            raise MeasureError(f"the ring settles at a mid level: every stage net ends between "
                               f"{SWING_LOW:.0%} and {SWING_HIGH:.0%} of the supply ({shown} V)")
        if not (len(middle) or len(high) or len(low)):
            raise MeasureError(f"the ring never oscillates: {trains.middle.node} never crosses "
                               f"{SWING_LOW:.0%}, {MIDDLE:.0%} or {SWING_HIGH:.0%} of the supply")
        raise ShortWindow(f"{len(middle)} rising crossings of {trains.middle.node} at {MIDDLE:.0%} in the window, "
                          f"{needed} needed for {SETTLING_PERIODS} settling and {MEASURED_PERIODS} measured periods")

    first, last = SETTLING_PERIODS, SETTLING_PERIODS + MEASURED_PERIODS
    measured = middle[first:last + 1]
    periods = np.diff(measured)

    # every measured period swings from rail to rail
    for k, (start, end) in enumerate(zip(measured[:-1], measured[1:])):
        for name, times, level in (("rise", high, SWING_HIGH), ("fall", low, SWING_LOW)):
            if not np.any((times >= start) & (times < end)):
                raise MeasureError(f"measured period {k + 1} ({start * 1e9:.4f} to {end * 1e9:.4f} ns) holds no "
                                   f"{name} of {trains.middle.node} through {level:.0%} of the supply, so the ring "
                                   "does not swing from rail to rail")

    # settled
    period = (measured[-1] - measured[0]) / MEASURED_PERIODS
    half = MEASURED_PERIODS // 2
    drift = (float(np.mean(periods[-half:])) - float(np.mean(periods[:half]))) / period
    if abs(drift) > DRIFT_PCT / 100:
        raise MeasureError(f"the periods still drift after {SETTLING_PERIODS} settling periods: the last "
                           f"{half} average {100 * drift:+.3f} % against the first {half} (bound {DRIFT_PCT} %)")

    # the supplies' charge over the whole measured periods
    delivered = -(charges[last] - charges[first])
    if not delivered > 0:
        raise MeasureError(f"the supplies deliver {delivered:.4g} C over the measured periods, not a positive charge")
    span = measured[-1] - measured[0]
    return RingFigures(period=float(period), frequency=float(1 / period),
                       current_per_stage=float(delivered / span / stages),
                       energy_per_cycle=float(vdd * delivered / MEASURED_PERIODS), periods=MEASURED_PERIODS,
                       drift=drift)


def read_train(result: dict, train: Train, sources) -> tuple[np.ndarray, np.ndarray]:
    """A train's crossing times, rising in time, and the summed running charge of `sources` at each."""
    trains = result.get("trains")
    record = trains.get(train.key) if isinstance(trains, dict) else None
    if not isinstance(record, dict):
        raise MeasureError(f"the result holds no crossing record of {train.key}")
    times = numbers(record.get("times"), f"crossing times of {train.key}")
    if len(times) > train.count:
        raise MeasureError(f"the crossing record of {train.key} holds {len(times)} times, more than the "
                           f"{train.count} asked for")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"the crossing times of {train.key} do not rise in time")
    total = np.zeros(len(times))
    held = record.get("charges")
    for source in sources:
        if not isinstance(held, dict) or source not in held:
            raise MeasureError(f"the crossing record of {train.key} holds no charge of {source}")
        charge = numbers(held[source], f"charges of {source} at {train.key}")
        if len(charge) != len(times):
            raise MeasureError(f"the crossing record of {train.key} holds {len(charge)} charges of {source} "
                               f"for {len(times)} crossings")
        total += charge
    return times, total


def read_finals(result: dict) -> dict[str, float]:
    finals = result.get("finals")
    if not isinstance(finals, dict) or not finals:
        raise MeasureError("the result holds no final levels of the stage nets")
    return {node: float(numbers([level], f"final level of {node}")[0]) for node, level in finals.items()}


def numbers(values, what: str) -> np.ndarray:
    if not isinstance(values, list) or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            for value in values):
        raise MeasureError(f"garbled {what}: {str(values)[:60]}")
    return np.asarray(values, dtype=float)
