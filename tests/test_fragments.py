import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dalint import arcs
from dalint.characterise import CellResult, Table
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.read import read_cell
from dalint.liberty.parse import LibertyError
from dalint.liberty.write import power_templates_of, templates_of, write_fragment, write_library
from dalint.measure.energy import PowerGroup

ROOT = Path(__file__).resolve().parent.parent
CORNER = parse_corner("tt_025C_1v80")
SLEWS = np.array([0.01, 0.1, 1.0]) * 1e-9
LOADS = np.array([1.0, 10.0, 100.0]) * 1e-15
ENERGY_LOADS = np.array([1.0, 5.0, 10.0, 100.0]) * 1e-15


def result_of(cell):
    """Made-up timing, output energy on its own index and hidden energy of nor4b_4, A to Y and B held."""
    functions = {"Y": cell.pins["Y"].function}
    arc = next(arc for arc in arcs.find_arcs(cell.inputs, functions) if arc.related_pin == "A")
    result = CellResult(cell.name, CORNER.name)
    for edge in ("rise", "fall"):
        delay = 20e-12 + 0.3 * SLEWS[:, None] + 4000 * LOADS[None, :]
        result.tables.append(Table(arc, edge, SLEWS, LOADS, delay, delay / 2, np.zeros((3, 3), int), 1.0))
    result.capacitance = {pin: {"rise": 2e-15, "fall": 2e-15} for pin in cell.inputs}
    energy = (5 + 1e9 * SLEWS[:, None] + 1e14 * ENERGY_LOADS[None, :]) * 1e-15
    result.power = [PowerGroup("Y", "A", arc.states[0], {"rise": (SLEWS, ENERGY_LOADS, energy),
                                                         "fall": (SLEWS, ENERGY_LOADS, -energy / 2)})]
    held = arcs.holding_states(cell.inputs, functions)["B"][0]
    result.power.append(PowerGroup("B", None, held, {"rise": (SLEWS, None, np.array([-12.0, -11.0, -9.0]) * 1e-15),
                                                     "fall": (SLEWS, None, np.array([12.0, 12.5, 14.0]) * 1e-15)}))
    result.leakage = [(vector, 1e-12) for vector in arcs.static_vectors(cell.inputs)]
    return result


@pytest.fixture(scope="module")
def fragment(tmp_path_factory):
    liberty = find_kit().liberty(CORNER.name)
    cell = read_cell(liberty, "sky130_fd_sc_hd__nor4b_4")
    path = tmp_path_factory.mktemp("fragments") / f"{cell.name}.lib"
    write_fragment(path, cell, read_header(liberty, CORNER), result_of(cell))
    return path


def test_a_fragment_reads_alone_in_opensta_and_yosys(fragment):
    done = subprocess.run(["bash", str(ROOT / "scripts" / "read_liberty.sh"), str(fragment)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]


def template_names(text: str) -> set[str]:
    return set(re.findall(r'^    (?:lu_table_template|power_lut_template) \("(\w+)"\)', text, re.MULTILINE))


def test_a_fragment_holds_the_templates_its_tables_use_and_no_other(fragment):
    text = fragment.read_text()
    body = text[text.index('\n    cell ('):]
    tables = set(re.findall(r'^\s+(?:cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) '
                            r'\("(\w+)"\)', body, re.MULTILINE))
    assert tables == template_names(text) - {"driver_waveform_template"}
    assert {"delay_3x3", "energy_3x4", "hidden_3"} == tables
    assert 'library ("dalint__tt_025C_1v80__nor4b_4")' in text and "normalized_driver_waveform" in text


def test_the_library_holds_each_fragment_cell_as_written(fragment, tmp_path):
    liberty = find_kit().liberty(CORNER.name)
    cell = read_cell(liberty, "sky130_fd_sc_hd__nor4b_4")
    result = result_of(cell)
    library = tmp_path / "dalint__tt_025C_1v80.lib"
    write_library(library, read_header(liberty, CORNER), "dalint__tt_025C_1v80", [fragment], templates_of([result]),
                  power_templates_of([result]))
    text, whole = fragment.read_text(), library.read_text()
    assert text[text.index('\n    cell ('):] == whole[whole.index('\n    cell ('):]


@pytest.mark.parametrize("garble", ["no cell", "two cells", "missing"])
def test_a_fragment_that_is_not_one_cell_group_fails(fragment, tmp_path, garble):
    text = fragment.read_text()
    cell = text[text.index('\n    cell ('):text.rstrip().rindex('\n}')]
    path = tmp_path / "garbled.lib"
    if garble == "no cell":
        path.write_text(text.replace(cell, ""))
    elif garble == "two cells":
        path.write_text(text.replace(cell, cell + cell))
    with pytest.raises((LibertyError, OSError)):
        write_library(tmp_path / "library.lib", read_header(find_kit().liberty(CORNER.name), CORNER), "library",
                      [path], set())
