import numpy as np
import pytest

from dalint import causes

BOUND = 5.0


def flat(value, shape=(3, 3)):
    return np.full(shape, float(value))


# best match, in both orders

def test_best_match_takes_the_least_rms_in_either_order():
    near, far = flat(1.0), flat(4.0)
    assert causes.best_match({"A&B": near, "!A&B": far}) == ("A&B", 1.0)
    assert causes.best_match({"!A&B": far, "A&B": near}) == ("A&B", 1.0)
    assert causes.best_match({"A&B": far, "!A&B": near})[0] == "!A&B"


def test_best_match_needs_a_candidate():
    with pytest.raises(ValueError):
        causes.best_match({})


# rise and fall swapped

def test_swap_fires_when_both_crossed_comparisons_are_far_better():
    assert causes.swapped(flat(40), flat(1), flat(-30), flat(2), BOUND)


def test_swap_needs_both_edges():
    assert not causes.swapped(flat(40), flat(1), flat(-30), flat(-30), BOUND)
    assert not causes.swapped(flat(40), flat(40), flat(-30), flat(2), BOUND)


def test_swap_ratio_just_inside_and_past():
    straight = 20.0
    inside = causes.SWAP_RATIO * straight * 0.999
    past = causes.SWAP_RATIO * straight * 1.001
    assert causes.swapped(flat(straight), flat(inside), flat(straight), flat(inside), BOUND)
    assert not causes.swapped(flat(straight), flat(past), flat(straight), flat(inside), BOUND)
    assert not causes.swapped(flat(straight), flat(inside), flat(straight), flat(past), BOUND)


def test_swap_needs_an_error_beyond_the_bound():
    assert not causes.swapped(flat(BOUND), flat(0.1), flat(BOUND), flat(0.1), BOUND)
    assert causes.swapped(flat(BOUND * 1.001), flat(0.1), flat(BOUND), flat(0.1), BOUND)


# side state

def test_side_state_names_the_state_that_matches():
    states = {"!B&C": flat(0.5), "B&!C": flat(12.0)}
    assert causes.side_state(flat(12.0), states, BOUND) == "!B&C"
    assert causes.side_state(flat(12.0), dict(reversed(states.items())), BOUND) == "!B&C"


def test_side_state_picks_the_better_of_two_faster_states_in_either_order():
    states = {"!B&C": flat(1.0), "B&!C": flat(2.0)}
    assert causes.side_state(flat(12.0), states, BOUND) == "!B&C"
    states = {"!B&C": flat(2.0), "B&!C": flat(1.0)}
    assert causes.side_state(flat(12.0), states, BOUND) == "B&!C"


def test_side_state_ratio_just_inside_and_past():
    default = 10.0
    assert causes.side_state(flat(default), {"A": flat(causes.SIDE_STATE_RATIO * default * 0.999)}, BOUND) == "A"
    assert causes.side_state(flat(default), {"A": flat(causes.SIDE_STATE_RATIO * default * 1.001)}, BOUND) is None


def test_side_state_not_when_the_default_agrees():
    assert causes.side_state(flat(BOUND), {"A": flat(0.0)}, BOUND) is None
    assert causes.side_state(flat(BOUND * 1.001), {"A": flat(0.0)}, BOUND) == "A"


def test_side_state_not_without_states():
    assert causes.side_state(flat(40.0), {}, BOUND) is None


# history

def test_history_fires_where_the_periodic_table_matches_far_better():
    assert causes.history(flat(12.0), flat(0.5), BOUND)
    assert causes.history(flat(-12.0), flat(-0.5), BOUND)


def test_history_in_both_orders():
    near, far = flat(2.0), flat(12.0)
    assert causes.history(far, near, BOUND)
    assert not causes.history(near, far, BOUND)
    assert not causes.history(flat(12.0), flat(30.0), BOUND)


def test_history_ratio_just_inside_and_past():
    first_edge = 10.0
    assert causes.history(flat(first_edge), flat(causes.HISTORY_RATIO * first_edge * 0.999), BOUND)
    assert not causes.history(flat(first_edge), flat(causes.HISTORY_RATIO * first_edge * 1.001), BOUND)


def test_history_not_when_the_first_edge_agrees():
    assert not causes.history(flat(BOUND), flat(0.0), BOUND)
    assert causes.history(flat(BOUND * 1.001), flat(0.0), BOUND)


def test_history_weighs_the_whole_table_by_rms():
    # a periodic table that matches at most points but misses badly at one is no match
    periodic = flat(0.0)
    periodic[2, 2] = 40.0
    assert not causes.history(flat(12.0), periodic, BOUND)


