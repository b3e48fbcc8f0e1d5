import pytest

from tunedgatecells import expr, network
from tunedgatecells.network import PULL_DOWN, PULL_UP, Network, Plane
from tunedgatecells.styles import bridge, sp

BR5OI = "!(a*b + a*e*d + c*d + c*e*b)"
AOI32 = "!(a1*a2*a3 + b1*b2)"
PINS = ("A", "B", "C", "D", "E")


def br5oi():
    return bridge.build(expr.parse_gate(BR5OI), "br5oi_1")


def ends(plane):
    """Each switch's gate with its terminals, internal nodes named by position."""
    return sorted((switch.gate, frozenset(switch.terminals)) for switch in plane.switches)


def paths(plane):
    edges = [(switch.gate, *switch.terminals) for switch in plane.switches]
    return sorted("".join(sorted(gates)) for gates in bridge.simple_paths(edges, plane.rail))


# br5oi_1

def test_pull_down_is_the_five_switch_bridge():
    built, notes = br5oi()
    plane = built.pull_down
    at = {switch.gate: set(switch.terminals) for switch in plane.switches}
    assert len(plane.switches) == 5 and sorted(at) == list(PINS)
    assert "Y" in at["A"] and "Y" in at["C"]
    assert "VSS" in at["B"] and "VSS" in at["D"]
    assert not at["E"] & {"Y", "VSS"}
    assert at["E"] == (at["A"] | at["C"]) - {"Y"} == (at["B"] | at["D"]) - {"VSS"}
    assert paths(plane) == ["AB", "ADE", "BCE", "CD"]
    assert notes[PULL_DOWN]["form"] == "planar bridge"
    assert notes[PULL_DOWN]["bridge_arcs"] == ["E"]


def test_pull_up_is_the_five_switch_bridge_of_the_off_set():
    built, notes = br5oi()
    plane = built.pull_up
    at = {switch.gate: set(switch.terminals) for switch in plane.switches}
    assert len(plane.switches) == 5 and {switch.polarity for switch in plane.switches} == {"p"}
    assert not at["E"] & {"Y", "VDD"}
    # the off-set's products !A*!C, !B*!D, !A*!D*!E and !B*!C*!E
    assert paths(plane) == ["AC", "ADE", "BCE", "BD"]
    assert notes[PULL_UP]["sop"] == "!A*!C + !A*!D*!E + !B*!C*!E + !B*!D"
    assert notes[PULL_UP]["form"] == "planar bridge"


def test_br5oi_passes_with_ten_transistors_against_sixteen():
    built, notes = br5oi()
    report = network.check(built)
    assert report.verdict == "PASS"
    assert report.transistors == 10 and notes["sp_transistors"] == 16
    assert report.stack_height == {PULL_DOWN: 3, PULL_UP: 3}


def without(built, kind, index):
    planes = {plane.kind: plane for plane in built.planes}
    plane = planes[kind]
    planes[kind] = Plane(kind, plane.nodes, plane.switches[:index] + plane.switches[index + 1:])
    return Network(built.cell, built.expression, built.pins, planes[PULL_DOWN], planes[PULL_UP])


@pytest.mark.parametrize("kind", [PULL_DOWN, PULL_UP])
@pytest.mark.parametrize("index", range(5))
def test_every_single_switch_deletion_fails_with_a_vector(kind, index):
    built, _ = br5oi()
    report = network.check(without(built, kind, index))
    assert report.verdict == "FAIL"
    failure = report.failing_vectors[0]
    assert failure["plane"] == kind and failure["expected"] == 1 and failure["conducts"] == 0
    assert sorted(failure["vector"]) == list(PINS)


# series/parallel only

def test_aoi32_function_is_series_parallel_and_no_larger_than_sp():
    gate = expr.parse_gate(AOI32)
    built, notes = bridge.build(gate, "aoi32_1")
    series_parallel, _ = sp.build(gate, "aoi32_1")
    assert network.check(built).verdict == "PASS"
    assert built.transistor_count() <= series_parallel.transistor_count() == 10
    assert notes[PULL_DOWN]["form"] == notes[PULL_UP]["form"] == "series/parallel"
    assert notes[PULL_DOWN]["bridge_arcs"] == notes[PULL_UP]["bridge_arcs"] == []


# the implicant rule

AB_CD = (("A", "B"), ("C", "D"))
START = [("A", "Y", 1), ("B", 1, "VSS")]
CROSSING = bridge.Candidate(2, (("C", "Y", 1), ("D", 1, "VSS")), ("crossing",))
SEPARATE = bridge.Candidate(2, (("C", "Y", 2), ("D", 2, "VSS")), ("separate",))


