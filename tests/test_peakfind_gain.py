import json
import subprocess
from pathlib import Path

import pytest

from tunedgatecells.block import peakfind, timing


def figures(slack_typ, slack_slow, tns_typ, tns_slow, area, power, counts=None, ours=None, repair=(0, 0, 0)):
    path = lambda: {"startpoint": "a", "endpoint": "b", "group": "core_clock", "arrival": 7.5, "stages": 30,
                    "our_cells": dict(ours or {})}
    return {
        "typ": {"worst_slack": slack_typ, "tns": tns_typ, "power": {"total": power}, "worst_path": path()},
        "slow": {"worst_slack": slack_slow, "tns": tns_slow, "power": None, "worst_path": path()},
        "area": area,
        "counts": counts or {"aoi32_1": 0},
        "router": {"drt0073": 0, "pins_without_access": 0, "final_violations": 0, "passed": True, "failures": []},
        "repair": dict(zip(("floorplan", "CTS", "global route"), repair)),
    }


@pytest.mark.parametrize("kit, cells, expected", [(-0.2, -0.1, 0.1), (-0.1, -0.2, -0.1), (0.3, 0.5, 0.2), (0.5, 0.3, -0.2)])
def test_a_less_negative_or_larger_slack_is_a_positive_gain(kit, cells, expected):
    assert timing.gain(kit, cells, "higher") == pytest.approx(expected)


@pytest.mark.parametrize("kit, cells, expected", [(100.0, 90.0, 10.0), (90.0, 100.0, -10.0)])
def test_less_area_or_power_is_a_positive_gain(kit, cells, expected):
    assert timing.gain(kit, cells, "lower") == pytest.approx(expected)


def test_an_unknown_sense_fails():
    with pytest.raises(ValueError):
        timing.gain(1.0, 2.0, "sideways")


@pytest.mark.parametrize("first, second", [(-0.3, -0.1), (-0.1, -0.3)])
def test_spread_takes_either_order(first, second):
    assert timing.spread(first, second) == pytest.approx(0.2)


def comparison(cells_slack, seed_slack, density_slack=-0.10, iterations_slack=-0.10, kit_slack=-0.10):
    runs = {"kit": figures(kit_slack, -2.0, -0.5, -90.0, 30000.0, 3.9e-3),
            "cells": figures(cells_slack, -1.9, -0.4, -80.0, 29500.0, 3.8e-3),
            "seed": figures(seed_slack, -2.1, -0.6, -95.0, 30100.0, 3.95e-3),
            "density": figures(density_slack, -2.05, -0.55, -91.0, 30050.0, 3.92e-3),
            "iterations": figures(iterations_slack, -1.98, -0.52, -89.0, 29990.0, 3.91e-3)}
    return {row["figure"]: row for row in peakfind.comparison(runs)}


def test_comparison_rows_and_signs():
    rows = comparison(-0.05, -0.12)
    assert list(rows) == [name for name, _, _ in peakfind.FIGURES]
    assert rows["worst slack at typ"]["gain"] == pytest.approx(0.05)
    assert rows["worst slack at slow"]["gain"] == pytest.approx(0.1)
    assert rows["total negative slack at slow"]["gain"] == pytest.approx(10.0)
    assert rows["design area"]["gain"] == pytest.approx(500.0)
    assert rows["total power at typ"]["gain"] == pytest.approx(0.1)
    assert rows["total power at typ"]["kit"] == pytest.approx(3.9)
    assert rows["worst slack at slow"]["spread_runs"] == {"seed": -2.1, "density": -2.05, "iterations": -1.98}
    assert (rows["worst slack at slow"]["spread"], rows["worst slack at slow"]["spread_run"]) == (pytest.approx(0.1), "seed")
    assert (rows["design area"]["spread"], rows["design area"]["spread_run"]) == (pytest.approx(100.0), "seed")


