import hashlib
import os
import shutil
from pathlib import Path

import pytest

from tunedgatecells import network
from tunedgatecells.block import cuts, peakfind, timing
from tunedgatecells.block.timing import Stage, TimingPath
from tunedgatecells.expr import InputError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "peakfind"
CASES = ROOT / "tests" / "cases" / "cuts"
REPORT = FIXTURES / "cuts_typ.txt"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or pytest.fail("FLOW_HOME is unset, so the kit Liberty cannot be found"))
LIBERTY = str(peakfind.liberty_files(peakfind.KIT_RUN, "typ", ROOT, FLOW_HOME)[0])
OUR_LIBERTY = ROOT / "views" / "lib" / "tunedgatecells_typ.lib"


@pytest.fixture(scope="module")
def library():
    return cuts.read_library(LIBERTY)


@pytest.fixture(scope="module")
def cases():
    return cuts.read_netlist(CASES / "windows.v")


@pytest.fixture(scope="module")
def own():
    return cuts.ours(ROOT)


def stage(instance, cell, pins, delay=0.2, edge="v", slew=0.05, load=0.004, fanout=1):
    return (instance, f"sg13g2_{cell}", *pins, slew, load, fanout, delay, edge)


POSITIVE = {f"sg13g2_{name}" for name in ("and2_1", "and3_1", "and4_1", "or2_1", "or3_1", "or4_1", "a21o_1", "buf_1")}


def input_edge(cell, edge):
    """The input edge that gives EDGE at the output of CELL, which is unate in every input here."""
    return edge if cell in POSITIVE else {"^": "v", "v": "^"}[edge]


def path(endpoint, stages, slack=1.0, start="a"):
    """A setup path from input port START through STAGES to ENDPOINT/D, as the report reader gives it."""
    time = 1.6
    rows = [Stage("input external delay", None, 1.6, time),
            Stage(f"{start} (in)", None, 0.0, time, "^", (1, 0.005, 0.0, 0.0, time))]
    for instance, cell, pin_in, pin_out, slew, load, fanout, delay, edge in stages:
        rows.append(Stage(f"{instance}/{pin_in}", cell, 0.0, time, input_edge(cell, edge), (slew, 0.0, time)))
        time = round(time + delay, 4)
        rows.append(Stage(f"{instance}/{pin_out}", cell, delay, time, edge, (fanout, load, 0.1, delay, time)))
    rows.append(Stage(f"{endpoint}/D", "sg13g2_dfrbpq_1", 0.0, time, "v", (0.1, 0.0, time)))
    capture = [Stage(f"{endpoint}/CLK", "sg13g2_dfrbpq_1", 0.0, 8.3, "^", (0.038, 0.0, 8.3))]
    return TimingPath(f"{start} (input port clocked by core_clock)", endpoint, "core_clock", rows, time,
                      time + slack, slack, capture)


def report_of(*paths, mode="worst"):
    return cuts.CutsReport("typ", [LIBERTY], mode, cuts.PATHS, list(paths))


def windows(netlist, library, *stages):
    return cuts.windows_of(path("r0", stages), netlist, library)


def only_window(netlist, library, *stages):
    found = [window for window in windows(netlist, library, *stages) if len(window.stages) == len(stages)]
    assert len(found) == 1
    return found[0]


def function_of(window, library, own):
    count = len(window.nets)
    key = (count, cuts.canonical(window.table, count)[0]) if count <= cuts.MAX_INPUTS else (count, window.table)
    return cuts.classify(*key, library, own)


OR3_O21AI = (stage("u1", "or3_1", ("A", "X")), stage("u2", "o21ai_1", ("A1", "Y")))


# functions of windows

