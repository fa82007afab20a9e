import re
from pathlib import Path

import numpy as np
import pytest

from dalint.kit import CELL_PREFIX, Corner, KitError, find_kit, full_name, parse_corner
from dalint.liberty.header import HeaderError, header_text, read_header

FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__tt_025C_1v80.header.lib"
TT = parse_corner("tt_025C_1v80")


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def variant(tmp_path, text):
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    path.write_text(text)
    return path


def drop_line(text, name):
    result, count = re.subn(rf"^[ \t]*{name}\s*[:(].*\n", "", text, flags=re.M)
    assert count >= 1
    return result


def drop_group(text, name):
    result, count = re.subn(rf"^[ \t]*{name}\s*\([^)]*\)\s*\{{[^}}]*\}}\n", "", text, flags=re.M)
    assert count == 1
    return result


# Kit and corners

def test_full_name():
    assert full_name("clkinv_8") == CELL_PREFIX + "clkinv_8"
    assert full_name(full_name("clkinv_8")) == CELL_PREFIX + "clkinv_8"


def test_parse_corner():
    assert parse_corner("tt_025C_1v80") == Corner("tt_025C_1v80", "tt", 25.0, 1.8)
    assert parse_corner("ss_n40C_1v28") == Corner("ss_n40C_1v28", "ss", -40.0, 1.28)
    assert parse_corner("ff_100C_1v95") == Corner("ff_100C_1v95", "ff", 100.0, 1.95)


def test_every_kit_corner_parses(kit):
    names = kit.corners()
    assert "tt_025C_1v80" in names
    assert {parse_corner(name).process for name in names} == {"tt", "ss", "ff"}
    for name in names:
        corner = parse_corner(name)
        assert corner.process == name[:2]
        assert (corner.temperature < 0) == ("_n" in name)
        assert kit.liberty(name).is_file()


@pytest.mark.parametrize(
    "name", ["nokit_025C_1v80", "tt_25C", "tt_025C_1v80_ccsnoise", "tt_025C", "TT_025C_1v80", ""]
)
def test_bad_corner_names_raise(name):
    with pytest.raises(KitError, match=re.escape(repr(name))):
        parse_corner(name)


def test_kit_paths(kit):
    assert kit.models.is_file()
    assert kit.spice_netlist.is_file()
    with pytest.raises(KitError, match="nokit_025C_1v80"):
        kit.liberty("nokit_025C_1v80")
    with pytest.raises(KitError, match="tt_050C_1v80"):
        kit.liberty("tt_050C_1v80")


def test_find_kit_errors(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        find_kit()
    with pytest.raises(KitError, match="nokit"):
        find_kit(str(tmp_path / "nokit"))

    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        find_kit(str(tmp_path))

    monkeypatch.delenv("PDK")
    with pytest.raises(KitError, match="PDK is not set"):
        find_kit(str(tmp_path))
    (tmp_path / "sky130A").mkdir()
    assert find_kit(str(tmp_path)).root == tmp_path / "sky130A"


# Header of the kit

def test_kit_header_values(kit):
    header = read_header(kit.liberty("tt_025C_1v80"), TT)
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.leakage_unit == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert header.voltage_unit == 1.0
    assert header.current_unit == pytest.approx(1e-3, rel=1e-6, abs=0)
    for name in ("input_threshold", "output_threshold"):
        assert getattr(header, f"{name}_rise") == getattr(header, f"{name}_fall") == 0.5
    assert header.slew_lower_rise == header.slew_lower_fall == pytest.approx(0.2, rel=1e-6, abs=0)
    assert header.slew_upper_rise == header.slew_upper_fall == pytest.approx(0.8, rel=1e-6, abs=0)
    assert header.slew_derate == 1.0
    assert (header.voltage, header.temperature, header.process) == (1.8, 25.0, 1.0)
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)
    assert header.operating_conditions == header.default_operating_conditions == "tt_025C_1v80"
    assert ("VPWR", 1.8) in header.voltage_map and ("VGND", 0.0) in header.voltage_map
    assert header.driver_waveform.name == "ramp"
    assert abs(header.driver_waveform.rail_time(0.1e-9) - 0.1e-9 / 0.6) < 1e-15


