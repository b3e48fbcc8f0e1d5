"""Timing and power tables read back from a Liberty file, with bilinear interpolation."""

import bisect
import re
from dataclasses import dataclass
from pathlib import Path

from tunedgatecells import kit
from tunedgatecells.expr import InputError

TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")


class TableError(InputError):
    pass


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    def at(self, slew, load):
        """Bilinear interpolation, linear extrapolation beyond the index; a table of slews alone ignores the load."""
        if not self.loads:
            row, row_share = bracket(self.slews, slew)
            return self.values[0][row] * (1 - row_share) + self.values[0][row + 1] * row_share
        row, row_share = bracket(self.slews, slew)
        column, column_share = bracket(self.loads, load)

        def value(i, j):
            return self.values[i][j]

        low = value(row, column) * (1 - column_share) + value(row, column + 1) * column_share
        high = value(row + 1, column) * (1 - column_share) + value(row + 1, column + 1) * column_share
        return low * (1 - row_share) + high * row_share


def bracket(index, x):
    if len(index) < 2:
        raise TableError("a table index needs at least two points")
    position = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    return position, (x - index[position]) / (index[position + 1] - index[position])


@dataclass(frozen=True)
class Arc:
    related_pin: str
    when: str
    sense: str
    tables: dict


def floats(text, where):
    try:
        return tuple(float(word) for word in text.replace("\\", " ").replace('"', " ").replace(",", " ").split())
    except ValueError:
        raise TableError(f"{where}: unparsed numbers {text[:40]!r}") from None


def read_table(group, where):
    index_1 = group.attribute("index_1")
    index_2 = group.attribute("index_2")
    values = group.attribute("values")
    if index_1 is None or values is None:
        raise TableError(f"{where}: {group.kind} lacks index_1 or values")
    slews, flat = floats(index_1, where), floats(values, where)
    loads = floats(index_2, where) if index_2 is not None else ()
    if len(flat) != len(slews) * max(1, len(loads)):
        raise TableError(f"{where}: {group.kind} has {len(flat)} values for a {len(slews)} x {len(loads) or 1} index")
    if not loads:
        if len(slews) < 2 or any(later <= earlier for earlier, later in zip(slews, slews[1:])):
            raise TableError(f"{where}: {group.kind} index_1 does not rise strictly")
        return Table(slews, (), (flat,))
    for name, index in (("index_1", slews), ("index_2", loads)):
        if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise TableError(f"{where}: {group.kind} {name} does not rise strictly")
    rows = tuple(flat[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews)))
    return Table(slews, loads, rows)


def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError:
        raise TableError(f"the Liberty file {path} is missing") from None
    if not re.search(r"^\s*library\s*\(", text, re.M):
        text = f"library (part) {{\n{text}\n}}\n"
    try:
        library = kit.LibertyParser(text, Path(path).name).parse()
    except kit.KitError as error:
        raise TableError(str(error)) from None
    if library.kind != "library":
        raise TableError(f"{path}: no library group")
    return library


def cell_group(library, name, path=""):
    for group in library.children("cell"):
        if group.arguments and group.arguments[0] == name:
            return group
    raise TableError(f"{path or 'the Liberty file'} has no cell {name}")


def arcs(path, name, output=None, library=None):
    """Timing and internal-power arcs of one cell's output; LIBRARY is PATH already read."""
    cell = cell_group(library or read_library(path), name, path)
    outputs = [pin for pin in cell.children("pin") if pin.attribute("direction") == "output"]
    if output is not None:
        outputs = [pin for pin in outputs if pin.arguments[0] == output]
    if len(outputs) != 1:
        raise TableError(f"{path}: cell {name} has {len(outputs)} output pins named {output or 'any'}")
    found = []
    for group in outputs[0].children("timing"):
        where = f"{path}: {name} timing from {group.attribute('related_pin')}"
        tables = {kind: read_table(child, where) for kind in TIMING_KINDS for child in group.children(kind)}
        found.append(Arc(group.attribute("related_pin"), group.attribute("when") or "", group.attribute("timing_sense") or "", tables))
    for group in outputs[0].children("internal_power"):
        where = f"{path}: {name} internal power from {group.attribute('related_pin')}"
        tables = {kind: read_table(child, where) for kind in POWER_KINDS for child in group.children(kind)}
        found.append(Arc(group.attribute("related_pin"), group.attribute("when") or "", "power", tables))
    if not any(arc.sense != "power" for arc in found):
        raise TableError(f"{path}: cell {name} has no timing arc")
    return found


def pin_values(path, name):
    """Input pin capacitances in pF, and the cell's area and mean leakage."""
    cell = cell_group(read_library(path), name, path)
    pins = {}
    for pin in cell.children("pin"):
        if pin.attribute("direction") == "input":
            value = pin.attribute("capacitance")
            if value is None:
                raise TableError(f"{path}: input {pin.arguments[0]} of {name} has no capacitance")
            pins[pin.arguments[0]] = float(value)
    area, leakage = cell.attribute("area"), cell.attribute("cell_leakage_power")
    if area is None or leakage is None:
        raise TableError(f"{path}: cell {name} has no area or cell_leakage_power")
    return pins, float(area), float(leakage)


def worst(arcs_found, kind, slew, load, pin=None):
    """Largest value of one table kind over the arcs (and their whens), with the arc that gives it."""
    best = None
    for arc in arcs_found:
        if kind not in arc.tables or pin is not None and arc.related_pin != pin:
            continue
        value = arc.tables[kind].at(slew, load)
        if best is None or value > best[0]:
            best = (value, arc)
    if best is None:
        raise TableError(f"no {kind} table" + (f" from {pin}" if pin else ""))
    return best
