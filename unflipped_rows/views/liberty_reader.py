"""A small reader for the Liberty files this project writes: groups, attributes and tables."""

import dataclasses
import re

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    name: str
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} {kind} groups named {name or 'anything'}")
        return found[0]

    def table(self, kind):
        """values of a table group as rows of floats."""
        group = self.one(kind)
        values = group.attributes.get("values")
        if not values:
            raise LibertyError(f"{kind} in {self.kind} ({self.name}) has no values")
        rows = [[float(word) for word in row.split(",")] for row in values]
        if len({len(row) for row in rows}) != 1:
            raise LibertyError(f"{kind} in {self.kind} ({self.name}) is not rectangular")
        return rows


def _tokens(text):
    at, found = 0, []
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise LibertyError(f"unreadable text at offset {at}: {text[at:at + 20]!r}")
            break
        at = match.end()
        comment, string, symbol, _, word = match.groups()
        if string is not None:
            found.append(("word", string[1:-1]))
        elif symbol is not None:
            found.append(("symbol", symbol))
        elif word is not None:
            found.append(("word", word))
    return found


def parse(text):
    tokens = _tokens(text)
    position = 0

    def peek():
        if position >= len(tokens):
            raise LibertyError("the file ends inside a group")
        return tokens[position]

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("the file ends inside a group")
        token = tokens[position]
        position += 1
        if expected and token != ("symbol", expected):
            raise LibertyError(f"expected {expected!r}, found {token[1]!r}")
        return token

    def arguments():
        take("(")
        words = []
        while peek() != ("symbol", ")"):
            kind, value = take()
            if kind == "word":
                words.append(value)
            elif value != ",":
                raise LibertyError(f"unexpected {value!r} in an argument list")
        take(")")
        return words

    def group(kind, name):
        found = Group(kind, name)
        take("{")
        while peek() != ("symbol", "}"):
            kind_token = take()
            if kind_token[0] != "word":
                raise LibertyError(f"unexpected {kind_token[1]!r}")
            key = kind_token[1]
            if peek() == ("symbol", ":"):
                take(":")
                words = []
                while peek() != ("symbol", ";"):
                    words.append(take()[1])
                take(";")
                found.attributes[key] = " ".join(words)
            elif peek() == ("symbol", "("):
                words = arguments()
                if position < len(tokens) and tokens[position] == ("symbol", "{"):
                    found.groups.append(group(key, ",".join(words)))
                else:
                    if position < len(tokens) and tokens[position] == ("symbol", ";"):
                        take(";")
                    found.attributes[key] = words
            else:
                raise LibertyError(f"{key} is neither an attribute nor a group")
        take("}")
        return found

    kind = take()
    if kind[0] != "word":
        raise LibertyError("the file does not start with a group")
    words = arguments()
    library = group(kind[1], ",".join(words))
    if position != len(tokens):
        raise LibertyError("text after the library group")
    return library
