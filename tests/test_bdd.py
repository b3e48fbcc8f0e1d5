import itertools
import random

import pytest

from tunedgatecells import expr, network
from tunedgatecells.expr import InputError
from tunedgatecells.network import PULL_DOWN, PULL_UP, Network, Plane, Switch
from tunedgatecells.styles import bdd

BR5OI = "!(a*b + a*e*d + c*d + c*e*b)"
CHAPTER = "!a*b + a*!c"
MIXED = "!a*(b + c) + a*(!c + !d)"


def table_of(text, pins):
    return expr.truth_table(expr.parse(text), pins)


def evaluate(root, vector):
    node = root
    while isinstance(node, bdd.Node):
        node = node.high if vector >> node.variable & 1 else node.low
    return node


def candidates(notes, kind):
    return [(entry["arc"], entry["variable"], entry["branch"], entry["verdict"]) for entry in notes[kind]["candidates"]]


# unateness

def test_unateness_of_the_chapter_example():
    pins = ("A", "B", "C")
    table = table_of(CHAPTER, pins)
    assert [expr.unateness(table, 3, index) for index in range(3)] == ["binate", "positive", "negative"]


def test_unateness_of_an_input_the_function_ignores():
    assert expr.unateness(table_of("a*b", ("A", "B", "C")), 3, 2) == "independent"


def test_a_node_of_each_kind_inside_a_bdd():
    pins = ("A", "B", "C", "D")
    root = bdd.robdd(table_of(MIXED, pins), 4, (0, 1, 2, 3))
    found = {(arc.label, pins[arc.parent.variable]): bdd.is_candidate(arc, 4)[1] for arc in bdd.arcs(root)}
    assert found == {("n1", "A"): "binate", ("n2", "C"): "negative", ("n3", "D"): "negative",
                     ("n4", "B"): "positive", ("n5", "C"): "positive"}

    # the Theorem in the plane's own function: arc-0 of a positive node, arc-1 of a negative one, none of a binate one
    chosen = [(arc.name, pins[arc.parent.variable], arc.branch) for arc in bdd.arcs(root) if bdd.is_candidate(arc, 4)[0]]
    assert chosen == [("T2", "C", 1), ("T7", "B", 0)]


def test_the_candidates_of_a_binate_function_keep_it():
    pins = ("A", "B", "C", "D")
    table = table_of(MIXED, pins)
    root = bdd.robdd(table, 4, (0, 1, 2, 3))
    arc_list, wires, classes, verdicts = bdd.substitute(PULL_UP, table, root, pins)
    assert [(entry["arc"], entry["unateness"], entry["verdict"]) for entry in verdicts] == [
        ("T2", "negative", "wire"), ("T7", "positive", "wire")]
    plane = bdd.plane_of(PULL_UP, root, arc_list, wires, classes, pins, [0])
    assert len(plane.switches) == 6
    assert network.plane_table(plane, pins) == table


# ROBDD

@pytest.mark.parametrize("order, nodes", [((0, 1, 2, 3), 4), ((0, 2, 1, 3), 6)])
def test_robdd_size_depends_on_the_order(order, nodes):
    pins = ("A", "B", "C", "D")
    table = table_of("a*b + c*d", pins)
    root = bdd.robdd(table, 4, order)
    assert len({arc.parent.table for arc in bdd.arcs(root)}) == nodes
    assert all(evaluate(root, vector) == table >> vector & 1 for vector in range(16))


def test_robdd_of_constants_is_a_terminal():
    assert bdd.robdd(0, 2, (0, 1)) == bdd.ZERO
    assert bdd.robdd(expr.full_mask(2), 2, (0, 1)) == bdd.ONE


def test_arcs_are_named_depth_first_one_arc_first():
    pins = ("A", "B", "C", "D")
    root = bdd.robdd(table_of("a*b + c*d", pins), 4, (0, 1, 2, 3))
    named = [(arc.name, pins[arc.parent.variable], arc.branch, arc.label) for arc in bdd.arcs(root)]
    assert named == [("T1", "A", 1, "n1"), ("T2", "B", 1, "n2"), ("T3", "B", 0, "n2"), ("T4", "C", 1, "n3"),
                     ("T5", "D", 1, "n4"), ("T6", "A", 0, "n1")]


# the Corollary

def test_one_candidate_accepted_and_one_rejected():
    gate = expr.parse_gate("!(a*b + c*d)")
    built, notes = bdd.build(gate, "ab_cd_1", orders=[("A", "B", "C", "D")])
    assert candidates(notes, PULL_DOWN) == [("T3", "B", 0, "switch"), ("T6", "A", 0, "wire")]
    rejected = notes[PULL_DOWN]["candidates"][0]
    assert rejected["vector"] == {"A": 0, "B": 1, "C": 0, "D": 0}
    assert (rejected["conducts"], rejected["expected"]) == (1, 0)
    assert candidates(notes, PULL_UP) == [("T1", "A", 1, "wire"), ("T3", "C", 1, "wire")]
    report = network.check(built)
    assert report.verdict == "PASS" and report.transistors == 11
    assert built.inverted_pins() == ["B"]


