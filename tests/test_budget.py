import json
from pathlib import Path

import pytest

from tunedgatecells.expr import InputError
from tunedgatecells.views import budget

CASES = Path(__file__).parent / "cases"
STATES = {"A1": 3, "A2": 3, "A3": 3, "B1": 7, "B2": 7}


def figures(transients=778, mode="grid"):
    """Enough of aoi32_1's grid figures for the count: side states per pin, as probed."""
    arcs = [{"related_pin": pin, "fall": {"probe_delays": [[0.1] * states, [2.0] * states]}}
            for pin, states in STATES.items()]
    return {"cell": "aoi32_1", "mode": mode, "arcs": arcs, "runs": {"transients": transients, "core_seconds": 123.69}}


def characterised(root, text, corner="typ"):
    folder = root / "build" / "views" / "char" / corner
    folder.mkdir(parents=True)
    (folder / "aoi32_1.json").write_text(text)
    return root


def test_planned_count():
    assert budget.planned(figures()) == 5 * 2 * 49 + 23 * 2 * 2 == 582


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
