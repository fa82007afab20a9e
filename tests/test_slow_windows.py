import re
from dataclasses import replace

import numpy as np
import pytest

from conftest import CLKINV, INV, extracted_setup
from dalint import arcs
from dalint.cell import EDGE_DELAY, Limits, Setup, other_load
from dalint.kit import find_kit, full_name, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.parse import LibertyError
from dalint.liberty.read import cell_text, read_cell
from dalint.measure.capacitance import (CALIBRATION_LOADS, calibration_points, capacitance_points,
                                        capacitance_slew)
from dalint.measure.interp import bilinear
from dalint.spice.pool import Pool

SLOW = parse_corner("ss_n40C_1v28")
TT = parse_corner("tt_025C_1v80")


def kit_setup(name: str, corner=SLOW, liberty=None) -> Setup:
    """A cell on the kit's plain netlist, enough to plan its points."""
    kit = find_kit()
    liberty = liberty or kit.liberty(corner.name)
    cell = read_cell(liberty, name)
    setup = Setup(cell=cell, corner=corner, header=read_header(liberty, corner), models=kit.models,
                  netlist=kit.spice_netlist, driver_netlist=kit.spice_netlist, limits=Limits(5, 2))
    setup.arcs = arcs.find_arcs(cell.inputs, {out: cell.pins[out].function for out in cell.outputs})
    return setup


def kit_lookup(setup, cell, output: str, related: str, name: str, slew: float, load: float) -> float:
    # read here from the kit file apart from dalint.cell, which sizes the windows
    group = next(group for group in cell.pins[output].timing if group.related_pin == related)
    table = group.tables[name]
    time, capacitance = setup.header.time_unit, setup.header.capacitance_unit
    return float(bilinear(np.asarray(table.index_1) * time, np.asarray(table.index_2) * capacitance,
                          np.asarray(table.values) * time, slew, load))


def edge_time(setup, cell, output: str, related: str, edge: str, slew: float, load: float) -> float:
    return sum(kit_lookup(setup, cell, output, related, name, slew, load)
               for name in (f"cell_{edge}", f"{edge}_transition"))


def room(setup, point) -> float:
    """Time the window leaves after the input ramp."""
    return point.stop - EDGE_DELAY - setup.slew_ramp(capacitance_slew(setup))


def kit_copy(liberty, folder, name: str, pattern: str, replacement: str):
    """The kit's Liberty file with one edit inside one cell."""
    text = liberty.read_text()
    cell = cell_text(liberty, name)
    edited, count = re.subn(pattern, replacement, cell)
    assert count == 1 and text.count(cell) == 1
    path = folder / liberty.name
    path.write_text(text.replace(cell, edited))
    return path


# calibration windows

def test_calibration_windows_cover_inv_1_at_the_slow_corner():
    setup = kit_setup(CLKINV)
    inv = read_cell(setup.cell.source, INV)
    slew = capacitance_slew(setup)
    for edge, points in calibration_points(setup).items():
        assert [point.loads[0].value for point in points] == pytest.approx(CALIBRATION_LOADS, rel=1e-12)
        for point in points:
            need = edge_time(setup, inv, "Y", "A", edge, slew, point.loads[0].value)
            assert room(setup, point) >= need
        # at the largest load the kit's inv_1 takes about 4.7 ns to rise (delay plus slew)
        largest = edge_time(setup, inv, "Y", "A", edge, slew, CALIBRATION_LOADS[-1])
        assert room(setup, points[-1]) >= 3 * largest


def test_calibration_windows_at_tt_keep_400_ps_for_light_loads():
    setup = kit_setup(CLKINV, TT)
    ramp = setup.slew_ramp(capacitance_slew(setup))
    for points in calibration_points(setup).values():
        assert points[0].stop == EDGE_DELAY + ramp + 400e-12
        assert points[-1].stop > points[0].stop


def test_missing_inv_1_table_is_refused(tmp_path):
    liberty = kit_copy(find_kit().liberty(SLOW.name), tmp_path, INV, r"rise_transition \(", "rise_trans (")
    setup = kit_setup(CLKINV, liberty=liberty)
    with pytest.raises(LibertyError, match="rise_transition missing") as error:
        calibration_points(setup)
    assert str(liberty) in str(error.value)


# capacitance windows

@pytest.mark.parametrize("name", ["clkinv_8", "xnor3_1", "nor4b_4"])
def test_capacitance_windows_cover_inv_1_and_the_cell_at_the_slow_corner(name):
    setup = kit_setup(full_name(name))
    inv = read_cell(setup.cell.source, INV)
    slew = capacitance_slew(setup)
    plans = capacitance_points(setup)
    for (pin, edge), points in plans.items():
        kit_pin = setup.cell.pins[pin]
        load = max(value for value in (kit_pin.capacitance, kit_pin.rise_capacitance, kit_pin.fall_capacitance)
                   if value is not None) * setup.header.capacitance_unit
        assert load < CALIBRATION_LOADS[-1]
        driver = edge_time(setup, inv, "Y", "A", edge, slew, load)
        pin_slew = kit_lookup(setup, inv, "Y", "A", f"{edge}_transition", slew, load)
        for point in points:
            side = {source.pin.removeprefix("in_"): int(source.v1 > 0) for source in point.sources}
            state = arcs.State(tuple((other, 1 - side[other]) for other in setup.cell.inputs if other != pin))
            moved = [edge_time(setup, setup.cell, arc.output, pin, arc.output_edge(edge), pin_slew,
                               other_load(setup, arc.output))
                     for arc in setup.arcs if arc.related_pin == pin and state in arc.states]
            # a holding state moves no output, so its window covers the inv_1 alone
            holding = arcs.holding_states(setup.cell.inputs, {out: setup.cell.pins[out].function
                                                              for out in setup.cell.outputs})[pin]
            assert moved or state in holding, f"{name} {pin} {edge}: no arc found for the point's side state"
            assert room(setup, point) >= driver + max(moved, default=0.0)


def test_capacitance_window_grows_with_the_pin():
    setup = kit_setup(CLKINV)
    short = capacitance_points(setup)[("A", "rise")][0]
    pin = setup.cell.pins["A"]
    bigger = replace(pin, capacitance=4 * pin.capacitance, rise_capacitance=None, fall_capacitance=None)
    setup.cell.pins["A"] = bigger
    setup.edge_times.clear()
    assert capacitance_points(setup)[("A", "rise")][0].stop > short.stop


# the slow corner in ngspice

@pytest.fixture(scope="module")
def slow_inv(extracted_folder):
    return extracted_setup(extracted_folder, CLKINV, SLOW.name)


def test_largest_calibration_load_settles_without_doubling_and_a_short_window_does_not(slow_inv, tmp_path):
    setup = slow_inv
    inv = read_cell(setup.cell.source, INV)
    slew = capacitance_slew(setup)
    point = calibration_points(setup)["rise"][-1]
    need = edge_time(setup, inv, "Y", "A", "rise", slew, CALIBRATION_LOADS[-1])
    short = replace(point, stop=EDGE_DELAY + point.sources[0].ramp + need)
    with Pool(1, tmp_path / "build") as pool:
        sized, cut = pool.run([point, short])
    assert "failed" not in sized and sized["doublings"] == 0
    # the convergence check refuses the first window, which covers delay plus slew and nothing more
    assert "failed" in cut or cut["doublings"] >= 1
