"""Boolean functions of the cells, as rules/dml_cells.toml writes them."""

import itertools
import re

from .errors import CharError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")
BINARY = {"|": "or", "+": "or", "^": "xor", "&": "and", "*": "and"}
PRECEDENCE = {"or": 1, "xor": 2, "and": 3}
SYMBOL = {"or": "|", "xor": "^", "and": "&"}


class Function:
    """A parsed function: evaluate it, list its arcs' side states and write it in Liberty syntax."""

    def __init__(self, text, inputs):
        self.text, self.inputs = text, list(inputs)
        self.tokens = self._tokenize(text)
        self.at = 0
        self.tree = self._expression(1)
        if self.at != len(self.tokens):
            raise CharError(f"function {text!r}: unexpected {self.tokens[self.at][1]!r}")
        unknown = sorted(self.pins() - set(self.inputs))
        if unknown:
            raise CharError(f"function {text!r} names {', '.join(unknown)}, which are not inputs {self.inputs}")

    # Parsing

    def _tokenize(self, text):
        tokens = []
        for name, constant, other in TOKEN.findall(text):
            if name:
                tokens.append(("pin", name))
            elif constant:
                tokens.append(("const", int(constant)))
            elif other in BINARY or other in "!()":
                tokens.append(("op", other))
            elif other.strip():
                raise CharError(f"function {text!r}: cannot read {other!r}")
        if not tokens:
            raise CharError(f"function {text!r} is empty")
        return tokens

    def _peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def _expression(self, level):
        left = self._unary()
        while True:
            kind, value = self._peek()
            operator = BINARY.get(value) if kind == "op" else None
            if operator is None or PRECEDENCE[operator] < level:
                return left
            self.at += 1
            right = self._expression(PRECEDENCE[operator] + 1)
            left = (operator, left, right)

    def _unary(self):
        kind, value = self._peek()
        if kind is None:
            raise CharError(f"function {self.text!r} ends too early")
        self.at += 1
        if kind in ("pin", "const"):
            return (kind, value)
        if value == "!":
            return ("not", self._unary())
        if value == "(":
            inner = self._expression(1)
            if self._peek() != ("op", ")"):
                raise CharError(f"function {self.text!r}: missing ')'")
            self.at += 1
            return inner
        raise CharError(f"function {self.text!r}: unexpected {value!r}")

    # Use

    def pins(self, node=None):
        node = self.tree if node is None else node
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.pins(child) for child in node[1:]))

    def value(self, levels, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "pin":
            return levels[node[1]]
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self.value(levels, node[1])
        left, right = self.value(levels, node[1]), self.value(levels, node[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

    def states(self, pins=None):
        """Every assignment of the pins (default: all inputs), the first pin as the most significant bit."""
        pins = self.inputs if pins is None else pins
        return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]

    def side_states(self, related):
        """[(state of the other inputs, +1 if the output follows the related pin there, else -1)] for every state that sensitises it."""
        others = [pin for pin in self.inputs if pin != related]
        found = []
        for state in self.states(others):
            low, high = self.value(state | {related: 0}), self.value(state | {related: 1})
            if low != high:
                found.append((state, 1 if high else -1))
        return found

    def sense(self, related):
        signs = {sign for _, sign in self.side_states(related)}
        if not signs:
            return None
        if len(signs) == 2:
            return "non_unate"
        return "positive_unate" if signs == {1} else "negative_unate"

    def liberty(self, node=None, level=0):
        node = self.tree if node is None else node
        kind = node[0]
        if kind in ("pin", "const"):
            return str(node[1])
        if kind == "not":
            return "!" + self.liberty(node[1], 4)
        inner = f"{self.liberty(node[1], PRECEDENCE[kind])} {SYMBOL[kind]} {self.liberty(node[2], PRECEDENCE[kind] + 1)}"
        return f"({inner})" if PRECEDENCE[kind] < level else inner


def when(state):
    """Liberty's condition for a state, such as !A&B."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def sdf_condition(state):
    """The same condition as SDF writes it, such as A == 1'b0 && B == 1'b1."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in state.items())
