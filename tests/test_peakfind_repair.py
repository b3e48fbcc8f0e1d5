from pathlib import Path

import pytest

from tunedgatecells.block import peakfind, router_check, timing
from tunedgatecells.block.router_check import RouterError
from tunedgatecells.block.timing import TimingError

ROOT = Path(__file__).resolve().parents[1]
REPAIR = ROOT / "tests" / "fixtures" / "peakfind" / "repair"
CASES = ROOT / "tests" / "cases" / "peakfind"
OURS = ["aoi32_1", "aoi32_2", "oai32_1"]


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


# repair_timing counts

@pytest.mark.parametrize("name, count", [("2_1_floorplan.log", 3), ("4_1_cts.log", 3), ("5_1_grt.log", 8),
                                         ("clean_2_1_floorplan.log", 0)])
def test_setup_violations_that_repair_timing_started_from(name, count):
    assert timing.read_repair(REPAIR / name) == count


def test_missing_log_fails(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        timing.read_repair(tmp_path / "4_1_cts.log")


@pytest.mark.parametrize("old, new, message", [
    ("[INFO RSZ-0094] Found 3 endpoints with setup violations.", "[INFO RSZ-0094] Found three endpoints with setup violations.",
     "unparsed setup count"),
    ("[INFO RSZ-0094] Found 3 endpoints with setup violations.", "[INFO RSZ-0094] Found 3 endpoints with violations.",
     "unparsed setup count"),
    ("[INFO RSZ-0099] Repairing 3 out of 3 (100.00%)", "[INFO RSZ-0099] Repairing 3 of 3 (100.00%)", "unparsed repair line"),
    ("[INFO RSZ-0099] Repairing 3 out of 3 (100.00%)", "[INFO RSZ-0099] Repairing 3 out of 4 (75.00%)", "setup count says 3"),
    ("[INFO RSZ-0094] Found 3 endpoints with setup violations.\n", "", "before the setup count"),
])
def test_garbled_repair_report_fails(tmp_path, old, new, message):
    with pytest.raises(TimingError, match=message):
        timing.read_repair(edited(tmp_path, REPAIR / "4_1_cts.log", old, new))


def test_garbled_count_without_violations_fails(tmp_path):
    path = edited(tmp_path, REPAIR / "clean_2_1_floorplan.log", "[INFO RSZ-0098] No setup violations found",
                  "[INFO RSZ-0098] No setup violations")
    with pytest.raises(TimingError, match="unparsed setup count"):
        timing.read_repair(path)


def test_log_without_repair_timing_fails(tmp_path):
    text = "".join(line for line in (REPAIR / "4_1_cts.log").read_text().splitlines(keepends=True)
                   if "RSZ-" not in line and not line.startswith("repair_timing"))
    (tmp_path / "4_1_cts.log").write_text(text)
    with pytest.raises(TimingError, match="no repair_timing"):
        timing.read_repair(tmp_path / "4_1_cts.log")


def test_log_cut_off_inside_repair_timing_fails(tmp_path):
    lines = (REPAIR / "4_1_cts.log").read_text().splitlines(keepends=True)
    command = next(index for index, line in enumerate(lines) if line.startswith("repair_timing "))
    (tmp_path / "4_1_cts.log").write_text("".join(lines[:command + 2]))
    with pytest.raises(TimingError, match="stops early"):
        timing.read_repair(tmp_path / "4_1_cts.log")


def test_a_count_outside_repair_timing_or_a_second_call_fails(tmp_path):
    text = (REPAIR / "2_1_floorplan.log").read_text()
    (tmp_path / "outside.log").write_text(text.replace("repair_timing -setup_margin", "echo -setup_margin"))
    with pytest.raises(TimingError, match="outside repair_timing"):
        timing.read_repair(tmp_path / "outside.log")
    (tmp_path / "twice.log").write_text(text + text)
    with pytest.raises(TimingError, match="second repair_timing"):
        timing.read_repair(tmp_path / "twice.log")


def test_flow_repairs_in_floorplan_cts_and_global_route():
    assert [key for _, key in peakfind.REPAIR_STAGES] == ["floorplan_log", "cts_log", "pin_log"]
    files = peakfind.paths_of(Path("run"))
    assert [files[key].name for _, key in peakfind.REPAIR_STAGES] == ["2_1_floorplan.log", "4_1_cts.log", "5_1_grt.log"]
    assert files["synthesis_netlist"].name == "1_2_yosys.v"


# resized instances of our cells

def test_one_of_our_instances_resized():
    found = timing.resizing(CASES / "synthesis.v", CASES / "final_one_resized.v", OURS)
    assert (found.ours, found.resized, found.removed, found.taken) == (2, {"_10_": ["aoi32_1", "aoi32_2"]}, [], {})


def test_none_of_our_instances_resized():
    found = timing.resizing(CASES / "synthesis.v", CASES / "final_none_resized.v", OURS)
    assert (found.ours, found.resized, found.removed, found.taken) == (2, {}, [], {})


def test_one_of_our_instances_removed():
    found = timing.resizing(CASES / "synthesis.v", CASES / "final_one_removed.v", OURS)
    assert (found.ours, found.resized, found.removed) == (2, {}, ["_11_"])


def test_a_kit_instance_resized_into_ours(tmp_path):
    final = edited(tmp_path, CASES / "final_none_resized.v", " sg13g2_nand2_2 _12_", " aoi32_2 _12_")
    found = timing.resizing(CASES / "synthesis.v", final, OURS)
    assert (found.resized, found.taken) == ({}, {"_12_": ["sg13g2_nand2_1", "aoi32_2"]})


def test_escaped_names_match_in_both_netlists():
    before = router_check.instance_cells(CASES / "synthesis.v")
    after = router_check.instance_cells(CASES / "final_one_resized.v")
    assert before["held[0]$_DFF_PN0_"] == after["held[0]$_DFF_PN0_"] == "sg13g2_dfrbpq_1"
    assert set(after) - set(before) == {"rebuffer1"}


@pytest.mark.parametrize("old, new, message", [
    (" oai32_1 _11_ (", " oai32_1 _10_ (", "_10_ twice"),
    ("endmodule\n", "", "no endmodule"),
    (" oai32_1 _11_ (", " oai32_1 (", "unparsed statement"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(RouterError, match=message):
        router_check.instance_cells(edited(tmp_path, CASES / "final_one_resized.v", old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RouterError, match="cannot read"):
        timing.resizing(CASES / "synthesis.v", tmp_path / "6_final.v", OURS)


# the repair column of the report

@pytest.mark.parametrize("repair, resized, shown", [
    ({"floorplan": 0, "CTS": 0, "global route": 0}, {}, "not exercised"),
    ({"floorplan": 0, "CTS": 0, "global route": 1}, {}, "0"),
    ({"floorplan": 1, "CTS": 0, "global route": 0}, {}, "0"),
    ({"floorplan": 0, "CTS": 0, "global route": 0}, {"_10_": ["aoi32_1", "aoi32_2"]}, "1"),
    ({"floorplan": 3, "CTS": 3, "global route": 8}, {"_10_": ["aoi32_1", "aoi32_2"]}, "1"),
])
def test_a_zero_count_reads_not_exercised_only_without_violations(repair, resized, shown):
    figures = {"repair": repair, "resizing": {"ours": 2, "resized": resized, "removed": [], "taken": {}}}
    assert peakfind.repair_cell(figures) == shown


def test_kit_runs_have_no_resize_count():
    assert peakfind.repair_cell({"repair": {"floorplan": 3, "CTS": 3, "global route": 8}}) == "kit cells only"