def test_crossing_insertion_makes_paths_outside_the_function():
    grown = START + list(CROSSING.added)
    assert sorted("".join(sorted(gates)) for gates in bridge.simple_paths(grown, "VSS")) == ["AB", "AD", "BC", "CD"]
    assert not bridge.implicant_paths(grown, "VSS", AB_CD)
    assert bridge.implicant_paths(START + list(SEPARATE.added), "VSS", AB_CD)


@pytest.mark.parametrize("tried", [[CROSSING, SEPARATE], [SEPARATE, CROSSING]])
def test_implicant_rule_keeps_the_separate_path_in_either_order(tried):
    assert bridge.first_accepted(START, "VSS", tried, AB_CD) == START + list(SEPARATE.added)


def test_no_accepted_insertion_is_none():
    assert bridge.first_accepted(START, "VSS", [CROSSING], AB_CD) is None


def test_insert_takes_the_cheapest_accepted_place():
    grown = bridge.insert(START, "VSS", ("C", "D"), AB_CD, 2)
    assert grown == START + [("C", "Y", 2), ("D", 2, "VSS")]
    bridged = bridge.insert(grown, "VSS", ("A", "D", "E"), AB_CD + (("A", "D", "E"), ("B", "C", "E")), 3)
    assert bridged == grown + [("E", 1, 2)]
    # without B*C*E in the function, the crossing E would conduct on B*C*E, so a second A is added
    apart = bridge.insert(grown, "VSS", ("A", "D", "E"), AB_CD + (("A", "D", "E"),), 3)
    assert apart == grown + [("A", "Y", 3), ("E", 3, 2)]


def test_candidate_limit_just_past_the_count(monkeypatch):
    found = len(bridge.candidates(START, "VSS", ("A", "B", "C", "D"), 2))
    monkeypatch.setattr(bridge, "CANDIDATE_LIMIT", found)
    assert len(bridge.candidates(START, "VSS", ("A", "B", "C", "D"), 2)) == found
    monkeypatch.setattr(bridge, "CANDIDATE_LIMIT", found - 1)
    with pytest.raises(expr.InputError, match=f"more than {found - 1} ways to insert product A\\*B\\*C\\*D"):
        bridge.candidates(START, "VSS", ("A", "B", "C", "D"), 2)


def test_path_limit_just_past_the_count():
    bridged = [("A", "Y", 1), ("C", "Y", 2), ("E", 1, 2), ("B", 1, "VSS"), ("D", 2, "VSS")]
    assert len(bridge.simple_paths(bridged, "VSS", limit=4)) == 4
    with pytest.raises(expr.InputError, match="more than 3 output-to-rail paths"):
        bridge.simple_paths(bridged, "VSS", limit=3)


# SOPs

def test_sop_text_builds_the_bridge():
    products = bridge.parse_sop("a*b + a*e*d + c*d + c*e*b", PINS)
    assert products == (("A", "B"), ("A", "D", "E"), ("C", "D"), ("B", "C", "E"))
    edges, search = bridge.smallest_plane(products, "VSS")
    assert len(edges) == 5 and search["orders_tried"] == search["orders"] == 24
    assert bridge.form(edges, "VSS") == "planar bridge"


@pytest.mark.parametrize("text, message", [
    ("a*b + a*b*c", "the SOP is not irredundant: product A*B*C contains A*B"),
    ("a*b*c + a*b", "the SOP is not irredundant: product A*B*C contains A*B"),
    ("a*b + b*a", "the SOP is not irredundant: product A*B contains A*B"),
    ("a*b + + c", "garbled SOP 'a*b + + c': dangling operator '+' at column 5"),
    ("a*(b + c)", "garbled SOP 'a*(b + c)': A*(B + C) is not a product of inputs"),
    ("a*!b", "garbled SOP 'a*!b': A*!B is not a product of inputs"),
    ("a*a", "garbled SOP 'a*a': A*A repeats an input"),
    ("a*f", "product A*F uses F, which is not an input"),
    ("", "garbled SOP '': empty expression"),
])
def test_bad_sop_fails_with_one_line(text, message):
    with pytest.raises(bridge.SopError) as error:
        bridge.parse_sop(text, PINS)
    assert str(error.value) == message and "\n" not in message


# forms

def test_forms_of_hand_graphs():
    series = [("A", "Y", 1), ("B", 1, "VSS")]
    parallel = [("A", "Y", "VSS"), ("B", "Y", "VSS")]
    bridged = [("A", "Y", 1), ("C", "Y", 2), ("E", 1, 2), ("B", 1, "VSS"), ("D", 2, "VSS")]
    # K3,3 between {Y, 1, 2} and {VSS, 3, 4}
    utility = [(f"G{index}", left, right)
               for index, (left, right) in enumerate((left, right) for left in ("Y", 1, 2) for right in ("VSS", 3, 4))]
    assert bridge.form(series, "VSS") == bridge.form(parallel, "VSS") == "series/parallel"
    assert bridge.form(bridged, "VSS") == "planar bridge"
    assert bridge.form(utility, "VSS") == "non-planar bridge"
    assert bridge.bridge_arcs(bridged, "VSS") == [("E", 1, 2)]
    assert bridge.bridge_arcs(series, "VSS") == []