def test_every_kit_header_agrees(kit):
    for name in kit.corners():
        header = read_header(kit.liberty(name), parse_corner(name))
        assert header.operating_conditions == name


def test_fixture_is_the_kit_header(kit):
    copied = FIXTURE.read_text().split("\n", 1)[1]
    assert header_text(kit.liberty("tt_025C_1v80")).rstrip() == copied.rstrip()


def test_driver_waveform_interpolates():
    waveform = read_header(FIXTURE, TT).driver_waveform

    # 0.2 ns lies between the index_1 rows 0.1224745 ns and 0.2823108 ns
    weight = (0.2 - 0.1224745) / (0.2823108 - 0.1224745)
    middle = 0.1020620700 + weight * (0.2352590100 - 0.1020620700)
    top = 0.2041241500 + weight * (0.4705180100 - 0.2041241500)
    times, levels = waveform.edge(0.2e-9)
    assert np.allclose(levels, [0.0, 0.5, 1.0])
    assert np.allclose(times, np.array([0.0, middle, top]) * 1e-9, rtol=0, atol=1e-18)

    # 2 ns lies past the last row, so the last two rows are extended
    top = 2.5 + (2.0 - 1.5) / (1.5 - 0.6507428) * (2.5 - 1.0845714)
    assert abs(waveform.rail_time(2e-9) - top * 1e-9) < 1e-18

    with pytest.raises(ValueError):
        waveform.edge(0.0)


# Broken headers

REQUIRED_LINES = [
    ("time_unit", "time_unit"),
    ("voltage_unit", "voltage_unit"),
    ("leakage_power_unit", "leakage_power_unit"),
    ("current_unit", "current_unit"),
    ("capacitive_load_unit", "capacitive_load_unit"),
    ("input_threshold_pct_rise", "input_threshold_pct_rise"),
    ("input_threshold_pct_fall", "input_threshold_pct_fall"),
    ("output_threshold_pct_rise", "output_threshold_pct_rise"),
    ("output_threshold_pct_fall", "output_threshold_pct_fall"),
    ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_rise"),
    ("slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_fall"),
    ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_rise"),
    ("slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_fall"),
    ("slew_derate_from_library", "slew_derate_from_library"),
    ("nom_voltage", "nom_voltage"),
    ("nom_temperature", "nom_temperature"),
    ("nom_process", "nom_process"),
    ("default_operating_conditions", "default_operating_conditions"),
    ("voltage_map", "voltage_map"),
    ("voltage", "operating_conditions (tt_025C_1v80) voltage"),
    ("temperature", "operating_conditions (tt_025C_1v80) temperature"),
    ("process", "operating_conditions (tt_025C_1v80) process"),
    ("driver_waveform_name", "normalized_driver_waveform driver_waveform_name"),
]


@pytest.mark.parametrize("line, attribute", REQUIRED_LINES)
def test_missing_attribute_raises(tmp_path, line, attribute):
    path = variant(tmp_path, drop_line(FIXTURE.read_text(), line))
    with pytest.raises(HeaderError, match=re.escape(f"{path}: {attribute} missing")):
        read_header(path, TT)


@pytest.mark.parametrize("group", ["operating_conditions", "normalized_driver_waveform"])
def test_missing_group_raises(tmp_path, group):
    path = variant(tmp_path, drop_group(FIXTURE.read_text(), group))
    with pytest.raises(HeaderError, match=re.escape(f"{path}: {group} missing")):
        read_header(path, TT)


def edited(tmp_path, old, new):
    text = FIXTURE.read_text()
    assert text.count(old) == 1
    return variant(tmp_path, text.replace(old, new))


