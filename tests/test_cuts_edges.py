import os
from pathlib import Path

import pytest

from tunedgatecells import network
from tunedgatecells.block import cuts, cuts_bench, peakfind
from tunedgatecells.block.timing import Stage, TimingPath
from tunedgatecells.expr import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cuts"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or pytest.fail("FLOW_HOME is unset, so the kit Liberty cannot be found"))
LIBERTY = str(peakfind.liberty_files(peakfind.KIT_RUN, "typ", ROOT, FLOW_HOME)[0])
CLOCK_SLEW = 0.038


@pytest.fixture(scope="module")
def library():
    return cuts.read_library(LIBERTY)


def stage(instance, cell, pins, delay=0.2, edge="v", slew=0.05, load=0.004, fanout=1):
    return instance, f"sg13g2_{cell}", *pins, slew, load, delay, edge, fanout


POSITIVE = {"sg13g2_or2_1", "sg13g2_or3_1", "sg13g2_buf_1"}


def input_edge(cell, edge):
    """The input edge that gives EDGE at the output of CELL, which is unate in every input here."""
    return edge if cell in POSITIVE else {"^": "v", "v": "^"}[edge]


def path(end, stages, clock=True):
    """A setup path from input port a through STAGES to END, a flip-flop instance or an output port."""
    time = 1.6
    rows = [Stage("input external delay", None, 1.6, time),
            Stage("a (in)", None, 0.0, time, "^", (1, 0.005, 0.0, 0.0, time))]
    for instance, cell, pin_in, pin_out, slew, load, delay, edge, fanout in stages:
        rows.append(Stage(f"{instance}/{pin_in}", cell, 0.0, time, input_edge(cell, edge), (slew, 0.0, time)))
        time = round(time + delay, 4)
        rows.append(Stage(f"{instance}/{pin_out}", cell, delay, time, edge, (fanout, load, 0.1, delay, time)))
    capture = []
    if end.startswith("r"):
        rows.append(Stage(f"{end}/D", "sg13g2_dfrbpq_1", 0.0, time, stages[-1][-2], (0.1, 0.0, time)))
        if clock:
            capture = [Stage(f"{end}/CLK", "sg13g2_dfrbpq_1", 0.0, 8.3, "^", (CLOCK_SLEW, 0.0, 8.3))]
        endpoint = end
    else:
        rows.append(Stage(f"{end} (out)", None, 0.0, time, stages[-1][-2], (0.1, 0.0, time)))
        endpoint = f"{end} (output port clocked by core_clock)"
    return TimingPath("a (input port clocked by core_clock)", endpoint, "core_clock", rows, time, time + 1.0, 1.0,
                      capture)


def rank(*paths):
    return cuts.rank(cuts.CutsReport("typ", [], "worst", cuts.PATHS, list(paths)), cuts.read_netlist(CASES / "edges.v"),
                     cuts.read_library(LIBERTY), {}, None)


def row_of(found, expression):
    return next(row for row in found["rows"] if row.function.expression == expression and row.occurrences)


OR3 = "!(e*(a + b + c + d))"
MAJORITY = "!(a*(b + c) + b*c)"


def or3_pair(first, second, load=0.004, delay=0.2):
    return [stage(first, "or3_1", ("A", "X"), delay=0.1), stage(second, "o21ai_1", ("A1", "Y"), delay=delay, load=load)]


def majority_pair(first, second, load=0.004, delay=0.2):
    return [stage(first, "or2_1", ("A", "X"), delay=0.1), stage(second, "a22oi_1", ("A1", "Y"), delay=delay, load=load)]


# next stage

def test_an_output_port_adds_nothing_on_either_edge():
    found = rank(path("y1", or3_pair("u1", "u2")))
    occurrence = row_of(found, OR3).occurrences[0]
    assert occurrence.window.following.kind == "port"
    assert (occurrence.path.next_stage, occurrence.other.next_stage) == (0.0, 0.0)
    assert (occurrence.path.edge, occurrence.other.edge) == ("v", "^")


def test_a_flip_flop_adds_its_setup_change_at_the_capture_clock_slew(library):
    found = rank(path("r12", or3_pair("u11", "u12", load=0.03)))
    occurrence = row_of(found, OR3).occurrences[0]
    assert occurrence.window.following == cuts.Following("flip-flop", "r12/D", "sg13g2_dfrbpq_1", "D", "v", 0.0,
                                                         "CLK", CLOCK_SLEW)
    for estimate in (occurrence.path, occurrence.other):
        merged = library.transition(cuts.estimate_cell(row_of(found, OR3).function, estimate.edge), estimate.edge,
                                    0.05, 0.03)
        kit = library.transition("sg13g2_o21ai_1", estimate.edge, 0.05, 0.03, "A1")
        setup = [library.setup("sg13g2_dfrbpq_1", "D", "CLK", estimate.edge, slew, CLOCK_SLEW) for slew in (merged, kit)]
        assert estimate.next_stage == pytest.approx(setup[0] - setup[1])
        assert estimate.next_stage != 0


