"""Raw results by deck hash, in sqlite, shared by the worker processes."""

from __future__ import annotations

import json
import sqlite3
from pathlib import Path


class Cache:
    def __init__(self, path: Path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.path = path
        self.db = sqlite3.connect(str(path), timeout=120)
        self.db.execute("pragma journal_mode=wal")
        self.db.execute(
            "create table if not exists raw (key text primary key, deck text, result text)"
        )
        self.db.commit()

    def get(self, key: str) -> dict | None:
        row = self.db.execute("select result from raw where key = ?", (key,)).fetchone()
        return json.loads(row[0]) if row else None

    def put_many(self, rows) -> None:
        self.db.executemany(
            "insert or replace into raw (key, deck, result) values (?, ?, ?)",
            [(key, deck, json.dumps(result)) for key, deck, result in rows],
        )
        self.db.commit()
