"""Findings: every comparable entry of a shipped cell against ours at the same index point."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np

from . import causes
from .checks.leakage import LEAKAGE_BOUND
from .liberty.read import DELAY_TABLES, POWER_TABLES
from .measure.energy import ENERGY_ERROR_J, ENERGY_ERROR_PCT

# The kit prints some indexes to six digits (0.0230506 in its power tables against 0.02305058 in its delay
# tables), and our grids start on the delay index, so index points match within this share.
INDEX_TOLERANCE = 1e-5

# arc classes, in the order the report gives them
CLASSES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "output internal energy",
           "output energy, rise plus fall", "hidden energy", "leakage", "capacitance")

# display unit and its size in SI, per quantity
UNITS = {"time": ("ps", 1e-12), "capacitance": ("fF", 1e-15), "energy": ("fJ", 1e-15), "power": ("pW", 1e-12)}


class FindingsError(Exception):
    pass


@dataclass(frozen=True)
class Units:
    time: float
    capacitance: float
    energy: float
    power: float

    @classmethod
    def of(cls, header) -> "Units":
        return cls(header.time_unit, header.capacitance_unit, header.capacitance_unit * header.voltage_unit ** 2,
                   header.leakage_unit)


@dataclass(frozen=True)
class Bounds:
    """Where a shipped value agrees with ours: the gates' own bounds, percent or absolute, whichever is larger."""
    time_pct: float
    time_floor: float
    vdd: float

    def floor(self, quantity: str) -> tuple[float, float]:
        if quantity == "time":
            return self.time_pct, self.time_floor
        if quantity == "energy":
            return ENERGY_ERROR_PCT, ENERGY_ERROR_J
        if quantity == "power":
            # The leakage check's 5 pA floor is for two ways of measuring one value; here it would pass
            # every sky130 leakage, which lie between 0.1 and 40 pW.
            return 100 * LEAKAGE_BOUND, 0.0
        return self.time_pct, 0.0

    def agrees(self, quantity: str, shipped: float, measured: float) -> bool:
        percent, floor = self.floor(quantity)
        return abs(shipped - measured) <= max(percent / 100 * abs(measured), floor)


@dataclass
class Finding:
    cell: str
    pin: str
    related_pin: str
    sense: str
    when: str
    table: str
    kind: str
    quantity: str
    position: tuple[int, ...] = ()
    index: tuple[tuple[float, str], ...] = ()
    shipped: float | None = None
    measured: float | None = None
    cause: str = ""
    best_state: str = ""
    best_value: float | None = None
    note: str = ""
    raw_shipped: float | None = None
    ours_when: tuple[str, ...] = ()
    periodic: float | None = None

    @property
    def compared(self) -> bool:
        return self.shipped is not None and self.measured is not None

    @property
    def error(self) -> float | None:
        return self.shipped - self.measured if self.compared else None

    @property
    def error_pct(self) -> float | None:
        if not self.compared:
            return None
        if self.measured == 0:
            return 0.0 if self.shipped == 0 else math.copysign(math.inf, self.shipped)
        return 100 * (self.shipped - self.measured) / abs(self.measured)


@dataclass
class CellFindings:
    cell: str
    rows: list[Finding] = field(default_factory=list)
    convention: list[dict] = field(default_factory=list)
    history: list[dict] = field(default_factory=list)
    history_not_run: list[str] = field(default_factory=list)


@dataclass(frozen=True)
class History:
    """Our periodic cell for the history rule, or why the rule cannot run on the cell."""
    cell: object | None = None
    units: Units | None = None
    source: str = ""
    absent: str = "no periodic library was given"


# index points

def match_index(shipped: np.ndarray, ours: np.ndarray) -> list[int] | None:
    """Our position of every shipped index point, or None when one has no match."""
    positions = []
    for value in shipped:
        near = np.flatnonzero(np.abs(ours - value) <= INDEX_TOLERANCE * abs(value))
        if near.size != 1:
            return None
        positions.append(int(near[0]))
    return positions


