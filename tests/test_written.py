import json
import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dalint import arcs
from dalint.arcs import State
from dalint.characterise import CellResult, Table
from dalint.checks.gate import GateError, load_records
from dalint.checks.written import check_read_back, differences, header_digest
from dalint.cli import CRASHED, MISSED, PASSED, STOPPED, main
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import HeaderError, read_header
from dalint.liberty.library import read_written
from dalint.liberty.parse import LibertyError
from dalint.liberty.read import read_cell
from dalint.liberty.write import liberty_number, power_templates_of, templates_of, write_fragment, write_library
from dalint.measure.energy import PowerGroup

CORNER = parse_corner("tt_025C_1v80")
CASES = tomllib.loads((Path(__file__).parent / "cases" / "bad_input" / "written.toml").read_text())["case"]
CELL = "sky130_fd_sc_hd__clkinv_8"
SLEWS = np.array([0.01, 0.04, 0.15, 0.5]) * 1e-9
LOADS = np.array([1.0, 3.0, 10.0, 30.0, 100.0]) * 1e-15


def plane(a, b, c, d):
    """A bilinear surface, so the table gives its exact value anywhere inside the grid."""
    return lambda slew, load: a + b * slew + c * load + d * slew * load


DELAY = {"rise": plane(20e-12, 0.3, 4000, 1e12), "fall": plane(15e-12, 0.25, 3000, 0.8e12)}
ENERGY = {"rise": plane(2e-15, 1e-6, 0.1, 1e9), "fall": plane(1.5e-15, 2e-6, 0.05, 2e9)}
UNSEEN = [(0.3e-9, 50e-15), (0.02e-9, 2e-15)]


def make_build(folder: Path, repeat_power: bool = False) -> Path:
    """A build folder as dalint qa leaves it, for one clkinv_8 with tables made up from planes."""
    liberty = find_kit().liberty(CORNER.name)
    header = read_header(liberty, CORNER)
    cell = read_cell(liberty, CELL)
    arc = arcs.find_arcs(cell.inputs, {"Y": cell.pins["Y"].function})[0]
    result = CellResult(cell.name, CORNER.name)
    s, c = np.meshgrid(SLEWS, LOADS, indexing="ij")
    records = []
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        delay = DELAY[output_edge](s, c)
        result.tables.append(Table(arc, input_edge, SLEWS, LOADS, delay, delay / 2, np.zeros(delay.shape, int), 1.0))
        records.append(dict(cell=CELL, table=f"Y/A/negative_unate/{input_edge}", output="Y", related_pin="A",
                            sense="negative_unate", output_edge=output_edge,
                            points=[dict(slew=x, load=y, delay=DELAY[output_edge](x, y),
                                         slew_ngspice=DELAY[output_edge](x, y) / 2) for x, y in UNSEEN]))
    result.capacitance = {"A": {"rise": 20e-15, "fall": 18e-15}}
    result.leakage = [(State((("A", 0),)), 1.5 * header.leakage_unit), (State((("A", 1),)), 2.5 * header.leakage_unit)]
    result.power = [PowerGroup(pin="Y", related_pin="A", state=State(()),
                               tables={edge: (SLEWS, LOADS, ENERGY[edge](s, c)) for edge in ("rise", "fall")})]
    result.power *= 2 if repeat_power else 1
    power_records = [dict(cell=CELL, pin="Y", related_pin="A", when=None, edge=edge,
                          points=[dict(slew=x, load=y, energy=ENERGY[edge](x, y)) for x, y in UNSEEN])
                     for edge in ("rise", "fall")]

    name = f"dalint__{CORNER.name}"
    fragment = folder / "fragments" / CORNER.name / f"{CELL}.lib"
    written = dict(cells={CELL: write_fragment(fragment, cell, header, result)})
    library = folder / "lib" / CORNER.name / f"{name}.lib"
    write_library(library, header, name, [fragment], templates_of([result]), power_templates_of([result]))
    written["header_sha256"] = header_digest(library)
    record = folder / "reports" / CORNER.name / "unseen.json"
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps(dict(corner=CORNER.name, library=str(library.relative_to(folder)), tables=records,
                                      power=power_records, written=written)))
    return library


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    make_build(folder)
    return folder


def copy_build(build: Path, target: Path) -> tuple[Path, Path]:
    shutil.copytree(build, target)
    return (target / "lib" / CORNER.name / f"dalint__{CORNER.name}.lib",
            target / "reports" / CORNER.name / "unseen.json")


def edit_value(text: str, table: str, row: int, column: int, change) -> str:
    start = text.index(f"{table} (")
    opening = text.index("values(", start) + len("values(")
    closing = text.index(");", opening)
    rows = re.findall(r'"([^"]*)"', text[opening:closing])
    values = [[float(item) for item in line.split(",")] for line in rows]
    values[row][column] = change(values[row][column])
    body = ", \\\n                    ".join('"' + ", ".join(map(liberty_number, line)) + '"' for line in values)
    return text[:opening] + body + text[closing:]


