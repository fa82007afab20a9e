from dataclasses import replace
from pathlib import Path

import pytest

from dalint.cell import cell_circuit, step_for, window
from dalint.kit import find_kit
from dalint.measure.leakage import leakage_points
from dalint.measure.timing import timing_point
from dalint.spice.bench import point_key
from dalint.spice.models import MARK, ModelError, device_library, devices_of, section_lines
from dalint.spice.pool import Pool

from conftest import CLKINV, extracted_setup


@pytest.fixture(scope="module")
def kit_library():
    return find_kit().models


def test_cut_down_section_holds_the_devices_and_the_parameters(kit_library, tmp_path):
    devices = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    path = device_library(kit_library, "tt", devices, tmp_path)
    text = path.read_text()
    assert text.startswith(MARK) and text.count(".lib tt\n") == 1 and text.rstrip().endswith(".endl tt")
    subcircuits = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert subcircuits == devices
    assert ".option scale=1.0u" in text and "* parameters_fet_tt.spice" in text
    # the same text lands in the same file, and another section in another
    assert device_library(kit_library, "tt", devices, tmp_path) == path
    assert device_library(kit_library, "ss", devices, tmp_path) != path
    assert len(list(tmp_path.iterdir())) == 2


def test_cut_down_library_path_is_absolute(kit_library, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = device_library(kit_library, "tt", ["sky130_fd_pr__nfet_01v8"], Path("build") / "models")
    assert path.is_absolute() and path.is_file()


def test_device_outside_the_fet_models_keeps_the_whole_library(kit_library, tmp_path):
    devices = ["sky130_fd_pr__diode_pw2nd_05v5", "sky130_fd_pr__nfet_01v8"]
    assert device_library(kit_library, "tt", devices, tmp_path) == kit_library
    assert not list(tmp_path.iterdir())


def test_devices_come_from_the_netlists(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                       "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    assert devices_of([netlist]) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.include continuous/models_fet.spice\n.endl tt\n", None),
    (".lib tt\n.include continuous/parameters_fet_tt.spice\n.endl tt\n", "no models_fet.spice"),
    (".lib tt\n.option scale=1u\n.include continuous/models_fet.spice\n.endl tt\n", "not understood"),
    (".lib ss\n.include continuous/models_fet.spice\n.endl ss\n", "no section tt"),
    (".lib tt\n.include continuous/models_fet.spice\n", "no section tt"),
])
def test_garbled_library_fails(kit_library, tmp_path, text, message):
    folder = tmp_path / "kit"
    (folder / "continuous").mkdir(parents=True)
    (folder / "continuous" / "models_fet.spice").write_text(
        ".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends sky130_fd_pr__nfet_01v8\n")
    (folder / "continuous" / "parameters_fet_tt.spice").write_text(".param a=1\n")
    library = folder / "sky130.lib.spice"
    library.write_text(text)
    if message is None:
        assert device_library(library, "tt", ["sky130_fd_pr__nfet_01v8"], tmp_path / "out").is_file()
        return
    with pytest.raises(ModelError, match=message):
        device_library(library, "tt", ["sky130_fd_pr__nfet_01v8"], tmp_path / "out")


def test_unended_subcircuit_fails(tmp_path):
    folder = tmp_path / "kit"
    (folder / "continuous").mkdir(parents=True)
    (folder / "continuous" / "models_fet.spice").write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n")
    library = folder / "sky130.lib.spice"
    library.write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    with pytest.raises(ModelError, match="no .ends"):
        device_library(library, "tt", ["sky130_fd_pr__nfet_01v8"], tmp_path / "out")
    assert section_lines(library, "tt") == [".include continuous/models_fet.spice"]


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v28", "ff_n40C_1v95"])
def test_cut_down_library_simulates_exactly_as_the_whole_one(extracted_folder, tmp_path, corner):
    setup = extracted_setup(extracted_folder, CLKINV, corner)
    kit = find_kit().models
    cut = device_library(kit, setup.corner.process, devices_of([setup.netlist, setup.driver_netlist]),
                         tmp_path / "models")
    assert cut != kit
    arc = setup.arcs[0]
    points = []
    for edge in ("rise", "fall"):
        slew, load = 0.1e-9, 20e-15
        stop = window(setup, arc, arc.output_edge(edge), slew, load)
        points.append(timing_point(setup, cell_circuit(setup), arc, arc.states[0], edge, slew, load, stop,
                                   step_for(stop, 1.0, setup.slew_ramp(slew))))
    points += leakage_points(setup)
    whole = [replace(point, circuit=replace(point.circuit, models=str(kit))) for point in points]
    cut_down = [replace(point, circuit=replace(point.circuit, models=str(cut))) for point in points]
    with Pool(2, tmp_path / "build") as pool:
        results = pool.run(whole + cut_down)
    assert all("failed" not in result for result in results)
    assert results[:len(points)] == results[len(points):]
    # the two are told apart in the cache
    assert point_key(whole[0], "ngspice-45") != point_key(cut_down[0], "ngspice-45")