@pytest.mark.parametrize("cells_slack, second_slack, beyond", [
    (-0.05, -0.1499, "better"),
    (-0.05, -0.1501, "within"),
    (-0.05, -0.14, "better"),
    (-0.15, -0.04, "within"),
    (-0.15, -0.06, "worse"),
    (-0.1401, -0.06, "worse"),
    (-0.1399, -0.06, "within"),
])
def test_a_gain_counts_only_beyond_the_spread(cells_slack, second_slack, beyond):
    assert comparison(cells_slack, second_slack)["worst slack at typ"]["beyond_spread"] == beyond


@pytest.mark.parametrize("deviations, spread, run", [
    ((0.02, -0.05, 0.0), 0.05, "density"),
    ((-0.05, 0.02, 0.0), 0.05, "seed"),
    ((0.0, 0.02, -0.05), 0.05, "iterations"),
    ((0.0, -0.05, 0.02), 0.05, "density"),
    ((0.03, 0.0, -0.04), 0.04, "iterations"),
    ((-0.04, 0.0, 0.03), 0.04, "seed"),
    ((0.03, -0.03, 0.0), 0.03, "seed"),
])
def test_the_spread_is_the_largest_deviation_in_either_order(deviations, spread, run):
    seed, density, iterations = (-0.10 + deviation for deviation in deviations)
    row = comparison(-0.05, seed, density, iterations)["worst slack at typ"]
    assert (row["spread"], row["spread_run"]) == (pytest.approx(spread), run)


@pytest.mark.parametrize("spread_runs, beyond", [
    ((-0.15, -0.10, -0.10), "within"),
    ((-0.10, -0.05, -0.10), "within"),
    ((-0.10, -0.10, -0.15), "within"),
    ((-0.1499, -0.10, -0.10), "better"),
    ((-0.10, -0.0501, -0.10), "better"),
    ((-0.10, -0.10, -0.1499), "better"),
])
def test_a_gain_equal_to_the_spread_is_within_and_just_above_is_beyond(spread_runs, beyond):
    # gain 0.05; an equal spread differs from it in the last bits after subtraction
    assert comparison(-0.05, *spread_runs)["worst slack at typ"]["beyond_spread"] == beyond


@pytest.mark.parametrize("cells, verdict", [(-0.15, "within"), (-0.1501, "worse")])
def test_a_loss_equal_to_the_spread_is_within_and_just_below_is_worse(cells, verdict):
    assert comparison(cells, -0.05, -0.10, -0.10)["worst slack at typ"]["beyond_spread"] == verdict


def result(counts, ours=None, failures=(), cells_repair=(2, 3, 8), resized=None):
    runs = {"kit": figures(-0.1, -2.0, -0.5, -90.0, 30000.0, 3.9e-3, repair=(3, 3, 8)),
            "cells": figures(-0.05, -1.9, -0.4, -80.0, 29500.0, 3.8e-3, counts, ours, repair=cells_repair),
            "seed": figures(-0.12, -2.1, -0.6, -95.0, 30100.0, 3.95e-3, repair=(3, 3, 7)),
            "density": figures(-0.09, -2.05, -0.55, -91.0, 30050.0, 3.92e-3, repair=(3, 2, 8)),
            "iterations": figures(-0.11, -1.98, -0.52, -89.0, 29990.0, 3.91e-3, repair=(3, 4, 9))}
    runs["cells"]["resizing"] = {"ours": 44, "resized": resized or {}, "removed": [], "taken": {}}
    return {"run": "commit 0000000, 2026-12-20", "flows": {name: {"status": 0, "minutes": 6.0, "cores": 2} for name in runs},
            "runs": runs, "comparison": peakfind.comparison(runs), "simulation": {"vectors": 2045, "mismatches": []},
            "failures": list(failures), "synthesis_load": {"ABC_LOAD_IN_FF": "6.0", "ABC_DRIVER_CELL": "sg13g2_buf_4"}}


