import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tunedgatecells.layout import gdsread, lef, pin_access
from tunedgatecells.layout.gdsread import LayoutError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KIT_GDS = gdsread.kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def build(path, pins, width=1920, name="pintest", labels=None):
    """Cell with rails and Metal1 boxes per pin, labelled at each pin's first box centre."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal = layout.layer(*gdsread.layer("Metal1.drawing"))
    text = layout.layer(*gdsread.layer("Metal1.text"))
    cell.shapes(layout.layer(*gdsread.layer("prBoundary.boundary"))).insert(db.Box(0, 0, width, 3780))

    shapes = {"VSS": [(0, -220, width, 220)], "VDD": [(0, 3560, width, 4000)], **pins}
    for pin, boxes in shapes.items():
        for box in boxes:
            cell.shapes(metal).insert(db.Box(*box))
        if labels is None:
            centre = db.Box(*boxes[0]).center()
            cell.shapes(text).insert(db.Text(pin, centre.x, centre.y))
    for pin, x, y in labels or []:
        cell.shapes(text).insert(db.Text(pin, x, y))

    layout.write(str(path))
    return path


def points_of(tmp_path, pins, **options):
    return pin_access.count(build(tmp_path / "cell.gds", pins, **options))


def test_rule_is_read_from_technology_lef():
    rule = pin_access.read_access_rule()
    assert rule == pin_access.AccessRule(0.48, 0.42, (-0.145, -0.105, 0.145, 0.105))


def test_minimal_technology_lef_parses():
    rule = pin_access.read_access_rule(CASES / "tech_minimal.lef")
    assert rule == pin_access.AccessRule(0.48, 0.42, (-0.145, -0.105, 0.145, 0.105))


@pytest.mark.parametrize(
    "name, message",
    [
        ("tech_no_default_via1.lef", "no DEFAULT via"),
        ("tech_short_rect.lef", "unparsed RECT"),
        ("tech_empty_rect.lef", "empty Metal1 RECT"),
        ("tech_no_metal2_pitch.lef", "PITCH for layer Metal2"),
        ("absent.lef", "cannot read"),
    ],
)
def test_bad_technology_lef_fails(name, message):
    with pytest.raises(LayoutError, match=message):
        pin_access.read_access_rule(CASES / name)


def test_strip_at_enclosure_width_counts_every_row(tmp_path):
    # 0.21 um strip centred on x = 0.96, from 1.115 (1.26 - 0.145) to 2.245 (2.10 + 0.145)
    counts = points_of(tmp_path, {"A": [(855, 1115, 1065, 2245)]})
    assert counts == {"A": [(0.96, 1.26), (0.96, 1.68), (0.96, 2.1)]}


@pytest.mark.parametrize("right", [1060, 1064])
def test_strip_narrower_than_enclosure_counts_nothing(tmp_path, right):
    counts = points_of(tmp_path, {"A": [(855, 1115, right, 2245)]})
    assert counts == {"A": []}


def test_strip_one_unit_short_loses_its_end_row(tmp_path):
    counts = points_of(tmp_path, {"A": [(855, 1115, 1065, 2244)]})
    assert counts == {"A": [(0.96, 1.26), (0.96, 1.68)]}


def test_flat_enclosure_counts_on_horizontal_strip(tmp_path):
    assert points_of(tmp_path, {"A": [(815, 1575, 1105, 1785)]}) == {"A": [(0.96, 1.68)]}
    assert points_of(tmp_path, {"A": [(816, 1575, 1105, 1785)]}) == {"A": []}
    assert points_of(tmp_path, {"A": [(815, 1576, 1105, 1785)]}) == {"A": []}


def test_crossings_outside_outline_do_not_count(tmp_path):
    counts = points_of(tmp_path, {"A": [(815, 1575, 2545, 1785)]}, width=1920)
    assert counts == {"A": [(0.96, 1.68), (1.44, 1.68), (1.92, 1.68)]}


def test_supplies_are_not_counted(tmp_path):
    counts = points_of(tmp_path, {"A": [(855, 1115, 1065, 2245)], "B": [(375, 1115, 585, 1800)]})
    assert sorted(counts) == ["A", "B"]
    assert counts["B"] == [(0.48, 1.26)]


def test_least_in_both_orders():
    assert pin_access.least({"A": [(0, 0)], "B": [(0, 0), (1, 0), (2, 0)]}) == ("A", 1)
    assert pin_access.least({"A": [(0, 0), (1, 0), (2, 0)], "B": [(0, 0)]}) == ("B", 1)
    assert pin_access.least({"B": [(0, 0)], "A": [(1, 0)]}) == ("A", 1)


def test_check_lists_pins_under_limit_in_both_orders():
    assert pin_access.check({"A": [(0, 0)], "B": [(0, 0), (1, 0)]}) == ["A"]
    assert pin_access.check({"A": [(0, 0), (1, 0)], "B": [(0, 0)]}) == ["B"]
    assert pin_access.check({"A": [(0, 0), (1, 0)], "B": [(0, 0), (1, 0)]}) == []
    assert pin_access.MIN_ACCESS_POINTS == 2


def test_least_and_check_of_nothing_fail():
    with pytest.raises(LayoutError):
        pin_access.least({})
    with pytest.raises(LayoutError):
        pin_access.check({})


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError):
        pin_access.count(tmp_path / "absent.gds")
    assert pin_access.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(os.urandom(4096))
    with pytest.raises(LayoutError):
        pin_access.count(garbled)
    assert pin_access.main([str(garbled)]) == 2


def test_label_on_no_metal1_fails(tmp_path):
    path = build(
        tmp_path / "cell.gds",
        {"A": [(855, 1115, 1065, 2245)]},
        labels=[("VSS", 100, 0), ("VDD", 100, 3780), ("A", 960, 1680), ("B", 1440, 1680)],
    )
    with pytest.raises(LayoutError, match="B"):
        pin_access.count(path)
    assert pin_access.main([str(path)]) == 2


def test_cell_without_signal_labels_fails(tmp_path):
    path = build(tmp_path / "cell.gds", {})
    with pytest.raises(LayoutError):
        pin_access.count(path)
    assert pin_access.main([str(path)]) == 2


def test_missing_outline_fails(tmp_path):
    path = build(tmp_path / "cell.gds", {"A": [(855, 1115, 1065, 2245)]})
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*gdsread.layer("prBoundary.boundary")))
    layout.write(str(path))
    with pytest.raises(LayoutError, match="prBoundary"):
        pin_access.count(path)


def test_unknown_or_unnamed_cell_fails():
    with pytest.raises(LayoutError):
        pin_access.count(KIT_GDS, "nokit_a21oi_1")
    with pytest.raises(LayoutError):
        pin_access.count(KIT_GDS)


def test_kit_a21oi_1_matches_hand_count():
    # Via1 Metal1 enclosure 0.29 x 0.21 (flat) or 0.21 x 0.29 (turned), tracks x = k * 0.48, y = j * 0.42
    # A1 (1.32..1.58 above 1.345, 1.175..1.58 in 1.62..1.88): turned at x 1.44 spans 1.335..1.545, y 1.68 spans 1.535..1.825
    # A2 (1.77..2.115, 1.5..1.88): flat at x 1.92 spans 1.775..2.065, y 1.68 spans 1.575..1.785
    # B1 (0.325..0.6, 1.345..1.88): turned at x 0.48 spans 0.375..0.585, y 1.68 only (1.26 needs 1.115)
    # Y (0.325..0.62 in 2.08..3.16): turned at x 0.48, y 2.52 and 2.94 (2.10 needs 1.955); x 0.96 fails both ways
    counts = pin_access.count(KIT_GDS, "sg13g2_a21oi_1")
    assert counts == {
        "A1": [(1.44, 1.68)],
        "A2": [(1.92, 1.68)],
        "B1": [(0.48, 1.68)],
        "Y": [(0.48, 2.52), (0.48, 2.94)],
    }
    assert pin_access.least(counts) == ("A1", 1)
    assert pin_access.check(counts) == ["A1", "A2", "B1"]


def test_command_line_writes_report(tmp_path):
    report = tmp_path / "layout" / "sg13g2_a21oi_1.pins.json"
    command = [sys.executable, "-m", "tunedgatecells.layout.pin_access", str(KIT_GDS), "--cell", "sg13g2_a21oi_1"]
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}

    failing = subprocess.run(command + ["--json", str(report)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert failing.returncode == 1
    assert "(0.48, 2.52) (0.48, 2.94)" in failing.stdout
    summary = json.loads(report.read_text())
    assert summary["cell"] == "sg13g2_a21oi_1"
    assert summary["pins"]["Y"] == {"count": 2, "points": [[0.48, 2.52], [0.48, 2.94]]}
    assert summary["least"] == {"pin": "A1", "count": 1}
    assert summary["limit"] == 2
    assert summary["verdict"] == "FAIL"

    passing = subprocess.run(command + ["--min", "1"], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert passing.returncode == 0
    assert "PASS" in passing.stdout


def test_kit_logic_cells_short_of_access():
    cdl = KIT_GDS.parent.parent / "cdl" / "sg13g2_stdcell.cdl"
    names = re.findall(r"^\.SUBCKT (sg13g2_\S+)", cdl.read_text(), re.M)
    logic = []
    for name in names:
        directions = {direction for _, direction in lef.read_ports(cdl, name)}
        if {"INPUT", "OUTPUT"} <= directions:
            logic.append(name)

    rule = pin_access.read_access_rule()
    short = [name for name in logic if pin_access.check(pin_access.count(KIT_GDS, name, rule))]
    assert len(logic) == 74
    assert len(short) == 70
    assert sorted(set(logic) - set(short)) == ["sg13g2_buf_16", "sg13g2_inv_16", "sg13g2_inv_4", "sg13g2_inv_8"]


# refusal

def pin_report(**counts):
    return pin_access.report("pintest", {name: [(0.48 * index, 1.68) for index in range(number)]
                                         for name, number in counts.items()})


def test_refusal_passes_at_the_limit():
    assert pin_access.refusal(pin_report(A=2, B=3)) is None


def test_refusal_names_the_pin_one_short_in_both_orders():
    assert pin_access.refusal(pin_report(A=1, B=3)) == "pin access fails: A below 2 points, least A 1"
    assert pin_access.refusal(pin_report(A=3, B=1)) == "pin access fails: B below 2 points, least B 1"
    assert pin_access.refusal(pin_report(A=0, B=1)) == "pin access fails: A B below 2 points, least A 0"


@pytest.mark.parametrize("damage", [
    lambda summary: summary.pop("verdict"),
    lambda summary: summary.pop("pins"),
    lambda summary: summary.update(verdict="pass"),
    lambda summary: summary.update(limit="2"),
    lambda summary: summary.update(limit=True),
    lambda summary: summary.update(pins={}),
    lambda summary: summary["pins"]["A"].update(count=2.0),
    lambda summary: summary.update(least=None),
])
def test_garbled_pin_report_is_refused(damage):
    summary = pin_report(A=2, B=3)
    damage(summary)
    with pytest.raises(LayoutError, match="garbled"):
        pin_access.refusal(summary)


@pytest.mark.parametrize("counts, verdict", [({"A": 1, "B": 3}, "PASS"), ({"A": 2, "B": 3}, "FAIL")])
def test_pin_report_that_contradicts_itself_is_refused(counts, verdict):
    summary = pin_report(**counts)
    summary["verdict"] = verdict
    with pytest.raises(LayoutError, match="contradicts itself"):
        pin_access.refusal(summary)


def test_pin_report_with_a_wrong_least_is_refused():
    summary = pin_report(A=2, B=3)
    summary["least"] = {"pin": "B", "count": 2}
    with pytest.raises(LayoutError, match="contradicts itself"):
        pin_access.refusal(summary)


def test_report_that_is_no_table_is_refused():
    with pytest.raises(LayoutError, match="garbled"):
        pin_access.refusal(["A", 2])


@pytest.mark.parametrize("limit", [1, 3])
def test_report_held_to_another_limit_is_refused(limit):
    summary = pin_access.report("pintest", {"A": [(0.0, 1.68), (0.48, 1.68)], "B": [(0.96, 1.68)] * 3}, limit)
    with pytest.raises(LayoutError, match=f"holds pins to {limit} access points, not to 2"):
        pin_access.refusal(summary)


@pytest.mark.parametrize("counts, named", [({"A": 2, "B": 3}, "B"), ({"A": 3, "B": 2}, "A")])
def test_pin_report_naming_a_larger_pin_as_least_is_refused(counts, named):
    summary = pin_report(**counts)
    summary["least"] = {"pin": named, "count": 3}
    with pytest.raises(LayoutError, match="contradicts itself"):
        pin_access.refusal(summary)
