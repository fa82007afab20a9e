import re
import subprocess

import numpy as np
import pytest

from dalint import arcs
from dalint.cell import cell_circuit
from dalint.measure.energy import toggle_energy, toggle_half, toggle_loads, toggle_point, toggle_raw
from dalint.measure.leakage import leakage_points, leakage_power
from dalint.spice.bench import standalone_deck
from dalint.spice.pool import Pool
from dalint.spice.ngspice import SPICEINIT

FJ = 1e-15
SLEW = 0.1e-9


def state_of(setup, pin, **levels):
    return arcs.State(tuple((other, levels[other]) for other in setup.cell.inputs if other != pin))


def toggle(setup, pin, state, slew, output, load, stretch=1.0, edges=4):
    loads = toggle_loads(setup, output, load)
    half = toggle_half(setup, pin, slew, loads)
    return toggle_point(setup, cell_circuit(setup), pin, state, slew, loads, half, edges=edges).stretched(stretch)


def simulate(setup, folder, toggles: dict):
    """Every named toggle point and the leakage of every vector, in one pool run."""
    leakage = leakage_points(setup)
    with Pool(2, folder) as pool:
        results = pool.run(list(toggles.values()) + leakage)
    vectors = arcs.static_vectors(setup.cell.inputs)
    leak = {vector: leakage_power(setup, vector, run) for vector, run in zip(vectors, results[len(toggles):])}
    runs = {}
    for (name, point), result in zip(toggles.items(), results):
        pin = next(source.pin for source in point.sources if source.half)
        state = arcs.State(tuple((other, int(round(source.v1 / setup.vdd)))
                                 for other, source in ((s.pin, s) for s in point.sources) if other != pin))
        runs[name] = (point, result, toggle_raw(setup, point, result, pin, state, name), pin, state)
    return runs, leak


@pytest.fixture(scope="module")
def clkinv(clkinv_setup, tmp_path_factory):
    setup = clkinv_setup
    state = arcs.State(())
    toggles = {"short": toggle(setup, "A", state, 0.2e-9, "Y", 60e-15),
               "long": toggle(setup, "A", state, 0.2e-9, "Y", 60e-15, stretch=2.0),
               "deck": toggle(setup, "A", state, SLEW, "Y", 30e-15)}
    return setup, *simulate(setup, tmp_path_factory.mktemp("clkinv_energy"), toggles)


@pytest.fixture(scope="module")
def nor4b(nor4b_setup, tmp_path_factory):
    setup = nor4b_setup
    held = state_of(setup, "B", A=0, C=0, D_N=0)
    switching = state_of(setup, "A", B=0, C=0, D_N=1)
    toggles = {"three pairs": toggle(setup, "B", held, SLEW, None, None, edges=6),
               "deck": toggle(setup, "B", held, SLEW, None, None),
               "short": toggle(setup, "A", switching, SLEW, "Y", 10e-15),
               "long": toggle(setup, "A", switching, SLEW, "Y", 10e-15, stretch=2.0)}
    return setup, *simulate(setup, tmp_path_factory.mktemp("nor4b_energy"), toggles)


def energies(setup, runs, name, leakage, edges):
    _, _, raw, pin, state = runs[name]
    return [toggle_energy(setup, raw, k, pin, state, leakage) for k in edges]


def test_two_window_lengths_give_one_internal_energy(clkinv):
    setup, runs, leakage = clkinv
    short, long = (energies(setup, runs, name, leakage, (2, 3)) for name in ("short", "long"))
    print("clkinv_8 recorded edges at two windows, fJ:", np.array([short, long]) / FJ)
    assert np.abs(np.subtract(short, long)).max() <= 0.05 * FJ


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as check:energy-window:sky130_fd_sc_hd__nor4b_4")
def test_two_window_lengths_give_one_internal_energy_through_a_stack(nor4b):
    """A Y fall leaves the PMOS stack's inner nodes to drain by subthreshold current, so the nwell keeps
    drawing a current that falls off roughly as 1/t and each doubling of the window adds about the same
    charge."""
    setup, runs, leakage = nor4b
    short, long = (energies(setup, runs, name, leakage, (2, 3)) for name in ("short", "long"))
    print("nor4b_4 A recorded edges at two windows, fJ:", np.array([short, long]) / FJ)
    assert np.abs(np.subtract(short, long)).max() <= 0.05 * FJ


def test_a_third_held_toggle_repeats_the_recorded_pair(nor4b):
    setup, runs, leakage = nor4b
    pairs = [energies(setup, runs, "three pairs", leakage, (2 * p, 2 * p + 1)) for p in range(3)]
    print("nor4b_4 B held pairs, fJ:", np.array(pairs) / FJ)
    assert np.abs(np.subtract(pairs[2], pairs[1])).max() <= 0.5 * FJ


def ngspice_meas(deck: str, folder) -> dict[str, float]:
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=300)
    values = dict(re.findall(r"^(m\d+_\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE))
    assert values, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("case", ["clkinv", "nor4b"])
def test_edge_energy_matches_a_standalone_deck(case, request, tmp_path):
    setup, runs, _ = request.getfixturevalue(case)
    point, _, raw, _, _ = runs["deck"]
    measured = ngspice_meas(standalone_deck(point), tmp_path)
    for k in range(4):
        charge = sum(measured[f"m{k + 1}_q_{source}"] - measured[f"m{k}_q_{source}"] for source in ("vpwr", "vpb"))
        standalone = -setup.vdd * charge
        print(case, k, raw["supply"][k] / FJ, standalone / FJ)
        assert raw["supply"][k] == pytest.approx(standalone, rel=0.005, abs=0.01 * FJ)


@pytest.fixture(scope="module")
def fa(fa_setup, tmp_path_factory):
    setup = fa_setup
    base = toggle_loads(setup, None, None)
    loads = {"SUM": 40e-15, "COUT": 25e-15}
    joint = state_of(setup, "A", B=1, CIN=0)
    toggles = {}
    for sum_load in (base["SUM"], loads["SUM"]):
        for cout_load in (base["COUT"], loads["COUT"]):
            chosen = {"SUM": sum_load, "COUT": cout_load}
            half = toggle_half(setup, "A", SLEW, chosen)
            toggles[(sum_load, cout_load)] = toggle_point(setup, cell_circuit(setup), "A", joint, SLEW, chosen, half)
    runs, leakage = simulate(setup, tmp_path_factory.mktemp("fa_energy"), toggles)
    return setup, runs, leakage, base, loads


def test_the_two_fa_groups_of_a_joint_state_add_up_to_the_event(fa):
    """SUM's group at its load plus COUT's at its own equals the event with both loads."""
    setup, runs, leakage, base, loads = fa
    for k in (2, 3):
        def internal(sum_load, cout_load):
            return energies(setup, runs, (sum_load, cout_load), leakage, (k,))[0]

        rest = internal(base["SUM"], base["COUT"])
        sum_group = internal(loads["SUM"], base["COUT"]) - rest / 2
        cout_group = internal(base["SUM"], loads["COUT"]) - rest / 2
        event = internal(loads["SUM"], loads["COUT"])
        print("fa_1 A at B=1 CIN=0, edge", k, "groups", sum_group / FJ, cout_group / FJ, "event", event / FJ)
        assert sum_group + cout_group == pytest.approx(event, rel=0.05, abs=0.5 * FJ)
