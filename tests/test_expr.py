from pathlib import Path

import pytest

from tunedgatecells import expr, kit
from tunedgatecells.expr import InputError

CASES = Path(__file__).parent / "cases"
AOI32 = "!(a1*a2*a3 + b1*b2)"


def vector(pins, **values):
    return sum(values.get(pin, 0) << index for index, pin in enumerate(pins))


def error_of(text):
    with pytest.raises(InputError) as caught:
        expr.parse_gate(text)
    return str(caught.value)


# truth tables

def test_aoi32_truth_table_by_hand():
    gate = expr.parse_gate(AOI32)
    assert gate.pins == ("A1", "A2", "A3", "B1", "B2")
    pins = gate.pins
    cases = [
        ({}, 0),
        ({"A1": 1, "A2": 1, "A3": 1}, 1),
        ({"A1": 1, "A2": 1}, 0),
        ({"B1": 1, "B2": 1}, 1),
        ({"B2": 1, "A3": 1}, 0),
        ({"A1": 1, "A2": 1, "A3": 1, "B1": 1, "B2": 1}, 1),
    ]
    for values, pull_down in cases:
        index = vector(pins, **values)
        assert gate.pull_down_table >> index & 1 == pull_down, values
        assert gate.output_table >> index & 1 == 1 - pull_down, values
    assert gate.pull_down_table.bit_count() == 4 + 8 - 1


def test_pins_upper_case_and_sorted():
    gate = expr.parse_gate("!(b2*a1 + B1*a10 +  a2)")
    assert gate.pins == ("A1", "A10", "A2", "B1", "B2")


def test_operator_precedence():
    gate = expr.parse_gate("!(a + b*c)")
    pins = gate.pins
    assert gate.pull_down_table >> vector(pins, A=1) & 1 == 1
    assert gate.pull_down_table >> vector(pins, B=1) & 1 == 0
    assert gate.pull_down_table >> vector(pins, B=1, C=1) & 1 == 1


def test_eight_inputs_allowed():
    assert len(expr.parse_gate("!(a*b*c*d + e*f*g*h)").pins) == 8


# bad expressions

GARBLED = [
    ("!(a*b", "unbalanced parenthesis, '(' at column 2 is not closed"),
    ("!(a*b))", "unbalanced parenthesis, ')' at column 7 has no '('"),
    ("!(a*b +)", "dangling operator '+' at column 7"),
    ("!(*a)", "dangling operator '*' at column 3"),
    ("!(a & b)", "bad character '&' at column 5"),
    ("!(a*1)", "bad character '1' at column 5"),
    ("!(a b)", "missing operator before 'b' at column 5"),
    ("!()", "empty parentheses at column 2"),
    ("   ", "empty expression"),
]


@pytest.mark.parametrize("text, message", GARBLED)
def test_garbled_expression(text, message):
    assert error_of(text) == f"garbled expression: {message}"


def test_nine_inputs_fail():
    assert error_of("!(a*b*c*d + e*f*g*h*i)") == "expression has 9 inputs, at most 8 are allowed"


@pytest.mark.parametrize("text", ["a1*a2 + b1", "!(a*b) + c", "!a", "!(a)*!(b)", "(!(a*b))"])
def test_not_inverting(text):
    assert error_of(text) == "expression is not inverting: write the gate as !( ... )"


def test_binate_names_the_input():
    message = error_of("!(a*!b + !a*b)")
    assert message.startswith("the function is binate in input A,")


def test_positive_unate_names_the_input():
    message = error_of("!(a*!c)")
    assert message.startswith("the function is positive unate in input C,")


def test_unused_input():
    assert error_of("!(a + a*b)") == "the function does not depend on input B"


@pytest.mark.parametrize("text, name", [("!(y*a)", "Y"), ("!(vdd*a)", "VDD"), ("!(a + net1)", "NET1")])
def test_reserved_names(text, name):
    assert f"input name {name} is reserved" in error_of(text)


def test_each_error_has_its_own_message():
    texts = ["!(a*b", "!(a*b))", "!(a*b +)", "!(a & b)", "!(a b)", "!()", "!(a*b*c*d*e*f*g*h*i)",
             "a*b", "!(a*!b + !a*b)", "!(a*!b)", "!(a + a*b)"]
    messages = [error_of(text) for text in texts]
    assert len(set(messages)) == len(messages)


def test_unateness():
    table = expr.truth_table(expr.parse("a*!b + c*(a + !a)"), ("A", "B", "C"))
    assert expr.unateness(table, 3, 0) == "positive"
    assert expr.unateness(table, 3, 1) == "negative"
    binate = expr.truth_table(expr.parse("a*!b + !a*b"), ("A", "B"))
    assert expr.unateness(binate, 2, 0) == "binate"
    alone = expr.truth_table(expr.parse("a"), ("A", "B"))
    assert expr.unateness(alone, 2, 1) == "independent"


# kit Liberty

