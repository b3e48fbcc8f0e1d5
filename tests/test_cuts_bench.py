import copy
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tunedgatecells.block import cuts, cuts_bench, peakfind
from tunedgatecells.expr import InputError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "peakfind"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or pytest.fail("FLOW_HOME is unset, so the kit Liberty cannot be found"))
LIBERTY = str(peakfind.liberty_files(peakfind.KIT_RUN, "typ", ROOT, FLOW_HOME)[0])
RUN = json.loads((FIXTURES / "bench.json").read_text())


@pytest.fixture(scope="module")
def library():
    return cuts.read_library(LIBERTY)


@pytest.fixture(scope="module")
def ranked(library):
    report = cuts.read_report(FIXTURES / "cuts_typ.txt")
    netlist = cuts.read_netlist(FIXTURES / "kit_cuts.v")
    return cuts.rank(report, netlist, library, {}, None), netlist


# the comparison's arithmetic

def compare(estimate, simulated=None):
    return cuts_bench.compare(estimate, simulated or RUN["simulated"], RUN["following"])


def test_the_recorded_run_compares_as_recorded():
    assert compare(RUN["estimate"]) == RUN["rows"]
    assert RUN["agrees"] == all(row["agrees"] for row in RUN["rows"])


def test_the_path_edge_gain_by_hand():
    estimate = RUN["estimate"]["path"]
    simulated = RUN["simulated"][estimate["edge"]]
    kit = simulated["kit"]["window"] + simulated["kit"]["next"]
    merged = simulated["merged"]["window"] + simulated["merged"]["next"]
    row = next(row for row in RUN["rows"] if (row["edge"], row["figure"]) == ("path", "gain"))
    assert row["simulated"] == pytest.approx(kit - merged, abs=1e-4)
    assert row["estimate"] == pytest.approx(estimate["window"] - estimate["merged"] - estimate["next_stage"], abs=1e-4)


def estimate_from_simulation(factor):
    """An estimate whose every figure is FACTOR times the simulated one."""
    found = {}
    for which, guess in RUN["estimate"].items():
        kit, merged = RUN["simulated"][guess["edge"]]["kit"], RUN["simulated"][guess["edge"]]["merged"]
        found[which] = {"edge": guess["edge"], "window": factor * kit["window"], "merged": factor * merged["window"],
                        "next_stage": factor * (merged["next"] - kit["next"]), "window_slew": factor * kit["slew"],
                        "merged_slew": factor * merged["slew"]}
    return found


@pytest.mark.parametrize("factor, seen", [(1.0, None), (2.0, cuts.ABSOLUTE_NS / (1 - cuts.RELATIVE)),
                                          (0.5, cuts.ABSOLUTE_NS / (0.5 - cuts.RELATIVE))])
def test_an_estimate_off_by_a_factor_of_two_disagrees(factor, seen):
    # a factor of 2 either way shows in every figure above SEEN, and in the slews behind a smaller term
    rows = compare(estimate_from_simulation(factor))
    assert [row["simulated"] for row in rows] == [row["simulated"] for row in RUN["rows"]]
    if seen is None:
        assert all(row["agrees"] for row in rows)
        return
    expected = {row["key"] for row in rows if abs(row["simulated"]) > seen}
    assert {"path_kit_slew", "path_merged_slew", "other_kit_slew", "other_merged_slew"} <= expected
    assert expected == {row["key"] for row in rows if not row["agrees"]}


def test_a_swapped_edge_disagrees():
    path, other = RUN["estimate"]["path"], RUN["estimate"]["other"]
    swapped = {"path": {**other, "edge": path["edge"]}, "other": {**path, "edge": other["edge"]}}
    rows = compare(swapped)
    agreeing = {row["key"] for row in RUN["rows"] if row["agrees"]}
    slews = {"path_kit_slew", "path_merged_slew", "other_kit_slew", "other_merged_slew"}
    assert slews <= agreeing
    assert all(not row["agrees"] for row in rows if row["key"] in slews)


def test_the_rows_name_their_figures_and_a_port_has_no_next_stage_row():
    assert [row["key"] for row in RUN["rows"]][:4] == ["path_gain", "path_next_stage", "path_kit_slew",
                                                       "path_merged_slew"]
    at_port = cuts_bench.compare(RUN["estimate"], RUN["simulated"], "port")
    assert [row["key"] for row in at_port if row["edge"] == "path"] == ["path_gain", "path_kit_slew", "path_merged_slew"]
    at_flip_flop = cuts_bench.compare(RUN["estimate"], RUN["simulated"], "flip-flop")
    assert "path_setup_change" in [row["key"] for row in at_flip_flop]


@pytest.mark.parametrize("estimate, agrees", [(0.1 * 1.35 + 0.003 - 1e-6, True), (0.1 * 1.35 + 0.003 + 1e-6, False),
                                              (0.1 * 0.65 - 0.003 + 1e-6, True), (0.1 * 0.65 - 0.003 - 1e-6, False)])
