"""Ring periods, energies and currents predicted from Liberty tables and from transistor rings."""

from __future__ import annotations

import csv
import io
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Corner, KitError, parse_corner
from ..liberty.header import HeaderError, read_header
from ..liberty.parse import LibertyError
from ..liberty.read import read_cell
from ..liberty.write import write_whole
from . import RingError
from .rows import Refused, RingRow, read_rings
from .split import RUNS, StagePoint
from .tables import PredictionError, predict_ring, stage_delays

# the specification's bound on the periodic prediction against the transistor ring
RING_PERIOD_PCT = 10.0
RING_LIMIT = "ring_period_pct"

TABLE_KINDS = ("shipped", "first_edge", "periodic")
KINDS = TABLE_KINDS + ("direct",)
LABELS = {"shipped": "shipped tables", "first_edge": "first-edge tables", "periodic": "periodic tables",
          "direct": "transistor ring"}
FIGURES = ("period", "frequency", "energy_per_cycle", "current_per_stage")

# corner names carry the supply to 10 mV and the temperature to 1 C
VDD_MATCH_V = 0.005
TEMPERATURE_MATCH_C = 0.5


# libraries

def first_edge_library(build: Path, corner: str) -> Path:
    return build / "lib" / corner / f"dalint__{corner}.lib"


def periodic_library(build: Path, corner: str) -> Path:
    return build / "periodic" / corner / f"dalint_periodic__{corner}.lib"


def characterised_corners(build: Path, process: str) -> list[Corner]:
    """The corners of the process with a signed-off library in the build folder."""
    corners = []
    folder = build / "lib"
    for path in sorted(folder.iterdir()) if folder.is_dir() else []:
        if not first_edge_library(build, path.name).is_file():
            continue
        try:
            corner = parse_corner(path.name)
        except KitError:
            continue
        if corner.process == process:
            corners.append(corner)
    return corners


def corner_of(row: RingRow, corners: list[Corner]) -> tuple[Corner | None, str]:
    matches = [corner for corner in corners if abs(corner.voltage - row.vdd) < VDD_MATCH_V
               and abs(corner.temperature - row.temperature) < TEMPERATURE_MATCH_C]
    if len(matches) == 1:
        return matches[0], ""
    where = f"{row.vdd:g} V and {row.temperature:g} C"
    if not matches:
        known = ", ".join(corner.name for corner in corners) or "none"
        return None, f"no characterised corner at {where} (characterised: {known})"
    return None, f"{len(matches)} characterised corners at {where}: {', '.join(corner.name for corner in matches)}"


class _Library:
    """One Liberty file's header and cells, each read once; a fault is kept and given to every row that asks."""

    def __init__(self, path: Path, corner: Corner):
        self.path = path
        self.corner = corner
        self.cells = {}
        if not path.is_file():
            self.header = PredictionError(f"{path} missing")
            return
        try:
            self.header = read_header(path, corner)
        except HeaderError as error:
            self.header = PredictionError(str(error))

    def cell(self, name: str):
        if isinstance(self.header, Exception):
            raise self.header
        if name not in self.cells:
            try:
                self.cells[name] = read_cell(self.path, name)
            except LibertyError as error:
                self.cells[name] = PredictionError(str(error))
        if isinstance(self.cells[name], Exception):
            raise self.cells[name]
        return self.cells[name]


# the gate

def ring_bound(limits: Path) -> float:
    """The ring bound of the limits file, where it gives one, else the specification's."""
    try:
        table = tomllib.loads(limits.read_text()).get("limits", {})
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RingError(f"{limits}: cannot read: {error}") from None
    value = table.get(RING_LIMIT, RING_PERIOD_PCT) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 100:
        raise RingError(f"{limits}: limit {RING_LIMIT} = {value!r} must be a number above 0 and below 100 %")
    return float(value)


def judge_gate(periodic: dict, direct: dict, bound_pct: float) -> dict:
    """The period from the periodic tables against the transistor ring, within the bound in either sign."""
    for kind, prediction in (("periodic", periodic), ("direct", direct)):
        if "failed" in prediction:
            return dict(error_pct=None, bound_pct=bound_pct, passed=False,
                        reason=f"cannot be judged: {LABELS[kind]} failed")
    error = 100 * (periodic["period"] / direct["period"] - 1)
    return dict(error_pct=error, bound_pct=bound_pct, passed=bool(abs(error) <= bound_pct), reason="")


