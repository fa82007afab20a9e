"""Raw results by deck hash, in sqlite, read and written by the pool's parent process."""

from __future__ import annotations

import json
import sqlite3
from pathlib import Path

from .bench import Point


class CacheError(Exception):
    pass


class Cache:
    def __init__(self, path: Path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.path = path
        self.db = sqlite3.connect(str(path), timeout=120)
        try:
            self.db.execute("pragma journal_mode=wal")
            self.db.execute(
                "create table if not exists raw (key text primary key, deck text, result text)"
            )
            self.db.execute(
                "create table if not exists printed (key text primary key, deck text, result text)"
            )
            self.db.commit()
        except sqlite3.DatabaseError as error:
            self.db.close()
            raise self.unsound(error) from None

    def get(self, key: str, point: Point | None = None) -> dict | None:
        """The stored result of a deck. Given the deck's point, the result must also hold every
        probe, final, charge, mark and current the point asks for."""
        result = self._stored("raw", key, "row")
        if result is None:
            return None
        fault = result_fault(result, point)
        if fault:
            raise self.garbled(f"the row {key[:12]} {fault}")
        return result

    def _stored(self, table: str, key: str, what: str):
        """The JSON of a key's row in `table`, None where it has none."""
        try:
            row = self.db.execute(f"select result from {table} where key = ?", (key,)).fetchone()
        except sqlite3.DatabaseError as error:
            raise self.unsound(error) from None
        if row is None:
            return None
        try:
            return json.loads(row[0])
        except (TypeError, ValueError) as error:
            raise self.garbled(f"the {what} {key[:12]} is not JSON ({error})") from None

    def put_many(self, rows) -> None:
        try:
            self.db.executemany(
                "insert or replace into raw (key, deck, result) values (?, ?, ?)",
                [(key, deck, json.dumps(result)) for key, deck, result in rows],
            )
            self.db.commit()
        except sqlite3.DatabaseError as error:
            raise self.unsound(error) from None

    def get_printed(self, key: str) -> dict | None:
        """What the ngspice command line printed for a deck: its exit status, stdout and stderr."""
        printed = self._stored("printed", key, "printed row")
        if printed is None:
            return None
        if not (isinstance(printed, dict) and set(printed) == {"returncode", "stdout", "stderr"}
                and isinstance(printed["returncode"], int) and not isinstance(printed["returncode"], bool)
                and isinstance(printed["stdout"], str) and isinstance(printed["stderr"], str)):
            raise self.garbled(f"the printed row {key[:12]} holds no exit status, stdout and stderr")
        return printed

    def put_printed(self, key: str, deck: str, printed: dict) -> None:
        try:
            self.db.execute("insert or replace into printed (key, deck, result) values (?, ?, ?)",
                            (key, deck, json.dumps(printed)))
            self.db.commit()
        except sqlite3.DatabaseError as error:
            raise self.unsound(error) from None

    def unsound(self, error: sqlite3.DatabaseError) -> CacheError:
        # a locked or full disk is no fault of the file, and deleting it would throw good runs away
        if isinstance(error, sqlite3.OperationalError):
            return CacheError(f"{self.path}: {error}")
        return self.garbled(f"not a sound sqlite database ({error})")

    def garbled(self, what: str) -> CacheError:
        return CacheError(f"{self.path}: {what}; deleting the cache file makes its runs simulate again")


def result_fault(result, point: Point | None) -> str | None:
    """What a stored result lacks, or None. A legal result is an ngspice error, a transient or an
    operating point, as a session gives them."""
    if not isinstance(result, dict):
        return "holds no JSON object"
    if "error" in result:
        return None if isinstance(result["error"], str) else "holds an error that is not text"
    analysis = point.analysis if point else "op" if "currents" in result else "tran"
    if analysis == "op":
        return table_fault(result, "currents", point.currents if point else ())

    for name in ("end", "stop"):
        if name not in result:
            return f"holds no {name}"
        if not is_number(result[name]):
            return f"holds {name} = {shown(result[name])}, not a number"
    fault = (table_fault(result, "crossings", [probe.key for probe in point.probes] if point else (), absent=True)
             or table_fault(result, "charges", point.charges if point else ())
             or table_fault(result, "finals", point.finals if point else ())
             or (train_fault(result, point) if point and point.trains else None))
    if fault or not (point and point.marks):
        return fault

    # one value a mark
    marked = result.get("marked")
    if not isinstance(marked, dict):
        return "holds no marked values"
    return (table_fault(marked, "charges", point.charges, length=len(point.marks))
            or table_fault(marked, "levels", point.finals, length=len(point.marks)))


def train_fault(result: dict, point: Point) -> str | None:
    """A crossing train may hold fewer crossings than it asked for, and one charge a crossing."""
    trains = result.get("trains")
    if not isinstance(trains, dict):
        return "holds no trains table"
    for train in point.trains:
        record = trains.get(train.key)
        if not isinstance(record, dict):
            return f"holds no train {train.key}"
        times = record.get("times")
        if not (isinstance(times, list) and len(times) <= train.count and all(map(is_number, times))):
            return f"holds train {train.key} times = {shown(times)}, not at most {train.count} numbers"
        fault = table_fault(record, "charges", point.charges, length=len(times))
        if fault:
            return f"train {train.key} {fault}"
    return None


def table_fault(group: dict, name: str, keys, absent: bool = False, length: int | None = None) -> str | None:
    """A fault of the table `name`: a key missing, or a value that is not a number (or None, where
    `absent`), or not a list of `length` numbers where that is given."""
    table = group.get(name)
    if not isinstance(table, dict):
        return f"holds no {name} table"
    missing = [key for key in keys if key not in table]
    if missing:
        return f"holds no {name} of {', '.join(missing)}"
    for key, value in table.items():
        if length is None:
            good = is_number(value) or absent and value is None
        else:
            good = isinstance(value, list) and len(value) == length and all(map(is_number, value))
        if not good:
            return f"holds {name} {key} = {shown(value)}, not " + (f"{length} numbers" if length else "a number")
    return None


def is_number(value) -> bool:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    try:
        float(value)
    except OverflowError:
        return False
    return True


def shown(value) -> str:
    text = repr(value)
    return text if len(text) <= 60 else text[:57] + "..."