def test_history_refuses_a_broken_table():
    assert not causes.history(flat(12.0), np.array([0.0, float("nan")]), BOUND)
    assert not causes.history(flat(12.0), np.array([0.0, float("inf")]), BOUND)
    assert not causes.history(np.array([12.0, float("nan")]), flat(0.0), BOUND)


# when mismatch

def agree(shipped, measured):
    return abs(shipped - measured) <= 0.05 * abs(measured)


def test_when_mismatch_names_the_vector_that_matches():
    measured = {"!A": 1.0, "A": 10.0}
    assert causes.when_mismatch(10.2, "!A", measured, agree) == "A"
    assert causes.when_mismatch(1.02, "!A", measured, agree) is None


def test_when_mismatch_picks_the_nearer_vector_in_either_order():
    assert causes.when_mismatch(10.0, "X", {"X": 1.0, "P": 10.3, "Q": 9.9}, agree) == "Q"
    assert causes.when_mismatch(10.0, "X", {"X": 1.0, "P": 9.9, "Q": 10.3}, agree) == "P"


def test_when_mismatch_just_inside_and_past_the_bound():
    measured = {"!A": 1.0, "A": 10.0}
    assert causes.when_mismatch(10.0 * 1.0499, "!A", measured, agree) == "A"
    assert causes.when_mismatch(10.0 * 1.0501, "!A", measured, agree) is None


# device models

def test_device_models_one_sign_and_similar_percent():
    assert causes.device_models([12.0, 15.0, 20.0])
    assert causes.device_models([-12.0, -15.0, -20.0])
    assert not causes.device_models([12.0, -15.0, 20.0])
    assert not causes.device_models([0.0, 5.0, 6.0])


def test_device_models_spread_just_inside_and_past():
    spread = causes.MODEL_SPREAD_PCT
    assert causes.device_models([10.0, 10.0 + spread * 0.999])
    assert not causes.device_models([10.0, 10.0 + spread * 1.001])


def test_device_models_refuses_an_empty_or_broken_table():
    assert not causes.device_models([])
    assert not causes.device_models([10.0, float("nan")])
    assert not causes.device_models([10.0, float("inf")])


# power convention

VDD = 1.8
LOADS = np.array([0.5e-15, 2e-15, 8e-15, 30e-15])
HALF = LOADS * VDD ** 2 / 2


def test_convention_fires_on_an_offset_of_half_the_load_energy():
    internal = np.array([[1e-15, 2e-15, 3e-15, 5e-15], [2e-15, 3e-15, 4e-15, 6e-15]])
    assert causes.power_convention(LOADS, internal * 0 + HALF, internal * 0 - HALF, VDD) == (True, True)
    assert causes.convention_ratios(LOADS, np.vstack([HALF, HALF]), np.vstack([-HALF, -HALF]), VDD) == \
        pytest.approx((1.0, 1.0))


def test_convention_does_not_fire_on_equal_tables_or_on_whole_load_energy():
    zero = np.zeros((2, 4))
    assert causes.power_convention(LOADS, zero, zero, VDD) == (False, False)
    assert causes.power_convention(LOADS, np.vstack([2 * HALF] * 2), np.vstack([-2 * HALF] * 2), VDD) == \
        (False, False)


def test_convention_is_judged_per_edge_with_its_own_sign():
    assert causes.power_convention(LOADS, np.vstack([HALF] * 2), np.zeros((2, 4)), VDD) == (True, False)
    assert causes.power_convention(LOADS, np.zeros((2, 4)), np.vstack([-HALF] * 2), VDD) == (False, True)
    assert causes.power_convention(LOADS, np.vstack([-HALF] * 2), np.vstack([HALF] * 2), VDD) == (False, False)


def test_convention_tolerance_just_inside_and_past():
    for factor, fires in ((1 + causes.CONVENTION_TOLERANCE * 0.99, True), (1 + causes.CONVENTION_TOLERANCE * 1.01, False),
                          (1 - causes.CONVENTION_TOLERANCE * 0.99, True), (1 - causes.CONVENTION_TOLERANCE * 1.01, False)):
        assert causes.power_convention(LOADS, np.vstack([factor * HALF] * 2), np.vstack([-HALF] * 2), VDD) == \
            (fires, True)
        assert causes.power_convention(LOADS, np.vstack([HALF] * 2), np.vstack([-factor * HALF] * 2), VDD) == \
            (True, fires)


def test_convention_needs_two_loads():
    assert causes.power_convention(LOADS[:1], np.array([[HALF[0]]]), np.array([[-HALF[0]]]), VDD) == (False, False)
