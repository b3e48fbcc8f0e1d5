import json
import os
import re
import shutil
from pathlib import Path

import pytest

from tunedgatecells.block import peakfind, testbench, timing
from tunedgatecells.block.router_check import RouterError, count_cells
from tunedgatecells.block.timing import Stage, StaReport, TimingError, TimingPath

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "peakfind"
OURS = ["aoi222_1", "aoi32_1", "br5oi_1", "oai32_1"]
# our typ Liberty where the fixture's run read it
LIBERTY = Path(re.search(r"Executing Liberty frontend: (\S*/tunedgatecells_typ\.lib)",
                         (FIXTURES / "1_1_yosys_canonicalize.log").read_text()).group(1))


def edited(tmp_path, name, old, new, count=1):
    text = (FIXTURES / name).read_text()
    assert text.count(old) >= count, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


# timing reports

def test_typ_report():
    report = timing.read_sta(FIXTURES / "sta_typ.txt")
    assert (report.corner, report.worst_slack, report.tns) == ("typ", 0.5269, 0.0)
    assert [path.group for path in report.paths] == ["asynchronous", "core_clock"]
    worst = report.worst_path
    assert (worst.endpoint, worst.arrival, worst.required, worst.slack) == ("index[0]$_DFF_PN0_", 7.6676, 8.1945, 0.5269)
    assert report.power.total == pytest.approx(4.418659e-3)
    assert report.power.internal + report.power.switching + report.power.leakage == pytest.approx(4.418659e-3, rel=1e-6)


def test_slow_report():
    report = timing.read_sta(FIXTURES / "sta_slow.txt")
    assert (report.corner, report.worst_slack, report.tns, report.power) == ("slow", -3.8707, -35.7755, None)
    assert (report.worst_path.arrival, report.worst_path.slack) == (12.1478, -3.8707)


def test_arrival_is_the_sum_of_the_stage_delays_by_hand():
    # the reset path at typ: clock edge, network, input delay, rst_n, then six buffers to RESET_B,
    # each as (wire to the input pin, cell delay), typed in from the report
    delays = [0.0, 0.0, 1.6, 0.0, 0.0002, 0.2044, 0.0054, 0.2724, 0.0039, 0.2986, 0.0043, 0.2169,
              0.0021, 0.2396, 0.0025, 0.2134, 0.0019]
    assert sum(delays) == pytest.approx(3.0656, abs=1e-9)
    reset = timing.read_sta(FIXTURES / "sta_typ.txt").paths[0]
    assert reset.startpoint.startswith("rst_n") and [stage.delay for stage in reset.stages] == delays
    assert reset.arrival == 3.0655 and abs(sum(delays) - reset.arrival) <= 2e-4


def test_flow_figures_agree_with_ours():
    # The flow's own final report used the same netlist, SPEF and typ Liberty.
    metrics = json.loads((FIXTURES / "6_report.json").read_text())
    report = timing.read_sta(FIXTURES / "sta_typ.txt")
    assert report.worst_slack == pytest.approx(metrics["finish__timing__setup__ws"], abs=1e-3)
    assert report.power.total == pytest.approx(metrics["finish__power__total"], rel=0.01)


def test_worst_path_takes_the_least_slack_in_either_order(tmp_path):
    text = (FIXTURES / "sta_typ.txt").read_text()
    head, rest = text.split("Startpoint: ", 1)
    first, second_and_tail = rest.split("\nStartpoint: ", 1)
    second, tail = second_and_tail.split("\nworst slack", 1)
    swapped = tmp_path / "sta_typ.txt"
    swapped.write_text(f"{head}Startpoint: {second}\nStartpoint: {first}\nworst slack{tail}")
    report = timing.read_sta(swapped)
    assert [path.group for path in report.paths] == ["core_clock", "asynchronous"]
    assert report.worst_path.endpoint == "index[0]$_DFF_PN0_"
    for slacks in ((-0.3, -0.1), (-0.1, -0.3)):
        paths = [TimingPath("a", f"end{slack}", "core_clock", slack=slack) for slack in slacks]
        assert StaReport("typ", paths, -0.3, -0.4, None).worst_path.slack == -0.3


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.5269", "worst slack max 0.5271"),
    ("worst slack max 0.5269", "worst slack max 0.5267"),
])
def test_worst_slack_just_past_the_rounding_fails(tmp_path, old, new):
    with pytest.raises(TimingError, match="least path slack"):
        timing.read_sta(edited(tmp_path, "sta_typ.txt", old, new))


