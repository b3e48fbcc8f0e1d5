"""`tunedgatecells layout N`: GDS, LEF and pin-access report of one cell."""

import json
import os
import sys
import tomllib
import traceback
from pathlib import Path

from tunedgatecells.layout import draw, lclayout_post, lclayout_runner, lef, pin_access, placer
from tunedgatecells.layout.gdsread import LayoutError

GENERATORS = ("klayout", "lclayout")
LCLAYOUT_RUN = "lclayout-run"
DEFAULT_OUT = Path("build") / "layout"

# exit status
PIN_FAILURE = 1
ERROR = 2


def generator_of(name: str, root: Path, optional: bool = False) -> str | None:
    path = root / "cells" / f"{name}.toml"
    if optional and not path.exists():
        return None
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


class PinAccessError(LayoutError):
    """Every generator failed, and one of them drew the cell with pins that fail the access spec."""


def remove(paths: dict, keys=("gds", "lef", "pins")) -> None:
    for key in keys:
        paths[key].unlink(missing_ok=True)


def attempt(generator: str, name: str, netlist: Path, paths: dict, out: Path) -> dict:
    try:
        drawn = DRAWERS[generator](name, netlist, paths, out)
        lef.write_lef(paths["gds"], netlist, paths["lef"], name)
        summary = pin_access.report(name, pin_access.count(paths["gds"], name))
        paths["pins"].write_text(json.dumps(summary, indent=2) + "\n")
        refusal = pin_access.refusal(summary)
    except Exception:
        remove(paths)
        raise
    return {**drawn, "pins": summary, "refusal": refusal}


def record(paths: dict, **fields) -> None:
    paths["generator"].write_text(json.dumps(fields, indent=2) + "\n")


def build(name: str, root: Path = Path("."), generator: str | None = None, out: Path | None = None,
          netlist: Path | None = None) -> dict:
    """Lay out NAME with its generator, or with GENERATOR alone when given.

    A drawing whose pins fail the access spec counts as a failure of its generator. With a
    forced generator and a folder other than build/layout it is kept for study and returned,
    and NAME needs no cells/NAME.toml.
    """
    netlist = root / (netlist or Path("build") / "net" / f"{name}.cdl")
    out = root / (out or DEFAULT_OUT)
    out.mkdir(parents=True, exist_ok=True)
    paths = outputs(name, out)
    for stale in paths.values():
        stale.unlink(missing_ok=True)

    fields = {"cell": name, "configured": None, "forced": generator is not None}
    try:
        fields["configured"] = generator_of(name, root, optional=generator is not None)
        if generator is not None and generator not in GENERATORS:
            raise LayoutError(f"unknown generator {generator!r}; known: {', '.join(GENERATORS)}")

        # A netlist that cannot be read stops here, not as a failure of each generator.
        placer.read_cdl(netlist, name)
        lef.read_ports(netlist, name)
    except LayoutError as error:
        record(paths, **fields, generator=None, fallback_reason=None, pins=None, failures=[str(error)])
        raise

    study = generator is not None and out.resolve() != (root / DEFAULT_OUT).resolve()
    first = generator or fields["configured"]
    order = [first] if generator else [first, *(other for other in GENERATORS if other != first)]

    failures = []
    drawn_but_refused = False
    for index, chosen in enumerate(order):
        try:
            drawn = attempt(chosen, name, netlist, paths, out)
        except LayoutError as error:
            failures.append(f"{chosen}: {error}")
        else:
            if drawn["refusal"] is None:
                fallback_reason = failures[0] if failures else None
                record(paths, **fields, generator=chosen, fallback_reason=fallback_reason, pins="PASS", failures=failures)
                return {"generator": chosen, "fallback_reason": fallback_reason, **drawn}
            failures.append(f"{chosen}: {drawn['refusal']}")
            if study:
                record(paths, **fields, generator=chosen, fallback_reason=None, pins="FAIL", failures=failures)
                return {"generator": chosen, "fallback_reason": None, **drawn}
            print(f"layout {name}: {chosen} drew the cell, but it is refused\n{pin_access.table(drawn['pins'])}",
                  file=sys.stderr, flush=True)
            remove(paths)
            drawn_but_refused = True
        if index + 1 < len(order):
            print(f"layout {name}: {chosen} failed, trying {order[index + 1]}: {failures[-1].split(': ', 1)[1]}",
                  flush=True)

    record(paths, **fields, generator=None, fallback_reason=None, pins=None, failures=failures)
    raise (PinAccessError if drawn_but_refused else LayoutError)("; ".join(failures))


def main(name: str, generator: str | None = None, out: Path | None = None, netlist: Path | None = None) -> int:
    os.environ.setdefault("PYTHONHASHSEED", "0")
    try:
        summary = build(name, generator=generator, out=out, netlist=netlist)
    except PinAccessError as error:
        print(f"layout: {error}", file=sys.stderr)
        return PIN_FAILURE
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return ERROR
    # A crash would exit 1, which means a pin failure.
    except Exception:
        traceback.print_exc()
        print(f"layout: {name} stopped on an unexpected error", file=sys.stderr)
        return ERROR
    drawn_by = summary["generator"]
    if summary["fallback_reason"]:
        drawn_by += " (fallback)"
    print(f"layout {name}: {drawn_by}, {summary['sites']} sites, gates {' '.join(summary['gates'])}")
    print(pin_access.table(summary["pins"]))
    if summary["refusal"] is not None:
        print(f"layout: {name} is kept in {out or DEFAULT_OUT} for study only: {summary['refusal']}", file=sys.stderr)
        return PIN_FAILURE
    return 0
