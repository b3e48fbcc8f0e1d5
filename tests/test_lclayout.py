import json
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tunedgatecells.layout import lclayout_runner
from tunedgatecells.layout.lclayout_runner import (
    CdlError,
    lvs_verdict,
    rename_device_classes,
    unfinished_routings,
    write_lclayout_cdl,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
AOI32 = CASES / "aoi32_1.cdl"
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


def test_unfinished_routing_counts_one_past_finished():
    done = "Start global routing.\nGlobal routing done in 3 iterations\n"
    assert unfinished_routings(done) == 0
    assert unfinished_routings(done + "Start global routing.\nRouting iteration 200\n") == 1


# Runner

def test_run_lays_out_aoi32_1(tmp_path):
    result = lclayout_runner.run("aoi32_1", AOI32, tmp_path)

    assert result.passed, result.reason
    assert result.gds == tmp_path / "aoi32_1.gds"
    assert result.log.is_file()
    assert result.cdl.read_text().count(" nmos ") == 5


def test_run_repeats_its_geometry(tmp_path):
    first = lclayout_runner.run("aoi32_1", AOI32, tmp_path / "first")
    second = lclayout_runner.run("aoi32_1", AOI32, tmp_path / "second")
    assert first.passed and second.passed, first.reason + second.reason

    layouts = []
    for result in (first, second):
        layout = db.Layout()
        layout.read(str(result.gds))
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
    monkeypatch.setattr(lclayout_runner, "LCLAYOUT", tmp_path / "missing" / "lclayout")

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