def test_worst_slack_within_the_rounding_passes(tmp_path):
    assert timing.read_sta(edited(tmp_path, "sta_typ.txt", "worst slack max 0.5269", "worst slack max 0.5270")).worst_slack == 0.527


@pytest.mark.parametrize("old, new, message", [
    ("    0.2044    1.8045 ^ input1/X", "    0.2144    1.8045 ^ input1/X", "add to"),
    ("0.5269   slack (MET)", "0.5269   slack (VIOLATED)", "marked"),
    ("0.5269   slack (MET)", "0.5369   slack (MET)", "required"),
    ("tns max 0.0000", "tns max -1.0000", "does not agree"),
    ("Sequential           1.472208e-03", "Sequential           2.472208e-03", "add to"),
    ("^ input1/X (sg13g2_buf_1)", "^ input1/X sg13g2_buf_1)", "unparsed"),
    ("Path Type: max", "Path Type: min", "setup"),
    ("worst slack max 0.5269", "worst slack 0.5269", "unparsed"),
    ("peakfind corner typ", "corner typ", "corner"),
])
def test_garbled_timing_reports_fail(tmp_path, old, new, message):
    with pytest.raises(TimingError, match=message):
        timing.read_sta(edited(tmp_path, "sta_typ.txt", old, new))


@pytest.mark.parametrize("cut", ["peakfind end\n", "tns max 0.0000\n", "worst slack max 0.5269\n"])
def test_timing_reports_without_a_section_fail(tmp_path, cut):
    with pytest.raises(TimingError):
        timing.read_sta(edited(tmp_path, "sta_typ.txt", cut, ""))


def test_timing_report_cut_off_inside_a_path_fails(tmp_path):
    path = tmp_path / "sta_typ.txt"
    path.write_text("\n".join((FIXTURES / "sta_typ.txt").read_text().splitlines()[:120]) + "\n")
    with pytest.raises(TimingError, match="cut off"):
        timing.read_sta(path)


