"""Failing-path cuts: windows of two or three logic stages on a routed block's setup paths that one complex gate could replace."""

import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from tunedgatecells import expr, kit, network
from tunedgatecells.expr import InputError
from tunedgatecells.block import timing
from tunedgatecells.block.router_check import _statements, _text
from tunedgatecells.library import CONFIG, signed_off
from tunedgatecells.source import read_source
from tunedgatecells.styles import sp
from tunedgatecells.views import tables

PATHS = 200
RELATIVE = 0.35
ABSOLUTE_NS = 0.003
WINDOW_STAGES = (2, 3)
MAX_INPUTS = 6
MAX_STACK = 4
TOP = 10
PRINTED = 5
DRIVE = 1
PREFIX = "sg13g2_"
SCRIPT = Path("blocks/peakfind/cuts.tcl")
SCRATCH = Path("build/blocks/peakfind/cuts")
BENCH = Path("build/blocks/peakfind/cuts_bench")
COUNT_LINE = re.compile(r"^peakfind cuts (failing|worst) (\d+) of at most (\d+)$")
EDGES = {"^": "rise", "v": "fall"}
OTHER = {"^": "v", "v": "^"}
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1,pf"}
LETTERS = "abcdef"
CONSTANTS = ("1'b0", "1'b1")


class CutsError(timing.TimingError):
    """A timing report, netlist or Liberty file that the cuts cannot read, or a run that cannot be ranked."""


# timing report

@dataclass
class CutsReport:
    corner: str
    liberty: list[str]
    mode: str
    limit: int
    paths: list[timing.TimingPath]


def read_report(path: Path, limit: int = PATHS) -> CutsReport:
    """The report that blocks/peakfind/cuts.tcl writes."""
    lines = timing._lines(path, "cuts timing report")
    where = lambda index: f"{path}:{index + 1}"
    corner = mode = count = stated = None
    liberty: list[str] = []
    paths: list[timing.TimingPath] = []
    ended = False
    index = 0
    while index < len(lines):
        line = lines[index].rstrip()
        if ended:
            raise CutsError(f"{where(index)}: text after the end of the report: {line}")
        if not line.strip():
            index += 1
            continue
        found = re.match(r"^peakfind corner (\w+)$", line)
        if corner is None:
            if found is None:
                raise CutsError(f"{where(index)}: the report does not start with its corner: {line}")
            corner = found.group(1)
        elif found:
            raise CutsError(f"{where(index)}: a second corner line")
        elif re.match(r"^peakfind liberty (\S+)$", line):
            if mode is not None:
                raise CutsError(f"{where(index)}: a Liberty file named after the path count")
            liberty.append(line.split()[2])
        elif COUNT_LINE.match(line):
            if mode is not None:
                raise CutsError(f"{where(index)}: a second path count")
            mode, count, stated = COUNT_LINE.match(line).groups()
            count, stated = int(count), int(stated)
        elif line.startswith("Startpoint: "):
            if mode is None:
                raise CutsError(f"{where(index)}: a path before the path count")
            read, index = timing._path_section(lines, index, where)
            paths.append(read)
            continue
        elif line == "peakfind end":
            ended = True
        else:
            raise CutsError(f"{where(index)}: unparsed line: {line}")
        index += 1

    missing = [name for name, value in (("corner", corner), ("Liberty file", liberty or None), ("path count", mode))
               if value is None]
    if missing:
        raise CutsError(f"{path}: no {', '.join(missing)} in the report")
    if not ended:
        raise CutsError(f"{path}: the report is cut off before its end line")
    if stated != limit:
        raise CutsError(f"{path}: the report asked for at most {stated} paths, the cuts read {limit}")
    if count != len(paths) or count > limit:
        raise CutsError(f"{path}: the report says {count} paths and holds {len(paths)}, at most {limit}")
    if not paths:
        raise CutsError(f"{path}: no setup path in the report")
    wrong = [item for item in paths if (item.slack < 0) != (mode == "failing")]
    if wrong:
        raise CutsError(f"{path}: a path of slack {wrong[0].slack} to {wrong[0].endpoint} in a report of {mode} paths")
    repeated = [name for name, times in Counter(item.endpoint for item in paths).items() if times > 1]
    if repeated:
        raise CutsError(f"{path}: endpoint {repeated[0]} has more than one path")
    return CutsReport(corner, liberty, mode, limit, paths)


@dataclass(frozen=True)
class CellStage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    slew: float
    load: float
    fanout: int
    delay: float
    edge: str
    time_in: float
    time_out: float
    input_edge: str


def cell_stages(path: timing.TimingPath) -> list[CellStage]:
    """The data path's cells from the startpoint on, each from its input pin to its output pin."""
    start_name = path.startpoint.split()[0]
    stages = path.stages
    start = next((index for index, stage in enumerate(stages)
                  if stage.cell is not None and stage.pin.rsplit("/", 1)[0] == start_name), None)
    if start is None:
        port = next((index for index, stage in enumerate(stages) if stage.cell is None and stage.pin == f"{start_name} (in)"),
                    None)
        if port is None:
            raise CutsError(f"the path to {path.endpoint} does not show its startpoint {start_name}")
        start = port + 1
    found = []
    index = start
    while index < len(stages):
        first = stages[index]
        if first.cell is None:
            if index != len(stages) - 1 or not first.pin.endswith(" (out)"):
                raise CutsError(f"the path to {path.endpoint}: unexpected row {first.pin}")
            break
        if index == len(stages) - 1:
            break
        second = stages[index + 1]
        instance, input_pin = first.pin.rsplit("/", 1)
        if (second.cell != first.cell or second.pin.rsplit("/", 1)[0] != instance or len(first.values) != 3
                or len(second.values) != 5 or second.edge is None or first.edge is None):
            raise CutsError(f"the path to {path.endpoint}: the stage at {first.pin} has no output row")
        fanout, load, _, delay, _ = second.values
        found.append(CellStage(instance, first.cell, input_pin, second.pin.rsplit("/", 1)[1], first.values[0], load,
                               int(fanout), delay, second.edge, first.time, second.time, first.edge))
        index += 2
    return found


