#!/usr/bin/env python3
"""Two commits' CI sample from an empty cache, run at the same time, each pinned to cores of its own."""

from __future__ import annotations

import argparse
import io
import json
import os
import shutil
import subprocess
import sys
import tarfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__xnor3_1", "sky130_fd_sc_hd__nor4b_4",
         "sky130_fd_sc_hd__inv_1"]
FIGURES = [("simulated", "ngspice runs simulated", "{:d}"), ("cache_hits", "cache hits", "{:d}"),
           ("sessions", "sessions", "{:d}"), ("model_loads", "model loads", "{:d}"),
           ("analysis_seconds", "analysis (s)", "{:.1f}"), ("wall_seconds", "characterisation wall (s)", "{:.1f}"),
           ("efficiency", "efficiency", "{:.2f}")]


def tree_of(revision: str, folder: Path) -> Path:
    """The commit's files, without a worktree of the repository."""
    commit = subprocess.run(["git", "rev-parse", "--short", revision], cwd=ROOT, check=True, capture_output=True,
                            text=True).stdout.strip()
    tree = folder / commit
    shutil.rmtree(tree, ignore_errors=True)
    archive = subprocess.run(["git", "archive", commit], cwd=ROOT, check=True, capture_output=True).stdout
    with tarfile.open(fileobj=io.BytesIO(archive)) as tar:
        tar.extractall(tree, filter="data")
    return tree


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before")
    parser.add_argument("after", nargs="?", default="HEAD")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice jobs, and cores, of each side")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "side-by-side")
    args = parser.parse_args()

    cores = sorted(os.sched_getaffinity(0))
    if len(cores) < 2 * args.jobs:
        print(f"side by side: {2 * args.jobs} cores needed for two sides of {args.jobs} jobs, "
              f"{len(cores)} available", file=sys.stderr)
        return 2
    args.folder.mkdir(parents=True, exist_ok=True)

    # one extraction for both sides
    extracted = args.folder / "extracted"
    subprocess.run(["signoff", "extract", str(ROOT / "signoff" / "dalint.toml"), *CELLS, "--to", str(extracted)],
                   cwd=ROOT, check=True, capture_output=True)

    runs = []
    for side, revision in enumerate((args.before, args.after)):
        tree = tree_of(revision, args.folder)
        build = tree / "build" / "bench"
        shutil.copytree(extracted, build / "extracted")
        pinned = ",".join(str(core) for core in cores[side * args.jobs:(side + 1) * args.jobs])
        log = (args.folder / f"{tree.name}.log").open("w")
        process = subprocess.Popen(
            ["taskset", "-c", pinned, sys.executable, "bench/ci_sample.py", "--jobs", str(args.jobs),
             "--build", str(build), "--json", str(args.folder / f"{tree.name}.json")],
            cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)), stdout=log, stderr=subprocess.STDOUT)
        runs.append((revision, tree.name, pinned, process, log))

    failed = False
    results = []
    for revision, commit, pinned, process, log in runs:
        process.wait()
        log.close()
        if process.returncode != 0:
            print(f"side by side: {revision} ({commit}) exited {process.returncode}, see "
                  f"{args.folder / (commit + '.log')}", file=sys.stderr)
            failed = True
            continue
        results.append((revision, commit, pinned, json.loads((args.folder / f"{commit}.json").read_text())))
    if failed:
        return 1

    print("| figure | " + " | ".join(f"{revision} ({commit}, cores {pinned})"
                                     for revision, commit, pinned, _ in results) + " |")
    print("|---|" + "---|" * len(results))
    for key, label, form in FIGURES:
        print(f"| {label} | " + " | ".join(form.format(figures[key]) for *_, figures in results) + " |")
    names = list(dict.fromkeys(name for *_, figures in results for name, _ in figures["stages"]))
    for name in names:
        values = [dict(figures["stages"]).get(name) for *_, figures in results]
        print(f"| stage {name} (s) | " + " | ".join("-" if value is None else f"{value:.1f}" for value in values)
              + " |")
    print("| all stages (s) | " + " | ".join(f"{sum(seconds for _, seconds in figures['stages']):.1f}"
                                           for *_, figures in results) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
