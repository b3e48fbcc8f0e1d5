import os
from pathlib import Path

import pytest

from tunedgatecells.layout import gdsread, openroad_access, pin_access
from tunedgatecells.layout.openroad_access import OpenroadError

KIT_GDS = gdsread.kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
CELL = "sg13g2_a21oi_1"
PINS = ["A1", "A2", "B1", "Y"]
RULE = pin_access.AccessRule(0.48, 0.42, (-0.145, -0.105, 0.145, 0.105))

FLOW_MISS = (
    "the platform's make_tracks.tcl puts Metal2 tracks at 0.42 um and Metal1 tracks at 0.48 um, "
    "so OpenROAD aims at other crossings: ours {ours}, OpenROAD on our tracks 0 of {total}"
)
PAD_MISS = (
    "OpenROAD keeps Via1 pads that overhang the pin where it finds no rule broken: "
    "ours 2, OpenROAD on-track 4, adding (0.96, 0.84) and (0.96, 1.26)"
)


def miss(pin, reason):
    return pytest.param(pin, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))


@pytest.fixture(scope="module")
def ours():
    return {pin: len(points) for pin, points in pin_access.count(KIT_GDS, CELL).items()}


# The flow run takes the tracks of the installed platform's make_tracks.tcl; the LEF run
# takes make_tracks at the technology LEF pitches, which our counter uses too.
@pytest.fixture(scope="module")
def flow_run():
    tracks = openroad_access.flow_tracks()
    return openroad_access.run(CELL, PINS, tracks, openroad_access.RUNS / f"{CELL}-flow")


@pytest.fixture(scope="module")
def lef_run():
    return openroad_access.run(CELL, PINS, openroad_access.LEF_TRACKS, openroad_access.RUNS / f"{CELL}-lef")


# comparison on the kit cell
def test_our_pins_are_the_kit_pins(ours):
    assert sorted(ours) == PINS


@pytest.mark.parametrize(
    "pin",
    [
        miss("A1", FLOW_MISS.format(ours=1, total=4)),
        miss("A2", FLOW_MISS.format(ours=1, total=6)),
        miss("B1", FLOW_MISS.format(ours=1, total=8)),
        miss("Y", FLOW_MISS.format(ours=2, total=5)),
    ],
)
def test_count_equals_openroad_on_flow_tracks(pin, ours, flow_run):
    on_track = flow_run.on_track(pin_access.read_access_rule())
    assert len(on_track[pin]) == ours[pin]


def test_flow_tracks_are_not_the_lef_pitches(flow_run, lef_run):
    assert [step for _, _, step in flow_run.tracks[("Metal2", "x")]] == [420]
    assert [step for _, _, step in flow_run.tracks[("Metal1", "y")]] == [480]
    assert [step for _, _, step in lef_run.tracks[("Metal2", "x")]] == [480]
    assert [step for _, _, step in lef_run.tracks[("Metal1", "y")]] == [420]


@pytest.mark.parametrize("pin", ["A1", "A2", "B1", miss("Y", PAD_MISS)])
def test_count_equals_openroad_on_lef_tracks(pin, ours, lef_run):
    on_track = lef_run.on_track(pin_access.read_access_rule())
    assert len(on_track[pin]) == ours[pin]


def test_lef_track_points_are_ours_and_two_overhanging_pads(lef_run):
    counted = pin_access.count(KIT_GDS, CELL)
    on_track = lef_run.on_track(pin_access.read_access_rule())
    microns = {pin: sorted(map(tuple, lef_run.microns(points))) for pin, points in on_track.items()}
    assert {pin: microns[pin] for pin in ("A1", "A2", "B1")} == {pin: counted[pin] for pin in ("A1", "A2", "B1")}
    assert sorted(set(microns["Y"]) - set(counted["Y"])) == [(0.96, 0.84), (0.96, 1.26)]
    assert set(counted["Y"]) <= set(microns["Y"])


def test_run_writes_log_and_summary(lef_run):
    assert lef_run.log.parent.is_relative_to(openroad_access.ROOT / "build")
    assert "access end" in lef_run.log.read_text()
    assert (lef_run.log.parent / "access.json").is_file()


# parser
GOOD = """\
[INFO ORD-0030] Using 1 thread(s).
access units 1000
access tracks Metal2 x 480 9 480
access tracks Metal1 y 420 8 420
access pin A 3
access point A 1440 1680
access point A 1445 1680
access point A 1440 1685
access pin B 1
access point B 480 2940
access end
"""


def test_good_output_parses():
    result = openroad_access.parse(GOOD, ["A", "B"])
    assert result.units == 1000
    assert result.tracks == {("Metal2", "x"): [(480, 9, 480)], ("Metal1", "y"): [(420, 8, 420)]}
    assert result.points == {"A": [(1440, 1680), (1445, 1680), (1440, 1685)], "B": [(480, 2940)]}


def test_off_track_points_are_dropped_and_one_on_a_track_kept():
    result = openroad_access.parse(GOOD, ["A", "B"])
    assert result.on_track(RULE) == {"A": [(1440, 1680)], "B": [(480, 2940)]}


