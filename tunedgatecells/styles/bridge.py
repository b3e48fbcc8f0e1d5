"""Bridge planes: the products of an irredundant SOP inserted one at a time, each literal's switch where it adds
least, after Kagaris and Haniotakis as the chapter "Transistor Networks and CMOS Logic Gates" (Section 9.5)
describes them."""

import itertools
import math
import random
from dataclasses import dataclass

import networkx

from tunedgatecells import expr
from tunedgatecells.expr import InputError
from tunedgatecells.network import PULL_DOWN, PULL_UP, RAILS, Network, Plane, Switch
from tunedgatecells.styles import sp

OUTPUT = "Y"
ORDER_LIMIT = 720
ORDER_SEED = 1
CANDIDATE_LIMIT = 200_000
PATH_LIMIT = 100_000
SEARCH_STEPS = 5_000_000
POLARITY = {PULL_DOWN: "n", PULL_UP: "p"}


class SopError(InputError):
    pass


# SOPs

def parse_sop(text, pins):
    """Products of an SOP written as in the chapter, such as "a*b + a*e*d", each a sorted tuple of pins."""
    try:
        tree = expr.parse(text)
    except InputError as error:
        raise SopError(f"garbled SOP {text!r}: {str(error).removeprefix('garbled expression: ')}") from None
    terms = tree[1] if tree[0] == "or" else (tree,)
    products = []
    for term in terms:
        factors = term[1] if term[0] == "and" else (term,)
        if any(factor[0] != "pin" for factor in factors):
            raise SopError(f"garbled SOP {text!r}: {expr.render(term)} is not a product of inputs")
        names = [factor[1] for factor in factors]
        if len(set(names)) != len(names):
            raise SopError(f"garbled SOP {text!r}: {expr.render(term)} repeats an input")
        products.append(tuple(sorted(names)))
    check_sop(products, pins)
    return tuple(products)


def render_sop(products, negated=False):
    mark = "!" if negated else ""
    return " + ".join("*".join(mark + literal for literal in product) for product in products)


def check_sop(products, pins):
    if not products:
        raise SopError("the SOP has no products")
    for product in products:
        if not product:
            raise SopError("the SOP has an empty product")
        unknown = sorted(set(product) - set(pins))
        if unknown:
            raise SopError(f"product {'*'.join(product)} uses {unknown[0]}, which is not an input")
    for first, second in itertools.permutations(range(len(products)), 2):
        if set(products[first]) >= set(products[second]) and (first > second or products[first] != products[second]):
            raise SopError(f"the SOP is not irredundant: product {'*'.join(products[first])} contains "
                           f"{'*'.join(products[second])}")


def minimal_products(table, pins):
    """The irredundant SOP of a positive unate function: its minimal true vectors."""
    return tuple(sorted(tuple(pins[index] for index in cube) for cube in sp.minimal_true_vectors(table, len(pins))))


def plane_sops(gate):
    """The pull-down's SOP from the on-set of f_pd, the pull-up's from its off-set, in the inputs that turn each
    plane's switches on (1 for NMOS, 0 for PMOS)."""
    count = len(gate.pins)
    mask = (1 << count) - 1
    off_set = gate.output_table
    complemented = sum(1 << vector for vector in range(1 << count) if off_set >> (~vector & mask) & 1)
    return {PULL_DOWN: minimal_products(gate.pull_down_table, gate.pins),
            PULL_UP: minimal_products(complemented, gate.pins)}


# graphs of switches: (gate, first node, second node), nodes Y, the rail and integers

class Steps:
    """A count of search steps shared by the walks of one plane, so that its work is bounded."""

    def __init__(self, limit=None):
        self.limit = SEARCH_STEPS if limit is None else limit
        self.count = 0

    def take(self):
        self.count += 1
        if self.count > self.limit:
            raise InputError(f"bridge search stopped after {self.limit} steps")


def simple_paths(edges, rail, limit=PATH_LIMIT, steps=None):
    """Gate sets of every simple Y-to-rail path."""
    steps = steps or Steps()
    neighbours = {}
    for gate, first, second in edges:
        neighbours.setdefault(first, []).append((second, gate))
        neighbours.setdefault(second, []).append((first, gate))
    found = []

    def walk(node, visited, gates):
        steps.take()
        if node == rail:
            found.append(frozenset(gates))
            if len(found) > limit:
                raise InputError(f"more than {limit} output-to-rail paths")
            return
        for there, gate in neighbours.get(node, ()):
            if there not in visited:
                visited.add(there)
                walk(there, visited, gates + [gate])
                visited.remove(there)

    walk(OUTPUT, {OUTPUT}, [])
    return found