def test_missing_or_empty_timing_report_fails(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        timing.read_sta(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(TimingError, match="no corner"):
        timing.read_sta(tmp_path / "empty.txt")


def test_our_cells_on_a_path_count_instances_once():
    path = TimingPath("a", "b", "core_clock", stages=[
        Stage("u1/A1", "aoi32_1", 0.0, 1.0), Stage("u1/Y", "aoi32_1", 0.2, 1.2),
        Stage("u2/A", "sg13g2_inv_1", 0.0, 1.2), Stage("u2/Y", "sg13g2_inv_1", 0.1, 1.3),
        Stage("u3/B1", "aoi32_1", 0.0, 1.3), Stage("u3/Y", "aoi32_1", 0.2, 1.5)])
    assert timing.our_cells_on(path, OURS) == {"aoi32_1": 2}


# synthesis logs

def test_cells_run_reads_our_liberty():
    read = timing.read_synthesis(FIXTURES / "1_1_yosys_canonicalize.log", FIXTURES / "1_2_yosys.log", LIBERTY, OURS)
    assert len(read.yosys) == 2 and read.abc == [f"{FIXTURES / '1_2_yosys.log'}:185"]


def test_kit_run_logs_fail_on_both_reads():
    with pytest.raises(TimingError, match="Yosys never read .*ABC never ran"):
        timing.read_synthesis(FIXTURES / "kit_1_1_yosys_canonicalize.log", FIXTURES / "kit_1_2_yosys.log", LIBERTY, OURS)


def test_abc_without_our_liberty_or_without_completion_fails(tmp_path):
    canonicalize = FIXTURES / "1_1_yosys_canonicalize.log"
    unfinished = edited(tmp_path, "1_2_yosys.log", "10.1.1. Executed ABC.", "10.1.1. ABC was stopped.")
    with pytest.raises(TimingError, match="ABC never ran"):
        timing.read_synthesis(canonicalize, unfinished, LIBERTY, OURS)
    barred = edited(tmp_path, "1_2_yosys.log", "-dont_use sg13g2_lgcp_1", "-dont_use oai32_1", count=2)
    with pytest.raises(TimingError, match="not to use oai32_1"):
        timing.read_synthesis(canonicalize, barred, LIBERTY, OURS)


def test_missing_synthesis_log_fails(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        timing.read_synthesis(tmp_path / "none.log", FIXTURES / "1_2_yosys.log", LIBERTY, OURS)


# metrics and netlist

def test_design_area_and_a_second_sum_from_the_liberty_files():
    area = timing.read_area(FIXTURES / "6_report.json")
    assert area == 32143.9
    counts = count_cells(FIXTURES / "6_final.v")
    areas = {}
    for liberty in (Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
                    ROOT / "views/lib/tunedgatecells_typ.lib"):
        for match in re.finditer(r'cell\s*\(\s*"?(\w+)"?\s*\)\s*\{\s*area\s*:\s*([\d.]+)', liberty.read_text()):
            areas[match.group(1)] = float(match.group(2))
    assert sum(count * areas[cell] for cell, count in counts.items()) == pytest.approx(area, rel=1e-3)


@pytest.mark.parametrize("text", ["{", "[]", '{"finish__design__instance__area__stdcell": "32143.9"}',
                                  '{"finish__design__instance__area__stdcell": 0}', '{"finish__design__die__area": 90000}'])
def test_garbled_metrics_fail(tmp_path, text):
    (tmp_path / "6_report.json").write_text(text)
    with pytest.raises(TimingError):
        timing.read_area(tmp_path / "6_report.json")


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        timing.read_area(tmp_path / "6_report.json")


def test_our_cells_in_the_final_netlist():
    counts = count_cells(FIXTURES / "6_final.v")
    assert {cell: counts.get(cell, 0) for cell in OURS} == {"aoi222_1": 5, "aoi32_1": 10, "br5oi_1": 0, "oai32_1": 29}


def test_garbled_or_missing_netlist_fails(tmp_path):
    text = (FIXTURES / "6_final.v").read_text()
    (tmp_path / "cut.v").write_text(text[: len(text) // 2])
    with pytest.raises(RouterError):
        count_cells(tmp_path / "cut.v")
    with pytest.raises(RouterError, match="cannot read"):
        count_cells(tmp_path / "none.v")


# the routed netlist against the model

def test_routed_netlist_matches_the_model(tmp_path, capsys):
    sources = testbench.netlist_sources(FIXTURES / "6_final.v", ROOT / "views" / "verilog", Path(os.environ["PDK_ROOT"]))
    applied, found = testbench.check(sources, tmp_path)
    with capsys.disabled():
        print(f"\npeakfind testbench: {applied} vectors on the cells run's final netlist, {len(found)} mismatches")
    assert found == []


# checks around the readers

def test_report_names_its_liberty_files():
    assert [Path(path).name for path in timing.read_sta(FIXTURES / "sta_slow.txt").liberty] == [
        "sg13g2_stdcell_slow_1p08V_125C.lib", "tunedgatecells_slow.lib"]


def test_report_without_liberty_files_fails(tmp_path):
    text = "".join(line for line in (FIXTURES / "sta_typ.txt").read_text().splitlines(keepends=True)
                   if not line.startswith("peakfind liberty"))
    (tmp_path / "sta_typ.txt").write_text(text)
    with pytest.raises(TimingError, match="no Liberty file"):
        timing.read_sta(tmp_path / "sta_typ.txt")


@pytest.mark.parametrize("worst, tns, agree", [
    (0.5, 0.0, True), (0.5, -0.0002, False), (0.0, 0.0, True),
    (-0.0001, -0.0001, True), (-3.8707, -35.7755, True), (-3.8707, -0.0002, False), (-3.8707, -3.8704, False),
    (-3.8707, -3.8706, True),
])
def test_tns_agrees_with_the_worst_slack(worst, tns, agree):
    assert timing.slacks_agree(worst, tns) is agree


def test_a_tns_less_negative_than_the_worst_slack_fails(tmp_path):
    with pytest.raises(TimingError, match="does not agree"):
        timing.read_sta(edited(tmp_path, "sta_slow.txt", "tns max -35.7755", "tns max -0.0002"))


@pytest.mark.parametrize("pattern", ["oai32*", "*", "aoi3?_1", "br5oi_1"])
def test_a_dont_use_pattern_that_bars_our_cells_fails(tmp_path, pattern):
    barred = edited(tmp_path, "1_2_yosys.log", "-dont_use sg13g2_lgcp_1", f"-dont_use {pattern}", count=2)
    with pytest.raises(TimingError, match="not to use"):
        timing.read_synthesis(FIXTURES / "1_1_yosys_canonicalize.log", barred, LIBERTY, OURS)


def test_a_dont_use_pattern_of_kit_cells_only_passes(tmp_path):
    kit_only = edited(tmp_path, "1_2_yosys.log", "-dont_use sg13g2_lgcp_1", "-dont_use sg13g2_*", count=2)
    assert timing.read_synthesis(FIXTURES / "1_1_yosys_canonicalize.log", kit_only, LIBERTY, OURS).abc


@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity"])
def test_metrics_that_are_not_finite_fail(tmp_path, value):
    (tmp_path / "6_report.json").write_text(f'{{"finish__design__instance__area__stdcell": {value}}}')
    with pytest.raises(TimingError):
        timing.read_area(tmp_path / "6_report.json")


def test_garbled_or_cut_synthesis_logs_fail(tmp_path):
    text = (FIXTURES / "1_2_yosys.log").read_text()
    first = text.index(" -liberty ")
    (tmp_path / "cut.log").write_text(text[: text.index(" -liberty ", first + 1)])
    with pytest.raises(TimingError, match="ABC never ran"):
        timing.read_synthesis(FIXTURES / "1_1_yosys_canonicalize.log", tmp_path / "cut.log", LIBERTY, OURS)
    (tmp_path / "binary.log").write_bytes(b"\xff\xfe\x00abc -liberty\n")
    with pytest.raises(TimingError, match="cannot read"):
        timing.read_synthesis(tmp_path / "binary.log", FIXTURES / "1_2_yosys.log", LIBERTY, OURS)


@pytest.mark.parametrize("delay, passes", [("0.2052", True), ("0.2056", False)])
def test_stage_sum_just_inside_and_past_its_rounding(tmp_path, delay, passes):
    # 17 stages allow 0.00015 + 17 x 0.00005 = 0.001 ns; the stages already add to 0.0001 above the arrival
    path = edited(tmp_path, "sta_typ.txt", "    0.2044    1.8045 ^ input1/X", f"    {delay}    1.8045 ^ input1/X")
    if passes:
        assert timing.read_sta(path).worst_slack == 0.5269
    else:
        with pytest.raises(TimingError, match="add to"):
            timing.read_sta(path)


@pytest.mark.parametrize("total, passes", [("1.544000e-03", True), ("1.546000e-03", False)])
def test_power_groups_just_inside_and_past_their_rounding(tmp_path, total, passes):
    # groups must add to the total within 0.1 %, 4.4e-6 W here
    path = edited(tmp_path, "sta_typ.txt", "1.060676e-07 1.540752e-03", f"1.060676e-07 {total}")
    if passes:
        assert timing.read_sta(path).power.total == pytest.approx(4.418659e-3)
    else:
        with pytest.raises(TimingError, match="power groups add to"):
            timing.read_sta(path)


# the platform's synthesis load

PLATFORM = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "config.mk"


def platform_copy(tmp_path, old="", new=""):
    text = PLATFORM.read_text()
    assert text.count(old) == 1 or not old, old
    path = tmp_path / "platforms" / "ihp-sg13g2" / "config.mk"
    path.parent.mkdir(parents=True)
    path.write_text(text.replace(old, new) if old else text)
    return tmp_path


def test_synthesis_load_of_the_installed_platform():
    assert peakfind.synthesis_load(Path(os.environ["FLOW_HOME"])) == {"ABC_LOAD_IN_FF": "6.0",
                                                                       "ABC_DRIVER_CELL": "sg13g2_buf_4"}


@pytest.mark.parametrize("old, new, message", [
    ("export ABC_LOAD_IN_FF = 6.0\n", "", "0 settings of ABC_LOAD_IN_FF"),
    ("export ABC_DRIVER_CELL = sg13g2_buf_4\n", "", "0 settings of ABC_DRIVER_CELL"),
    ("export ABC_LOAD_IN_FF = 6.0\n", "export ABC_LOAD_IN_FF = 6.0\nexport ABC_LOAD_IN_FF = 15\n", "2 settings"),
    ("export ABC_LOAD_IN_FF = 6.0\n", "export ABC_LOAD_IN_FF = 6 fF\n", "not a load"),
    ("export ABC_LOAD_IN_FF = 6.0\n", "export ABC_LOAD_IN_FF =\n", "with a value"),
    ("export ABC_DRIVER_CELL = sg13g2_buf_4\n", "export ABC_DRIVER_CELL = sg13g2_buf_4 X\n", "not a cell name"),
])
def test_missing_or_garbled_synthesis_load_fails(tmp_path, old, new, message):
    with pytest.raises(peakfind.InputError, match=message):
        peakfind.synthesis_load(platform_copy(tmp_path, old, new))


def test_synthesis_load_reads_a_conditional_setting(tmp_path):
    home = platform_copy(tmp_path, "export ABC_LOAD_IN_FF = 6.0\n", "export ABC_LOAD_IN_FF ?= 15\n")
    assert peakfind.synthesis_load(home)["ABC_LOAD_IN_FF"] == "15"


def test_missing_platform_configuration_fails(tmp_path):
    with pytest.raises(peakfind.InputError, match="cannot read the platform configuration"):
        peakfind.synthesis_load(tmp_path)