def test_negative_on_track_point_is_kept():
    text = GOOD.replace("access point B 480 2940", "access point B -480 -420")
    assert openroad_access.parse(text, ["A", "B"]).on_track(RULE)["B"] == [(-480, -420)]


def test_pin_with_no_points_counts_zero():
    text = GOOD.replace("access pin B 1\naccess point B 480 2940\n", "access pin B 0\n")
    assert openroad_access.parse(text, ["A", "B"]).on_track(RULE) == {"A": [(1440, 1680)], "B": []}


def test_order_of_lines_does_not_matter():
    lines = GOOD.splitlines()
    shuffled = "\n".join(lines[:4] + [lines[8], lines[9], lines[4], lines[7], lines[6], lines[5], lines[10]])
    first = openroad_access.parse(GOOD, ["A", "B"])
    second = openroad_access.parse(shuffled, ["B", "A"])
    assert {pin: sorted(points) for pin, points in first.points.items()} == {
        pin: sorted(points) for pin, points in second.points.items()
    }


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("access point A 1445 1680", "access point A 14x5 1680", "unparsed"),
        ("access point A 1445 1680", "access point A 1445", "unparsed"),
        ("access pin B 1", "access pin B one", "unparsed"),
        ("access tracks Metal2 x 480 9 480", "access tracks Metal2 z 480 9 480", "unparsed"),
        ("access units 1000", "access units", "unparsed"),
        ("access units 1000", "access units 0", "zero units"),
        ("access end\n", "access end\naccess point B 960 2940\n", "after the end"),
        ("access end\n", "", "no end line"),
        ("access units 1000\n", "", "no units line"),
        ("access point A 1440 1685\n", "", "3 points announced, 2 printed"),
        ("access pin B 1\n", "", "no pin line"),
        ("access pin B 1\n", "access pin B 1\naccess pin B 1\n", "second line for pin B"),
    ],
)
def test_garbled_output_fails(old, new, message):
    assert old in GOOD
    with pytest.raises(OpenroadError, match=message):
        openroad_access.parse(GOOD.replace(old, new), ["A", "B"])


def test_missing_or_extra_pin_fails():
    with pytest.raises(OpenroadError, match="no line for pin C"):
        openroad_access.parse(GOOD, ["A", "B", "C"])
    with pytest.raises(OpenroadError, match="pin B is not among A"):
        openroad_access.parse(GOOD, ["A"])
    with pytest.raises(OpenroadError, match="no pins"):
        openroad_access.parse(GOOD, [])


def test_pitch_off_the_database_grid_fails():
    result = openroad_access.parse(GOOD, ["A", "B"])
    with pytest.raises(OpenroadError, match="whole number"):
        result.on_track(pin_access.AccessRule(0.4805, 0.42, RULE.enclosure))


# runs that fail
def fake_openroad(monkeypatch, folder: Path, output: str, status: int):
    """An openroad ahead on PATH that prints OUTPUT and exits with STATUS."""
    (folder / "output.txt").write_text(output)
    program = folder / "bin" / "openroad"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\ncat '{folder / 'output.txt'}'\nexit {status}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OpenroadError, match="not on PATH"):
        openroad_access.run(CELL, PINS, openroad_access.LEF_TRACKS, tmp_path / "run")


def test_non_zero_exit_fails_even_with_good_output(tmp_path, monkeypatch):
    fake_openroad(monkeypatch, tmp_path, GOOD, 1)
    with pytest.raises(OpenroadError, match="status 1"):
        openroad_access.run(CELL, ["A", "B"], openroad_access.LEF_TRACKS, tmp_path / "run")
    assert not (tmp_path / "run" / "access.json").exists()


def test_garbled_output_of_a_run_fails(tmp_path, monkeypatch):
    garbled = GOOD.replace("access end\n", "")
    fake_openroad(monkeypatch, tmp_path, garbled, 0)
    with pytest.raises(OpenroadError, match="no end line"):
        openroad_access.run(CELL, ["A", "B"], openroad_access.LEF_TRACKS, tmp_path / "run")
    assert (tmp_path / "run" / "openroad.log").read_text() == garbled


def test_good_output_of_a_fake_run_parses(tmp_path, monkeypatch):
    fake_openroad(monkeypatch, tmp_path, GOOD, 0)
    result = openroad_access.run(CELL, ["A", "B"], openroad_access.LEF_TRACKS, tmp_path / "run")
    assert result.on_track(RULE) == {"A": [(1440, 1680)], "B": [(480, 2940)]}
    assert (tmp_path / "run" / "openroad.log").read_text() == GOOD


def test_absent_tracks_file_fails(tmp_path):
    with pytest.raises(OpenroadError, match="exited with status"):
        openroad_access.run(CELL, PINS, tmp_path / "absent.tcl", tmp_path / "run")


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(OpenroadError, match="exited with status"):
        openroad_access.run("nokit_a21oi_1", PINS, openroad_access.LEF_TRACKS, tmp_path / "run")
    assert "no cell nokit_a21oi_1" in (tmp_path / "run" / "openroad.log").read_text()


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(OpenroadError, match="FLOW_HOME"):
        openroad_access.flow_tracks()
    monkeypatch.setenv("FLOW_HOME", os.devnull)
    with pytest.raises(OpenroadError, match="no tracks file"):
        openroad_access.flow_tracks()