def test_a_flip_flop_without_its_clock_pin_fails():
    with pytest.raises(cuts.CutsError, match="shows 0 clock pins of r12"):
        rank(path("r12", or3_pair("u11", "u12"), clock=False))


def test_a_next_cell_adds_its_delay_change_on_both_edges(library):
    stages = or3_pair("u3", "u4", load=0.02) + [stage("u5", "buf_1", ("A", "X"), delay=0.1, load=0.01)]
    occurrence = row_of(rank(path("r5", stages)), OR3).occurrences[0]
    assert occurrence.window.following == cuts.Following("cell", "u5/A", "sg13g2_buf_1", "A", "v", 0.01)
    merged = library.transition("sg13g2_nand2_1", "v", 0.05, 0.02)
    kit = library.transition("sg13g2_o21ai_1", "v", 0.05, 0.02, "A1")
    change = (library.delay("sg13g2_buf_1", "v", merged, 0.01, "A") - library.delay("sg13g2_buf_1", "v", kit, 0.01, "A"))
    assert occurrence.path.next_stage == pytest.approx(change)
    # the other edge: a rising window output, the buffer rising too
    merged = library.transition("sg13g2_nor4_1", "^", 0.05, 0.02)
    kit = library.transition("sg13g2_o21ai_1", "^", 0.05, 0.02, "A1")
    change = (library.delay("sg13g2_buf_1", "^", merged, 0.01, "A") - library.delay("sg13g2_buf_1", "^", kit, 0.01, "A"))
    assert occurrence.other.next_stage == pytest.approx(change)
    assert occurrence.other.next_stage > 0.01 > abs(occurrence.path.next_stage)


def test_the_other_edge_sums_the_kit_cells_liberty_delays(library):
    occurrence = row_of(rank(path("y1", or3_pair("u1", "u2", load=0.02))), OR3).occurrences[0]
    # or3_1 rises and o21ai_1 rises from A1 when the path's edges flip
    kit = (library.delay("sg13g2_or3_1", "^", 0.05, 0.004, "A") + library.delay("sg13g2_o21ai_1", "^", 0.05, 0.02, "A1"))
    assert occurrence.other.window == pytest.approx(kit)
    assert occurrence.other.merged == pytest.approx(library.delay("sg13g2_nor4_1", "^", 0.05, 0.02))
    assert occurrence.path.window == pytest.approx(0.3)
    assert occurrence.path.merged == pytest.approx(library.delay("sg13g2_nand2_1", "v", 0.05, 0.02))


# ranking

def test_a_row_that_loses_more_on_the_other_edge_is_not_ranked(library):
    merged = library.delay("sg13g2_nand2_1", "v", 0.05, 0.03)
    found = rank(path("y1", or3_pair("u1", "u2", load=0.03, delay=round(merged - 0.1 + 0.01, 4))))
    row = row_of(found, OR3)
    assert row.gain == pytest.approx(0.01, abs=1e-4)
    assert row.other < -row.gain
    assert row.loses_on_the_other_edge and found["ranked"] == []
    data = cuts.summary(found, cuts.CutsReport("typ", [], "worst", cuts.PATHS, []))
    assert [(entry["expression"], entry["why"]) for entry in data["unranked"]] == [(OR3, "loses more on the other edge")]
    assert "| loses more on the other edge |" in cuts.markdown(data, "commit 0000000, 2026-12-21")


@pytest.mark.parametrize("offset, is_ranked", [(0.0002, True), (-0.0002, False)])
def test_a_row_whose_other_edge_loses_just_less_is_ranked(offset, is_ranked):
    probe = row_of(rank(path("y1", or3_pair("u1", "u2", load=0.03))), OR3)
    assert probe.other < 0
    delay = round(0.2 - probe.gain - probe.other + offset, 4)
    row = row_of(rank(path("y1", or3_pair("u1", "u2", load=0.03, delay=delay))), OR3)
    assert row.other == pytest.approx(probe.other)
    assert row.gain + row.other == pytest.approx(offset, abs=6e-5)
    assert row.ranked == is_ranked


