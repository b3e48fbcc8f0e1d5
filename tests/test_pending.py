import pytest

from tunedgatecells import pending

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

def test_listed_pin_failure_goes_on():
    assert pending.judge_study("aoi32_1", 1, {KEY: REASON}) == []


def test_unlisted_pin_failure_stops():
    assert pending.judge_study("aoi32_1", 1, {}) == [f"aoi32_1: its pins fail and signoff/pending does not list {KEY}"]


def test_row_of_a_longer_name_does_not_list_the_cell():
    assert pending.judge_study("aoi32_1", 1, {KEY + "0": REASON}) != []
    assert pending.judge_study("aoi32_10", 1, {KEY: REASON}) != []


def test_passing_pins_with_a_row_ask_for_its_removal():
    assert pending.judge_study("aoi32_1", 0, {KEY: REASON}) == [
        f"aoi32_1: its pins pass but signoff/pending still lists {KEY}; remove the row"]


def test_passing_pins_without_a_row_go_on():
    assert pending.judge_study("aoi32_1", 0, {}) == []


@pytest.mark.parametrize("status", [2, 3, 139])
def test_other_status_stops_even_when_listed(status):
    assert pending.judge_study("aoi32_1", status, {KEY: REASON}) == [f"aoi32_1: layout stopped with status {status}"]


# command

@pytest.mark.parametrize("text, status, code", [
    (f"{KEY}  {REASON}\n", "1", 0),
    ("", "1", 1),
    (f"{KEY}  {REASON}\n", "0", 1),
    ("", "0", 0),
    (f"{KEY}  {REASON}\n", "2", 1),
    (f"{KEY}\n", "1", 2),
])
def test_command_follows_the_judge(tmp_path, monkeypatch, text, status, code):
    (tmp_path / "signoff").mkdir()
    write(tmp_path / "signoff", text)
    monkeypatch.chdir(tmp_path)
    assert pending.main(["aoi32_1", status]) == code


@pytest.mark.parametrize("arguments", [[], ["aoi32_1"], ["aoi32_1", "one"], ["aoi32_1", "-1"], ["aoi32_1", "1", "2"]])
def test_command_refuses_garbled_arguments(arguments):
    assert pending.main(arguments) == 2


def test_command_fails_without_the_list(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert pending.main(["aoi32_1", "1"]) == 2
