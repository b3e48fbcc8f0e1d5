"""`tunedgatecells layout N`: GDS, LEF and pin-access report of one cell."""

import json
import os
import sys
import tomllib
from pathlib import Path

from tunedgatecells.layout import draw, lclayout_post, lclayout_runner, lef, pin_access, placer
from tunedgatecells.layout.gdsread import LayoutError

GENERATORS = ("klayout", "lclayout")
LCLAYOUT_RUN = "lclayout-run"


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


def outputs(name: str, out: Path) -> dict[str, Path]:
    return {
        "gds": out / f"{name}.gds",
        "lef": out / f"{name}.lef",
        "pins": out / f"{name}.pins.json",
        "generator": out / f"{name}.generator.json",
    }


# generators

def draw_klayout(name: str, netlist: Path, paths: dict, out: Path) -> dict:
    drawing = draw.first_clean(placer.plans(netlist, name))
    drawing.write(paths["gds"], name)
    return {"sites": drawing.plan.sites, "gates": drawing.plan.gates}


def draw_lclayout(name: str, netlist: Path, paths: dict, out: Path) -> dict:
    result = lclayout_runner.run(name, netlist, out / LCLAYOUT_RUN)
    if not result.passed:
        raise LayoutError(f"lclayout did not pass: {result.reason} (log {result.log})")
    placed = lclayout_post.place(result.gds, paths["gds"], name)
    inputs = {port for port, direction in lef.read_ports(netlist, name) if direction == "INPUT"}
    return {"sites": placed.sites, "gates": [pin for pin in placed.signals if pin in inputs]}


DRAWERS = {"klayout": draw_klayout, "lclayout": draw_lclayout}


def attempt(generator: str, name: str, netlist: Path, paths: dict, out: Path) -> dict:
    try:
        drawn = DRAWERS[generator](name, netlist, paths, out)
        lef.write_lef(paths["gds"], netlist, paths["lef"], name)
        summary = pin_access.report(name, pin_access.count(paths["gds"], name))
        paths["pins"].write_text(json.dumps(summary, indent=2) + "\n")
    except Exception:
        for partial in paths.values():
            partial.unlink(missing_ok=True)
        raise
    return {**drawn, "pins": summary}


def build(name: str, root: Path = Path("."), generator: str | None = None, out: Path | None = None) -> dict:
    """Lay out NAME with its generator, or with GENERATOR alone when given."""
    netlist = root / "build" / "net" / f"{name}.cdl"
    out = root / (out or Path("build") / "layout")
    out.mkdir(parents=True, exist_ok=True)
    paths = outputs(name, out)
    for stale in paths.values():
        stale.unlink(missing_ok=True)

    configured = generator_of(name, root)
    if generator is not None and generator not in GENERATORS:
        raise LayoutError(f"unknown generator {generator!r}; known: {', '.join(GENERATORS)}")

    # A netlist that cannot be read stops here, not as a failure of each generator.
    placer.read_cdl(netlist, name)
    lef.read_ports(netlist, name)

    first = generator or configured
    order = [first] if generator else [first, *(other for other in GENERATORS if other != first)]

    failures = []
    for index, chosen in enumerate(order):
        try:
            drawn = attempt(chosen, name, netlist, paths, out)
        except LayoutError as error:
            failures.append(f"{chosen}: {error}")
            if index + 1 < len(order):
                print(f"layout {name}: {chosen} failed, trying {order[index + 1]}: {error}", flush=True)
            continue
        record = {
            "cell": name,
            "generator": chosen,
            "configured": configured,
            "forced": generator is not None,
            "fallback_reason": failures[0] if failures else None,
        }
        paths["generator"].write_text(json.dumps(record, indent=2) + "\n")
        return {"generator": chosen, "fallback_reason": record["fallback_reason"], **drawn}
    raise LayoutError("; ".join(failures))


def main(name: str, generator: str | None = None, out: Path | None = None) -> int:
    os.environ.setdefault("PYTHONHASHSEED", "0")
    try:
        summary = build(name, generator=generator, out=out)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    drawn_by = summary["generator"]
    if summary["fallback_reason"]:
        drawn_by += " (fallback)"
    print(f"layout {name}: {drawn_by}, {summary['sites']} sites, gates {' '.join(summary['gates'])}")
    print(pin_access.table(summary["pins"]))
    return 0

