import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tunedgatecells.layout import build, gdsread, pin_access, template
from tunedgatecells.layout.gdsread import LayoutError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PORTS = ["Y", "A1", "A2", "A3", "B1", "B2", "VDD", "VSS"]
SOURCE = """expression = "!(a1*a2*a3 + b1*b2)"
style = "sp"
drive = 1
generator = "{generator}"
kit_cell = "sg13g2_a221oi_1"
"""


def project(root, generator="klayout", netlist=True):
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "aoi32_1.toml").write_text(SOURCE.format(generator=generator))
    if netlist:
        (root / "build" / "net").mkdir(parents=True)
        shutil.copy(CASES / "aoi32_1.cdl", root / "build" / "net" / "aoi32_1.cdl")
    return root


def outputs(root):
    folder = root / "build" / "layout"
    return folder / "aoi32_1.gds", folder / "aoi32_1.lef", folder / "aoi32_1.pins.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = project(tmp_path_factory.mktemp("built"))
    summary = build.build("aoi32_1", root)
    return root, summary


# outputs

def test_build_writes_gds_lef_and_pins(built):
    root, summary = built
    for path in outputs(root):
        assert path.stat().st_size > 0, path
    assert summary["generator"] == "klayout"
    assert summary["sites"] == 7


def test_outline_is_on_the_site_grid(built):
    root, summary = built
    layout = db.Layout()
    layout.read(str(outputs(root)[0]))
    assert layout.dbu == pytest.approx(0.001)
    cell = layout.cell("aoi32_1")
    boundary = cell.bbox_per_layer(layout.layer(*gdsread.layer("prBoundary.boundary")))
    assert boundary == db.Box(0, 0, 7 * template.SITE, template.HEIGHT)


def test_lef_pin_order_follows_subckt(built):
    root, summary = built
    text = outputs(root)[1].read_text()
    assert re.findall(r"^\s*PIN\s+(\S+)", text, re.M) == PORTS
    assert re.search(r"^\s*SIZE 3.36 BY 3.78 ;", text, re.M)


def test_every_signal_pin_has_two_access_points(built):
    root, summary = built
    record = json.loads(outputs(root)[2].read_text())
    assert sorted(record["pins"]) == sorted(PORTS[:-2])
    for pin, entry in record["pins"].items():
        assert entry["count"] >= pin_access.MIN_ACCESS_POINTS, pin
    assert record["verdict"] == "PASS"


def test_pins_json_matches_a_recount(built):
    root, summary = built
    record = json.loads(outputs(root)[2].read_text())
    counts = pin_access.count(outputs(root)[0], "aoi32_1")
    assert {pin: entry["count"] for pin, entry in record["pins"].items()} == {
        pin: len(points) for pin, points in counts.items()
    }


# determinism

def test_two_builds_are_identical(built, tmp_path):
    root, summary = built
    again = project(tmp_path)
    build.build("aoi32_1", again)
    for first, second in zip(outputs(root), outputs(again)):
        assert first.read_bytes() == second.read_bytes(), first.name


def test_build_does_not_depend_on_hash_seed(built, tmp_path):
    root, summary = built
    again = project(tmp_path)
    script = "import sys; from pathlib import Path; from tunedgatecells.layout import build; build.build('aoi32_1', Path(sys.argv[1]))"
    environment = {**os.environ, "PYTHONHASHSEED": "7", "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-c", script, str(again)], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert outputs(again)[0].read_bytes() == outputs(root)[0].read_bytes()


# refusals

@pytest.mark.parametrize("generator, message", [
    ("nogenerator", "unknown generator 'nogenerator'"),
])
def test_generator_is_refused(tmp_path, generator, message):
    root = project(tmp_path, generator)
    with pytest.raises(LayoutError, match=message):
        build.build("aoi32_1", root)
    assert not outputs(root)[0].exists()


def test_missing_netlist_is_refused(tmp_path):
    root = project(tmp_path, netlist=False)
    with pytest.raises(LayoutError, match="cannot read"):
        build.build("aoi32_1", root)
    assert not outputs(root)[0].exists()


def test_unclosed_netlist_is_refused(tmp_path):
    root = project(tmp_path)
    shutil.copy(CASES / "placer_unclosed.cdl", root / "build" / "net" / "aoi32_1.cdl")
    with pytest.raises(LayoutError, match="no .ENDS"):
        build.build("aoi32_1", root)


def test_unclosed_netlist_leaves_no_gds(tmp_path):
    root = project(tmp_path)
    shutil.copy(CASES / "placer_unclosed.cdl", root / "build" / "net" / "aoi32_1.cdl")
    with pytest.raises(LayoutError):
        build.build("aoi32_1", root)
    assert not outputs(root)[0].exists()


def test_missing_cell_source_is_refused(tmp_path):
    root = project(tmp_path)
    (root / "cells" / "aoi32_1.toml").unlink()
    with pytest.raises(LayoutError, match="cannot read"):
        build.build("aoi32_1", root)


def test_failed_build_removes_stale_outputs(built, tmp_path):
    root = project(tmp_path, "nogenerator")
    folder = root / "build" / "layout"
    folder.mkdir(parents=True)
    for path in outputs(built[0]):
        shutil.copy(path, folder / path.name)
    with pytest.raises(LayoutError):
        build.build("aoi32_1", root)
    assert not any(path.exists() for path in outputs(root))


def test_main_reports_a_refusal(tmp_path, monkeypatch, capsys):
    project(tmp_path, "nogenerator")
    monkeypatch.chdir(tmp_path)
    assert build.main("aoi32_1") == 2
    assert "unknown generator" in capsys.readouterr().err
