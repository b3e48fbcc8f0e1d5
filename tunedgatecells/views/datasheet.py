"""One-page datasheet of a cell beside its nearest kit cell."""

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from tunedgatecells import kit
from tunedgatecells.expr import InputError
from tunedgatecells.layout import pin_access
from tunedgatecells.views import characterise, tables
from tunedgatecells.views.liberty import area_of

GENERATOR = "tunedgatecells.views.datasheet"
KIT_LIBERTY_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}
EDGES = ("rise", "fall")


class DatasheetError(InputError):
    pass


def kit_liberty(corner):
    """The kit's Liberty file of a corner, such as sg13g2_stdcell_slow_1p08V_125C.lib."""
    process = KIT_LIBERTY_NAMES.get(corner["process"])
    if process is None:
        raise DatasheetError(f"the kit has no Liberty for process {corner['process']}")
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    temp = f"{corner['temp']:g}".replace("-", "m")
    return kit.kit_root() / "lib" / f"{kit.LIBRARY}_{process}_{volts}V_{temp}C.lib"


def read_json(path, hint):
    try:
        return json.loads(Path(path).read_text())
    except OSError:
        raise DatasheetError(f"{path} is missing: {hint}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None


def reference_index(figures):
    slew, load = characterise.REFERENCE
    if figures["mode"] == "point":
        return 0
    return figures["slews_ns"].index(slew) * len(figures["loads_pf"]) + figures["loads_pf"].index(load)


def bench_timing(figures):
    """Slowest arc's delay and slew for each output edge at the reference point, in ns."""
    index = reference_index(figures)
    result = {}
    for edge in EDGES:
        delays = [(arc[edge]["delay"][index], arc[edge]["transition"][index], arc["related_pin"]) for arc in figures["arcs"]]
        delay = max(delays)
        slew = max(delays, key=lambda entry: entry[1])
        result[edge] = {"delay": delay[0], "delay_pin": delay[2], "slew": slew[1], "slew_pin": slew[2]}
    return result


def bench_energy(figures):
    """Mean over the inputs of the mean over their side states of rise and fall internal energy, in fJ."""
    slew = characterise.REFERENCE[0]
    means = []
    for arc in figures["arcs"]:
        values = []
        for edge in EDGES:
            slews = arc[edge]["energy_slews_ns"]
            for entry in arc[edge]["state_energy"]:
                if len(slews) == 1:
                    values.append(entry["energy"][0])
                else:
                    values.append(tables.Table(tuple(slews), (), (tuple(entry["energy"]),)).at(slew, 0))
        means.append(sum(values) / len(values))
    return sum(means) / len(means) * 1e3


def bench_capacitance(figures):
    values = [pin["capacitance"] for pin in figures["pins"].values()]
    return sum(values) / len(values) * 1e3


def liberty_figures(path, name):
    """The same figures read from a Liberty file at the reference point."""
    slew, load = characterise.REFERENCE
    arcs = tables.arcs(path, name)
    timing = {}
    for edge in EDGES:
        delay, delay_arc = tables.worst(arcs, f"cell_{edge}", slew, load)
        transition, slew_arc = tables.worst(arcs, f"{edge}_transition", slew, load)
        timing[edge] = {"delay": delay, "delay_pin": delay_arc.related_pin, "slew": transition, "slew_pin": slew_arc.related_pin}
    pins = {}
    for arc in arcs:
        if arc.sense == "power" and "rise_power" in arc.tables and "fall_power" in arc.tables:
            value = (arc.tables["rise_power"].at(slew, load) + arc.tables["fall_power"].at(slew, load)) / 2
            pins.setdefault(arc.related_pin, []).append(value)
    if not pins:
        raise DatasheetError(f"{path}: cell {name} has no internal power tables")
    energy = sum(sum(values) / len(values) for values in pins.values()) / len(pins) * 1e3
    capacitances, area, leakage = tables.pin_values(path, name)
    return {"timing": timing, "energy": energy, "capacitance": sum(capacitances.values()) / len(capacitances) * 1e3,
            "capacitances": capacitances, "area": area, "leakage": leakage}


# kit bench against kit Liberty
TIMING_SHARE = 0.25
POWER_FACTOR = 1.35


def disagreements(corner, bench, liberty):
    """Figures of the kit bench that stray from the kit's Liberty further than a swapped edge would allow."""
    found = []
    timing = bench_timing(bench)
    for edge in EDGES:
        for kind in ("delay", "slew"):
            found.append((f"{edge} {kind}", timing[edge][kind], liberty["timing"][edge][kind], "share"))
    found.append(("mean input capacitance", bench_capacitance(bench), liberty["capacitance"], "share"))
    found.append(("mean leakage", bench["leakage_mean_pw"], liberty["leakage"], "factor"))
    found.append(("internal energy", bench_energy(bench), liberty["energy"], "factor"))
    wrong = []
    for label, value, reference, bound in found:
        if reference <= 0 or value <= 0:
            wrong.append(f"{corner} {label}: {value:.4g} against {reference:.4g}, not both positive")
        elif bound == "share" and abs(value - reference) > TIMING_SHARE * reference:
            wrong.append(f"{corner} {label}: {value:.4g} against {reference:.4g}, more than {TIMING_SHARE:.0%} apart")
        elif bound == "factor" and not reference / POWER_FACTOR <= value <= reference * POWER_FACTOR:
            wrong.append(f"{corner} {label}: {value:.4g} against {reference:.4g}, more than a factor of {POWER_FACTOR}")
    return wrong


def difference(value, reference):
    return f"{(value - reference) / reference * 100:+.0f} %"


def number(value, digits=3):
    return f"{value:.{digits}g}"


def drawn_by(source):
    record = source["drawn"]
    if record["generator"] == record["configured"]:
        return record["generator"]
    return f"{record['generator']} generator, standing in for the {record['configured']}"


def page(name, source, network, pins, area, own, kit_bench, kit_liberty_figures, kit_extra, sp_form=None):
    """Markdown text of the datasheet; own and kit_bench map corner names to figures."""
    kit_name = source["kit_cell"]
    corners = list(own)
    lines = [
        f"<!-- Generated by {GENERATOR} from `tunedgatecells views {name}`; do not edit -->",
        f"# {name}",
        "",
        f"{name} computes Y = {source['expression'].upper()} in one static CMOS stage, "
        f"style {source['style']}, drive {source['drive']}, drawn by the {drawn_by(source)} generator. "
        f"It is compared with {kit_name}, the kit's inverting _1 cell nearest in input count and then in transistor count "
        f"({kit_extra['inputs']} inputs and {kit_extra['transistors']} transistors, against {len(own[corners[0]]['inputs'])} "
        f"and {network['transistors']}), which `tunedgatecells net` chose when it created cells/{name}.toml.",
        "",
        "Our figures come from `tunedgatecells views` on the netlist that `signoff extract` wrote "
        f"(build/extracted/{name}.spice), with our own ngspice runs. Each kit figure is given twice: "
        "from the kit's Liberty interpolated at the same point (column *kit Liberty*), and from the same ngspice bench "
        f"run on the kit cell's `signoff extract` netlist (column *kit bench*), which is the like-for-like comparison. "
        "Delays and slews are at an input slew of "
        f"{characterise.REFERENCE[0] * 1e3:g} ps and a load of {characterise.REFERENCE[1] * 1e3:g} fF, the slowest arc and "
        "side state of each edge.",
        "",
        "## Cell",
        "",
        f"| figure | {name} | {kit_name} |",
        "| --- | --- | --- |",
        f"| transistors | {network['transistors']} | {kit_extra['transistors']} |",
        f"| stack height, pull-down / pull-up | {network['stack_height']['pull-down']} / "
        f"{network['stack_height']['pull-up']} | {kit_extra['stacks']} |",
        f"| area (µm²) | {area:.4g} | {kit_liberty_figures[corners[0]]['area']:.4g} |",
        f"| least on-grid access points of a signal pin | {min(pins.values())} | {kit_extra['access']} |",
    ]
    if sp_form is not None:
        lines += [
            f"| transistors of the sp form | {sp_form['transistors']} | |",
            f"| stack height of the sp form, pull-down / pull-up | {sp_form['stack_height']['pull-down']} / "
            f"{sp_form['stack_height']['pull-up']} | |",
            "",
            f"The sp form of the same function is the network of `tunedgatecells net --style sp` on the scratch name "
            f"{sp_form['cell']}, run in build/views/spform/{name}.",
        ]
    lines += [
        "",
        "## Pins",
        "",
        f"| pin | access points | capacitance at {corners[0]} (fF) |",
        "| --- | --- | --- |",
    ]
    for pin in own[corners[0]]["inputs"]:
        lines.append(f"| {pin} | {pins[pin]} | {number(own[corners[0]]['pins'][pin]['capacitance'] * 1e3)} |")
    lines.append(f"| Y | {pins['Y']} | |")

    lines += ["", "## Against the kit", "",
              f"| corner | figure | {name} | kit bench | kit Liberty | kit bench against kit Liberty |",
              "| --- | --- | --- | --- | --- | --- |"]
    for corner in corners:
        mine, bench, liberty = bench_timing(own[corner]), bench_timing(kit_bench[corner]), kit_liberty_figures[corner]
        for edge in EDGES:
            for kind, unit in (("delay", "delay"), ("slew", "slew")):
                lines.append(
                    f"| {corner} | {edge} {unit} (ps) | {number(mine[edge][kind] * 1e3)} ({mine[edge][kind + '_pin']}) "
                    f"| {number(bench[edge][kind] * 1e3)} ({bench[edge][kind + '_pin']}) "
                    f"| {number(liberty['timing'][edge][kind] * 1e3)} ({liberty['timing'][edge][kind + '_pin']}) "
                    f"| {difference(bench[edge][kind], liberty['timing'][edge][kind])} |")
        rows = [
            ("mean input capacitance (fF)", bench_capacitance(own[corner]), bench_capacitance(kit_bench[corner]), liberty["capacitance"]),
            ("mean leakage (pW)", own[corner]["leakage_mean_pw"], kit_bench[corner]["leakage_mean_pw"], liberty["leakage"]),
            ("internal energy per transition (fJ)", bench_energy(own[corner]), bench_energy(kit_bench[corner]), liberty["energy"]),
        ]
        for label, mine_value, bench_value, liberty_value in rows:
            lines.append(f"| {corner} | {label} | {number(mine_value)} | {number(bench_value)} | {number(liberty_value)} "
                         f"| {difference(bench_value, liberty_value)} |")

    lines += ["", "The pin named beside a delay or slew is the input of the slowest arc. "
              "Internal energy is the mean over the inputs, and over each input's side states, of the rise and fall entries, "
              "without the load's CV². Ours is read from the Liberty's tables, which are taken at the smallest load. "
              "Leakage is the mean over every input state.", ""]
    return "\n".join(lines)


def kit_extras(kit_name):
    counts = kit.transistor_counts()
    if kit_name not in counts:
        raise DatasheetError(f"{kit_name} is not in the kit's CDL")
    gds = kit.kit_root() / "gds" / f"{kit.LIBRARY}.gds"
    access = pin_access.count(gds, kit_name)
    signal = {pin: points for pin, points in access.items() if pin not in ("VDD", "VSS")}
    inputs, stacks = stack_heights(kit_name)
    return {"transistors": counts[kit_name], "access": min(len(points) for points in signal.values()), "stacks": stacks,
            "inputs": inputs}


def stack_heights(kit_name):
    """The kit cell's stack heights, from the factored form of its Liberty function."""
    for cell in kit.kit_cells():
        if cell.name == kit_name:
            if cell.tree[0] != "not":
                raise DatasheetError(f"{kit_name}: function {cell.function} is not an inverted form")
            return len(cell.inputs), f"{depth(cell.tree[1], 'and')} / {depth(cell.tree[1], 'or')}"
    raise DatasheetError(f"{kit_name} is not a combinational kit cell")


def depth(tree, series):
    """Longest series chain of a series/parallel form, with `series` as the series operator."""
    kind = tree[0]
    if kind == "pin":
        return 1
    if kind not in ("and", "or"):
        raise DatasheetError(f"no series/parallel reading of a {kind} term")
    parts = [depth(child, series) for child in tree[1]]
    return sum(parts) if kind == series else max(parts)


def scratch_name(name):
    base, drive = name.rsplit("_", 1)
    return f"{base}_spform_{drive}"


def sp_form(name, source, root):
    """Check report of the sp network of the cell's function, from `net --style sp` on a scratch name in a folder of
    its own, so that no cells/ file of the project is written."""
    folder = root / "build" / "views" / "spform" / name
    scratch = scratch_name(name)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.rglob("*"):
        if stale.is_file():
            stale.unlink()
    package = Path(__file__).resolve().parent.parent.parent
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, [str(package), os.environ.get("PYTHONPATH")]))}
    command = [sys.executable, "-m", "tunedgatecells", "net", source["expression"], "--style", "sp",
               "--name", scratch, "--kit-cell", source["kit_cell"]]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise DatasheetError(f"`net --style sp` on {scratch} exited with {result.returncode}: "
                             f"{message[-1] if message else 'no output'}")
    report = read_json(folder / "build" / "net" / f"{scratch}.json", "`net --style sp` wrote no report")
    if report.get("verdict") != "PASS":
        raise DatasheetError(f"the sp form {scratch} does not pass its exhaustive check")
    return report


