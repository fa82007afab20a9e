import json

import numpy as np
import pytest

from dalint import arcs
from dalint.cell import Limits
from dalint.characterise import CellResult, Table
from dalint.checks.gate import GateError, check_written, load_records
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.library import read_written
from dalint.liberty.read import read_cell

from conftest import library_of

CORNER = parse_corner("tt_025C_1v80")
LIMITS = Limits(5, 2)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    liberty = find_kit().liberty(CORNER.name)
    header = read_header(liberty, CORNER)
    cell = read_cell(liberty, "clkinv_8")
    arc = arcs.find_arcs(cell.inputs, {"Y": cell.pins["Y"].function})[0]
    index_1 = np.array([0.01, 0.1, 1.0]) * 1e-9
    index_2 = np.array([1.0, 10.0, 100.0]) * 1e-15
    result = CellResult(cell.name, CORNER.name)
    delay = 20e-12 + 0.3 * index_1[:, None] + 4000 * index_2[None, :] + 1e12 * index_1[:, None] * index_2[None, :]
    result.tables.append(Table(arc, "rise", index_1, index_2, delay, delay / 2, np.zeros((3, 3), int), 1.0))
    result.capacitance = {"A": {"rise": 20e-15, "fall": 18e-15}}
    return library_of(tmp_path_factory.mktemp("gate"), cell, header, result), header


def record(delay, slew):
    # a point in the last interval of both axes; the table is bilinear, so this is its exact value
    return dict(cell="sky130_fd_sc_hd__clkinv_8", table="Y/A/negative_unate/rise", output="Y", related_pin="A",
                sense="negative_unate", output_edge="fall",
                points=[dict(slew=0.5e-9, load=50e-15, delay=delay, slew_ngspice=slew)])


EXACT = 20e-12 + 0.3 * 0.5e-9 + 4000 * 50e-15 + 1e12 * 0.5e-9 * 50e-15


def test_written_table_passes_at_its_own_value(library):
    path, header = library
    (row,) = check_written(read_written(path, CORNER), [record(EXACT, EXACT / 2)], LIMITS, header)
    assert row["passed"]
    assert row["worst"]["ratio"] < 1e-5


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False)])
def test_written_table_just_inside_and_past_the_bound(library, share, passed):
    path, header = library
    (row,) = check_written(read_written(path, CORNER), [record(EXACT / (1 + share), EXACT / 2)], LIMITS, header)
    assert row["passed"] is passed


def test_missing_group_fails(library):
    path, header = library
    broken = record(EXACT, EXACT / 2)
    broken["related_pin"] = "B"
    with pytest.raises(GateError, match="timing group missing"):
        check_written(read_written(path, CORNER), [broken], LIMITS, header)


def test_record_file_must_be_whole(tmp_path):
    path = tmp_path / "unseen.json"
    with pytest.raises(GateError, match="missing"):
        load_records(path)
    path.write_text("{not json")
    with pytest.raises(GateError, match="not readable"):
        load_records(path)
    path.write_text(json.dumps({"tables": []}))
    with pytest.raises(GateError, match="library"):
        load_records(path)
    path.write_text(json.dumps({"tables": [], "library": "x.lib"}))
    with pytest.raises(GateError, match="no table"):
        load_records(path)