def implicant_paths(edges, rail, products, steps=None):
    """Whether every simple Y-to-rail path conducts only inside the function: its gates hold some product."""
    return all(any(gates >= set(product) for product in products) for gates in simple_paths(edges, rail, steps=steps))


@dataclass(frozen=True)
class Candidate:
    cost: int
    added: tuple
    key: tuple


def candidates(edges, rail, product, fresh_start, steps=None):
    """Every Y-to-rail path that uses each literal of the product once, over switches already in the graph or new
    ones, ordered by the switches that it adds."""
    steps = steps or Steps()
    literals = set(product)
    neighbours = {}
    nodes = {OUTPUT, rail}
    for gate, first, second in edges:
        nodes.update((first, second))
        neighbours.setdefault(first, []).append((second, gate))
        neighbours.setdefault(second, []).append((first, gate))
    ordered_nodes = sorted(nodes - {OUTPUT}, key=str)
    found = []

    def walk(node, visited, used, added, path, fresh):
        steps.take()
        if node == rail:
            if used == literals:
                found.append(Candidate(len(added), tuple(added), tuple(path)))
                if len(found) > CANDIDATE_LIMIT:
                    raise InputError(f"more than {CANDIDATE_LIMIT} ways to insert product {'*'.join(product)}")
            return
        for there, gate in sorted(neighbours.get(node, ()), key=str):
            if gate in literals - used and there not in visited:
                walk(there, visited | {there}, used | {gate}, added, path + [("old", gate, str(there))], fresh)
        for gate in sorted(literals - used):
            rest = literals - used - {gate}
            targets = [there for there in ordered_nodes if there not in visited and (there != rail or not rest)]
            for there in targets:
                walk(there, visited | {there}, used | {gate}, added + [(gate, node, there)],
                     path + [("new", gate, str(there))], fresh)
            if rest:
                walk(fresh, visited | {fresh}, used | {gate}, added + [(gate, node, fresh)],
                     path + [("new", gate, "fresh")], fresh + 1)

    walk(OUTPUT, {OUTPUT}, set(), [], [], fresh_start)
    return sorted(found, key=lambda candidate: (candidate.cost, candidate.key))


def first_accepted(edges, rail, tried, products, steps=None):
    """The graph of the first candidate insertion after which every path is an implicant."""
    for candidate in tried:
        grown = edges + list(candidate.added)
        if implicant_paths(grown, rail, products, steps):
            return grown
    return None


def insert(edges, rail, product, products, fresh_start, steps=None):
    """The new graph after inserting one product at its cheapest place that keeps every path an implicant."""
    steps = steps or Steps()
    grown = first_accepted(edges, rail, candidates(edges, rail, product, fresh_start, steps), products, steps)
    if grown is None:
        raise InputError(f"product {'*'.join(product)} has no insertion whose paths are all implicants")
    return grown


def grow(products, order, rail, steps=None):
    edges = []
    for index in order:
        fresh = 1 + max((node for edge in edges for node in edge[1:] if isinstance(node, int)), default=0)
        edges = insert(edges, rail, products[index], products, fresh, steps)
    return edges


def sample_orders(count):
    """Every order of `count` items, or past ORDER_LIMIT their own order and a seeded sample of others."""
    total = math.factorial(count)
    if total <= ORDER_LIMIT:
        return list(itertools.permutations(range(count))), total
    generator = random.Random(ORDER_SEED)
    orders = [tuple(range(count))]
    seen = set(orders)
    for _ in range(100 * ORDER_LIMIT):
        if len(orders) == ORDER_LIMIT:
            break
        order = list(range(count))
        generator.shuffle(order)
        if tuple(order) not in seen:
            seen.add(tuple(order))
            orders.append(tuple(order))
    return orders, total


def smallest_plane(products, rail, steps=None):
    """The fewest switches, then fewest nodes, over the product orders."""
    steps = steps or Steps()
    best = None
    orders, total = sample_orders(len(products))
    for order in orders:
        edges = grow(products, order, rail, steps)
        nodes = {node for edge in edges for node in edge[1:]}
        score = (len(edges), len(nodes))
        if best is None or score < best[0]:
            best = (score, edges, order)
    return best[1], {"orders_tried": len(orders), "orders": total, "order": [products[i] for i in best[2]],
                     "steps": steps.count}


# forms

