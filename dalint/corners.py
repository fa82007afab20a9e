"""The configuration that signs off every corner of a run, and the summary of those corners."""

from __future__ import annotations

import json
import math
import platform
import os
import tomllib
from pathlib import Path

from .kit import CELL_PREFIX, full_name, parse_corner
from .liberty.write import write_whole

CONFIGURATION = "dalint_corners"
LIMITS = "signoff/dalint.limits.toml"
MEDIAN_SECTION = "## Kit median"


class CornersError(Exception):
    pass


def left_out_corners(rows: dict[str, str]) -> dict[str, str]:
    """Corners that signoff/pending leaves out of the configuration, with their reasons."""
    prefix, suffix = f"{CONFIGURATION}:liberty:", "/present"
    left_out = {}
    for key, reason in rows.items():
        if key.startswith(prefix) and key.endswith(suffix):
            item = key[len(prefix):-len(suffix)]
            if "/" not in item:
                left_out[item] = reason
    return left_out


def configuration(cells: list[str], corners: list[str], left_out: dict[str, str], build: Path) -> str:
    """Every corner with its signed-off file by name, but those that signoff/pending leaves out."""
    unknown = sorted(set(left_out) - set(corners))
    if unknown:
        raise CornersError(f"signoff/pending leaves out {', '.join(unknown)}, which the run does not hold")
    if build.is_absolute():
        raise CornersError(f"{build}: the build folder must be relative to the project's root")
    lines = [f"# Written by `dalint corners config` (dalint/corners.py) from the run's cells and corners and from",
             "# signoff/pending, and again by every `make corners`; do not edit.",
             f'include = "{LIMITS}"', ""]
    for name in corners:
        corner = parse_corner(name)
        lines += ["[[corner]]", f'name = "{name}"', f"vdd = {corner.voltage:g}", f"temp = {corner.temperature:g}"]
        if name in left_out:
            lines.append(f"# left out: {left_out[name]}")
        else:
            lines.append(f'lib = ["{build.as_posix()}/lib/{name}/dalint__{name}.lib"]')
        lines.append("")
    names = ", ".join(f'"{full_name(cell)}"' for cell in cells)
    lines += ["[library]", f"cells = [{names}]", 'parasitics = "c"', "", "[spice]", 'options = "gmin=1e-15"', ""]
    return "\n".join(lines)


# summary

def read_json(path: Path, what: str) -> dict:
    if not path.is_file():
        raise CornersError(f"{path}: {what} missing")
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CornersError(f"{path}: {what} garbled ({error})") from None


