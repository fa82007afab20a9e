import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dalint.arcs import (
    Arc,
    FunctionError,
    State,
    find_arcs,
    holding_states,
    parse_function,
    slowest,
    static_vectors,
    when_holds,
)

# input order and output functions as the kit's Liberty gives them
CELLS = {
    "a2bb2oi_1": (["A1_N", "A2_N", "B1", "B2"], {"Y": "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"}),
    "mux2i_2": (["A0", "A1", "S"], {"Y": "(!A0&!S) | (!A1&S)"}),
    "fa_1": (
        ["A", "B", "CIN"],
        {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"},
    ),
    "xnor3_1": (["A", "B", "C"], {"X": "(!A&!B&!C) | (A&B&!C) | (A&!B&C) | (!A&B&C)"}),
    "nor4b_4": (["A", "B", "C", "D_N"], {"Y": "(!A&!B&!C&D_N)"}),
    "clkinv_8": (["A"], {"Y": "(!A)"}),
}

# output column over all input vectors, first input as the most significant bit
TRUTH = {
    "a2bb2oi_1": {"Y": "0000111011101110"},
    "mux2i_2": {"Y": "11100100"},
    "fa_1": {"COUT": "00010111", "SUM": "01101001"},
    "xnor3_1": {"X": "10010110"},
    "nor4b_4": {"Y": "0100000000000000"},
    "clkinv_8": {"Y": "10"},
}

# (output, related_pin, sense) -> when strings of the sensitizing states
ARCS = {
    "clkinv_8": {("Y", "A", "negative_unate"): [""]},
    "nor4b_4": {
        ("Y", "A", "negative_unate"): ["!B&!C&D_N"],
        ("Y", "B", "negative_unate"): ["!A&!C&D_N"],
        ("Y", "C", "negative_unate"): ["!A&!B&D_N"],
        ("Y", "D_N", "positive_unate"): ["!A&!B&!C"],
    },
    "xnor3_1": {
        ("X", "A", "positive_unate"): ["!B&C", "B&!C"],
        ("X", "A", "negative_unate"): ["!B&!C", "B&C"],
        ("X", "B", "positive_unate"): ["!A&C", "A&!C"],
        ("X", "B", "negative_unate"): ["!A&!C", "A&C"],
        ("X", "C", "positive_unate"): ["!A&B", "A&!B"],
        ("X", "C", "negative_unate"): ["!A&!B", "A&B"],
    },
    "mux2i_2": {
        ("Y", "A0", "negative_unate"): ["!A1&!S", "A1&!S"],
        ("Y", "A1", "negative_unate"): ["!A0&S", "A0&S"],
        ("Y", "S", "positive_unate"): ["A0&!A1"],
        ("Y", "S", "negative_unate"): ["!A0&A1"],
    },
}

STATE_COUNTS = {
    "fa_1": {
        ("COUT", "A", "positive_unate"): 2,
        ("COUT", "B", "positive_unate"): 2,
        ("COUT", "CIN", "positive_unate"): 2,
        ("SUM", "A", "positive_unate"): 2,
        ("SUM", "A", "negative_unate"): 2,
        ("SUM", "B", "positive_unate"): 2,
        ("SUM", "B", "negative_unate"): 2,
        ("SUM", "CIN", "positive_unate"): 2,
        ("SUM", "CIN", "negative_unate"): 2,
    },
    "a2bb2oi_1": {
        ("Y", "A1_N", "positive_unate"): 3,
        ("Y", "A2_N", "positive_unate"): 3,
        ("Y", "B1", "negative_unate"): 3,
        ("Y", "B2", "negative_unate"): 3,
    },
}

HOLDING = {
    "clkinv_8": {"A": []},
    "mux2i_2": {"A0": ["!A1&S", "A1&S"], "A1": ["!A0&!S", "A0&!S"], "S": ["!A0&!A1", "A0&A1"]},
    "fa_1": {"A": [], "B": [], "CIN": []},
    "xnor3_1": {"A": [], "B": [], "C": []},
    "a2bb2oi_1": {
        "B1": ["!A1_N&!A2_N&!B2", "!A1_N&!A2_N&B2", "!A1_N&A2_N&!B2", "A1_N&!A2_N&!B2", "A1_N&A2_N&!B2"],
    },
    "nor4b_4": {"D_N": ["!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C"]},
}


def arc_table(cell):
    inputs, functions = CELLS[cell]
    return {(arc.output, arc.related_pin, arc.sense): [state.when for state in arc.states] for arc in find_arcs(inputs, functions)}


@pytest.mark.parametrize("cell", CELLS)
def test_functions_match_truth_tables(cell):
    inputs, functions = CELLS[cell]
    for output, text in functions.items():
        column = "".join(str(int(parse_function(text).evaluate(state.as_dict()))) for state in static_vectors(inputs))
        assert column == TRUTH[cell][output]


@pytest.mark.parametrize("cell", ARCS)
def test_sensitizing_states(cell):
    assert arc_table(cell) == ARCS[cell]


@pytest.mark.parametrize("cell", STATE_COUNTS)
def test_state_counts(cell):
    assert {key: len(whens) for key, whens in arc_table(cell).items()} == STATE_COUNTS[cell]


def test_total_sensitizing_states():
    assert sum(len(whens) for cell in CELLS for whens in arc_table(cell).values()) == 53


@pytest.mark.parametrize("cell", HOLDING)
def test_holding_states(cell):
    inputs, functions = CELLS[cell]
    holding = holding_states(inputs, functions)
    assert list(holding) == inputs
    for pin, whens in HOLDING[cell].items():
        assert [state.when for state in holding[pin]] == whens


@pytest.mark.parametrize("cell, expected", [("a2bb2oi_1", 5), ("nor4b_4", 7)])
def test_holding_counts(cell, expected):
    inputs, functions = CELLS[cell]
    assert {pin: len(states) for pin, states in holding_states(inputs, functions).items()} == dict.fromkeys(inputs, expected)


def test_when_strings():
    assert State((("B", 0), ("C", 1))).when == "!B&C"
    assert State(()).when == ""
    assert when_holds("!B&C", {"A": 1, "B": 0, "C": 1})
    assert not when_holds("!B&C", {"B": 1, "C": 1})
    with pytest.raises(FunctionError, match="pin C"):
        when_holds("!B&C", {"B": 0})


def test_operators_and_precedence():
    cases = {
        "A|B&C": lambda a, b, c: a or (b and c),
        "A+B*C": lambda a, b, c: a or (b and c),
        "A B'": lambda a, b, c: a and not b,
        "A^B|C": lambda a, b, c: (a != b) or c,
        "A^B&C": lambda a, b, c: (a != b) and c,
        "A^B C": lambda a, b, c: a != (b and c),
        "A B^C": lambda a, b, c: (a and b) != c,
        "A|B^C&A'": lambda a, b, c: a or ((b != c) and not a),
        "!A B+C": lambda a, b, c: (not a and b) or c,
        "!(A|B) C": lambda a, b, c: not (a or b) and c,
        "(A+1)&0|C": lambda a, b, c: c,
    }
    for text, reference in cases.items():
        for state in static_vectors(["A", "B", "C"]):
            values = state.as_dict()
            assert parse_function(text).evaluate(values) == bool(reference(values["A"], values["B"], values["C"])), text
    assert parse_function("!A1_N&(B1 B2)'").pins == {"A1_N", "B1", "B2"}


def test_precedence_matches_opensta(tmp_path):
    """OpenSTA prints each function with every operator in parentheses, so its reading is plain."""
    library = Path(__file__).parent / "cases" / "functions" / "precedence.lib"
    script = tmp_path / "report.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell precedence/mixed\n")
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(re.findall(r"^ (\w+) output function=(.+)$", done.stdout, flags=re.M))
    written = dict(re.findall(r'pin \((\w+)\) \{ direction : output; function : "([^"]+)"', library.read_text()))
    assert sorted(printed) == sorted(written) and len(written) == 5
    for pin, text in written.items():
        for state in static_vectors(["A", "B", "C"]):
            values = state.as_dict()
            assert parse_function(text).evaluate(values) == parse_function(printed[pin]).evaluate(values), pin


