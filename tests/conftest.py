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


@pytest.fixture(scope="session")
def clkinv_setup(tmp_path_factory):
    """clkinv_8 at tt_025C_1v80 on its extracted netlist, with the kit's inv_1 as driver."""
    folder = tmp_path_factory.mktemp("extracted")
    subprocess.run(["signoff", "extract", str(ROOT / "signoff" / "dalint.toml"), CLKINV, INV, "--to", str(folder)],
                   check=True, cwd=ROOT, capture_output=True)
    kit = find_kit()
    corner = parse_corner("tt_025C_1v80")
    liberty = kit.liberty(corner.name)
    cell = read_cell(liberty, CLKINV)
    setup = Setup(cell=cell, corner=corner, header=read_header(liberty, corner), models=kit.models,
                  netlist=folder / f"{CLKINV}.spice", driver_netlist=folder / f"{INV}.spice", limits=Limits(5, 2))
    setup.arcs = arcs.find_arcs(cell.inputs, {"Y": cell.pins["Y"].function})
    return setup
