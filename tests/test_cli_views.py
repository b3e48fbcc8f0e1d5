import shutil
import subprocess
from pathlib import Path

import pytest

from tunedgatecells import cli
from tunedgatecells.views import characterise

ROOT = Path(__file__).parent.parent
LIMITS = Path("signoff/tunedgatecells.limits.toml")


# A BaseException, so that the command's catch-all for unexpected errors cannot swallow it.
class Reached(BaseException):
    pass


def reached(*arguments, **options):
    raise Reached


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / LIMITS, tmp_path / LIMITS)
    shutil.copy(ROOT / "cells" / "aoi32_1.toml", tmp_path / "cells")
    monkeypatch.chdir(tmp_path)
    for name in ("extract", "characterise"):
        monkeypatch.setattr(characterise, name, reached)
    for name in ("run", "Popen"):
        monkeypatch.setattr(subprocess, name, reached)
    return tmp_path


def files(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*"))


def refused(project, capsys, corners):
    before = files(project)
    status = cli.main(["views", "aoi32_1", "--corners", corners])
    printed = capsys.readouterr()
    assert status == 2
    assert printed.out == ""
    assert len(printed.err.splitlines()) == 1
    assert files(project) == before
    assert not (project / "build").exists()
    return printed.err


@pytest.mark.parametrize("corners", ["typ,fast", "fast,typ", "typ,slow,fast"])
def test_unknown_corner_is_refused_before_any_work(project, capsys, corners):
    line = refused(project, capsys, corners)
    assert line.startswith("tunedgatecells views: corner fast is not in ")


@pytest.mark.parametrize("corners", ["", "typ,", ",typ", "typ,,slow"])
def test_empty_corner_name_is_refused(project, capsys, corners):
    assert "has an empty corner name" in refused(project, capsys, corners)


def test_missing_limits_file_is_refused(project, capsys):
    (project / LIMITS).unlink()
    assert "cannot read the corners from" in refused(project, capsys, "typ")


def test_garbled_limits_file_is_refused(project, capsys):
    (project / LIMITS).write_text("[[corner]\n")
    assert "cannot read the corners from" in refused(project, capsys, "typ")


def test_corners_without_typ_are_refused(project, capsys):
    assert "must include typ" in refused(project, capsys, "slow")


@pytest.mark.parametrize("corners", ["typ", "typ,slow"])
def test_known_corners_go_on_to_the_extraction(project, corners):
    with pytest.raises(Reached):
        cli.main(["views", "aoi32_1", "--corners", corners])