# predictions

@dataclass
class Outcome:
    line: int
    cell: str
    row: RingRow | None = None
    status: str = "judged"
    reason: str = ""
    corner: str = ""
    libraries: dict[str, str] = field(default_factory=dict)
    predictions: dict[str, dict] = field(default_factory=dict)
    gate: dict = field(default_factory=dict)
    split: dict = field(default_factory=dict)

    @property
    def failures(self) -> list[str]:
        if self.status != "judged":
            return [f"{self.status}: {self.reason}"]
        found = [f"{LABELS[kind]} failed: {self.predictions[kind]['failed']}" for kind in KINDS
                 if "failed" in self.predictions[kind]]
        if not self.gate["passed"] and self.gate["error_pct"] is not None:
            found.append(f"periodic tables {self.gate['error_pct']:+.2f} % from the transistor ring, "
                         f"past {self.gate['bound_pct']:g} %")
        if "failed" in self.split:
            found.append(f"error split failed: {self.split['failed']}")
        return found

    @property
    def passed(self) -> bool:
        return not self.failures


def table_prediction(library: _Library, row: RingRow) -> dict:
    try:
        return predict_ring(library.cell(row.cell), library.header, row.chain, row.wire)
    except PredictionError as error:
        return dict(failed=str(error))


def checked_direct(result) -> dict:
    if not isinstance(result, dict):
        return dict(failed=f"transistor ring gave {result!r}, not a result")
    if "failed" in result:
        return dict(failed=str(result["failed"]))
    for name in FIGURES:
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            return dict(failed=f"transistor ring gave {name} {value!r}")
    return dict(result)


def stage_points(outcome: Outcome, first_edge: _Library) -> list[StagePoint]:
    """Both input edges of a stage at the periodic fixed point, with the first-edge table's delays there."""
    periodic, row = outcome.predictions["periodic"], outcome.row
    first = stage_delays(first_edge.cell(row.cell), first_edge.header, row.chain, periodic)
    return [StagePoint("rise", periodic["slew_rise"], periodic["load_fall"], periodic["delay_fall"], first["rise"]),
            StagePoint("fall", periodic["slew_fall"], periodic["load_rise"], periodic["delay_rise"], first["fall"])]


def predict_rings(rows: list[RingRow], refused: list[Refused], corners: list[Corner], libraries, direct,
                  bound_pct: float, split=None) -> list[Outcome]:
    """Every row four ways, in the order of the CSV, and the error split of each row predicted.

    `libraries(corner)` gives the Liberty file of each table prediction, `direct(rows, corner)` simulates
    the transistor rings of one corner's rows, one result each, and `split(rows, points, corner)` the error
    split of each row at its stage points."""
    outcomes = [Outcome(line=refusal.line, cell=refusal.cell, status="refused", reason=refusal.reason)
                for refusal in refused]

    at_corner: dict[str, list[Outcome]] = {}
    for row in rows:
        outcome = Outcome(line=row.line, cell=row.short, row=row)
        corner, reason = corner_of(row, corners)
        if corner is None:
            outcome.status, outcome.reason = "unpredicted", reason
        else:
            outcome.corner = corner.name
            at_corner.setdefault(corner.name, []).append(outcome)
        outcomes.append(outcome)

    for name, judged in at_corner.items():
        corner = parse_corner(name)
        paths = libraries(corner)
        opened = {kind: _Library(Path(paths[kind]), corner) for kind in TABLE_KINDS}
        results = direct([outcome.row for outcome in judged], corner)
        if len(results) != len(judged):
            results = [dict(failed=f"transistor rings gave {len(results)} results for {len(judged)} rows")] * len(judged)
        for outcome, result in zip(judged, results):
            outcome.libraries = {kind: str(paths[kind]) for kind in TABLE_KINDS}
            for kind in TABLE_KINDS:
                outcome.predictions[kind] = table_prediction(opened[kind], outcome.row)
            outcome.predictions["direct"] = checked_direct(result)
            outcome.gate = judge_gate(outcome.predictions["periodic"], outcome.predictions["direct"], bound_pct)
        if split is not None:
            split_rows(judged, opened["first_edge"], corner, split)

    return sorted(outcomes, key=lambda outcome: outcome.line)


