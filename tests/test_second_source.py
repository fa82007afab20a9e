import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import sample_with_left_out
from dalint import report as report_module
from dalint.checks import findings as second
from dalint.checks.findings import failure_text, second_source, worst_rows
from dalint.cli import MISSED, PASSED, main
from dalint.findings import Bounds, Finding, Units, cell_findings
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.read import read_cell

ROOT = Path(__file__).resolve().parent.parent
CORNER = parse_corner("tt_025C_1v80")
# xnor3_1 is left out of the committed sample, and these tests need it beside the written cells
SAMPLE = sample_with_left_out()
CASES = Path(__file__).parent / "cases" / "findings"
CELLS = ("clkinv_8", "xnor3_1", "nor4b_4")

# ns, pF, pJ and nW, as both case files are printed
CASE_UNITS = Units(1e-9, 1e-12, 1e-12, 1e-9)

# every kind the committed library holds, as the report labels them
SAMPLE_KINDS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_power (output internal energy)", "fall_power (output internal energy)", "rise_power+fall_power",
                "rise_power (hidden energy)", "fall_power (hidden energy)", "leakage_power", "cell_leakage_power",
                "capacitance", "rise_capacitance", "fall_capacitance"}


@pytest.fixture(scope="module")
def kit_file():
    return find_kit().liberty(CORNER.name)


@pytest.fixture(scope="module")
def units(kit_file):
    return Units.of(read_header(kit_file, CORNER)), Units.of(read_header(SAMPLE, CORNER))


@pytest.fixture(scope="module")
def rows(kit_file, units):
    """Findings of the committed sample library against the kit file."""
    found = []
    for name in CELLS:
        found += cell_findings(read_cell(kit_file, name), read_cell(SAMPLE, name), *units, Bounds(5, 2e-12, 1.8),
                               str(kit_file)).rows
    return found


@pytest.fixture(scope="module")
def picked(rows):
    return worst_rows(rows)


def check(rows, units, shipped, library=SAMPLE):
    return second_source(rows, shipped, library, *units)


def first(rows, **fields) -> Finding:
    return next(row for row in rows if row.compared and all(getattr(row, name) == value
                                                           for name, value in fields.items()))


# The sample

def test_every_kind_of_the_sample_passes(kit_file, units, rows):
    results = check(rows, units, kit_file)
    assert {result["label"] for result in results} == SAMPLE_KINDS
    for result in results:
        assert result["passed"], failure_text(result)
        assert result["reason"] == ""
        assert result["file"] == pytest.approx(result["shipped"], rel=1e-9)
        assert result["library"] == pytest.approx(result["measured"], rel=1e-9)


@pytest.mark.parametrize("name, side", [("raw_shipped", "kit file"), ("measured", "our library")])
def test_a_value_off_by_two_fails(kit_file, units, picked, name, side):
    results = check([replace(row, **{name: 2 * getattr(row, name)}) for row in picked], units, kit_file)
    assert len(results) == len(picked)
    for result in results:
        assert not result["passed"], result["label"]
        assert side in result["reason"]


def test_positions_swapped_or_in_the_wrong_row_fail(kit_file, units, rows):
    row = first(rows, cell="sky130_fd_sc_hd__xnor3_1", table="cell_rise", position=(2, 5))
    i, j = row.position
    for position in ((j, i), (i + 1, j)):
        result, = check([replace(row, position=position)], units, kit_file)
        assert not result["passed"]
        assert "kit file" in result["reason"] and "index_1" in result["reason"]


@pytest.mark.parametrize("table, sense, fields, message", [
    ("cell_rise", "positive_unate", dict(related_pin="Q"), "no timing group with related_pin Q"),
    ("cell_fall", "positive_unate", dict(when="A&B"), "kit file: "),
    ("rise_power", "", dict(related_pin="Q"), "no internal_power group with related_pin Q"),
    ("leakage_power", "", dict(when="A&B&!A"), "no leakage_power group with when A&B&!A"),
    ("capacitance", "", dict(pin="Q"), "no pin Q"),
    ("cell_rise", "positive_unate", dict(ours_when=("!A&!B",)), "our library: "),
    ("fall_transition", "positive_unate", dict(ours_when=()), "the row names no group of ours"),
])
def test_a_group_that_is_not_there_fails(kit_file, units, rows, table, sense, fields, message):
    row = first(rows, cell="sky130_fd_sc_hd__xnor3_1", table=table, sense=sense)
    result, = check([replace(row, **fields)], units, kit_file)
    assert not result["passed"]
    assert message in result["reason"]


