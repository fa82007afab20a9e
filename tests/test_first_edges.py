from dataclasses import replace

import pytest

from conftest import extracted_setup
from dalint import arcs
from dalint.cell import cell_circuit, vector_of
from dalint.measure.energy import leakage_energy, toggle_half, toggle_loads, toggle_point, toggle_raw
from dalint.measure.leakage import leakage_points, leakage_power
from dalint.spice.pool import Pool

FJ = 1e-15
CORNERS = ("ff_n40C_1v76", "ff_n40C_1v95")
PIN = "C"
SLEW = 10e-12
STRETCHES = (1.0, 2.0)


def starting_high(point, pin):
    """The same toggle run with the pin high at the operating point, so that its first edge falls."""
    sources = tuple(replace(source, v1=source.v2, v2=source.v1) if source.pin == pin else source
                    for source in point.sources)
    settled = point.mark_targets[1], point.mark_targets[0]
    marks = tuple(settled[k % 2] for k in range(len(point.mark_targets)))
    return replace(point, sources=sources, targets=marks[-1], mark_targets=marks)


@pytest.fixture(scope="module", params=CORNERS)
def held(request, extracted_folder, tmp_path_factory):
    """nor4b_4 with C toggled and Y held low by A=1, B=0, D_N=1, from either level at the operating point,
    at the bench's half period and at twice that, with every output at its smallest load."""
    corner = request.param
    setup = extracted_setup(extracted_folder, "sky130_fd_sc_hd__nor4b_4", corner)
    state = arcs.State((("A", 1), ("B", 0), ("D_N", 1)))
    loads = toggle_loads(setup, None, None)
    low = toggle_point(setup, cell_circuit(setup), PIN, state, SLEW, loads, toggle_half(setup, PIN, SLEW, loads))
    runs = {}
    for stretch in STRETCHES:
        runs[("low", stretch)] = low.stretched(stretch)
        runs[("high", stretch)] = starting_high(low, PIN).stretched(stretch)
    leakage = leakage_points(setup)
    with Pool(2, tmp_path_factory.mktemp("first_edges")) as pool:
        results = pool.run(list(runs.values()) + leakage)
    vectors = arcs.static_vectors(setup.cell.inputs)
    power = {vector: leakage_power(setup, vector, run) for vector, run in zip(vectors, results[len(runs):])}

    # edge k of a run that starts at `level` goes from level (level + k) % 2 to the other one
    side = state.as_dict()
    energies = {}
    for (start, stretch), result in zip(runs, results):
        point = runs[(start, stretch)]
        raw = toggle_raw(setup, point, result, PIN, state, f"{start} {stretch}")
        level = 0 if start == "low" else 1
        values = []
        for k in range(len(raw["supply"])):
            before, after = (vector_of(setup, {**side, PIN: (level + k + step) % 2}) for step in (0, 1))
            begin, end = raw["marks"][k], raw["marks"][k + 1]
            spent = leakage_energy(power[before], power[after], begin, begin + raw["ramp"] / 2, end)
            values.append(raw["supply"][k] - raw["load"][k] - spent)
        energies[(start, stretch)] = values
        print(f"nor4b_4 C held at {corner}, from {start}, window x{stretch:g}, fJ:",
              [round(value / FJ, 3) for value in values])
    return energies


def test_starting_high_flips_only_the_toggled_pin(nor4b_setup):
    state = arcs.State((("B", 0), ("C", 0), ("D_N", 1)))
    loads = toggle_loads(nor4b_setup, None, None)
    low = toggle_point(nor4b_setup, cell_circuit(nor4b_setup), "A", state, SLEW, loads, 1e-9)
    high = starting_high(low, "A")
    for before, after in zip(low.sources, high.sources):
        if before.pin == "A":
            assert (after.v1, after.v2) == (before.v2, before.v1) and after.half == before.half
        else:
            assert after == before
    assert high.marks == low.marks
    # Y is high with A low, so each mark now expects the other level
    assert low.mark_targets[0] != low.mark_targets[1]
    assert high.mark_targets[:-1] == low.mark_targets[1:] and high.mark_targets[-1] == low.mark_targets[-2]
    assert high.targets == high.mark_targets[-1]


def test_held_repeated_pair_keeps_its_value_at_twice_the_window(held):
    for k in (2, 3):
        assert held[("low", 2.0)][k] == pytest.approx(held[("low", 1.0)][k], abs=0.05 * FJ)
    pair = held[("low", 1.0)][2] + held[("low", 1.0)][3]
    print(f"repeated pair {pair / FJ:.3f} fJ")


def test_first_fall_after_the_operating_point_keeps_drawing_with_the_window(held):
    """The first C fall from the operating point draws nwell current long after the edge, so its
    energy depends on the window. The first rise does not."""
    rise = [held[("low", stretch)][0] for stretch in STRETCHES]
    fall = [held[("high", stretch)][0] for stretch in STRETCHES]
    for stretch, first_rise, first_fall in zip(STRETCHES, rise, fall):
        print(f"window x{stretch:g}: first rise {first_rise / FJ:.3f} + first fall {first_fall / FJ:.3f} "
              f"= {(first_rise + first_fall) / FJ:.3f} fJ")
    assert rise[1] == pytest.approx(rise[0], abs=0.05 * FJ)
    assert fall[1] - fall[0] > 0.5 * FJ
    # the first fall also exceeds every repeated fall by more than the repeated pair's own sum
    assert fall[0] > held[("low", 1.0)][3] + 4 * FJ
