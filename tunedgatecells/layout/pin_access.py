"""On-grid Via1 access points of a cell's signal pins."""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tunedgatecells.layout import gdsread
from tunedgatecells.layout.gdsread import LayoutError

MIN_ACCESS_POINTS = 2

CUT_LAYER = "Via1"
LOWER_LAYER = "Metal1"
UPPER_LAYER = "Metal2"


def technology_lef_path() -> Path:
    return gdsread.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


@dataclass(frozen=True)
class AccessRule:
    """Track pitches and Via1 Metal1 enclosure, in microns."""

    x_pitch: float
    y_pitch: float
    enclosure: tuple[float, float, float, float]


def _layer_blocks(text: str) -> dict[str, str]:
    # Layer headers stand alone on their line, which tells them from LAYER statements in vias.
    pattern = re.compile(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", re.M | re.S)
    return {match.group(1): match.group(2) for match in pattern.finditer(text)}


def _pitch(blocks: dict[str, str], name: str, path: Path) -> float:
    match = re.search(r"^\s*PITCH\s+([-+0-9.eE]+)", blocks.get(name, ""), re.M)
    if not match or float(match.group(1)) <= 0:
        raise LayoutError(f"{path}: no usable PITCH for layer {name}")
    return float(match.group(1))


def read_access_rule(lef_path=None) -> AccessRule:
    path = Path(lef_path) if lef_path else technology_lef_path()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read technology LEF {path}: {error}") from error
    text = re.sub(r"#[^\n]*", "", text)

    blocks = _layer_blocks(text)
    types = {}
    for name, body in blocks.items():
        match = re.search(r"^\s*TYPE\s+(\w+)\s*;", body, re.M)
        if match:
            types[name] = match.group(1).upper()
    if types.get(CUT_LAYER) != "CUT":
        raise LayoutError(f"{path}: {CUT_LAYER} is not a cut layer")

    via_pattern = re.compile(r"^[ \t]*VIA[ \t]+(\S+)([^\n]*)$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", re.M | re.S | re.I)
    enclosure = None
    for via in via_pattern.finditer(text):
        if "DEFAULT" not in via.group(2).upper().split():
            continue

        rects: dict[str, list[list[float]]] = {}
        current = None
        for statement in via.group(3).split(";"):
            words = statement.split()
            if not words:
                continue
            keyword = words[0].upper()
            if keyword == "LAYER" and len(words) == 2:
                current = words[1]
                rects.setdefault(current, [])
            elif keyword == "RECT":
                if current is None or len(words) != 5:
                    raise LayoutError(f"{path}: unparsed RECT in via {via.group(1)}")
                try:
                    rects[current].append([float(word) for word in words[1:]])
                except ValueError as error:
                    raise LayoutError(f"{path}: unparsed RECT in via {via.group(1)}") from error

        cuts = [name for name in rects if types.get(name) == "CUT"]
        if cuts != [CUT_LAYER]:
            continue
        if len(rects.get(LOWER_LAYER, [])) != 1:
            raise LayoutError(f"{path}: via {via.group(1)} has no single {LOWER_LAYER} RECT")
        enclosure = tuple(rects[LOWER_LAYER][0])
        if enclosure[0] >= enclosure[2] or enclosure[1] >= enclosure[3]:
            raise LayoutError(f"{path}: via {via.group(1)} has an empty {LOWER_LAYER} RECT")
        break

    if enclosure is None:
        raise LayoutError(f"{path}: no DEFAULT via on {CUT_LAYER}")
    return AccessRule(_pitch(blocks, UPPER_LAYER, path), _pitch(blocks, LOWER_LAYER, path), enclosure)


def _tracks(low: int, high: int, pitch: int) -> range:
    return range(-(-low // pitch) * pitch, high + 1, pitch)


def count(gds_path, cell_name: str | None = None, rule: AccessRule | None = None) -> dict[str, list[tuple[float, float]]]:
    """Access points of every signal pin, by pin name."""
    return count_cell(gdsread.read_cell(gds_path, cell_name), rule)


def count_cell(cell: gdsread.CellLayout, rule: AccessRule | None = None) -> dict[str, list[tuple[float, float]]]:
    rule = rule or read_access_rule()
    x_pitch = cell.to_dbu(rule.x_pitch)
    y_pitch = cell.to_dbu(rule.y_pitch)
    left, bottom, right, top = (cell.to_dbu(value) for value in rule.enclosure)
    flat = db.Box(left, bottom, right, top)
    enclosures = [flat, flat.transformed(db.Trans.R90)]

    regions = cell.pin_regions()
    signals = [name for name in regions if name not in gdsread.SUPPLIES]
    if not signals:
        raise LayoutError(f"{cell.name}: no signal labels")

    outline = cell.boundary
    points = {}
    for name in signals:
        metal = regions[name]
        extent = metal.bbox() & outline
        found = []
        if not extent.empty():
            for x in _tracks(extent.left, extent.right, x_pitch):
                for y in _tracks(extent.bottom, extent.top, y_pitch):
                    if any((db.Region(box.moved(x, y)) - metal).is_empty() for box in enclosures):
                        found.append((cell.to_microns(x), cell.to_microns(y)))
        points[name] = found
    return points


def least(counts: dict[str, list]) -> tuple[str, int]:
    """Pin with the fewest access points; ties go to the first name."""
    if not counts:
        raise LayoutError("no signal pins to compare")
    name = min(sorted(counts), key=lambda pin: len(counts[pin]))
    return name, len(counts[name])


def check(counts: dict[str, list], minimum: int = MIN_ACCESS_POINTS) -> list[str]:
    """Pins with fewer access points than the minimum."""
    if not counts:
        raise LayoutError("no signal pins to check")
    return [pin for pin in sorted(counts) if len(counts[pin]) < minimum]


def report(cell_name: str, counts: dict[str, list], minimum: int = MIN_ACCESS_POINTS) -> dict:
    pin, number = least(counts)
    return {
        "cell": cell_name,
        "pins": {name: {"count": len(counts[name]), "points": [list(point) for point in counts[name]]} for name in sorted(counts)},
        "least": {"pin": pin, "count": number},
        "limit": minimum,
        "verdict": "FAIL" if check(counts, minimum) else "PASS",
    }


def refusal(summary, minimum: int = MIN_ACCESS_POINTS) -> str | None:
    """Why a pin report fails the spec, or None when it passes; a report that cannot be read raises."""
    try:
        cell = summary["cell"]
        verdict = summary["verdict"]
        limit = summary["limit"]
        counts = {name: entry["count"] for name, entry in summary["pins"].items()}
        least_pin, least_count = summary["least"]["pin"], summary["least"]["count"]
    except (KeyError, TypeError, AttributeError) as error:
        raise LayoutError(f"the pin report is garbled: {error!r} missing or of the wrong kind") from None
    numbers = [limit, least_count, *counts.values()]
    if verdict not in ("PASS", "FAIL") or not counts or not all(type(number) is int for number in numbers):
        raise LayoutError(f"the pin report of {cell} is garbled: verdict {verdict!r}, limit {limit!r}, counts {counts!r}")

    if limit != minimum:
        raise LayoutError(f"the pin report of {cell} holds pins to {limit} access points, not to {minimum}")

    below = [name for name in sorted(counts) if counts[name] < limit]
    wrong_least = counts.get(least_pin) != least_count or least_count != min(counts.values())
    if (verdict == "FAIL") != bool(below) or wrong_least:
        raise LayoutError(f"the pin report of {cell} contradicts itself: {verdict} with {' '.join(below) or 'no pin'} "
                          f"below {limit}, least {least_pin} {least_count}")
    if verdict == "PASS":
        return None
    return f"pin access fails: {' '.join(below)} below {limit} points, least {least_pin} {least_count}"


def table(summary: dict) -> str:
    width = max(len("pin"), *(len(name) for name in summary["pins"]))
    lines = [f"cell {summary['cell']}", f"{'pin':<{width}}  points  coordinates"]
    for name, entry in summary["pins"].items():
        coordinates = " ".join(f"({x:g}, {y:g})" for x, y in entry["points"]) or "-"
        lines.append(f"{name:<{width}}  {entry['count']:>6}  {coordinates}")
    least_entry = summary["least"]
    lines.append(f"least {least_entry['pin']} {least_entry['count']}, limit {summary['limit']}: {summary['verdict']}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tunedgatecells.layout.pin_access")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--json", type=Path)
    parser.add_argument("--min", type=int, default=MIN_ACCESS_POINTS)
    arguments = parser.parse_args(argv)

    if arguments.min < 0:
        print("pin_access: --min must not be negative", file=sys.stderr)
        return 2
    try:
        cell = gdsread.read_cell(arguments.gds, arguments.cell)
        counts = count_cell(cell)
    except LayoutError as error:
        print(f"pin_access: {error}", file=sys.stderr)
        return 2

    summary = report(cell.name, counts, arguments.min)
    print(table(summary))

    if arguments.json:
        arguments.json.parent.mkdir(parents=True, exist_ok=True)
        arguments.json.write_text(json.dumps(summary, indent=2) + "\n")
    return 1 if summary["verdict"] == "FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())
