import re
import shutil
from pathlib import Path

import pytest

from dalint.kit import parse_corner
from dalint.ring import RingError
from dalint.ring.predict import characterised_corners, predict_rings
from dalint.ring.rows import read_rings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rings"
SAMPLE = ROOT / "liberty" / "tt_025C_1v80" / "dalint__tt_025C_1v80.lib"
TT = parse_corner("tt_025C_1v80")


def refusal(name, wire_default=None):
    rows, refused = read_rings(CASES / name, wire_default)
    assert rows == [] and len(refused) == 1
    return refused[0]


# rows refused with their line and reason

@pytest.mark.parametrize("name, words", [
    ("garbled_value.csv", "frequency_hz '2.66e8x' is not a finite positive number"),
    ("even_stages.csv", "stages 10 is not an odd number of at least 3"),
    ("one_stage.csv", "stages 1 is not an odd number of at least 3"),
    ("side_state_not_inverting.csv", "xnor3_1 A to X does not invert with B=1 C=0"),
    ("side_state_holding.csv", "does not sensitize the arc A to Y"),
    ("unknown_pin.csv", "nor4b_4 has no input pin E"),
    ("negative_wire.csv", "wire_cap_per_stage_f '-1e-15' is not a finite number of at least zero"),
    ("zero_current.csv", "idd_per_stage_a '0' is not a finite positive number"),
    ("not_a_kit_cell.csv", "cell sky130_fd_sc_hd__nokit_1 not found"),
    ("short_row.csv", "8 fields, but the header names 10 columns"),
])
def test_a_bad_row_is_refused_with_its_line_and_reason(name, words):
    refused = refusal(name)
    assert refused.line == 2
    assert words in refused.reason


def test_every_fault_of_a_row_is_named(tmp_path):
    path = tmp_path / "two_faults.csv"
    path.write_text((CASES / "even_stages.csv").read_text().replace(",2.66e8,", ",inf,"))
    refused = refusal(path)
    assert "stages 10" in refused.reason and "frequency_hz 'inf'" in refused.reason


# the file as a whole

@pytest.mark.parametrize("name, words", [
    ("missing_column.csv", "required column idd_per_stage_a missing"),
    ("unknown_column.csv", "unknown column idd_a"),
    ("repeated_column.csv", "column stages given 2 times"),
    ("header_only.csv", "no rows below the header"),
    ("empty.csv", "empty"),
    ("no_such_file.csv", "ring CSV missing"),
])
def test_a_bad_file_stops_whole(name, words):
    with pytest.raises(RingError, match=re.escape(words)):
        read_rings(CASES / name)


def test_a_wire_cap_that_is_not_a_capacitance_stops():
    with pytest.raises(RingError, match="--wire-cap"):
        read_rings(CASES / "clkinv_8_six_columns.csv", float("nan"))


# the shuttle's six columns

def test_six_columns_of_clkinv_8_are_read_with_the_wire_cap_option():
    rows, refused = read_rings(CASES / "clkinv_8_six_columns.csv", 2e-15)
    assert refused == []
    assert [row.line for row in rows] == [2, 3]
    assert [row.stages for row in rows] == [11, 21]
    for row in rows:
        assert row.cell == "sky130_fd_sc_hd__clkinv_8"
        assert (row.chain.input, row.chain.output, row.side_text) == ("A", "Y", "")
        assert row.chain.inverting
        assert (row.wire, row.wire_source) == (2e-15, "--wire-cap")
        assert (row.vdd, row.temperature, row.current_per_stage) == (1.8, 25.0, 7.9e-5)


def test_six_columns_without_a_wire_are_refused():
    rows, refused = read_rings(CASES / "clkinv_8_six_columns.csv")
    assert rows == [] and [refusal.line for refusal in refused] == [2, 3]
    assert all("no wire_cap_per_stage_f in the row and no --wire-cap given" in r.reason for r in refused)


def test_six_columns_of_nor4b_4_are_refused_as_it_has_three_inverting_arcs():
    refused = refusal("nor4b_4_six_columns.csv", 0.0)
    assert refused.reason == ("nor4b_4 has 3 inverting arcs (A->Y, B->Y, C->Y), so the row must give input_pin, "
                              "output_pin and side_state")


