import json
import subprocess
from pathlib import Path

import pytest

from tunedgatecells import pending

ROOT = Path(__file__).resolve().parents[1]
KEY = pending.STUDY_PINS + "aoi32_1"
REASON = "its pins have 0 or 1 on-grid access points"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# rows

def test_rows_are_read_with_their_reasons(tmp_path):
    path = write(tmp_path, f"tunedgatecells:routed  no block yet\n\n{KEY}    {REASON}  \n")
    assert pending.rows(path) == {"tunedgatecells:routed": "no block yet", KEY: REASON}


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(ValueError, match=f"pending:2: row {KEY} gives no reason"):
        pending.rows(write(tmp_path, f"tunedgatecells:routed  no block yet\n{KEY}\n"))


def test_row_standing_twice_fails(tmp_path):
    with pytest.raises(ValueError, match="stands twice"):
        pending.rows(write(tmp_path, f"{KEY}  {REASON}\n{KEY}  again\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        pending.rows(tmp_path / "pending")


def test_undecodable_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"\xff\xfe row")
    with pytest.raises(ValueError, match="cannot read"):
        pending.rows(path)


# study cells

def drawn(verdict, cell="aoi32_1", generator="lclayout"):
    return {"cell": cell, "configured": "klayout", "forced": True, "generator": generator,
            "fallback_reason": None, "pins": verdict, "failures": []}


def test_listed_pin_failure_goes_on():
    assert pending.judge_study("aoi32_1", 1, {KEY: REASON}, drawn("FAIL")) == []


def test_unlisted_pin_failure_stops():
    assert pending.judge_study("aoi32_1", 1, {}, drawn("FAIL")) == [
        f"aoi32_1: its pins fail and signoff/pending does not list {KEY}"]


def test_row_of_a_longer_name_does_not_list_the_cell():
    assert pending.judge_study("aoi32_1", 1, {KEY + "0": REASON}, drawn("FAIL")) != []
    assert pending.judge_study("aoi32_10", 1, {KEY: REASON}, drawn("FAIL", "aoi32_10")) != []


def test_passing_pins_with_a_row_ask_for_its_removal():
    assert pending.judge_study("aoi32_1", 0, {KEY: REASON}, drawn("PASS")) == [
        f"aoi32_1: its pins pass but signoff/pending still lists {KEY}; remove the row"]


def test_passing_pins_without_a_row_go_on():
    assert pending.judge_study("aoi32_1", 0, {}, drawn("PASS")) == []


@pytest.mark.parametrize("status", [2, 3, 139])
def test_other_status_stops_even_when_listed(status):
    assert pending.judge_study("aoi32_1", status, {KEY: REASON}, drawn("FAIL")) == [
        f"aoi32_1: layout stopped with status {status}"]


@pytest.mark.parametrize("status, record", [
    (1, None),
    (1, drawn("PASS")),
    (0, drawn("FAIL")),
    (1, drawn("FAIL", cell="oai32_1")),
    (1, drawn("FAIL", generator="klayout")),
    (1, {"cell": "aoi32_1"}),
])
def test_status_without_a_matching_record_stops_even_when_listed(status, record):
    problems = pending.judge_study("aoi32_1", status, {KEY: REASON}, record)
    assert len(problems) == 1 and "no fresh record" in problems[0]


# records

def test_record_is_read(tmp_path):
    path = tmp_path / "aoi32_1.generator.json"
    path.write_text(json.dumps(drawn("FAIL")))
    assert pending.read_record(path) == drawn("FAIL")


def test_missing_record_is_none(tmp_path):
    assert pending.read_record(tmp_path / "aoi32_1.generator.json") is None


@pytest.mark.parametrize("content", ["{", "[1, 2]", "\"FAIL\""])
def test_garbled_record_fails(tmp_path, content):
    path = tmp_path / "aoi32_1.generator.json"
    path.write_text(content)
    with pytest.raises(ValueError):
        pending.read_record(path)


# command

def study_folder(tmp_path, text, record):
    (tmp_path / "signoff").mkdir()
    write(tmp_path / "signoff", text)
    if record is not None:
        (tmp_path / "aoi32_1.generator.json").write_text(record)
    return ["aoi32_1", None, str(tmp_path / "aoi32_1.generator.json")]


@pytest.mark.parametrize("text, status, record, code", [
    (f"{KEY}  {REASON}\n", "1", json.dumps(drawn("FAIL")), 0),
    ("", "1", json.dumps(drawn("FAIL")), 1),
    (f"{KEY}  {REASON}\n", "0", json.dumps(drawn("PASS")), 1),
    ("", "0", json.dumps(drawn("PASS")), 0),
    (f"{KEY}  {REASON}\n", "2", None, 1),
    (f"{KEY}  {REASON}\n", "1", None, 1),
    (f"{KEY}  {REASON}\n", "1", "{", 2),
    (f"{KEY}\n", "1", json.dumps(drawn("FAIL")), 2),
])
def test_command_follows_the_judge(tmp_path, monkeypatch, text, status, record, code):
    arguments = study_folder(tmp_path, text, record)
    arguments[1] = status
    monkeypatch.chdir(tmp_path)
    assert pending.main(arguments) == code


@pytest.mark.parametrize("arguments", [
    [], ["aoi32_1", "1"], ["aoi32_1", "one", "record.json"], ["aoi32_1", "-1", "record.json"],
    ["aoi32_1", "1", "record.json", "extra"],
])
def test_command_refuses_garbled_arguments(arguments):
    assert pending.main(arguments) == 2


def test_command_fails_without_the_list(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert pending.main(["aoi32_1", "1", "aoi32_1.generator.json"]) == 2


# make

def test_study_cells_are_rebuilt_when_the_pending_list_changes():
    database = subprocess.run(["make", "-pqn", "library"], cwd=ROOT, capture_output=True, text=True).stdout
    rules = [line for line in database.splitlines() if line.startswith("build/lclayout/%.gds:")]
    assert len(rules) == 1
    prerequisites = rules[0].split(":", 1)[1].split("|")[0].split()
    assert "signoff/pending" in prerequisites
    assert "tunedgatecells/layout/lclayout_launch.py" in prerequisites
