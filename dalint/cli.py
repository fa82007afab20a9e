"""dalint command line."""

from __future__ import annotations

import argparse
import sys
import traceback
from pathlib import Path

from .arcs import FunctionError
from .findings import FindingsError
from .checks.gate import GateError
from .checks.pending import PendingError, read_rows, verdict
from .kit import KitError, corner_list, full_name
from .liberty.header import HeaderError
from .liberty.parse import LibertyError
from .liberty.write import write_whole
from .measure import MeasureError
from .netlist import NetlistError
from .ring import RingError
from .ring import predict as ring_predict
from .ring import simulate as ring_simulate
from .qa import DEFAULT_CELLS, DEFAULT_CORNER, QaError, run_qa
from .spice.cache import CacheError
from .spice.models import ModelError
from .spice.ngspice import SpiceError
from .spice.pool import PoolError, default_jobs


STOPS = (QaError, KitError, HeaderError, LibertyError, FunctionError, MeasureError, NetlistError, SpiceError,
         ModelError, GateError, PoolError, CacheError, FindingsError, RingError)


# exit codes
PASSED, MISSED, STOPPED, CRASHED = 0, 1, 2, 3


def main(argv: list[str] | None = None) -> int:
    try:
        return command(argv)
    except Exception:
        # Anything not raised as one of the STOPS is a fault of dalint itself, not a verdict on the
        # library, so it must never share the exit code of a missed gate.
        traceback.print_exc()
        print("dalint: internal error (the traceback above is a fault of dalint, not a finding)", file=sys.stderr)
        return CRASHED


def command(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="dalint")
    commands = parser.add_subparsers(dest="command", required=True)

    qa = commands.add_parser("qa", help="characterise cells at a list of corners and write their Liberty")
    qa.add_argument("cells", nargs="*", default=DEFAULT_CELLS)
    qa.add_argument("--corner", action="append",
                    help=f"a corner, a comma-separated list or 'all', and may be given again (default: {DEFAULT_CORNER})")
    qa.add_argument("--build", type=Path, default=Path("build"))
    qa.add_argument("--jobs", type=int, default=default_jobs())
    qa.add_argument("--config", type=Path, default=Path("signoff/dalint.toml"))
    qa.add_argument("--limits", type=Path, default=Path("signoff/dalint.limits.toml"))
    qa.add_argument("--misses", type=Path, help="write the arcs left out, one pending row each, to FOLDER/CORNER")
    qa.add_argument("--cached-only", action="store_true", help="stop if a point is not in the build's cache")
    qa.add_argument("--no-chains", action="store_true", help="leave out the timed chains")
    qa.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                    help="the list of open items that the verdict reads")

    check = commands.add_parser("check", help="gate the written library again from its unseen record")
    check.add_argument("--corner", default=DEFAULT_CORNER)
    check.add_argument("--build", type=Path, default=Path("build"))
    check.add_argument("--limits", type=Path, default=Path("signoff/dalint.limits.toml"))

    chain = commands.add_parser("chain", help="simulate one chain of a cell and time it with the written library")
    chain.add_argument("cell")
    chain.add_argument("--input", required=True)
    chain.add_argument("--output", required=True)
    chain.add_argument("--state", default="", help="the other inputs, such as 'B=0 C=0'")
    chain.add_argument("--stages", type=int, default=11)
    chain.add_argument("--wire-cap", type=float, default=0.0, help="farads on every stage's output")
    chain.add_argument("--corner", default=DEFAULT_CORNER)
    chain.add_argument("--build", type=Path, default=Path("build"))
    chain.add_argument("--library", type=Path, help="default: the library written in the build folder")
    chain.add_argument("--jobs", type=int, default=default_jobs())
    chain.add_argument("--config", type=Path, default=Path("signoff/dalint.toml"))
    chain.add_argument("--limits", type=Path, default=Path("signoff/dalint.limits.toml"))

    report = commands.add_parser("report", help="compare the shipped tables with the written library")
    report.add_argument("cells", nargs="*", help="default: every cell of the written library")
    report.add_argument("--corner", default=DEFAULT_CORNER)
    report.add_argument("--build", type=Path, default=Path("build"))
    report.add_argument("--library", type=Path, help="default: the library written in the build folder")
    report.add_argument("--shipped", type=Path, help="default: the kit's Liberty file of the corner")
    report.add_argument("--periodic", type=Path,
                        help="our periodic library for the history rule (default: the one in the build folder)")
    report.add_argument("--limits", type=Path, default=Path("signoff/dalint.limits.toml"))

    corners = commands.add_parser("corners", help="sign off every corner of a run: its configuration and summary")
    steps = corners.add_subparsers(dest="step", required=True)
    config = steps.add_parser("config", help="write the signoff configuration of the run's cells and corners")
    config.add_argument("cells", nargs="*", default=DEFAULT_CELLS)
    config.add_argument("--corner", action="append", help="as for dalint qa")
    config.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    config.add_argument("--build", type=Path, default=Path("build"))
    config.add_argument("--every-library", action="store_true",
                        help="name every corner's library, also those signoff/pending leaves out")
    config.add_argument("--to", type=Path, default=Path("build/corners/dalint_corners.toml"))
    summary = steps.add_parser("report", help="write build/reports/corners.md after signoff has run")
    summary.add_argument("--corner", action="append", help="as for dalint qa")
    summary.add_argument("--build", type=Path, default=Path("build"))
    summary.add_argument("--signoff", type=Path, default=Path("build/signoff/dalint_corners/report.json"))
    summary.add_argument("--medians", type=Path, default=Path("build/corners/every_library.json"),
                         help="signoff's report of its reference check on every corner's library")
    summary.add_argument("--arcs", type=Path, default=Path("build/corners/every_library.json"),
                         help="signoff's report of its arcs check on every corner's library")
    summary.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    summary.add_argument("--limits", type=Path, default=Path("signoff/dalint.limits.toml"))

    ring = commands.add_parser("ring", help="ring oscillators: simulate transistor rings, predict rings from tables")
    ring_steps = ring.add_subparsers(dest="step", required=True)
    ring_simulate.add_arguments(ring_steps.add_parser("simulate", help="simulate transistor rings and write their CSV"))
    ring_predict.add_arguments(ring_steps.add_parser("predict", help="predict every ring of a CSV four ways"))

    args = parser.parse_args(argv)
    if args.command == "ring":
        return ring_simulate.command(args) if args.step == "simulate" else ring_predict.command(args)
    if args.command == "corners":
        return sign_off_corners(args)
    if args.command == "report":
        return findings_report(args)
    if args.command == "check":
        return check_written_library(args)
    if args.command == "chain":
        return time_one_chain(args)
    if args.command == "qa":
        return characterise_corners(args)
    return STOPPED


