"""The kit's standard cells as seen from Liberty and CDL."""

import itertools
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from tunedgatecells import expr
from tunedgatecells.expr import InputError

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
SEQUENTIAL_GROUPS = {"ff", "latch", "ff_bank", "latch_bank", "statetable", "test_cell", "bus", "bundle"}


class KitError(InputError):
    pass


@dataclass(frozen=True)
class Group:
    kind: str
    arguments: tuple[str, ...]
    attributes: tuple[tuple[str, str], ...]
    groups: tuple["Group", ...]

    def attribute(self, name):
        for key, value in self.attributes:
            if key == name:
                return value
        return None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass(frozen=True)
class KitCell:
    name: str
    drive: int | None
    inputs: tuple[str, ...]
    output: str
    function: str
    tree: tuple

    def table(self, order):
        """Truth table with kit input order[i] on vector bit i."""
        masks = {pin: expr.pin_mask(index, len(order)) for index, pin in enumerate(order)}
        return expr.evaluate(self.tree, masks, expr.full_mask(len(order)))

    def is_inverting(self):
        table = self.table(self.inputs)
        return bool(self.inputs) and all(
            expr.unateness(table, len(self.inputs), index) == "negative" for index in range(len(self.inputs))
        )


# paths

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, the kit's cells cannot be read")
    return Path(root) / KIT / "libs.ref" / LIBRARY


def liberty_path():
    return kit_root() / "lib" / LIBERTY


def cdl_path():
    return kit_root() / "cdl" / f"{LIBRARY}.cdl"


# Liberty reading

TOKEN = re.compile(
    r'(?P<space>\s+|\\\r?\n)|(?P<comment>/\*.*?\*/)|(?P<string>"(?:[^"\\\n]|\\.)*")'
    r'|(?P<punct>[(){}:;,])|(?P<word>[^\s(){}:;,"\\/]+|/(?!\*))',
    re.S,
)


def liberty_tokens(text, source):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            line = text.count("\n", 0, position) + 1
            raise KitError(f"{source}: unparsed Liberty text at line {line}")
        if match.lastgroup in ("string", "punct", "word"):
            tokens.append((match.lastgroup, match.group(), position))
        position = match.end()
    return tokens


class LibertyParser:
    def __init__(self, text, source):
        self.text = text
        self.source = source
        self.tokens = liberty_tokens(text, source)
        self.position = 0

    def fail(self, message):
        offset = self.tokens[self.position][2] if self.position < len(self.tokens) else len(self.text)
        line = self.text.count("\n", 0, offset) + 1
        raise KitError(f"{self.source}: {message} at line {line}")

    def peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            self.fail("unexpected end of file")
        kind, text, _ = self.tokens[self.position]
        if expected is not None and text != expected:
            self.fail(f"expected {expected!r}, found {text!r}")
        if expected is None and kind not in ("word", "string"):
            self.fail(f"unexpected {text!r}")
        self.position += 1
        return text

    def parse(self):
        group = self.statement()
        if not isinstance(group, Group) or self.position != len(self.tokens):
            self.fail("expected one library group")
        return group

    def statement(self):
        name = self.take()
        if self.peek() == ":":
            self.take(":")
            value = [self.take()]
            while self.peek() not in (";", None, "}"):
                value.append(self.take())
            self.take(";")
            return (name, " ".join(unquote(part) for part in value))

        self.take("(")
        arguments = []
        while self.peek() != ")":
            arguments.append(unquote(self.take()))
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        if self.peek() == "{":
            self.take("{")
            attributes, groups = [], []
            while self.peek() != "}":
                if self.peek() is None:
                    self.fail(f"group {name} is not closed")
                item = self.statement()
                (groups if isinstance(item, Group) else attributes).append(item)
            self.take("}")
            return Group(name, tuple(arguments), tuple(attributes), tuple(groups))
        if self.peek() == ";":
            self.take(";")
        return (name, ",".join(arguments))


def unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == '"' else text


