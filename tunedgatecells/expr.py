"""Gate expressions in the chapter's notation and their truth tables."""

import re
from dataclasses import dataclass
from functools import lru_cache

MAX_INPUTS = 8
OUTPUT = "Y"
SUPPLIES = ("VDD", "VSS")
OPERATORS = "*+!"


class InputError(ValueError):
    """A bad command input: one line for the user, exit status 2."""


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    column: int


@dataclass(frozen=True)
class Gate:
    text: str
    pins: tuple[str, ...]
    pull_down_tree: tuple
    pull_down_table: int

    @property
    def vector_count(self):
        return 1 << len(self.pins)

    @property
    def output_table(self):
        return ~self.pull_down_table & full_mask(len(self.pins))


def tokenize(text):
    tokens = []
    column = 0
    while column < len(text):
        character = text[column]
        if character in " \t":
            column += 1
            continue
        identifier = re.match(r"[A-Za-z][A-Za-z0-9_]*", text[column:])
        if identifier:
            tokens.append(Token("pin", identifier.group(), column + 1))
            column += identifier.end()
            continue
        if character not in OPERATORS + "()":
            raise InputError(f"garbled expression: bad character {character!r} at column {column + 1}")
        tokens.append(Token(character, character, column + 1))
        column += 1
    return tokens


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def previous(self):
        return self.tokens[self.position - 1] if self.position > 0 else None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise InputError("garbled expression: empty expression")
        tree = self.sum()
        token = self.peek()
        if token is None:
            return tree
        if token.kind == ")":
            raise InputError(f"garbled expression: unbalanced parenthesis, ')' at column {token.column} has no '('")
        raise InputError(f"garbled expression: missing operator before {token.text!r} at column {token.column}")

    def sum(self):
        terms = [self.product()]
        while self.peek() is not None and self.peek().kind == "+":
            self.take()
            terms.append(self.product())
        return join("or", terms)

    def product(self):
        factors = [self.unary()]
        while self.peek() is not None and self.peek().kind == "*":
            self.take()
            factors.append(self.unary())
        return join("and", factors)

    def unary(self):
        token = self.peek()
        if token is not None and token.kind == "!":
            self.take()
            return ("not", self.unary())
        return self.primary()

    def primary(self):
        token = self.peek()
        if token is not None and token.kind == "pin":
            self.take()
            return ("pin", token.text.upper())
        if token is not None and token.kind == "(":
            self.take()
            tree = self.sum()
            closing = self.peek()
            if closing is None:
                raise InputError(
                    f"garbled expression: unbalanced parenthesis, '(' at column {token.column} is not closed"
                )
            if closing.kind != ")":
                raise InputError(
                    f"garbled expression: missing operator before {closing.text!r} at column {closing.column}"
                )
            self.take()
            return tree

        # operand missing
        before = self.previous()
        if before is not None and before.kind in OPERATORS:
            raise InputError(f"garbled expression: dangling operator {before.text!r} at column {before.column}")
        if token is not None and token.kind in "*+":
            raise InputError(f"garbled expression: dangling operator {token.text!r} at column {token.column}")
        if before is not None and before.kind == "(":
            raise InputError(f"garbled expression: empty parentheses at column {before.column}")
        raise InputError("garbled expression: operand missing")


def join(kind, children):
    if len(children) == 1:
        return children[0]
    flat = []
    for child in children:
        flat.extend(child[1] if child[0] == kind else (child,))
    return (kind, tuple(flat))


def parse(text):
    return Parser(text).parse()


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    if tree[0] == "not":
        return pins_of(tree[1])
    return set().union(*(pins_of(child) for child in tree[1]))


def full_mask(count):
    return (1 << (1 << count)) - 1


@lru_cache(maxsize=None)
def pin_mask(index, count):
    """Vectors (bit v of the table) in which pin `index` is 1."""
    return sum(1 << vector for vector in range(1 << count) if vector >> index & 1)


def evaluate(tree, masks, full):
    kind = tree[0]
    if kind == "pin":
        return masks[tree[1]]
    if kind == "const":
        return full if tree[1] else 0
    if kind == "not":
        return ~evaluate(tree[1], masks, full) & full
    values = [evaluate(child, masks, full) for child in tree[1]]
    result = values[0]
    for value in values[1:]:
        if kind == "and":
            result &= value
        elif kind == "or":
            result |= value
        elif kind == "xor":
            result ^= value
        else:
            raise ValueError(f"unknown node {kind}")
    return result


def truth_table(tree, pins):
    masks = {pin: pin_mask(index, len(pins)) for index, pin in enumerate(pins)}
    return evaluate(tree, masks, full_mask(len(pins)))


def vector_of(vector, pins):
    return {pin: vector >> index & 1 for index, pin in enumerate(pins)}


def unateness(table, count, index):
    """How the function moves when input `index` rises: negative, positive, binate or independent."""
    rises = falls = False
    bit = 1 << index
    for vector in range(1 << count):
        if vector & bit:
            continue
        low = table >> vector & 1
        high = table >> (vector | bit) & 1
        rises |= high > low
        falls |= high < low
    if rises and falls:
        return "binate"
    if rises:
        return "positive"
    if falls:
        return "negative"
    return "independent"


def render(tree, parent=None):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return "!" + render(tree[1], "not")
    separator = "*" if kind == "and" else " + "
    text = separator.join(render(child, kind) for child in tree[1])
    if parent == "not" or parent == "and" and kind == "or":
        return f"({text})"
    return text


def is_inverting(tokens):
    if len(tokens) < 3 or tokens[0].kind != "!" or tokens[1].kind != "(" or tokens[-1].kind != ")":
        return False
    depth = 0
    for token in tokens[1:-1]:
        depth += {"(": 1, ")": -1}.get(token.kind, 0)
        if depth == 0:
            return False
    return True


def parse_gate(text):
    tree = parse(text)
    pins = tuple(sorted(pins_of(tree)))

    # reserved names
    for pin in pins:
        if pin == OUTPUT or pin in SUPPLIES:
            raise InputError(f"input name {pin} is reserved for the output and supplies")
        if re.fullmatch(r"NET[0-9]+", pin):
            raise InputError(f"input name {pin} is reserved for internal nets")

    if len(pins) > MAX_INPUTS:
        raise InputError(f"expression has {len(pins)} inputs, at most {MAX_INPUTS} are allowed")
    if not is_inverting(tokenize(text)):
        raise InputError("expression is not inverting: write the gate as !( ... )")

    pull_down_tree = tree[1]
    pull_down_table = truth_table(pull_down_tree, pins)
    output_table = ~pull_down_table & full_mask(len(pins))
    for index, pin in enumerate(pins):
        sense = unateness(output_table, len(pins), index)
        if sense == "independent":
            raise InputError(f"the function does not depend on input {pin}")
        if sense != "negative":
            described = "binate" if sense == "binate" else "positive unate"
            raise InputError(
                f"the function is {described} in input {pin}, only functions negative unate in every input can be built"
            )
    return Gate(text, pins, pull_down_tree, pull_down_table)
