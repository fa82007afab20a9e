"""signoff/pending against the arcs a run left out, and no accuracy gate on the list."""

from __future__ import annotations

import sys
from pathlib import Path

CONFIGURATIONS = ("dalint", "dalint_hot", "dalint_plain")
ACCURACY_CHECKS = ("arcs", "reference")
GATE_ITEMS = ("/delay/", "/slew/")
OWN_GATES = ("gate", "unseen", "accuracy")


class PendingError(Exception):
    pass


def read_rows(path: Path) -> dict[str, str]:
    if not path.is_file():
        raise PendingError(f"{path}: missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise PendingError(f"{path}:{number}: row without a reason: {line!r}")
        if fields[0] in rows:
            raise PendingError(f"{path}:{number}: key {fields[0]} listed twice")
        rows[fields[0]] = fields[1].strip()
    return rows


def accuracy_rows(rows: dict[str, str]) -> list[str]:
    found = []
    for key in rows:
        parts = key.split(":")
        if parts[0] in OWN_GATES:
            found.append(key)
        elif len(parts) >= 2 and parts[0].split("-")[0] in CONFIGURATIONS and parts[1] in ACCURACY_CHECKS:
            item = ":".join(parts[2:])
            if parts[1] == "reference" or not item or "*" in item or any(gate in f"/{item}/" for gate in GATE_ITEMS):
                found.append(key)
    return found


def run_cells(path: Path) -> list[str]:
    """The cells a misses file speaks for, from its `# cells:` line."""
    for line in path.read_text().splitlines():
        if line.startswith("# cells:"):
            return line.split(":", 1)[1].split()
    raise PendingError(f"{path}: no '# cells:' line")


def compare(pending: dict[str, str], misses: dict[str, str], corner: str, cells: list[str]) -> list[str]:
    """Problems: a miss not listed, a listed miss of this run's cells that no longer misses, an
    accuracy gate on the list."""
    problems = []
    for key, reason in misses.items():
        if key not in pending:
            problems.append(f"missed but not in signoff/pending: {key}  {reason}")
    for key in pending:
        if key.split(":")[0] not in ("arc", "check") or key in misses:
            continue
        if any(f"{cell}/{corner}/" in key for cell in cells):
            problems.append(f"in signoff/pending but met this run: {key}")
    for key in accuracy_rows(pending):
        problems.append(f"an accuracy check may not stand on the pending list: {key}")
    return problems


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python -m dalint.checks.pending PENDING MISSES", file=sys.stderr)
        return 2
    pending_path, misses_path = map(Path, argv)
    try:
        pending = read_rows(pending_path)
        misses = read_rows(misses_path)
    except (PendingError, FileNotFoundError) as error:
        print(f"pending check: {error}")
        return 1
    corner = misses_path.name
    try:
        cells = run_cells(misses_path)
    except PendingError as error:
        print(f"pending check: {error}")
        return 1
    problems = compare(pending, misses, corner, cells)
    for problem in problems:
        print(problem)
    print(f"pending check: {len(misses)} misses of this run, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