def reference_bound(limits: Path) -> float:
    try:
        value = tomllib.loads(limits.read_text())["limits"]["reference_extracted_pct"]
    except FileNotFoundError:
        raise CornersError(f"{limits}: limits file missing") from None
    except (KeyError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornersError(f"{limits}: no readable reference_extracted_pct ({error})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CornersError(f"{limits}: reference_extracted_pct = {value!r} is not a positive number")
    return float(value)


def kit_median(report: dict, corner: str, path: Path) -> float:
    key = f"kit_median_error_{corner}_extracted_pct"
    figures = report.get("figures")
    if not isinstance(figures, dict) or key not in figures:
        raise CornersError(f"{path}: no figure {key}")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornersError(f"{path}: figure {key} = {value!r} is not a number")
    return float(value)


def short(cell: str) -> str:
    return cell.removeprefix(CELL_PREFIX)


def worst_timing(cells: dict) -> tuple[float, str] | None:
    rows = []
    for cell, record in cells.items():
        for table, entry in record.get("tables", {}).items():
            for when, worst in [(None, entry["worst"])] + list(entry.get("states", {}).items()):
                if worst is not None:
                    rows.append((worst["ratio"], f"{worst['error_pct']:+.2f} %, {worst['error_ps']:+.2f} ps, "
                                 f"{worst['ratio']:.2f} of the bound ({short(cell)} {table} "
                                 f"{worst['quantity']}{f' when {when}' if when else ''})"))
    return max(rows, default=None)


def worst_energy(cells: dict) -> tuple[float, str] | None:
    rows = [(group["worst"]["ratio"], f"{group['worst']['error_pct']:+.2f} %, {group['worst']['error_fj']:+.3f} fJ, "
             f"{group['worst']['ratio']:.2f} of the bound ({short(cell)} {name} {group['worst']['edge']})")
            for cell, record in cells.items() for name, group in record.get("power", {}).items()
            if group.get("worst")]
    return max(rows, default=None)


def worst_leakage(cells: dict) -> tuple[float, str] | None:
    rows = [(row["difference_pw"] / row["bound_pw"], f"{row['difference_pw']:.3g} pW of {row['bound_pw']:g} pW "
             f"({short(cell)} when {row['when']})")
            for cell, record in cells.items() for row in record.get("leakage_check", [])
            if row.get("difference_pw") is not None]
    return max(rows, default=None)


def states_told_apart(cells: dict) -> tuple[int, int]:
    """Leakage states whose nearest neighbour in the same cell lies outside the leakage check's bound, so
    that a `when` swapped between the two moves a written value past it."""
    told, total = 0, 0
    for record in cells.values():
        rows = record.get("leakage_check", [])
        for row in rows:
            others = [other["settled_pw"] for other in rows if other is not row]
            total += 1
            told += bool(others) and min(abs(value - row["settled_pw"]) for value in others) > row["bound_pw"]
    return told, total


def worst_balance(cells: dict) -> tuple[float, str] | None:
    rows = [(abs(row["difference_pct"]) / row["bound_pct"], f"{row['difference_pct']:+.2f} % ({short(cell)})")
            for cell, record in cells.items() for row in [record.get("energy_balance")]
            if row and row.get("difference_pct") is not None]
    return max(rows, default=None)


def worst_capacitance(cells: dict) -> tuple[float, str] | None:
    rows = [(value, f"{100 * value:.2f} % ({short(cell)} {pin} {edge})")
            for cell, record in cells.items() for pin, row in record.get("capacitance_check", {}).items()
            for edge, value in row["differences"].items()]
    return max(rows, default=None)


def text_of(worst) -> str:
    return "none" if worst is None else worst[1]


def chains_text(chains) -> str:
    if chains is None:
        return "not run"
    if not chains:
        return "none"
    passed = sum(chain["passed"] for chain in chains)
    scored = [chain for chain in chains if chain["worst_pct"] is not None]
    worst = max(scored, key=lambda chain: abs(chain["worst_pct"]), default=None)
    text = f"{passed} of {len(chains)} pass"
    return text + (f", worst {worst['worst_pct']:+.2f} % ({worst['chain']})" if worst else "")


def simulation_text(figures: dict) -> str:
    try:
        return (f"{figures['simulated']} simulated, {figures['cache_hits']} cached, "
                f"{figures['analysis_seconds']:.0f} s analysis")
    except (KeyError, TypeError):
        raise CornersError(f"simulation figures {figures!r} lack simulated, cache_hits or analysis_seconds") from None


def summary(corners: list[str], build: Path, report_path: Path, medians_path: Path, limits: Path,
            left_out: dict[str, str], made_by: str) -> tuple[str, list[str], dict[str, str]]:
    """corners.md, the disagreements of the kit medians with signoff/pending, and each corner's median as shown.

    The medians come from signoff's reference check of every corner's library, the verdict from the
    run of the configuration that leaves out the corners signoff/pending names."""
    bound = reference_bound(limits)
    report = read_json(report_path, "signoff report")
    if not isinstance(report.get("verdict"), str):
        raise CornersError(f"{report_path}: no verdict")
    medians = read_json(medians_path, "signoff report of every corner's median")
    misses = []
    shown: dict[str, str] = {}
    above = []
    table = ["| corner | cells written | left out | kit median | worst unseen delay or slew | worst unseen energy "
             "| worst leakage difference | leakage states told apart | worst energy balance | worst capacitance check "
             "| chains | checks | ngspice runs |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    details = []
    for corner in corners:
        record = read_json(build / "reports" / corner / "qa.json", "qa record")
        for key in ("cells", "written", "left_out", "written_failures", "check_failures", "chains", "simulation"):
            if key not in record:
                raise CornersError(f"{build / 'reports' / corner / 'qa.json'}: no '{key}' (a run of an older dalint)")
        value = kit_median(medians, corner, medians_path)
        median = f"{value:.2f} %"
        if value > bound:
            above.append(corner)
            median += f", misses {bound:g} %, left out" if corner in left_out else f", misses {bound:g} %"
            if corner not in left_out:
                misses.append(f"kit median at {corner} is {value:.2f} %, above {bound:g} %, and signoff/pending "
                              f"does not list {CONFIGURATION}:liberty:{corner}/present")
        elif corner in left_out:
            misses.append(f"signoff/pending lists {CONFIGURATION}:liberty:{corner}/present, but its kit median "
                          f"is {value:.2f} %, within {bound:g} %")
        cells = record["cells"]
        failures = len(record["written_failures"]) + len(record["check_failures"])
        shown[corner] = median
        told, states = states_told_apart(cells)
        table.append(" | ".join([
            f"| {corner}", " ".join(short(cell) for cell in record["written"]) or "none",
            str(len(record["left_out"])), median, text_of(worst_timing(cells)), text_of(worst_energy(cells)),
            text_of(worst_leakage(cells)), f"{told} of {states}", text_of(worst_balance(cells)),
            text_of(worst_capacitance(cells)), chains_text(record["chains"]),
            "pass" if not failures else f"{failures} fail", simulation_text(record["simulation"])]) + " |")
        rows = record["left_out"] + [f"written library misses: {row}" for row in record["written_failures"]] + [
            f"check fails: {row}" for row in record["check_failures"]]
        if rows:
            details += [f"### {corner}", ""] + [f"- `{row}`" for row in rows] + [""]

    text = ["# Corners", "", f"Made by {made_by}, on {platform.node()} ({os.cpu_count()} cores), from each corner's "
            f"`qa.json` and signoff's report of `{CONFIGURATION}` (verdict {report['verdict']}).", "",
            f"The kit median is signoff's median error of our delays and slews against the kit's tables of the "
            f"corner, and the specification's bound is {bound:g} %. Unseen errors are the worst of each class at "
            "the points no table was built from, with their share of the bound (5 % or 2 ps for timing, 5 % or 0.5 fJ "
            "for energy). The leakage difference is the written value against a settled "
            "second simulation. A leakage state is told apart when its nearest neighbour in the cell lies further from "
            "it than that check's bound (5 % or 5 pA at the supply), so that a `when` swapped between the two is "
            "caught. The capacitance check is the written pin capacitance against an ideal ramp. The ngspice runs are "
            "the corner's share of the run's pool.", "",
            *table, ""]
    if above:
        text += [f"The kit median misses {bound:g} % at {', '.join(above)}. This is a finding on the kit's tables, "
                 f"and such a corner is left out of the configuration by its row "
                 f"`{CONFIGURATION}:liberty:CORNER/present` in `signoff/pending`.", ""]
    if misses:
        text += ["## Disagreements with signoff/pending", ""] + [f"- {miss}" for miss in misses] + [""]
    if details:
        text += ["## Left out and failed", ""] + details
    return "\n".join(text).rstrip() + "\n", misses, shown


def add_median(findings: Path, corner: str, median: str, made_by: str) -> None:
    """The kit median goes into the corner's findings report, in a section of its own at the end."""
    if not findings.is_file():
        raise CornersError(f"{findings}: findings report missing")
    text = findings.read_text()
    text = text.split(f"\n{MEDIAN_SECTION}\n")[0].rstrip() + "\n"
    text += (f"\n{MEDIAN_SECTION}\n\nsignoff's median error of our delays and slews against the kit's tables at "
             f"{corner} is {median}, from {made_by}.\n")
    write_whole(findings, text)