def characterise_corners(args) -> int:
    try:
        rows = read_rows(args.pending)
    except PendingError as error:
        print(f"dalint: {error}", file=sys.stderr)
        return STOPPED
    try:
        corners = corner_list(args.corner or [DEFAULT_CORNER])
        runs = run_qa(args.cells, corners, args.build, args.jobs, args.limits, args.config,
                      cached_only=args.cached_only, chains=not args.no_chains)
    except STOPS as error:
        print(f"dalint: {error}", file=sys.stderr)
        return STOPPED
    cells = " ".join(full_name(cell) for cell in args.cells)
    for run in runs.corners:
        if args.misses:
            write_whole(args.misses / run.corner, f"# corner: {run.corner}\n# cells: {cells}\n"
                        + "".join(f"{row}\n" for row in listable_rows(run)))
        for row in run.misses:
            print(f"miss: {row}")
        for row in run.written_failures:
            print(f"{run.corner} written library misses: {row}")
        for row in run.check_failures:
            print(f"{run.corner} check fails: {row}")
        print(f"{run.corner} stage times: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in run.stages))
    print("stage times: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in runs.stages))

    word, lines = verdict(run_failures(runs), rows)
    for line in lines[:-1]:
        print(line)
    summary = lines[-1] if word != "PASS" else "every check passed"
    print(f"QA {word}: {summary} ({len(args.cells)} cells at {', '.join(corners)})")
    return MISSED if word == "FAIL" else PASSED


def listable_rows(run) -> list[str]:
    """The misses file's rows: what was left out, then every failed check that signoff/pending may list."""
    rows = list(run.misses)
    keys = {row.split()[0] for row in rows}
    for failure in run.written_failures + run.check_failures:
        if not failure.gate and failure.key not in keys:
            keys.add(failure.key)
            rows.append(f"{failure.key}  {failure.text}"[:900])
    return rows


def run_failures(runs) -> list[tuple[str, str, bool]]:
    """Every arc or cell left out and every failed check of a run, with the key that may list it."""
    failures = []
    for run in runs.corners:
        missed = set()
        for row in run.misses:
            key = row.split()[0]
            missed.add(key)
            failures.append((key, f"{run.corner} miss: {row}", False))
        for failure in run.written_failures + run.check_failures:
            # a cell left out for its power carries its miss row already
            if failure.key in missed and not failure.gate:
                continue
            failures.append((failure.key, f"{run.corner} {failure.text}", failure.gate))
    return failures


def sign_off_corners(args) -> int:
    from .checks.pending import PendingError, read_rows
    from .corners import CornersError, add_median, configuration, left_out_corners, summary
    from .report import commit

    try:
        corners = corner_list(args.corner or [DEFAULT_CORNER])
        rows = read_rows(args.pending)
        left_out = left_out_corners(rows)
        if args.step == "config":
            if args.every_library:
                left_out = {}
            write_whole(args.to, configuration(args.cells, corners, left_out, args.build))
            print(f"dalint corners: {args.to} names {len(corners) - len(left_out)} of {len(corners)} corners' "
                  "libraries")
            return PASSED
        made_by = f"`dalint corners report` at commit {commit()}"
        text, misses, medians = summary(corners, args.build, args.signoff, args.medians, args.arcs, args.limits, rows,
                                        made_by)
        for corner, median in medians.items():
            add_median(args.build / "reports" / corner / "findings.md", corner, median,
                       f"signoff's reference check of every corner's library, read by {made_by}")
        write_whole(args.build / "reports" / "corners.md", text)
    except (OSError, PendingError, CornersError) + STOPS as error:
        print(f"dalint corners: {error}", file=sys.stderr)
        return STOPPED
    print(f"dalint corners: {args.build / 'reports' / 'corners.md'} written for {len(medians)} of {len(corners)} "
          "corners")
    for miss in misses:
        print(f"MISS {miss}")
    return MISSED if misses else PASSED


def check_written_library(args) -> int:
    from .checks.gate import check_written, load_records
    from .checks.power import check_power_written, load_power_records
    from .checks.written import check_read_back, load_written
    from .kit import find_kit, parse_corner
    from .liberty.header import read_header
    from .liberty.library import read_written
    from .qa import read_limits

    record = args.build / "reports" / args.corner / "unseen.json"
    try:
        corner = parse_corner(args.corner)
        records, path = load_records(record)
        written = load_written(record)
        header = read_header(find_kit().liberty(args.corner), corner)
        limits = read_limits(args.limits)
        power_records = load_power_records(record)
        library = read_written(path, corner)
        problems = check_read_back(library, written)
        if not problems:
            rows = check_written(library, records, limits, header)
            power = check_power_written(library, power_records, header)
    except (OSError,) + STOPS as error:
        print(f"dalint check: {error}", file=sys.stderr)
        return STOPPED

    for problem in problems:
        print(f"MISS read back: {problem}")
    print(f"dalint check: {path} read back, {len(problems)} differences from what the run wrote")
    if problems:
        print("dalint check: timing and energy gates not run, because the library is not the one the run wrote")
        return MISSED
    for row in rows:
        worst = row["worst"]
        verdict = "pass" if row["passed"] else "MISS"
        state = f" when {row['when']}" if row.get("when") else ""
        print(f"{verdict} {row['cell']} {row['table']}{state}: worst {worst['quantity']} {worst['error_pct']:+.2f} % "
              f"({worst['error_ps']:+.2f} ps), {worst['ratio']:.2f} of the bound")
    missed = sum(not row["passed"] for row in rows)
    print(f"dalint check: {len(rows)} timing tables, {missed} miss")
    for row in power:
        verdict = "pass" if row["passed"] else "MISS"
        if row["reason"]:
            print(f"{verdict} {row['cell']} {row['group']} {row['edge']} energy: {row['reason']}")
            continue
        worst = row["worst"]
        print(f"{verdict} {row['cell']} {row['group']} {row['edge']} energy: worst {worst['error_pct']:+.2f} % "
              f"({worst['error_fj']:+.3f} fJ), {worst['ratio']:.2f} of the bound")
    power_missed = sum(not row["passed"] for row in power)
    print(f"dalint check: {len(power)} energy tables, {power_missed} miss")
    return MISSED if missed or power_missed else PASSED


def findings_report(args) -> int:
    from .checks.findings import failure_text
    from .report import commit, write_report
    from .kit import find_kit, parse_corner
    from .liberty.library import read_written
    from .qa import read_limits

    try:
        corner = parse_corner(args.corner)
        library = args.library or args.build / "lib" / args.corner / f"dalint__{args.corner}.lib"
        shipped = args.shipped or find_kit().liberty(args.corner)
        limits = read_limits(args.limits)
        if not library.is_file():
            raise FindingsError(f"{library}: our library missing (run dalint qa first, or name one with --library)")
        written = read_written(library, corner)
        cells = args.cells or written.names
        if args.periodic is not None and not args.periodic.is_file():
            raise FindingsError(f"{args.periodic}: periodic library missing (named with --periodic)")
        periodic = args.periodic or args.build / "periodic" / args.corner / f"dalint_periodic__{args.corner}.lib"
        folder = args.build / "reports" / args.corner
        made_by = f"`dalint report` at commit {commit()}"
        found, checked = write_report(cells, corner, shipped, written, folder, limits, made_by, periodic)
    except (OSError,) + STOPS as error:
        print(f"dalint report: {error}", file=sys.stderr)
        return STOPPED
    compared = sum(row.compared for cell in found for row in cell.rows)
    print(f"dalint report: {compared} shipped entries of {len(found)} cells compared, in {folder / 'findings.md'}")
    not_run = sum(len(cell.history_not_run) for cell in found)
    if not_run:
        print(f"dalint report: history rule not run on {not_run} timing group{'' if not_run == 1 else 's'} (the "
              f"History section of "
              f"{folder / 'findings.md'} says why)")
    failed = [row for row in checked if not row["passed"]]
    for row in failed:
        print(f"MISS {failure_text(row)}")
    print(f"dalint report: {len(checked)} table kinds read from a second source, {len(failed)} fail")
    return MISSED if failed else PASSED


def time_one_chain(args) -> int:
    from .chain import ChainError, check_wires, define_chain, run_chains
    from .cell import DRIVER, Setup, check_kit_cell
    from .kit import find_kit, parse_corner
    from .liberty.header import read_header
    from .liberty.read import read_cell
    from .netlist import extracted
    from .measure.waveform import REFERENCE
    from .qa import check_netlists, edge_header, ensure_extracted, read_limits
    from .spice.models import device_library, devices_of

    try:
        check_wires((args.wire_cap,))
        kit = find_kit()
        corner = parse_corner(args.corner)
        liberty = kit.liberty(args.corner)
        header = read_header(liberty, corner)
        limits = read_limits(args.limits)
        cell = read_cell(liberty, full_name(args.cell))
        check_kit_cell(cell)
        chain = define_chain(cell, args.input, args.output, args.state, args.stages)
        library = args.library or args.build / "lib" / args.corner / f"dalint__{args.corner}.lib"
        if not library.is_file():
            raise ChainError(f"{library}: library missing (run dalint qa first, or name one with --library)")
        ensure_extracted(args.build, args.config, [cell.name, DRIVER, REFERENCE])
        check_netlists(args.build, [cell])
        models = device_library(kit.models, corner.process,
                                devices_of([extracted(args.build, name) for name in (cell.name, DRIVER, REFERENCE)]),
                                args.build / "models")
        header = edge_header(header, corner, models, args.build)
        setup = Setup(cell=cell, corner=corner, header=header, models=models,
                      netlist=extracted(args.build, cell.name).resolve(),
                      driver_netlist=extracted(args.build, DRIVER).resolve(), limits=limits)
        verdicts = run_chains([(setup, chain)], library, args.build, args.jobs, wires=(args.wire_cap,),
                              progress=lambda text: print(text, flush=True))
    except (ChainError,) + STOPS as error:
        print(f"dalint chain: {error}", file=sys.stderr)
        return STOPPED
    return PASSED if all(verdict["passed"] for verdict in verdicts) else MISSED


if __name__ == "__main__":
    sys.exit(main())
