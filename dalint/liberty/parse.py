"""Generic Liberty group parser."""

import math
import mmap
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0

    def attr(self, name: str, source: str) -> str:
        if name not in self.attrs:
            raise LibertyError(f"{source}: attribute {name} missing")
        return self.attrs[name]

    def number(self, name: str, source: str) -> float:
        text = self.attr(name, source)
        value = finite(text)
        if value is None:
            raise LibertyError(f"{source}: attribute {name} garbled: {text!r}")
        return value

    def first_complex(self, name: str) -> list[str] | None:
        for kind, args in self.complex:
            if kind == name:
                return args
        return None

    def all_complex(self, name: str) -> list[list[str]]:
        return [args for kind, args in self.complex if kind == name]

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, arg: str | None = None) -> "Group | None":
        for group in self.groups:
            if group.kind != kind:
                continue
            if arg is None or (group.args and group.args[0] == arg):
                return group
        return None


def finite(text: str) -> float | None:
    """The number a string holds, or None for anything that is not a finite number."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def number_list(text: str) -> np.ndarray:
    values = []
    for item in text.split(","):
        value = finite(item)
        if value is None:
            raise LibertyError(f"garbled number {item.strip()!r} in list {text!r}")
        values.append(value)
    return np.array(values, dtype=float)


def read_slice(path, locate, error=LibertyError) -> tuple[str, int]:
    """Text between the offsets `locate(data)` gives in a mapped file, and its first line number."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            if path.stat().st_size == 0:
                raise error(f"{path}: file is empty")
            with mmap.mmap(handle.fileno(), 0, access=mmap.ACCESS_READ) as data:
                start, end = locate(data)
                line = data[:start].count(b"\n") + 1
                raw = data[start:end]
    except OSError as failure:
        raise error(f"{path}: cannot read: {failure}") from failure
    try:
        return raw.decode("utf-8"), line
    except UnicodeDecodeError as failure:
        raise error(f"{path}: not text: {failure}") from failure


def parse(text: str, source: str) -> Group:
    return _parse(text, source)


def _parse(text: str, source: str, first_line: int = 1, open_end: bool = False) -> Group:
    # first_line keeps file line numbers for a slice of a file, and open_end
    # accepts the missing final brace of a header cut before its first cell.
    tokens = _tokenize(text, source, first_line)
    parser = _Parser(text, tokens, source)
    return parser.outer(open_end)


# Tokens

_TOKEN = re.compile(
    r"""
      (?P<space>(?:[ \t\r\f\v\n]|\\[ \t]*\r?\n)+)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\\n]|\\(?:\r?\n|.))*")
    | (?P<punct>[{}():;,])
    | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
    | (?P<bad>.)
    """,
    re.VERBOSE | re.DOTALL,
)


@dataclass
class _Token:
    kind: str
    text: str
    line: int
    start: int
    end: int


def _tokenize(text: str, source: str, first_line: int) -> list[_Token]:
    tokens = []
    line = first_line
    for match in _TOKEN.finditer(text):
        kind = match.lastgroup
        chunk = match.group()
        if kind == "bad":
            if chunk == '"':
                raise LibertyError(f"{source}: line {line}: unterminated string")
            if text.startswith("/*", match.start()):
                raise LibertyError(f"{source}: line {line}: unterminated comment")
            raise LibertyError(f"{source}: line {line}: unexpected character {chunk!r}")
        if kind == "punct":
            tokens.append(_Token(chunk, chunk, line, match.start(), match.end()))
        elif kind in ("word", "string"):
            tokens.append(_Token(kind, chunk, line, match.start(), match.end()))
        line += chunk.count("\n")
    return tokens


_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


def _unquote(text: str) -> str:
    body = _CONTINUATION.sub("", text[1:-1])
    return body.replace('\\"', '"')


# Grammar

class _Parser:
    def __init__(self, text: str, tokens: list[_Token], source: str):
        self.text = text
        self.tokens = tokens
        self.source = source
        self.position = 0

    def fail(self, token: _Token | None, message: str):
        if token is None:
            last = self.tokens[-1].line if self.tokens else 1
            raise LibertyError(f"{self.source}: line {last}: unexpected end of text, {message}")
        raise LibertyError(f"{self.source}: line {token.line}: {message}")

    def peek(self) -> _Token | None:
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self) -> _Token | None:
        token = self.peek()
        if token is not None:
            self.position += 1
        return token

    def outer(self, open_end: bool) -> Group:
        name = self.take()
        if name is None or name.kind != "word":
            self.fail(name, "expected a group such as library (...) {")
        if self.take_kind("(") is None:
            self.fail(self.peek(), f"expected '(' after {name.text}")
        args = self.arguments(name)
        if self.take_kind("{") is None:
            self.fail(self.peek(), f"expected '{{' to open group {name.text}")
        group = Group(kind=name.text, args=args, line=name.line)
        self.body(group, open_end)
        extra = self.peek()
        if extra is not None:
            self.fail(extra, f"text after the end of group {group.kind}")
        return group

    def take_kind(self, kind: str) -> _Token | None:
        token = self.peek()
        if token is not None and token.kind == kind:
            self.position += 1
            return token
        return None

    def arguments(self, name: _Token) -> list[str]:
        args: list[str] = []
        if self.take_kind(")") is not None:
            return args
        while True:
            token = self.take()
            if token is None or token.kind not in ("word", "string"):
                self.fail(token, f"expected a value in the arguments of {name.text}")
            args.append(_unquote(token.text) if token.kind == "string" else token.text)
            separator = self.take()
            if separator is None or separator.kind not in (",", ")"):
                self.fail(separator, f"expected ',' or ')' in the arguments of {name.text}")
            if separator.kind == ")":
                return args

    def body(self, group: Group, open_end: bool):
        while True:
            token = self.take()
            if token is None:
                if open_end:
                    return
                self.fail(None, f"group {group.kind} opened at line {group.line} is not closed")
            if token.kind == "}":
                return
            if token.kind != "word":
                self.fail(token, f"unexpected {token.text!r} in group {group.kind}")

            after = self.take()
            if after is not None and after.kind == ":":
                self.simple(group, token, after)
            elif after is not None and after.kind == "(":
                args = self.arguments(token)
                if self.take_kind("{") is not None:
                    child = Group(kind=token.text, args=args, line=token.line)
                    self.body(child, False)
                    group.groups.append(child)
                else:
                    group.complex.append((token.text, args))
                    self.take_kind(";")
            else:
                self.fail(after, f"expected ':' or '(' after {token.text}")

    def simple(self, group: Group, name: _Token, colon: _Token):
        # The value ends at ';', at '}' or at the end of its line, because
        # some writers drop the semicolon before a closing brace.
        values: list[_Token] = []
        while True:
            token = self.peek()
            if token is None or token.kind in (";", "}"):
                break
            if values and token.line != values[-1].line:
                break
            if not values and token.line != colon.line:
                break
            if token.kind in ("{", ":"):
                self.fail(token, f"unexpected {token.text!r} in the value of {name.text}")
            values.append(self.take())
        if not values:
            self.fail(self.peek(), f"attribute {name.text} has no value")
        self.take_kind(";")

        if len(values) == 1 and values[0].kind == "string":
            value = _unquote(values[0].text).strip()
        else:
            value = self.text[values[0].start : values[-1].end].strip()
        if name.text in group.attrs:
            self.fail(name, f"attribute {name.text} given twice in group {group.kind}")
        group.attrs[name.text] = value
