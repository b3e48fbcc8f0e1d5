"""Logic of one single-output cell as characterisation and benches see it."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tunedgatecells import expr, kit
from tunedgatecells.expr import InputError


@dataclass(frozen=True)
class CellLogic:
    name: str
    inputs: tuple[str, ...]
    output: str
    table: int

    def value(self, levels):
        vector = sum(levels[pin] << index for index, pin in enumerate(self.inputs))
        return self.table >> vector & 1

    def sense(self, pin):
        return expr.unateness(self.table, len(self.inputs), self.inputs.index(pin))

    def sensitizing(self, pin):
        """Side-input states in which the output follows pin, in vector order."""
        others = [other for other in self.inputs if other != pin]
        states = []
        for vector in range(1 << len(others)):
            state = {other: vector >> index & 1 for index, other in enumerate(others)}
            if self.value(state | {pin: 0}) != self.value(state | {pin: 1}):
                states.append(state)
        return states

    def states(self):
        """Every input vector, A first bit, as level maps."""
        return [{pin: vector >> index & 1 for index, pin in enumerate(self.inputs)} for vector in range(1 << len(self.inputs))]


def when(state, order):
    """Liberty condition of a state, in the cell's pin order."""
    terms = [pin if state[pin] else f"!{pin}" for pin in order if pin in state]
    return "&".join(terms) if terms else "1"


def expression_of(name, root=Path(".")):
    source = Path(root) / "cells" / f"{name}.toml"
    try:
        return tomllib.loads(source.read_text())["expression"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise InputError(f"cannot read the expression of {name} from {source}: {error}") from None


def own_cell(name, root=Path(".")):
    gate = expr.parse_gate(expression_of(name, root))
    return CellLogic(name, gate.pins, expr.OUTPUT, gate.output_table)


def kit_cell(name, liberty=None):
    for cell in kit.kit_cells(liberty):
        if cell.name == name:
            return CellLogic(cell.name, cell.inputs, cell.output, cell.table(cell.inputs))
    raise InputError(f"{name} is not a combinational cell of the kit's Liberty")


def logic_of(name, root=Path("."), liberty=None):
    if re.match(rf"{kit.KIT.replace('ihp-', '')}_", name):
        return kit_cell(name, liberty)
    return own_cell(name, root)


def ports(netlist, name):
    """Port order of the .subckt line in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise InputError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    match = re.search(rf"^\.subckt[ \t]+{re.escape(name)}(?:[ \t]+([^\n]*))?$", text, re.M | re.I)
    if match is None:
        raise InputError(f"{netlist} holds no .subckt {name}")
    return tuple((match.group(1) or "").split())