def test_when_is_a_set_of_literals(kit_file, units, rows):
    # The shipped group has no when, so findings names the state of ours that matches it best.
    row = first(rows, cell="sky130_fd_sc_hd__xnor3_1", table="cell_rise", related_pin="C", sense="positive_unate")
    assert "&" in row.best_state
    for when in (row.best_state, " & ".join(reversed(row.best_state.split("&")))):
        result, = check([replace(row, ours_when=(when,), measured=row.best_value)], units, kit_file)
        assert result["passed"], failure_text(result)


def test_a_garbled_value_fails(tmp_path, kit_file, units, rows):
    row = first(rows, cell="sky130_fd_sc_hd__clkinv_8", table="cell_rise", position=(0, 0))
    text = SAMPLE.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__clkinv_8")')
    opening = text.index('values("', text.index("cell_rise (", start)) + len('values("')
    library = tmp_path / SAMPLE.name
    library.write_text(text[:opening] + "0.01x" + text[opening:])
    result, = check([row], units, kit_file, library)
    assert not result["passed"]
    assert "our library" in result["reason"] and "garbled number" in result["reason"]

    row = first(rows, cell="sky130_fd_sc_hd__clkinv_8", table="leakage_power", when="A")
    shipped = tmp_path / "shipped.lib"
    shutil.copyfile(kit_file, shipped)
    text = shipped.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__clkinv_8")')
    edited, count = re.subn(r"value : 0\.0094544000;", "value : 0.0094544OOO;", text[start:], count=1)
    assert count == 1
    shipped.write_text(text[:start] + edited)
    result, = check([row], units, shipped)
    assert not result["passed"]
    assert "kit file" in result["reason"] and "garbled" in result["reason"]


def test_a_missing_file_fails_every_row(tmp_path, units, picked):
    results = check(picked, units, tmp_path / "nokit.lib")
    assert len(results) == len(picked)
    assert all(not result["passed"] and "cannot read the kit file" in result["reason"] for result in results)


# The pick

def finding(shipped: float, measured: float, position=(0, 0)) -> Finding:
    return Finding(cell="sky130_fd_sc_hd__clkinv_8", pin="Y", related_pin="A", sense="negative_unate", when="",
                   table="cell_rise", kind="cell_rise", quantity="time", position=position, shipped=shipped,
                   measured=measured, raw_shipped=shipped, ours_when=("",))


def test_the_worst_row_is_picked_in_either_order():
    small, large = finding(105e-12, 100e-12), finding(80e-12, 100e-12, (1, 1))
    assert worst_rows([small, large]) == [large]
    assert worst_rows([large, small]) == [large]


def test_equal_rows_keep_the_first():
    one, other = finding(3.0, 2.0), finding(1.0, 2.0, (1, 1))
    assert worst_rows([one, other])[0] is one
    assert worst_rows([other, one])[0] is other


def test_rows_not_compared_are_not_picked():
    assert worst_rows([replace(finding(1e-12, 1e-12), measured=None)]) == []


# Hidden energy

@pytest.fixture(scope="module")
def hidden_rows():
    shipped = read_cell(CASES / "hidden_shipped.lib", "hidden_1")
    ours = read_cell(CASES / "hidden_ours.lib", "hidden_1")
    return cell_findings(shipped, ours, CASE_UNITS, CASE_UNITS, Bounds(5, 2e-12, 1.8), "hidden_shipped.lib").rows


def test_hidden_energy_is_the_mean_of_our_groups(hidden_rows):
    results = second_source(hidden_rows, CASES / "hidden_shipped.lib", CASES / "hidden_ours.lib", CASE_UNITS,
                            CASE_UNITS)
    energy = {result["kind"]: result for result in results if result["type"] == "hidden energy"}
    assert set(energy) == {"rise_power", "fall_power"}

    # The worst point is the last shipped one, 1.5 ns, which is the fourth of our index.
    for kind, expected in (("rise_power", (-0.013 - 0.023) / 2), ("fall_power", (0.015 + 0.025) / 2)):
        result = energy[kind]
        assert result["passed"], failure_text(result)
        assert result["where"] == "A (2) 1500 ps"
        assert result["library"] == pytest.approx(expected * 1e-12, rel=1e-12)


