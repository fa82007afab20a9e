#!/usr/bin/env python3
"""Stage points of a ring at the fixed point of our periodic library, and the error split simulated there."""

from __future__ import annotations

import argparse
import json
import shlex
import sys
from pathlib import Path

from dalint.chain import define_chain
from dalint.kit import full_name, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.read import read_cell
from dalint.ring.setups import kit_state, ring_setups
from dalint.ring.split import StagePoint, split_unit
from dalint.ring.tables import predict_ring, stage_delays
from dalint.spice.pool import Pool, figures_line

LIMITS = Path("signoff/dalint.limits.toml")
CONFIG = Path("signoff/dalint.toml")


def points_command(args, argv=None) -> int:
    name = full_name(args.cell)
    corner = parse_corner(args.corner)
    periodic_path = args.build / "periodic" / corner.name / f"dalint_periodic__{corner.name}.lib"
    first_path = args.build / "lib" / corner.name / f"dalint__{corner.name}.lib"
    header = read_header(periodic_path, corner)
    periodic, first = read_cell(periodic_path, name), read_cell(first_path, name)
    chain = define_chain(periodic, args.input, args.output, args.state, args.stages, ring=True)

    # the fixed point that dalint ring predict finds, and the first-edge table read there
    prediction = predict_ring(periodic, header, chain, args.wire_cap)
    first_delays = stage_delays(first, header, chain, prediction)
    points = [dict(input_edge="rise", slew=prediction["slew_rise"], load=prediction["load_fall"],
                   table_delay=prediction["delay_fall"], first_delay=first_delays["rise"]),
              dict(input_edge="fall", slew=prediction["slew_fall"], load=prediction["load_rise"],
                   table_delay=prediction["delay_rise"], first_delay=first_delays["fall"])]
    made_by = shlex.join(["scripts/ring_split.py", *(sys.argv[1:] if argv is None else argv)])
    json.dump(dict(made_by=made_by, periodic=str(periodic_path), first_edge=str(first_path),
                   cell=args.cell, input=args.input, output=args.output, side_state=args.state,
                   stages=args.stages, wire=args.wire_cap, period=args.period, corner=corner.name,
                   points=points), sys.stdout, indent=1)
    print()
    return 0


def run_command(args) -> int:
    case = json.loads(args.case.read_text())
    name = full_name(case["cell"])
    setup = ring_setups(kit_state([name], case["corner"], args.build, LIMITS), CONFIG)[name]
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