def test_dangling_switch_is_not_series_parallel():
    assert not bridge.series_parallel([("A", "Y", "VSS"), ("B", "Y", 1)], "VSS")


# no larger than sp

@pytest.mark.parametrize("expression", [
    "!(a*c + a*d + b*c + d*e)",
    "!(a*b + a*c + b*e + c*d)",
    "!(a*b + c*d + d*e + b*c*e)",
])
def test_a_plane_larger_than_the_sp_plane_is_replaced_by_it(expression):
    gate = expr.parse_gate(expression)
    built, notes = bridge.build(gate, "test_1")
    series_parallel, _ = sp.build(gate, "test_1")
    assert network.check(built).verdict == "PASS"
    assert built.transistor_count() <= series_parallel.transistor_count()
    replaced = [kind for kind in (PULL_DOWN, PULL_UP) if notes[kind]["source"] == "sp form"]
    assert replaced
    for kind in replaced:
        assert notes[kind]["inserted_switches"] > len({plane.kind: plane for plane in built.planes}[kind].switches)
        assert any(remark.startswith(f"{kind}: the sp form's plane") for remark in notes["remarks"])


def test_br5oi_planes_come_from_insertion():
    _, notes = br5oi()
    assert notes[PULL_DOWN]["source"] == notes[PULL_UP]["source"] == "insertion"
    assert notes["remarks"] == []


# product orders

def test_six_products_try_every_order():
    orders, total = bridge.sample_orders(6)
    assert total == len(orders) == bridge.ORDER_LIMIT == 720
    assert len(set(orders)) == 720


def test_seven_products_try_a_seeded_sample():
    orders, total = bridge.sample_orders(7)
    assert total == 5040 and len(orders) == len(set(orders)) == bridge.ORDER_LIMIT
    assert orders[0] == tuple(range(7))
    assert len({order[0] for order in orders}) == 7
    assert bridge.sample_orders(7) == (orders, total)


def test_a_sampled_search_says_so():
    _, notes = bridge.build(expr.parse_gate("!(a*b*e + a*c*d + b*c*d)"), "test_1")
    assert notes[PULL_UP]["orders_tried"] == 720 and notes[PULL_UP]["orders"] == 5040
    assert "pull-up: 720 of 5040 product orders tried, the SOP's own and a seeded sample" in notes["remarks"]


# search steps

def test_search_step_limit_just_past_the_need(monkeypatch):
    products = bridge.parse_sop("a*b + a*e*d + c*d + c*e*b", PINS)
    _, search = bridge.smallest_plane(products, "VSS")
    need = search["steps"]
    edges, _ = bridge.smallest_plane(products, "VSS", bridge.Steps(need))
    assert len(edges) == 5
    with pytest.raises(expr.InputError, match=f"bridge search stopped after {need - 1} steps"):
        bridge.smallest_plane(products, "VSS", bridge.Steps(need - 1))


def test_net_stops_at_the_step_limit(monkeypatch):
    monkeypatch.setattr(bridge, "SEARCH_STEPS", 100)
    with pytest.raises(expr.InputError, match="bridge search stopped after 100 steps"):
        br5oi()


# arcs across the bridge

def test_arc_of_a_bridge_in_series_with_a_switch():
    edges = [("F", "Y", 0), ("A", 0, 1), ("C", 0, 2), ("E", 1, 2), ("B", 1, "VSS"), ("D", 2, "VSS")]
    assert bridge.bridge_arcs(edges, "VSS") == [("E", 1, 2)]
    assert bridge.form(edges, "VSS") == "planar bridge"


def test_arc_of_a_bridge_beside_a_chain():
    bridged = [("A", "Y", 1), ("C", "Y", 2), ("E", 1, 2), ("B", 1, "VSS"), ("D", 2, "VSS")]
    chain = [("F", "Y", 3), ("G", 3, 4), ("H", 4, "VSS")]
    assert bridge.bridge_arcs(bridged + chain, "VSS") == [("E", 1, 2)]
    assert bridge.bridge_arcs(chain + bridged, "VSS") == [("E", 1, 2)]


def test_dangling_switch_has_no_form():
    with pytest.raises(expr.InputError, match="switch B ends at a node that no other switch reaches"):
        bridge.form([("A", "Y", "VSS"), ("B", "Y", 1)], "VSS")