def test_or3_into_o21ai_by_hand(cases, library, own):
    window = only_window(cases, library, *OR3_O21AI)
    assert window.nets == ("a", "b", "c", "d", "e")
    # !((a + b + c + d)*e), a on bit 0: low only where e = 1 and one of a to d is 1
    hand = 0
    for vector in range(32):
        a, b, c, d, e = (vector >> index & 1 for index in range(5))
        hand |= (0 if (a or b or c or d) and e else 1) << vector
    assert window.table == hand
    assert bin(hand).count("1") == 17
    function = function_of(window, library, own)
    assert (function.kind, function.expression) == ("new", "!(e*(a + b + c + d))")
    assert function.stacks == {network.PULL_DOWN: 2, network.PULL_UP: 4}
    assert function.transistors == 10


def test_one_net_on_two_pins_is_one_input(cases, library, own):
    window = only_window(cases, library, stage("u3", "or2_1", ("A", "X")), stage("u4", "a22oi_1", ("A1", "Y")))
    assert sorted(window.nets) == ["a", "b", "c"]
    function = function_of(window, library, own)
    majority = [(a + b + c) >= 2 for c in (0, 1) for b in (0, 1) for a in (0, 1)]
    assert function.count == 3 and function.table == sum((not value) << index for index, value in enumerate(majority))
    assert (function.kind, function.expression) == ("new", "!(a*(b + c) + b*c)")


def test_xnor_into_nand_is_binate_and_refused(cases, library, own):
    window = only_window(cases, library, stage("u5", "xnor2_1", ("A", "Y")), stage("u6", "nand2_1", ("A", "Y")))
    function = function_of(window, library, own)
    assert (function.kind, function.reason) == ("refused", "binate in an input")


def test_and2_into_nand2_is_the_kits_nand3(cases, library, own):
    window = only_window(cases, library, stage("u7", "and2_1", ("A", "X")), stage("u8", "nand2_1", ("A", "Y")))
    function = function_of(window, library, own)
    assert (function.kind, function.cell, function.expression) == ("kit", "sg13g2_nand3_1", "!(a*b*c)")
    assert function.stacks == {}


def test_and2_into_a22oi_is_our_aoi32(cases, library, own):
    window = only_window(cases, library, stage("u27", "and2_1", ("A", "X")), stage("u28", "a22oi_1", ("A1", "Y")))
    function = function_of(window, library, own)
    assert (function.kind, function.cell) == ("library", "aoi32_1")


def test_an_inner_net_with_another_sink_is_apart(cases, library, own):
    window = only_window(cases, library, stage("u9", "and2_1", ("A", "X"), fanout=2),
                         stage("u10", "nand2_1", ("A", "Y")))
    assert window.apart == ["u11/A"]
    kept = only_window(cases, library, stage("u7", "and2_1", ("A", "X")), stage("u8", "nand2_1", ("A", "Y")))
    assert kept.apart == []


@pytest.mark.parametrize("first, second, inputs, kind", [
    (("u12", "and4_1"), ("u13", "nor4_1"), 7, "refused"),
    (("u14", "and3_1"), ("u15", "nor4_1"), 6, "new"),
])
def test_seven_inputs_are_refused_and_six_kept(cases, library, own, first, second, inputs, kind):
    window = only_window(cases, library, stage(*first, ("A", "X")), stage(*second, ("A", "Y")))
    function = function_of(window, library, own)
    assert (len(window.nets), function.kind) == (inputs, kind)
    if kind == "refused":
        assert function.reason == "7 inputs, more than 6"
    else:
        assert function.stacks == {network.PULL_DOWN: 3, network.PULL_UP: 4}


@pytest.mark.parametrize("first, second, stacks, reason", [
    (("u16", "and4_1"), ("u17", "nand2_1"), (5, 1), "a stack of 5 in the pull-down, more than 4"),
    (("u29", "or4_1"), ("u30", "nor2_1"), (1, 5), "a stack of 5 in the pull-up, more than 4"),
    (("u18", "and4_1"), ("u19", "nor2_1"), (4, 2), None),
])
def test_a_five_high_stack_is_refused_and_four_kept(cases, library, own, first, second, stacks, reason):
    window = only_window(cases, library, stage(*first, ("A", "X")), stage(*second, ("A", "Y")))
    function = function_of(window, library, own)
    assert function.stacks == {network.PULL_DOWN: stacks[0], network.PULL_UP: stacks[1]}
    assert (function.kind, function.reason) == ("refused" if reason else "new", reason)