def test_report_names_the_run_and_our_cells():
    text = peakfind.markdown(result({"aoi32_1": 7, "oai32_1": 0}, ours={"aoi32_1": 2}))
    assert text.splitlines()[0].startswith("<!-- Generated by tunedgatecells block peakfind")
    assert "commit 0000000, 2026-12-20" in text
    assert "| aoi32_1 | 7 | 2 | 2 |" in text and "| oai32_1 | 0 | 0 | 0 |" in text
    assert "none of our cells" not in text
    assert ("| worst slack at typ (ns) | -0.100 | -0.050 | 0.050 | -0.120 | -0.090 | -0.110 | 0.020 | seed | better |"
            in text)
    assert "| design area (µm²) | 30000 | 29500 | 500 | 30100 | 30050 | 29990 | 100 | seed | better |" in text
    assert "| iterations | 6.0 | 2 | 0 | 0 | 0 | PASS |" in text
    assert ("The seed run has routing seed 2, the density run has placement density 0.61 and the iterations run "
            "has at most 3 initial placement iterations.") in text
    assert "a load of 6.0 fF driven by sg13g2_buf_4" in text
    assert "| kit | 3 | 3 | 8 | kit cells only |" in text and "| cells | 2 | 3 | 8 | 0 |" in text
    assert ("Synthesis gave the cells run 44 instances of our cells. Of these, the final netlist holds 0 as another "
            "cell and lacks 0. It holds 0 kit instances of synthesis as one of ours.") in text


def test_report_counts_resized_instances_or_says_not_exercised():
    resized = {"_10_": ["aoi32_1", "aoi32_2"], "_11_": ["aoi32_1", "aoi32_2"], "_12_": ["oai32_1", "oai32_2"]}
    text = peakfind.markdown(result({"aoi32_1": 7}, resized=resized))
    assert "| cells | 2 | 3 | 8 | 3 |" in text
    assert "holds 3 as another cell (2 from aoi32_1 to aoi32_2, 1 from oai32_1 to oai32_2)" in text
    text = peakfind.markdown(result({"aoi32_1": 7}, cells_repair=(0, 0, 0)))
    assert "| cells | 0 | 0 | 0 | not exercised |" in text


def test_report_says_plainly_when_no_cell_of_ours_is_used():
    text = peakfind.markdown(result({"aoi32_1": 0}, failures=["kit run: 1 violations in the final DRC report"]))
    assert "The cells run's final netlist holds none of our cells." in text
    assert "- kit run: 1 violations in the final DRC report" in text


def test_failures_name_flows_routers_and_mismatches():
    runs = result({"aoi32_1": 1})["runs"]
    runs["seed"]["router"]["failures"] = ["2 DRT-0073 lines, the first: x"]
    failures = peakfind.failures_of(runs, {"kit": {"status": 2}, "cells": {"status": 0}},
                                    {"vectors": 10, "mismatches": ["vector 3: peak 1 index 0, model peak 2 index 0"]})
    assert failures == ["the kit flow ended with status 2", "seed run: 2 DRT-0073 lines, the first: x",
                        "the cells run's netlist differs from the model on 1 vectors, the first: "
                        "vector 3: peak 1 index 0, model peak 2 index 0"]


def test_block_needs_the_built_library(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "aoi32_1.toml").write_text("")
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "tunedgatecells.toml"
    config.write_text('[library]\ncells = ["aoi32_1"]\n')
    with pytest.raises(peakfind.InputError, match="build the library first.*aoi32_1.lef"):
        peakfind.inputs_present(tmp_path, peakfind.library_cells(tmp_path))
    config.write_text("[library]\ncells = []\n")
    with pytest.raises(peakfind.InputError, match="no cells"):
        peakfind.library_cells(tmp_path)
    config.unlink()
    with pytest.raises(peakfind.InputError, match="cannot read \\[library\\] cells"):
        peakfind.library_cells(tmp_path)


