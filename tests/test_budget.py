import json
from pathlib import Path

import pytest

from tunedgatecells.expr import InputError
from tunedgatecells.views import budget, characterise

CASES = Path(__file__).parent / "cases"
STATES = {"A1": 3, "A2": 3, "A3": 3, "B1": 7, "B2": 7}


def figures(transients=778, mode="grid", states=STATES):
    """Enough of aoi32_1's grid figures for the count: side states per pin, as probed."""
    arcs = [{"related_pin": pin, "fall": {"probe_delays": [[0.1] * count, [2.0] * count, [0.9] * count]}}
            for pin, count in states.items()]
    return {"cell": "aoi32_1", "mode": mode, "arcs": arcs, "runs": {"transients": transients, "core_seconds": 123.69}}


def characterised(root, text, corner="typ"):
    folder = root / "build" / "views" / "char" / corner
    folder.mkdir(parents=True)
    (folder / "aoi32_1.json").write_text(text)
    return root


# The plan probed each state twice, and its totals say so; the third probe shows as a share of the plan above 1.

def test_plan_totals_count_two_probes():
    assert budget.PLAN_PROBE_TRANSIENTS == 311 * 2 * budget.PLAN_PROBES == 1244
    assert len(characterise.probe_points()) == 3


@pytest.mark.parametrize("states, count", [
    (STATES, 5 * 2 * 49 + 23 * 2 * 2),
    ({"A": 1, "B": 1}, 2 * 2 * 49 + 2 * 2 * 2),
    ({"A": 1}, 1 * 2 * 49 + 1 * 2 * 2),
])
def test_planned_count(states, count):
    assert budget.planned(figures(states=states)) == count


@pytest.mark.parametrize("probes", [2, 3])
def test_planned_count_does_not_follow_the_probes_run(probes):
    source = figures()
    for arc in source["arcs"]:
        arc["fall"]["probe_delays"] = arc["fall"]["probe_delays"][:probes]
    assert budget.planned(source) == 582


def test_three_probes_are_a_share_of_the_plan():
    # aoi32_1 with three probes runs 5 * 2 * 49 + 23 * 2 * 3 = 628 transients
    assert budget.extrapolate([("aoi32_1", "typ", 628, 62.8, budget.planned(figures()))])["share_of_plan"] == \
        pytest.approx(628 / 582)


@pytest.mark.parametrize("transients", [1, 778])
def test_rows_read_the_runs(tmp_path, transients):
    root = characterised(tmp_path, json.dumps(figures(transients)))
    assert budget.rows(["aoi32_1"], ["typ"], root) == [("aoi32_1", "typ", transients, 123.69, 582)]


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ('{"cell": "aoi32_1", "mode": ', "is garbled"),
    (json.dumps({"cell": "aoi32_1", "mode": "grid", "arcs": []}), "is garbled"),
    (json.dumps(figures() | {"runs": {"transients": "many", "core_seconds": 1.0}}), "is garbled"),
    (json.dumps(figures(transients=0)), "holds no grid characterisation"),
    (json.dumps(figures(mode="point")), "holds no grid characterisation"),
    ((CASES / "views_figures_point.json").read_text(), "holds no grid characterisation"),
])
def test_rows_refuse_unusable_figures(tmp_path, text, message):
    root = characterised(tmp_path, text) if text is not None else tmp_path
    with pytest.raises(InputError, match=message):
        budget.rows(["aoi32_1"], ["typ"], root)


def test_rows_of_no_cell_fail(tmp_path):
    with pytest.raises(InputError, match="no cell to count"):
        budget.rows([], ["typ"], tmp_path)


def test_extrapolate_one_row():
    # 1200 transients against 600 planned at 0.25 core-s each: twice the plan's 13856, on 2 cores
    estimate = budget.extrapolate([("aoi32_1", "typ", 1200, 300.0, 600)])
    assert estimate == pytest.approx({"core_seconds_per_transient": 0.25, "share_of_plan": 2.0,
                                      "library_transients": 27712.0, "minutes_on_cores": 57.7333}, rel=1e-5)


# leakage and kit runs

def runs(root, name, corner, text):
    folder = root / "build" / "views" / "char" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(text)


def test_extra_seconds_of_leakage_and_kit_runs(tmp_path):
    for corner, seconds in (("typ", 1.0), ("slow", 3.0)):
        runs(tmp_path, "aoi32_1", corner, json.dumps({"runs": {"core_seconds": 100.0, "leakage_core_seconds": seconds}}))
        runs(tmp_path, "sg13g2_a221oi_1", corner,
             json.dumps({"runs": {"core_seconds": 10.0 * seconds, "leakage_core_seconds": seconds / 2}}))
    assert budget.extra_seconds(["aoi32_1"], ["sg13g2_a221oi_1"], ["typ", "slow"], tmp_path) == \
        pytest.approx((2.0, (10.5 + 31.5) / 2))
    assert budget.extra_seconds(["aoi32_1"], [], ["typ"], tmp_path) == pytest.approx((1.0, 0.0))


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ('{"runs": ', "is garbled"),
    (json.dumps({"runs": {"core_seconds": 1.0}}), "is garbled"),
    (json.dumps({"runs": {"core_seconds": 1.0, "leakage_core_seconds": "long"}}), "is garbled"),
])
def test_extra_seconds_of_unusable_figures_fail(tmp_path, text, message):
    runs(tmp_path, "aoi32_1", "typ", json.dumps({"runs": {"core_seconds": 1.0, "leakage_core_seconds": 1.0}}))
    if text is not None:
        runs(tmp_path, "sg13g2_a221oi_1", "typ", text)
    with pytest.raises(InputError, match=message):
        budget.extra_seconds(["aoi32_1"], ["sg13g2_a221oi_1"], ["typ"], tmp_path)


def test_report_gives_each_row_in_minutes_on_two_cores():
    # 300 core-s over 2 cores is 2.5 minutes
    lines = budget.report([("aoi32_1", "typ", 1200, 300.0, 600)]).splitlines()
    assert lines[0].endswith("| minutes on 2 cores |")
    assert lines[2] == "| aoi32_1 | typ | 1200 | 600 | 300.0 | 0.250 | 2.50 |"