def test_the_rejected_wire_lets_b_alone_conduct():
    gate = expr.parse_gate("!(a*b + c*d)")
    pins = gate.pins
    root = bdd.robdd(gate.pull_down_table, 4, (0, 1, 2, 3))
    arc_list = bdd.arcs(root)
    classes = bdd.Classes()
    for arc in arc_list:
        if arc.name in ("T3", "T6"):
            classes.join(arc.parent, arc.child)
    conducts = bdd.conduction(PULL_DOWN, root, arc_list, {"T3", "T6"}, classes, pins)
    assert conducts & ~gate.pull_down_table == expr.pin_mask(1, 4) & ~gate.pull_down_table


def test_wires_that_join_the_output_to_the_rail_are_refused():
    pins = ("A", "B")
    root = bdd.robdd(table_of("a + b", pins), 2, (0, 1))
    arc_list = bdd.arcs(root)
    classes = bdd.Classes()
    classes.join(root, bdd.ONE)
    assert bdd.conduction(PULL_DOWN, root, arc_list, {"T1"}, classes, pins) == expr.full_mask(2)
    with pytest.raises(InputError, match="join the output to VSS"):
        bdd.plane_of(PULL_DOWN, root, arc_list, {"T1"}, classes, pins, [0])


# bd5oi_1

def test_bd5oi_passes_with_one_inverter():
    built, notes = bdd.build(expr.parse_gate(BR5OI), "bd5oi_1")
    report = network.check(built)
    assert report.verdict == "PASS"
    assert notes["order"] == ["A", "D", "B", "C", "E"]
    assert (notes["orders_tried"], notes["orders"]) == (120, 120)
    assert report.transistors == 24 and sum(len(plane.switches) for plane in built.planes) == 22
    assert notes["inverters"] == ["C"]
    assert report.stack_height == {PULL_DOWN: 4, PULL_UP: 4}


def test_bd5oi_candidates_and_verdicts():
    _, notes = bdd.build(expr.parse_gate(BR5OI), "bd5oi_1")
    assert candidates(notes, PULL_DOWN) == [("T4", "B", 0, "wire"), ("T6", "C", 0, "switch"), ("T8", "D", 0, "wire"),
                                            ("T10", "A", 0, "wire"), ("T13", "D", 0, "wire")]
    assert candidates(notes, PULL_UP) == [("T1", "A", 1, "wire"), ("T2", "D", 1, "wire"), ("T9", "D", 1, "wire"),
                                          ("T12", "B", 1, "wire"), ("T13", "C", 1, "switch")]
    rejected = [entry for kind in (PULL_DOWN, PULL_UP) for entry in notes[kind]["candidates"]
                if entry["verdict"] == "switch"]
    assert [entry["vector"] for entry in rejected] == [{"A": 0, "B": 1, "C": 1, "D": 0, "E": 0},
                                                       {"A": 1, "B": 0, "C": 0, "D": 1, "E": 1}]
    assert all((entry["conducts"], entry["expected"]) == (1, 0) for entry in rejected)
    assert "pull-down T6, arc-0 of n4 on C (positive unate): switch, as a wire the plane conducts 1 at " \
           "A=0 B=1 C=1 D=0 E=0" in notes["remarks"]


@pytest.mark.xfail(strict=True, reason="switches that other paths dominate (Section 9.7, path P3) are not removed")
def test_bd5oi_needs_no_more_than_sixteen_transistors():
    built, _ = bdd.build(expr.parse_gate(BR5OI), "bd5oi_1")
    assert built.transistor_count() <= 16


def test_every_order_of_bd5oi_keeps_two_candidates_as_switches():
    gate = expr.parse_gate(BR5OI)
    for order in itertools.permutations(range(5)):
        built, notes = bdd.build_order(gate, "bd5oi_1", order)
        rejected = [entry for kind in (PULL_DOWN, PULL_UP) for entry in notes[kind]["candidates"]
                    if entry["verdict"] == "switch"]
        assert len(rejected) >= 2 and built.inverted_pins()
        assert network.check(built).verdict == "PASS"


def test_every_candidate_of_table_9_4_is_tried():
    gate = expr.parse_gate(BR5OI)
    built, notes = bdd.build(gate, "bd5oi_1")
    order = tuple(gate.pins.index(pin) for pin in notes["order"])
    for kind, table in bdd.plane_tables(gate).items():
        arc_list = bdd.arcs(bdd.robdd(table, 5, order))
        wanted = [arc.name for arc in arc_list if arc.branch == (0 if kind == PULL_DOWN else 1)]
        assert [entry["arc"] for entry in notes[kind]["candidates"]] == wanted