# runs, corners and stamps

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "peakfind"
KIT = peakfind.Run("kit", "kit", 1, "0.60")
CELLS = peakfind.Run("cells", "cells", 1, "0.60")


def test_liberty_files_follow_the_run_and_corner(tmp_path):
    home = tmp_path / "flow"
    lib = home / "platforms" / "ihp-sg13g2" / "lib"
    assert peakfind.liberty_files(KIT, "typ", tmp_path, home) == [lib / "sg13g2_stdcell_typ_1p20V_25C.lib"]
    assert peakfind.liberty_files(CELLS, "slow", tmp_path, home) == [
        lib / "sg13g2_stdcell_slow_1p08V_125C.lib", tmp_path / "build/views/lib/tunedgatecells_slow.lib"]


def slow_liberty():
    return [Path(path) for path in timing.read_sta(FIXTURES / "sta_slow.txt").liberty]


def test_corner_figures_of_the_slow_fixture():
    report = timing.read_sta(FIXTURES / "sta_slow.txt")
    found = peakfind.corner_figures(report, "slow", slow_liberty(), ["aoi32_1"], FIXTURES / "sta_slow.txt")
    assert (found["worst_slack"], found["tns"], found["power"]) == (-3.8707, -35.7755, None)
    assert found["worst_path"]["endpoint"] == "index[0]$_DFF_PN0_"


@pytest.mark.parametrize("corner, liberty, message", [
    ("typ", slow_liberty(), "not typ"),
    ("slow", slow_liberty()[:1], "OpenSTA read"),
    ("slow", slow_liberty()[::-1], "OpenSTA read"),
])
def test_corner_figures_refuse_another_corner_or_library(corner, liberty, message):
    report = timing.read_sta(FIXTURES / "sta_slow.txt")
    with pytest.raises(timing.TimingError, match=message):
        peakfind.corner_figures(report, corner, liberty, ["aoi32_1"], FIXTURES / "sta_slow.txt")


def test_corner_figures_at_typ_need_the_power_table():
    report = timing.read_sta(FIXTURES / "sta_typ.txt")
    liberty = [Path(path) for path in report.liberty]
    assert peakfind.corner_figures(report, "typ", liberty, [], FIXTURES)["power"]["total"] == pytest.approx(4.418659e-3)
    report.power = None
    with pytest.raises(timing.TimingError, match="no power table"):
        peakfind.corner_figures(report, "typ", liberty, [], FIXTURES)


def test_clock_period_of_the_constraints_and_the_run():
    root = Path(__file__).resolve().parents[1]
    assert peakfind.clock_period(root / "blocks" / "peakfind" / "constraint.sdc") == 5.2
    assert peakfind.clock_period(FIXTURES / "6_final.sdc") == 8.0


@pytest.mark.parametrize("text", ["current_design peakfind\n", "set clk_period 8.0\nset clk_period 7.9\n"])
def test_clock_period_missing_or_twice_fails(tmp_path, text):
    (tmp_path / "constraint.sdc").write_text(text)
    with pytest.raises(timing.TimingError, match="clock periods"):
        peakfind.clock_period(tmp_path / "constraint.sdc")


