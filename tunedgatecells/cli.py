"""Command line of tunedgatecells."""

import argparse
import json
import re
import sys
import tomllib
import traceback
from pathlib import Path

from tunedgatecells import expr, kit, network
from tunedgatecells.expr import InputError
from tunedgatecells.source import SOURCE_FIELDS, read_source
from tunedgatecells.styles import bdd, bridge, sp

DEFAULT_GENERATOR = "klayout"
STYLES = {"sp": sp.build, "bdd": bdd.build, "bridge": bridge.build}
NET_DIRECTORY = Path("build") / "net"
CELLS_DIRECTORY = Path("cells")


def drive_of(name):
    match = re.fullmatch(r"[a-z][a-z0-9_]*_([0-9]+)", name)
    if not match:
        raise InputError(f"cell name {name!r} must be lower case letters, digits and underscores ending in _<drive>")
    drive = int(match.group(1))
    if drive not in (1, 2):
        raise InputError(f"cell name {name!r} asks for drive {drive}, only _1 and _2 are built")
    return drive


def check_style(style):
    if style not in STYLES:
        raise InputError(f"unknown style {style!r} (styles: {', '.join(STYLES)})")


def same_expression(first, second):
    return re.sub(r"\s+", "", first) == re.sub(r"\s+", "", second)


# cell source

def source_text(source):
    lines = ["# Created by tunedgatecells net. This file is the cell's hand-kept source."]
    for key, _ in SOURCE_FIELDS:
        value = source[key]
        lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {json.dumps(value)}")
    return "\n".join(lines) + "\n"


# net

def summary(name, report):
    heights = report.stack_height
    return (
        f"{name}: {report.verdict}, {report.transistors} transistors, "
        f"stack height {heights[network.PULL_DOWN]} pull-down and {heights[network.PULL_UP]} pull-up, "
        f"{len(report.failing_vectors)} failing vectors"
    )


def command_net(arguments):
    name = arguments.name
    drive = drive_of(name)
    source_path = CELLS_DIRECTORY / f"{name}.toml"

    # the cell's source
    if arguments.expression is None:
        for option in ("style", "kit_cell"):
            if getattr(arguments, option) is not None:
                raise InputError(f"--{option.replace('_', '-')} needs an expression")
        if arguments.replace:
            raise InputError("--replace needs an expression")
        source = read_source(source_path)
        if source["drive"] != drive:
            raise InputError(f"{source_path} says drive {source['drive']}, the name says {drive}")
        new_source = None
    else:
        if arguments.style is None:
            raise InputError("an expression needs --style")
        source = {
            "expression": arguments.expression,
            "style": arguments.style,
            "drive": drive,
            "generator": DEFAULT_GENERATOR,
            "kit_cell": arguments.kit_cell,
        }
        if not source_path.exists():
            new_source = source
        elif arguments.replace:
            # A garbled source is rewritten whole, with the default generator.
            try:
                source["generator"] = read_source(source_path)["generator"]
            except InputError:
                source["generator"] = DEFAULT_GENERATOR
            new_source = source
        else:
            kept = read_source(source_path)
            differences = [
                key
                for key in ("expression", "style", "drive", "kit_cell")
                if source[key] is not None
                and not (same_expression(kept[key], source[key]) if key == "expression" else kept[key] == source[key])
            ]
            if differences:
                raise InputError(
                    f"{source_path} has a different {' and '.join(differences)}, use --replace to rewrite it"
                )
            source = kept
            new_source = None

    # network and check
    check_style(source["style"])
    gate = expr.parse_gate(source["expression"])
    cells = kit.kit_cells()
    match = kit.find_match(gate, drive, cells)
    if match is not None:
        raise InputError(f"the kit already has this function at drive {drive}: {match.name}")
    built, notes = STYLES[source["style"]](gate, name)
    report = network.check(built)
    text = network.cdl(built, drive)

    if new_source is not None and new_source["kit_cell"] is None:
        new_source["kit_cell"] = kit.nearest_cell(gate, report.transistors, cells, kit.transistor_counts())
    elif new_source is not None and new_source["kit_cell"] not in {cell.name for cell in cells}:
        raise InputError(f"--kit-cell {new_source['kit_cell']} is not a combinational cell of the kit")

    # outputs
    record = {**built.to_dict(), "style": source["style"], "drive": drive, "notes": notes, **report.to_dict()}
    NET_DIRECTORY.mkdir(parents=True, exist_ok=True)
    written = [NET_DIRECTORY / f"{name}.cdl", NET_DIRECTORY / f"{name}.json"]
    written[0].write_text(text)
    written[1].write_text(json.dumps(record, indent=2) + "\n")
    if new_source is not None:
        is_new = not source_path.exists()
        CELLS_DIRECTORY.mkdir(exist_ok=True)
        source_path.write_text(source_text(new_source))
        written.append(source_path)
        if is_new:
            written.append(CELLS_DIRECTORY / f"{name}.cdl")
            written[-1].write_text(text)

    print(summary(name, report))
    for remark in notes.get("remarks", []):
        print(f"{name}: {remark}")
    print("wrote " + " ".join(str(path) for path in written))
    return 0 if report.verdict == "PASS" else 1


def command_check(arguments):
    loaded = network.load_network(arguments.file)
    report = network.check(loaded)
    print(summary(loaded.cell, report))
    for failure in report.failing_vectors:
        vector = " ".join(f"{pin}={value}" for pin, value in failure["vector"].items())
        print(f"  {vector}: {failure['plane']} conducts {failure['conducts']}, expected {failure['expected']}")
    return 0 if report.verdict == "PASS" else 1