def split_rows(judged: list[Outcome], first_edge: _Library, corner: Corner, split) -> None:
    """The error split of every row whose periodic prediction stands; one whose tables failed cannot be split."""
    ready, points = [], []
    for outcome in judged:
        for kind in ("periodic", "first_edge"):
            if "failed" in outcome.predictions[kind]:
                outcome.split = dict(failed=f"no {LABELS[kind]} prediction to split")
                break
        else:
            try:
                points.append(stage_points(outcome, first_edge))
            except (PredictionError, LibertyError) as error:
                outcome.split = dict(failed=str(error))
                continue
            ready.append(outcome)
    if not ready:
        return
    results = split([outcome.row for outcome in ready], points, corner)
    if len(results) != len(ready):
        results = [dict(failed=f"the split gave {len(results)} results for {len(ready)} rows")] * len(ready)
    for outcome, result in zip(ready, results):
        outcome.split = result if isinstance(result, dict) else dict(failed=f"the split gave {result!r}")


# rings.md, one function a section

def _error(value: float, reference: float) -> float:
    return 100 * (value / reference - 1)


def _ring_title(outcome: Outcome) -> str:
    row = outcome.row
    source = "from the row" if row.wire_source == "row" else "from --wire-cap"
    return f"line {row.line}: {row.name}, {row.stages} stages, wire {row.wire * 1e15:g} fF {source}, {outcome.corner}"


def _cell(text: str) -> str:
    return text.replace("|", "/").replace("\n", " ")


def _figure_cells(prediction: dict, row: RingRow) -> str:
    if "failed" in prediction:
        return f"failed: {_cell(prediction['failed'])} | | | | | |"
    return (f"{prediction['period'] * 1e12:.2f} | {prediction['frequency'] * 1e-6:.3f} | "
            f"{_error(prediction['frequency'], row.frequency):+.2f} | {prediction['energy_per_cycle'] * 1e15:.3f} | "
            f"{prediction['current_per_stage'] * 1e6:.4f} | {_error(prediction['current_per_stage'], row.current_per_stage):+.2f} |")


def _gate_text(gate: dict) -> str:
    if gate["error_pct"] is None:
        return _cell(gate["reason"])
    verdict = "pass" if gate["passed"] else "MISS"
    return f"{gate['error_pct']:+.2f} % against a bound of {gate['bound_pct']:g} %, {verdict}"


def heading_section(outcomes: list[Outcome], context: dict) -> str:
    judged = [outcome for outcome in outcomes if outcome.status == "judged"]
    passed = sum(outcome.passed for outcome in outcomes)
    wire = context.get("wire_default")
    wire_text = f"{wire * 1e15:g} fF a stage" if wire is not None else "not given"
    return (
        "# Ring predictions\n\n"
        f"Made by {context['made_by']}, with `--wire-cap` {wire_text}. Each ring is predicted from the shipped "
        "tables, our first-edge tables and our periodic tables, and simulated as a transistor ring. The period "
        f"from the periodic tables must lie within {context['bound_pct']:g} % of the transistor ring. The other "
        "figures are reported and not gated.\n\n"
        f"{len(outcomes)} rows, {len(judged)} predicted, {passed} passed.\n"
    )


def rows_section(outcomes: list[Outcome], context: dict) -> str:
    parts = ["## Rings\n\nErrors are against the row's own frequency and current per stage.\n"]
    for outcome in outcomes:
        if outcome.status != "judged":
            continue
        row = outcome.row
        lines = [f"### {_ring_title(outcome)}\n",
                 "| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) "
                 "| current per stage (uA) | error (%) |",
                 "|---|---|---|---|---|---|---|",
                 f"| row | | {row.frequency * 1e-6:.3f} | | | {row.current_per_stage * 1e6:.4f} | |"]
        lines += [f"| {LABELS[kind]} | {_figure_cells(outcome.predictions[kind], row)}" for kind in KINDS]
        lines.append(f"\nGate (periodic tables against the transistor ring): {_gate_text(outcome.gate)}.\n")
        parts.append("\n".join(lines))
    return "\n".join(parts)


