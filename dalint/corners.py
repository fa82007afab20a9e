"""The configuration that signs off every corner of a run, and the summary of those corners."""

from __future__ import annotations

import json
import math
import platform
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .findings import bias_words
from .kit import CELL_PREFIX, KIT_CORNERS, full_name, parse_corner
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
    """Every corner with its signed-off file by name, but those that signoff/pending leaves out.

    A corner that signoff/pending leaves out and the run does not hold is named too, without a file, because
    signoff fails a row that covers nothing."""
    elsewhere = sorted(set(left_out) - set(corners))
    if build.is_absolute():
        raise CornersError(f"{build}: the build folder must be relative to the project's root")
    lines = [f"# Written by `dalint corners config` (dalint/corners.py) from the run's cells and corners and from",
             "# signoff/pending, and again by every `make corners`; do not edit.",
             f'include = "{LIMITS}"', ""]
    for name in corners + elsewhere:
        corner = parse_corner(name)
        lines += ["[[corner]]", f'name = "{name}"', f"vdd = {corner.voltage:g}", f"temp = {corner.temperature:g}"]
        if name in elsewhere:
            lines.append(f"# not in this run, and left out: {left_out[name]}")
        elif name in left_out:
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


def refinement_limits(cells: dict) -> str:
    """Tables whose refinement a count limit stopped, and the worst check point left in each."""
    reached = []
    for cell, record in cells.items():
        if "refinement" not in record:
            raise CornersError(f"{cell}: qa.json has no refinement record (a run older than the record)")
        for table, row in record["refinement"].items():
            if row.get("limit"):
                reached.append(f"{short(cell)} {table} ({row['limit']}, {row['worst_check']['share']:.2f} of the bound)")
    return f"{len(reached)}: " + "; ".join(reached) if reached else "none"


def window_doublings(cells: dict) -> str:
    """Runs whose window was doubled, counted by bench."""
    counts: dict[str, int] = {}
    for cell, record in cells.items():
        if "window_doublings" not in record:
            raise CornersError(f"{cell}: qa.json has no window_doublings record (a run older than the record)")
        for row in record["window_doublings"]:
            counts[row["bench"]] = counts.get(row["bench"], 0) + 1
    return ", ".join(f"{count} {bench}" for bench, count in sorted(counts.items())) or "none"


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


# signoff's arcs check of every corner's library

ARCS_ROW = "check:signoff-arcs:"


