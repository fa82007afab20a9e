"""Timing arcs, side states and holding states from Liberty output functions."""

import functools
import itertools
import re
from dataclasses import dataclass

import numpy as np

SENSES = ("positive_unate", "negative_unate")
EDGES = ("rise", "fall")


class FunctionError(Exception):
    pass


# function parsing

_TOKEN = re.compile(r"(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<number>[0-9][A-Za-z0-9_]*)|(?P<operator>[!'&*|+^()])")


@dataclass(frozen=True)
class Expr:
    text: str
    tree: tuple

    @property
    def pins(self) -> set[str]:
        return set(_pins(self.tree))

    def evaluate(self, values: dict[str, bool]) -> bool:
        return _evaluate(self.tree, values, self.text)


def _pins(node):
    if node[0] == "pin":
        yield node[1]
    elif node[0] != "constant":
        for operand in node[1:]:
            yield from _pins(operand)


def _evaluate(node, values, text):
    kind = node[0]
    if kind == "pin":
        name = node[1]
        if name not in values:
            raise FunctionError(f"function {text!r}: no value given for pin {name}")
        level = values[name]
        if level not in (0, 1):
            raise FunctionError(f"function {text!r}: pin {name} has level {level!r}, not 0 or 1")
        return bool(level)
    if kind == "constant":
        return node[1]

    # evaluate every operand so that an unknown pin is never hidden by a short circuit
    operands = [_evaluate(operand, values, text) for operand in node[1:]]
    if kind == "not":
        return not operands[0]
    if kind == "and":
        return all(operands)
    if kind == "or":
        return any(operands)
    return sum(operands) % 2 == 1


def _tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = _TOKEN.match(text, position)
        if match is None:
            raise FunctionError(f"function {text!r}: unknown character {text[position]!r} at column {position}")
        if match.lastgroup == "number" and match.group() not in ("0", "1"):
            raise FunctionError(f"function {text!r}: {match.group()!r} is neither a pin name nor 0 or 1")
        tokens.append((match.lastgroup, match.group(), position))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokenize(text)
        self.position = 0

    def fail(self, reason):
        raise FunctionError(f"function {self.text!r}: {reason}")

    def peek(self):
        if self.position == len(self.tokens):
            return None
        return self.tokens[self.position]

    def take_operator(self, symbols):
        token = self.peek()
        if token is not None and token[0] == "operator" and token[1] in symbols:
            self.position += 1
            return True
        return False

    def starts_operand(self):
        token = self.peek()
        if token is None:
            return False
        return token[0] != "operator" or token[1] in "!("

    def parse(self):
        tree = self.parse_or()
        token = self.peek()
        if token is not None:
            if token[1] == ")":
                self.fail(f"unbalanced parenthesis at column {token[2]}")
            self.fail(f"unexpected {token[1]!r} at column {token[2]}")
        return tree

    # Binding from loosest to tightest, as OpenSTA reads Liberty: OR, explicit AND, XOR, juxtaposed
    # AND, NOT. So A^B&C is (A^B)&C, while A^B C is A^(B C).
    def parse_or(self):
        operands = [self.parse_and()]
        while self.take_operator("|+"):
            operands.append(self.parse_and())
        return operands[0] if len(operands) == 1 else ("or", *operands)

    def parse_and(self):
        operands = [self.parse_xor()]
        while self.take_operator("&*"):
            operands.append(self.parse_xor())
        return operands[0] if len(operands) == 1 else ("and", *operands)

    def parse_xor(self):
        operands = [self.parse_juxtaposed()]
        while self.take_operator("^"):
            operands.append(self.parse_juxtaposed())
        return operands[0] if len(operands) == 1 else ("xor", *operands)

    def parse_juxtaposed(self):
        operands = [self.parse_unary()]
        while self.starts_operand():
            operands.append(self.parse_unary())
        return operands[0] if len(operands) == 1 else ("and", *operands)

    def parse_unary(self):
        if self.take_operator("!"):
            node = ("not", self.parse_unary())
        else:
            node = self.parse_primary()
        while self.take_operator("'"):
            node = ("not", node)
        return node

    def parse_primary(self):
        token = self.peek()
        if token is None:
            self.fail("missing operand at the end")
        kind, symbol, column = token
        self.position += 1
        if kind == "name":
            return ("pin", symbol)
        if kind == "number":
            return ("constant", symbol == "1")
        if symbol == "(":
            node = self.parse_or()
            if not self.take_operator(")"):
                self.fail(f"unbalanced parenthesis opened at column {column}")
            return node
        self.fail(f"missing operand before {symbol!r} at column {column}")


