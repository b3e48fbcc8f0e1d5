import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
FAULTS = ROOT / "tests" / "faults"
RAISES = FAULTS / "net_raises.patch"
DROPPED_ARC = FAULTS / "drop_bridge_arc.patch"
TARGET = "build/net/br5oi_1.cdl"


def project_copy(folder, patch=None):
    shutil.copytree(ROOT / "tunedgatecells", folder / "tunedgatecells", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", folder)
    (folder / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "br5oi_1.toml", folder / "cells")
    (folder / "signoff").mkdir()
    (folder / "signoff" / "tunedgatecells.toml").write_text('[library]\ncells = ["br5oi_1"]\n')
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(patch)], check=True)
    return folder


def environment():
    kept = {key: value for key, value in os.environ.items() if not key.startswith(("MAKE", "MFLAGS"))}
    return {**kept, "PYTHONHASHSEED": "0"}


def make(folder):
    venv = ROOT / ".venv"
    assert (venv / ".done").is_file(), f"no environment at {venv}"
    command = ["make", "--no-print-directory", "-C", str(folder), f"VENV={venv}", "-o", f"{venv}/.done", TARGET]
    return subprocess.run(command, env=environment(), capture_output=True, text=True)


def net(folder):
    return subprocess.run([sys.executable, "-m", "tunedgatecells", "net", "--name", "br5oi_1"], cwd=folder,
                          env={**environment(), "PYTHONPATH": str(folder)}, capture_output=True, text=True)


def test_patch_says_it_is_a_deliberate_test_bug():
    assert RAISES.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch, status, verdict", [(None, 0, "PASS"), (DROPPED_ARC, 1, "FAIL")])
def test_make_rule_goes_on_after_a_passing_or_failing_network(tmp_path, patch, status, verdict):
    folder = project_copy(tmp_path, patch)
    assert net(folder).returncode == status

    made = make(folder)

    assert made.returncode == 0, made.stderr
    assert (folder / TARGET).is_file()
    assert json.loads((folder / "build/net/br5oi_1.json").read_text())["verdict"] == verdict


def test_net_crash_exits_2_with_one_line_and_make_rule_stops(tmp_path):
    folder = project_copy(tmp_path, RAISES)

    direct = net(folder)
    assert direct.returncode == 2
    assert direct.stderr.splitlines() == [
        f"tunedgatecells net: unexpected error at cli.py:{crash_line(folder)}: RuntimeError: deliberate test bug"]

    made = make(folder)
    assert made.returncode != 0
    assert "RuntimeError: deliberate test bug" in made.stderr
    assert not (folder / TARGET).exists() and not (folder / "build/net/br5oi_1.json").exists()


def crash_line(folder):
    lines = (folder / "tunedgatecells" / "cli.py").read_text().splitlines()
    return lines.index('    raise RuntimeError("deliberate test bug")') + 1


# A module missing from the copy stops Python before `net` starts, with Python's own status 1.
def test_status_1_without_a_fresh_failing_report_stops_make_rule(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "tunedgatecells" / "styles" / "bridge.py").unlink()
    stale = folder / "build" / "net"
    stale.mkdir(parents=True)
    (stale / "br5oi_1.json").write_text(json.dumps({"verdict": "FAIL"}, indent=2) + "\n")
    (stale / "br5oi_1.cdl").write_text("* stale\n")
    for path in stale.iterdir():
        os.utime(path, (0, 0))

    assert net(folder).returncode == 1
    made = make(folder)

    assert made.returncode != 0
    assert "ImportError" in made.stderr
    assert not (folder / TARGET).exists() and not (stale / "br5oi_1.json").exists()
