import subprocess
from pathlib import Path

import pytest

from dalint import arcs
from dalint.characterise import Limits, Setup
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.read import read_cell

ROOT = Path(__file__).resolve().parent.parent
CLKINV = "sky130_fd_sc_hd__clkinv_8"
INV = "sky130_fd_sc_hd__inv_1"


def extract(folder: Path, name: str) -> None:
    # signoff keeps its work folder under the checkout's build/signoff/ unless --out names one, and locks it,
    # so two test workers extracting the same cell would stop each other there
    command = ["signoff", "extract", str(ROOT / "signoff" / "dalint.toml"), name, "--to", str(folder),
               "--out", str(folder / "signoff" / name)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}", pytrace=False)


def extracted_setup(folder: Path, name: str, corner_name: str = "tt_025C_1v80") -> Setup:
    """A cell on its extracted netlist, with the kit's inv_1 as driver."""
    if not (folder / f"{INV}.spice").is_file():
        extract(folder, INV)
    extract(folder, name)
    kit = find_kit()
    corner = parse_corner(corner_name)
    liberty = kit.liberty(corner.name)
    cell = read_cell(liberty, name)
    setup = Setup(cell=cell, corner=corner, header=read_header(liberty, corner), models=kit.models,
                  netlist=folder / f"{name}.spice", driver_netlist=folder / f"{INV}.spice", limits=Limits(5, 2))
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