def command_layout(arguments):
    from tunedgatecells.layout import build

    return build.main(arguments.name, generator=arguments.generator, out=arguments.out, netlist=arguments.netlist)


def command_views(arguments):
    from tunedgatecells.views import characterise, datasheet, liberty, verilog

    corners = arguments.corners.split(",")
    if "" in corners:
        raise InputError(f"--corners {arguments.corners!r} has an empty corner name")
    if "typ" not in corners:
        raise InputError("the corners must include typ, from which the Verilog delays are read")
    source = Path("cells") / f"{arguments.name}.toml"
    try:
        kit_cell = tomllib.loads(source.read_text()).get("kit_cell")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read {source}: {error}") from None
    characterise.corners(corners)

    characterise.extract([arguments.name, *([kit_cell] if kit_cell else [])])
    figures = characterise.characterise(arguments.name, corners, jobs=arguments.jobs)
    parts = [liberty.write_part(arguments.name, corner) for corner in corners]
    model = verilog.write(arguments.name, liberty=Path("build/views/lib/typ") / f"{arguments.name}.lib")
    written = [*parts, model]
    kit_figures = {}
    if kit_cell:
        netlist = Path("build/extracted") / f"{kit_cell}.spice"
        stored = [Path("build/views/char") / corner / f"{kit_cell}.json" for corner in corners]
        if not all(characterise.reusable(path, netlist) for path in stored):
            runs = Path("build/views/runs") / f"for-{arguments.name}"
            kit_figures = characterise.characterise(kit_cell, corners, jobs=arguments.jobs, runs=runs, mode="point")
        written.append(datasheet.write(arguments.name, corners))
    for corner in corners:
        for cell, found in ((arguments.name, figures), (kit_cell, kit_figures)):
            if corner in found:
                runs = found[corner]["runs"]
                print(f"views: {cell} at {corner}: {runs['transients']} transients, {runs['core_seconds']:.1f} core-s, "
                      f"{runs['core_seconds'] / runs['transients']:.3f} core-s each")
    print("wrote " + " ".join(str(path) for path in written))
    return 0


def command_block(arguments):
    if arguments.name != "peakfind":
        raise InputError(f"unknown block {arguments.name!r} (blocks: peakfind)")
    from tunedgatecells.block import peakfind

    return peakfind.main(arguments)


def parser():
    top = argparse.ArgumentParser(prog="tunedgatecells", description="Complex CMOS cells for IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    net = commands.add_parser(
        "net", help="build and check the networks of a cell, write its CDL",
        epilog="Exit status 1: the network was built and written, and its check fails. "
               "Exit status 2: anything else that stops it, an unexpected error included.")
    net.add_argument("expression", nargs="?", help='gate expression such as "!(a1*a2*a3 + b1*b2)"')
    net.add_argument("--name", required=True, help="cell name ending in the drive, such as aoi32_1")
    net.add_argument("--style", help="network style: sp, bdd or bridge")
    net.add_argument("--replace", action="store_true", help="rewrite cells/NAME.toml when it differs")
    net.add_argument("--kit-cell", dest="kit_cell", help="kit cell the datasheet compares with")
    net.set_defaults(handler=command_net)

    check = commands.add_parser(
        "check", help="check a network file from build/net again",
        epilog="Exit status 1: the check fails. Exit status 2: anything else that stops it.")
    check.add_argument("file")
    check.set_defaults(handler=command_check)

    layout = commands.add_parser(
        "layout", help="lay out a cell from build/net/NAME.cdl",
        epilog="Exit status 1: a generator drew the cell, but its pins fail the access spec. "
               "Exit status 2: no generator drew it.")
    layout.add_argument("name")
    layout.add_argument("--generator", choices=("klayout", "lclayout"),
                        help="draw with this generator only, without falling back to the other")
    layout.add_argument("--out", type=Path,
                        help="output folder (default: build/layout); with --generator, a cell whose pins "
                             "fail is kept there for study")
    layout.add_argument("--netlist", type=Path,
                        help="lay out this CDL instead of build/net/NAME.cdl; with --generator, NAME needs no "
                             "cells/NAME.toml")
    layout.set_defaults(handler=command_layout)

    views = commands.add_parser("views", help="characterise a cell and write its views")
    views.add_argument("name")
    views.add_argument("--corners", default="typ,slow")
    views.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores)")
    views.set_defaults(handler=command_views)

    block = commands.add_parser(
        "block", help="route a block with the kit's cells and with ours, and compare them",
        epilog="Exit status 1: a flow, router check or netlist simulation failed. "
               "Exit status 2: a report is missing or cannot be read, or an unexpected error.")
    block.add_argument("name", help="the block: peakfind")
    block.add_argument("--no-flows", dest="no_flows", action="store_true",
                       help="read the runs already under build/blocks/peakfind instead of running the flows")
    block.add_argument("--no-simulation", dest="no_simulation", action="store_true",
                       help="leave out the simulation of the routed netlist")
    block.add_argument("--cores", type=int, help="cores shared by the flow runs (default: the cores)")
    block.set_defaults(handler=command_block)
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
    except SystemExit as exit:
        return exit.code if isinstance(exit.code, int) else 2
    try:
        return arguments.handler(arguments)
    except InputError as error:
        print(f"tunedgatecells {arguments.command}: {error}", file=sys.stderr)
        return 2
    # Python's own exit status for a crash is 1, which `net` and `check` give a failing network.
    except Exception as error:
        frame = traceback.extract_tb(error.__traceback__)[-1]
        print(f"tunedgatecells {arguments.command}: unexpected error at {Path(frame.filename).name}:{frame.lineno}: "
              f"{type(error).__name__}: {error}", file=sys.stderr)
        return 2