def axes(table) -> int:
    if table.index_1.size == 0:
        return 0
    return 1 if table.index_2 is None else 2


def at_points(shipped_table, our_table, scale_index: tuple[float, float], where: str) -> np.ndarray:
    """Our table's values at the shipped index points, in the shipped table's shape."""
    if axes(shipped_table) != axes(our_table):
        raise FindingsError(f"{where}: the shipped index has other axes than ours")
    if axes(shipped_table) == 0:
        return np.asarray(our_table.values, dtype=float)
    pairs = [(shipped_table.index_1, our_table.index_1, scale_index[0])]
    if shipped_table.index_2 is not None:
        pairs.append((shipped_table.index_2, our_table.index_2, scale_index[1]))
    picks = []
    for k, (theirs, ours, scale) in enumerate(pairs, start=1):
        positions = match_index(theirs * scale[0], ours * scale[1])
        if positions is None:
            shown = ", ".join(f"{value:g}" for value in theirs)
            raise FindingsError(f"{where}: index_{k} ({shown}) disagrees with ours, a shipped point has no "
                                f"point in our table")
        picks.append(positions)
    values = np.asarray(our_table.values, dtype=float)
    return values[np.ix_(*picks)] if len(picks) == 2 else values[picks[0]]


# table templates

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"


def template_axes(path) -> dict[str, tuple[str, ...]]:
    """The variables of every lu_table_template and power_lut_template in a library's header."""
    from .liberty.header import header_text
    from .liberty.parse import _parse

    library = _parse(header_text(path), str(path), open_end=True)
    axes = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.children(kind):
            if len(group.args) == 1:
                axes[group.args[0]] = tuple(group.attrs.get(f"variable_{k}", "").strip('"') for k in (1, 2, 3)
                                            if f"variable_{k}" in group.attrs)
    return axes


def check_axes(table, templates: dict[str, tuple[str, ...]] | None, where: str) -> None:
    """Index_1 must run over slew and index_2 over load, as our tables do."""
    if templates is None or table.template == "scalar":
        return
    if table.template not in templates:
        raise FindingsError(f"{where}: template {table.template} is not defined in the header")
    variables = templates[table.template]
    wanted = 1 if table.index_2 is None else 2
    if len(variables) != wanted or variables[0] not in SLEW_VARIABLES or \
            (wanted == 2 and variables[1] != LOAD_VARIABLE):
        raise FindingsError(f"{where}: template {table.template} runs over {', '.join(variables) or 'nothing'}, "
                            f"not slew{' and load' if wanted == 2 else ''} as ours do")


# when strings

