"""dalint command line."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .qa import DEFAULT_CELLS, DEFAULT_CORNER, QaError, run_qa
from .spice.pool import default_jobs


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="dalint")
    commands = parser.add_subparsers(dest="command", required=True)

    qa = commands.add_parser("qa", help="characterise cells at one corner and write their Liberty")
    qa.add_argument("cells", nargs="*", default=DEFAULT_CELLS)
    qa.add_argument("--corner", default=DEFAULT_CORNER)
    qa.add_argument("--build", type=Path, default=Path("build"))
    qa.add_argument("--jobs", type=int, default=default_jobs())
    qa.add_argument("--config", type=Path, default=Path("signoff/dalint.toml"))
    qa.add_argument("--limits", type=Path, default=Path("signoff/dalint.limits.toml"))
    qa.add_argument("--misses", type=Path, help="write the arcs left out, one pending row each")

    args = parser.parse_args(argv)
    if args.command == "qa":
        try:
            run = run_qa(args.cells, args.corner, args.build, args.jobs, args.limits, args.config)
        except QaError as error:
            print(f"dalint: {error}", file=sys.stderr)
            return 2
        if args.misses:
            args.misses.parent.mkdir(parents=True, exist_ok=True)
            args.misses.write_text("".join(f"{row}\n" for row in run.misses))
        for row in run.misses:
            print(f"miss: {row}")
        for row in run.written_failures:
            print(f"written library misses: {row}")
        for row in run.check_failures:
            print(f"check fails: {row}")
        print("stage times: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in run.stages))
        return 1 if run.written_failures or run.check_failures else 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
