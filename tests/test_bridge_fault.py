import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "drop_bridge_arc.patch"
BR5OI = "!(a*b + a*e*d + c*d + c*e*b)"


def package_copy(folder, patched):
    shutil.copytree(ROOT / "tunedgatecells", folder / "tunedgatecells",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(PATCH)], check=True)
    return folder


def tool(copy, work, *arguments):
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    return subprocess.run([sys.executable, "-m", "tunedgatecells", *arguments], cwd=work, env=environment,
                          capture_output=True, text=True)


def test_patch_says_it_is_a_deliberate_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patched, status, verdict", [(False, 0, "PASS"), (True, 1, "FAIL")])
def test_exhaustive_check_catches_the_dropped_bridge_arc(tmp_path, patched, status, verdict):
    copy = package_copy(tmp_path / "copy", patched)
    work = tmp_path / "work"
    work.mkdir()
    made = tool(copy, work, "net", BR5OI, "--style", "bridge", "--name", "br5oi_1")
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
