import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from tunedgatecells.layout import (
    build, draw, gdsread, lclayout_launch, lclayout_post, lclayout_runner, pin_access, placer, template,
)
from tunedgatecells.layout.gdsread import LayoutError
from tunedgatecells.layout.lclayout_runner import (
    CdlError,
    ending,
    exception_line,
    lvs_verdict,
    rename_device_classes,
    routed,
    routings,
    write_lclayout_cdl,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LOGS = Path(__file__).parent / "fixtures" / "lclayout"
AOI32 = CASES / "aoi32_1.cdl"
INVERTER = CASES / "placer_internal_inverter.cdl"
PORTS = ["Y", "A1", "A2", "A3", "B1", "B2", "VDD", "VSS"]
SOURCE = """expression = "{expression}"
style = "sp"
drive = 1
generator = "{generator}"
kit_cell = "sg13g2_a21oi_1"
"""
LCLAYOUT_PYTHON = ROOT / ".venv-lclayout" / "bin" / "python"

LOADER = """
import collections, json, sys
from lccommon.net_util import load_transistor_netlist
transistors, pins = load_transistor_netlist(sys.argv[1], sys.argv[2])
print(json.dumps(collections.Counter(t.channel_type.name for t in transistors)))
"""


def load_with_lclayout(cdl_path, cell):
    assert LCLAYOUT_PYTHON.is_file(), f"lclayout environment missing: {LCLAYOUT_PYTHON}"
    return subprocess.run(
        [str(LCLAYOUT_PYTHON), "-c", LOADER, str(cdl_path), cell],
        capture_output=True,
        text=True,
    )


def garble(text, replacement):
    lines = text.splitlines(keepends=True)
    index = next(i for i, line in enumerate(lines) if line.startswith("MN0 "))
    lines[index] = replacement + "\n"
    return "".join(lines)


# lclayout loader

def test_loader_finds_five_nmos_and_five_pmos(tmp_path):
    copy = tmp_path / "aoi32_1.lclayout.cdl"
    assert write_lclayout_cdl(AOI32, copy) == 10

    loaded = load_with_lclayout(copy, "aoi32_1")

    assert loaded.returncode == 0, loaded.stderr
    assert json.loads(loaded.stdout) == {"NMOS": 5, "PMOS": 5}


def test_loader_calls_kit_classes_pmos():
    loaded = load_with_lclayout(AOI32, "aoi32_1")

    assert loaded.returncode == 0, loaded.stderr
    assert json.loads(loaded.stdout) == {"PMOS": 10}


def test_loader_rejects_garbled_device_line(tmp_path):
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(garble(AOI32.read_text(), "MN0 Y A1 nmos m=1 w=740.00n l=130.00n ng=1"))

    loaded = load_with_lclayout(garbled, "aoi32_1")

    assert loaded.returncode != 0
    assert "four nodes" in loaded.stderr


# Technology file

TECH_VALUES = """
import json, runpy, sys
values = runpy.run_path(sys.argv[1])
print(json.dumps({
    "grid_ys": values["grid_ys"],
    "rail_keepout": values["rail_keepout"],
    "rows": {str(keepout): values["routing_rows"](keepout) for keepout in (420, 421)},
    "diffusion_offset": values["transistor_offset_y"],
    "height": values["unit_cell_height"],
    "wire_width": values["wire_width"],
    "via_size": values["via_size"],
    "spacing": {f"{first} {second}": value for (first, second), value in values["min_spacing"].items()},
    "enclosure": {f"{first} {second}": value for (first, second), value in values["minimum_enclosure"].items()},
}))
"""


@pytest.fixture(scope="module")
def tech_values():
    assert LCLAYOUT_PYTHON.is_file(), f"lclayout environment missing: {LCLAYOUT_PYTHON}"
    result = subprocess.run([str(LCLAYOUT_PYTHON), "-c", TECH_VALUES, str(lclayout_runner.TECH_FILE)],
                            capture_output=True, text=True, env={**os.environ, "PYTHONHASHSEED": "0"})
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_rail_keepout_matches_hand_calculation(tech_values):
    # half the 0.44 um rail, M1.b 0.18 um, and half a 0.30 um contact pad
    assert tech_values["rail_keepout"] == 220 + 180 + 150
    assert tech_values["grid_ys"] == [0, 840, 1260, 1680, 2100, 2520, 2940, 3780]


def test_track_row_at_the_keepout_stays_and_one_past_it_goes(tech_values):
    assert tech_values["rows"]["420"] == [0, 420, 840, 1260, 1680, 2100, 2520, 2940, 3360, 3780]
    assert tech_values["rows"]["421"] == [0, 840, 1260, 1680, 2100, 2520, 2940, 3780]


def test_no_row_lies_where_a_contact_would_grow_the_diffusion(tech_values):
    # a contact closer than Cnt.c plus half a contact to a diffusion edge widens the diffusion
    reach = tech_values["enclosure"]["ndiffusion ndiff_contact"] + tech_values["via_size"]["ndiff_contact"] // 2
    assert reach == 70 + 80
    bottom, top = tech_values["diffusion_offset"], tech_values["height"] - tech_values["diffusion_offset"]
    assert (bottom, top) == (480, 3300)
    inside = [row for row in tech_values["grid_ys"] if bottom < row < bottom + reach or top - reach < row < top]
    assert inside == []


def test_via1_spacing_covers_a_contact_pad(tech_values):
    # lclayout's margin between a Via1 node and a Metal1 node of another net
    widths = tech_values["wire_width"]
    via_to_metal = (tech_values["spacing"]["metal1 metal1"] + tech_values["via_size"]["via1"] // 2
                    + tech_values["enclosure"]["metal1 via1"])
    margin = widths["via1"] // 2 + widths["metal1"] // 2 + via_to_metal
    # half a 0.29 um Via1 pad, M1.b 0.18 um, half a 0.30 um contact pad
    assert margin == 145 + 180 + 150
    assert margin - widths["via1"] // 2 == 405


def test_via1_stays_inside_the_outline(tech_values):
    spacing = tech_values["spacing"]
    assert spacing["via1 metal2"] == 210 + 50
    halo = max(spacing["metal2 metal2"], spacing["via1 metal2"]) // 2
    # a Via1's centre from the outline: its half width and spacing, less the halo beyond the outline
    assert tech_values["via_size"]["via1"] // 2 + spacing["via1 metal2"] - halo == 225
    assert 225 > 190 // 2 + 50


# Launcher

def test_conflicts_are_listed_from_both_nodes():
    table = {"via": {"metal_a", "metal_b"}, "metal_a": {"metal_a", "metal_c"}}
    assert lclayout_launch.symmetric(table) == {
        "via": {"metal_a", "metal_b"},
        "metal_a": {"metal_a", "metal_c", "via"},
        "metal_b": {"metal_b", "via"},
        "metal_c": {"metal_c", "metal_a"},
    }
    assert table == {"via": {"metal_a", "metal_b"}, "metal_a": {"metal_a", "metal_c"}}


def test_listing_does_not_depend_on_order():
    first = {"a": {"b"}, "b": {"b"}}
    second = {"b": {"b"}, "a": {"b"}}
    assert lclayout_launch.symmetric(first) == lclayout_launch.symmetric(second) == {"a": {"b"}, "b": {"a", "b"}}
    assert lclayout_launch.symmetric({}) == {}


PATCHED = """
import json, runpy, sys
from lclayout.graphrouter import pathfinder
seen = {}
pathfinder._route = lambda *arguments, node_conflict=None, **options: seen.update(node_conflict)
runpy.run_path(sys.argv[1])["patch"]()
pathfinder._route(None, None, signals={}, node_conflict={"via": {"metal"}})
print(json.dumps({node: sorted(others) for node, others in seen.items()}))
"""


def test_launcher_hands_lclayout_the_listing_from_both_nodes():
    result = subprocess.run([str(LCLAYOUT_PYTHON), "-c", PATCHED, str(lclayout_runner.LAUNCHER)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == {"via": ["metal"], "metal": ["metal", "via"]}


# Study networks

def test_study_networks_are_the_signed_off_cells():
    study = sorted(path.stem for path in (CASES / "lclayout").glob("*.cdl"))
    config = tomllib.loads((ROOT / "signoff" / "lclayout.toml").read_text())["library"]
    assert config["cells"] == study
    assert config["schematic"] == "tests/cases/lclayout/{cell}.cdl"


# Renamed copy

def test_copy_differs_only_in_class_names(tmp_path):
    copy = tmp_path / "aoi32_1.lclayout.cdl"
    write_lclayout_cdl(AOI32, copy)
    source_lines = AOI32.read_text().splitlines(keepends=True)
    copy_lines = copy.read_text().splitlines(keepends=True)

    assert len(copy_lines) == len(source_lines)
    changed = [(old, new) for old, new in zip(source_lines, copy_lines) if old != new]
    assert len(changed) == 10
    for old, new in changed:
        expected = old.replace(" sg13_lv_nmos ", " nmos ").replace(" sg13_lv_pmos ", " pmos ")
        assert new == expected


@pytest.mark.parametrize(
    "line",
    [
        "MN0 Y A1 net1 sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1",
        "MN0 Y A1 net1 VSS sg13_hv_nmos m=1 w=740.00n l=130.00n ng=1",
        "MN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=740.00n l= ng=1",
        "XN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1",
        "+ w=740.00n",
    ],
)
def test_rename_rejects_garbled_device_line(line):
    with pytest.raises(CdlError):
        rename_device_classes(garble(AOI32.read_text(), line))


def test_rename_rejects_schematic_without_devices():
    with pytest.raises(CdlError):
        rename_device_classes(".SUBCKT empty Y VDD VSS\n.ENDS\n")


# Log reading

def test_lvs_verdict_reads_one_line():
    assert lvs_verdict("x\nstandalone INFO: LVS result: SUCCESS\n") is True
    assert lvs_verdict("x\nstandalone INFO: LVS result: FAILED\n") is False


def test_lvs_verdict_missing_or_repeated_is_none():
    assert lvs_verdict("standalone INFO: Routing successful.\n") is None
    assert lvs_verdict("") is None
    assert lvs_verdict("LVS result: SUCCESS\nLVS result: SUCCESS\n") is None
    assert lvs_verdict("LVS result: SUCCESS\nLVS result: FAILED\n") is None
    assert lvs_verdict("LVS result: FAILED\nLVS result: SUCCESS\n") is None


LIMIT = "router stopped at 200 iterations with conflicts left on 2 placements"
CRASH = "lclayout crashed: Exception: Graph has been disconnected by removal of reserved nodes (D)."
NOT_UNDERSTOOD = "lclayout log not understood"
TRACEBACK = "Traceback (most recent call last):\n"
PASSED = ("pathfinder INFO: Start global routing.\npathfinder INFO: Global routing done in 83 iterations\n"
          "pathfinder INFO: Start global routing.\npathfinder INFO: Global routing done in 0 iterations\n")


def log(name):
    return (LOGS / name).read_text()


def test_routings_read_each_ending():
    assert routings(PASSED) == ["routed", "routed"]
    assert routings(log("sp5oi_1_limit.log")) == ["limit 200", "limit 200"]
    assert routings(log("bx5oi_1_crash.log")) == ["open"]
    assert routings("") == []


def test_a_run_is_routed_when_its_last_routing_finished():
    limit = "Start global routing.\nFailed to route: reached maximum iterations (200)\n"
    assert routed(PASSED)
    assert routed(limit + PASSED)
    assert not routed(PASSED + limit)
    assert not routed(PASSED + "Start global routing.\n")
    assert not routed("Start global routing.\n" + PASSED)
    assert not routed("")


def test_limit_log_names_the_limit():
    assert ending(log("sp5oi_1_limit.log")) == LIMIT


def test_crash_log_names_the_exception():
    assert exception_line(log("bx5oi_1_crash.log")) == CRASH.removeprefix("lclayout crashed: ")
    assert ending(log("bx5oi_1_crash.log")) == CRASH


@pytest.mark.parametrize("text", [
    "",
    "\x00\x13 not a log\n" * 3,
    log("sp5oi_1_limit.log").split(TRACEBACK)[0],
    log("bx5oi_1_crash.log").split(TRACEBACK)[0],
    log("sp5oi_1_limit.log").replace("Exception: Failed to create layout", "  Failed to create layout"),
])
def test_garbled_empty_or_cut_log_is_not_understood(text):
    assert ending(text) == NOT_UNDERSTOOD


def test_limit_then_crash_is_a_crash():
    placements = log("sp5oi_1_limit.log").split(TRACEBACK)[0]
    text = placements + "pathfinder INFO: Start global routing.\n" + TRACEBACK + "  File x\nKeyError: 'D'\n"
    assert ending(text) == "lclayout crashed: KeyError: 'D'"


def test_limit_without_its_warning_is_not_a_limit():
    text = log("sp5oi_1_limit.log").replace("Failed to route: reached maximum iterations (200)", "", 1)
    assert ending(text) == "lclayout crashed: Exception: Failed to create layout"


# Runner
# Each lclayout run of aoi32_1 takes about 10 s, so the runner's run and the one
# inside the forced build below are compared with each other.

@pytest.fixture(scope="module")
def aoi32_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    return folder, lclayout_runner.run("aoi32_1", AOI32, folder)


def test_run_lays_out_aoi32_1(aoi32_run):
    folder, result = aoi32_run

    assert result.passed, result.reason
    assert result.gds == folder / "aoi32_1.gds"
    assert result.log.is_file()
    assert result.cdl.read_text().count(" nmos ") == 5


def test_run_repeats_its_geometry(aoi32_run, forced):
    first = aoi32_run[1]
    assert first.passed, first.reason

    layouts = []
    for gds in (first.gds, forced["out"] / build.LCLAYOUT_RUN / "aoi32_1.gds"):
        layout = db.Layout()
        layout.read(str(gds))
        layouts.append(layout)
    infos = [{layout.get_info(index).to_s() for index in layout.layer_indexes()} for layout in layouts]
    assert infos[0] == infos[1]
    for index in layouts[0].layer_indexes():
        other = layouts[1].find_layer(layouts[0].get_info(index))
        shapes = [db.Region(layouts[0].top_cell().begin_shapes_rec(index)),
                  db.Region(layouts[1].top_cell().begin_shapes_rec(other))]
        assert (shapes[0] ^ shapes[1]).is_empty(), layouts[0].get_info(index).to_s()
        texts = [sorted((shape.text_string, shape.text_pos.x, shape.text_pos.y)
                        for shape in layout.top_cell().shapes(layer).each() if shape.is_text())
                 for layout, layer in zip(layouts, (index, other))]
        assert texts[0] == texts[1]


def test_run_fails_on_unknown_cell(tmp_path):
    result = lclayout_runner.run("aoi99_1", AOI32, tmp_path)

    assert not result.passed
    assert result.exit_code != 0
    assert not result.wrote_gds
    assert "exited with status" in result.reason


def test_run_fails_on_garbled_schematic(tmp_path):
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(garble(AOI32.read_text(), "MN0 Y A1 nmos"))

    result = lclayout_runner.run("aoi32_1", garbled, tmp_path / "out")

    assert not result.passed
    assert result.exit_code is None
    assert "schematic not usable" in result.reason


def test_run_fails_without_lclayout(tmp_path, monkeypatch):
    monkeypatch.setattr(lclayout_runner, "LCLAYOUT_PYTHON", tmp_path / "missing" / "lclayout")

    result = lclayout_runner.run("aoi32_1", AOI32, tmp_path)

    assert not result.passed
    assert "lclayout not found" in result.reason


def test_run_fails_without_setarch(tmp_path, monkeypatch):
    monkeypatch.setattr(lclayout_runner.shutil, "which", lambda name: None)

    result = lclayout_runner.run("aoi32_1", AOI32, tmp_path)

    assert not result.passed
    assert "setarch not found" in result.reason


def test_run_ignores_stale_gds(tmp_path):
    (tmp_path / "aoi32_1.gds").write_bytes(b"stale")
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(garble(AOI32.read_text(), "MN0 Y A1 nmos"))

    result = lclayout_runner.run("aoi32_1", garbled, tmp_path)

    assert not result.passed
    assert not (tmp_path / "aoi32_1.gds").exists()


# Generator choice

def project(root, name="aoi32_1", netlist=AOI32, generator="klayout"):
    (root / "cells").mkdir(parents=True)
    (root / "cells" / f"{name}.toml").write_text(SOURCE.format(expression="!(a*b)", generator=generator))
    (root / "build" / "net").mkdir(parents=True)
    (root / "build" / "net" / f"{name}.cdl").write_text(Path(netlist).read_text())
    return root


def written(root, name="aoi32_1", out="build/layout"):
    return build.outputs(name, root / out)


def without_lclayout(monkeypatch, tmp_path):
    monkeypatch.setattr(lclayout_runner, "LCLAYOUT_PYTHON", tmp_path / "missing" / "lclayout")


@pytest.fixture(scope="module")
def forced(tmp_path_factory):
    root = project(tmp_path_factory.mktemp("forced"))
    summary = build.build("aoi32_1", root, generator="lclayout", out=Path("build/lclayout"))
    return {"root": root, "out": root / "build" / "lclayout", "summary": summary}


def test_fallback_names_both_generators_reasons(tmp_path, capsys):
    with pytest.raises(LayoutError, match="internal inverters"):
        draw.first_clean(placer.plans(INVERTER, "x_1"))
    root = project(tmp_path, "x_1", INVERTER)

    with pytest.raises(build.PinAccessError) as refused:
        build.build("x_1", root)

    record = json.loads(written(root, "x_1")["generator"].read_text())
    reasons = record["failures"]
    assert str(refused.value) == "; ".join(reasons)
    assert len(reasons) == 2
    assert reasons[0].startswith("klayout: ") and "internal inverters" in reasons[0]
    assert reasons[1].startswith("lclayout: pin access fails: ")
    assert record == {"cell": "x_1", "configured": "klayout", "forced": False, "generator": None,
                      "fallback_reason": None, "pins": None, "failures": reasons}
    output = capsys.readouterr()
    assert "layout x_1: klayout failed, trying lclayout: " in output.out
    assert "layout x_1: lclayout drew the cell, but it is refused" in output.err
    for key in ("gds", "lef", "pins"):
        assert not written(root, "x_1")[key].exists(), key


def pin_x(gds, pin):
    return {label.name: label.x for label in gdsread.read_cell(gds).labels}[pin]


def test_lclayout_falls_back_to_klayout(tmp_path, monkeypatch, capsys):
    without_lclayout(monkeypatch, tmp_path)
    root = project(tmp_path / "project", generator="lclayout")

    summary = build.build("aoi32_1", root)

    assert summary["generator"] == "klayout"
    assert "lclayout not found" in summary["fallback_reason"]
    assert "layout aoi32_1: lclayout failed, trying klayout: " in capsys.readouterr().out
    assert json.loads(written(root)["generator"].read_text())["generator"] == "klayout"


def test_both_generators_failing_leave_no_output(tmp_path, monkeypatch):
    without_lclayout(monkeypatch, tmp_path)
    root = project(tmp_path / "project", "x_1", INVERTER)

    with pytest.raises(LayoutError, match="klayout: .*internal inverters.*; lclayout: .*lclayout not found") as failed:
        build.build("x_1", root)
    assert not isinstance(failed.value, build.PinAccessError)
    assert [written(root, "x_1")[key].exists() for key in ("gds", "lef", "pins")] == [False, False, False]
    reasons = json.loads(written(root, "x_1")["generator"].read_text())["failures"]
    assert len(reasons) == 2 and str(failed.value) == "; ".join(reasons)


def test_unreadable_netlist_stops_before_any_generator(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lclayout_runner, "run", lambda *arguments: pytest.fail("lclayout ran"))
    root = project(tmp_path, netlist=CASES / "placer_unclosed.cdl")

    with pytest.raises(LayoutError, match="no .ENDS"):
        build.build("aoi32_1", root)
    assert "trying" not in capsys.readouterr().out


def test_forced_generator_does_not_fall_back(tmp_path, monkeypatch):
    without_lclayout(monkeypatch, tmp_path)
    root = project(tmp_path / "project")

    with pytest.raises(LayoutError, match="lclayout not found"):
        build.build("aoi32_1", root, generator="lclayout")
    assert [written(root)[key].exists() for key in ("gds", "lef", "pins")] == [False, False, False]
    assert json.loads(written(root)["generator"].read_text())["generator"] is None


def test_unknown_forced_generator_is_refused(tmp_path):
    root = project(tmp_path)
    with pytest.raises(LayoutError, match="unknown generator 'nogenerator'"):
        build.build("aoi32_1", root, generator="nogenerator")


def garbled_run(tmp_path, content):
    gds = tmp_path / "run" / "aoi32_1.gds"
    gds.parent.mkdir()
    if content is not None:
        gds.write_bytes(content)

    def run(name, cdl, out):
        return lclayout_runner.LclayoutResult(name=name, cdl=cdl, gds=gds, log=gds.with_suffix(".log"),
                                              exit_code=0, wrote_gds=True, lvs_passed=True)
    return run


@pytest.mark.parametrize("content, message", [
    (None, "lclayout wrote no GDS"),
    (b"not a stream file", "cannot read lclayout's GDS"),
])
def test_unusable_lclayout_gds_fails_clearly(tmp_path, monkeypatch, content, message):
    monkeypatch.setattr(lclayout_runner, "run", garbled_run(tmp_path, content))
    root = project(tmp_path / "project")

    with pytest.raises(LayoutError, match=message):
        build.build("aoi32_1", root, generator="lclayout")
    assert [written(root)[key].exists() for key in ("gds", "lef", "pins")] == [False, False, False]


def test_unusable_lclayout_gds_falls_back_to_klayout(tmp_path, monkeypatch):
    monkeypatch.setattr(lclayout_runner, "run", garbled_run(tmp_path, b"not a stream file"))
    root = project(tmp_path / "project", generator="lclayout")

    summary = build.build("aoi32_1", root)

    assert summary["generator"] == "klayout"
    assert "cannot read lclayout's GDS" in summary["fallback_reason"]


def test_main_names_the_fallback(tmp_path, monkeypatch, capsys):
    without_lclayout(monkeypatch, tmp_path)
    root = project(tmp_path / "project", generator="lclayout")
    monkeypatch.chdir(root)

    assert build.main("aoi32_1") == 0
    assert "layout aoi32_1: klayout (fallback), " in capsys.readouterr().out


def test_lclayout_cell_failing_pins_is_refused_in_build_layout(tmp_path, monkeypatch, forced):
    raw = (forced["out"] / build.LCLAYOUT_RUN / "aoi32_1.gds").read_bytes()
    monkeypatch.setattr(lclayout_runner, "run", garbled_run(tmp_path, raw))
    root = project(tmp_path / "project")

    with pytest.raises(build.PinAccessError, match="^lclayout: pin access fails: A1 A2 A3 B1 B2 Y below 2 points"):
        build.build("aoi32_1", root, generator="lclayout")
    assert [written(root)[key].exists() for key in ("gds", "lef", "pins")] == [False, False, False]


def layout_command(root, *arguments):
    environment = {**os.environ, "PYTHONHASHSEED": "0", "PYTHONPATH": str(ROOT)}
    command = [sys.executable, "-m", "tunedgatecells", "layout", *arguments]
    return subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True)


# lclayout routes sp5oi_1's two placements for 200 iterations each, about 3 CPU-minutes.
def test_sp5oi_1_is_refused_with_both_reasons(tmp_path):
    root = project(tmp_path, "sp5oi_1", CASES / "sp5oi_1.cdl")

    result = layout_command(root, "sp5oi_1")

    assert result.returncode == build.ERROR, result.stderr
    assert "klayout: this generator needs at most one NMOS device per input" in result.stderr
    assert "lclayout: lclayout did not pass: " in result.stderr
    assert f"lclayout exited with status 1, {LIMIT}" in result.stderr
    paths = written(root, "sp5oi_1")
    assert [paths[key].exists() for key in ("gds", "lef", "pins")] == [False, False, False]
    assert len(json.loads(paths["generator"].read_text())["failures"]) == 2


# lclayout stops within 5 s on this bridge-style network.
def test_bridge_network_crash_is_named(tmp_path):
    environment = {**os.environ, "PYTHONHASHSEED": "0", "PYTHONPATH": str(ROOT)}
    command = [sys.executable, "-m", "tunedgatecells", "net", "!(a*b*d + c*e + c*d)", "--style", "bridge",
               "--name", "bx5oi_1"]
    assert subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True).returncode == 0

    result = layout_command(tmp_path, "bx5oi_1")

    assert result.returncode == build.ERROR, result.stderr
    assert f"lclayout: lclayout did not pass: lclayout exited with status 1, {CRASH}" in result.stderr
    assert "router stopped" not in result.stderr


def test_layout_command_takes_generator_and_folder(tmp_path):
    root = project(tmp_path)

    result = layout_command(root, "aoi32_1", "--generator", "klayout", "--out", "build/other")

    assert result.returncode == 0, result.stderr
    assert written(root, out="build/other")["gds"].is_file()
    assert not (root / "build" / "layout").exists()


# Post-processing of a small drawn source

def source_cell(path, width, p_plus_margin=105, height=template.HEIGHT, name="cell_1", extra=()):
    """A cell shaped like lclayout's output: outline, P+ diffusion, one labelled pad."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, box):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))

    put(gdsread.layer("prBoundary.boundary"), (0, 0, width, height))
    if p_plus_margin is not None:
        for layer in ("Activ.drawing", "pSD.drawing"):
            put(gdsread.layer(layer), (p_plus_margin, 2180, width - p_plus_margin, 3300))
        put(gdsread.layer("GatPoly.drawing"), (width // 2 - 65, 2000, width // 2 + 65, 3480))
    put(gdsread.layer("Metal1.drawing"), (200, 1530, 500, 1830))
    cell.shapes(layout.layer(*gdsread.layer("Metal1.text"))).insert(db.Text("A", db.Trans(350, 1680)))
    for layer, item in extra:
        shapes = cell.shapes(layout.layer(*layer))
        shapes.insert(item)
    layout.write(str(path))
    return path


def read_back(path, layer_name):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*gdsread.layer(layer_name))
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("width, sites", [(1, 1), (480, 1), (481, 2), (960, 2), (961, 3)])
def test_sites_round_up_to_the_grid(width, sites):
    assert template.sites_for(width) == sites


@pytest.mark.parametrize("width", [0, -480])
def test_sites_refuse_an_empty_width(width):
    with pytest.raises(LayoutError, match="not positive"):
        template.sites_for(width)


@pytest.mark.parametrize("width, margin, sites, shift", [
    (960, None, 2, 0),
    (961, None, 3, 0),
    (950, 105, 2, 5),
    (955, 105, 3, 5),
    (960, 110, 2, 0),
])
def test_width_is_padded_to_the_site_grid(tmp_path, width, margin, sites, shift):
    source = source_cell(tmp_path / "source.gds", width, margin)

    placed = lclayout_post.place(source, tmp_path / "placed.gds", "cell_1")

    assert (placed.sites, placed.shift, placed.source_width) == (sites, shift, width)
    assert read_back(tmp_path / "placed.gds", "prBoundary.boundary").bbox() == db.Box(
        0, 0, sites * template.SITE, template.HEIGHT)
    assert pin_x(tmp_path / "placed.gds", "A") == 350 + shift


def test_p_plus_keeps_its_psd_enclosure_on_both_sides(tmp_path):
    source = source_cell(tmp_path / "source.gds", 950, 105)
    lclayout_post.place(source, tmp_path / "placed.gds", "cell_1")

    p_plus = read_back(tmp_path / "placed.gds", "Activ.drawing") & db.Region(db.Box(0, 2000, 10000, 3400))
    psd = read_back(tmp_path / "placed.gds", "pSD.drawing")
    enclosure = template.kit_rules().psd_enclosure
    assert p_plus.bbox() == db.Box(110, 2180, 850, 3300)
    assert (p_plus.sized(enclosure) - psd).is_empty()
    assert not (p_plus.sized(enclosure + 5) - psd).is_empty()


@pytest.mark.parametrize("case, message", [
    ("missing", "lclayout wrote no GDS"),
    ("garbled", "cannot read lclayout's GDS"),
    ("other_cell", "has no cell cell_1"),
    ("no_outline", "prBoundary is not one rectangle"),
    ("short", "the template's height"),
    ("label_off_metal", "label B at \\(600, 600\\) is on no Metal1"),
    ("repeated_label", "labelled A more than once"),
    ("metal2_label", "ports must be on Metal1"),
    ("unknown_layer", "layer 99/0 is not one the post-processing knows"),
    ("wide_well", "NWell reaches outside the template's NWell"),
    ("loose_tap", "diffusion without a gate at \\(2655,3340;2955,3600\\)"),
])
def test_unusable_source_is_refused(tmp_path, case, message):
    source = tmp_path / "source.gds"
    text = gdsread.layer("Metal1.text")
    if case == "garbled":
        source.write_bytes(b"\x00\x06\x00\x02garbled")
    elif case == "loose_tap":
        source_cell(source, 3360, extra=[(gdsread.layer("Activ.drawing"), db.Box(2655, 3340, 2955, 3600))])
    elif case == "other_cell":
        source_cell(source, 960, name="cell_2")
    elif case == "no_outline":
        source_cell(source, 960)
        layout = db.Layout()
        layout.read(str(source))
        layout.clear_layer(layout.find_layer(*gdsread.layer("prBoundary.boundary")))
        layout.write(str(source))
    elif case == "short":
        source_cell(source, 960, height=template.HEIGHT - 420)
    elif case == "label_off_metal":
        source_cell(source, 960, extra=[(text, db.Text("B", db.Trans(600, 600)))])
    elif case == "repeated_label":
        source_cell(source, 960, extra=[(text, db.Text("A", db.Trans(300, 1600)))])
    elif case == "metal2_label":
        source_cell(source, 960, extra=[(gdsread.layer("Metal2.text"), db.Text("A", db.Trans(350, 1680)))])
    elif case == "unknown_layer":
        source_cell(source, 960, extra=[((99, 0), db.Box(0, 0, 100, 100))])
    elif case == "wide_well":
        source_cell(source, 960, extra=[(gdsread.layer("NWell.drawing"), db.Box(0, 1000, 960, 3780))])

    with pytest.raises(LayoutError, match=message):
        lclayout_post.place(source, tmp_path / "placed.gds", "cell_1")
    assert not (tmp_path / "placed.gds").exists()


# Post-processed aoi32_1

def test_forced_aoi32_1_is_recorded_as_lclayout(forced):
    summary = forced["summary"]
    record = json.loads(written(forced["root"], out="build/lclayout")["generator"].read_text())

    assert summary["generator"] == "lclayout" and summary["fallback_reason"] is None
    assert summary["refusal"] == "pin access fails: A1 A2 A3 B1 B2 Y below 2 points, least A1 0"
    assert record == {"cell": "aoi32_1", "configured": "klayout", "forced": True, "generator": "lclayout",
                      "fallback_reason": None, "pins": "FAIL", "failures": ["lclayout: " + summary["refusal"]]}
    assert summary["gates"] == sorted(summary["gates"], key=lambda pin: pin_x(forced["out"] / "aoi32_1.gds", pin))
    assert sorted(summary["gates"]) == ["A1", "A2", "A3", "B1", "B2"]
    assert not (forced["root"] / "build" / "layout").exists()


def test_aoi32_1_holds_the_template(forced):
    gds = forced["out"] / "aoi32_1.gds"
    sites = forced["summary"]["sites"]
    frame = draw.Drawing(placer.Plan(gates=[], rows={}, sites=sites))
    frame.template()

    assert sites == 7
    assert read_back(gds, "prBoundary.boundary").bbox() == db.Box(0, 0, sites * template.SITE, template.HEIGHT)
    assert (read_back(gds, "NWell.drawing") ^ frame.shapes["nwell"]).is_empty()
    for key, layer in (("metal", "Metal1.drawing"), ("active", "Activ.drawing"), ("contact", "Cont.drawing"),
                       ("psd", "pSD.drawing"), ("pin", "Metal1.pin")):
        assert (frame.shapes[key] - read_back(gds, layer)).is_empty(), layer
    labels = {(label.name, label.x, label.y) for label in gdsread.read_cell(gds, "aoi32_1").labels}
    assert {("VSS", sites * template.SITE // 2, 0), ("VDD", sites * template.SITE // 2, template.HEIGHT)} <= labels
    assert sorted(name for name, x, y in labels) == sorted(PORTS)


def test_aoi32_1_keeps_lclayout_geometry(forced):
    raw = forced["out"] / build.LCLAYOUT_RUN / "aoi32_1.gds"
    gds = forced["out"] / "aoi32_1.gds"
    shift = pin_x(gds, "A1") - pin_x(raw, "A1")

    assert 0 <= shift < template.SITE
    for layer in ("GatPoly.drawing", "Via1.drawing", "Metal2.drawing"):
        assert (read_back(raw, layer).moved(shift, 0) ^ read_back(gds, layer)).is_empty(), layer
    assert (read_back(raw, "Metal1.drawing").moved(shift, 0) - read_back(gds, "Metal1.drawing")).is_empty()


def test_aoi32_1_pins_cover_their_labelled_metal(forced):
    gds = forced["out"] / "aoi32_1.gds"
    cell = gdsread.read_cell(gds, "aoi32_1")
    pins = read_back(gds, "Metal1.pin")
    for name, region in cell.pin_regions().items():
        if name not in gdsread.SUPPLIES:
            assert (region - pins).is_empty(), name


def test_aoi32_1_lef_and_pin_report(forced):
    paths = written(forced["root"], out="build/lclayout")
    text = paths["lef"].read_text()
    record = json.loads(paths["pins"].read_text())

    assert re.findall(r"^\s*PIN\s+(\S+)", text, re.M) == PORTS
    assert re.search(r"^\s*SIZE 3.36 BY 3.78 ;", text, re.M)
    counts = pin_access.count(paths["gds"], "aoi32_1")
    assert {pin: entry["count"] for pin, entry in record["pins"].items()} == {
        pin: len(points) for pin, points in counts.items()}


def test_loose_diffusion_inside_the_template_tap_is_kept(tmp_path):
    source = source_cell(tmp_path / "source.gds", 3360,
                         extra=[(gdsread.layer("Activ.drawing"), db.Box(2655, 3640, 2955, 3920))])
    lclayout_post.place(source, tmp_path / "placed.gds", "cell_1")
    assert not read_back(tmp_path / "placed.gds", "Activ.drawing").is_empty()


def test_loose_diffusion_one_step_below_the_template_tap_is_refused(tmp_path):
    bottom = template.HEIGHT - template.TAP_HALF_HEIGHT - placer.GRID
    source = source_cell(tmp_path / "source.gds", 3360,
                         extra=[(gdsread.layer("Activ.drawing"), db.Box(2655, bottom, 2955, 3920))])
    with pytest.raises(LayoutError, match="diffusion without a gate"):
        lclayout_post.place(source, tmp_path / "placed.gds", "cell_1")
