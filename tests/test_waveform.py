import numpy as np
import pytest

from conftest import extracted_setup
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.measure import MeasureError
from dalint.measure.waveform import (CROSSINGS, LEVELS, REFERENCE, TAILS, balance_tail, edge_times, filtered,
                                     measure_waveform, shaped_waveform)
from dalint.spice.models import device_library, devices_of

LEVEL = np.array(LEVELS)


@pytest.fixture(scope="module")
def header():
    corner = parse_corner("tt_025C_1v80")
    return read_header(find_kit().liberty(corner.name), corner)


def test_no_tail_gives_the_ramp_rule(header):
    # a straight edge takes 1 / 0.6 of its 20-80 % time from rail to rail, so 100 ps is 166.7 ps
    waveform = shaped_waveform(header, filtered(0.0, header))
    assert waveform.rail_time(100e-12) == pytest.approx(166.67e-12, abs=0.01e-12)
    points = waveform.points(100e-12, 1e-9, 1.8, 0.0)
    start, middle = points[0], points[LEVELS.index(0.5)]
    assert start == (1e-9, 1.8) and middle[1] == pytest.approx(0.9) and middle[0] == pytest.approx(1e-9 + 83.33e-12)


@pytest.mark.parametrize("tail", [0.2, 0.6, 1.5])
def test_a_tail_keeps_the_slew_and_lengthens_the_end(header, tail):
    waveform = shaped_waveform(header, filtered(tail, header))
    edge, levels = waveform.edge(100e-12)
    assert np.interp(0.8, levels, edge) - np.interp(0.2, levels, edge) == pytest.approx(100e-12, rel=1e-6)
    first = np.interp(0.2, levels, edge) - edge[0]
    last = edge[-1] - np.interp(0.8, levels, edge)
    assert last > 1.5 * first
    assert waveform.rail_time(100e-12) > shaped_waveform(header, filtered(tail / 2, header)).rail_time(100e-12)


def test_filtered_ramp_against_a_hand_figure(header):
    # A ramp of length 1 through a time constant of 1 stands at 1 - (1 - 1/e) = 0.3679 when the ramp ends, and
    # reaches 1 %, 20 % and 80 % at 0.1447, 0.7067 and 2.1507 (the closed forms y = t - 1 + exp(-t) before the
    # ramp ends and y = 1 - (e - 1) exp(-t) after it, solved for those levels), so that level lies
    # 0.8553 / 1.4440 = 0.5923 slews in.
    shape = filtered(1.0, header)
    assert np.all(np.diff(shape) > 0)
    assert np.interp(1 / np.e, np.array(LEVELS), shape) == pytest.approx(0.5923, abs=0.002)
    assert shape[-1] > 2 * shape[LEVELS.index(0.5)]


@pytest.mark.parametrize("errors, tail", [
    ([0.04, 0.02, -0.02], 0.75),
    ([-0.04, -0.02, 0.02], 0.75),
    ([0.02, -0.02, -0.04], 0.25),
    ([0.05, 0.03, 0.01], 1.0),
    ([-0.01, -0.03, -0.05], 0.0),
    ([0.01, 0.0, -0.01], 0.5),
])
def test_balance_tail(errors, tail):
    assert balance_tail(np.array([0.0, 0.5, 1.0]), np.array(errors)) == pytest.approx(tail)


def test_balance_tail_refuses_a_missing_error():
    with pytest.raises(MeasureError):
        balance_tail(np.array([0.0, 0.5, 1.0]), np.array([0.01, np.nan, -0.01]))
    with pytest.raises(MeasureError):
        balance_tail(np.array([0.0, 0.5, 1.0]), np.array([0.01, -0.01]))


def test_an_edge_that_had_not_ended_doubles_and_garbled_output_fails():
    values = {f"{edge}_{crossing}": f"{1 + 0.1 * k}e-9" for edge in ("rise", "fall")
              for k, crossing in enumerate(CROSSINGS)}
    values.update(out_rise="1.4e-9", out_fall="1.5e-9")
    # each delay runs from its input's middle crossing at 1.2 ns
    assert edge_times(values, {})["delay"] == pytest.approx([0.2e-9, 0.3e-9])
    missing = dict(values)
    del missing["rise_end"]
    assert edge_times(missing, {}) is None
    assert edge_times(values, {"fall_middle": "failed"}) is None
    assert edge_times(values, {"out_fall": "failed"}) is None
    with pytest.raises(MeasureError, match="not a time"):
        edge_times(dict(values, fall_middle="nan"), {})
    with pytest.raises(MeasureError, match="do not follow"):
        edge_times(dict(values, rise_upper="1.05e-9"), {})


def test_measured_edge_keeps_the_slew_and_its_tail_lies_inside_the_grid(extracted_folder, tmp_path, header):
    setup = extracted_setup(extracted_folder, REFERENCE)
    models = device_library(find_kit().models, "tt", devices_of([setup.netlist]), tmp_path / "models")
    waveform, record = measure_waveform(header, models, "tt", setup.netlist, tmp_path / "edge")
    assert 0.3 < record["tail"] < TAILS[-1]
    edge, levels = waveform.edge(100e-12)
    assert np.interp(0.8, levels, edge) - np.interp(0.2, levels, edge) == pytest.approx(100e-12, rel=1e-9)
    # at tt the tail that balances the inv_2's two edges lies near 0.6 of the ramp, well inside the grid
    rail = waveform.rail_time(100e-12)
    assert shaped_waveform(header, filtered(0.3, header)).rail_time(100e-12) < rail
    assert rail < shaped_waveform(header, filtered(TAILS[-1], header)).rail_time(100e-12)
