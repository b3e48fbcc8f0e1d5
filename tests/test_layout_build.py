import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tunedgatecells.layout import build, gdsread, lclayout_runner, pin_access, template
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


# pin verdict

def without_lclayout(monkeypatch, tmp_path):
    monkeypatch.setattr(lclayout_runner, "LCLAYOUT_PYTHON", tmp_path / "missing" / "lclayout")


def trimmed_count(pin, keep):
    """The real count with PIN cut to its first KEEP points."""
    real = pin_access.count

    def count(gds, name):
        counts = real(gds, name)
        assert len(counts[pin]) > keep
        counts[pin] = counts[pin][:keep]
        return counts
    return count


def record_of(root):
    return json.loads((root / "build" / "layout" / "aoi32_1.generator.json").read_text())


def test_pin_at_the_limit_exits_zero(tmp_path, monkeypatch):
    without_lclayout(monkeypatch, tmp_path)
    root = project(tmp_path / "project")
    monkeypatch.chdir(root)
    monkeypatch.setattr(pin_access, "count", trimmed_count("A1", 2))

    assert build.main("aoi32_1") == 0
    assert all(path.is_file() for path in outputs(root))
    assert json.loads(outputs(root)[2].read_text())["pins"]["A1"]["count"] == 2
    assert record_of(root) == {"cell": "aoi32_1", "configured": "klayout", "forced": False, "generator": "klayout",
                               "fallback_reason": None, "pins": "PASS", "failures": []}


def test_pin_one_below_the_limit_exits_one_and_leaves_nothing(tmp_path, monkeypatch, capsys):
    without_lclayout(monkeypatch, tmp_path)
    root = project(tmp_path / "project")
    monkeypatch.chdir(root)
    monkeypatch.setattr(pin_access, "count", trimmed_count("A1", 1))

    assert build.main("aoi32_1") == build.PIN_FAILURE
    assert not any(path.exists() for path in outputs(root))
    reason = "klayout: pin access fails: A1 below 2 points, least A1 1"
    record = record_of(root)
    assert record["generator"] is None and record["pins"] is None
    assert record["failures"][0] == reason and "lclayout not found" in record["failures"][1]
    error = capsys.readouterr().err
    assert "klayout drew the cell, but it is refused" in error and reason in error


def test_forced_generator_into_build_layout_keeps_no_failing_cell(tmp_path, monkeypatch):
    root = project(tmp_path)
    monkeypatch.setattr(pin_access, "count", trimmed_count("A1", 1))

    with pytest.raises(build.PinAccessError, match="klayout: pin access fails: A1"):
        build.build("aoi32_1", root, generator="klayout")
    assert not any(path.exists() for path in outputs(root))


def test_forced_generator_in_a_study_folder_keeps_the_failing_cell(tmp_path, monkeypatch):
    root = project(tmp_path)
    monkeypatch.chdir(root)
    monkeypatch.setattr(pin_access, "count", trimmed_count("A1", 1))

    assert build.main("aoi32_1", generator="klayout", out=Path("build/study")) == build.PIN_FAILURE
    folder = root / "build" / "study"
    assert all((folder / path.name).is_file() for path in outputs(root))
    record = json.loads((folder / "aoi32_1.generator.json").read_text())
    assert (record["generator"], record["pins"]) == ("klayout", "FAIL")
    assert not (root / "build" / "layout").exists()


@pytest.mark.parametrize("technology_lef, message", [
    ("missing.lef", "cannot read technology LEF"),
    ("tech_no_default_via1.lef", "no DEFAULT via"),
])
def test_pin_report_that_cannot_be_made_exits_two(tmp_path, monkeypatch, technology_lef, message):
    without_lclayout(monkeypatch, tmp_path)
    root = project(tmp_path / "project")
    monkeypatch.chdir(root)
    monkeypatch.setattr(pin_access, "technology_lef_path", lambda: CASES / technology_lef)

    assert build.main("aoi32_1") == build.ERROR
    assert not any(path.exists() for path in outputs(root))
    assert message in record_of(root)["failures"][0]


def test_garbled_pin_report_exits_two(tmp_path, monkeypatch):
    without_lclayout(monkeypatch, tmp_path)
    root = project(tmp_path / "project")
    monkeypatch.chdir(root)
    monkeypatch.setattr(pin_access, "report", lambda name, counts: {"cell": name, "verdict": "PASS"})

    assert build.main("aoi32_1") == build.ERROR
    assert not any(path.exists() for path in outputs(root))
    assert "the pin report is garbled" in record_of(root)["failures"][0]


def test_refusal_before_any_generator_is_recorded(tmp_path, monkeypatch):
    root = project(tmp_path, "nogenerator")
    monkeypatch.chdir(root)

    assert build.main("aoi32_1") == build.ERROR
    record = record_of(root)
    assert record["generator"] is None and "unknown generator 'nogenerator'" in record["failures"][0]


def test_crash_exits_two_not_the_pin_status(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    monkeypatch.chdir(root)

    def crash(*arguments):
        raise RuntimeError("deliberate crash in the pin count")
    monkeypatch.setattr(pin_access, "count", crash)

    assert build.main("aoi32_1") == build.ERROR
    assert not any(path.exists() for path in outputs(root))
    assert "deliberate crash in the pin count" in capsys.readouterr().err


# study netlists

def test_forced_study_netlist_needs_no_cell_source(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    assert build.main("aoi32_1", generator="klayout", out=Path("build/study"), netlist=CASES / "aoi32_1.cdl") == 0
    record = json.loads((tmp_path / "build" / "study" / "aoi32_1.generator.json").read_text())
    assert (record["configured"], record["generator"], record["pins"]) == (None, "klayout", "PASS")


def test_unforced_study_netlist_needs_the_cell_source(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    assert build.main("aoi32_1", netlist=CASES / "aoi32_1.cdl") == build.ERROR
    assert "cannot read cells/aoi32_1.toml" in record_of(tmp_path)["failures"][0]


def test_forced_generator_still_refuses_a_garbled_cell_source(tmp_path, monkeypatch):
    root = project(tmp_path)
    (root / "cells" / "aoi32_1.toml").write_text("expression = \n")
    monkeypatch.chdir(root)

    assert build.main("aoi32_1", generator="klayout", out=Path("build/study")) == build.ERROR
