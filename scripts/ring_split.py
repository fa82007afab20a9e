#!/usr/bin/env python3
"""Stage points of a ring at the fixed point of our periodic library, and the error split simulated there."""

from __future__ import annotations

import argparse
import json
import shlex
import sys
from pathlib import Path

import numpy as np

from dalint import arcs
from dalint.arcs import State
from dalint.cell import DRIVER, Setup
from dalint.chain import define_chain
from dalint.kit import find_kit, full_name, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.read import read_cell
from dalint.measure.interp import bilinear
from dalint.netlist import extracted
from dalint.qa import read_limits
from dalint.ring.split import StagePoint, split_unit
from dalint.spice.models import device_library, devices_of
from dalint.spice.pool import Pool, figures_line

ROUNDS = 50
LIMITS = Path("signoff/dalint.limits.toml")
SETTLED = 1e-16


def timing_group(cell, chain):
    """The group of the ring's own state where the library has when groups, else the arc's only one."""
    when = State(chain.side.values).when
    groups = [group for group in cell.pins[chain.output].timing if group.related_pin == chain.input]
    own = [group for group in groups if group.when == when]
    if own:
        return own[0]
    plain = [group for group in groups if group.when is None]
    if len(plain) != 1:
        raise SystemExit(f"{cell.name}: no timing group of {chain.input} to {chain.output} for {when}")
    return plain[0]


def lookup(header, group, name, slew, load):
    table = group.tables[name]
    return float(bilinear(np.asarray(table.index_1) * header.time_unit,
                          np.asarray(table.index_2) * header.capacitance_unit,
                          np.asarray(table.values) * header.time_unit, slew, load))


def fixed_point(header, periodic, first, chain, wire):
    """Input slews of both edges iterated until neither moves by 0.1 fs, a count-limited loop."""
    pin = periodic.pins[chain.input]
    loads = {"rise": pin.fall_capacitance * header.capacitance_unit + wire,
             "fall": pin.rise_capacitance * header.capacitance_unit + wire}
    groups = timing_group(periodic, chain), timing_group(first, chain)
    slews = {"rise": 50e-12, "fall": 50e-12}
    for _ in range(ROUNDS):
        fall = lookup(header, groups[0], "fall_transition", slews["rise"], loads["rise"])
        rise = lookup(header, groups[0], "rise_transition", fall, loads["fall"])
        moved = max(abs(fall - slews["fall"]), abs(rise - slews["rise"]))
        slews = {"rise": rise, "fall": fall}
        if moved < SETTLED:
            break
    else:
        raise SystemExit(f"no fixed point after {ROUNDS} rounds")
    output = {"rise": "fall", "fall": "rise"}
    return [dict(input_edge=edge, slew=slews[edge], load=loads[edge],
                 table_delay=lookup(header, groups[0], f"cell_{output[edge]}", slews[edge], loads[edge]),
                 first_delay=lookup(header, groups[1], f"cell_{output[edge]}", slews[edge], loads[edge]))
            for edge in ("rise", "fall")]


def points_command(args, argv=None) -> int:
    name = full_name(args.cell)
    corner = parse_corner(args.corner)
    periodic_path = args.build / "periodic" / corner.name / f"dalint_periodic__{corner.name}.lib"
    first_path = args.build / "lib" / corner.name / f"dalint__{corner.name}.lib"
    header = read_header(periodic_path, corner)
    periodic, first = read_cell(periodic_path, name), read_cell(first_path, name)
    chain = define_chain(periodic, args.input, args.output, args.state, args.stages, ring=True)
    points = fixed_point(header, periodic, first, chain, args.wire_cap)
    made_by = shlex.join(["scripts/ring_split.py", *(sys.argv[1:] if argv is None else argv)])
    json.dump(dict(made_by=made_by, periodic=str(periodic_path), first_edge=str(first_path),
                   cell=args.cell, input=args.input, output=args.output, side_state=args.state,
                   stages=args.stages, wire=args.wire_cap, period=args.period, corner=corner.name,
                   points=points), sys.stdout, indent=1)
    print()
    return 0


def kit_setup(build: Path, cell_name: str, corner_name: str) -> Setup:
    """The cell on the netlist `dalint qa` extracted into the build folder."""
    kit = find_kit()
    corner = parse_corner(corner_name)
    liberty = kit.liberty(corner.name)
    cell = read_cell(liberty, cell_name)
    netlists = [extracted(build, cell_name).resolve(), extracted(build, DRIVER).resolve()]
    models = device_library(kit.models, corner.process, devices_of(netlists), build / "models")
    setup = Setup(cell=cell, corner=corner, header=read_header(liberty, corner), models=models,
                  netlist=netlists[0], driver_netlist=netlists[1], limits=read_limits(LIMITS))
    setup.arcs = arcs.find_arcs(cell.inputs, {out: cell.pins[out].function for out in cell.outputs})
    return setup


def run_command(args) -> int:
    case = json.loads(args.case.read_text())
    setup = kit_setup(args.build, full_name(case["cell"]), case["corner"])
    chain = define_chain(setup.cell, case["input"], case["output"], case["side_state"], case["stages"], ring=True)
    points = [StagePoint(**point) for point in case["points"]]
    with Pool(args.jobs, args.build) as pool:
        (split,), = pool.run_units([split_unit(setup, chain, case["wire"], case["stages"], points, case["period"])])
        print(figures_line(pool.figures()))
    if "failed" in split:
        print(f"split failed: {split['failed']}")
        return 1
    print(f"period {split['period'] * 1e12:.1f} ps, periodic {split['periodic'] * 1e12:.1f} ps "
          f"({split['error']['percent']:+.2f} %), first edge {split['first'] * 1e12:.1f} ps "
          f"({split['first_error']['percent']:+.2f} %)")
    for name, part in [*split["parts"].items(), *split["beside"].items()]:
        print(f"  {name:16s} {part['seconds'] * 1e12:+8.1f} ps {part['percent']:+7.2f} %")
    for edge, row in split["edges"].items():
        delays = "  ".join(f"{run} {value * 1e12:.2f}" for run, value in row["delays"].items())
        slew = f", real input slew {row['input_slew'] * 1e12:.1f} ps" if row["input_slew"] is not None else ""
        print(f"  input {edge} at {row['slew'] * 1e12:.1f} ps, {row['load'] * 1e15:.3f} fF{slew}: {delays} ps")
    if args.json:
        args.json.write_text(json.dumps(split, indent=1) + "\n")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    points = commands.add_parser("points", help="the fixed point from the libraries in the build folder, as JSON")
    points.add_argument("cell")
    points.add_argument("--input", required=True)
    points.add_argument("--output", required=True)
    points.add_argument("--state", default="")
    points.add_argument("--stages", type=int, default=11)
    points.add_argument("--wire-cap", type=float, default=0.0)
    points.add_argument("--period", type=float, required=True, help="measured ring period, s")
    points.add_argument("--corner", default="tt_025C_1v80")
    points.add_argument("--build", type=Path, default=Path("build"))
    run = commands.add_parser("run", help="simulate the split of a case that points wrote")
    run.add_argument("case", type=Path)
    run.add_argument("--build", type=Path, default=Path("build"))
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--json", type=Path, help="write the whole split here")
    args = parser.parse_args(argv)
    return points_command(args, argv) if args.command == "points" else run_command(args)


if __name__ == "__main__":
    sys.exit(main())