def test_three_logic_stages_give_three_windows(cases, library):
    found = windows(cases, library, stage("u24", "and2_1", ("A", "X")), stage("u25", "or2_1", ("A", "X")),
                    stage("u26", "nand2_1", ("A", "Y")))
    assert [[stage.instance for stage in window.stages] for window in found] == [
        ["u24", "u25"], ["u25", "u26"], ["u24", "u25", "u26"]]
    assert cuts.expression_of(cuts.gate_of(found[2].table, 4)) == "!(d*(a*b + c))"


def test_an_inverter_bounds_a_window(cases, library):
    found = windows(cases, library, stage("u9", "and2_1", ("A", "X"), fanout=2), stage("u11", "inv_1", ("A", "Y")))
    assert found == []


# ranking

def ranked(found):
    return [(row.function.expression, row.endpoints, round(row.gain, 4)) for row in found["ranked"]]


def test_or4_into_nand2_at_39_fF_has_no_gain(cases, library, own):
    # a falling or4_1 output and a rising nand2_1 output; 0.2105 and 0.1487 ns are the kit Liberty's delays of
    # or4_1 falling into 4.3 fF and nand2_1 rising into 39 fF
    pair = path("r11", [stage("u20", "or4_1", ("A", "X"), delay=0.2105, edge="v", slew=0.0525),
                        stage("u21", "nand2_1", ("A", "Y"), delay=0.1487, edge="^", load=0.039)])
    found = cuts.rank(report_of(pair), cases, library, own, None)
    assert found["ranked"] == []
    row = next(row for row in found["rows"] if row.occurrences)
    estimate = library.delay("sg13g2_nor4_1", "^", 0.0525, 0.039)
    assert 0.5 < estimate < 0.65
    # the path ends at r11/D, so the next stage is the flip-flop's setup at the nor4_1's slower rising slew
    slews = (library.transition("sg13g2_nor4_1", "^", 0.0525, 0.039),
             library.transition("sg13g2_nand2_1", "^", 0.05, 0.039, "A"))
    setup = [library.setup("sg13g2_dfrbpq_1", "D", "CLK", "^", slew, 0.038) for slew in slews]
    assert slews[0] > slews[1] and setup[0] - setup[1] > 0.1
    assert row.next_stage == pytest.approx(setup[0] - setup[1])
    assert row.gain == pytest.approx(0.2105 + 0.1487 - estimate - (setup[0] - setup[1]))
    assert row.occurrences[0].estimated_with == "nor4_1 rise"
    data = cuts.summary(found, report_of(pair))
    assert [entry["expression"] for entry in data["unranked"]] == ["!(e*(a + b + c + d))"]


@pytest.mark.parametrize("delays, order", [
    ((0.9, 0.6), ["!(e*(a + b + c + d))", "!(a*b*c + d + e + f)"]),
    ((0.6, 0.9), ["!(a*b*c + d + e + f)", "!(e*(a + b + c + d))"]),
])
def test_unequal_gains_rank_the_larger_first(cases, library, own, delays, order):
    first = path("r1", [stage("u1", "or3_1", ("A", "X"), delay=delays[0] / 2),
                        stage("u2", "o21ai_1", ("A1", "Y"), delay=delays[0] / 2)])
    second = path("r8", [stage("u14", "and3_1", ("A", "X"), delay=delays[1] / 2, edge="^"),
                         stage("u15", "nor4_1", ("A", "Y"), delay=delays[1] / 2)])
    found = cuts.rank(report_of(first, second), cases, library, own, None)
    assert [entry[0] for entry in ranked(found)] == order


def test_permuted_functions_are_one_row(cases, library, own):
    first = path("r1", list(OR3_O21AI))
    second = path("r12", [stage("u22", "or3_1", ("C", "X")), stage("u23", "o21ai_1", ("A2", "Y"))])
    found = cuts.rank(report_of(first, second), cases, library, own, None)
    rows = [row for row in found["rows"] if row.occurrences]
    assert len(rows) == 1 and rows[0].endpoints == 2
    assert {window.window.nets for window in rows[0].occurrences} == {("a", "b", "c", "d", "e"), ("d", "e", "a", "b", "c")}


