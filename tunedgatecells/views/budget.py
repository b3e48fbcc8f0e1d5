"""Characterisation cost of the built cells, and its extrapolation to the whole library."""

import argparse
import json
import sys
from pathlib import Path

from tunedgatecells.expr import InputError
from tunedgatecells.views import characterise

# the plan's count for 11 cells: 58 arcs and 311 side states a corner
PLAN_CELLS = 11
PLAN_GRID_TRANSIENTS = 5684
PLAN_PROBE_TRANSIENTS = 1244
PLAN_CORNERS = 2
PLAN_MINUTES = 18
PLAN_KIT_CELLS = 5
PLAN_PROBES = 2
CORES = 2


def planned(figures):
    """Transients the plan counts for one cell and corner: every arc and edge on the grid once, every state probed twice."""
    grid = len(characterise.SLEWS_NS) * len(characterise.LOADS_PF)
    probes = PLAN_PROBES
    arcs = len(figures["arcs"])
    states = sum(len(figures["arcs"][index]["fall"]["probe_delays"][0]) for index in range(arcs))
    return arcs * 2 * grid + states * 2 * probes


def rows(cells, corners, root=Path(".")):
    found = []
    for cell in cells:
        for corner in corners:
            path = Path(root) / "build" / "views" / "char" / corner / f"{cell}.json"
            try:
                figures = json.loads(path.read_text())
                runs = figures["runs"]
                entry = (cell, corner, int(runs["transients"]), float(runs["core_seconds"]), planned(figures))
            except OSError:
                raise InputError(f"{path} is missing: characterise {cell} first") from None
            except (json.JSONDecodeError, KeyError, TypeError, ValueError, IndexError) as error:
                raise InputError(f"{path} is garbled: {error}") from None
            if figures.get("mode") != "grid" or entry[2] <= 0:
                raise InputError(f"{path} holds no grid characterisation")
            found.append(entry)
    if not found:
        raise InputError("no cell to count")
    return found


def extra_seconds(cells, kit_cells, corners, root=Path(".")):
    """Core-seconds a cell and corner spends beside its transients (leakage), and a kit cell at its one point."""
    own, kit = [], []
    for names, target in ((cells, own), (kit_cells, kit)):
        for name in names:
            for corner in corners:
                path = Path(root) / "build" / "views" / "char" / corner / f"{name}.json"
                try:
                    runs = json.loads(path.read_text())["runs"]
                    target.append(float(runs["leakage_core_seconds"]) + (float(runs["core_seconds"]) if names is kit_cells else 0))
                except OSError:
                    raise InputError(f"{path} is missing: characterise {name} first") from None
                except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
                    raise InputError(f"{path} is garbled: {error}") from None
    return (sum(own) / len(own) if own else 0.0), (sum(kit) / len(kit) if kit else 0.0)


def extrapolate(found):
    transients = sum(entry[2] for entry in found)
    seconds = sum(entry[3] for entry in found)
    share = transients / sum(entry[4] for entry in found)
    each = seconds / transients
    library = (PLAN_GRID_TRANSIENTS + PLAN_PROBE_TRANSIENTS) * PLAN_CORNERS * share
    minutes = library * each / 60 / CORES
    return {"core_seconds_per_transient": each, "share_of_plan": share, "library_transients": library,
            "minutes_on_cores": minutes}


def report(found, extra=(0.0, 0.0)):
    lines = [f"| cell | corner | transients | plan's count | core-s | core-s each | minutes on {CORES} cores |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for cell, corner, transients, seconds, plan in found:
        lines.append(f"| {cell} | {corner} | {transients} | {plan} | {seconds:.1f} | {seconds / transients:.3f} "
                     f"| {seconds / 60 / CORES:.2f} |")
    estimate = extrapolate(found)
    lines.append(
        f"{PLAN_CELLS} cells at {PLAN_CORNERS} corners: {estimate['library_transients']:.0f} transients "
        f"(the plan's {(PLAN_GRID_TRANSIENTS + PLAN_PROBE_TRANSIENTS) * PLAN_CORNERS} times {estimate['share_of_plan']:.2f}, "
        f"the share measured here) at {estimate['core_seconds_per_transient']:.3f} core-s each, "
        f"{estimate['minutes_on_cores']:.1f} minutes on {CORES} cores against the plan's {PLAN_MINUTES}")
    leakage, kit = extra
    more = (leakage * PLAN_CELLS + kit * PLAN_KIT_CELLS) * PLAN_CORNERS / 60 / CORES
    lines.append(f"leakage runs ({leakage:.1f} core-s a cell and corner) and {PLAN_KIT_CELLS} kit cells at their datasheet point "
                 f"({kit:.1f} core-s a cell and corner) add {more:.1f} minutes, "
                 f"{estimate['minutes_on_cores'] + more:.1f} in all")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tunedgatecells.views.budget")
    parser.add_argument("--corners", default="typ,slow")
    parser.add_argument("--kit", nargs="*", default=[], help="kit cells characterised at their datasheet point")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    try:
        print(report(rows(arguments.cells, corners), extra_seconds(arguments.cells, arguments.kit, corners)))
    except InputError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
