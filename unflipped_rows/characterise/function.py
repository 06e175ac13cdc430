"""Liberty boolean functions: parsing, evaluation and the arcs they imply."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    found = []
    for name, constant, symbol in TOKEN.findall(text):
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        elif symbol.strip():
            if symbol not in "!'&*|+^()":
                raise FunctionError(f"{text!r}: unknown symbol {symbol!r}")
            found.append(("symbol", symbol))
    return found


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        tree = self.either()
        if self.at != len(self.tokens):
            raise FunctionError(f"{self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("symbol", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("symbol", "&"), ("symbol", "*")):
                self.take()
            elif not (kind in ("name", "constant") or (kind, value) in (("symbol", "("), ("symbol", "!"))):
                return tree
            tree = ("and", tree, self.unary())

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("symbol", "!"):
            tree = ("not", self.unary())
        elif (kind, value) == ("symbol", "("):
            tree = self.either()
            if self.take() != ("symbol", ")"):
                raise FunctionError(f"{self.text!r}: unclosed parenthesis")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "constant":
            tree = ("constant", value)
        else:
            raise FunctionError(f"{self.text!r}: unexpected {value!r}")
        while self.peek() == ("symbol", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return _Parser(text).parse()


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise FunctionError(f"no level for pin {tree[1]}")
        return int(levels[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def sensitising_states(tree, inputs, related):
    """Side-input levels under which the output follows the related pin, with the sense of each."""
    others = [pin for pin in inputs if pin != related]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = evaluate(tree, side | {related: 0}), evaluate(tree, side | {related: 1})
        if low != high:
            found.append((side, "positive_unate" if high > low else "negative_unate"))
    return found


def when_text(side):
    return " & ".join(pin if level else f"!{pin}" for pin, level in side.items())
