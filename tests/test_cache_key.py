import os
from dataclasses import replace

from dalint.spice.bench import Circuit, Point, Probe, folder_digest, point_key
from dalint.spice.models import MARK


def point(tmp_path, netlist_text="* cell\n", netlist_folder=None):
    models = tmp_path / "models" / "top.lib.spice"
    models.parent.mkdir(exist_ok=True)
    if not models.exists():
        models.write_text(".lib tt\n.include parts/fet.spice\n.endl tt\n")
        (models.parent / "parts").mkdir()
        (models.parent / "parts" / "fet.spice").write_text("* fet v1\n")
    netlist = (netlist_folder or tmp_path) / "cell.spice"
    netlist.write_text(netlist_text)
    circuit = Circuit(bench="cell", cell="nokit_1", corner="tt_025C_1v80", section="tt", temperature=25.0,
                      vdd=1.8, models=str(models), netlist=str(netlist), instances=(), source_pins=(),
                      load_nodes=())
    return Point(circuit=circuit, sources=(), loads=(), analysis="tran", stop=1e-9, step=1e-12)


def test_key_follows_included_model_files(tmp_path):
    first = point_key(point(tmp_path), "ngspice-45")
    assert point_key(point(tmp_path), "ngspice-45") == first
    assert point_key(point(tmp_path), "ngspice-46") != first
    (tmp_path / "models" / "parts" / "fet.spice").write_text("* fet v2, a changed model\n")
    folder_digest.cache_clear()
    assert point_key(point(tmp_path), "ngspice-45") != first


def test_key_follows_netlist(tmp_path):
    first = point_key(point(tmp_path), "ngspice-45")
    assert point_key(point(tmp_path, "* cell, extracted again\n"), "ngspice-45") != first


def test_key_does_not_follow_the_netlist_folder(tmp_path):
    (tmp_path / "copy").mkdir()
    assert point_key(point(tmp_path), "ngspice-45") == point_key(point(tmp_path, netlist_folder=tmp_path / "copy"),
                                                                 "ngspice-45")


def test_cut_down_models_key_on_their_own_file(tmp_path):
    folder = tmp_path / "cut"
    folder.mkdir()
    cut = folder / "sky130_tt_0.lib.spice"
    cut.write_text(f"{MARK}: test\n.lib tt\n.endl tt\n")
    base = point(tmp_path)
    moved = replace(base, circuit=replace(base.circuit, models=str(cut)))
    first = point_key(moved, "ngspice-45")
    # another section's file beside it changes nothing
    (folder / "sky130_ss_0.lib.spice").write_text(f"{MARK}: other\n.lib ss\n.endl ss\n")
    assert point_key(moved, "ngspice-45") == first
    cut.write_text(f"{MARK}: test\n.lib tt\n.param a=2\n.endl tt\n")
    os.utime(cut, ns=(1, 1))
    assert point_key(moved, "ngspice-45") != first


def test_key_follows_the_probes_start_time_and_interpolation(tmp_path):
    base = point(tmp_path)
    keys = {point_key(replace(base, probes=probes), "ngspice-45")
            for probes in ((Probe("Y", "rise", 0.5),), (Probe("Y", "rise", 0.5, 1e-10),),
                           (Probe("Y", "rise", 0.5, 1e-10, True),), (Probe("Y", "rise", 0.5, 2e-10, True),))}
    assert len(keys) == 4