@functools.lru_cache(maxsize=4096)
def parse_function(text: str) -> Expr:
    return Expr(text, _Parser(text).parse())


def when_holds(when: str, values: dict[str, bool]) -> bool:
    return parse_function(when).evaluate(values)


# states and arcs

@dataclass(frozen=True)
class State:
    values: tuple[tuple[str, int], ...]

    @property
    def when(self) -> str:
        return "&".join(pin if level else f"!{pin}" for pin, level in self.values)

    def as_dict(self) -> dict[str, int]:
        return dict(self.values)


@dataclass(frozen=True)
class Arc:
    output: str
    related_pin: str
    sense: str
    states: tuple[State, ...]
    binate: bool = False

    def __post_init__(self):
        if self.sense not in SENSES:
            raise ValueError(f"arc {self.related_pin} -> {self.output}: sense {self.sense!r} is not one of {SENSES}")

    def output_edge(self, input_edge: str) -> str:
        if input_edge not in EDGES:
            raise ValueError(f"input edge {input_edge!r} is not one of {EDGES}")
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    @property
    def state_groups(self) -> bool:
        """Whether each state gets a when group beside the default group.

        A binate pin has a default group per sense, and an SDF entry cannot tell those apart, so
        its states get when groups even where a sense has only one."""
        return len(self.states) > 1 or self.binate


def _check_inputs(inputs):
    if not inputs:
        raise FunctionError("cell has no input pins")
    repeated = sorted({pin for pin in inputs if list(inputs).count(pin) > 1})
    if repeated:
        raise FunctionError(f"input pins repeated: {', '.join(repeated)}")


def _parse_outputs(inputs, functions):
    _check_inputs(inputs)
    if not functions:
        raise FunctionError("cell has no output functions")
    expressions = {}
    for output, text in functions.items():
        if output in inputs:
            raise FunctionError(f"pin {output} is both an input and an output")
        expression = parse_function(text)
        unknown = sorted(expression.pins - set(inputs))
        if unknown:
            raise FunctionError(f"function {text!r} of {output} names pins that are not inputs: {', '.join(unknown)}")
        expressions[output] = expression
    return expressions


def _vectors(pins):
    return [State(tuple(zip(pins, levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


def _side_states(inputs, pin):
    return _vectors([other for other in inputs if other != pin])


def _toggle(expression, state, pin):
    values = state.as_dict()
    low = expression.evaluate({**values, pin: 0})
    high = expression.evaluate({**values, pin: 1})
    return low, high


def find_arcs(inputs: list[str], functions: dict[str, str]) -> list[Arc]:
    expressions = _parse_outputs(inputs, functions)
    arcs = []
    for output, expression in expressions.items():
        for pin in inputs:
            states = {sense: [] for sense in SENSES}
            for state in _side_states(inputs, pin):
                low, high = _toggle(expression, state, pin)
                if low != high:
                    states["positive_unate" if high else "negative_unate"].append(state)
            binate = all(states[sense] for sense in SENSES)
            for sense in SENSES:
                if states[sense]:
                    arcs.append(Arc(output, pin, sense, tuple(states[sense]), binate))
    return arcs


def holding_states(inputs: list[str], functions: dict[str, str]) -> dict[str, list[State]]:
    expressions = _parse_outputs(inputs, functions)
    holding = {}
    for pin in inputs:
        holding[pin] = [
            state
            for state in _side_states(inputs, pin)
            if all(low == high for low, high in (_toggle(expression, state, pin) for expression in expressions.values()))
        ]
    return holding


def static_vectors(inputs: list[str]) -> list[State]:
    _check_inputs(inputs)
    return _vectors(list(inputs))


# worst state per point

def slowest(delays) -> np.ndarray:
    table = np.asarray(delays, dtype=float)
    if table.ndim == 0 or table.shape[0] == 0:
        raise ValueError(f"delays need a leading axis of states, got shape {table.shape}")
    failed = np.isnan(table).any(axis=0)
    if failed.any():
        first = tuple(int(index) for index in np.argwhere(failed)[0]) if failed.ndim else ()
        raise ValueError(f"{int(np.count_nonzero(failed))} point(s) have a failed state, the first at index {first}")

    # argmax returns the first maximum, so a tie goes to the lowest state index
    return np.asarray(np.argmax(table, axis=0))