def test_stamp_must_match_the_run_and_the_views(tmp_path):
    stamp = peakfind.stamp_of(CELLS, "commit 0000000, 2026-12-20", "abc")
    (tmp_path / "stamp.json").write_text(json.dumps(stamp))
    assert peakfind.check_stamp(CELLS, tmp_path, "abc")["run"] == "commit 0000000, 2026-12-20"
    with pytest.raises(timing.TimingError, match="views differ"):
        peakfind.check_stamp(CELLS, tmp_path, "abd")
    with pytest.raises(timing.TimingError, match="library differ"):
        peakfind.check_stamp(peakfind.Run("cells", "kit", 1, "0.60"), tmp_path, "abc")
    with pytest.raises(timing.TimingError, match="seed, density differ"):
        peakfind.check_stamp(peakfind.Run("cells", "cells", 2, "0.61"), tmp_path, "abc")
    with pytest.raises(timing.TimingError, match="iterations differ"):
        peakfind.check_stamp(peakfind.Run("cells", "cells", 1, "0.60", 3), tmp_path, "abc")
    (tmp_path / "stamp.json").write_text(json.dumps({key: value for key, value in stamp.items() if key != "iterations"}))
    with pytest.raises(timing.TimingError, match="iterations differ"):
        peakfind.check_stamp(CELLS, tmp_path, "abc")
    (tmp_path / "stamp.json").write_text("{")
    with pytest.raises(timing.TimingError, match="cannot read"):
        peakfind.check_stamp(CELLS, tmp_path, "abc")
    (tmp_path / "stamp.json").unlink()
    with pytest.raises(timing.TimingError, match="cannot read"):
        peakfind.check_stamp(CELLS, tmp_path, "abc")


