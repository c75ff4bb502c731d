"""A reader of Liberty groups, enough for kumo's own files and the kit's."""

import re
from dataclasses import dataclass, field

from kumo.errors import KumoError

TOKEN = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, *args):
        return [g for g in self.groups if g.kind == kind and (not args or g.args[:len(args)] == list(args))]

    def one(self, kind, *args):
        found = self.find(kind, *args)
        if len(found) != 1:
            raise KumoError(f"{self.kind} {' '.join(self.args)}: {len(found)} {kind} groups "
                            f"{' '.join(args)}, not one")
        return found[0]


def _tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise KumoError(f"Liberty: cannot read {text[position:position + 20]!r}")
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token
    if position != len(text):
        raise KumoError(f"Liberty: cannot read {text[position:position + 20]!r}")


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty text."""
    tokens = list(_tokens(text))
    stack, top, i = [], None, 0

    def expect(token):
        if i >= len(tokens) or tokens[i] != token:
            seen = tokens[i] if i < len(tokens) else "the end"
            raise KumoError(f"Liberty: expected {token!r}, found {seen!r}")

    while i < len(tokens):
        token = tokens[i]
        if token == "}":
            if not stack:
                raise KumoError("Liberty: '}' closes no group")
            stack.pop()
            i += 1
            continue
        if i + 1 >= len(tokens):
            raise KumoError(f"Liberty: {token!r} ends the text")
        if tokens[i + 1] == ":":
            if not stack:
                raise KumoError(f"Liberty: attribute {token} outside any group")
            if i + 2 >= len(tokens):
                raise KumoError(f"Liberty: attribute {token} has no value")
            stack[-1].attributes[token] = _unquote(tokens[i + 2])
            i += 3
            if i < len(tokens) and tokens[i] == ";":
                i += 1
            continue
        i += 1
        expect("(")
        i += 1
        args = []
        while i < len(tokens) and tokens[i] != ")":
            if tokens[i] != ",":
                args.append(_unquote(tokens[i]))
            i += 1
        expect(")")
        i += 1
        if i < len(tokens) and tokens[i] == "{":
            group = Group(token, args)
            if stack:
                stack[-1].groups.append(group)
            elif top is None:
                top = group
            else:
                raise KumoError("Liberty: more than one top group")
            stack.append(group)
            i += 1
        else:
            if not stack:
                raise KumoError(f"Liberty: {token} outside any group")
            stack[-1].attributes.setdefault(token, []).append(args)
            if i < len(tokens) and tokens[i] == ";":
                i += 1
    if stack:
        raise KumoError(f"Liberty: group {stack[-1].kind} {' '.join(stack[-1].args)} is not closed")
    if top is None:
        raise KumoError("Liberty: no group")
    return top


def numbers(args):
    """The numbers of a complex attribute's quoted lists."""
    try:
        return [[float(word) for word in arg.split(",")] for arg in args]
    except ValueError:
        raise KumoError(f"Liberty: {args!r} is not a list of numbers") from None


def table(group):
    """(index_1, index_2, rows) of a table group."""
    try:
        index_1 = numbers(group.attributes["index_1"][0])[0]
        index_2 = numbers(group.attributes["index_2"][0])[0]
        rows = numbers(group.attributes["values"][0])
    except KeyError as missing:
        raise KumoError(f"Liberty: table {group.kind} lacks {missing}") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise KumoError(f"Liberty: table {group.kind} is not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


def timing(library, cell, pin, related, kind):
    """The timing group of pin in cell with this related pin and timing type."""
    groups = [g for g in library.one("cell", cell).one("pin", pin).find("timing")
              if g.attributes.get("related_pin") == related and g.attributes.get("timing_type") == kind]
    if len(groups) != 1:
        raise KumoError(f"{cell}: {len(groups)} {kind} timing groups of {pin} from {related}, not one")
    return groups[0]