def test_default_conditions_must_exist(tmp_path):
    path = edited(tmp_path, 'default_operating_conditions : "tt_025C_1v80"',
                  'default_operating_conditions : "nokit_025C_1v80"')
    with pytest.raises(HeaderError, match="default_operating_conditions names 'nokit_025C_1v80'"):
        read_header(path, TT)


@pytest.mark.parametrize(
    "old, new, attribute",
    [
        (" voltage : 1.8000000000", " voltage : 1.6000000000", "operating_conditions (tt_025C_1v80) voltage"),
        (" voltage : 1.8000000000", " voltage : 1.8000020000", "operating_conditions (tt_025C_1v80) voltage"),
        (" temperature : 25.000000000", " temperature : 25.002", "operating_conditions (tt_025C_1v80) temperature"),
        ("nom_voltage : 1.8000000000", "nom_voltage : 1.6", "nom_voltage"),
        ("nom_temperature : 25.000000000", "nom_temperature : -25.0", "nom_temperature"),
    ],
)
def test_conditions_disagreeing_with_name_raise(tmp_path, old, new, attribute):
    path = edited(tmp_path, old, new)
    with pytest.raises(HeaderError, match=re.escape(f"{path}: {attribute} is")) as error:
        read_header(path, TT)
    assert "tt_025C_1v80 says" in str(error.value)


def test_conditions_within_tolerance_pass(tmp_path):
    path = edited(tmp_path, " voltage : 1.8000000000", " voltage : 1.8000005000")
    assert read_header(path, TT).voltage == pytest.approx(1.8000005, rel=1e-6, abs=0)


def test_other_library_name_raises():
    with pytest.raises(HeaderError, match="tt_100C_1v80"):
        read_header(FIXTURE, parse_corner("tt_100C_1v80"))


@pytest.mark.parametrize(
    "old, new, attribute",
    [
        ("nom_voltage : 1.8000000000", "nom_voltage : 1.8.0", "nom_voltage"),
        ("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.0", "slew_derate_from_library"),
        ("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : 100.5", "input_threshold_pct_rise"),
        ("slew_lower_threshold_pct_fall : 20.000000000", "slew_lower_threshold_pct_fall : -0.5",
         "slew_lower_threshold_pct_fall"),
        ('time_unit : "1ns"', 'time_unit : "1nsec"', "time_unit"),
        ('voltage_unit : "1V"', 'voltage_unit : "1MV"', "voltage_unit"),
        ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1nJ"', "leakage_power_unit"),
        ('current_unit : "1mA"', 'current_unit : "mA"', "current_unit"),
        ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "pF/um")',
         "capacitive_load_unit"),
        ('voltage_map("VPWR", 1.8000000000)', 'voltage_map("VPWR", high)', "voltage_map"),
    ],
)
def test_garbled_value_raises(tmp_path, old, new, attribute):
    path = edited(tmp_path, old, new)
    with pytest.raises(HeaderError, match=re.escape(f"{path}: {attribute} garbled")):
        read_header(path, TT)


def test_other_units_scale(tmp_path):
    text = FIXTURE.read_text()
    text = text.replace('"1ns"', '"1ps"').replace('"1nW"', '"1uW"').replace('"1mA"', '"1uA"')
    text = text.replace('(1.0000000000, "pf")', '(1.0000000000, "ff")')
    header = read_header(variant(tmp_path, text), TT)
    assert header.time_unit == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.leakage_unit == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert header.current_unit == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert header.capacitance_unit == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert header.driver_waveform.slews[0] == pytest.approx(0.01e-12, rel=1e-6, abs=0)


def test_header_syntax_error_names_line(tmp_path):
    path = edited(tmp_path, "nom_process : 1.0000000000;", "nom_process : 1.0000000000; }}")
    with pytest.raises(HeaderError, match=rf"{re.escape(str(path))}: line \d+"):
        read_header(path, TT)