@pytest.mark.parametrize("text", ["A&", "(A|B", "A|B)", "A#B", "", "A&&B", "A|2", "()"])
def test_garbled_function(text):
    with pytest.raises(FunctionError, match=re.escape(f"function {text!r}")):
        parse_function(text)


def test_unknown_pin():
    with pytest.raises(FunctionError, match="not inputs: B"):
        find_arcs(["A"], {"Y": "A&B"})
    with pytest.raises(FunctionError, match="not inputs: B"):
        holding_states(["A"], {"Y": "A&B"})
    with pytest.raises(FunctionError, match="pin B"):
        parse_function("A&B").evaluate({"A": 1})


def test_output_edge():
    positive = Arc("X", "A", "positive_unate", ())
    negative = Arc("X", "A", "negative_unate", ())
    assert [positive.output_edge(edge) for edge in ("rise", "fall")] == ["rise", "fall"]
    assert [negative.output_edge(edge) for edge in ("rise", "fall")] == ["fall", "rise"]
    with pytest.raises(ValueError):
        positive.output_edge("high")
    with pytest.raises(ValueError):
        Arc("X", "A", "non_unate", ())


def test_slowest():
    delays = np.array([[10.0, 30.0, 20.0], [20.0, 10.0, 20.0]])
    assert slowest(delays).tolist() == [1, 0, 0]
    assert slowest(delays[::-1]).tolist() == [0, 1, 0]
    assert slowest(np.stack([delays, delays + 5.0], axis=1)).shape == (2, 3)
    delays[1, 2] = np.nan
    with pytest.raises(ValueError, match="failed"):
        slowest(delays)


def test_static_vectors():
    vectors = static_vectors(["A", "B", "D_N"])
    assert [state.when for state in vectors[:3]] == ["!A&!B&!D_N", "!A&!B&D_N", "!A&B&!D_N"]
    assert [sum(level << (2 - k) for k, (_, level) in enumerate(state.values)) for state in vectors] == list(range(8))
    assert len({state.when for state in static_vectors(CELLS["nor4b_4"][0])}) == 16
    with pytest.raises(FunctionError):
        static_vectors(["A", "A"])


@pytest.mark.parametrize("cell, pin, output, binate, groups", [
    ("clkinv_8", "A", "Y", False, False),
    ("nor4b_4", "A", "Y", False, False),
    ("fa_1", "A", "COUT", False, True),
    ("xnor3_1", "A", "X", True, True),
    ("mux2i_2", "S", "Y", True, True),
    ("mux2i_2", "A0", "Y", False, True),
])
def test_state_groups_where_a_pin_pair_has_several_groups(cell, pin, output, binate, groups):
    inputs, functions = CELLS[cell]
    found = [arc for arc in find_arcs(inputs, functions) if arc.related_pin == pin and arc.output == output]
    assert {arc.binate for arc in found} == {binate}
    assert {arc.state_groups for arc in found} == {groups}
    if (cell, pin) == ("mux2i_2", "S"):
        # one state a sense, so only the when groups tell the two senses apart in SDF
        assert sorted(len(arc.states) for arc in found) == [1, 1]
