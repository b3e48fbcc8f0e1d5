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


def test_candidate_limit_stops_the_search(monkeypatch):
    monkeypatch.setattr(bridge, "CANDIDATE_LIMIT", 3)
    with pytest.raises(expr.InputError, match="more than 3 ways to insert product A\\*B\\*C\\*D"):
        bridge.candidates(START, "VSS", ("A", "B", "C", "D"), 2)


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
