import re

import numpy as np
import pytest

from dalint.kit import find_kit
from dalint.liberty.parse import LibertyError, number_list, parse
from dalint.liberty.read import cell_text, read_cell

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]


@pytest.fixture(scope="module")
def liberty():
    return find_kit().liberty("tt_025C_1v80")


# Kit cells

def test_clkinv_8(liberty):
    cell = read_cell(liberty, "clkinv_8")
    assert cell.name == "sky130_fd_sc_hd__clkinv_8"
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]
    assert cell.area == pytest.approx(16.2656, rel=1e-6, abs=0)
    assert [pin.args[0] for pin in cell.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]

    a, y = cell.pins["A"], cell.pins["Y"]
    assert (a.capacitance, a.rise_capacitance, a.fall_capacitance) == (0.020211, 0.021581, 0.01884)
    assert a.function is None
    assert y.function == "(!A)"
    assert y.max_capacitance == 1.38154

    [arc] = y.timing
    assert (arc.related_pin, arc.timing_sense, arc.timing_type, arc.when) == (
        "A", "negative_unate", "combinational", None)
    assert sorted(arc.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    table = arc.tables["cell_fall"]
    assert table.template == "del_1_7_7"
    assert np.array_equal(table.index_1, SLEWS)
    assert table.index_2[-1] == 1.38154
    assert table.values.shape == (7, 7)
    assert table.values[6, 6] == 1.6012225

    [power] = y.internal_power
    assert power.related_pin == "A"
    assert power.tables["rise_power"].values[0, 0] == 0.0630495

    assert [(item.when, item.value) for item in cell.leakage] == [("A", 0.0094544), ("!A", 0.00433)]
    assert cell.cell_leakage_power == 0.006892235


def test_xnor3_1(liberty):
    cell = read_cell(liberty, "sky130_fd_sc_hd__xnor3_1")
    assert cell.inputs == ["A", "B", "C"] and cell.outputs == ["X"]
    assert cell.area == pytest.approx(22.5216, rel=1e-6, abs=0)
    assert [cell.pins[name].capacitance for name in "ABC"] == [0.002444, 0.005284, 0.00348]
    assert cell.pins["B"].rise_capacitance == 0.005436

    x = cell.pins["X"]
    assert x.function == "(!A&!B&!C) | (A&B&!C) | (A&!B&C) | (!A&B&C)"
    assert [(arc.related_pin, arc.timing_sense) for arc in x.timing] == [
        (pin, sense) for pin in "ABC" for sense in ("negative_unate", "positive_unate")]
    table = x.timing[0].tables["cell_rise"]
    assert np.array_equal(table.index_1, SLEWS)
    assert table.values.shape == (7, 7)
    assert table.values[4, 2] == 0.4674524

    assert len(cell.leakage) == 8
    assert cell.leakage[0].when == "!A&!B&C" and cell.leakage[0].value == 0.0140429
    assert {item.when for item in cell.leakage} == {
        f"{'' if a else '!'}A&{'' if b else '!'}B&{'' if c else '!'}C"
        for a in (0, 1) for b in (0, 1) for c in (0, 1)}


def test_cell_text_is_one_cell(liberty):
    text = cell_text(liberty, "clkinv_8")
    assert text.startswith('cell ("sky130_fd_sc_hd__clkinv_8") {')
    assert text.endswith("}")
    assert "clkinvlp_2" not in text


def test_absent_cell_raises(liberty):
    with pytest.raises(LibertyError, match=re.escape(f"{liberty}: cell sky130_fd_sc_hd__nokit_inv_1 not found")):
        read_cell(liberty, "nokit_inv_1")


# Broken cells

def cell_variant(tmp_path, liberty, old, new):
    text = cell_text(liberty, "clkinv_8")
    assert old in text
    path = tmp_path / "broken.lib"
    path.write_text('library ("broken") {\n' + text.replace(old, new, 1) + "\n}\n")
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("area : 16.265600000;", "", "attribute area missing"),
        ("area : 16.265600000;", "area : 16.2656a;", "attribute area garbled"),
        ("capacitance : 0.0202110000;", "capacitance : none;", "pin A: attribute capacitance garbled"),
        ('direction : "input";', "", "pin A: attribute direction missing"),
        ("value : 0.0094544000;", "", "attribute value missing"),
        ('related_pin : "A";\n                rise_transition', "rise_transition", "attribute related_pin missing"),
        ('index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");',
         'index_1("0.0100000000, 0.0230506000");', "cell_fall: values garbled"),
        ("0.0192440000, 0.0206098000", "0.0192440000,, 0.0206098000", "cell_fall: values garbled"),
    ],
)
def test_broken_cell_raises(tmp_path, liberty, old, new, message):
    path = cell_variant(tmp_path, liberty, old, new)
    with pytest.raises(LibertyError, match=re.escape(str(path))) as error:
        read_cell(path, "clkinv_8")
    assert message in str(error.value)


def test_broken_cell_names_file_line(tmp_path, liberty):
    path = cell_variant(tmp_path, liberty, 'function : "(!A)";', 'function : "(!A)"; )')
    with pytest.raises(LibertyError, match=re.escape(f"{path}: line 48:")):
        read_cell(path, "clkinv_8")


# Parser

def test_parser_syntax():
    text = """library (demo) {
        /* comment with cell ( and } inside */
        define(my_attr, cell, string);
        time_unit : "1ns" ;
        cell ("a_1") {
            area : 2.5
            pin (A) { direction : input }
            table : "L H : - : L,\\
                     H L : - : H";
            values("0.1, 0.2", \\
                   "0.3, 0.4");
        }
    }
    """
    library = parse(text, "demo.lib")
    assert library.first_complex("define") == ["my_attr", "cell", "string"]
    assert library.attrs == {"time_unit": "1ns"}
    cell = library.child("cell", "a_1")
    assert cell.line == 5
    assert cell.number("area", "demo.lib") == 2.5
    assert cell.child("pin").attrs == {"direction": "input"}
    assert cell.attrs["table"].split() == ["L", "H", ":", "-", ":", "L,", "H", "L", ":", "-", ":", "H"]
    assert cell.all_complex("values") == [["0.1, 0.2", "0.3, 0.4"]]
    assert np.array_equal(number_list(cell.first_complex("values")[1]), [0.3, 0.4])
    assert library.child("cell", "b_1") is None
    with pytest.raises(LibertyError, match="demo.lib: attribute leakage missing"):
        cell.attr("leakage", "demo.lib")


@pytest.mark.parametrize(
    "text, line",
    [
        ("cell (a) {\n  area : 1.0;\n  pin (A) {\n    direction : ;\n  }\n}\n", 4),
        ("cell (a) {\n  area : 1.0;\n  pin (A {\n  }\n}\n", 3),
        ("cell (a) {\n  area : 1.0;\n  pin (A) {\n    direction : input;\n", 4),
        ('cell (a) {\n  area : "1.0;\n}\n', 2),
        ("cell (a) {\n  area : 1.0;\n}\n}\n", 4),
        ("cell (a) {\n  area : 1.0;\n  area : 2.0;\n}\n", 3),
        ("cell (a) {\n  /* open comment\n  area : 1.0;\n}\n", 2),
    ],
)
def test_parser_error_names_line(text, line):
    with pytest.raises(LibertyError, match=rf"^bad\.lib: line {line}:"):
        parse(text, "bad.lib")


def test_number_list_garbled():
    with pytest.raises(LibertyError, match="0.2x"):
        number_list("0.1, 0.2x")
