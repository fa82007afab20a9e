"""The main job: characterise a cell list at one corner, write and check its Liberty."""

from __future__ import annotations

import json
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs as arcs_module
from .characterise import DRIVER, Limits, Setup, calibrate, characterise
from .checks.gate import check_written
from .kit import find_kit, full_name, parse_corner
from .liberty.header import read_header
from .liberty.read import read_cell
from .liberty.write import templates_of, write_fragment, write_library
from .netlist import NetlistError, extracted
from .spice.pool import Pool

DEFAULT_CELLS = ["a2bb2oi_1", "mux2i_2", "fa_1", "xnor3_1", "nor4b_4", "clkinv_8"]
DEFAULT_CORNER = "tt_025C_1v80"


class QaError(Exception):
    pass


@dataclass
class Run:
    corner: str
    build: Path
    stages: list[tuple[str, float]] = field(default_factory=list)
    misses: list[str] = field(default_factory=list)
    written_failures: list[str] = field(default_factory=list)

    def stage(self, name: str, started: float) -> None:
        seconds = time.monotonic() - started
        self.stages.append((name, seconds))
        print(f"stage {name}: {seconds:.1f} s", flush=True)


def read_limits(path: Path) -> Limits:
    if not path.is_file():
        raise QaError(f"{path}: limits file missing")
    data = tomllib.loads(path.read_text())
    try:
        limits = data["limits"]
        return Limits(float(limits["arc_error_pct"]), float(limits["arc_error_ps"]))
    except KeyError as error:
        raise QaError(f"{path}: limit {error} missing") from None


def ensure_extracted(build: Path, config: Path, cells: list[str]) -> None:
    missing = [cell for cell in cells if not (build / "extracted" / f"{cell}.spice").is_file()]
    if not missing:
        return
    command = ["signoff", "extract", str(config), *missing]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise QaError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    for cell in missing:
        extracted(build, cell)


def run_qa(cells: list[str], corner_name: str, build: Path, jobs: int, limits_path: Path,
           config: Path, library_name: str | None = None) -> Run:
    run = Run(corner_name, build)
    names = [full_name(cell) for cell in cells]

    started = time.monotonic()
    kit = find_kit()
    corner = parse_corner(corner_name)
    liberty = kit.liberty(corner_name)
    header = read_header(liberty, corner)
    limits = read_limits(limits_path)
    kit_cells = {name: read_cell(liberty, name) for name in names}
    run.stage("kit, header and cells", started)

    started = time.monotonic()
    ensure_extracted(build, config, names + [DRIVER])
    run.stage("extract", started)

    fragments = []
    results = []
    records = []
    report = dict(corner=corner_name, cells={})
    with Pool(jobs, build) as pool:
        first = None
        for name in names:
            cell = kit_cells[name]
            setup = Setup(cell=cell, corner=corner, header=header, models=kit.models,
                          netlist=extracted(build, name), driver_netlist=extracted(build, DRIVER),
                          limits=limits)
            setup.arcs = arcs_module.find_arcs(cell.inputs, {out: cell.pins[out].function for out in cell.outputs})

            if first is None:
                started = time.monotonic()
                curves = calibrate(setup, pool)
                run.stage("inv_1 calibration", started)
                first = setup

            started = time.monotonic()
            result = characterise(setup, pool, curves)
            run.stage(f"characterise {cell.name}", started)

            for table_name, reason in result.failed.items():
                run.misses.append(f"arc:{cell.name}/{corner_name}/{table_name}  {reason}")
            result.tables = [table for table in result.tables if table.name not in result.failed]
            path = build / "fragments" / corner_name / f"{cell.name}.lib"
            write_fragment(path, cell, header, result)
            fragments.append(path)
            results.append(result)

            for table in result.tables:
                gate = result.gates[table.name]
                records.append(dict(cell=cell.name, table=table.name, output=table.arc.output,
                                    related_pin=table.arc.related_pin, sense=table.arc.sense,
                                    output_edge=table.output_edge, points=gate.heldout))
            report["cells"][cell.name] = cell_report(result)
        print(f"ngspice runs: {pool.simulated} simulated, the rest from the cache", flush=True)

    started = time.monotonic()
    name = library_name or f"dalint__{corner_name}"
    library = build / "lib" / corner_name / f"{name}.lib"
    write_library(library, header, name, fragments, templates_of(results))
    record_path = build / "reports" / corner_name / "heldout.json"
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text(json.dumps(dict(corner=corner_name, library=str(library), tables=records), indent=1))
    (build / "reports" / corner_name / "qa.json").write_text(json.dumps(report, indent=1))

    for row in check_written(library, records, limits, header):
        if not row["passed"]:
            run.written_failures.append(f"{row['cell']} {row['table']}: {row['worst']}")
    run.stage("write and check written library", started)
    return run


def cell_report(result) -> dict:
    return dict(
        tables={table.name: dict(worst=result.gates[table.name].worst, step=table.step)
                for table in result.tables},
        failed=result.failed,
        capacitance_ff={pin: {edge: value * 1e15 for edge, value in edges.items()}
                        for pin, edges in result.capacitance.items()},
        charge_check=dict(pin=result.charge_check.get("pin"),
                          charge_ff={edge: value * 1e15 for edge, value in result.charge_check.get("charge", {}).items()},
                          delay_matching_ff={edge: value * 1e15 for edge, value in
                                             result.charge_check.get("delay_matching", {}).items()}),
        leakage_pw={state.when: power * 1e12 for state, power in result.leakage},
        step_tests=result.step_tests,
        problems=result.problems,
    )