def test_the_next_stage_turns_a_gain_into_a_loss(library):
    # a rising window output: the merged gate's nor4_1 hands the buffer a slower edge than o21ai_1
    def stages(delay):
        return [stage("u3", "or3_1", ("A", "X"), delay=0.1), stage("u4", "o21ai_1", ("A1", "Y"), delay=delay, load=0.03,
                                                                 edge="^"),
                stage("u5", "buf_1", ("A", "X"), delay=0.1, load=0.04, edge="^")]

    term = row_of(rank(path("r5", stages(0.2))), OR3).next_stage
    assert term > 0.01
    merged = library.delay("sg13g2_nor4_1", "^", 0.05, 0.03)
    found = rank(path("r5", stages(round(merged + term / 2 - 0.1, 4))))
    row = row_of(found, OR3)
    assert row.gain + row.next_stage > 0 > row.gain
    assert found["ranked"] == []


@pytest.mark.parametrize("or3_at_port", [True, False])
def test_two_rows_that_differ_in_the_next_stage_alone_rank_the_smaller_change_first(or3_at_port):
    buffer = lambda instance: [stage(instance, "buf_1", ("A", "X"), delay=0.1, load=0.05)]
    if or3_at_port:
        paths = [path("y1", or3_pair("u1", "u2", load=0.02, delay=0.4)),
                 path("r10", majority_pair("u8", "u9", load=0.02, delay=0.4) + buffer("u10"))]
    else:
        paths = [path("r5", or3_pair("u3", "u4", load=0.02, delay=0.4) + buffer("u5")),
                 path("y6", majority_pair("u6", "u7", load=0.02, delay=0.4))]
    found = rank(*paths)
    rows = {row.function.expression: row for row in found["rows"] if row.occurrences}
    assert rows[OR3].occurrences[0].path.merged == pytest.approx(rows[MAJORITY].occurrences[0].path.merged)
    at_port, at_buffer = (OR3, MAJORITY) if or3_at_port else (MAJORITY, OR3)
    # a falling nand2_1 edge is faster than the kit cell's, so the buffer ends earlier
    assert rows[at_buffer].next_stage < 0 == rows[at_port].next_stage
    assert [row.function.expression for row in found["ranked"]] == [at_buffer, at_port]


def test_the_page_gives_the_path_gain_the_next_stage_and_the_other_edge():
    found = rank(path("y1", or3_pair("u1", "u2", delay=0.4)))
    data = cuts.summary(found, cuts.CutsReport("typ", [], "worst", cuts.PATHS, []))
    entry = data["ranked"][0]
    assert entry["ends"] == {"port": 1} and entry["next_stage"] == 0.0
    page = cuts.markdown(data, "commit 0000000, 2026-12-21")
    assert "| gain (ns) | next stage (ns) | other edge (ns) |" in page
    assert f"| {entry['gain']:.3f} | 0.000 | {entry['other']:.3f} |" in page
    assert "0 drive a next cell, 0 a flip-flop's D pin and 1 an output port" in page


# setup tables

def test_setup_by_hand_at_the_table_points(library):
    # sg13g2_dfrbpq_1 D setup_rising, read from the kit's typ Liberty: index_1 is D's slew, index_2 CLK's
    assert library.setup("sg13g2_dfrbpq_1", "D", "CLK", "^", 0.0186, 0.0186) == pytest.approx(0.112479)
    assert library.setup("sg13g2_dfrbpq_1", "D", "CLK", "v", 0.51636, 0.0186) == pytest.approx(0.291765)
    assert library.setup("sg13g2_dfrbpq_1", "D", "CLK", "^", 0.0186, 0.51636) == pytest.approx(0.0401797)
    middle = (0.112479 + 0.274294) / 2
    assert library.setup("sg13g2_dfrbpq_1", "D", "CLK", "^", (0.0186 + 0.51636) / 2, 0.0186) == pytest.approx(middle)


@pytest.mark.parametrize("case, message", [
    ("setup_missing.lib", "0 setup_rising groups"),
    ("setup_swapped.lib", "not indexed by the data pin's and then the clock's transition"),
    ("setup_garbled.lib", "unparsed numbers"),
])
def test_a_missing_or_garbled_setup_table_fails(case, message):
    library = cuts.read_library(str(CASES / case))
    with pytest.raises(InputError, match=message):
        library.setup("flop", "D", "CLK", "^", 0.1, 0.1)


def test_the_small_setup_table_by_hand():
    library = cuts.read_library(str(CASES / "setup_small.lib"))
    # halfway along both slews of the rise table 0.1, 0.05 / 0.2, 0.15
    assert library.setup("flop", "D", "CLK", "^", 0.255, 0.255) == pytest.approx(0.125)
    assert library.setup("flop", "D", "CLK", "v", 0.01, 0.5) == pytest.approx(0.05)


def test_a_next_cell_outside_the_liberty_fails(library):
    with pytest.raises(cuts.CutsError, match="cell sg13g2_nokit_1 is not in"):
        library.delay("sg13g2_nokit_1", "^", 0.05, 0.004)


