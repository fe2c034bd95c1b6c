"""Liberty boolean expressions: parsing and evaluation over pin levels."""

from __future__ import annotations

import re
from itertools import product

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!&|^()*+']))")


class LogicError(ValueError):
    pass


def _tokens(expression: str) -> list[str]:
    tokens, position = [], 0
    text = expression.rstrip()
    while position < len(text):
        found = _TOKEN.match(text, position)
        if not found:
            raise LogicError(f"expression {expression!r}: cannot read {text[position:]!r}")
        tokens.append(found.group(found.lastgroup))
        position = found.end()
    return tokens


def parse(expression: str):
    """A tree of ('or'|'and'|'xor', a, b), ('not', a), ('pin', name) and ('const', 0|1)."""
    tokens = _tokens(expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def alternatives():
        node = exclusive()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, exclusive())
        return node

    def exclusive():
        node = conjunction()
        while peek() == "^":
            take()
            node = ("xor", node, conjunction())
        return node

    def conjunction():
        node = unary()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")", "'")):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, unary())
        return node

    def unary():
        token = peek()
        if token is None:
            raise LogicError(f"expression {expression!r} ends too early")
        if token == "!":
            take()
            node = ("not", unary())
        elif token == "(":
            take()
            node = alternatives()
            if peek() != ")":
                raise LogicError(f"expression {expression!r}: missing )")
            take()
        elif token in ("0", "1"):
            node = ("const", int(take()))
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", take())
        else:
            raise LogicError(f"expression {expression!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    tree = alternatives()
    if position != len(tokens):
        raise LogicError(f"expression {expression!r}: unexpected {tokens[position]!r}")
    return tree


def pins(expression: str) -> list[str]:
    """The pin names of an expression, in order of first appearance."""
    found: list[str] = []

    def walk(node):
        if node[0] == "pin":
            if node[1] not in found:
                found.append(node[1])
        elif node[0] != "const":
            for child in node[1:]:
                walk(child)

    walk(parse(expression))
    return found


def evaluate(expression: str, levels: dict[str, int]) -> int:
    def walk(node):
        kind = node[0]
        if kind == "const":
            return node[1]
        if kind == "pin":
            if node[1] not in levels:
                raise LogicError(f"expression {expression!r} needs a level for {node[1]}")
            return int(bool(levels[node[1]]))
        if kind == "not":
            return 1 - walk(node[1])
        a, b = walk(node[1]), walk(node[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]

    return walk(parse(expression))


def assignments(names: list[str]):
    """Every assignment of 0 and 1 to the names, first name slowest."""
    for values in product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))