def write(name, corner_names, root=Path(".")):
    root = Path(root)
    source_path = root / "cells" / f"{name}.toml"
    try:
        source = tomllib.loads(source_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {source_path}: {error}") from None
    if "kit_cell" not in source:
        raise DatasheetError(f"{source_path} names no kit_cell to compare with")
    kit_name = source["kit_cell"]
    network = read_json(root / "build" / "net" / f"{name}.json", "run `tunedgatecells net` first")
    drawn = read_json(root / "build" / "layout" / f"{name}.generator.json", "run `tunedgatecells layout` first")
    if not all(isinstance(drawn.get(key), str) for key in ("generator", "configured")):
        raise DatasheetError(f"build/layout/{name}.generator.json names no generator and configured generator")
    source = {**source, "drawn": drawn}
    pins = {pin: entry["count"] for pin, entry in
            read_json(root / "build" / "layout" / f"{name}.pins.json", "run `tunedgatecells layout` first")["pins"].items()}
    area = area_of(root / "build" / "layout" / f"{name}.lef")
    own, kit_bench, kit_liberty_figures = {}, {}, {}
    for corner in corner_names:
        own[corner] = characterise.load(root / "build" / "views" / "char" / corner / f"{name}.json", DatasheetError)
        kit_bench[corner] = characterise.load(root / "build" / "views" / "char" / corner / f"{kit_name}.json", DatasheetError)
        kit_liberty_figures[corner] = liberty_figures(kit_liberty(own[corner]["corner"]), kit_name)
        wrong = disagreements(corner, kit_bench[corner], kit_liberty_figures[corner])
        if wrong:
            raise DatasheetError(f"the bench disagrees with the kit's Liberty on {kit_name}: " + "; ".join(wrong))
    if not isinstance(source.get("style"), str):
        raise DatasheetError(f"{source_path} names no style")
    sp_network = None if source["style"] == "sp" else sp_form(name, source, root)
    text = page(name, source, network, pins, area, own, kit_bench, kit_liberty_figures, kit_extras(kit_name), sp_network)
    target = root / "build" / "views" / "datasheets" / f"{name}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