# netlist

@dataclass
class Netlist:
    instances: dict[str, tuple[str, dict[str, str]]]
    outputs: set[str]


def plain(name: str) -> str:
    return name[1:] if name.startswith("\\") else name


def read_netlist(path: Path) -> Netlist:
    """Instances and their pin nets, and the output port bits, of a flat gate-level Verilog netlist."""
    instances: dict[str, tuple[str, dict[str, str]]] = {}
    outputs: set[str] = set()
    modules = ends = 0
    for statement in _statements(_text(path, "netlist"), path):
        head = statement[0]
        if ends:
            raise CutsError(f"{path}: a statement after endmodule: {' '.join(statement[:6])}")
        if head == "module":
            modules += 1
            continue
        if head == "endmodule":
            ends += 1
            continue
        if head in ("input", "wire", "inout"):
            continue
        if head == "output":
            words = statement[1:-1]
            bits = None
            if words[:1] == ["["]:
                if len(words) < 6 or words[2] != ":" or words[4] != "]":
                    raise CutsError(f"{path}: unparsed output declaration: {' '.join(statement)}")
                high, low = int(words[1]), int(words[3])
                bits = range(min(high, low), max(high, low) + 1)
                words = words[5:]
            names = words[::2]
            if not names or words[1::2] != [","] * (len(names) - 1) or not all(
                    re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", name) for name in names):
                raise CutsError(f"{path}: unparsed output declaration: {' '.join(statement)}")
            for name in names:
                outputs.update([plain(name)] if bits is None else (f"{plain(name)}[{bit}]" for bit in bits))
            continue
        if (len(statement) < 5 or statement[2] != "(" or statement[-2] != ")"
                or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", head)):
            raise CutsError(f"{path}: unparsed statement: {' '.join(statement[:8])}")
        pins: dict[str, str] = {}
        for part in " ".join(statement[3:-2]).split(" , ") if statement[3:-2] else []:
            connection = re.fullmatch(r"\. (\w+) \((?: (.*))? \)", part.strip())
            if connection is None:
                raise CutsError(f"{path}: unparsed connection of {plain(statement[1])}: {part.strip()}")
            net = (connection.group(2) or "").strip()
            net = re.sub(r" \[ (\d+) \]$", r"[\1]", net)
            if not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?|1'b[01]|", net):
                raise CutsError(f"{path}: unparsed net of {plain(statement[1])}.{connection.group(1)}: {net}")
            pins[connection.group(1)] = plain(net)
        instances[plain(statement[1])] = (head, pins)
    if modules != 1 or ends != 1:
        raise CutsError(f"{path}: {modules} modules and {ends} endmodule; the cuts read one flat module")
    if not instances:
        raise CutsError(f"{path}: no instances")
    return Netlist(instances, outputs)


# Liberty

@dataclass
class Library:
    path: str
    group: kit.Group
    functions: dict[str, kit.KitCell]
    directions: dict[str, dict[str, str]]
    setups: dict = field(default_factory=dict)

    def arcs(self, cell: str):
        if cell not in self.directions:
            raise CutsError(f"cell {cell} is not in {self.path}")
        return tables.arcs(self.path, cell, library=self.group)

    def delay(self, cell: str, edge: str, slew: float, load: float, pin: str | None = None,
              input_edge: str | None = None) -> float:
        """The slowest input's delay, or PIN's, to this output edge at SLEW and LOAD, from arcs whose sense
        allows INPUT_EDGE when it is given."""
        value, _ = tables.worst(self.sensed(cell, edge, input_edge), f"cell_{EDGES[edge]}", slew, load, pin)
        return value

    def transition(self, cell: str, edge: str, slew: float, load: float, pin: str | None = None,
                   input_edge: str | None = None) -> float:
        """The output slew of this edge, the slowest input's or PIN's, at SLEW and LOAD."""
        value, _ = tables.worst(self.sensed(cell, edge, input_edge), f"{EDGES[edge]}_transition", slew, load, pin)
        return value

    def sensed(self, cell: str, edge: str, input_edge: str | None) -> list[tables.Arc]:
        found = self.arcs(cell)
        if input_edge is None:
            return found
        allowed = ("positive_unate" if input_edge == edge else "negative_unate", "non_unate")
        return [arc for arc in found if arc.sense in allowed]

    def setup(self, cell: str, pin: str, clock: str, edge: str, slew: float, clock_slew: float) -> float:
        """The setup time of a data EDGE on PIN before the rising CLOCK, at both pins' slews."""
        key = (cell, pin, clock, EDGES[edge])
        if key not in self.setups:
            self.setups[key] = setup_table(self, *key)
        return self.setups[key].at(slew, clock_slew)


def setup_table(library: "Library", cell: str, pin: str, clock: str, kind: str) -> tables.Table:
    where = f"{library.path}: {cell}/{pin} setup to {clock}"
    group = tables.cell_group(library.group, cell, library.path)
    pins = [child for child in group.children("pin") if child.arguments and child.arguments[0] == pin]
    if len(pins) != 1:
        raise CutsError(f"{where}: {len(pins)} pins named {pin}")
    timings = [child for child in pins[0].children("timing")
               if kit.unquote(child.attribute("timing_type") or "") == "setup_rising"
               and kit.unquote(child.attribute("related_pin") or "") == clock]
    if len(timings) != 1:
        raise CutsError(f"{where}: {len(timings)} setup_rising groups")
    found = timings[0].children(f"{kind}_constraint")
    if len(found) != 1:
        raise CutsError(f"{where}: {len(found)} {kind}_constraint tables")
    template = next((child for child in library.group.children("lu_table_template")
                     if child.arguments == found[0].arguments), None)
    variables = template and (kit.unquote(template.attribute("variable_1") or ""),
                              kit.unquote(template.attribute("variable_2") or ""))
    if variables != ("constrained_pin_transition", "related_pin_transition"):
        raise CutsError(f"{where}: the table's template {found[0].arguments} is not indexed by the data pin's and "
                        f"then the clock's transition")
    return tables.read_table(found[0], where)


@lru_cache(maxsize=4)
def read_library(path: str) -> Library:
    group = tables.read_library(path)
    for name, wanted in UNITS.items():
        if group.attribute(name) is None or group.attribute(name).replace(" ", "") != wanted:
            raise CutsError(f"{path}: {name} is {group.attribute(name)}, the cuts read {wanted}")
    functions, directions = {}, {}
    for cell in group.children("cell"):
        name = cell.arguments[0]
        directions[name] = {pin.arguments[0]: pin.attribute("direction") for pin in cell.children("pin")}
        read = kit.combinational_cell(cell)
        if read is not None:
            functions[name] = read
    return Library(path, group, functions, directions)


def short(cell: str) -> str:
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def is_logic(cell: kit.KitCell | None) -> bool:
    """A combinational cell that is not a buffer or an inverter."""
    if cell is None:
        return False
    if len(cell.inputs) == 1:
        return cell.table(cell.inputs) not in (0b10, 0b01)
    return True


def fanout(netlist: Netlist, library: Library, net: str) -> list[str]:
    """Every input pin and output port on NET."""
    sinks = []
    for instance, (cell, pins) in netlist.instances.items():
        for pin, connected in pins.items():
            if connected != net:
                continue
            direction = library.directions.get(cell, {}).get(pin)
            if direction is None:
                raise CutsError(f"pin {pin} of {instance}, a {cell}, is not in {library.path}")
            if direction == "input":
                sinks.append(f"{instance}/{pin}")
    return sinks + ([net] if net in netlist.outputs else [])


# functions

def permuted(table: int, count: int, order: tuple[int, ...]) -> int:
    """The function with input order[i] moved to position i."""
    result = 0
    for vector in range(1 << count):
        if table >> vector & 1:
            result |= 1 << sum(1 << index for index in range(count) if vector >> order[index] & 1)
    return result


@lru_cache(maxsize=None)
def canonical(table: int, count: int) -> tuple[int, tuple[int, ...]]:
    """The least table over all input orders, with the order that gives it."""
    return min((permuted(table, count, order), order) for order in itertools.permutations(range(count)))


def support(table: int, count: int) -> tuple[int, tuple[int, ...]]:
    """The function over the inputs it depends on, with their positions."""
    kept = tuple(index for index in range(count) if expr.unateness(table, count, index) != "independent")
    reduced = 0
    for vector in range(1 << len(kept)):
        full = sum(1 << kept[index] for index in range(len(kept)) if vector >> index & 1)
        reduced |= (table >> full & 1) << vector
    return reduced, kept


def gate_of(table: int, count: int) -> expr.Gate:
    """The gate of a function negative unate in every input, its inputs named a, b, c in order."""
    pins = tuple(letter.upper() for letter in LETTERS[:count])
    pull_down = ~table & expr.full_mask(count)
    form = sp.factor(sp.minimal_true_vectors(pull_down, count), pins)
    gate = expr.parse_gate(f"!({expr.render(form)})")
    if gate.pins != pins or gate.output_table != table:
        raise CutsError(f"the factored form {expr.render(form)} is not the window's function")
    return gate


def expression_of(gate: expr.Gate) -> str:
    return gate.text.lower()


@dataclass(frozen=True)
class Following:
    """What the window's output drives on the path: a cell's input, a flip-flop's data pin or an output port."""
    kind: str
    name: str
    cell: str | None = None
    pin: str | None = None
    edge: str | None = None
    load: float = 0.0
    clock: str | None = None
    clock_slew: float | None = None


@dataclass
class Window:
    endpoint: str
    stages: tuple[CellStage, ...]
    nets: tuple[str, ...]
    table: int
    apart: list[str]
    following: Following

    @property
    def delay(self) -> float:
        return self.stages[-1].time_out - self.stages[0].time_in

    @property
    def chain(self) -> str:
        return " → ".join(short(stage.cell) for stage in self.stages)


def window_of(endpoint: str, stages: tuple[CellStage, ...], netlist: Netlist, library: Library,
              following: Following) -> Window:
    """The window's function over its input nets, and the sinks of its inner nets outside it."""
    wiring = []
    for stage in stages:
        cell, pins = netlist.instances[stage.instance]
        function = library.functions[cell]
        missing = [pin for pin in (*function.inputs, function.output) if not pins.get(pin)]
        if missing:
            raise CutsError(f"{stage.instance}/{missing[0]} is not connected")
        wiring.append((function, pins))
    outputs = [pins[function.output] for function, pins in wiring]
    variables = []
    for function, pins in wiring:
        for pin in function.inputs:
            net = pins[pin]
            if net not in variables and net not in outputs and net not in CONSTANTS:
                variables.append(net)
    count = len(variables)
    full = expr.full_mask(count)
    values = {net: expr.pin_mask(index, count) for index, net in enumerate(variables)}
    values.update({"1'b0": 0, "1'b1": full})
    for function, pins in wiring:
        values[pins[function.output]] = expr.evaluate(function.tree, {pin: values[pins[pin]] for pin in function.inputs},
                                                      full)
    members = {f"{stage.instance}/{pin}" for stage, (function, _) in zip(stages, wiring) for pin in function.inputs}
    apart = [sink for net in outputs[:-1] for sink in fanout(netlist, library, net) if sink not in members]
    table, kept = support(values[outputs[-1]], count)
    return Window(endpoint, stages, tuple(variables[index] for index in kept), table, apart, following)


def windows_of(path: timing.TimingPath, netlist: Netlist, library: Library) -> list[Window]:
    stages = cell_stages(path)
    for stage in stages:
        check_stage(stage, netlist, library)
    for stage, following in zip(stages, stages[1:]):
        net = netlist.instances[stage.instance][1].get(stage.output_pin)
        if not net or net != netlist.instances[following.instance][1].get(following.input_pin):
            raise CutsError(f"the netlist does not connect {stage.instance}/{stage.output_pin} to "
                            f"{following.instance}/{following.input_pin} as the path to {path.endpoint} does")
    runs: list[list[int]] = [[]]
    for index, stage in enumerate(stages):
        if is_logic(library.functions.get(stage.cell)):
            runs[-1].append(index)
        elif runs[-1]:
            runs.append([])
    found = []
    for run in runs:
        for size in WINDOW_STAGES:
            for start in range(len(run) - size + 1):
                chosen = run[start:start + size]
                found.append(window_of(path.endpoint, tuple(stages[index] for index in chosen), netlist, library,
                                       following_of(path, stages, chosen[-1] + 1)))
    return found


def following_of(path: timing.TimingPath, stages: list[CellStage], index: int) -> Following:
    if index < len(stages):
        stage = stages[index]
        return Following("cell", f"{stage.instance}/{stage.input_pin}", stage.cell, stage.input_pin, stage.edge,
                         stage.load)
    last = path.stages[-1]
    if last.cell is None:
        if not last.pin.endswith(" (out)"):
            raise CutsError(f"the path to {path.endpoint} ends at {last.pin}, neither a pin nor an output port")
        return Following("port", last.pin.removesuffix(" (out)"))
    instance, pin = last.pin.rsplit("/", 1)
    clocks = [stage for stage in path.capture if stage.pin.rsplit("/", 1)[0] == instance]
    if len(clocks) != 1 or clocks[0].cell != last.cell or len(clocks[0].values) != 3:
        raise CutsError(f"the path to {path.endpoint} shows {len(clocks)} clock pins of {instance}, the cuts read one")
    return Following("flip-flop", last.pin, last.cell, pin, last.edge, 0.0, clocks[0].pin.rsplit("/", 1)[1],
                     clocks[0].values[0])


def check_stage(stage: CellStage, netlist: Netlist, library: Library) -> None:
    if stage.instance not in netlist.instances:
        raise CutsError(f"instance {stage.instance} of the timing report is not in the netlist")
    cell, pins = netlist.instances[stage.instance]
    if cell != stage.cell:
        raise CutsError(f"instance {stage.instance} is a {cell} in the netlist and a {stage.cell} in the timing report")
    if cell not in library.directions:
        raise CutsError(f"cell {cell} is not in {library.path}")
    net = pins.get(stage.output_pin, "")
    if library.directions[cell].get(stage.output_pin) == "output" and net:
        counted = len(fanout(netlist, library, net))
        if counted != stage.fanout:
            raise CutsError(f"net {net} of {stage.instance}/{stage.output_pin} has {counted} sinks in the netlist "
                            f"and fanout {stage.fanout} in the timing report")


# rows

@dataclass
class Function:
    count: int
    table: int
    kind: str
    expression: str | None = None
    reason: str | None = None
    cell: str | None = None
    transistors: int | None = None
    stacks: dict[str, int] = field(default_factory=dict)


@dataclass(frozen=True)
class EdgeEstimate:
    """One output edge of a window against the merged gate, with the next stage's change from the gate's slew."""
    edge: str
    window: float
    merged: float
    next_stage: float
    window_slew: float
    merged_slew: float

    @property
    def gain(self) -> float:
        return self.window - self.merged - self.next_stage


@dataclass
class Occurrence:
    window: Window
    path: EdgeEstimate
    other: EdgeEstimate
    estimated_with: str

    @property
    def gain(self) -> float:
        return self.path.gain


@dataclass
class Row:
    function: Function
    occurrences: list[Occurrence] = field(default_factory=list)
    apart: list[Window] = field(default_factory=list)
    refused: list[Window] = field(default_factory=list)

    def best(self) -> dict[str, Occurrence]:
        """The occurrence of largest gain on each endpoint's path."""
        found: dict[str, Occurrence] = {}
        for occurrence in self.occurrences:
            held = found.get(occurrence.window.endpoint)
            if held is None or occurrence.gain > held.gain:
                found[occurrence.window.endpoint] = occurrence
        return found

    @property
    def endpoints(self) -> int:
        return len(self.best())

    @property
    def gain(self) -> float:
        return sum(occurrence.gain for occurrence in self.best().values())

    @property
    def other(self) -> float:
        return sum(occurrence.other.gain for occurrence in self.best().values())

    @property
    def next_stage(self) -> float:
        return sum(occurrence.path.next_stage for occurrence in self.best().values())

    @property
    def loses_on_the_other_edge(self) -> bool:
        return self.other < 0 and -self.other > self.gain

    @property
    def ranked(self) -> bool:
        return self.function.kind == "new" and bool(self.occurrences) and self.gain > 0 and not self.loses_on_the_other_edge

    def chains(self, windows=None) -> list[str]:
        counted = Counter(window.chain for window in (windows if windows is not None
                                                      else [occurrence.window for occurrence in self.occurrences]))
        return [chain for chain, _ in sorted(counted.items(), key=lambda item: (-item[1], item[0]))]


def ours(root: Path) -> dict[str, expr.Gate]:
    """Our library's signed-off cells at drive 1, from their sources."""
    found = {}
    for name in sorted(signed_off(root / CONFIG)):
        source = read_source(root / "cells" / f"{name}.toml")
        if kit.drive_of(name) == DRIVE:
            found[name] = expr.parse_gate(source["expression"])
    return found


def classify(count: int, table: int, library: Library, own: dict[str, expr.Gate]) -> Function:
    """What one function (in its canonical order) is: new, the kit's, ours or refused, with its sp stacks."""
    function = Function(count, table, "refused")
    if count > MAX_INPUTS:
        function.reason = f"{count} inputs, more than {MAX_INPUTS}"
        return function
    if count == 0:
        function.reason = "constant"
        return function
    senses = [expr.unateness(table, count, index) for index in range(count)]
    if any(sense != "negative" for sense in senses):
        sense = "binate" if "binate" in senses else "positive unate"
        function.reason = f"{sense} in an input"
        return function
    gate = gate_of(table, count)
    function.expression = expression_of(gate)
    match = kit.find_match(gate, DRIVE, list(library.functions.values()))
    if match is not None:
        function.kind, function.cell = "kit", match.name
        return function
    for name, cell in own.items():
        if len(cell.pins) == count and canonical(cell.output_table, count)[0] == table:
            function.kind, function.cell = "library", name
            return function
    built, _ = sp.build(gate, "cut")
    report = network.check(built)
    if report.verdict != "PASS":
        raise CutsError(f"the sp network of {function.expression} fails its exhaustive check")
    function.transistors = report.transistors
    function.stacks = dict(report.stack_height)
    high = max(function.stacks.values())
    if high > MAX_STACK:
        plane = max(function.stacks, key=lambda kind: (function.stacks[kind], kind))
        function.reason = f"a stack of {high} in the {plane.replace('_', '-')}, more than {MAX_STACK}"
        return function
    function.kind = "new"
    return function


def estimate_cell(function: Function, edge: str) -> str:
    """The kit's nand or nor with the merged gate's stack in the plane that switches on this output edge."""
    plane = network.PULL_UP if edge == "^" else network.PULL_DOWN
    stack = function.stacks[plane]
    if stack == 1:
        return f"{PREFIX}inv_1"
    return f"{PREFIX}{'nor' if plane == network.PULL_UP else 'nand'}{stack}_1"


def rank(report: CutsReport, netlist: Netlist, library: Library, own: dict[str, expr.Gate],
         our_library: Library | None) -> dict:
    """Every window of the report's paths, merged into one row a function, with the ranked rows first."""
    windows = [window for path in report.paths for window in windows_of(path, netlist, library)]
    rows: dict[tuple[int, int], Row] = {}
    for window in windows:
        count = len(window.nets)
        key = (count, canonical(window.table, count)[0]) if count <= MAX_INPUTS else (count, window.table)
        if key not in rows:
            rows[key] = Row(classify(*key, library, own))
        row = rows[key]
        if window.apart:
            row.apart.append(window)
            continue
        function = row.function
        if function.kind == "refused":
            row.refused.append(window)
            continue
        if function.kind == "library" and our_library is None:
            raise CutsError(f"our Liberty is needed for {function.cell}")
        source = our_library if function.kind == "library" else library
        edges = [estimate_edge(window, function, source, library, flipped) for flipped in (False, True)]
        cell = function.cell if function.kind != "new" else estimate_cell(function, window.stages[-1].edge)
        row.occurrences.append(Occurrence(window, *edges, f"{short(cell)} {EDGES[window.stages[-1].edge]}"))
    ranked = sorted((row for row in rows.values() if row.ranked),
                    key=lambda row: (-row.gain, -row.endpoints, row.function.expression))
    return {"windows": windows, "rows": list(rows.values()), "ranked": ranked}


def estimate_edge(window: Window, function: Function, source: Library, library: Library,
                  flipped: bool) -> EdgeEstimate:
    """The window's path edge (FLIPPED false) or its other edge against the merged gate.

    The path edge's window delay is the report's, wires included; the other edge's is the sum of the kit cells'
    Liberty delays from the same pins at the same slews and loads. Both edges' output slews come from Liberty."""
    first, last = window.stages[0], window.stages[-1]
    turn = OTHER if flipped else {"^": "^", "v": "v"}
    edge = turn[last.edge]
    cell = function.cell if function.kind != "new" else estimate_cell(function, edge)
    if flipped:
        delay = sum(library.delay(stage.cell, turn[stage.edge], stage.slew, stage.load, stage.input_pin,
                                  turn[stage.input_edge]) for stage in window.stages)
    else:
        delay = window.delay
    merged = source.delay(cell, edge, first.slew, last.load)
    merged_slew = source.transition(cell, edge, first.slew, last.load)
    window_slew = library.transition(last.cell, edge, last.slew, last.load, last.input_pin, turn[last.input_edge])
    following = window.following
    return EdgeEstimate(edge, delay, merged, next_stage_change(following, edge, following.edge and turn[following.edge],
                                                               window_slew, merged_slew, library),
                        window_slew, merged_slew)


def next_stage_change(following: Following, edge: str, output: str | None, window_slew: float, merged_slew: float,
                      library: Library) -> float:
    """How much later the next stage's OUTPUT edge comes, or how much more setup its flip-flop needs, when the
    window's EDGE has the merged gate's slew."""
    if following.kind == "port":
        return 0.0
    if following.kind == "flip-flop":
        setup = lambda slew: library.setup(following.cell, following.pin, following.clock, edge, slew,
                                           following.clock_slew)
        return setup(merged_slew) - setup(window_slew)
    delay = lambda slew: library.delay(following.cell, output, slew, following.load, following.pin, edge)
    return delay(merged_slew) - delay(window_slew)


# scratch cells

SUMMARY = re.compile(r"^layout (\S+): (\S+)(?: \(fallback\))?, (\d+) sites, gates .*$")


def scratch(rows: list[Row], root: Path, folder: Path, cores: int) -> list[dict]:
    """`net --style sp` and `layout` of each row on a scratch name in FOLDER, never in cells/."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    environment = {**os.environ, "PYTHONPATH": str(root), "PYTHONHASHSEED": "0"}

    def one(rank_and_row):
        place, row = rank_and_row
        name = f"cut{place:02d}_{DRIVE}"
        result = {"name": name, "transistors": None, "stacks": None, "sites": None, "refusal": None}
        tool = [sys.executable, "-m", "tunedgatecells"]
        built = subprocess.run([*tool, "net", row.function.expression, "--name", name, "--style", "sp"], cwd=folder,
                               env=environment, capture_output=True, text=True)
        (folder / f"{name}.net.txt").write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            result["refusal"] = "net: " + last_line(built.stderr or built.stdout)
            return result
        record = json.loads((folder / "build" / "net" / f"{name}.json").read_text())
        result["transistors"], result["stacks"] = record["transistors"], record["stack_height"]
        drawn = subprocess.run([*tool, "layout", name], cwd=folder, env=environment, capture_output=True, text=True)
        (folder / f"{name}.layout.txt").write_text(drawn.stdout + drawn.stderr)
        if drawn.returncode != 0:
            result["refusal"] = "layout: " + last_line(drawn.stderr or drawn.stdout).removeprefix("layout: ")
            return result
        summary = next((SUMMARY.match(line) for line in drawn.stdout.splitlines() if SUMMARY.match(line)), None)
        if summary is None or summary.group(1) != name:
            raise CutsError(f"layout of {name} printed no summary line; see {folder / f'{name}.layout.txt'}")
        result["generator"], result["sites"] = summary.group(2), int(summary.group(3))
        return result

    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        found = list(pool.map(one, enumerate(rows, start=1)))
    for row, result in zip(rows, found):
        if result["stacks"] is not None and (result["stacks"] != row.function.stacks
                                             or result["transistors"] != row.function.transistors):
            raise CutsError(f"{result['name']}: net gives {result['transistors']} transistors and stacks "
                            f"{result['stacks']}, the ranking {row.function.transistors} and {row.function.stacks}")
    return found


def last_line(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# report

def number(value: float) -> str:
    return f"{value:.3f}"


def stacks_text(stacks: dict) -> str:
    return f"{stacks[network.PULL_DOWN]} / {stacks[network.PULL_UP]}"


def chains_text(chains: list[str], shown: int = 2) -> str:
    text = ", ".join(chains[:shown])
    return text + (f" and {len(chains) - shown} more" if len(chains) > shown else "")


def summary(found: dict, report: CutsReport) -> dict:
    """The ranking as plain data: the paths read, rows, counts and the scratch results."""
    rows = found["rows"]
    windows = found["windows"]

    def row_data(row):
        function = row.function
        best = row.best()
        return {"expression": function.expression, "inputs": function.count, "kind": function.kind,
                "reason": function.reason, "cell": function.cell and short(function.cell),
                "transistors": function.transistors, "stacks": function.stacks or None,
                "endpoints": row.endpoints, "gain": round(row.gain, 4) if row.occurrences else None,
                "other": round(row.other, 4) if row.occurrences else None,
                "next_stage": round(row.next_stage, 4) if row.occurrences else None,
                "ends": dict(sorted(Counter(occurrence.window.following.kind for occurrence in best.values()).items())),
                "windows": len(row.occurrences), "apart": len(row.apart), "chains": row.chains(),
                "estimated_with": sorted({occurrence.estimated_with for occurrence in best.values()})}

    ranked = [row_data(row) for row in found["ranked"]]
    for data, result in zip(ranked, found.get("scratch", [])):
        data["scratch"] = result
    chosen = {id(row) for row in found["ranked"]}
    unranked = [{**row_data(row), "why": "loses more on the other edge" if row.loses_on_the_other_edge and row.gain > 0
                 else "no gain"}
                for row in rows if row.function.kind == "new" and row.occurrences and id(row) not in chosen]
    has_it = [row_data(row) for row in rows if row.function.kind in ("kit", "library") and row.occurrences]
    apart = [{**row_data(row), "chains": row.chains(row.apart), "endpoints": len({window.endpoint for window in row.apart})}
             for row in rows if row.apart and row.function.kind != "refused"]
    refused: dict[str, list[int]] = {}
    for row in rows:
        if row.function.kind == "refused":
            reason = re.sub(r"^\d+ inputs, more than (\d+)$", r"more than \1 inputs", row.function.reason)
            counts = refused.setdefault(reason, [0, 0])
            counts[0] += len(row.refused)
            counts[1] += len(row.apart)
    return {"corner": report.corner, "mode": report.mode, "paths": len(report.paths),
            "ranked": ranked, "unranked": sorted(unranked, key=lambda data: (-data["gain"], data["expression"])),
            "has_it": sorted(has_it, key=lambda data: (-data["endpoints"], data["expression"])),
            "apart": sorted(apart, key=lambda data: (-data["endpoints"], data["expression"])),
            "refused": dict(sorted(refused.items())), "windows": len(windows),
            "apart_windows": sum(len(row.apart) for row in rows)}


def endpoints_text(count: int) -> str:
    return f"{count} endpoint{'' if count == 1 else 's'}"


def top_lines(data: dict, count: int = PRINTED) -> list[str]:
    return [f"{place}. {row['expression']}: {endpoints_text(row['endpoints'])}, gain {number(row['gain'])} ns, "
            f"replaces {chains_text(row['chains'], 1)}"
            for place, row in enumerate(data["ranked"][:count], start=1)]


def markdown(data: dict, run: str) -> str:
    mode = (f"every endpoint with negative slack, {data['paths']} paths" if data["mode"] == "failing" else
            f"the worst paths of the {data['paths']} worst endpoints, since no endpoint fails at {data['corner']}")
    lines = [
        "<!-- Generated by tunedgatecells block peakfind from the run named below; do not edit. -->",
        "# peakfind: failing-path cuts",
        "",
        f"We read the kit run's setup paths at {data['corner']} (OpenSTA on the routed netlist with its parasitics): "
        f"{mode}. Run: {run}. On each path, every two or three consecutive logic stages form a window; buffers, "
        f"inverters and flip-flops bound it. A window's function is a truth table over its input nets, from the "
        f"kit's Liberty functions. Functions equal up to the order of their inputs are one row. The gain of a row is "
        f"summed over its endpoints. On each endpoint's path it is the window's stage delays less the Liberty delay "
        f"of the kit nand or nor cell with the merged gate's stack in the plane that switches (nor for a rising "
        f"output, nand for a falling one), at the window's input slew and load, slowest input, and less the next "
        f"stage's change. That change is the next cell's Liberty delay at the nand or nor's output slew less its "
        f"delay at the last kit cell's output slew. Where the path ends at a flip-flop it is the change in the setup "
        f"time from the D pin's setup table at the capture clock's slew, and where it ends at an output port it is "
        f"zero. The other output edge is estimated the same way, from the kit cells' Liberty delays on the same pins, "
        f"slews and loads against the nand or nor of the other plane, and a row whose other edge loses more than its "
        f"path edge gains is not ranked. The estimate leaves aside the change in the load that the merged gate puts "
        f"on its drivers.",
        "",
        "| windows on the paths | inner net drives other logic | refused | kit or library function | new function |",
        "| --- | --- | --- | --- | --- |",
        f"| {data['windows']} | {data['apart_windows']} | {sum(counts[0] for counts in data['refused'].values())} | "
        f"{sum(row['windows'] for row in data['has_it'])} | "
        f"{sum(row['windows'] for row in data['ranked'] + data['unranked'])} |",
        "",
        "## Top ten",
        "",
    ]
    if data["ranked"]:
        lines += ["| rank | expression | kit cells replaced | endpoints | gain (ns) | next stage (ns) | other edge (ns) | "
                  "estimated with | transistors | stacks (pull-down / pull-up) | sites |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for place, row in enumerate(data["ranked"][:TOP], start=1):
            result = row.get("scratch") or {}
            sites = result.get("sites") if result.get("refusal") is None else result["refusal"]
            lines.append(f"| {place} | {row['expression']} | {chains_text(row['chains'])} | {row['endpoints']} | "
                         f"{number(row['gain'])} | {number(row['next_stage'])} | {number(row['other'])} | "
                         f"{', '.join(row['estimated_with'])} | "
                         f"{result.get('transistors', row['transistors'])} | {stacks_text(row['stacks'])} | "
                         f"{sites if sites is not None else 'not run'} |")
        ends = Counter()
        for row in data["ranked"][:TOP]:
            ends.update(row["ends"])
        lines += ["", "The gain is on the path's own edge, with the next stage's change, which its own column gives "
                  "apart, already taken off. The other edge's column is that edge's gain, and a negative figure is a "
                  f"loss. Of these rows' endpoints, {ends['cell']} drive a next cell, {ends['flip-flop']} a "
                  f"flip-flop's D pin and {ends['port']} an output port.",
                  "", "Transistors and stacks are those of `tunedgatecells net --style sp` on a scratch name in "
                  "build/blocks/peakfind/cuts; sites are those of `tunedgatecells layout` there, or its refusal."]
    else:
        lines.append("No row has a gain.")
    lines += ["", *wants(data), ""]
    if data["unranked"]:
        lines += table_section(
            "Rows not ranked", "These merged gates are no faster than the windows that they would replace, or lose "
            "more on the other edge than they gain on the path's.",
            ("expression", "kit cells", "endpoints", "gain (ns)", "next stage (ns)", "other edge (ns)",
             "estimated with", "reason"),
            [(row["expression"], chains_text(row["chains"]), row["endpoints"], number(row["gain"]),
              number(row["next_stage"]), number(row["other"]), ", ".join(row["estimated_with"]), row["why"])
             for row in data["unranked"]])
    if data["has_it"]:
        lines += table_section(
            "Functions that the kit or our library has", "These are sizing or mapping questions and are not built. "
            "Their gain is estimated with the cell that has the function (our own typ Liberty for our cells).",
            ("expression", "cell", "kit cells", "endpoints", "gain (ns)"),
            [(row["expression"], row["cell"], chains_text(row["chains"]), row["endpoints"], number(row["gain"]))
             for row in data["has_it"]])
    if data["apart"]:
        lines += table_section(
            "Windows whose inner net drives other logic", "Merging these would duplicate logic, so they are listed "
            "apart and not ranked.", ("expression", "kit or library cell", "kit cells", "endpoints", "windows"),
            [(row["expression"], row["cell"] or "none", chains_text(row["chains"]), row["endpoints"], row["apart"])
             for row in data["apart"]])
    if "bench" in data:
        lines += bench_lines(data["bench"])
    if data["refused"]:
        lines += table_section("Refused windows", None,
                               ("reason", "windows", "windows whose inner net drives other logic"),
                               [(reason, *counts) for reason, counts in data["refused"].items()])
    return "\n".join(lines)


def bench_lines(result: dict) -> list[str]:
    lines = ["## The estimate against a simulation", ""]
    if "failure" in result:
        return lines + [f"The rank-1 window was not simulated: {result['failure']}. The comparison fails.", ""]
    following = {"cell": f"the path's next cell ({short(result['next_cell'] or '')})",
                 "flip-flop": "the flip-flop's D pin, whose setup table takes each circuit's simulated slew",
                 "port": "the output port"}[result["following"]]
    lines += [
        f"We simulated the rank-1 row's window on the path to {result['endpoint']} once in ngspice at typ. The kit "
        f"cells ({' → '.join(short(cell) for cell in result['kit'])}) and the merged gate {result['cell']}, drawn by "
        f"`layout` on its scratch name, were each extracted by `signoff extract` and drive {following}, with the "
        f"path's loads, from the path's input slew of {1000 * result['slew']:.1f} ps. The window's other inputs take "
        f"each circuit's slowest state that lets the path's input switch the output, with the next cell's other "
        f"inputs in a state that switches it as the path does, and every delay and slew is read at the last "
        f"crossing. Beside each edge's gain and next-stage term, the two output slews that make the term are "
        f"compared, the last kit cell's and the merged gate's. A figure agrees when the estimate lies within "
        f"{100 * RELATIVE:.0f} % of the simulated figure plus {1000 * ABSOLUTE_NS:.0f} ps (Specification, Limits)."
        + (" At an output port the next stage adds nothing, so it has no row." if result["following"] == "port" else ""),
        "",
        "| edge | output | figure | estimate (ns) | simulated (ns) | agrees |",
        "| --- | --- | --- | --- | --- | --- |",
        *(f"| {entry['edge']} | {entry['output']} | {entry['figure']} | {entry['estimate']:.4f} | "
          f"{entry['simulated']:.4f} | {'yes' if entry['agrees'] else 'no'} |" for entry in result["rows"]),
        "",
        "| output | circuit | window (ns) | next stage (ns) | output slew (ns) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for edge, circuits in sorted(result["simulated"].items(), key=lambda item: EDGES[item[0]], reverse=True):
        for circuit in ("kit", "merged"):
            figures = circuits[circuit]
            lines.append(f"| {EDGES[edge]} | {circuit} | {figures['window']:.4f} | {figures['next']:.4f} | "
                         f"{figures['slew']:.4f} |")
    disagreeing = [f"the {entry['edge']} edge's {entry['figure']}" for entry in result["rows"] if not entry["agrees"]]
    lines += ["", "The estimate agrees on every figure." if not disagreeing else
              f"The estimate disagrees on {' and '.join(disagreeing)}.", ""]
    return lines


def table_section(title: str, note: str | None, header: tuple[str, ...], rows: list[tuple]) -> list[str]:
    return [f"## {title}", "", *([note, ""] if note else []), "| " + " | ".join(header) + " |",
            "|" + " --- |" * len(header), *("| " + " | ".join(str(cell) for cell in row) + " |" for row in rows), ""]


def wants(data: dict) -> list[str]:
    """Two or three sentences on what the block asks for that the library lacks."""
    ranked = data["ranked"][:TOP]
    if not ranked:
        return ["No window on these paths gives a complex gate that is faster than the kit cells it replaces."]
    named = [f"{row['expression']} ({endpoints_text(row['endpoints'])})" for row in ranked[:3]]
    listed = named[0] if len(named) == 1 else ", ".join(named[:-1]) + " and " + named[-1]
    drawn = sum(1 for row in ranked if (row.get("scratch") or {}).get("sites") is not None)
    refused = sum(1 for row in ranked if (row.get("scratch") or {}).get("refusal") is not None)
    return [f"The block asks most for {listed}, none of which the kit or our library has at drive {DRIVE}. "
            f"Of the {len(ranked)} ranked functions, our generators drew {drawn} on a scratch name and refused {refused}."]


def failed_markdown(run: str, failure: str) -> str:
    return "\n".join(["<!-- Generated by tunedgatecells block peakfind from the run named below; do not edit. -->",
                      "# peakfind: failing-path cuts", "", f"Run: {run}. The cuts failed: {failure}", ""])


# ranking of a run

def build(report_path: Path, netlist_path: Path, root: Path, our_liberty: Path | None, cores: int,
          scratch_folder: Path | None, bench_folder: Path | None = None) -> dict:
    report = read_report(report_path)
    if report.corner != "typ":
        raise CutsError(f"{report_path}: a report of corner {report.corner}, the cuts read typ")
    if len(report.liberty) != 1:
        raise CutsError(f"{report_path}: OpenSTA read {len(report.liberty)} Liberty files, the kit run reads one")
    library = read_library(report.liberty[0])
    own = ours(root)
    our = read_library(str(our_liberty)) if our_liberty is not None and own else None
    netlist = read_netlist(netlist_path)
    found = rank(report, netlist, library, own, our)
    if scratch_folder is not None:
        found["scratch"] = scratch(found["ranked"][:TOP], root, scratch_folder, cores)
    data = summary(found, report)
    if bench_folder is not None:
        data["bench"] = bench(found, netlist, library, root, scratch_folder, bench_folder)
    return data


def bench(found: dict, netlist: Netlist, library: Library, root: Path, scratch_folder: Path | None,
          folder: Path) -> dict:
    """The rank-1 row's estimate against ngspice, or why it could not be simulated."""
    from tunedgatecells.block import cuts_bench

    if not found["ranked"]:
        return {"failure": "no row is ranked, so there is no rank-1 window to simulate"}
    drawn = (found.get("scratch") or [{}])[0]
    if scratch_folder is None or drawn.get("sites") is None:
        return {"failure": f"the rank-1 merged gate was not drawn: {drawn.get('refusal') or 'no scratch run'}"}
    shutil.rmtree(folder, ignore_errors=True)
    try:
        return cuts_bench.run(found["ranked"][0], netlist, library, root, scratch_folder, drawn["name"], folder)
    except InputError as error:
        return {"failure": str(error)}
