"""The timed-path gate: OpenSTA's path delay of a chain against ngspice."""

from __future__ import annotations

from ..opensta import StaError, read_report

PATH_ERROR = 0.10


def judge_chain(chain, rows: list[dict], reports: dict, resolution: float) -> dict:
    """Every row (one input edge on one wire) must lie within 10 % of ngspice. A row that cannot be
    judged fails the chain, and so does an SDF round trip that changes a path delay where the SDF
    holds one entry for the arc in each instance.

    `reports` holds OpenSTA's output for each wire, or None where there is none."""
    timed = {}
    judged = []
    for row in rows:
        row = dict(row, opensta=None, error=None, passed=False)
        if "failed" not in row and not row["ngspice"] > 0:
            row["failed"] = f"ngspice path delay {row['ngspice']:.4g} s is not positive"
        if "failed" not in row:
            wire = row["wire"]
            if wire not in timed:
                try:
                    timed[wire] = read_report(reports.get(wire), chain, wire, resolution)
                except StaError as error:
                    timed[wire] = f"OpenSTA: {error}"
            if isinstance(timed[wire], str):
                row["failed"] = timed[wire]
            else:
                row["opensta"] = timed[wire]["delays"][row["input_edge"]]
                row["opensta_sdf"] = timed[wire]["sdf"][row["input_edge"]]
                row["error"] = (row["opensta"] - row["ngspice"]) / row["ngspice"]
                row["passed"] = abs(row["error"]) <= PATH_ERROR
        judged.append(row)

    scored = [row for row in judged if row["error"] is not None]
    worst = max(scored, key=lambda row: abs(row["error"]), default=None)
    read = [(wire, report) for wire, report in timed.items() if not isinstance(report, str)]
    sdf = [dict(wire=wire, problem=report["sdf_problem"]) for wire, report in read if report["sdf_problem"]]
    passed = bool(judged) and all(row["passed"] for row in judged) and not sdf
    return dict(chain=chain.name, cell=chain.cell, input=chain.input, output=chain.output,
                side=dict(chain.side.values), stages=chain.stages, bound=PATH_ERROR, rows=judged, worst=worst,
                sdf_problems=sdf, passed=passed)