# next cells and windows of other shapes

def test_a_non_unate_next_cell_takes_the_arc_of_the_paths_sense(library):
    # o21ai_1 falls and the xor2_1 rises, so the path holds B high and the xor inverts A
    stages = or3_pair("u13", "u14", load=0.01) + [stage("u15", "xor2_1", ("A", "X"), delay=0.1, load=0.01, edge="^")]
    occurrence = row_of(rank(path("r15", stages)), OR3).occurrences[0]
    slews = (library.transition("sg13g2_nand2_1", "v", 0.05, 0.01),
             library.transition("sg13g2_o21ai_1", "v", 0.05, 0.01, "A1", "^"))
    inverting = [library.delay("sg13g2_xor2_1", "^", slew, 0.01, "A", "v") for slew in slews]
    either = [library.delay("sg13g2_xor2_1", "^", slew, 0.01, "A") for slew in slews]
    assert occurrence.path.next_stage == pytest.approx(inverting[0] - inverting[1])
    assert occurrence.path.next_stage != pytest.approx(either[0] - either[1])


def test_the_bench_of_a_non_unate_next_cell_holds_it_inverting(library):
    stages = or3_pair("u13", "u14", load=0.01, delay=0.4) + [stage("u15", "xor2_1", ("A", "X"), delay=0.1, load=0.01,
                                                                   edge="^")]
    found = rank(path("r15", stages))
    setup = cuts_bench.plan(row_of(found, OR3), cuts.read_netlist(CASES / "edges.v"), library, "cut01_1")
    assert setup.next_inverting and setup.next_states == [{"B": 1}]


def test_the_next_cells_own_pin_is_read(library):
    stages = or3_pair("u20", "u21", load=0.01) + [stage("u22", "nor4_1", ("D", "Y"), delay=0.1, load=0.01, edge="^")]
    occurrence = row_of(rank(path("r22", stages)), OR3).occurrences[0]
    slews = (library.transition("sg13g2_nand2_1", "v", 0.05, 0.01),
             library.transition("sg13g2_o21ai_1", "v", 0.05, 0.01, "A1", "^"))
    on_d = [library.delay("sg13g2_nor4_1", "^", slew, 0.01, "D", "v") for slew in slews]
    slowest = [library.delay("sg13g2_nor4_1", "^", slew, 0.01, None, "v") for slew in slews]
    assert occurrence.path.next_stage == pytest.approx(on_d[0] - on_d[1])
    assert occurrence.path.next_stage != pytest.approx(slowest[0] - slowest[1])


def test_an_inner_net_on_two_pins_loses_both_pin_capacitances(library):
    stages = [stage("u16", "or2_1", ("A", "X"), delay=0.1, load=0.01, fanout=2),
              stage("u17", "a22oi_1", ("A1", "Y"), delay=0.4)]
    row = next(row for row in rank(path("r17", stages))["rows"] if row.occurrences)
    setup = cuts_bench.plan(row, cuts.read_netlist(CASES / "edges.v"), library, "cut01_1")
    pins, _, _ = cuts_bench.tables.pin_values(LIBERTY, "sg13g2_a22oi_1")
    assert setup.kit[1].nodes["A1"] == setup.kit[1].nodes["B1"] == "inner0"
    assert setup.loads["inner0"] == pytest.approx(0.01 - pins["A1"] - pins["B1"])


def test_a_window_input_outside_the_function_is_tied(library):
    stages = [stage("u18", "or2_1", ("A", "X"), delay=0.1), stage("u19", "a21oi_1", ("A1", "Y"), delay=0.2)]
    found = rank(path("r19", stages))
    row = next(row for row in found["rows"] if row.occurrences)
    assert row.function.expression == "!(a + b)" and row.occurrences[0].window.nets == ("a", "c")
    setup = cuts_bench.plan(row, cuts.read_netlist(CASES / "edges.v"), library, "cut01_1")
    assert setup.ties == ("tie0",) and setup.kit[0].nodes["B"] == "tie0"


@pytest.mark.xfail(strict=True, reason="the sp factoring does not take a common sum out of two products, so "
                                       "!((a + b)*(c + d)) gets a pull-up stack of 4 where 2 is enough")
def test_a_common_sum_is_factored_out(library):
    stages = [stage("u16", "or2_1", ("A", "X"), delay=0.1, load=0.01, fanout=2),
              stage("u17", "a22oi_1", ("A1", "Y"), delay=0.4)]
    row = next(row for row in rank(path("r17", stages))["rows"] if row.occurrences)
    assert row.function.stacks == {network.PULL_DOWN: 2, network.PULL_UP: 2} and row.function.transistors == 8
