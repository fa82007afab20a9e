import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.parse import number_list, parse
from dalint.liberty.write import write_library

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
           "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44",
           "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "tt_100C_1v80"]
TEMPLATES = {(3, 4), (7, 7)}
POWER_TEMPLATES = {(3, 4), (3, None)}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """A library with the kit's header and no cells, per corner, with the header it was written from."""
    kit = find_kit()
    folder = tmp_path_factory.mktemp("corners")
    libraries = {}
    for name in CORNERS:
        header = read_header(kit.liberty(name), parse_corner(name))
        path = folder / f"dalint__{name}.lib"
        write_library(path, header, f"dalint__{name}", [], TEMPLATES, POWER_TEMPLATES)
        libraries[name] = header, path
    return libraries


def printed(group, part: str) -> list[list[float]]:
    return [number_list(text).tolist() for text in group.first_complex(part)]


def test_kit_holds_these_corners():
    assert find_kit().corners() == CORNERS


@pytest.mark.parametrize("name", CORNERS)
def test_header_reads_back_exactly(written, name):
    header, path = written[name]
    library = parse(path.read_text(), str(path))

    # every index rises
    for group in library.groups:
        for part in ("index_1", "index_2"):
            for args in group.all_complex(part):
                index = number_list(args[0])
                assert np.all(np.diff(index) > 0), f"{path}: {group.kind} ({group.args[0]}) {part}: {args[0]}"

    # the driver waveform, in library units, is the one read from the kit
    waveform = header.driver_waveform
    slews = (waveform.slews / header.time_unit).tolist()
    times = (waveform.times / header.time_unit).tolist()
    template = library.child("lu_table_template", "driver_waveform_template")
    driver = library.child("normalized_driver_waveform")
    for group in (template, driver):
        assert printed(group, "index_1") == [slews], f"{path}: {group.kind} index_1"
        assert printed(group, "index_2") == [waveform.levels.tolist()], f"{path}: {group.kind} index_2"
    assert printed(driver, "values") == times, f"{path}: normalized_driver_waveform values"

    # dalint reads its own header, which refuses an index that does not rise
    read_header(path, parse_corner(name))


@pytest.mark.parametrize("name", CORNERS)
def test_opensta_reads_header_cleanly(written, name):
    _, path = written[name]
    assert shutil.which("sta") is not None, "OpenSTA (sta) is not on PATH"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "sta/read_liberty.tcl"], cwd=ROOT,
                          env=dict(os.environ, DALINT_LIBERTY=str(path)), capture_output=True, text=True,
                          timeout=60)
    out = done.stdout + done.stderr
    assert done.returncode == 0, out
    assert f"read {path}" in out, out
    said = out.replace(str(path), "").lower()
    assert "warning" not in said and "error" not in said, out