@pytest.mark.parametrize("gains", [(0.05, 0.02), (0.02, 0.05)])
def test_an_endpoint_counts_its_best_window(gains):
    def occurrence(gain):
        window = cuts.Window("r1", (cuts.CellStage("u", "c", "A", "Y", 0, 0, 1, 0, "v", 1.0, 1.1 + gain, "^"),), (),
                             0, [], cuts.Following("port", "y"))
        return cuts.Occurrence(window, cuts.EdgeEstimate("v", window.delay, 0.1, 0.0, 0.05, 0.05),
                               cuts.EdgeEstimate("^", 0.2, 0.1, 0.0, 0.05, 0.05), "nand2_1 fall")

    row = cuts.Row(cuts.Function(2, 0, "new"), [occurrence(gain) for gain in gains])
    assert row.endpoints == 1 and row.gain == pytest.approx(0.05)


@pytest.mark.parametrize("offset, is_ranked", [(-0.0002, False), (0.0002, True)])
def test_a_gain_just_past_zero_is_ranked(cases, library, own, offset, is_ranked):
    # nand2_1's slowest fall at 0.05 ns and 4 fF and the flip-flop's setup change are the estimate; the window is
    # 0.2 ps faster or slower
    estimate = library.delay("sg13g2_nand2_1", "v", 0.05, 0.004)
    probe = path("r1", [stage("u1", "or3_1", ("A", "X"), delay=0.02), stage("u2", "o21ai_1", ("A1", "Y"))])
    setup = next(row for row in cuts.rank(report_of(probe), cases, library, own, None)["rows"] if row.occurrences)
    window = path("r1", [stage("u1", "or3_1", ("A", "X"), delay=0.02),
                         stage("u2", "o21ai_1", ("A1", "Y"),
                               delay=round(estimate + setup.next_stage + offset - 0.02, 4))])
    found = cuts.rank(report_of(window), cases, library, own, None)
    assert bool(found["ranked"]) == is_ranked
    row = next(row for row in found["rows"] if row.occurrences)
    assert row.gain == pytest.approx(offset, abs=6e-5)


def test_kit_and_library_rows_are_estimated_with_their_own_cell(cases, library, own):
    kit_row = path("r4", [stage("u7", "and2_1", ("A", "X")), stage("u8", "nand2_1", ("A", "Y"))])
    ours = path("r14", [stage("u27", "and2_1", ("A", "X"), edge="^"), stage("u28", "a22oi_1", ("A1", "Y"))])
    found = cuts.rank(report_of(kit_row, ours), cases, library, own, cuts.read_library(str(OUR_LIBERTY)))
    data = cuts.summary(found, report_of(kit_row, ours))
    assert data["ranked"] == [] and data["unranked"] == []
    assert {(entry["cell"], entry["estimated_with"][0]) for entry in data["has_it"]} == {
        ("nand3_1", "nand3_1 fall"), ("aoi32_1", "aoi32_1 fall")}
    page = cuts.markdown(data, "commit 0000000, 2026-12-20")
    assert "## Functions that the kit or our library has" in page and "| !(a*b*c) | nand3_1 | and2_1 → nand2_1 | 1 |" in page
    with pytest.raises(cuts.CutsError, match="our Liberty is needed for aoi32_1"):
        cuts.rank(report_of(ours), cases, library, own, None)


# the kit run's paths