def gate_section(outcomes: list[Outcome], context: dict) -> str:
    lines = ["## Gate\n", "| line | ring | periodic tables (ps) | transistor ring (ps) | verdict |", "|---|---|---|---|---|"]
    for outcome in outcomes:
        if outcome.status != "judged":
            continue
        periods = [outcome.predictions[kind].get("period") for kind in ("periodic", "direct")]
        shown = [f"{period * 1e12:.2f}" if period is not None else "failed" for period in periods]
        lines.append(f"| {outcome.line} | {outcome.row.name}, wire {outcome.row.wire * 1e15:g} fF | {shown[0]} "
                     f"| {shown[1]} | {_gate_text(outcome.gate)} |")
    return "\n".join(lines) + "\n"


def shown_path(path: str) -> str:
    """A kit file under $PDK_ROOT, so that the report names no path of one machine."""
    root = os.environ.get("PDK_ROOT")
    if root and Path(path).is_relative_to(root):
        return f"$PDK_ROOT/{Path(path).relative_to(root).as_posix()}"
    return path


def libraries_section(outcomes: list[Outcome], context: dict) -> str:
    lines = ["## Libraries\n", "| corner | prediction | file |", "|---|---|---|"]
    seen = {}
    for outcome in outcomes:
        if outcome.corner and outcome.corner not in seen:
            seen[outcome.corner] = outcome.libraries
    for corner, paths in seen.items():
        lines += [f"| {corner} | {LABELS[kind]} | `{shown_path(paths[kind])}` |" for kind in TABLE_KINDS]
    return "\n".join(lines) + "\n"


def unjudged_section(outcomes: list[Outcome], context: dict) -> str:
    left = [outcome for outcome in outcomes if outcome.status != "judged"]
    if not left:
        return "## Refused and unpredicted rows\n\nNone.\n"
    lines = ["## Refused and unpredicted rows\n", "| line | cell | status | reason |", "|---|---|---|---|"]
    lines += [f"| {outcome.line} | {_cell(outcome.cell)} | {outcome.status} | {_cell(outcome.reason)} |"
              for outcome in left]
    return "\n".join(lines) + "\n"


PART_LABELS = {"table": "table", "interval": "interval between edges", "pin_capacitance": "pin capacitance",
               "waveform": "waveform shape", "remainder": "remainder (silicon and models for a measured row)"}
BESIDE_LABELS = {"history": "history", "first_table": "first-edge table"}


def split_section(outcomes: list[Outcome], context: dict) -> str:
    parts = ["## Error split\n\nThe error of the periodic prediction against the row's own period, in parts "
             "that each come from a simulation of their own (see `doc/rings.rst`). The parts add up to the whole "
             "error. History and the first-edge table part are given beside, for the first-edge prediction.\n"]
    for outcome in outcomes:
        if outcome.status != "judged":
            continue
        split = outcome.split
        title = f"### {_ring_title(outcome)}\n"
        if not split:
            parts.append(title + "\nNot split.\n")
            continue
        if "failed" in split:
            parts.append(title + f"\nNot split: {_cell(split['failed'])}.\n")
            continue
        lines = [title,
                 f"Periodic prediction {split['periodic'] * 1e12:.2f} ps against {split['period'] * 1e12:.2f} ps, "
                 f"{split['error']['percent']:+.2f} %; first-edge prediction at the same slews "
                 f"{split['first'] * 1e12:.2f} ps, {split['first_error']['percent']:+.2f} %. "
                 f"Largest part: {PART_LABELS.get(split['largest'], split['largest'])}.\n",
                 "| part | ps of period | % of period |", "|---|---|---|"]
        lines += [f"| {PART_LABELS.get(name, name)} | {part['seconds'] * 1e12:+.2f} | {part['percent']:+.2f} |"
                  for name, part in split["parts"].items()]
        lines += [f"| {BESIDE_LABELS.get(name, name)} (beside) | {part['seconds'] * 1e12:+.2f} | {part['percent']:+.2f} |"
                  for name, part in split["beside"].items()]
        lines += ["", "| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | "
                  + " | ".join(f"{run} (ps)" for run in RUNS) + " |",
                  "|---|---|---|---|---|" + "---|" * len(RUNS)]
        for edge, values in split["edges"].items():
            real = values.get("input_slew")
            lines.append(f"| {edge} | {values['slew'] * 1e12:.2f} | {values['load'] * 1e15:.3f} | "
                         + (f"{real * 1e12:.2f}" if real is not None else "") + f" | {values['delays']['table'] * 1e12:.2f} | "
                         + " | ".join(f"{values['delays'][run] * 1e12:.2f}" for run in RUNS) + " |")
        parts.append("\n".join(lines) + "\n")
    return "\n".join(parts)