def reduce(edges, rail):
    """What series and parallel reduction leaves: each reduced switch's ends and the switches it holds."""
    remaining = [(frozenset((first, second)), (index,)) for index, (_, first, second) in enumerate(edges)]
    changed = True
    while changed:
        changed = False
        merged = {}
        for pair, members in remaining:
            merged[pair] = merged.get(pair, ()) + members
        if len(merged) < len(remaining):
            remaining, changed = list(merged.items()), True
        degree = {}
        for pair, _ in remaining:
            for node in pair:
                degree[node] = degree.get(node, 0) + 1
        for node in sorted((node for node in degree if node not in (OUTPUT, rail)), key=str):
            touching = [(pair, members) for pair, members in remaining if node in pair]
            ends = [next(iter(pair - {node})) for pair, _ in touching]
            if degree[node] == 2 and len(touching) == 2 and ends[0] != ends[1]:
                remaining = [item for item in remaining if node not in item[0]]
                remaining.append((frozenset(ends), touching[0][1] + touching[1][1]))
                changed = True
                break
    return remaining


def series_parallel(edges, rail):
    """Whether series and parallel reduction leaves one switch from Y to the rail."""
    return [pair for pair, _ in reduce(edges, rail)] == [frozenset((OUTPUT, rail))]


def dangling(edges, rail):
    """Switches with an end that no other switch reaches, other than Y and the rail."""
    degree = {}
    for _, first, second in edges:
        for node in (first, second):
            degree[node] = degree.get(node, 0) + 1
    return [edge for edge in edges if any(degree[node] == 1 and node not in (OUTPUT, rail) for node in edge[1:])]


def graph_of(pairs):
    graph = networkx.Graph()
    graph.add_edges_from(tuple(str(node) for node in pair) for pair in pairs)
    return graph


def form(edges, rail):
    loose = dangling(edges, rail)
    if loose:
        raise InputError(f"switch {loose[0][0]} ends at a node that no other switch reaches")
    if series_parallel(edges, rail):
        return "series/parallel"
    graph = graph_of((first, second) for _, first, second in edges)
    graph.add_edge(OUTPUT, str(rail))
    planar, _ = networkx.check_planarity(graph)
    return "planar bridge" if planar else "non-planar bridge"


def bridge_arcs(edges, rail):
    """The arcs across the bridge: switches of what series and parallel reduction leaves with neither end at Y,
    the rail or a node that splits the plane."""
    left = reduce(edges, rail)
    if [pair for pair, _ in left] == [frozenset((OUTPUT, rail))]:
        return []
    graph = graph_of(pair for pair, _ in left)
    ends = set(networkx.articulation_points(graph)) | {OUTPUT, str(rail)}
    held = sorted({index for pair, members in left if not {str(node) for node in pair} & ends for index in members})
    return [edges[index] for index in held]


# network

def plane_of(kind, edges, numbering):
    rail = RAILS[kind]
    names = {OUTPUT: OUTPUT, rail: rail}
    for _, first, second in edges:
        for node in (first, second):
            if node not in names:
                numbering[0] += 1
                names[node] = f"net{numbering[0]}"
    switches = tuple(Switch(gate, POLARITY[kind], (names[first], names[second])) for gate, first, second in edges)
    internal = [name for node, name in names.items() if node not in (OUTPUT, rail)]
    return Plane(kind, (OUTPUT, *internal, rail), switches)


def build(gate, cell):
    """Both planes by insertion, each replaced by the sp form's plane when that has fewer switches."""
    sops = plane_sops(gate)
    sp_network, _ = sp.build(gate, cell)
    sp_planes = {plane.kind: plane for plane in sp_network.planes}
    numbering = [0]
    planes, notes, remarks = {}, {}, []
    for kind in (PULL_DOWN, PULL_UP):
        products = sops[kind]
        check_sop(products, gate.pins)
        rail = RAILS[kind]
        edges, search = smallest_plane(products, rail)
        inserted = len(edges)
        sp_edges = [(switch.gate, *switch.terminals) for switch in sp_planes[kind].switches]
        source = "insertion"
        if len(sp_edges) < inserted:
            edges, source = sp_edges, "sp form"
            remarks.append(f"{kind}: the sp form's plane, {len(sp_edges)} switches against {inserted} from insertion")
        if search["orders_tried"] < search["orders"]:
            remarks.append(f"{kind}: {search['orders_tried']} of {search['orders']} product orders tried, "
                           "the SOP's own and a seeded sample")
        planes[kind] = plane_of(kind, edges, numbering)
        notes[kind] = {"sop": render_sop(products, negated=kind == PULL_UP), "source": source,
                       "inserted_switches": inserted, "form": form(edges, rail),
                       "bridge_arcs": [gate_name for gate_name, _, _ in bridge_arcs(edges, rail)], **search,
                       "order": render_sop(search["order"], negated=kind == PULL_UP).split(" + ")}
    notes["sp_transistors"] = sp_network.transistor_count()
    notes["remarks"] = remarks
    network = Network(cell, gate.text, gate.pins, planes[PULL_DOWN], planes[PULL_UP])
    return network, notes
