"""BDD planes: each plane from the ROBDD of its own function, with the unateness wire substitutions of the chapter
"Transistor Networks and CMOS Logic Gates" (Section 9.7), each one kept only when the whole plane still passes."""

from dataclasses import dataclass

from tunedgatecells import expr, network
from tunedgatecells.expr import InputError
from tunedgatecells.network import PULL_DOWN, PULL_UP, RAILS, Network, Plane, Switch
from tunedgatecells.styles import bridge

ZERO = 0
ONE = 1

# The Theorem on each plane's own function, which is Table 9.4 with its columns read in the output f
CANDIDATE_BRANCH = {"negative": 1, "positive": 0}


@dataclass(frozen=True)
class Node:
    table: int
    variable: int
    low: object
    high: object


@dataclass(frozen=True)
class Arc:
    name: str
    parent: Node
    branch: int
    child: object
    label: str


def cofactor(table, count, index, value):
    """The function with input `index` held at `value`, as a table over every vector."""
    mask = expr.pin_mask(index, count)
    shift = 1 << index
    full = expr.full_mask(count)
    if value:
        kept = table & mask
        return kept | kept >> shift
    kept = table & ~mask & full
    return kept | (kept << shift) & full


def robdd(table, count, order):
    """Root of the reduced ordered BDD of `table` in the variable order (pin indices), or a terminal."""
    full = expr.full_mask(count)
    unique = {}

    def make(function, level):
        if function == 0:
            return ZERO
        if function == full:
            return ONE
        if function in unique:
            return unique[function]
        while True:
            index = order[level]
            low = cofactor(function, count, index, 0)
            high = cofactor(function, count, index, 1)
            if low != high:
                break
            level += 1
        node = Node(function, index, make(low, level + 1), make(high, level + 1))
        unique[function] = node
        return node

    return make(table, 0)


def arcs(root):
    """Every arc that does not end at terminal 0, named T1, T2, ... in a depth-first walk from the root, 1-arc
    first; each arc's node is labelled n1, n2, ... in the order the walk reaches it."""
    found = []
    labels = {}

    def walk(node):
        labels[node.table] = f"n{len(labels) + 1}"
        for branch, child in ((1, node.high), (0, node.low)):
            if child == ZERO:
                continue
            found.append(Arc(f"T{len(found) + 1}", node, branch, child, labels[node.table]))
            if isinstance(child, Node) and child.table not in labels:
                walk(child)

    walk(root)
    return found


def is_candidate(arc, count):
    sense = expr.unateness(arc.parent.table, count, arc.parent.variable)
    return CANDIDATE_BRANCH.get(sense) == arc.branch, sense


class Classes:
    """BDD nodes joined by wires."""

    def __init__(self):
        self.parent = {}

    def key(self, node):
        return ("one",) if node == ONE else node.table

    def find(self, node):
        key = self.key(node)
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def copy(self):
        copied = Classes()
        copied.parent = dict(self.parent)
        return copied


def plane_of(kind, root, arc_list, wires, classes, pins, numbering):
    """The plane's switches on named nodes, the wires left out."""
    output, rail = classes.find(root), classes.find(ONE)
    if output == rail:
        raise InputError(f"{kind}: the wires join the output to {RAILS[kind]}")
    names = {output: "Y", rail: RAILS[kind]}
    switches = []
    for arc in arc_list:
        if arc.name in wires:
            continue
        ends = (classes.find(arc.parent), classes.find(arc.child))
        for end in ends:
            if end not in names:
                numbering[0] += 1
                names[end] = f"net{numbering[0]}"
        polarity = "n" if arc.branch else "p"
        switches.append(Switch(pins[arc.parent.variable], polarity, (names[ends[0]], names[ends[1]])))
    internal = [name for end, name in names.items() if end not in (output, rail)]
    return Plane(kind, ("Y", *internal, RAILS[kind]), tuple(switches))


def conduction(kind, root, arc_list, wires, classes, pins):
    """Vectors in which the plane joins its output to its rail."""
    if classes.find(root) == classes.find(ONE):
        return expr.full_mask(len(pins))
    return network.plane_table(plane_of(kind, root, arc_list, wires, classes, pins, [0]), pins)