def test_the_limit_on_both_sides(estimate, agrees):
    assert cuts_bench.agrees(estimate, 0.1) == agrees


def test_a_missing_simulated_edge_fails():
    simulated = {edge: figures for edge, figures in RUN["simulated"].items() if edge == RUN["estimate"]["path"]["edge"]}
    with pytest.raises(cuts_bench.BenchError, match="no simulated figures for the other edge"):
        compare(RUN["estimate"], simulated)


@pytest.mark.parametrize("text, message", [
    ("result 0 1e-10 2e-10\n", "state 0 was not measured"),
    ("result 0 1e-10 2e-10 1e30\n", "state 0 was not measured"),
    ("result 0 1e-10 x 3e-11\n", "unparsed ngspice line"),
    ("", "printed no result for case 0"),
])
def test_garbled_or_missing_ngspice_figures_fail(tmp_path, text, message):
    with pytest.raises(InputError, match=message):
        cuts_bench.read_figures(text, 1, tmp_path)


# the bench of the committed cuts fixtures' rank-1 window

def test_the_plan_wires_the_window_as_the_netlist_does(ranked, library):
    found, netlist = ranked
    setup = cuts_bench.plan(found["ranked"][0], netlist, library, "cut01_1")
    assert setup.endpoint == "peak[6]$_DFF_PN0_" and setup.expression == "!(e*(a + b + c + d))"
    assert [(instance.name, instance.cell) for instance in setup.kit] == [("_3535_", "sg13g2_or3_1"),
                                                                         ("_3540_", "sg13g2_o21ai_1")]
    assert setup.kit[1].nodes["Y"] == "out" and setup.kit[0].nodes["X"] == setup.kit[1].nodes["A2"] == "inner0"
    assert setup.merged.nodes["Y"] == "out" and sorted(setup.merged.nodes) == ["A", "B", "C", "D", "E", "Y"]
    assert setup.next_cell.cell == "sg13g2_nor4_2" and setup.next_states == [{"B": 0, "C": 0, "D": 0}]
    assert setup.next_inverting and setup.ties == ()
    pins, _, _ = cuts_bench.tables.pin_values(LIBERTY, "sg13g2_nor4_2")
    window = found["ranked"][0].best()["peak[6]$_DFF_PN0_"].window
    assert setup.loads["out"] == pytest.approx(window.stages[-1].load - pins["A"])
    assert setup.loads["next"] == pytest.approx(window.following.load)
    o21ai, _, _ = cuts_bench.tables.pin_values(LIBERTY, "sg13g2_o21ai_1")
    assert setup.loads["inner0"] == pytest.approx(window.stages[0].load - o21ai["A2"])
    # the path's input switches !(e*(a + b + c + d)) only when e is 1 and the other three or-inputs are 0
    others = [node for node in setup.inputs if node != setup.path_input]
    assert len(setup.window_states()) == 1 and all(setup.window_states()[0][node] == (node == setup.merged.nodes["E"])
                                                   for node in others)
    assert setup.states() == [{**setup.window_states()[0], "side_b": 0, "side_c": 0, "side_d": 0}]


def test_the_merged_gate_in_a_pin_order_that_breaks_the_function_fails(ranked, library, monkeypatch):
    found, netlist = ranked
    monkeypatch.setattr(cuts, "permuted", lambda table, count, order: table ^ 1)
    with pytest.raises(cuts_bench.BenchError, match="does not give the window's function"):
        cuts_bench.plan(found["ranked"][0], netlist, library, "cut01_1")


def test_the_deck_measures_the_last_crossings(ranked, library, tmp_path):
    found, netlist = ranked
    setup = cuts_bench.plan(found["ranked"][0], netlist, library, "cut01_1")
    netlists = {cell: tmp_path / f"{cell}.spice" for cell in setup.cells}
    for cell, path in netlists.items():
        ports = "Y A B C D E" if cell == "cut01_1" else {"sg13g2_or3_1": "X A B C", "sg13g2_o21ai_1": "Y A1 A2 B1",
                                                         "sg13g2_nor4_2": "Y A B C D"}[cell]
        path.write_text(f".subckt {cell} {ports} VDD VSS\n.ends\n")
    text = cuts_bench.deck(setup, "kit", True, netlists)
    assert ".lib cornerMOSlv.lib mos_tt" in text and "sg13g2_or3_1" in text and "cut01_1" not in text.split(".control")[0]
    assert f"trig v({setup.path_input}) val=0.6 rise=1 targ v(out) val=0.6 fall=last" in text
    assert "trig v(out) val=0.6 fall=last targ v(next) val=0.6 rise=last" in text
    merged = cuts_bench.deck(setup, "merged", False, netlists)
    assert "X_3535_" not in merged and "Xcut01_1 out" in merged
    assert f"val=0.6 fall=1 targ v(out) val=0.6 rise=last" in merged
    netlists["sg13g2_nor4_2"].write_text(".subckt sg13g2_nor4_2 Y A B C D VNW VDD VSS\n.ends\n")
    with pytest.raises(cuts_bench.BenchError, match="port VNW of sg13g2_nor4_2 is not connected"):
        cuts_bench.deck(setup, "kit", True, netlists)
    netlists["sg13g2_nor4_2"].unlink()
    with pytest.raises(cuts_bench.BenchError, match="is missing"):
        cuts_bench.deck(setup, "kit", True, netlists)


