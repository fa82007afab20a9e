import functools
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from dalint import arcs
from dalint.cell import Limits, Setup
from dalint.characterise import CellResult, Table
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.read import read_cell
from dalint.liberty.write import templates_of, write_fragment, write_library
from dalint.spice.models import device_library, devices_of

ROOT = Path(__file__).resolve().parent.parent
CLKINV = "sky130_fd_sc_hd__clkinv_8"
INV = "sky130_fd_sc_hd__inv_1"
SAMPLE = ROOT / "liberty" / "tt_025C_1v80" / "dalint__tt_025C_1v80.lib"
LEFT_OUT = ROOT / "liberty" / "left_out" / "tt_025C_1v80"
TEMPLATE = re.compile(r"^    (?:lu_table_template|power_lut_template) \((\S+)\) \{\n.*?^    \}\n", re.M | re.S)


def library_with(library: Path, models: list[Path], path: Path) -> Path:
    """A written library with the cells of left-out models put back, with the templates they use, for tests
    whose subject is such a cell beside the written ones."""
    text = library.read_text()
    head, cells = text.split("\n    cell (", 1)
    cells = "\n    cell (" + cells.rstrip().removesuffix("}")
    names = set(TEMPLATE.findall(head))
    for model in models:
        model_head, model_cells = model.read_text().split("\n    cell (", 1)
        extra = [match.group() for match in TEMPLATE.finditer(model_head) if match.group(1) not in names]
        names |= {match.group(1) for match in TEMPLATE.finditer(model_head)}
        waveform = head.index("    normalized_driver_waveform")
        head = head[:waveform] + "".join(extra) + head[waveform:]
        cells += "\n    cell (" + model_cells.rstrip().removesuffix("}")
    path.write_text(head + cells.rstrip() + "\n}\n")
    return path


@functools.cache
def sample_with_left_out() -> Path:
    """The committed CI-sample library with xnor3_1, which it leaves out, put back from its left-out model; one
    copy a test process."""
    return library_with(SAMPLE, sorted(LEFT_OUT.glob("*.lib")), Path(tempfile.mkdtemp(prefix="sample-")) / SAMPLE.name)


def extract(folder: Path, name: str) -> None:
    # signoff keeps its work folder under the checkout's build/signoff/ unless --out names one, and locks it,
    # so two test workers extracting the same cell would stop each other there
    command = ["signoff", "extract", str(ROOT / "signoff" / "dalint.toml"), name, "--to", str(folder),
               "--out", str(folder / "signoff" / name)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}", pytrace=False)


def planning_setup(name: str, corner_name: str = "tt_025C_1v80") -> Setup:
    """A kit cell with made-up netlist paths, enough to plan its points for a fake bench."""
    kit = find_kit()
    corner = parse_corner(corner_name)
    liberty = kit.liberty(corner.name)
    cell = read_cell(liberty, name)
    setup = Setup(cell=cell, corner=corner, header=read_header(liberty, corner), models=kit.models,
                  netlist=Path("cells.spice"), driver_netlist=Path("inv_1.spice"), limits=Limits(5, 2))
    setup.arcs = arcs.find_arcs(cell.inputs, {output: cell.pins[output].function for output in cell.outputs})
    return setup


def extracted_setup(folder: Path, name: str, corner_name: str = "tt_025C_1v80") -> Setup:
    """A cell on its extracted netlist, with the kit's inv_1 as driver."""
    if not (folder / f"{INV}.spice").is_file():
        extract(folder, INV)
    extract(folder, name)
    kit = find_kit()
    corner = parse_corner(corner_name)
    liberty = kit.liberty(corner.name)
    cell = read_cell(liberty, name)
    netlists = [folder / f"{name}.spice", folder / f"{INV}.spice"]
    models = device_library(kit.models, corner.process, devices_of(netlists), folder / "models")
    setup = Setup(cell=cell, corner=corner, header=read_header(liberty, corner), models=models,
                  netlist=netlists[0], driver_netlist=netlists[1], limits=Limits(5, 2))
    setup.arcs = arcs.find_arcs(cell.inputs, {out: cell.pins[out].function for out in cell.outputs})
    return setup


@pytest.fixture(scope="session")
def extracted_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("extracted")


@pytest.fixture(scope="session")
def clkinv_setup(extracted_folder):
    """clkinv_8 at tt_025C_1v80 on its extracted netlist, with the kit's inv_1 as driver."""
    return extracted_setup(extracted_folder, CLKINV)


@pytest.fixture(scope="session")
def nor4b_setup(extracted_folder):
    return extracted_setup(extracted_folder, "sky130_fd_sc_hd__nor4b_4")


@pytest.fixture(scope="session")
def fa_setup(extracted_folder):
    return extracted_setup(extracted_folder, "sky130_fd_sc_hd__fa_1")


@pytest.fixture(scope="session")
def mux2i_select_library(tmp_path_factory):
    """A library of mux2i_2 with made-up tables on the arcs from S, which has one state a sense, and the
    arcs it was written from. Each state is 20 ps slower than the one before."""
    corner = parse_corner("tt_025C_1v80")
    liberty = find_kit().liberty(corner.name)
    cell = read_cell(liberty, "sky130_fd_sc_hd__mux2i_2")
    header = read_header(liberty, corner)
    found = [arc for arc in arcs.find_arcs(cell.inputs, {"Y": cell.pins["Y"].function}) if arc.related_pin == "S"]
    result = CellResult(cell.name, corner.name)
    index_1, index_2 = np.array([0.01e-9, 0.1e-9, 1e-9]), np.array([1e-15, 10e-15, 50e-15])
    for number, arc in enumerate(found):
        for edge in ("rise", "fall"):
            delay = (100e-12 + 20e-12 * number + 0.2 * index_1[:, None] + 2000 * index_2[None, :])[None]
            result.tables.append(Table(arc, edge, index_1, index_2, delay[0], delay[0] / 2, np.zeros((3, 3), int),
                                       1.0, delay, delay / 2))
    result.capacitance = {pin: {"rise": 2e-15, "fall": 2e-15} for pin in cell.inputs}
    return library_of(tmp_path_factory.mktemp("mux2i"), cell, header, result), found


def library_of(folder: Path, cell, header, result) -> Path:
    """A tt library of one cell written from made-up results."""
    fragment = folder / f"{cell.name.removeprefix('sky130_fd_sc_hd__')}.lib"
    write_fragment(fragment, cell, header, result)
    path = folder / "dalint__tt_025C_1v80.lib"
    write_library(path, header, "dalint__tt_025C_1v80", [fragment], templates_of([result]))
    return path


# skips fail
def fail_skip(report) -> None:
    # A test that cannot run has judged nothing, so it must not pass as a skip. An xfail is reported as a
    # skip too, and keeps its outcome.
    if report.skipped and not hasattr(report, "wasxfail"):
        reason = report.longrepr[2] if isinstance(report.longrepr, tuple) else report.longrepr
        report.outcome = "failed"
        report.longrepr = f"{reason} (a test that cannot run fails)"


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    fail_skip(outcome.get_result())


@pytest.hookimpl(hookwrapper=True)
def pytest_make_collect_report(collector):
    outcome = yield
    fail_skip(outcome.get_result())