SECTIONS = [heading_section, rows_section, gate_section, split_section, libraries_section, unjudged_section]


def rings_markdown(outcomes: list[Outcome], context: dict) -> str:
    return "\n".join(section(outcomes, context) for section in SECTIONS)


# rings.csv

def _number_text(value) -> str:
    return "" if value is None else repr(float(value))


def rings_csv(outcomes: list[Outcome]) -> str:
    columns = ["line", "cell", "input_pin", "output_pin", "side_state", "stages", "vdd_v", "temp_c",
               "wire_cap_per_stage_f", "wire_source", "corner", "status", "reason", "frequency_hz", "idd_per_stage_a"]
    for kind in KINDS:
        columns += [f"{kind}_period_s", f"{kind}_frequency_hz", f"{kind}_frequency_error_pct",
                    f"{kind}_energy_per_cycle_j", f"{kind}_current_per_stage_a", f"{kind}_current_error_pct",
                    f"{kind}_failed"]
    columns += ["gate_error_pct", "gate_bound_pct", "gate"]
    columns += [f"split_{name}_pct" for name in PART_LABELS] + [f"split_{name}_pct" for name in BESIDE_LABELS]
    columns += ["split_failed"]

    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, columns, lineterminator="\n")
    writer.writeheader()
    for outcome in outcomes:
        record = dict(line=outcome.line, cell=outcome.cell, status=outcome.status, reason=outcome.reason,
                      corner=outcome.corner)
        row = outcome.row
        if row is not None:
            record.update(input_pin=row.chain.input, output_pin=row.chain.output, side_state=row.side_text,
                          stages=row.stages, vdd_v=_number_text(row.vdd), temp_c=_number_text(row.temperature),
                          wire_cap_per_stage_f=_number_text(row.wire), wire_source=row.wire_source,
                          frequency_hz=_number_text(row.frequency),
                          idd_per_stage_a=_number_text(row.current_per_stage))
        for kind, prediction in outcome.predictions.items():
            if "failed" in prediction:
                record[f"{kind}_failed"] = prediction["failed"]
                continue
            record.update({
                f"{kind}_period_s": _number_text(prediction["period"]),
                f"{kind}_frequency_hz": _number_text(prediction["frequency"]),
                f"{kind}_frequency_error_pct": _number_text(_error(prediction["frequency"], row.frequency)),
                f"{kind}_energy_per_cycle_j": _number_text(prediction["energy_per_cycle"]),
                f"{kind}_current_per_stage_a": _number_text(prediction["current_per_stage"]),
                f"{kind}_current_error_pct": _number_text(_error(prediction["current_per_stage"],
                                                                 row.current_per_stage)),
            })
        if outcome.gate:
            record.update(gate_error_pct=_number_text(outcome.gate["error_pct"]),
                          gate_bound_pct=_number_text(outcome.gate["bound_pct"]),
                          gate="pass" if outcome.gate["passed"] else "MISS")
        if "failed" in outcome.split:
            record["split_failed"] = outcome.split["failed"]
        elif outcome.split:
            for group in ("parts", "beside"):
                record.update({f"split_{name}_pct": _number_text(part["percent"])
                               for name, part in outcome.split[group].items()})
        writer.writerow(record)
    return buffer.getvalue()


