import subprocess
from pathlib import Path

import numpy as np
import pytest

from dalint import arcs
from dalint.characterise import CellResult, Table
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.read import read_cell
from dalint.liberty.write import header_text, templates_of, write_fragment, write_library

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__tt_025C_1v80.header.lib"
CORNER = parse_corner("tt_025C_1v80")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    kit = find_kit()
    liberty = kit.liberty(CORNER.name)
    header = read_header(liberty, CORNER)
    cell = read_cell(liberty, "clkinv_8")
    arc = arcs.find_arcs(cell.inputs, {"Y": cell.pins["Y"].function})[0]
    index_1 = np.array([0.01, 0.05, 0.3]) * 1e-9
    index_2 = np.array([1.0, 10.0, 100.0, 400.0]) * 1e-15
    result = CellResult(cell.name, CORNER.name)
    for edge, offset in (("rise", 0.0), ("fall", 3e-12)):
        delay = 10e-12 + offset + 0.2 * index_1[:, None] + 2000 * index_2[None, :]
        slew = 5e-12 + 0.1 * index_1[:, None] + 3000 * index_2[None, :]
        result.tables.append(Table(arc, edge, index_1, index_2, delay, slew, np.zeros(delay.shape, int), 1.0))
    result.capacitance = {"A": {"rise": 22e-15, "fall": 16e-15}}
    result.leakage = [(state, power) for state, power in zip(arcs.static_vectors(["A"]), (0.5e-12, 32e-12))]
    folder = tmp_path_factory.mktemp("lib")
    fragment = folder / "fragment.lib"
    write_fragment(fragment, cell, header, result)
    library = folder / f"dalint__{CORNER.name}.lib"
    write_library(library, header, f"dalint__{CORNER.name}", [fragment], templates_of([result]))
    return library, result, header


def test_written_values_read_back(written):
    library, result, header = written
    cell = read_cell(library, "clkinv_8")
    pin = cell.pins["A"]
    assert pin.rise_capacitance == pytest.approx(0.022, rel=1e-6, abs=0)
    assert pin.fall_capacitance == pytest.approx(0.016, rel=1e-6, abs=0)
    assert pin.capacitance == pytest.approx(0.019, rel=1e-6, abs=0)
    assert {leak.when: leak.value for leak in cell.leakage} == pytest.approx({"!A": 0.0005, "A": 0.032}, rel=1e-6, abs=0)
    assert cell.cell_leakage_power == pytest.approx(0.01625, rel=1e-6, abs=0)
    output = cell.pins["Y"]
    assert output.max_capacitance == pytest.approx(0.4, rel=1e-6, abs=0)
    (group,) = output.timing
    assert (group.related_pin, group.timing_sense) == ("A", "negative_unate")
    # the rise input edge makes the output fall
    fall = group.tables["cell_fall"]
    assert list(fall.index_1) == pytest.approx([0.01, 0.05, 0.3], rel=1e-6, abs=0)
    assert list(fall.index_2) == pytest.approx([0.001, 0.01, 0.1, 0.4], rel=1e-6, abs=0)
    assert fall.values[2, 3] == pytest.approx((10e-12 + 0.2 * 0.3e-9 + 2000 * 400e-15) * 1e9, rel=1e-6, abs=0)
    assert group.tables["cell_rise"].values[0, 0] == pytest.approx((13e-12 + 0.2 * 0.01e-9 + 2000e-15) * 1e9, rel=1e-6, abs=0)


def test_header_restated(written):
    library, _, header = written
    again = read_header(library, CORNER)
    for field in ("time_unit", "capacitance_unit", "leakage_unit", "slew_derate", "input_threshold_rise",
                  "slew_lower_fall", "slew_upper_rise", "voltage", "temperature"):
        assert getattr(again, field) == pytest.approx(getattr(header, field), rel=1e-6, abs=0), field
    assert np.allclose(again.driver_waveform.times, header.driver_waveform.times)


def test_header_in_other_units_restated(tmp_path):
    text = HEADER.read_text().replace("1.8000000000", "1800")
    for old, new in (('time_unit : "1ns"', 'time_unit : "10ps"'), ('voltage_unit : "1V"', 'voltage_unit : "1mV"'),
                     ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(10, "ff")')):
        assert text.count(old) == 1
        text = text.replace(old, new)
    kit = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    kit.write_text(text)
    header = read_header(kit, CORNER)
    assert (header.voltage, header.capacitance_unit) == (pytest.approx(1.8), pytest.approx(1e-14))

    written = tmp_path / f"dalint__{CORNER.name}.lib"
    written.write_text(header_text(header, f"dalint__{CORNER.name}", set()) + "}\n")
    again = read_header(written, CORNER)
    for field in ("time_unit", "capacitance_unit", "voltage_unit", "voltage", "nom_voltage"):
        assert getattr(again, field) == pytest.approx(getattr(header, field), rel=1e-6, abs=0), field
    assert dict(again.voltage_map) == pytest.approx(dict(header.voltage_map), rel=1e-6, abs=0)


def test_opensta_and_yosys_read_it(written):
    library, _, _ = written
    done = subprocess.run(["bash", "scripts/read_liberty.sh", str(library)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_close_index_points_stay_apart(tmp_path):
    # Neighbours apart in the eighth digit, as a refined grid can place them. OpenSTA holds an index in
    # single precision, so points much closer than this would merge there whatever we print.
    kit = find_kit()
    liberty = kit.liberty(CORNER.name)
    header = read_header(liberty, CORNER)
    cell = read_cell(liberty, "clkinv_8")
    arc = arcs.find_arcs(cell.inputs, {"Y": cell.pins["Y"].function})[0]
    index_1 = np.array([0.01, 0.0100000031, 0.3]) * 1e-9
    index_2 = np.array([1.0, 1.00000031, 100.0, 400.0]) * 1e-15
    delay = 10e-12 + 0.2 * index_1[:, None] + 2000 * index_2[None, :]
    result = CellResult(cell.name, CORNER.name)
    for edge in ("rise", "fall"):
        result.tables.append(Table(arc, edge, index_1, index_2, delay, delay / 2, np.zeros(delay.shape, int), 1.0))
    result.capacitance = {"A": {"rise": 22e-15, "fall": 16e-15}}
    fragment = tmp_path / "fragment.lib"
    write_fragment(fragment, cell, header, result)
    library = tmp_path / f"dalint__{CORNER.name}.lib"
    write_library(library, header, f"dalint__{CORNER.name}", [fragment], templates_of([result]))

    table = read_cell(library, "clkinv_8").pins["Y"].timing[0].tables["cell_rise"]
    assert table.index_1.tolist() == (index_1 / header.time_unit).tolist()
    assert table.index_2.tolist() == (index_2 / header.capacitance_unit).tolist()
    assert table.values.tolist() == (delay / header.time_unit).tolist()
    done = subprocess.run(["bash", "scripts/read_liberty.sh", str(library)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