def test_fixture_paths_rank_the_wide_or_into_o21ai_first(library, own):
    report = cuts.read_report(REPORT)
    assert (report.mode, len(report.paths), report.paths[0].slack) == ("worst", 4, 0.5988)
    found = cuts.rank(report, cuts.read_netlist(FIXTURES / "kit_cuts.v"), library, own, None)
    data = cuts.summary(found, report)
    # rows count the reported endpoints although none fails
    assert [(entry["expression"], entry["endpoints"], entry["chains"]) for entry in data["ranked"]] == [
        ("!(e*(a + b + c + d))", 2, ["or3_1 → o21ai_1"]), ("!(d*(a*b + c) + e)", 1, ["a21o_1 → a21oi_2"])]
    assert [entry["expression"] for entry in data["unranked"]] == ["!(a*b*c + d + e + f)"]
    assert [entry["expression"] for entry in data["apart"]] == ["!(a*b*c*d + e + f)"]


def test_fixture_gain_by_hand(library, own):
    # index[0]: _3535_/C at 3.6208 ns to _3540_/Y falling at 3.8248 ns, input slew 0.1138 ns, load 0.0137 pF
    window_delay = 3.8248 - 3.6208
    # nand2_1 cell_fall between slews 0.0966 and 0.174 ns and loads 0.001 and 0.0234 pF, from the kit's typ Liberty
    load_share = (0.0137 - 0.001) / (0.0234 - 0.001)
    slew_share = (0.1138 - 0.0966) / (0.174 - 0.0966)

    def bilinear(low_low, low_high, high_low, high_high):
        low = low_low + load_share * (low_high - low_low)
        high = high_low + load_share * (high_high - high_low)
        return low + slew_share * (high - low)

    from_a = bilinear(0.0529312, 0.165599, 0.0657727, 0.201198)
    from_b = bilinear(0.0596944, 0.16506, 0.0739712, 0.196359)
    hand = window_delay - max(from_a, from_b)
    assert hand == pytest.approx(0.0793, abs=1e-4)

    # the next stage, _3620_/A of a nor4_2 rising into 47.0 fF: nand2_1's fall_transition from A (the slower
    # pin) against o21ai_1's from A2 at its input slew of 0.0300 ns
    merged_slew = bilinear(0.0343447, 0.146448, 0.0467113, 0.163075)
    slew_share = (0.0300 - 0.0186) / (0.0966 - 0.0186)
    kit_slew = (0.0188672 + load_share * (0.142381 - 0.0188672)) * (1 - slew_share) + slew_share * (
        0.0277319 + load_share * (0.1458 - 0.0277319))
    nor4_share = (0.047 - 0.0468) / (0.078 - 0.0468)

    def nor4_rise(slew, rows):
        share = (slew - rows[0][0]) / (rows[1][0] - rows[0][0])
        at = [low + nor4_share * (high - low) for _, low, high in rows]
        return at[0] + share * (at[1] - at[0])

    next_stage = (nor4_rise(merged_slew, [(0.0966, 0.41212, 0.597162), (0.174, 0.431654, 0.616906)])
                  - nor4_rise(kit_slew, [(0.0186, 0.386114, 0.570494), (0.0966, 0.41212, 0.597162)]))
    assert next_stage == pytest.approx(0.0034, abs=1e-4)
    report = cuts.read_report(REPORT)
    found = cuts.rank(report, cuts.read_netlist(FIXTURES / "kit_cuts.v"), library, own, None)
    best = found["ranked"][0].best()["index[0]$_DFF_PN0_"]
    assert best.path.next_stage == pytest.approx(next_stage, abs=1e-6)
    assert best.gain == pytest.approx(hand - next_stage, abs=1e-6)
    assert best.estimated_with == "nand2_1 fall"
    assert abs(window_delay - library.delay("sg13g2_nand2_1", "^", 0.1138, 0.0137) - hand) > 0.015


def test_failing_report_reads_only_negative_slack():
    report = cuts.read_report(FIXTURES / "cuts_slow.txt")
    assert report.mode == "failing" and [path.slack for path in report.paths] == [-3.7512, -3.6382]


# bad inputs

def edited(tmp_path, old, new, source=REPORT):
    text = source.read_text()
    assert old in text, old
    target = tmp_path / source.name
    target.write_text(text.replace(old, new, 1))
    return target