def when_key(when: str | None):
    """A conjunction of literals as a set of (pin, level), so that the order of its terms does not count."""
    if not when:
        return None
    terms = [term.strip() for term in when.split("&")]
    if all(re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", term) for term in terms):
        return frozenset((term.lstrip("!"), 0 if term.startswith("!") else 1) for term in terms)
    return when.replace(" ", "")


# comparisons

class Compare:
    def __init__(self, shipped, ours, shipped_units: Units, our_units: Units, bounds: Bounds, source: str,
                 templates: dict | None = None, history: History | None = None):
        self.shipped, self.ours = shipped, ours
        self.history = history or History()
        self.templates = templates
        self.units, self.our_units = shipped_units, our_units
        self.bounds = bounds
        self.found = CellFindings(shipped.name)
        self.source = source

    def where(self, text: str) -> str:
        return f"{self.source}: cell {self.shipped.name}, {text}"

    def row(self, **fields) -> Finding:
        finding = Finding(cell=self.shipped.name, **fields)
        self.found.rows.append(finding)
        return finding

    def index_scales(self) -> tuple[tuple[float, float], tuple[float, float]]:
        return ((self.units.time, self.our_units.time), (self.units.capacitance, self.our_units.capacitance))

    def index_of(self, table, position: tuple[int, ...]) -> tuple[tuple[float, str], ...]:
        axes = [(table.index_1, self.units.time, "time")]
        if table.index_2 is not None:
            axes.append((table.index_2, self.units.capacitance, "capacitance"))
        return tuple((float(index[k]) * scale, quantity) for (index, scale, quantity), k in zip(axes, position))

    def points(self, table):
        if table.index_1.size == 0:
            yield ()
            return
        yield from np.ndindex(np.asarray(table.values).shape)

    def table_rows(self, label: dict, kind: str, quantity: str, table, shipped: np.ndarray, measured: np.ndarray,
                   cause: str, states: dict[str, np.ndarray], ours_when: tuple[str, ...], note: str = "",
                   raw: np.ndarray | None = None, periodic: np.ndarray | None = None) -> None:
        best = ""
        if states:
            best, _ = causes.best_match({when: percent(shipped, values) for when, values in states.items()})
        modelled = causes.device_models(percent(shipped, measured))
        for position in self.points(table):
            shipped_value, measured_value = float(shipped[position]), float(measured[position])
            if cause:
                reason = cause
            elif self.bounds.agrees(quantity, shipped_value, measured_value):
                reason = causes.AGREES
            elif modelled:
                reason = causes.DEVICE_MODELS
            else:
                reason = causes.UNEXPLAINED
            self.row(**label, kind=kind, quantity=quantity, position=tuple(int(k) for k in position),
                     index=self.index_of(table, position), shipped=shipped_value, measured=measured_value,
                     cause=reason, best_state=best,
                     best_value=float(states[best][position]) if best else None, note=note,
                     raw_shipped=float((shipped if raw is None else raw)[position]), ours_when=ours_when,
                     periodic=None if periodic is None else float(periodic[position]))

    def missing(self, label: dict, kinds, quantity: str, note: str) -> None:
        for kind, table in kinds:
            self.row(**label, table=table, kind=kind, quantity=quantity, note=note)

    # timing

    def timing(self) -> None:
        for pin in self.shipped.pins.values():
            for group in pin.timing:
                self.timing_group(pin.name, group)
        self.unmatched_timing()

    def timing_group(self, pin: str, group) -> None:
        label = dict(pin=pin, related_pin=group.related_pin, sense=group.timing_sense or "", when=group.when or "")
        what = f"pin {pin}, timing related_pin {group.related_pin} ({group.timing_sense})"
        if group.timing_type != "combinational":
            self.missing(label, [(kind, kind) for kind in DELAY_TABLES], "time",
                         f"not compared: timing_type {group.timing_type} is not characterised")
            return
        for kind in DELAY_TABLES:
            if kind not in group.tables:
                raise FindingsError(self.where(f"{what}: table {kind} missing"))
            check_axes(group.tables[kind], self.templates, self.where(f"{what}: {kind}"))

        ours = self.our_timing(pin, group.related_pin, group.timing_sense)
        key = when_key(group.when)
        target = next((candidate for candidate in ours if when_key(candidate.when) == key), None)
        if target is None:
            note = "not in our library" + (f" (no group with when {group.when})" if group.when
                                           else " (left out of the written library, see signoff/pending)")
            self.missing(label, [(kind, kind) for kind in DELAY_TABLES], "time", note)
            return
        states = [candidate for candidate in ours if candidate.when] if not group.when else []

        shipped, measured, by_state = {}, {}, {}
        for kind in DELAY_TABLES:
            where = self.where(f"{what}: {kind}")
            if kind not in target.tables:
                raise FindingsError(f"{where}: our library has no such table")
            shipped[kind] = np.asarray(group.tables[kind].values, dtype=float) * self.units.time
            measured[kind] = at_points(group.tables[kind], target.tables[kind], self.index_scales(),
                                       where) * self.our_units.time
            by_state[kind] = {state.when: at_points(group.tables[kind], state.tables[kind], self.index_scales(),
                                                    where) * self.our_units.time for state in states}
        periodic, absent = self.periodic_timing(pin, group, target, what)
        note = f"history rule not run: {absent}" if absent else ""
        if absent:
            self.found.history_not_run.append(f"{pin} from {group.related_pin} {group.timing_sense or ''}"
                                              f"{' when ' + target.when if target.when else ''}: {absent}")

        found = {}
        for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            if causes.swapped(percent(shipped[rise], measured[rise]), percent(shipped[rise], measured[fall]),
                              percent(shipped[fall], measured[fall]), percent(shipped[fall], measured[rise]),
                              self.bounds.time_pct):
                found[rise] = found[fall] = causes.SWAPPED
        for kind in DELAY_TABLES:
            if kind not in found:
                side = causes.side_state(percent(shipped[kind], measured[kind]),
                                         {when: percent(shipped[kind], values)
                                          for when, values in by_state[kind].items()}, self.bounds.time_pct)
                if side:
                    found[kind] = f"{causes.SIDE_STATE}: matches when {side}"
            if periodic is not None:
                first_edge = percent(shipped[kind], measured[kind])
                repeated = percent(shipped[kind], periodic[kind])
                fires = causes.history(first_edge, repeated, self.bounds.time_pct)
                if kind not in found and fires:
                    found[kind] = causes.HISTORY
                self.found.history.append(dict(where=what, pin=pin, related_pin=group.related_pin,
                                               sense=group.timing_sense or "", when=target.when or "", table=kind,
                                               first_edge_rms=causes.rms(first_edge),
                                               periodic_rms=causes.rms(repeated), fires=fires,
                                               cause=found.get(kind, "")))
            self.table_rows(dict(label, table=kind), kind, "time", group.tables[kind], shipped[kind], measured[kind],
                            found.get(kind, ""), by_state[kind], (target.when or "",), note,
                            periodic=None if periodic is None else periodic[kind])

    def periodic_timing(self, pin: str, group, target, what: str) -> tuple[dict | None, str]:
        """Our periodic tables of the compared group at the shipped points, or why the history rule cannot run."""
        cell = self.history.cell
        if cell is None:
            return None, self.history.absent
        when = f" with when {target.when}" if target.when else ""
        if pin not in cell.pins:
            return None, f"pin {pin} is not in the periodic library"
        match = next((candidate for candidate in cell.pins[pin].timing
                      if candidate.related_pin == target.related_pin and candidate.timing_sense == target.timing_sense
                      and when_key(candidate.when) == when_key(target.when)), None)
        if match is None:
            return None, f"the periodic library has no such group{when}"
        scales = ((self.units.time, self.history.units.time),
                  (self.units.capacitance, self.history.units.capacitance))
        values = {}
        for kind in DELAY_TABLES:
            where = f"{self.history.source}: cell {self.shipped.name}, {what}{when}: periodic {kind}"
            if kind not in match.tables:
                raise FindingsError(f"{where}: our periodic library has no such table")
            values[kind] = at_points(group.tables[kind], match.tables[kind], scales, where) * self.history.units.time
        return values, ""

    def our_timing(self, pin: str, related: str, sense: str):
        if self.ours is None or pin not in self.ours.pins:
            return []
        return [group for group in self.ours.pins[pin].timing
                if group.related_pin == related and group.timing_sense == sense]

    def unmatched_timing(self) -> None:
        if self.ours is None:
            return
        for pin in self.ours.pins.values():
            shipped = self.shipped.pins.get(pin.name)
            for group in pin.timing:
                if group.when:
                    continue
                if shipped is None or not any(candidate.related_pin == group.related_pin
                                              and candidate.timing_sense == group.timing_sense
                                              for candidate in shipped.timing):
                    self.missing(dict(pin=pin.name, related_pin=group.related_pin, sense=group.timing_sense or "",
                                      when=""), [(kind, kind) for kind in DELAY_TABLES], "time",
                                 "not in the shipped library")

    # energy

    def power(self) -> None:
        for pin in self.shipped.pins.values():
            for group in pin.internal_power:
                self.power_group(pin, group)
        self.unmatched_power()

    def power_group(self, pin, group) -> None:
        output = pin.direction == "output"
        kind = "output internal energy" if output else "hidden energy"
        label = dict(pin=pin.name, related_pin=group.related_pin or "", sense="", when=group.when or "")
        what = f"pin {pin.name}, internal_power" + (f" related_pin {group.related_pin}" if group.related_pin else "")
        for table in POWER_TABLES:
            if table not in group.tables:
                raise FindingsError(self.where(f"{what}: table {table} missing"))
            check_axes(group.tables[table], self.templates, self.where(f"{what}: {table}"))

        ours = []
        if self.ours is not None and pin.name in self.ours.pins:
            ours = [candidate for candidate in self.ours.pins[pin.name].internal_power
                    if (candidate.related_pin or "") == (group.related_pin or "")]
        if group.when:
            ours = [candidate for candidate in ours if when_key(candidate.when) == when_key(group.when)]
        if not ours:
            self.missing(label, [(kind, table) for table in POWER_TABLES], "energy",
                         "not in our library" + ("" if output else " (no holding state of the pin)"))
            return

        # A group of ours on other axes is a fault of our library, which the energy checks judge, and not of
        # the kit file, so it is listed rather than stopping the report.
        odd = [candidate for candidate in ours for table in POWER_TABLES
               if table in candidate.tables and axes(candidate.tables[table]) != axes(group.tables[table])]
        if odd:
            whens = ", ".join(sorted({candidate.when or "-" for candidate in odd}))
            self.missing(label, [(kind, table) for table in POWER_TABLES], "energy",
                         f"not compared: our groups (when {whens}) run over other axes than the shipped table")
            return

        shipped, states = {}, {}
        ours_when = tuple(candidate.when or "" for candidate in ours)
        for table in POWER_TABLES:
            where = self.where(f"{what}: {table}")
            shipped[table] = np.asarray(group.tables[table].values, dtype=float) * self.units.energy
            states[table] = {candidate.when or "": at_points(group.tables[table], candidate.tables[table],
                                                             self.index_scales(), where) * self.our_units.energy
                             for candidate in ours}
        measured = {table: np.mean(list(states[table].values()), axis=0) for table in POWER_TABLES}
        named = {table: {when: values for when, values in states[table].items() if when} if len(ours) > 1 else {}
                 for table in POWER_TABLES}

        rise_table = group.tables["rise_power"]
        raw = dict(shipped)
        notes = {table: "" for table in POWER_TABLES}
        if output and rise_table.index_2 is not None:
            loads = np.asarray(rise_table.index_2, dtype=float) * self.units.capacitance
            rise_difference = shipped["rise_power"] - measured["rise_power"]
            fall_difference = shipped["fall_power"] - measured["fall_power"]
            rise_ratio, fall_ratio = causes.convention_ratios(loads, rise_difference, fall_difference,
                                                              self.bounds.vdd)
            edges = causes.power_convention(loads, rise_difference, fall_difference, self.bounds.vdd)
            self.found.convention.append(dict(group=what, rise=rise_ratio, fall=fall_ratio, rise_fires=edges[0],
                                              fall_fires=edges[1]))
            half = loads * self.bounds.vdd ** 2 / 2
            for table, sign, fires in (("rise_power", -1.0, edges[0]), ("fall_power", 1.0, edges[1])):
                if fires:
                    shipped[table] = shipped[table] + sign * half
                    notes[table] = "shipped value moved by C_L VDD^2/2 to our convention"

        found = {}
        if causes.swapped(percent(shipped["rise_power"], measured["rise_power"]),
                          percent(shipped["rise_power"], measured["fall_power"]),
                          percent(shipped["fall_power"], measured["fall_power"]),
                          percent(shipped["fall_power"], measured["rise_power"]), ENERGY_ERROR_PCT):
            found = {table: causes.SWAPPED for table in POWER_TABLES}
        for table in POWER_TABLES:
            self.table_rows(dict(label, table=table), kind, "energy", group.tables[table], shipped[table],
                            measured[table], found.get(table, ""), named[table], ours_when, notes[table], raw[table])

        if output:
            total = raw["rise_power"] + raw["fall_power"]
            total_states = {when: states["rise_power"][when] + states["fall_power"][when] for when in named["rise_power"]}
            self.table_rows(dict(label, table="rise_power+fall_power"), "output energy, rise plus fall", "energy",
                            rise_table, total, measured["rise_power"] + measured["fall_power"], "", total_states,
                            ours_when)

    def unmatched_power(self) -> None:
        if self.ours is None:
            return
        for pin in self.ours.pins.values():
            shipped = self.shipped.pins.get(pin.name)
            kind = "output internal energy" if pin.direction == "output" else "hidden energy"
            # the pin-charge groups on an input (related_pin on the pin itself) book what our delay-matched
            # capacitance leaves of the pin's charge, and the kit writes no such group
            related = sorted({group.related_pin or "" for group in pin.internal_power
                              if group.related_pin != pin.name})
            for name in related:
                if shipped is None or not any((group.related_pin or "") == name for group in shipped.internal_power):
                    self.missing(dict(pin=pin.name, related_pin=name, sense="", when=""),
                                 [(kind, table) for table in POWER_TABLES], "energy", "not in the shipped library")

    # leakage and capacitance

    def leakage(self) -> None:
        label = dict(pin="", related_pin="", sense="")
        if self.ours is None:
            self.missing(dict(label, when=""), [("leakage", "leakage_power"), ("leakage", "cell_leakage_power")],
                         "power", "not in our library")
            return
        measured = {when_key(entry.when): entry.value * self.our_units.power for entry in self.ours.leakage}
        names = {when_key(entry.when): entry.when or "" for entry in self.ours.leakage}
        pairs = []
        for entry in self.shipped.leakage:
            key = when_key(entry.when)
            shipped = entry.value * self.units.power
            if key not in measured:
                self.row(**label, when=entry.when or "", table="leakage_power", kind="leakage", quantity="power",
                         shipped=shipped, note="not in our library (no such vector)")
                continue
            pairs.append((entry, key, shipped))

        modelled = causes.device_models([percent(shipped, measured[key]) for _, key, shipped in pairs
                                         if measured[key]])
        by_name = {names[key]: value for key, value in measured.items()}
        for entry, key, shipped in pairs:
            value = measured[key]
            other = causes.when_mismatch(shipped, names[key], by_name,
                                         lambda a, b: self.bounds.agrees("power", a, b))
            if other:
                cause = f"{causes.WHEN_MISMATCH}: matches when {other}"
            elif self.bounds.agrees("power", shipped, value):
                cause = causes.AGREES
            else:
                cause = causes.DEVICE_MODELS if modelled else causes.UNEXPLAINED
            self.row(**label, when=entry.when or "", table="leakage_power", kind="leakage", quantity="power",
                     shipped=shipped, measured=value, cause=cause, best_state=other or "",
                     best_value=by_name[other] if other else None, raw_shipped=shipped, ours_when=(names[key],))

        if self.shipped.cell_leakage_power is not None:
            shipped = self.shipped.cell_leakage_power * self.units.power
            if self.ours.cell_leakage_power is None:
                self.row(**label, when="", table="cell_leakage_power", kind="leakage", quantity="power",
                         shipped=shipped, note="not in our library")
            else:
                value = self.ours.cell_leakage_power * self.our_units.power
                cause = causes.AGREES if self.bounds.agrees("power", shipped, value) else causes.UNEXPLAINED
                self.row(**label, when="", table="cell_leakage_power", kind="leakage", quantity="power",
                         shipped=shipped, measured=value, cause=cause, raw_shipped=shipped)

    def capacitance(self) -> None:
        pairs = []
        for pin in self.shipped.pins.values():
            if pin.direction != "input":
                continue
            ours = self.ours.pins.get(pin.name) if self.ours is not None else None
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = getattr(pin, name)
                if value is None:
                    continue
                label = dict(pin=pin.name, related_pin="", sense="", when="", table=name, kind="capacitance",
                             quantity="capacitance", shipped=value * self.units.capacitance)
                measured = getattr(ours, name) if ours is not None else None
                if measured is None:
                    self.row(**label, note="not in our library")
                else:
                    pairs.append((label, measured * self.our_units.capacitance))
        modelled = causes.device_models([percent(label["shipped"], value) for label, value in pairs])
        for label, value in pairs:
            if self.bounds.agrees("capacitance", label["shipped"], value):
                cause = causes.AGREES
            else:
                cause = causes.DEVICE_MODELS if modelled else causes.UNEXPLAINED
            self.row(**label, measured=value, cause=cause, raw_shipped=label["shipped"])


def percent(shipped, measured):
    shipped = np.asarray(shipped, dtype=float)
    measured = np.asarray(measured, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        return 100 * (shipped - measured) / np.abs(measured)


def cell_findings(shipped, ours, shipped_units: Units, our_units: Units, bounds: Bounds,
                  source: str, templates: dict | None = None, history: History | None = None) -> CellFindings:
    """All rows of one cell; `ours` is None when the cell is left out of our library. The shipped tables'
    axes are checked against `templates`, the header's, where it is given, and `history` holds our periodic
    cell for the history rule."""
    compare = Compare(shipped, ours, shipped_units, our_units, bounds, source, templates, history)
    compare.timing()
    compare.power()
    compare.leakage()
    compare.capacitance()
    return compare.found


# the kit's bias

BIAS_KINDS = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}


def signed_median(values) -> float:
    values = list(values)
    if not values:
        raise FindingsError("a median of no rows")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FindingsError(f"percent error {value!r} has no place in a median")
    values.sort()
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2


def bias_rows(rows: list[Finding], kinds) -> list[float]:
    """Percent errors of the timing rows that were compared with our default (slowest-state) group."""
    return [row.error_pct for row in rows if row.kind in kinds and row.compared and row.ours_when == ("",)]


def bias(rows: list[Finding], kinds) -> dict:
    errors = bias_rows(rows, kinds)
    return dict(median_pct=signed_median(errors) if errors else None, rows=len(errors))


def cell_bias(found: CellFindings) -> dict[str, dict]:
    return {kind: bias(found.rows, (kind,)) for kind in DELAY_TABLES}


def corner_bias(found: list[CellFindings]) -> dict[str, dict]:
    rows = [row for cell in found for row in cell.rows]
    return {name: bias(rows, kinds) for name, kinds in BIAS_KINDS.items()}


def bias_words(median_pct: float | None) -> str:
    if median_pct is None:
        return "no row compared"
    if median_pct == 0:
        return "kit and ngspice equal"
    return f"kit {'slower' if median_pct > 0 else 'faster'} than ngspice by {abs(median_pct):.1f} %"


def class_errors(rows: list[Finding]) -> dict[str, list[float]]:
    errors = {kind: [] for kind in CLASSES}
    for row in rows:
        if row.compared:
            errors[row.kind].append(row.error_pct)
    return errors


# row text

def shown(value: float | None, quantity: str) -> str:
    if value is None:
        return ""
    unit, scale = UNITS[quantity]
    return f"{value / scale:.6g}"


def where_text(row: Finding) -> str:
    parts = [row.pin]
    if row.related_pin:
        parts.append(f"from {row.related_pin}")
    if row.sense:
        parts.append(row.sense)
    if row.when:
        parts.append(f"when {row.when}")
    return " ".join(part for part in parts if part)


def index_text(row: Finding) -> str:
    if not row.position:
        return ""
    values = ", ".join(f"{shown(value, quantity)} {UNITS[quantity][0]}" for value, quantity in row.index)
    return f"({', '.join(str(k) for k in row.position)}) {values}"