def test_liberty_function_operators():
    pins = ("A", "B", "C")
    cases = {
        "!(A*B)": lambda a, b, c: not (a and b),
        "(A&B)'": lambda a, b, c: not (a and b),
        "A|B&C": lambda a, b, c: a or (b and c),
        "A+B*!C": lambda a, b, c: a or (b and not c),
        "A^B*C": lambda a, b, c: (a != b) and c,
        "!A^B": lambda a, b, c: (not a) != b,
        "A'+1*C": lambda a, b, c: (not a) or c,
    }
    for text, reference in cases.items():
        table = expr.truth_table(kit.parse_function(text), pins)
        for index in range(8):
            a, b, c = (index >> 0 & 1, index >> 1 & 1, index >> 2 & 1)
            assert table >> index & 1 == int(bool(reference(a, b, c))), (text, a, b, c)


@pytest.mark.parametrize("text", ["A*(B", "A*", "A B", "A%B", "()"])
def test_garbled_liberty_function(text):
    with pytest.raises(kit.KitError):
        kit.parse_function(text)


def test_small_liberty_keeps_single_output_combinational_cells():
    cells = kit.kit_cells(CASES / "liberty_small.lib")
    assert [cell.name for cell in cells] == ["sg13g2_nand2_1", "sg13g2_xo_1"]
    nand = cells[0]
    assert nand.drive == 1 and nand.inputs == ("A", "B") and nand.output == "Y"
    assert nand.table(nand.inputs) == 0b0111
    assert nand.is_inverting()
    assert not cells[1].is_inverting()


@pytest.mark.parametrize("name, message", [
    ("liberty_garbled.lib", "not closed"),
    ("liberty_unknown_pin.lib", "names C, not an input"),
    ("absent.lib", "is missing"),
    ("kit_unclosed.cdl", "expected"),
])
def test_bad_liberty_fails(name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.kit_cells(CASES / name)


def test_kit_root_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_cells()


def test_kit_match_under_permutation_and_drive():
    cells = kit.kit_cells()
    for text in ("!(a*b + c)", "!(c + b*a)", "!(p + q*r)"):
        gate = expr.parse_gate(text)
        assert kit.find_match(gate, 1, cells).name == "sg13g2_a21oi_1"
        assert kit.find_match(gate, 2, cells).name == "sg13g2_a21oi_2"
    oai21 = expr.parse_gate("!(a*(b + c))")
    assert kit.find_match(oai21, 1, cells).name == "sg13g2_o21ai_1"
    assert kit.find_match(oai21, 2, cells) is None
    assert kit.find_match(expr.parse_gate(AOI32), 1, cells) is None


def test_kit_transistor_counts():
    counts = kit.transistor_counts()
    assert counts["sg13g2_a21oi_1"] == 6
    assert counts["sg13g2_a221oi_1"] == 10
    with pytest.raises(kit.KitError, match="not closed"):
        kit.transistor_counts(CASES / "kit_unclosed.cdl")
    with pytest.raises(kit.KitError, match="missing"):
        kit.transistor_counts(CASES / "absent.cdl")


def synthetic_cell(name, function):
    tree = kit.parse_function(function)
    return kit.KitCell(name, kit.drive_of(name), tuple(sorted(expr.pins_of(tree))), "Y", function, tree)


def test_nearest_cell_by_inputs_in_both_orders():
    gate = expr.parse_gate("!(a*b*c + d*e)")
    three = synthetic_cell("sg13g2_three_1", "!(A*B*C)")
    four = synthetic_cell("sg13g2_four_1", "!(A*B*C*D)")
    counts = {"sg13g2_three_1": 10, "sg13g2_four_1": 2}
    for cells in ([three, four], [four, three]):
        assert kit.nearest_cell(gate, 10, cells, counts) == "sg13g2_four_1"


def test_nearest_cell_ties_by_transistors_then_name_in_both_orders():
    gate = expr.parse_gate("!(a*b + c*d)")
    near = synthetic_cell("sg13g2_zz_1", "!(A*B*C*D)")
    far = synthetic_cell("sg13g2_aa_1", "!(A+B+C+D)")
    same = synthetic_cell("sg13g2_bb_1", "!(A*B+C*D)")
    counts = {"sg13g2_zz_1": 8, "sg13g2_aa_1": 12, "sg13g2_bb_1": 8}
    for cells in ([near, far], [far, near]):
        assert kit.nearest_cell(gate, 8, cells, counts) == "sg13g2_zz_1"
    for cells in ([near, same], [same, near]):
        assert kit.nearest_cell(gate, 8, cells, counts) == "sg13g2_bb_1"


def test_nearest_cell_skips_non_inverting_and_other_drives():
    gate = expr.parse_gate("!(a*b)")
    cells = [
        synthetic_cell("sg13g2_and2_1", "A*B"),
        synthetic_cell("sg13g2_nand2_2", "!(A*B)"),
        synthetic_cell("sg13g2_inv_1", "!A"),
    ]
    assert kit.nearest_cell(gate, 4, cells, {"sg13g2_inv_1": 2}) == "sg13g2_inv_1"
    with pytest.raises(kit.KitError, match="missing from the kit CDL"):
        kit.nearest_cell(gate, 4, cells, {})


def test_nearest_kit_cell_of_aoi32():
    gate = expr.parse_gate(AOI32)
    assert kit.nearest_cell(gate, 10, kit.kit_cells(), kit.transistor_counts()) == "sg13g2_a221oi_1"