def is_number(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def arc_bound(limits: Path) -> tuple[float, float]:
    """The arcs check's bound, a percent or picoseconds, whichever is larger, as dalint qa reads it."""
    from .qa import read_limits

    read = read_limits(limits)
    return read.arc_error_pct, read.arc_error_ps


def arcs_items(report: dict, path: Path) -> list[dict]:
    checks = report.get("checks")
    result = checks.get("arcs") if isinstance(checks, dict) else None
    if not isinstance(result, dict):
        raise CornersError(f"{path}: no arcs check (run signoff with --only reference,arcs)")
    items = result.get("items")
    if not isinstance(items, list):
        raise CornersError(f"{path}: the arcs check has no list of items")
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or \
                item.get("status") not in ("pass", "fail", "error"):
            raise CornersError(f"{path}: garbled arcs item {item!r}")
    return items


def item_corner(item: dict) -> str | None:
    parts = item["name"].split("/")
    return parts[1] if len(parts) > 2 and parts[1] in KIT_CORNERS else None


@dataclass
class ArcsItem:
    """One item of signoff's arcs check, with our table's error against the range ngspice gave over the
    side states (none for an item without timing figures)."""
    name: str
    status: str
    text: str
    error_pct: float | None = None
    ratio: float | None = None

    @property
    def failed(self) -> bool:
        return self.status != "pass"

    @property
    def rank(self) -> tuple:
        return self.failed, -1.0 if self.ratio is None else self.ratio, self.name

    def shown(self) -> str:
        cell, _, rest = self.name.split("/", 2)
        where = f"{short(cell)} {rest}"
        if self.ratio is None:
            return f"{self.status} ({where})"
        prefix = f"{self.status}, " if self.failed else ""
        return f"{prefix}{self.error_pct:+.2f} %, {self.ratio:.2f} of the bound ({where})"


def arcs_item(item: dict, bound: tuple[float, float], path: Path) -> ArcsItem:
    found = ArcsItem(item["name"], item["status"], str(item.get("text", "")))
    if "table_ps" not in item and "ngspice_ps" not in item:
        return found
    table, span = item.get("table_ps"), item.get("ngspice_ps")
    if not is_number(table) or not isinstance(span, list) or not span or not all(map(is_number, span)):
        raise CornersError(f"{path}: arcs item {item['name']} has table_ps {table!r} and ngspice_ps {span!r}")
    low, high = min(span), max(span)
    nearest = low if table < low else high if table > high else None
    if nearest is None:
        found.error_pct, found.ratio = 0.0, 0.0
    elif nearest == 0:
        raise CornersError(f"{path}: arcs item {item['name']} has ngspice_ps {span!r}, a delay of zero")
    else:
        found.error_pct = 100 * (table - nearest) / abs(nearest)
        found.ratio = abs(table - nearest) / max(bound[0] / 100 * abs(nearest), bound[1])
    return found


@dataclass
class ArcsVerdict:
    items: list[ArcsItem]

    @property
    def failed(self) -> list[ArcsItem]:
        return [item for item in self.items if item.failed]

    @property
    def worst(self) -> ArcsItem:
        return max(self.items, key=lambda item: item.rank)

    def shown(self) -> str:
        if not self.failed:
            return f"pass, {len(self.items)} items"
        return f"{len(self.failed)} of {len(self.items)} fail"


def arcs_verdicts(report: dict, corners: list[str], limits: Path, path: Path) -> tuple[dict[str, ArcsVerdict],
                                                                                    list[ArcsItem]]:
    """Each corner's items, and the failed items that name no corner, which no corner's verdict can hold."""
    bound = arc_bound(limits)
    items = arcs_items(report, path)
    verdicts = {corner: ArcsVerdict([]) for corner in corners}
    stray = []
    for item in items:
        corner = item_corner(item)
        if corner is None:
            if item["status"] != "pass":
                stray.append(ArcsItem(item["name"], item["status"], str(item.get("text", ""))))
        elif corner in verdicts:
            verdicts[corner].items.append(arcs_item(item, bound, path))
    return verdicts, stray


def arcs_rows(rows: dict[str, str], verdicts: dict[str, ArcsVerdict]) -> list[str]:
    """A check:signoff-arcs row of a reported cell and corner under which nothing failed."""
    failed = {item.name for verdict in verdicts.values() for item in verdict.failed}
    judged = {tuple(item.name.split("/")[:2]) for verdict in verdicts.values() for item in verdict.items}
    stale = []
    for key in rows:
        if key.startswith(ARCS_ROW):
            name = key[len(ARCS_ROW):]
            if tuple(name.split("/")[:2]) in judged and name not in failed:
                stale.append(f"signoff/pending lists {key}, but signoff's arcs check did not fail that item")
    return stale


def corner_arcs(corner: str, verdict: ArcsVerdict, rows: dict[str, str], left_out: bool) -> list[str]:
    """A corner is left out for the kit's tables alone, so our arcs must pass there, or each failed item
    must have its own row."""
    if not left_out:
        return []
    bare = [item.name for item in verdict.failed if f"{ARCS_ROW}{item.name}" not in rows]
    if not bare:
        return []
    return [f"signoff/pending leaves out {corner} by {CONFIGURATION}:liberty:{corner}/present, but signoff's arcs "
            f"check failed {len(bare)} items there without a row {ARCS_ROW}ITEM: {', '.join(bare)}"]


# the kit's bias

def read_bias(path: Path) -> dict[str, float | None]:
    record = read_json(path, "bias record of the findings")
    medians = {}
    for name in ("delay", "slew"):
        entry = record.get(name)
        if not isinstance(entry, dict) or not isinstance(entry.get("rows"), int) or \
                not (entry.get("median_pct") is None or is_number(entry.get("median_pct"))) or \
                (entry["median_pct"] is None) != (entry["rows"] == 0):
            raise CornersError(f"{path}: garbled {name} entry {entry!r}")
        medians[name] = entry["median_pct"]
    return medians


# the table

@dataclass
class CornerRow:
    name: str
    record: dict
    median: str
    arcs: ArcsVerdict
    bias: dict[str, float | None]

    @property
    def cells(self) -> dict:
        return self.record["cells"]


def checks_text(record: dict) -> str:
    failures = len(record["written_failures"]) + len(record["check_failures"])
    return "pass" if not failures else f"{failures} fail"


COLUMNS = (
    ("corner", lambda row: row.name),
    ("cells written", lambda row: " ".join(short(cell) for cell in row.record["written"]) or "none"),
    ("left out", lambda row: str(len(row.record["left_out"]))),
    ("kit median", lambda row: row.median),
    ("signoff arcs", lambda row: row.arcs.shown()),
    ("worst signoff arcs item", lambda row: row.arcs.worst.shown()),
    ("kit delay bias", lambda row: bias_words(row.bias["delay"])),
    ("kit slew bias", lambda row: bias_words(row.bias["slew"])),
    ("worst unseen delay or slew", lambda row: text_of(worst_timing(row.cells))),
    ("worst unseen energy", lambda row: text_of(worst_energy(row.cells))),
    ("worst leakage difference", lambda row: text_of(worst_leakage(row.cells))),
    ("leakage states told apart", lambda row: "{} of {}".format(*states_told_apart(row.cells))),
    ("worst energy balance", lambda row: text_of(worst_balance(row.cells))),
    ("worst capacitance check", lambda row: text_of(worst_capacitance(row.cells))),
    ("refinement limits reached", lambda row: refinement_limits(row.cells)),
    ("window doublings", lambda row: window_doublings(row.cells)),
    ("chains", lambda row: chains_text(row.record["chains"])),
    ("checks", lambda row: checks_text(row.record)),
    ("ngspice runs", lambda row: simulation_text(row.record["simulation"])),
)


def table_lines(rows: list[CornerRow]) -> list[str]:
    lines = ["| " + " | ".join(heading for heading, _ in COLUMNS) + " |", "|---" * len(COLUMNS) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(cell(row).replace("|", "\\|") for _, cell in COLUMNS) + " |")
    return lines


RECORD_KEYS = ("cells", "written", "left_out", "written_failures", "check_failures", "chains", "simulation")


def summary(corners: list[str], build: Path, report_path: Path, medians_path: Path, arcs_path: Path, limits: Path,
            rows: dict[str, str], made_by: str) -> tuple[str, list[str], dict[str, str]]:
    """corners.md, its disagreements with signoff/pending, and each corner's median as shown.

    The medians and the arcs verdicts come from signoff's reference and arcs checks of every corner's
    library, the verdict from the run of the configuration that leaves out the corners signoff/pending
    names. A corner without its qa.json was not run, and it is named as such."""
    bound = reference_bound(limits)
    left_out = left_out_corners(rows)
    report = read_json(report_path, "signoff report")
    if not isinstance(report.get("verdict"), str):
        raise CornersError(f"{report_path}: no verdict")
    run = [corner for corner in corners if (build / "reports" / corner / "qa.json").is_file()]
    not_run = [corner for corner in corners if corner not in run]
    medians = read_json(medians_path, "signoff report of every corner's median")
    verdicts, stray = arcs_verdicts(read_json(arcs_path, "signoff report of every corner's arcs"), run, limits,
                                    arcs_path)

    misses = [f"{corner} was not run (no {build / 'reports' / corner / 'qa.json'})" for corner in not_run]
    misses += [f"signoff's arcs check failed {item.name}, which is of no corner: {item.text}" for item in stray]
    shown: dict[str, str] = {}
    above = []
    table = []
    details = []
    for corner in run:
        path = build / "reports" / corner / "qa.json"
        record = read_json(path, "qa record")
        for key in RECORD_KEYS:
            if key not in record:
                raise CornersError(f"{path}: no '{key}' (a run of an older dalint)")
        if not verdicts[corner].items:
            raise CornersError(f"{arcs_path}: no arcs item of {corner}, so it has no arcs verdict")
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
        misses += corner_arcs(corner, verdicts[corner], rows, corner in left_out)
        shown[corner] = median
        table.append(CornerRow(corner, record, median, verdicts[corner],
                               read_bias(build / "reports" / corner / "bias.json")))

        lines = record["left_out"] + [f"written library misses: {row}" for row in record["written_failures"]] + [
            f"check fails: {row}" for row in record["check_failures"]]
        for item in verdicts[corner].failed:
            row = f" (row `{ARCS_ROW}{item.name}`)" if f"{ARCS_ROW}{item.name}" in rows else ""
            lines.append(f"signoff arcs {item.status}: {item.name}: {item.text}{row}")
        if lines:
            details += [f"### {corner}", ""] + [f"- `{line}`" for line in lines] + [""]
    misses += arcs_rows(rows, verdicts)

    text = ["# Corners", "", f"Made by {made_by}, on {platform.node()} ({os.cpu_count()} cores), from each corner's "
            f"`qa.json` and findings, signoff's reference and arcs checks of every corner's library, and signoff's "
            f"report of `{CONFIGURATION}` (verdict {report['verdict']}).", "",
            f"The kit median is signoff's median error of our delays and slews against the kit's tables of the "
            f"corner, and the specification's bound is {bound:g} %. The signoff arcs column is signoff's own check "
            "of our library at the corner, run on every corner's library whether the corner is left out or not. "
            "Its worst item is our table against the nearer end of the range signoff measured over the side states "
            "(zero inside that range), with its share of the arcs bound, and a failed item comes first. The kit "
            "bias is the median of the kit's delays (cell_rise and cell_fall) and slews (both transitions) less "
            "ours, as a percent of ours, over every shipped point compared with our default group. "
            "Unseen errors are the worst of each class at "
            "the points no table was built from, with their share of the bound (5 % or 2 ps for timing, 5 % or 0.5 fJ "
            "for energy). The leakage difference is the written value against a settled "
            "second simulation. A leakage state is told apart when its nearest neighbour in the cell lies further from "
            "it than that check's bound (5 % or 5 pA at the supply), so that a `when` swapped between the two is "
            "caught. The capacitance check is the written pin capacitance against an ideal ramp. The ngspice runs are "
            "the corner's share of the run's pool.", "",
            *table_lines(table), ""]
    if not_run:
        text += [f"Not run: {', '.join(not_run)}.", ""]
    items = [item for row in table for item in row.arcs.items]
    if items:
        worst = max(((item, row.name) for row in table for item in row.arcs.items), key=lambda pair: pair[0].rank)
        failed = sum(item.failed for item in items)
        text += [f"signoff's arcs check passed {len(items) - failed} of its {len(items)} items at the {len(table)} "
                 f"corners above, and its worst item is {worst[0].shown()} at {worst[1]}.", ""]
    if above:
        text += [f"The kit median misses {bound:g} % at {', '.join(above)}. This is a finding on the kit's tables, "
                 f"and such a corner is left out of the configuration by its row "
                 f"`{CONFIGURATION}:liberty:CORNER/present` in `signoff/pending`, as long as signoff's arcs check "
                 f"passes on our library there or each failed item stands in `signoff/pending` as "
                 f"`{ARCS_ROW}ITEM`.", ""]
    if misses:
        text += ["## Misses", ""] + [f"- {miss}" for miss in misses] + [""]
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