# Liberty functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def parse_function(text):
    tokens = []
    position = 0
    while position < len(text.rstrip()):
        match = FUNCTION_TOKEN.match(text, position)
        if match is None:
            raise KitError(f"unparsed Liberty function {text!r}")
        name, constant, operator = match.groups()
        tokens.append(("pin", name) if name else ("const", int(constant)) if constant else ("op", operator))
        position = match.end()

    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else None

    def is_operator(token, symbols):
        return token is not None and token[0] == "op" and token[1] in symbols

    def sum_():
        nonlocal index
        terms = [product()]
        while is_operator(peek(), "|+"):
            index += 1
            terms.append(product())
        return expr.join("or", terms)

    def product():
        nonlocal index
        factors = [exclusive()]
        while is_operator(peek(), "&*"):
            index += 1
            factors.append(exclusive())
        return expr.join("and", factors)

    def exclusive():
        nonlocal index
        operands = [unary()]
        while is_operator(peek(), "^"):
            index += 1
            operands.append(unary())
        return expr.join("xor", operands)

    def unary():
        nonlocal index
        if is_operator(peek(), "!"):
            index += 1
            return ("not", unary())
        tree = primary()
        while is_operator(peek(), "'"):
            index += 1
            tree = ("not", tree)
        return tree

    def primary():
        nonlocal index
        token = peek()
        if token is not None and token[0] in ("pin", "const"):
            index += 1
            return token
        if is_operator(token, "("):
            index += 1
            tree = sum_()
            if not is_operator(peek(), ")"):
                raise KitError(f"unbalanced parenthesis in Liberty function {text!r}")
            index += 1
            return tree
        raise KitError(f"garbled Liberty function {text!r}")

    tree = sum_()
    if index != len(tokens):
        raise KitError(f"garbled Liberty function {text!r}")
    return tree


# kit cells

def drive_of(name):
    match = re.search(r"_([0-9]+)$", name)
    return int(match.group(1)) if match else None


def combinational_cell(group):
    """The cell as a KitCell, or None when it is not single-output combinational."""
    if any(child.kind in SEQUENTIAL_GROUPS for child in group.groups):
        return None
    pins = group.children("pin")
    outputs = [pin for pin in pins if pin.attribute("direction") == "output"]
    inputs = tuple(pin.arguments[0] for pin in pins if pin.attribute("direction") == "input")
    if len(outputs) != 1 or any(pin.attribute("direction") == "inout" for pin in pins):
        return None
    output = outputs[0]
    function = output.attribute("function")
    if function is None or output.attribute("three_state") is not None:
        return None

    name = group.arguments[0]
    tree = parse_function(function)
    unknown = expr.pins_of(tree) - set(inputs)
    if unknown:
        raise KitError(f"kit cell {name}: function {function!r} names {', '.join(sorted(unknown))}, not an input")
    return KitCell(name, drive_of(name), inputs, output.arguments[0], function, tree)


@lru_cache(maxsize=4)
def read_liberty(path, stamp):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit Liberty {path}: {error.strerror}") from None
    library = LibertyParser(text, Path(path).name).parse()
    if library.kind != "library":
        raise KitError(f"{path}: no library group")
    cells = [combinational_cell(group) for group in library.children("cell")]
    cells = tuple(cell for cell in cells if cell is not None)
    if not cells:
        raise KitError(f"{path}: no combinational cells")
    return cells


def kit_cells(path=None):
    path = Path(path) if path is not None else liberty_path()
    try:
        status = path.stat()
    except OSError:
        raise KitError(f"the kit Liberty {path} is missing") from None
    return read_liberty(str(path), (status.st_mtime_ns, status.st_size))


def find_match(gate, drive, cells):
    """The kit cell of this drive with the gate's function under some input permutation."""
    count = len(gate.pins)
    wanted = gate.output_table
    for cell in sorted(cells, key=lambda cell: cell.name):
        if cell.drive != drive or len(cell.inputs) != count:
            continue
        if cell.table(cell.inputs).bit_count() != wanted.bit_count():
            continue
        for order in itertools.permutations(cell.inputs):
            if cell.table(order) == wanted:
                return cell
    return None


# kit CDL

def transistor_counts(path=None):
    path = Path(path) if path is not None else cdl_path()
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise KitError(f"the kit CDL {path} is missing") from None

    counts = {}
    current = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if current is not None or len(words) < 2:
                raise KitError(f"{path.name}: unexpected .SUBCKT at line {number}")
            current = words[1]
            counts[current] = 0
        elif keyword == ".ENDS":
            if current is None:
                raise KitError(f"{path.name}: .ENDS without .SUBCKT at line {number}")
            current = None
        elif current is not None and keyword.startswith("M"):
            counts[current] += 1
        elif current is None or keyword[0] not in "CDLQRX+":
            raise KitError(f"{path.name}: unparsed line {number}")
    if current is not None:
        raise KitError(f"{path.name}: .SUBCKT {current} is not closed")
    return counts


def nearest_cell(gate, transistors, cells, counts):
    """The kit's inverting _1 cell nearest in inputs, then in transistors, then by name."""
    candidates = [cell for cell in cells if cell.drive == 1 and cell.is_inverting()]
    if not candidates:
        raise KitError("the kit Liberty has no inverting _1 cell")
    distance = min(abs(len(cell.inputs) - len(gate.pins)) for cell in candidates)
    nearest = [cell for cell in candidates if abs(len(cell.inputs) - len(gate.pins)) == distance]
    for cell in nearest:
        if cell.name not in counts:
            raise KitError(f"kit cell {cell.name} is missing from the kit CDL")
    return min(nearest, key=lambda cell: (abs(counts[cell.name] - transistors), cell.name)).name