def substitute(kind, table, root, pins):
    """The Corollary: each candidate in arc order becomes a wire when the plane still conducts exactly `table`."""
    count = len(pins)
    arc_list = arcs(root)
    classes = Classes()
    wires = set()
    verdicts = []
    for arc in arc_list:
        candidate, sense = is_candidate(arc, count)
        if not candidate:
            continue
        trial = classes.copy()
        trial.join(arc.parent, arc.child)
        entry = {"plane": kind, "arc": arc.name, "node": arc.label, "variable": pins[arc.parent.variable],
                 "branch": arc.branch, "unateness": sense}
        conducts = conduction(kind, root, arc_list, wires | {arc.name}, trial, pins)
        if conducts == table:
            classes, wires = trial, wires | {arc.name}
            entry["verdict"] = "wire"
        else:
            vector = lowest_bit(conducts ^ table)
            entry.update(verdict="switch", vector=expr.vector_of(vector, pins),
                         conducts=conducts >> vector & 1, expected=table >> vector & 1)
        verdicts.append(entry)
    return arc_list, wires, classes, verdicts


def lowest_bit(value):
    return (value & -value).bit_length() - 1


def plane_tables(gate):
    return {PULL_DOWN: gate.pull_down_table, PULL_UP: gate.output_table}


def build_order(gate, cell, order):
    """Both planes in one variable order (pin indices), with their candidates' verdicts."""
    count = len(gate.pins)
    numbering = [0]
    planes, notes = {}, {}
    for kind, table in plane_tables(gate).items():
        root = robdd(table, count, order)
        if not isinstance(root, Node):
            raise InputError(f"{kind}: the plane's function is constant")
        arc_list, wires, classes, verdicts = substitute(kind, table, root, gate.pins)
        planes[kind] = plane_of(kind, root, arc_list, wires, classes, gate.pins, numbering)
        notes[kind] = {"bdd_nodes": len({arc.parent.table for arc in arc_list}), "arcs": len(arc_list),
                       "candidates": verdicts}
    return Network(cell, gate.text, gate.pins, planes[PULL_DOWN], planes[PULL_UP]), notes


def build(gate, cell, orders=None):
    """The order with the fewest transistors after substitution, inverters included, then the lowest stack, then the
    first tried; the orders are every one or a seeded sample, or those given as tuples of pins."""
    count = len(gate.pins)
    if orders is None:
        indices, total = bridge.sample_orders(count)
    else:
        indices, total = [], len(orders)
        for order in orders:
            if sorted(order) != sorted(gate.pins):
                raise InputError(f"order {' '.join(order)} is not an order of the inputs {' '.join(gate.pins)}")
            indices.append(tuple(gate.pins.index(pin) for pin in order))
    best = None
    for position, order in enumerate(indices):
        built, notes = build_order(gate, cell, order)
        transistors = built.transistor_count()
        if best is not None and transistors > best[0][0]:
            continue
        height = max(network.stack_height(plane) for plane in built.planes)
        score = (transistors, height, position)
        if best is None or score < best[0]:
            best = (score, built, notes, order)
    _, built, notes, order = best
    notes = {**notes, "order": [gate.pins[index] for index in order], "orders_tried": len(indices),
             "orders": total, "inverters": built.inverted_pins()}
    notes["remarks"] = remarks(notes)
    return built, notes


def remarks(notes):
    lines = [f"order {' '.join(notes['order'])}, {notes['orders_tried']} of {notes['orders']} orders tried"
             + ("" if notes["orders_tried"] == notes["orders"] else ", the natural order and a seeded sample")]
    for kind in (PULL_DOWN, PULL_UP):
        for entry in notes[kind]["candidates"]:
            line = (f"{kind} {entry['arc']}, arc-{entry['branch']} of {entry['node']} on {entry['variable']} "
                    f"({entry['unateness']} unate): {entry['verdict']}")
            if entry["verdict"] == "switch":
                vector = " ".join(f"{pin}={value}" for pin, value in entry["vector"].items())
                line += f", as a wire the plane conducts {entry['conducts']} at {vector}"
            lines.append(line)
    inverters = notes["inverters"]
    lines.append(f"inverters for {', '.join(inverters)}" if inverters else "no inverters")
    return lines
