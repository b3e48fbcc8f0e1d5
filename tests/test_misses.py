from pathlib import Path

import pytest

from tunedgatecells import misses

CASES = Path(__file__).parent / "cases"
REASON = "bdd wire substitution opens a false path on vector 3"


# judge

def test_unlisted_fail_is_a_problem():
    problems = misses.judge({"aoi32_1": "FAIL"}, {})
    assert problems == ["aoi32_1: the network check fails and aoi32_1 is not a listed miss"]


def test_listed_fail_is_no_problem():
    assert misses.judge({"aoi32_1": "FAIL"}, {"aoi32_1": REASON}) == []


def test_listed_pass_asks_for_removal():
    problems = misses.judge({"aoi32_1": "PASS"}, {"aoi32_1": REASON})
    assert problems == ["aoi32_1: listed as a miss but its network check passes; remove the entry"]


def test_unlisted_pass_is_no_problem():
    assert misses.judge({"aoi32_1": "PASS"}, {}) == []


def test_each_cell_is_judged_alone():
    found = {"aoi32_1": "FAIL", "oai32_1": "PASS", "aoi222_1": "FAIL"}
    problems = misses.judge(found, {"aoi32_1": REASON, "oai32_1": REASON})
    assert [problem.split(":")[0] for problem in problems] == ["aoi222_1", "oai32_1"]


# verdicts

def test_verdicts_are_read():
    found = misses.verdicts(["misses_fail", "misses_pass"], CASES)
    assert found == {"misses_fail": "FAIL", "misses_pass": "PASS"}


@pytest.mark.parametrize("cell, message", [
    ("misses_absent", "cannot read the verdict of misses_absent"),
    ("misses_garbled", "cannot read the verdict of misses_garbled"),
    ("misses_no_verdict", "cannot read the verdict of misses_no_verdict"),
    ("misses_lowercase", "'pass' is neither PASS nor FAIL"),
])
def test_unusable_verdict_is_refused(cell, message):
    with pytest.raises(ValueError, match=message):
        misses.verdicts(["misses_fail", cell], CASES)


# list of misses

def test_listed_reads_cell_and_reason():
    assert misses.listed(CASES / "misses_listed.toml") == {"misses_fail": REASON}


def test_project_list_parses():
    assert isinstance(misses.listed(CASES / "misses.toml"), dict)


@pytest.mark.parametrize("name, message", [
    ("misses_no_reason.toml", "needs a cell and a reason"),
    ("misses_absent.toml", "cannot read"),
    ("cell_garbled.toml", "cannot read"),
])
def test_unusable_list_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        misses.listed(CASES / name)


# make networks

@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "build" / "net").mkdir(parents=True)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "build" / "net" / "misses_fail.json").write_text((CASES / "misses_fail.json").read_text())
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_main_fails_on_an_unlisted_miss(project, capsys):
    (project / "tests" / "cases" / "misses.toml").write_text("")
    assert misses.main(["misses_fail"]) == 1
    assert "not a listed miss" in capsys.readouterr().err


def test_main_passes_a_listed_miss(project, capsys):
    (project / "tests" / "cases" / "misses.toml").write_text((CASES / "misses_listed.toml").read_text())
    assert misses.main(["misses_fail"]) == 0
    assert f"listed miss: {REASON}" in capsys.readouterr().out


def test_main_fails_without_a_list(project, capsys):
    assert misses.main(["misses_fail"]) == 2


def test_main_fails_without_cells(project, capsys):
    assert misses.main([]) == 2
