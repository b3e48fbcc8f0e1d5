"""Access points that OpenROAD's detailed router finds on the pins of a kit cell."""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from tunedgatecells.layout import gdsread, pin_access
from tunedgatecells.layout.gdsread import LayoutError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "pins" / "openroad_access.tcl"
LEF_TRACKS = ROOT / "benches" / "pins" / "lef_tracks.tcl"
RUNS = ROOT / "build" / "pins" / "openroad"

RECORD = re.compile(r"^access\b(.*)$")
UNITS = re.compile(r" units (\d+)")
TRACKS = re.compile(r" tracks (\S+) ([xy]) (-?\d+) (\d+) (\d+)")
PIN = re.compile(r" pin (\S+) (\d+)")
POINT = re.compile(r" point (\S+) (-?\d+) (-?\d+)")


class OpenroadError(LayoutError):
    """An OpenROAD run or its output that cannot be used."""


@dataclass
class AccessRun:
    """Access points by pin, in database units of the cell's own frame."""

    units: int
    tracks: dict[tuple[str, str], list[tuple[int, int, int]]]
    points: dict[str, list[tuple[int, int]]]
    log: Path | None = None

    def on_track(self, rule: pin_access.AccessRule) -> dict[str, list[tuple[int, int]]]:
        """Points on a Metal2 track in x and on a horizontal track in y, both counted from 0."""
        x_pitch = _pitch_units(rule.x_pitch, self.units)
        y_pitch = _pitch_units(rule.y_pitch, self.units)
        return {
            pin: [(x, y) for x, y in points if x % x_pitch == 0 and y % y_pitch == 0]
            for pin, points in self.points.items()
        }

    def microns(self, points: list[tuple[int, int]]) -> list[list[float]]:
        return [[round(x / self.units, 6), round(y / self.units, 6)] for x, y in points]


def _pitch_units(pitch: float, units: int) -> int:
    value = pitch * units
    if value <= 0 or abs(value - round(value)) > 1e-6:
        raise OpenroadError(f"pitch {pitch} um is not a whole number of {units} units per micron")
    return round(value)


def kit_lef_folder() -> Path:
    return gdsread.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"


def flow_tracks() -> Path:
    """The tracks file of the OpenROAD-flow-scripts platform ihp-sg13g2."""
    if not os.environ.get("FLOW_HOME"):
        raise OpenroadError("FLOW_HOME is not set")
    path = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    if not path.is_file():
        raise OpenroadError(f"no tracks file {path}")
    return path


def parse(text: str, pins) -> AccessRun:
    """The access records of an OpenROAD log; PINS are the pins that must each have a line."""
    units = None
    ended = False
    tracks: dict[tuple[str, str], list[tuple[int, int, int]]] = {}
    declared: dict[str, int] = {}
    points: dict[str, list[tuple[int, int]]] = {}

    for number, line in enumerate(text.splitlines(), start=1):
        record = RECORD.match(line.rstrip())
        if record is None:
            continue
        body = record.group(1)
        if ended:
            raise OpenroadError(f"line {number}: record after the end: {line}")
        if match := UNITS.fullmatch(body):
            if units is not None or int(match.group(1)) == 0:
                raise OpenroadError(f"line {number}: second or zero units: {line}")
            units = int(match.group(1))
        elif match := TRACKS.fullmatch(body):
            key = (match.group(1), match.group(2))
            tracks.setdefault(key, []).append(tuple(int(match.group(index)) for index in (3, 4, 5)))
        elif match := PIN.fullmatch(body):
            if match.group(1) in declared:
                raise OpenroadError(f"line {number}: second line for pin {match.group(1)}")
            declared[match.group(1)] = int(match.group(2))
            points.setdefault(match.group(1), [])
        elif match := POINT.fullmatch(body):
            points.setdefault(match.group(1), []).append((int(match.group(2)), int(match.group(3))))
        elif body == " end":
            ended = True
        else:
            raise OpenroadError(f"line {number}: unparsed access line: {line}")

    # completeness
    if not ended:
        raise OpenroadError("no end line: the output stops early")
    if units is None:
        raise OpenroadError("no units line")
    for pin, found in points.items():
        if pin not in declared:
            raise OpenroadError(f"points for pin {pin}, which has no pin line")
        if len(found) != declared[pin]:
            raise OpenroadError(f"pin {pin}: {declared[pin]} points announced, {len(found)} printed")
    expected = set(pins)
    if not expected:
        raise OpenroadError("no pins to look for")
    missing = sorted(expected - set(declared))
    if missing:
        raise OpenroadError(f"no line for pin {', '.join(missing)}")
    extra = sorted(set(declared) - expected)
    if extra:
        raise OpenroadError(f"pin {', '.join(extra)} is not among {', '.join(sorted(expected))}")
    return AccessRun(units, tracks, {pin: points[pin] for pin in sorted(points)})


def run(cell: str, pins, tracks: Path, folder: Path, executable: str = "openroad") -> AccessRun:
    """Pin access of CELL with the tracks that the Tcl file TRACKS makes, run in FOLDER."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "openroad.log"
    summary = folder / "access.json"
    for stale in (log, summary):
        stale.unlink(missing_ok=True)

    program = shutil.which(executable)
    if program is None:
        raise OpenroadError(f"{executable} is not on PATH")
    environment = dict(
        os.environ,
        ACCESS_CELL=cell,
        ACCESS_TECH_LEF=str(pin_access.technology_lef_path()),
        ACCESS_CELL_LEF=str(kit_lef_folder() / "sg13g2_stdcell.lef"),
        ACCESS_TRACKS=str(Path(tracks).resolve()),
    )
    command = [program, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    with open(log, "w") as stream:
        completed = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=environment, cwd=folder)
    if completed.returncode != 0:
        raise OpenroadError(f"openroad exited with status {completed.returncode}, see {log}")

    try:
        result = parse(log.read_text(errors="replace"), pins)
    except OpenroadError as error:
        raise OpenroadError(f"{log}: {error}") from error
    result.log = log

    on_track = result.on_track(pin_access.read_access_rule())
    record = {
        "cell": cell,
        "tracks": str(tracks),
        "pins": {
            pin: {
                "total": len(points),
                "on_track": len(on_track[pin]),
                "points": result.microns(points),
                "on_track_points": result.microns(on_track[pin]),
            }
            for pin, points in result.points.items()
        },
    }
    summary.write_text(json.dumps(record, indent=2) + "\n")
    return result

