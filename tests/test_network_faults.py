import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
FAULTS = ROOT / "tests" / "faults"
BRIDGE_ARC = FAULTS / "drop_bridge_arc.patch"
T3 = FAULTS / "t3_false_path.patch"
BR5OI = "!(a*b + a*e*d + c*d + c*e*b)"


def package_copy(folder, patch):
    shutil.copytree(ROOT / "tunedgatecells", folder / "tunedgatecells",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(patch)], check=True)
    return folder


def tool(copy, work, *arguments):
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    return subprocess.run([sys.executable, "-m", "tunedgatecells", *arguments], cwd=work, env=environment,
                          capture_output=True, text=True)


def net(tmp_path, patch, *arguments):
    copy = package_copy(tmp_path / "copy", patch)
    work = tmp_path / "work"
    work.mkdir()
    return copy, work, tool(copy, work, "net", *arguments)


@pytest.mark.parametrize("patch", [BRIDGE_ARC, T3])
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patched, status, verdict", [(False, 0, "PASS"), (True, 1, "FAIL")])
def test_exhaustive_check_catches_the_dropped_bridge_arc(tmp_path, patched, status, verdict):
    copy, work, made = net(tmp_path, BRIDGE_ARC if patched else None, BR5OI, "--style", "bridge", "--name", "br5oi_1")
    assert made.returncode == status, made.stderr
    assert made.stdout.startswith(f"br5oi_1: {verdict}")
    checked = tool(copy, work, "check", "build/net/br5oi_1.json")
    assert checked.returncode == status
    vectors = [line.strip() for line in checked.stdout.splitlines()[1:]]
    if patched:
        assert "A=0 B=1 C=1 D=0 E=1: pull-down conducts 0, expected 1" in vectors
        assert "A=1 B=0 C=0 D=1 E=1: pull-down conducts 0, expected 1" in vectors
        assert len(vectors) == 2
    else:
        assert vectors == []


def test_exhaustive_check_catches_the_t3_false_paths(tmp_path):
    _, clean, made = net(tmp_path / "clean", None, BR5OI, "--style", "bdd", "--name", "bd5oi_1")
    assert made.returncode == 0 and made.stdout.startswith("bd5oi_1: PASS"), made.stderr
    product = json.loads((clean / "build/net/bd5oi_1.json").read_text())
    rejected = [(entry["vector"], entry["plane"]) for kind in ("pull-down", "pull-up")
                for entry in product["notes"][kind]["candidates"] if entry["verdict"] == "switch"]
    assert len(rejected) == 2

    copy, work, made = net(tmp_path / "patched", T3, BR5OI, "--style", "bdd", "--name", "bd5oi_1")
    assert made.returncode == 1 and made.stdout.startswith("bd5oi_1: FAIL"), made.stderr
    damaged = json.loads((work / "build/net/bd5oi_1.json").read_text())

    # the same order, every candidate a wire, and a false path where each rejected candidate was
    assert damaged["notes"]["order"] == product["notes"]["order"]
    verdicts = {entry["verdict"] for kind in ("pull-down", "pull-up") for entry in damaged["notes"][kind]["candidates"]}
    assert verdicts == {"wire"} and damaged["notes"]["inverters"] == []
    assert [(failure["vector"], failure["plane"]) for failure in damaged["failing_vectors"]] == rejected
    assert all((failure["conducts"], failure["expected"]) == (1, 0) for failure in damaged["failing_vectors"])

    checked = tool(copy, work, "check", "build/net/bd5oi_1.json")
    assert checked.returncode == 1
    assert [line.strip() for line in checked.stdout.splitlines()[1:]] == [
        "A=0 B=1 C=1 D=0 E=0: pull-down conducts 1, expected 0",
        "A=1 B=0 C=0 D=1 E=1: pull-up conducts 1, expected 0",
    ]
    devices = [line for line in (work / "build/net/bd5oi_1.cdl").read_text().splitlines() if line[:1] == "M"]
    assert len(devices) == 20