def test_the_bench_runs_and_the_kit_cells_follow_the_timing_report(ranked, library):
    # the kit cells' simulated window on the path edge against the report's, which a swapped edge would miss by half
    found, netlist = ranked
    inside = ROOT / "build" / "tests" / "cuts_bench"
    shutil.rmtree(inside, ignore_errors=True)
    scratch = inside / "scratch"
    scratch.mkdir(parents=True)
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PYTHONHASHSEED": "0"}
    for words in (["net", "!(e*(a + b + c + d))", "--name", "cut01_1", "--style", "sp"], ["layout", "cut01_1"]):
        done = subprocess.run([sys.executable, "-m", "tunedgatecells", *words], cwd=scratch, env=environment,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    result = cuts_bench.run(found["ranked"][0], netlist, library, ROOT, scratch, "cut01_1", inside / "bench")
    path = result["estimate"]["path"]
    kit = result["simulated"][path["edge"]]["kit"]
    assert kit["window"] == pytest.approx(path["window"], rel=0.15)
    other = result["estimate"]["other"]
    assert result["simulated"][other["edge"]]["kit"]["window"] == pytest.approx(other["window"], rel=0.15)
    assert abs(path["window"] - other["window"]) > 0.3 * path["window"]


# the verdict against the pending list

def run_with(disagreeing):
    return {**RUN, "rows": [{**row, "agrees": row["key"] not in disagreeing} for row in RUN["rows"]]}


NEXT = cuts_bench.PENDING_PREFIX + "path_next_stage"
GAIN = cuts_bench.PENDING_PREFIX + "other_gain"


@pytest.mark.parametrize("run, pending, messages", [
    (run_with(()), {}, []),
    (run_with(("path_next_stage",)), {NEXT: "disagrees"}, []),
    (run_with(("path_next_stage",)), {}, ["disagrees with the simulation on path_next_stage, and signoff/pending has no"]),
    (run_with(()), {NEXT: "disagrees"}, ["agrees with the simulation on path_next_stage, so the row"]),
    (run_with(("path_next_stage", "other_gain")), {NEXT: "disagrees"}, ["on other_gain, and signoff/pending has no"]),
    (run_with(("other_gain",)), {NEXT: "disagrees"}, ["on other_gain, and signoff", "agrees with the simulation on "
                                                                                    "path_next_stage"]),
    ({"failure": "signoff extract failed"}, {NEXT: "disagrees"}, ["was not compared with a simulation: signoff extract"]),
])
def test_the_verdict_must_match_the_pending_list(run, pending, messages):
    found = cuts_bench.failures(run, pending)
    assert len(found) == len(messages)
    assert all(message in line for message, line in zip(messages, sorted(found, key=lambda line: "agrees" in line)))


def test_a_doubled_estimate_fails_the_block_with_the_rows_now_pending():
    doubled = copy.deepcopy(RUN["estimate"])
    for edge in doubled.values():
        for name in ("window", "merged", "next_stage", "window_slew", "merged_slew"):
            edge[name] *= 2
    run = {**RUN, "rows": compare(doubled)}
    rows = {key: "" for key in (cuts_bench.PENDING_PREFIX + row["key"] for row in RUN["rows"] if not row["agrees"])}
    assert cuts_bench.failures(RUN, rows) == []
    assert cuts_bench.failures(run, rows)


def test_a_merged_gate_without_its_layout_fails_in_a_configuration_named_after_its_folder(ranked, library):
    found, netlist = ranked
    setup = cuts_bench.plan(found["ranked"][0], netlist, library, "cut01_1")
    folder = ROOT / "build" / "tests" / "cuts_bench_unlaid" / "bench"
    shutil.rmtree(folder.parent, ignore_errors=True)
    (folder.parent / "scratch").mkdir(parents=True)
    with pytest.raises(cuts_bench.BenchError, match="signoff extract failed"):
        cuts_bench.extract(setup, ROOT, folder.parent / "scratch", folder)
    assert 'name = "cuts-bench-cuts_bench_unlaid-bench"' in (folder / "extract.toml").read_text()
