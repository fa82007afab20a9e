from types import SimpleNamespace

import numpy as np
import pytest

from dalint.cell import Limits, other
from dalint.checks.capacitance import check_capacitance
from dalint.checks.gate import GateError
from dalint.measure import MeasureError
from dalint.measure.capacitance import (CALIBRATION_LOADS, calibration_curves, edge_delay,
                                        matched_capacitance, pin_charge)
from dalint.measure.timing import TripPoints, delay_and_slew, probes, trip_points
from dalint.spice.bench import Load, Point
from dalint.spice.session import crossing, integral
from dalint.unseen import UNSEEN_PER_TABLE, judge, unseen_draw


def header(derate):
    return SimpleNamespace(
        input_threshold_rise=0.5, input_threshold_fall=0.5, output_threshold_rise=0.5, output_threshold_fall=0.5,
        slew_lower_rise=0.3, slew_lower_fall=0.3, slew_upper_rise=0.7, slew_upper_fall=0.7, slew_derate=derate)


def raw(trips, related, output, input_edge, output_edge, times):
    keys = [probe.key for probe in probes(related, output, input_edge, output_edge, trips)]
    return {"crossings": dict(zip(keys, times))}


# Trip points

def test_trip_points_follow_output_edge():
    trips = trip_points(header(0.6), "rise", "fall")
    assert trips == TripPoints(input=0.5, output=0.5, lower=0.3, upper=0.7, derate=0.6)


def test_slew_divides_by_derate():
    trips = trip_points(header(0.6), "rise", "fall")
    # falling output: 70 % at 130 ps, 50 % at 150 ps, 30 % at 190 ps; input 50 % at 100 ps
    result = raw(trips, "A", "Y", "rise", "fall", [100e-12, 150e-12, 190e-12, 130e-12])
    delay, slew = delay_and_slew(result, "A", "Y", "rise", "fall", trips)
    assert delay == pytest.approx(50e-12, rel=1e-6, abs=0)
    assert slew == pytest.approx(60e-12 / 0.6, rel=1e-6, abs=0)


def test_missing_crossing_fails():
    trips = trip_points(header(1.0), "rise", "rise")
    result = raw(trips, "A", "Y", "rise", "rise", [100e-12, None, 190e-12, 130e-12])
    with pytest.raises(MeasureError, match="never crosses"):
        delay_and_slew(result, "A", "Y", "rise", "rise", trips)


def test_failed_result_fails():
    trips = trip_points(header(1.0), "rise", "rise")
    with pytest.raises(MeasureError):
        delay_and_slew({"failed": "no crossing"}, "A", "Y", "rise", "rise", trips)


def test_crossing_interpolates_and_keeps_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.2, 1.8])
    assert crossing(time, wave, 0.5, "rise") == pytest.approx(0.5, rel=1e-6, abs=0)
    assert crossing(time, wave, 0.5, "fall") == pytest.approx(1.0 + 0.5 / 0.8, rel=1e-6, abs=0)
    assert crossing(time, wave, 1.9, "rise") is None
    with pytest.raises(ValueError):
        crossing(time, wave, 0.5, "up")


def test_integral_of_ramp():
    time = np.linspace(0, 2e-9, 11)
    assert integral(time, 1e-3 * time / 2e-9) == pytest.approx(1e-12, rel=1e-6, abs=0)


# Gate

LIMITS = Limits(arc_error_pct=5, arc_error_ps=2)


