"""Series/parallel planes from a factored form of the pull-down function."""

from collections import Counter
from functools import lru_cache

from tunedgatecells import expr
from tunedgatecells.network import PULL_DOWN, PULL_UP, RAILS, Network, Plane, Switch


def literal_count(tree):
    if tree[0] == "pin":
        return 1
    return sum(literal_count(child) for child in tree[1])


def is_series_parallel(tree):
    if tree[0] == "pin":
        return True
    return tree[0] in ("and", "or") and all(is_series_parallel(child) for child in tree[1])


def minimal_true_vectors(table, count):
    """Prime implicants of a positive unate function: its minimal true vectors, as pin indices."""
    cubes = []
    for vector in range(1 << count):
        if not table >> vector & 1:
            continue
        if any(vector >> index & 1 and table >> (vector & ~(1 << index)) & 1 for index in range(count)):
            continue
        cubes.append(tuple(index for index in range(count) if vector >> index & 1))
    return tuple(sorted(cubes))


def minimal_cubes(gate):
    """Prime implicants of the positive unate f_pd."""
    return minimal_true_vectors(gate.pull_down_table, len(gate.pins))


def product(cube, pins):
    return expr.join("and", [("pin", pins[index]) for index in cube])


def factor(cubes, pins):
    """Fewest-literal form by recursive common-literal extraction."""

    @lru_cache(maxsize=None)
    def best(cubes):
        candidates = [expr.join("or", [product(cube, pins) for cube in cubes])]
        counts = Counter(index for cube in cubes for index in cube)
        for literal in sorted(counts):
            if counts[literal] < 2:
                continue
            quotient = tuple(sorted(tuple(index for index in cube if index != literal) for cube in cubes if literal in cube))
            remainder = tuple(cube for cube in cubes if literal not in cube)
            extracted = expr.join("and", [("pin", pins[literal]), best(quotient)])
            candidates.append(expr.join("or", [extracted, best(remainder)]) if remainder else extracted)
        return min(candidates, key=lambda tree: (literal_count(tree), expr.render(tree)))

    return best(cubes)


def factored_form(gate):
    """The expression as written when it is a series/parallel form at least as small as any factoring."""
    factored = factor(minimal_cubes(gate), gate.pins)
    written = gate.pull_down_tree
    if is_series_parallel(written) and literal_count(written) <= literal_count(factored):
        return written
    return factored


def dual(tree):
    if tree[0] == "pin":
        return tree
    return ("or" if tree[0] == "and" else "and", tuple(dual(child) for child in tree[1]))


class PlaneBuilder:
    def __init__(self, kind, polarity, numbering):
        self.kind = kind
        self.polarity = polarity
        self.numbering = numbering
        self.nodes = []
        self.switches = []

    def new_node(self):
        self.numbering[0] += 1
        name = f"net{self.numbering[0]}"
        self.nodes.append(name)
        return name

    def place(self, tree, upper, lower):
        kind = tree[0]
        if kind == "pin":
            self.switches.append(Switch(tree[1], self.polarity, (upper, lower)))
            return
        if kind == "or":
            for child in tree[1]:
                self.place(child, upper, lower)
            return

        # Series chains run from Y down in the pull-down and from VDD up in the pull-up, as in the kit's cells.
        last = len(tree[1]) - 1
        if self.kind == PULL_DOWN:
            above = upper
            for index, child in enumerate(tree[1]):
                below = lower if index == last else self.new_node()
                self.place(child, above, below)
                above = below
        else:
            below = lower
            for index, child in enumerate(tree[1]):
                above = upper if index == last else self.new_node()
                self.place(child, above, below)
                below = above

    def plane(self):
        return Plane(self.kind, ("Y", *self.nodes, RAILS[self.kind]), tuple(self.switches))


def build(gate, cell):
    form = factored_form(gate)
    numbering = [0]
    planes = {}
    for kind, polarity, tree in ((PULL_DOWN, "n", form), (PULL_UP, "p", dual(form))):
        builder = PlaneBuilder(kind, polarity, numbering)
        builder.place(tree, "Y", RAILS[kind])
        planes[kind] = builder.plane()
    network = Network(cell, gate.text, gate.pins, planes[PULL_DOWN], planes[PULL_UP])
    return network, {"factored_form": expr.render(form), "literals": literal_count(form)}