def test_library_digest_follows_every_view(tmp_path):
    for path in ("build/views/lib/tunedgatecells_typ.lib", "build/views/lib/tunedgatecells_slow.lib",
                 "build/layout/aoi32_1.lef", "build/layout/aoi32_1.gds", "build/views/verilog/aoi32_1.v"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(path)
    first = peakfind.library_digest(tmp_path, ["aoi32_1"])
    assert peakfind.library_digest(tmp_path, ["aoi32_1"]) == first
    (tmp_path / "build/layout/aoi32_1.gds").write_text("changed")
    assert peakfind.library_digest(tmp_path, ["aoi32_1"]) != first


def test_failed_report_names_the_run_and_failures():
    text = peakfind.failed_markdown("commit 0000000, 2026-12-20", ["the kit flow ended with status 2"])
    assert "Run: commit 0000000, 2026-12-20." in text and "- the kit flow ended with status 2" in text


@pytest.mark.parametrize("cuts_part, status, shown", [
    ({"cuts_failure": "cannot read the cuts timing report x"}, 2, "The cuts failed: cannot read the cuts timing report x"),
    ({"cuts": {"corner": "typ", "mode": "worst", "paths": 200, "ranked": [], "unranked": [], "has_it": [], "apart": [],
               "refused": {}, "windows": 0, "apart_windows": 0}}, 0, "No row has a gain."),
])
def test_block_writes_the_cuts_page_and_fails_when_the_cuts_do(tmp_path, monkeypatch, capsys, cuts_part, status, shown):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(peakfind, "build", lambda *arguments: {**result({"aoi32_1": 1}), **cuts_part})
    arguments = type("Arguments", (), {"no_flows": True, "no_simulation": True, "cores": 1})()
    assert peakfind.main(arguments) == status
    page = (tmp_path / peakfind.FOLDER / "peakfind-cuts.md").read_text()
    assert "Run: commit 0000000, 2026-12-20" in page and shown in page
    assert ("block peakfind: FAIL: cuts:" in capsys.readouterr().err) == (status == 2)


# the five runs and their pool

def test_each_spread_run_changes_one_setting_of_the_kit_run():
    assert [run.name for run in peakfind.RUNS] == ["kit", "cells", "seed", "density", "iterations"]
    assert {run.name: peakfind.changes(run) for run in peakfind.RUNS} == {
        "kit": [], "cells": ["our cells added"], "seed": ["routing seed 2"], "density": ["placement density 0.61"],
        "iterations": ["at most 3 initial placement iterations"]}
    assert all(run.library == "kit" for run in peakfind.SPREAD_RUNS)


@pytest.mark.parametrize("cores, side_by_side, share", [
    (1, 1, 1), (2, 1, 2), (3, 1, 3), (4, 2, 2), (7, 3, 2), (8, 4, 2), (9, 4, 2), (10, 5, 2), (11, 5, 2), (15, 5, 3),
    (16, 5, 3),
])
def test_pool_gives_each_run_two_cores_or_more(cores, side_by_side, share):
    assert peakfind.pool_of(cores, 5) == (side_by_side, share)


def test_pool_never_holds_more_runs_than_there_are():
    assert peakfind.pool_of(64, 2) == (2, 32)


def test_flows_run_in_a_pool_in_a_fixed_order(tmp_path, monkeypatch):
    pools, commands = [], []

    class Pool(peakfind.ThreadPoolExecutor):
        def __init__(self, max_workers):
            pools.append(max_workers)
            super().__init__(max_workers=max_workers)

    def run(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0 if "PEAKFIND_SEED=2" not in command else 2)

    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    monkeypatch.setattr(peakfind, "environment", lambda: {})
    monkeypatch.setattr(peakfind, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(peakfind.subprocess, "run", run)
    results = peakfind.run_flows(peakfind.RUNS, tmp_path, 8, "commit 0000000, 2026-12-20", "abc", ["aoi32_1"])
    assert pools == [4]
    assert list(results) == ["kit", "cells", "seed", "density", "iterations"]
    assert [result["status"] for result in results.values()] == [0, 0, 2, 0, 0]
    assert all(result["cores"] == 2 for result in results.values())
    assert sorted(command[-1] for command in commands) == ["NUM_CORES=2"] * 5
    stamp = json.loads((tmp_path / peakfind.FOLDER / "iterations" / "stamp.json").read_text())
    assert (stamp["iterations"], stamp["seed"], stamp["density"]) == (3, 1, "0.60")


def test_flow_command_passes_every_setting(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", "/flow")
    kit = peakfind.flow_command(peakfind.RUNS[0], tmp_path, 2, ["aoi32_1", "oai32_1"])
    iterations = peakfind.flow_command(peakfind.RUNS[4], tmp_path, 2, ["aoi32_1", "oai32_1"])
    assert "PEAKFIND_ITERATIONS=" in kit and "PEAKFIND_ITERATIONS=3" in iterations
    assert "PEAKFIND_CELLS=aoi32_1 oai32_1" in kit
    assert [word for word in iterations if word not in kit] == [
        f"WORK_HOME={tmp_path / peakfind.FOLDER / 'iterations'}", "PEAKFIND_ITERATIONS=3"]


def make_variables(*settings):
    root = Path(__file__).resolve().parents[1]
    shown = "show:\n\t@echo 'LEFS=$(ADDITIONAL_LEFS)'\n\t@echo 'ARGUMENTS=$(GLOBAL_PLACEMENT_ARGS)'\n"
    return subprocess.run(["make", "-s", "-f", str(root / peakfind.CONFIG), "-f", "-", "show", "TUNEDGATECELLS_ROOT=/r",
                           *settings], input=shown, capture_output=True, text=True)


def test_config_takes_the_cells_and_iterations_given():
    found = make_variables("PEAKFIND_LIBRARY=cells", "PEAKFIND_CELLS=aoi32_1 oai32_1", "PEAKFIND_ITERATIONS=3")
    assert found.returncode == 0, found.stderr
    assert found.stdout.splitlines() == ["LEFS=/r/build/layout/aoi32_1.lef /r/build/layout/oai32_1.lef",
                                         "ARGUMENTS=-initial_place_max_iter 3"]


def test_config_keeps_the_default_iterations_when_none_is_given():
    found = make_variables("PEAKFIND_LIBRARY=kit", "PEAKFIND_ITERATIONS=")
    assert found.returncode == 0, found.stderr
    assert found.stdout.splitlines() == ["LEFS=", "ARGUMENTS="]


@pytest.mark.parametrize("cells", ["PEAKFIND_CELLS=", "PEAKFIND_CELLS= "])
def test_config_refuses_a_cells_run_without_cells(cells):
    found = make_variables("PEAKFIND_LIBRARY=cells", cells)
    assert found.returncode != 0 and "PEAKFIND_CELLS is empty" in found.stderr