def test_tolerance_takes_the_larger():
    assert LIMITS.tolerance(100e-12) == pytest.approx(5e-12, rel=1e-6, abs=0)
    assert LIMITS.tolerance(10e-12) == pytest.approx(2e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("error, passed", [(0.0499, True), (0.0501, False)])
def test_gate_percent_limit(error, passed):
    reference = [1e-9]
    gate = judge(LIMITS, [reference[0] * (1 + error)], [reference[0]], [(0.1e-9, 1e-15)], reference, reference)
    assert gate.passed is passed


@pytest.mark.parametrize("error, passed", [(1.99e-12, True), (2.01e-12, False)])
def test_gate_picosecond_limit(error, passed):
    reference = [20e-12]
    gate = judge(LIMITS, [reference[0]], [reference[0] - error], [(0.1e-9, 1e-15)], reference, reference)
    assert gate.passed is passed


@pytest.mark.parametrize("order", [0, 1])
def test_gate_picks_the_worst_in_either_order(order):
    draw = [(1e-10, 1e-15), (2e-10, 2e-15)]
    reference = [100e-12, 100e-12]
    table = [103e-12, 108e-12] if order == 0 else [108e-12, 103e-12]
    gate = judge(LIMITS, table, reference, draw, reference, reference)
    assert not gate.passed
    assert gate.worst["error_ps"] == pytest.approx(8.0, rel=1e-6, abs=0)
    assert gate.worst["slew"] == draw[1 - order][0]


def test_gate_refuses_nan_and_empty():
    with pytest.raises(MeasureError):
        judge(LIMITS, [np.nan], [1e-12], [(1e-10, 1e-15)], [1e-12], [1e-12])
    with pytest.raises(MeasureError):
        judge(LIMITS, [], [], [], [], [])


# Unseen draw

SLEW_INDEX = np.array([0.01, 0.05, 0.2, 0.6, 1.5]) * 1e-9
LOAD_INDEX = np.array([0.5, 2.0, 8.0, 30.0]) * 1e-15


def interval(index, value):
    """The interval a value lies strictly inside, or None on a grid value or outside the index."""
    for k in range(len(index) - 1):
        if index[k] < value < index[k + 1]:
            return k
    return None


@pytest.mark.parametrize("name", [f"nokit_1/tt_025C_1v80/Y/A/negative_unate/{edge}" for edge in ("rise", "fall")]
                         + [f"nokit_2/tt_025C_1v80/X/B/positive_unate/{edge}" for edge in ("rise", "fall")])
def test_unseen_draw_is_four_points_off_the_grid_three_in_a_last_interval(name):
    draw = unseen_draw(name, SLEW_INDEX, LOAD_INDEX)
    assert len(draw) == UNSEEN_PER_TABLE == 4
    intervals = [(interval(SLEW_INDEX, x), interval(LOAD_INDEX, y)) for x, y in draw]
    assert all(i is not None and j is not None for i, j in intervals), draw
    last = [i == len(SLEW_INDEX) - 2 or j == len(LOAD_INDEX) - 2 for i, j in intervals]
    assert all(last[:3]), intervals


# Capacitance

class Written:
    """A written library of one cell with one pin, as check_capacitance reads it."""

    def __init__(self, rise, fall):
        pin = SimpleNamespace(rise_capacitance=rise, fall_capacitance=fall)
        self.cells = {"cell": SimpleNamespace(pins={"A": pin})}

    def cell(self, name):
        return self.cells[name]


UNITS = SimpleNamespace(capacitance_unit=1e-12)
LOADS = {"rise": 10e-15, "fall": 12e-15}
DELAYS = {"rise": 80e-12, "fall": 60e-12}


def record(second, loads=LOADS, delays=DELAYS):
    return dict(cell="cell", pin="A", loads=dict(loads), values=dict(delays), second=dict(second))


def check(written, second, **keys):
    return check_capacitance(Written(written["rise"] * 1e12, written["fall"] * 1e12), [record(second, **keys)],
                             UNITS)[0]


@pytest.mark.parametrize("share, passed", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_check_limit(share, passed, edge, sign):
    second = dict(DELAYS)
    second[edge] = DELAYS[edge] * (1 + sign * share)
    assert check(LOADS, second)["passed"] is passed


def test_capacitance_check_catches_a_factor_of_two_and_a_swapped_edge():
    assert not check({"rise": 20e-15, "fall": 24e-15}, DELAYS)["passed"]
    assert not check({"rise": 5e-15, "fall": 6e-15}, DELAYS)["passed"]
    swapped = check({"rise": 12e-15, "fall": 10e-15}, DELAYS)
    assert not swapped["passed"] and len(swapped["problems"]) == 2


def test_capacitance_check_judges_each_edge_with_either_order_of_figures():
    # the second run is faster than the pin on one edge and slower on the other, in both orders
    assert not check(LOADS, {"rise": 80e-12 * 1.02, "fall": 60e-12 * 0.995})["passed"]
    assert not check(LOADS, {"rise": 80e-12 * 0.995, "fall": 60e-12 * 1.02})["passed"]
    assert check(LOADS, {"rise": 80e-12 * 1.005, "fall": 60e-12 * 0.995})["passed"]


@pytest.mark.parametrize("second", [{"rise": 80e-12}, {"rise": 80e-12, "fall": float("nan")},
                                    {"rise": 80e-12, "fall": 0.0}, {"rise": 80e-12, "fall": "x"}])
def test_capacitance_check_refuses_garbled_records(second):
    with pytest.raises(GateError):
        check(LOADS, second)


def test_capacitance_check_refuses_a_missing_pin_or_edge():
    with pytest.raises(GateError, match="no fall_capacitance"):
        check_capacitance(Written(0.01, None), [record(DELAYS)], UNITS)
    with pytest.raises(GateError, match="missing"):
        check_capacitance(Written(0.01, 0.012), [dict(record(DELAYS), pin="B")], UNITS)


def test_pin_charge_over_swing():
    assert pin_charge({"charges": {"Vq_A": -36e-15}}, "Vq_A", 1.8, "A") == pytest.approx(20e-15, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="no charge"):
        pin_charge({"charges": {"VA": 1e-15}}, "Vq_A", 1.8, "A")
    with pytest.raises(MeasureError, match="no charge"):
        pin_charge({"charges": {"Vq_A": float("nan")}}, "Vq_A", 1.8, "A")
    with pytest.raises(MeasureError, match="not settled"):
        pin_charge({"failed": "Y not settled"}, "Vq_A", 1.8, "A")


def test_delay_matching_interpolates_inside_the_curve_only():
    curve = (np.array([10e-12, 20e-12, 40e-12]), np.array([1e-15, 3e-15, 7e-15]))
    assert matched_capacitance(30e-12, curve, "A") == pytest.approx(5e-15, rel=1e-12, abs=0)
    assert matched_capacitance(40e-12, curve, "A") == pytest.approx(7e-15, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="outside"):
        matched_capacitance(40.1e-12, curve, "A")
    with pytest.raises(MeasureError, match="outside"):
        matched_capacitance(9.9e-12, curve, "A")


# inv_1 calibration

def calibration(delays):
    """Points and raw results of both edges at the pin, with the given delays at every load."""
    trips = trip_points(header(1.0), "rise", "rise")
    points, results = {}, {}
    for pin_edge in ("rise", "fall"):
        edge_probes = probes("in", "pin", other(pin_edge), pin_edge, trips)[:2]
        points[pin_edge] = [Point(circuit=None, sources=(), loads=(Load("pin", float(load)),), analysis="tran",
                                  probes=edge_probes) for load in CALIBRATION_LOADS]
        results[pin_edge] = [{"crossings": {edge_probes[0].key: 60e-12, edge_probes[1].key: 60e-12 + delay}}
                             for delay in delays[pin_edge]]
    return points, results


RISING = [20e-12 + 2e3 * float(load) for load in CALIBRATION_LOADS]


def test_calibration_curve_rising_with_load():
    points, results = calibration({"rise": RISING, "fall": RISING})
    curves = calibration_curves(points, results)
    for pin_edge in ("rise", "fall"):
        delays, loads = curves[pin_edge]
        assert delays == pytest.approx(RISING, rel=1e-9, abs=0)
        assert np.array_equal(loads, CALIBRATION_LOADS)


@pytest.mark.parametrize("change", ["equal", "falling"])
def test_calibration_curve_must_grow(change):
    delays = list(RISING)
    delays[6] = delays[5] if change == "equal" else delays[5] - 1e-12
    points, results = calibration({"rise": RISING, "fall": delays})
    measured = [edge_delay(point, result, "test") for point, result in zip(points["fall"], results["fall"])]
    if change == "equal":
        assert measured[6] == measured[5]
    else:
        assert measured[6] < measured[5]
    with pytest.raises(MeasureError, match="does not grow"):
        calibration_curves(points, results)