def apply(case: dict, text: str) -> str:
    if "table" in case:
        change = (lambda value: value * case["times"]) if "times" in case else (lambda value: case["set"])
        return edit_value(text, case["table"], case["row"], case["column"], change)
    edited, count = re.subn(case["find"], case["replace"], text, count=1)
    assert count == 1, case["name"]
    return edited


# Read back

def test_untouched_library_reads_back_whole(build, tmp_path, capsys):
    library, record = copy_build(build, tmp_path / "untouched")
    assert check_read_back(read_written(library, CORNER), json.loads(record.read_text())["written"]) == []
    assert main(["check", "--build", str(library.parents[2])]) == PASSED
    out = capsys.readouterr().out
    assert "0 differences from what the run wrote" in out
    assert "2 timing tables, 0 miss" in out and "2 energy tables, 0 miss" in out


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_edited_library_fails_the_check(build, tmp_path, capsys, case):
    library, record = copy_build(build, tmp_path / "copy")
    library.write_text(apply(case, library.read_text()))
    problems = check_read_back(read_written(library, CORNER), json.loads(record.read_text())["written"])
    assert len(problems) == 1 and case["says"] in problems[0], problems
    assert str(library) in problems[0]

    # the command judges the library of the build folder it is given, not the one the run wrote
    assert main(["check", "--build", str(tmp_path / "copy")]) == MISSED
    out = capsys.readouterr().out
    assert case["says"] in out and str(library) in out


def test_copied_build_reads_its_own_library(build, tmp_path):
    library, record = copy_build(build, tmp_path / "moved")
    assert load_records(record)[1] == library


@pytest.mark.parametrize("name", ["/tmp/elsewhere.lib", "../other/dalint.lib"])
def test_record_naming_a_library_outside_the_build_fails(build, tmp_path, name):
    _, record = copy_build(build, tmp_path / "copy")
    data = json.loads(record.read_text())
    data["library"] = name
    record.write_text(json.dumps(data))
    with pytest.raises(GateError, match="not a path inside the build folder"):
        load_records(record)


@pytest.mark.parametrize("drop", ["written", "header_sha256", "cells"])
def test_record_without_its_written_section_fails(build, tmp_path, capsys, drop):
    _, record = copy_build(build, tmp_path / "copy")
    data = json.loads(record.read_text())
    if drop == "written":
        del data["written"]
    else:
        del data["written"][drop]
    record.write_text(json.dumps(data))
    assert main(["check", "--build", str(tmp_path / "copy")]) == STOPPED
    assert drop in capsys.readouterr().err


def test_library_missing_fails(build, tmp_path, capsys):
    library, _ = copy_build(build, tmp_path / "copy")
    library.unlink()
    assert main(["check", "--build", str(tmp_path / "copy")]) == STOPPED
    assert str(library) in capsys.readouterr().err


def test_cell_added_or_removed_is_reported(build, tmp_path):
    library, record = copy_build(build, tmp_path / "copy")
    written = json.loads(record.read_text())["written"]
    renamed = library.read_text().replace(f'cell ("{CELL}")', 'cell ("sky130_fd_sc_hd__clkinv_4")')
    library.write_text(renamed)
    problems = check_read_back(read_written(library, CORNER), written)
    assert any("clkinv_4 was not written by the run" in problem for problem in problems)
    assert any(f"cell {CELL} missing" in problem for problem in problems)


def test_group_written_twice_is_reported(tmp_path):
    library = make_build(tmp_path, repeat_power=True)
    record = tmp_path / "reports" / CORNER.name / "unseen.json"
    problems = check_read_back(read_written(library, CORNER), json.loads(record.read_text())["written"])
    assert any("internal_power A/rise_power given twice" in problem for problem in problems), problems


def test_state_group_condition_is_read_back(tmp_path):
    liberty = find_kit().liberty(CORNER.name)
    header = read_header(liberty, CORNER)
    cell = read_cell(liberty, "mux2_1")
    arc = next(arc for arc in arcs.find_arcs(cell.inputs, {"X": cell.pins["X"].function}) if arc.related_pin == "A0")
    assert len(arc.states) == 2
    s, c = np.meshgrid(SLEWS, LOADS, indexing="ij")
    result = CellResult(cell.name, CORNER.name)
    for input_edge, output_edge in (("rise", "rise"), ("fall", "fall")):
        delay = DELAY[output_edge](s, c)
        result.tables.append(Table(arc, input_edge, SLEWS, LOADS, delay, delay / 2, np.zeros(delay.shape, int), 1.0,
                                   state_delay=np.array([delay, 0.9 * delay]), state_slew=np.array([delay, delay]) / 2))
    result.capacitance = {pin: {"rise": 2e-15, "fall": 2e-15} for pin in cell.inputs}
    fragment = tmp_path / "mux2_1.lib"
    written = dict(cells={cell.name: write_fragment(fragment, cell, header, result)})
    library = tmp_path / "library.lib"
    write_library(library, header, "library", [fragment], templates_of([result]))
    written["header_sha256"] = header_digest(library)
    assert check_read_back(read_written(library, CORNER), written) == []

    library.write_text(library.read_text().replace("sdf_cond : \"A1 == 1'b0 && S == 1'b0\"",
                                                   "sdf_cond : \"A1 == 1'b1 && S == 1'b0\"", 1))
    problems = check_read_back(read_written(library, CORNER), written)
    assert len(problems) == 1 and "when !A1&!S/sdf_cond: reads \"A1 == 1'b1 && S == 1'b0\"" in problems[0], problems