def test_the_row_wire_wins_over_the_option():
    rows, refused = read_rings(CASES / "missing_arc.csv", 5e-15)
    assert refused == [] and (rows[0].wire, rows[0].wire_source) == (2e-15, "row")


# rows read but not predicted

def no_ring(rows, corner):
    return [dict(failed="no transistor ring in this test") for _ in rows]


def sample_libraries(folder):
    def libraries(corner):
        return dict(shipped=SAMPLE, first_edge=folder / "first_edge.lib", periodic=SAMPLE)
    return libraries


def test_a_row_at_a_corner_not_characterised_is_listed_and_not_predicted(tmp_path):
    rows, refused = read_rings(CASES / "uncharacterised_corner.csv")
    shutil.copy(SAMPLE, tmp_path / "first_edge.lib")
    [outcome] = predict_rings(rows, refused, [TT], sample_libraries(tmp_path), no_ring, 10.0)
    assert outcome.status == "unpredicted" and not outcome.passed and outcome.predictions == {}
    assert outcome.reason == "no characterised corner at 1.8 V and 100 C (characterised: tt_025C_1v80)"


def test_a_row_matching_two_corners_is_not_predicted(tmp_path):
    rows, refused = read_rings(CASES / "missing_arc.csv")
    twin = parse_corner("tt_25C_1v80")
    [outcome] = predict_rings(rows, refused, [TT, twin], sample_libraries(tmp_path), no_ring, 10.0)
    assert outcome.status == "unpredicted" and outcome.reason.startswith("2 characterised corners at 1.8 V and 25 C")


def test_a_row_whose_arc_is_missing_from_the_library_fails_that_prediction(tmp_path):
    text = SAMPLE.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__clkinv_8")')
    end = text.index("cell (", start + 10)
    cell = re.sub(r"            timing \(\) \{.*?\n            \}\n", "", text[start:end], count=1, flags=re.DOTALL)
    assert "timing ()" not in cell and "internal_power ()" in cell
    (tmp_path / "first_edge.lib").write_text(text[:start] + cell + text[end:])

    rows, refused = read_rings(CASES / "missing_arc.csv")
    [outcome] = predict_rings(rows, refused, [TT], sample_libraries(tmp_path), no_ring, 10.0)
    assert outcome.status == "judged" and not outcome.passed
    assert "no timing group for no side inputs in the library" in outcome.predictions["first_edge"]["failed"]
    assert "period" in outcome.predictions["periodic"]
    assert any(failure.startswith("first-edge tables failed") for failure in outcome.failures)


def test_refused_rows_are_listed_beside_the_predicted_ones(tmp_path):
    lines = (CASES / "missing_arc.csv").read_text().splitlines()
    path = tmp_path / "mixed.csv"
    path.write_text("\n".join([lines[0], lines[1].replace(",11,", ",12,"), lines[1]]) + "\n")
    rows, refused = read_rings(path)
    shutil.copy(SAMPLE, tmp_path / "first_edge.lib")
    outcomes = predict_rings(rows, refused, [TT], sample_libraries(tmp_path), no_ring, 10.0)
    assert [(outcome.line, outcome.status) for outcome in outcomes] == [(2, "refused"), (3, "judged")]
    assert "period" in outcomes[1].predictions["first_edge"]


def test_characterised_corners_are_those_with_a_signed_off_library(tmp_path):
    for corner in ("tt_025C_1v80", "ss_n40C_1v28", "plain"):
        folder = tmp_path / "lib" / corner
        folder.mkdir(parents=True)
        (folder / f"dalint__{corner}.lib").write_text("")
    (tmp_path / "lib" / "tt_100C_1v80").mkdir()
    assert [corner.name for corner in characterised_corners(tmp_path, "tt")] == ["tt_025C_1v80"]
    assert [corner.name for corner in characterised_corners(tmp_path, "ss")] == ["ss_n40C_1v28"]
    assert characterised_corners(tmp_path / "nothing", "tt") == []