def one_line_failure(path, **keywords):
    with pytest.raises(timing.TimingError) as raised:
        cuts.read_report(path, **keywords)
    assert "\n" not in str(raised.value)
    return str(raised.value)


def test_missing_report_fails(tmp_path):
    assert "cannot read the cuts timing report" in one_line_failure(tmp_path / "cuts_typ.txt")


def test_cut_report_fails(tmp_path):
    lines = REPORT.read_text().splitlines(keepends=True)
    target = tmp_path / "cut.txt"
    target.write_text("".join(lines[:len(lines) // 2]))
    assert "is cut off" in one_line_failure(target)


def test_garbled_report_fails(tmp_path):
    assert "unparsed" in one_line_failure(edited(tmp_path, "0.0525    0.0002    0.6518 v", "0.0525    0.0002    0.6x18 v"))


def test_report_without_end_line_fails(tmp_path):
    assert "cut off before its end line" in one_line_failure(edited(tmp_path, "peakfind end\n", ""))


@pytest.mark.parametrize("old, new, message", [
    ("worst 4 of at most 200", "worst 5 of at most 200", "says 5 paths and holds 4"),
    ("worst 4 of at most 200", "worst 4 of at most 199", "asked for at most 199 paths"),
    ("worst 4 of at most 200", "failing 4 of at most 200", "a path of slack 0.5988"),
    ("peakfind cuts worst 4 of at most 200\n", "", "a path before the path count"),
])
def test_a_path_count_that_disagrees_fails(tmp_path, old, new, message):
    assert message in one_line_failure(edited(tmp_path, old, new))


def test_more_paths_than_the_limit_fail(tmp_path):
    assert "asked for at most 200 paths, the cuts read 3" in one_line_failure(REPORT, limit=3)
    target = edited(tmp_path, "worst 4 of at most 200", "worst 4 of at most 3")
    assert "says 4 paths and holds 4, at most 3" in one_line_failure(target, limit=3)


def test_a_positive_slack_in_a_failing_report_fails(tmp_path):
    source = FIXTURES / "cuts_slow.txt"
    target = edited(tmp_path, "peakfind cuts failing 2", "peakfind cuts worst 2", source)
    assert "a path of slack -3.7512" in one_line_failure(target)


def test_a_netlist_that_disagrees_with_the_report_fails(tmp_path, library, own):
    netlist = edited(tmp_path, ".X(_0592_));", ".X(_0592_));\n sg13g2_inv_1 extra (.A(_0592_), .Y(spare));",
                     FIXTURES / "kit_cuts.v")
    report = cuts.read_report(REPORT)
    with pytest.raises(cuts.CutsError, match="sinks in the netlist and fanout"):
        cuts.rank(report, cuts.read_netlist(netlist), library, own, None)


@pytest.mark.parametrize("text, message", [
    ("module m (a);\n input a;\n sg13g2_inv_1 u1 (.A(a) .Y(b));\nendmodule\n", "unparsed net of u1.A"),
    ("module m (a);\n input a;\n sg13g2_inv_1 u1 (.A(a), .Y(b));\n", "1 modules and 0 endmodule"),
    ("module m (a, y);\n input a;\n output wire y;\n sg13g2_inv_1 u1 (.A(a), .Y(y));\nendmodule\n",
     "unparsed output declaration"),
    ("", "0 modules"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    target = tmp_path / "bad.v"
    target.write_text(text)
    with pytest.raises(cuts.CutsError, match=message):
        cuts.read_netlist(target)


def test_netlist_ports_buses_and_open_pins(tmp_path):
    target = tmp_path / "ports.v"
    target.write_text("module m (a, y, z);\n input a;\n output [1:0] y, z;\n sg13g2_inv_1 u1 (.A(a), .Y());\n"
                      " sg13g2_inv_1 \\u2[0]  (.A(a), .Y(y[1]));\nendmodule\n")
    netlist = cuts.read_netlist(target)
    assert netlist.outputs == {"y[0]", "y[1]", "z[0]", "z[1]"}
    assert netlist.instances == {"u1": ("sg13g2_inv_1", {"A": "a", "Y": ""}),
                                 "u2[0]": ("sg13g2_inv_1", {"A": "a", "Y": "y[1]"})}


def test_a_liberty_in_other_units_fails(tmp_path):
    target = tmp_path / "ps.lib"
    target.write_text('library (ps) {\n  time_unit : "1ps";\n  capacitive_load_unit (1,pf);\n}\n')
    with pytest.raises(cuts.CutsError, match="time_unit is 1ps"):
        cuts.read_library(str(target))


# scratch cells

def cells_digest():
    digest = hashlib.sha256()
    for path in sorted((ROOT / "cells").iterdir()):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def test_scratch_runs_leave_cells_unchanged(tmp_path, cases, library, own):
    before = cells_digest()
    found = cuts.rank(report_of(path("r1", list(OR3_O21AI), slack=1.0)), cases, library, own, None)
    folder = tmp_path / "cuts"
    results = cuts.scratch(found["ranked"], ROOT, folder, 1)
    assert cells_digest() == before
    assert results == [{"name": "cut01_1", "transistors": 10,
                        "stacks": {network.PULL_DOWN: 2, network.PULL_UP: 4}, "sites": results[0]["sites"],
                        "refusal": None, "generator": "klayout"}]
    assert results[0]["sites"] > 0
    assert (folder / "cells" / "cut01_1.toml").is_file() and not (ROOT / "cells" / "cut01_1.toml").exists()


def test_a_scratch_refusal_is_reported_and_a_differing_network_stops(tmp_path):
    kit_function = cuts.Row(cuts.Function(2, 0b0111, "new", expression="!(a*b)", transistors=4,
                                          stacks={network.PULL_DOWN: 2, network.PULL_UP: 1}))
    results = cuts.scratch([kit_function], ROOT, tmp_path / "refused", 1)
    assert results[0]["refusal"] == ("net: tunedgatecells net: the kit already has this function at drive 1: "
                                     "sg13g2_nand2_1")
    wrong = cuts.Row(cuts.Function(5, 0, "new", expression="!(e*(a + b + c + d))", transistors=10,
                                   stacks={network.PULL_DOWN: 2, network.PULL_UP: 3}))
    with pytest.raises(cuts.CutsError, match="cut01_1: net gives 10 transistors and stacks"):
        cuts.scratch([wrong], ROOT, tmp_path / "differs", 1)


def test_markdown_names_the_run_and_the_estimate(cases, library, own):
    report = report_of(path("r1", list(OR3_O21AI), slack=1.0))
    found = cuts.rank(report, cases, library, own, None)
    page = cuts.markdown(cuts.summary(found, report), "commit 0000000, 2026-12-20")
    assert page.splitlines()[0].startswith("<!-- Generated by tunedgatecells block peakfind")
    assert "Run: commit 0000000, 2026-12-20." in page and "| 1 | !(e*(a + b + c + d)) | or3_1 → o21ai_1 | 1 |" in page
    assert cuts.top_lines(cuts.summary(found, report))[0].startswith("1. !(e*(a + b + c + d)): 1 endpoint, gain")


@pytest.mark.parametrize("text, reason", [
    ('expression = "!(a*b + c)"\nstyle = "sp"\n', "drive is missing"),
    ('expression = "!(a*b + c)\n', "is not valid TOML"),
])
def test_a_garbled_cell_source_fails(tmp_path, text, reason):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "aoi21x_1.toml").write_text(text)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tunedgatecells.toml").write_text('[library]\ncells = ["aoi21x_1"]\n')
    with pytest.raises(InputError, match=reason):
        cuts.ours(tmp_path)


def test_ours_holds_the_signed_off_cells_only(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tunedgatecells.toml").write_text('[library]\ncells = ["aoi32_1"]\n')
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    assert list(cuts.ours(tmp_path)) == ["aoi32_1"]
    (tmp_path / "signoff" / "tunedgatecells.toml").unlink()
    with pytest.raises(InputError, match="cannot read \\[library\\] cells"):
        cuts.ours(tmp_path)