# The one reading

def test_reading_holds_the_header_and_every_cell(build):
    library = read_written(build / "lib" / CORNER.name / f"dalint__{CORNER.name}.lib", CORNER)
    assert library.present and library.names == [CELL]
    assert library.cell("clkinv_8") is library.cell(CELL)
    assert repr(library.cell(CELL)) == repr(read_cell(library.path, CELL))
    assert repr(library.header) == repr(read_header(library.path, CORNER))
    assert library.header_group.kind == "library"


def raised(ask) -> Exception:
    with pytest.raises((HeaderError, LibertyError)) as error:
        ask()
    return error.value


@pytest.mark.parametrize("old, new", [("time_unit", "tim_unit"), ('values("', 'values("zz'),
                                      ('cell ("', 'cell ("x_')])
def test_reading_raises_the_error_of_the_reader_it_stands_for(build, tmp_path, old, new):
    library, _ = copy_build(build, tmp_path / "copy")
    library.write_text(library.read_text().replace(old, new, 1))
    written = read_written(library, CORNER)
    asked = [(lambda: written.header, lambda: read_header(library, CORNER)),
             (lambda: written.cell(CELL), lambda: read_cell(library, CELL))]
    failed = 0
    for reading, reader in asked:
        try:
            expected = reader()
        except (HeaderError, LibertyError) as error:
            failed += 1
            assert str(raised(reading)) == str(error) and str(library) in str(error)
        else:
            assert repr(reading()) == repr(expected)
    assert failed == 1


def test_reading_of_a_missing_or_empty_file(tmp_path):
    absent = read_written(tmp_path / "absent.lib", CORNER)
    assert not absent.present
    assert str(raised(lambda: absent.cell(CELL))) == str(raised(lambda: read_cell(absent.path, CELL)))
    assert "cannot read" in str(raised(lambda: absent.cell(CELL)))
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    assert str(raised(lambda: read_written(empty, CORNER).cell(CELL))) == f"{empty}: file is empty"


# Printing

@pytest.mark.parametrize("written, read, same", [
    (1.0, 1.0, True),
    (1.0, math.nextafter(1.0, 2.0), False),
    (math.nextafter(1.0, 2.0), 1.0, False),
    (-2.0, math.nextafter(-2.0, -3.0), False),
    (0.0, 0.0, True),
    (0.0, 1e-30, False),
    (float("nan"), 1.0, False),
])
def test_read_back_is_exact(written, read, same):
    assert (differences(dict(values=written), dict(values=read)) == []) is same


def test_printed_numbers_read_back_exactly():
    values = [1.0000005, 9.9999995, 1.2345675e-5, -3.33333333, 0.1 + 0.2, 1.774768, 1.7747683, 1e-300, 5e-324, 1e22]
    printed = [float(liberty_number(value)) for value in values]
    assert differences(dict(values=values), dict(values=printed)) == []


def test_whole_numbers_print_bare():
    assert [liberty_number(value) for value in (5.0, -40.0, 0.0, 100.0, 2.5)] == ["5", "-40", "0", "100", "2.5"]


def test_seven_digit_print_is_an_edit():
    value = 0.1 + 0.2
    problems = differences(dict(values=[value]), dict(values=[float(f"{value:.7g}")]))
    assert problems == ["values[0] reads 0.3, the run wrote 0.30000000000000004"]


def test_shape_change_is_a_difference():
    assert differences(dict(index_1=[1.0, 2.0], values=[1.0, 2.0]), dict(index_1=[1.0, 2.0, 3.0], values=[1.0, 2.0]))


# Exit codes

def test_unknown_corner_on_check_stops(tmp_path, capsys):
    assert main(["check", "--corner", "xx_025C", "--build", str(tmp_path)]) == STOPPED
    assert "xx_025C" in capsys.readouterr().err


def test_crash_has_its_own_exit_code(tmp_path, monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise ZeroDivisionError("planted in the test")

    monkeypatch.setattr("dalint.cli.run_qa", broken)
    assert main(["qa", "clkinv_8", "--build", str(tmp_path)]) == CRASHED
    err = capsys.readouterr().err
    assert "ZeroDivisionError" in err and "internal error" in err
    assert len({PASSED, MISSED, STOPPED, CRASHED}) == 4