def test_bd5oi_cdl_names_the_inverter_net_after_its_literal():
    built, _ = bdd.build(expr.parse_gate(BR5OI), "bd5oi_1")
    devices = [line.split() for line in network.cdl(built, 1).splitlines() if line[:1] == "M"]
    assert len(devices) == 24
    inverter = [device for device in devices if device[1] == "CN"]
    assert [(device[2], device[3], device[5]) for device in inverter] == [("C", "VSS", "sg13_lv_nmos"),
                                                                         ("C", "VDD", "sg13_lv_pmos")]
    assert sum(device[2] == "CN" for device in devices) == 2


def test_an_inverter_net_that_is_an_input_is_refused():
    pull_down = Plane(PULL_DOWN, ("Y", "VSS"), (Switch("A", "p", ("Y", "VSS")), Switch("AN", "n", ("Y", "VSS"))))
    pull_up = Plane(PULL_UP, ("Y", "net1", "VDD"), (Switch("A", "n", ("Y", "net1")), Switch("AN", "p", ("net1", "VDD"))))
    built = Network("clash_1", "!(!a + an)", ("A", "AN"), pull_down, pull_up)
    with pytest.raises(InputError, match="drives net AN, which is also an input"):
        network.cdl(built, 1)


# order search

def test_the_fewer_transistors_win_in_either_order():
    gate = expr.parse_gate("!(a*b + c*d)")
    good, poor = ("A", "B", "C", "D"), ("A", "C", "B", "D")
    counts = [bdd.build(gate, "x_1", orders=[order])[0].transistor_count() for order in (good, poor)]
    assert counts[0] < counts[1]
    for orders in ([good, poor], [poor, good]):
        _, notes = bdd.build(gate, "x_1", orders=orders)
        assert notes["order"] == list(good)


def test_equal_transistors_go_to_the_lower_stack_in_either_order():
    gate = expr.parse_gate("!(a*b + c*d)")
    scored = {}
    for order in itertools.permutations(gate.pins):
        built, _ = bdd.build(gate, "x_1", orders=[order])
        height = max(network.stack_height(plane) for plane in built.planes)
        scored.setdefault(built.transistor_count(), {}).setdefault(height, order)
    count = min(count for count, heights in scored.items() if len(heights) > 1)
    low, high = (scored[count][height] for height in sorted(scored[count])[:2])
    for orders in ([low, high], [high, low]):
        assert bdd.build(gate, "x_1", orders=orders)[1]["order"] == list(low)


def test_an_order_that_is_not_of_the_inputs_is_refused():
    with pytest.raises(InputError, match="is not an order of the inputs"):
        bdd.build(expr.parse_gate("!(a*b + c*d)"), "x_1", orders=[("A", "B", "C")])


def test_six_inputs_try_every_order():
    _, notes = bdd.build(expr.parse_gate("!(a*b*c + d*e + f)"), "x_1")
    assert (notes["orders_tried"], notes["orders"]) == (720, 720)
    assert notes["remarks"][0].endswith("720 of 720 orders tried")


def test_seven_inputs_try_a_seeded_sample():
    gate = expr.parse_gate("!(a*b*c + d*e + f*g)")
    built, notes = bdd.build(gate, "x_1")
    assert (notes["orders_tried"], notes["orders"]) == (720, 5040)
    assert notes["remarks"][0].endswith("720 of 5040 orders tried, the natural order and a seeded sample")
    assert network.check(built).verdict == "PASS"
    assert bdd.build(gate, "x_1")[1]["order"] == notes["order"]


# the plane table against the vector-by-vector walk

def random_plane(generator, kind, pins):
    nodes = ["Y", "net1", "net2", "net3", network.RAILS[kind]]
    switches = []
    for _ in range(generator.randint(1, 9)):
        first, second = generator.sample(nodes, 2)
        switches.append(Switch(generator.choice(pins), generator.choice("np"), (first, second)))
    switches.append(Switch(pins[0], "n", ("net1", "net1")))
    return Plane(kind, tuple(nodes), tuple(switches))


def test_plane_table_agrees_with_the_walk_of_each_vector():
    generator = random.Random(5)
    pins = ("A", "B", "C", "D")
    for number in range(200):
        kind = (PULL_DOWN, PULL_UP)[number % 2]
        plane = random_plane(generator, kind, pins)
        table = network.plane_table(plane, pins)
        assert [table >> vector & 1 for vector in range(16)] == [int(network.conducts(plane, vector, pins))
                                                                 for vector in range(16)]


def test_plane_table_of_two_switches_by_hand():
    pins = ("A", "B")
    series = Plane(PULL_DOWN, ("Y", "net1", "VSS"), (Switch("A", "n", ("Y", "net1")), Switch("B", "p", ("net1", "VSS"))))
    # conducts at A=1, B=0 only: vector 1
    assert network.plane_table(series, pins) == 0b0010
