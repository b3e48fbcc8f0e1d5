"""`tunedgatecells layout N`: GDS, LEF and pin-access report of one cell."""

import json
import os
import sys
import tomllib
from pathlib import Path

from tunedgatecells.layout import draw, lef, pin_access, placer
from tunedgatecells.layout.gdsread import LayoutError

GENERATORS = ("klayout", "lclayout")


def generator_of(name: str, root: Path) -> str:
    path = root / "cells" / f"{name}.toml"
    try:
        source = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    generator = source.get("generator", "klayout")
    if generator not in GENERATORS:
        raise LayoutError(f"{path}: unknown generator {generator!r}; known: {', '.join(GENERATORS)}")
    return generator


def build(name: str, root: Path = Path(".")) -> dict:
    netlist = root / "build" / "net" / f"{name}.cdl"
    out = root / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    gds, lef_path, pins = out / f"{name}.gds", out / f"{name}.lef", out / f"{name}.pins.json"
    for stale in (gds, lef_path, pins):
        stale.unlink(missing_ok=True)

    generator = generator_of(name, root)
    if generator == "lclayout":
        raise LayoutError(f"{name}: the lclayout generator does not yet post-process into the template; "
                          "set generator = \"klayout\"")

    drawing = draw.first_clean(placer.plans(netlist, name))
    try:
        drawing.write(gds, name)
        lef.write_lef(gds, netlist, lef_path, name)
        summary = pin_access.report(name, pin_access.count(gds, name))
        pins.write_text(json.dumps(summary, indent=2) + "\n")
    except Exception:
        for partial in (gds, lef_path, pins):
            partial.unlink(missing_ok=True)
        raise
    return {"generator": generator, "sites": drawing.plan.sites, "gates": drawing.plan.gates, "pins": summary}


def main(name: str) -> int:
    os.environ.setdefault("PYTHONHASHSEED", "0")
    try:
        summary = build(name)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    print(f"layout {name}: {summary['generator']}, {summary['sites']} sites, gates {' '.join(summary['gates'])}")
    print(pin_access.table(summary["pins"]))
    return 0