def write_reports(outcomes: list[Outcome], folder: Path, context: dict) -> Path:
    write_whole(folder / "rings.csv", rings_csv(outcomes))
    write_whole(folder / "rings.md", rings_markdown(outcomes, context))
    return folder / "rings.md"


# command

def add_arguments(parser) -> None:
    from ..spice.pool import default_jobs

    parser.add_argument("csv", type=Path, help="the ring CSV, one ring a row")
    parser.add_argument("--process", required=True, choices=("tt", "ss", "ff"),
                        help="the model section, which the CSV does not give")
    parser.add_argument("--wire-cap", type=float, help="farads a stage for rows without wire_cap_per_stage_f")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=default_jobs())
    parser.add_argument("--config", type=Path, default=Path("signoff/dalint.toml"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/dalint.limits.toml"))


def transistor_rings(args):
    """The transistor rings of one corner's rows, as `predict_rings` asks for them."""
    from .simulate import RingPlan, simulate_rings

    def direct(rows: list[RingRow], corner: Corner) -> list[dict]:
        plans = [RingPlan(cell=row.cell, stages=row.stages, input_pin=row.chain.input,
                          output_pin=row.chain.output, side_state=row.side_text, wire=row.wire) for row in rows]
        return simulate_rings(plans, corner.name, args.build, args.jobs, args.config, args.limits)

    return direct


def error_split(args):
    """The error split of one corner's rows, one unit a row, as `predict_rings` asks for it."""
    from ..spice.pool import Pool, figures_line
    from .setups import kit_state, ring_setups
    from .split import split_unit

    def split(rows: list[RingRow], points: list[list[StagePoint]], corner: Corner) -> list[dict]:
        setups = ring_setups(kit_state([row.cell for row in rows], corner.name, args.build, args.limits), args.config)
        results, units = [None] * len(rows), []
        for k, (row, stage) in enumerate(zip(rows, points)):
            try:
                units.append((k, split_unit(setups[row.cell], row.chain, row.wire, row.stages, stage,
                                            1 / row.frequency)))
            except RingError as error:
                results[k] = dict(failed=str(error))
        # a split holds three circuits, more than the two sessions of a one-job pool
        with Pool(max(2, args.jobs), args.build) as pool:
            done = pool.run_units([unit for _, unit in units])
            print(figures_line(pool.figures()), flush=True)
        for (k, _), (result,) in zip(units, done):
            results[k] = result
        return results

    return split


def command(args) -> int:
    return run(args, transistor_rings(args), error_split(args))


def run(args, direct, split=None) -> int:
    from ..cli import MISSED, PASSED, STOPPED, STOPS
    from ..kit import find_kit
    from ..report import commit

    try:
        rows, refused = read_rings(args.csv, args.wire_cap)
        bound = ring_bound(args.limits)
        kit = find_kit()
        corners = characterised_corners(args.build, args.process)

        def libraries(corner: Corner) -> dict[str, Path]:
            return dict(shipped=kit.liberty(corner.name), first_edge=first_edge_library(args.build, corner.name),
                        periodic=periodic_library(args.build, corner.name))

        outcomes = predict_rings(rows, refused, corners, libraries, direct, bound, split)
        made_by = f"`dalint ring predict {args.csv} --process {args.process}` at commit {commit()}"
        context = dict(made_by=made_by, wire_default=args.wire_cap, bound_pct=bound)
        report = write_reports(outcomes, args.build / "reports", context)
    except STOPS as error:
        print(f"dalint ring predict: {error}", file=sys.stderr)
        return STOPPED

    for outcome in outcomes:
        if outcome.status == "judged":
            print(f"line {outcome.line} {outcome.row.name}, wire {outcome.row.wire * 1e15:g} fF: "
                  f"{_gate_text(outcome.gate)}")
        for failure in outcome.failures:
            print(f"MISS line {outcome.line} {outcome.cell}: {failure}")
    failed = sum(not outcome.passed for outcome in outcomes)
    print(f"dalint ring predict: {report} written, {len(outcomes)} rows, {failed} not passed")
    return MISSED if failed else PASSED
