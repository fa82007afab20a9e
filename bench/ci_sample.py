#!/usr/bin/env python3
"""Runs the CI sample from an empty cache and prints the simulation figures."""

from __future__ import annotations

import argparse
import json
import shutil
import sys
from pathlib import Path

from dalint.qa import run_qa
from dalint.spice.pool import default_jobs, figures_line

ROOT = Path(__file__).resolve().parent.parent
CI_CELLS = ["clkinv_8", "xnor3_1", "nor4b_4"]
CORNER = "tt_025C_1v80"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=default_jobs())
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "bench")
    parser.add_argument("--json", type=Path, help="also write the figures here")
    args = parser.parse_args()

    # extracted netlists stay, every simulated result goes
    shutil.rmtree(args.build / "cache", ignore_errors=True)
    run = run_qa(CI_CELLS, [CORNER], args.build, args.jobs, ROOT / "signoff" / "dalint.limits.toml",
                 ROOT / "signoff" / "dalint.toml")
    figures = run.figures
    stages = run.stages + run.corners[0].stages
    print(f"bench: CI sample {' '.join(CI_CELLS)} at {CORNER}, empty cache")
    print("bench: " + figures_line(figures))
    for name, seconds in stages:
        print(f"bench: stage {name}: {seconds:.1f} s")
    if args.json:
        args.json.write_text(json.dumps(dict(figures, stages=stages), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