def test_hidden_energy_fails_when_a_group_is_gone(tmp_path, hidden_rows):
    library = tmp_path / "hidden_ours.lib"
    library.write_text((CASES / "hidden_ours.lib").read_text().replace('when : "!B";', 'when : "A";'))
    results = second_source(hidden_rows, CASES / "hidden_shipped.lib", library, CASE_UNITS, CASE_UNITS)
    energy = [result for result in results if result["type"] == "hidden energy"]
    assert len(energy) == 2
    for result in energy:
        assert not result["passed"]
        assert "no internal_power group with related_pin none and when !B" in result["reason"]


# The report

def test_report_exits_missed_on_a_failed_row(tmp_path, monkeypatch, capsys):
    # Drawing the histograms takes most of a report's time and is not what is tested here.
    monkeypatch.setattr(report_module, "draw", lambda *args: None)
    arguments = ["report", *CELLS, "--build", str(tmp_path), "--library", str(SAMPLE),
                 "--limits", str(ROOT / "signoff" / "dalint.limits.toml")]
    assert main(arguments) == PASSED
    markdown = (tmp_path / "reports" / CORNER.name / "findings.md").read_text()
    section = markdown.split("## Second source", 1)[1]
    assert section.count("| pass |") == len(SAMPLE_KINDS)
    assert "0 fail" in capsys.readouterr().out

    checked = second.second_source

    def one_off(rows, *args):
        results = checked(rows, *args)
        results[0] = dict(results[0], passed=False, reason="made to fail")
        return results

    monkeypatch.setattr(second, "second_source", one_off)
    assert main(arguments) == MISSED
    out = capsys.readouterr().out
    assert "MISS second source" in out and "made to fail" in out
    markdown = (tmp_path / "reports" / CORNER.name / "findings.md").read_text()
    assert "FAIL: made to fail" in markdown


# The reader

READER_CASE = '''
library (case) {
    /* a comment with a brace } in it */
    cell (sky130_fd_sc_hd__case_1) {
        cell_leakage_power : 1.5;
        pin ("Y") {
            timing () {
                related_pin : "A";
                when : "B&!C";
                cell_rise ("del_2_3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("1, 2, 3", \\
                            "4, 5, 6");
                }
                fall_power (scalar) { values ("7"); }
            }
        }
    }
}
'''


def test_the_reader_finds_groups_attributes_and_tables():
    cell = second.find_cell(READER_CASE, "sky130_fd_sc_hd__case_1", Path("case.lib"))
    assert cell.number("cell_leakage_power") == 1.5
    pin = second.pin_of(cell, "Y")
    timing = pin.child("timing", lambda group: second.same_when(group.attribute("when"), "!C & B"), "timing")
    assert timing.attribute("related_pin") == "A"
    assert timing.attribute("timing_sense") is None
    table = second.read_table(timing.children("cell_rise")[0])
    assert table.index == [[0.01, 0.1], [0.001, 0.01, 0.1]]
    assert table.at((1, 2)) == 6
    assert second.read_table(timing.children("fall_power")[0]).at(()) == 7


@pytest.mark.parametrize("find, replace_with, message", [
    ('"4, 5, 6"', '"4, 5"', "values garbled"),
    ('"4, 5, 6"', '"4, 5, 6e"', "garbled number '6e'"),
    ("\\\n", "x\n", "values garbled"),
    ("cell_leakage_power : 1.5;", "cell_leakage_power : 1.5;\n cell_leakage_power : 2;", "given 2 times"),
    ("    }\n}\n", "", "is not closed"),
])
def test_the_reader_fails_on_garbled_text(find, replace_with, message):
    assert find in READER_CASE
    text = READER_CASE.replace(find, replace_with, 1)
    with pytest.raises(second.TextError, match=re.escape(message)):
        cell = second.find_cell(text, "sky130_fd_sc_hd__case_1", Path("case.lib"))
        cell.number("cell_leakage_power")
        timing = second.pin_of(cell, "Y").children("timing")[0]
        second.read_table(timing.children("cell_rise")[0])
