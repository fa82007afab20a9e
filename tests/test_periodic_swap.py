import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

PATCH = ROOT / "tests" / "faults" / "swapped_periodic_edges.patch"

# One toggle run of nor4b_4 A (B=0 C=0 D_N=1) at 69 ps and 9 fF, its second pair timed by the package on
# PYTHONPATH, then judged against the repeated-edge deck through the same calls dalint qa makes.
SCRIPT = """
import json, sys
from pathlib import Path

import numpy as np

from conftest import extracted_setup
from dalint.cell import cell_circuit
from dalint.checks.repeated import check_repeated, periodic_points, run_repeated
from dalint.measure.energy import toggle_at
from dalint.measure.periodic import periodic_timing
from dalint.results import Table
from dalint.spice.pool import Pool

folder, build = Path(sys.argv[1]), Path(sys.argv[2])
setup = extracted_setup(folder, "sky130_fd_sc_hd__nor4b_4")
arc = next(arc for arc in setup.arcs if arc.related_pin == "A")
slew, load = 69e-12, 9e-15
point = toggle_at(setup, cell_circuit(setup), "A", arc.states[0], slew, "Y", load, 1.0, arc)
with Pool(1, build) as pool:
    result = pool.run([point])[0]
timing = periodic_timing(setup.header, arc, result, "swap test")
tables = []
for edge in ("rise", "fall"):
    delay, transition = (np.full((1, 1), value) for value in timing[edge])
    tables.append(Table(arc, edge, np.array([slew]), np.array([load]), delay, transition, np.zeros((1, 1), int), 1.0,
                        delay[None], transition[None]))
points = periodic_points(setup, tables)
rows = check_repeated(points, run_repeated(setup, points, build / "decks"), setup.limits)
import dalint
print(json.dumps([str(Path(path).parent) for path in [dalint.__file__]]))
print(json.dumps([dict(edge=row["input_edge"], passed=row["passed"], share=row["share"],
                       table=point.delay) for row, point in zip(rows, points)]))
"""


def judged(package_root, tmp_path, name):
    environment = dict(os.environ, PYTHONPATH=f"{package_root}{os.pathsep}{ROOT / 'tests'}")
    done = subprocess.run([sys.executable, "-c", SCRIPT, str(tmp_path / "extracted"), str(tmp_path / name)],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert package_root / "dalint" in map(Path, json.loads(done.stdout.strip().splitlines()[-2]))
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_patch_says_it_is_a_deliberate_test_bug():
    assert PATCH.read_text().startswith("This is a deliberate test bug")


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    """The package as it is, and a copy with the planted swap."""
    folder = tmp_path_factory.mktemp("swap")
    patched = folder / "patched"
    shutil.copytree(ROOT / "dalint", patched / "dalint")
    done = subprocess.run(["git", "apply", str(PATCH)], cwd=patched, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    return folder, patched


def test_repeated_edge_deck_passes_the_package_and_fails_the_swapped_edges(copies):
    folder, patched = copies
    clean = judged(ROOT, folder, "clean")
    swapped = judged(patched, folder, "swapped")
    assert [row["passed"] for row in clean] == [True, True]
    assert not any(row["passed"] for row in swapped)

    # the plan's repeated nor4b_4 A edges are about 50 ps (input rise) and 260 ps (input fall) apart
    rise, fall = (row["table"] for row in clean)
    assert 40e-12 < rise < 60e-12 and 240e-12 < fall < 280e-12
    assert min(row["share"] for row in swapped) > 3
