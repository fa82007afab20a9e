"""Output internal energy of committed libraries between their grid points, against our own toggle runs."""

import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import extracted_setup
from dalint import arcs
from dalint.cell import cell_circuit
from dalint.chain import parse_state
from dalint.checks.power import check_power_written
from dalint.liberty.header import read_header
from dalint.liberty.library import read_written
from dalint.measure.energy import toggle_at, toggle_energy, toggle_raw
from dalint.measure.leakage import leakage_points, leakage_power
from dalint.spice.pool import Pool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "energy" / "cases.toml"
KEYS = {"name", "corner", "library", "cell", "pin", "output", "state", "edge", "slew_ps", "load_ff"}


def read_cases() -> list[dict]:
    rows = tomllib.loads(CASES.read_text())["case"]
    for row in rows:
        assert set(row) == KEYS, f"{row.get('name')}: keys {sorted(set(row) ^ KEYS)}"
    return rows


@pytest.fixture(scope="module")
def setups(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy-rows")
    made = {}

    def setup_of(cell: str, corner: str, library: Path):
        if (cell, corner, library) not in made:
            setup = extracted_setup(folder, f"sky130_fd_sc_hd__{cell}", corner)
            # the bench drives the input edge that the library's tables were measured with
            waveform = read_header(library, setup.corner).driver_waveform
            made[(cell, corner, library)] = replace(setup, header=replace(setup.header, driver_waveform=waveform))
        return made[(cell, corner, library)]

    return setup_of


@pytest.mark.parametrize("case", read_cases(), ids=lambda case: case["name"])
def test_output_energy_between_grid_points_within_bound(case, setups, tmp_path):
    library = ROOT / case["library"]
    setup = setups(case["cell"], case["corner"], library)
    pin, output = case["pin"], case["output"]
    state = arcs.State(tuple(sorted(parse_state(case["state"]).items())))
    arc = next(arc for arc in setup.arcs if arc.related_pin == pin and arc.output == output and state in arc.states)
    input_edge = next(edge for edge in ("rise", "fall") if arc.output_edge(edge) == case["edge"])
    written = read_written(library, setup.corner)
    # the pin-charge groups (related_pin on the pin) book the driver's charge, which no output table holds
    own = [group for group in written.cell(setup.cell.name).pins[pin].internal_power if group.related_pin is None
           and (group.when is None or arcs.when_holds(group.when, {p: bool(v) for p, v in state.as_dict().items()}))]
    assert not own, f"{case['name']}: the input pin's own groups hold in this state, which this test does not add"

    slew, load = case["slew_ps"] * 1e-12, case["load_ff"] * 1e-15
    point = toggle_at(setup, cell_circuit(setup), pin, state, slew, output, load, 1.0)
    vectors = arcs.static_vectors(setup.cell.inputs)
    with Pool(2, tmp_path) as pool:
        results = pool.run([point] + leakage_points(setup))
    leakage = {vector: leakage_power(setup, vector, run) for vector, run in zip(vectors, results[1:], strict=True)}
    raw = toggle_raw(setup, point, results[0], pin, state, case["name"])
    # the recorded pair: edge 2 follows a rise of the pin, edge 3 a fall
    energy = toggle_energy(setup, raw, 2 if input_edge == "rise" else 3, pin, state, leakage)

    record = dict(cell=setup.cell.name, pin=output, related_pin=pin, when=state.when or None, edge=case["edge"],
                  points=[dict(slew=slew, load=load, energy=energy)])
    (row,) = check_power_written(written, [record], setup.header)
    worst = row["worst"]
    print(f"{case['name']}: ngspice {worst['ngspice'] * 1e15:.3f} fJ, table {worst['table'] * 1e15:.3f} fJ, "
          f"{worst['error_fj']:+.3f} fJ ({worst['ratio']:.3f} of the bound)")
    assert row["passed"], (f"{case['name']}: table {worst['table'] * 1e15:.3f} fJ against ngspice "
                           f"{worst['ngspice'] * 1e15:.3f} fJ, {worst['error_fj']:+.3f} fJ, "
                           f"{worst['ratio']:.3f} of the bound")
