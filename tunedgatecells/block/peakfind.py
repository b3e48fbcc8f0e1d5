"""peakfind routed with the kit's cells and with ours: flow runs, timing at two corners, the gain, the repair counts
and the report."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from tunedgatecells import library, pending
from tunedgatecells.block import cuts, cuts_bench, router_check, testbench, timing
from tunedgatecells.expr import InputError

FOLDER = Path("build/blocks/peakfind")
CONFIG = Path("blocks/peakfind/config.mk")
STA_SCRIPT = Path("blocks/peakfind/sta.tcl")
BASE = "ihp-sg13g2/peakfind/base"
CORNERS = ("typ", "slow")
KIT_LIBERTY = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
OUR_LIBERTY = {corner: Path(f"build/views/lib/tunedgatecells_{corner}.lib") for corner in CORNERS}
PLATFORM_CONFIG = Path("platforms/ihp-sg13g2/config.mk")
SYNTHESIS_LOAD = ("ABC_LOAD_IN_FF", "ABC_DRIVER_CELL")
MINIMUM_CORES = 2
REPAIR_STAGES = (("floorplan", "floorplan_log"), ("CTS", "cts_log"), ("global route", "pin_log"))


@dataclass(frozen=True)
class Run:
    name: str
    library: str
    seed: int
    density: str
    iterations: int | None = None


# The installed OpenROAD has no placement seed, so the spread runs change the routing seed, the placement
# density and the initial placement's iteration limit, one each. Initial placement stops once converged
# from its fifth iteration on, where the kit run stops, so only a limit below five changes it.
RUNS = (Run("kit", "kit", 1, "0.60"), Run("cells", "cells", 1, "0.60"),
        Run("seed", "kit", 2, "0.60"), Run("density", "kit", 1, "0.61"), Run("iterations", "kit", 1, "0.60", 3))
KIT_RUN, CELLS_RUN, SPREAD_RUNS = RUNS[0], RUNS[1], RUNS[2:]
# equal figures can differ in the last bits after a subtraction
ROUNDING = 1e-9
FIGURES = (
    ("worst slack at typ", "ns", "higher"),
    ("worst slack at slow", "ns", "higher"),
    ("total negative slack at typ", "ns", "higher"),
    ("total negative slack at slow", "ns", "higher"),
    ("design area", "µm²", "lower"),
    ("total power at typ", "mW", "lower"),
)


def library_cells(root: Path) -> list[str]:
    cells = sorted(library.signed_off(root / library.CONFIG))
    if not cells:
        raise InputError(f"no cells in {root / library.CONFIG}")
    return cells


def changes(run: Run, base: Run = KIT_RUN) -> list[str]:
    """What RUN sets otherwise than BASE, in words."""
    found = []
    if run.library != base.library:
        found.append("our cells added" if run.library == "cells" else f"library {run.library}")
    if run.seed != base.seed:
        found.append(f"routing seed {run.seed}")
    if run.density != base.density:
        found.append(f"placement density {run.density}")
    if run.iterations != base.iterations:
        found.append("OpenROAD's default initial placement iterations" if run.iterations is None
                     else f"at most {run.iterations} initial placement iterations")
    return found


def paths_of(folder: Path) -> dict[str, Path]:
    return {
        "canonicalize_log": folder / "logs" / BASE / "1_1_yosys_canonicalize.log",
        "yosys_log": folder / "logs" / BASE / "1_2_yosys.log",
        "synthesis_netlist": folder / "results" / BASE / "1_2_yosys.v",
        "floorplan_log": folder / "logs" / BASE / "2_1_floorplan.log",
        "cts_log": folder / "logs" / BASE / "4_1_cts.log",
        "pin_log": folder / "logs" / BASE / "5_1_grt.log",
        "route_log": folder / "logs" / BASE / "5_2_route.log",
        "drc_report": folder / "reports" / BASE / "5_route_drc.rpt",
        "netlist": folder / "results" / BASE / "6_final.v",
        "sdc": folder / "results" / BASE / "6_final.sdc",
        "spef": folder / "results" / BASE / "6_final.spef",
        "metrics": folder / "logs" / BASE / "6_report.json",
    }


def liberty_files(run: Run, corner: str, root: Path, flow_home: Path) -> list[Path]:
    files = [flow_home / "platforms" / "ihp-sg13g2" / "lib" / KIT_LIBERTY[corner]]
    if run.library == "cells":
        files.append(root / OUR_LIBERTY[corner])
    return files


def inputs_present(root: Path, cells: list[str]) -> None:
    needed = [root / CONFIG, root / STA_SCRIPT, root / cuts.SCRIPT, root / "rtl" / "peakfind.v", *(root / path for path in OUR_LIBERTY.values())]
    for cell in cells:
        needed += [root / "build" / "layout" / f"{cell}.lef", root / "build" / "layout" / f"{cell}.gds",
                   root / "build" / "views" / "verilog" / f"{cell}.v"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise InputError(f"missing inputs, build the library first: {', '.join(missing)}")


def environment() -> dict[str, str]:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise InputError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "sta", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise InputError(f"{tool} is not on PATH")
    return {**os.environ, "TMPDIR": "/tmp"}


def flow_command(run: Run, root: Path, cores: int, cells: list[str]) -> list[str]:
    return ["make", "--no-print-directory", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={root / FOLDER / run.name}",
            f"TUNEDGATECELLS_ROOT={root}", f"PEAKFIND_LIBRARY={run.library}", f"PEAKFIND_CELLS={' '.join(cells)}",
            f"PEAKFIND_SEED={run.seed}", f"PEAKFIND_DENSITY={run.density}",
            f"PEAKFIND_ITERATIONS={'' if run.iterations is None else run.iterations}", f"NUM_CORES={cores}"]


def synthesis_load(flow_home: Path) -> dict[str, str]:
    """The load that the platform's synthesis maps for, as the installed platform sets it."""
    path = Path(flow_home) / PLATFORM_CONFIG
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the platform configuration {path}: {error}") from None
    found = {}
    for name in SYNTHESIS_LOAD:
        values = re.findall(rf"^\s*(?:export\s+)?{name}\s*[:?]?=[ \t]*(.*?)\s*$", text, re.MULTILINE)
        if len(values) != 1 or not values[0]:
            raise InputError(f"{path}: {len(values)} settings of {name}, the reader takes one with a value")
        found[name] = values[0]
    if not re.fullmatch(r"\d+(?:\.\d+)?", found["ABC_LOAD_IN_FF"]):
        raise InputError(f"{path}: ABC_LOAD_IN_FF {found['ABC_LOAD_IN_FF']} is not a load in fF")
    if not re.fullmatch(r"\w+", found["ABC_DRIVER_CELL"]):
        raise InputError(f"{path}: ABC_DRIVER_CELL {found['ABC_DRIVER_CELL']} is not a cell name")
    return found


def library_digest(root: Path, cells: list[str]) -> str:
    """One hash of the views that a cells run reads, so that a report never mixes two libraries."""
    digest = hashlib.sha256()
    files = [root / path for path in OUR_LIBERTY.values()]
    for cell in cells:
        files += [root / "build" / "layout" / f"{cell}.lef", root / "build" / "layout" / f"{cell}.gds",
                  root / "build" / "views" / "verilog" / f"{cell}.v"]
    for path in files:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def stamp_of(run: Run, name: str, digest: str) -> dict:
    return {"run": name, "library": run.library, "seed": run.seed, "density": run.density,
            "iterations": run.iterations, "views": digest}


def check_stamp(run: Run, folder: Path, digest: str) -> dict:
    """The stamp that the flow run left: the same settings as RUN, made with the views now built."""
    path = folder / "stamp.json"
    try:
        stamp = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise timing.TimingError(f"cannot read the run's stamp {path}: {error}") from None
    if not isinstance(stamp, dict) or not isinstance(stamp.get("run"), str):
        raise timing.TimingError(f"{path}: not a stamp of a run")
    expected = stamp_of(run, stamp["run"], digest)
    differing = [key for key in expected if key not in stamp or stamp[key] != expected[key]]
    if differing:
        raise timing.TimingError(f"{path}: {', '.join(differing)} differ from this build; run the flows again")
    return stamp


def clock_period(path: Path) -> float:
    """The one clock period that an SDC file sets, from a create_clock or a clk_period variable."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise timing.TimingError(f"cannot read the constraints {path}: {error}") from None
    found = re.findall(r"^\s*(?:set clk_period|create_clock\b.*-period)\s+([\d.]+)", text, re.MULTILINE)
    if len(set(found)) != 1:
        raise timing.TimingError(f"{path}: {len(set(found))} clock periods, the reader takes one")
    return float(found[0])


def pool_of(cores: int, runs: int) -> tuple[int, int]:
    """How many runs go side by side, each on at least MINIMUM_CORES, and the cores that each gets."""
    side_by_side = max(1, min(runs, cores // MINIMUM_CORES))
    return side_by_side, max(1, cores // side_by_side)


def run_flows(runs, root: Path, cores: int, name: str, digest: str, cells: list[str]) -> dict[str, dict]:
    """The runs in a fixed-size pool in their order, each in a fresh folder, the next starting when one ends."""
    side_by_side, share = pool_of(cores, len(runs))
    env = {**environment(), "KLAYOUT_HOME": str(root / "build" / "cache" / "klayout")}
    Path(env["KLAYOUT_HOME"]).mkdir(parents=True, exist_ok=True)
    for run in runs:
        folder = root / FOLDER / run.name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "stamp.json").write_text(json.dumps(stamp_of(run, name, digest), indent=2) + "\n")

    def flow(run: Run) -> dict:
        folder = root / FOLDER / run.name
        print(f"block peakfind: {run.name} run started on {share} cores, output in {folder / 'flow.txt'}", flush=True)
        start = time.monotonic()
        with open(folder / "flow.txt", "w") as output:
            status = subprocess.run(flow_command(run, root, share, cells), cwd=root, env=env, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        minutes = (time.monotonic() - start) / 60
        print(f"block peakfind: {run.name} run ended with status {status} after {minutes:.1f} minutes", flush=True)
        return {"status": status, "minutes": round(minutes, 2), "cores": share}

    print(f"block peakfind: {len(runs)} runs, {side_by_side} side by side on {share} cores each", flush=True)
    with ThreadPoolExecutor(max_workers=side_by_side) as pool:
        started = [(run.name, pool.submit(flow, run)) for run in runs]
        return {run_name: future.result() for run_name, future in started}


def run_sta(run: Run, corner: str, root: Path, flow_home: Path, script: Path = STA_SCRIPT, report_name: str = "",
            settings: dict[str, str] | None = None) -> Path:
    """OpenSTA on a run's final netlist and SPEF at one corner, with SCRIPT and its SETTINGS."""
    folder = root / FOLDER / run.name
    files = paths_of(folder)
    missing = [str(files[key]) for key in ("netlist", "sdc", "spef") if not files[key].is_file()]
    if missing:
        raise InputError(f"{run.name}: missing {', '.join(missing)}")
    report = folder / (report_name or f"sta_{corner}.txt")
    env = {**environment(),
           "STA_LIBERTY": " ".join(str(path) for path in liberty_files(run, corner, root, flow_home)),
           "STA_NETLIST": str(files["netlist"]), "STA_SDC": str(files["sdc"]), "STA_SPEF": str(files["spef"]),
           "STA_CORNER": corner, **(settings or {"STA_POWER": "1" if corner == "typ" else "0"})}
    with open(report, "w") as output:
        status = subprocess.run(["sta", "-no_splash", "-exit", str(root / script)], env=env, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise InputError(f"{run.name}: OpenSTA {script.name} at {corner} ended with status {status}; see {report}")
    return report


def corner_figures(report: timing.StaReport, corner: str, expected_liberty: list[Path], cells: list[str],
                   where: Path) -> dict:
    if report.corner != corner:
        raise timing.TimingError(f"{where}: a report of corner {report.corner}, not {corner}")
    read = [str(Path(path).resolve()) for path in report.liberty]
    wanted = [str(Path(path).resolve()) for path in expected_liberty]
    if read != wanted:
        raise timing.TimingError(f"{where}: OpenSTA read {', '.join(read)}, not {', '.join(wanted)}")
    if corner == "typ" and report.power is None:
        raise timing.TimingError(f"{where}: no power table at typ")
    worst = report.worst_path
    return {
        "worst_slack": report.worst_slack, "tns": report.tns,
        "power": asdict(report.power) if report.power else None,
        "worst_path": {"startpoint": worst.startpoint, "endpoint": worst.endpoint, "group": worst.group,
                       "arrival": worst.arrival, "stages": len(worst.instances()),
                       "our_cells": timing.our_cells_on(worst, cells)},
    }


def read_run(run: Run, root: Path, cells: list[str], digest: str) -> dict:
    folder = root / FOLDER / run.name
    files = paths_of(folder)
    stamp = check_stamp(run, folder, digest)
    period = clock_period(root / "blocks" / "peakfind" / "constraint.sdc")
    if clock_period(files["sdc"]) != period:
        raise timing.TimingError(f"{files['sdc']}: the run's clock period is not blocks/peakfind/constraint.sdc's {period} ns")
    verdict = router_check.check(files["pin_log"], files["route_log"], files["drc_report"], files["netlist"], cells,
                                 copies=0)
    figures = {"router": {**asdict(verdict), "passed": verdict.passed},
               "counts": verdict.counts,
               "area": timing.read_area(files["metrics"])}
    figures["run"] = stamp["run"]
    figures["repair"] = {stage: timing.read_repair(files[key]) for stage, key in REPAIR_STAGES}
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    for corner in CORNERS:
        where = folder / f"sta_{corner}.txt"
        figures[corner] = corner_figures(timing.read_sta(where), corner, liberty_files(run, corner, root, flow_home),
                                         cells, where)
    if run.library == "cells":
        read = timing.read_synthesis(files["canonicalize_log"], files["yosys_log"], root / OUR_LIBERTY["typ"], cells)
        figures["synthesis"] = {"yosys": read.yosys, "abc": read.abc}
        figures["resizing"] = asdict(timing.resizing(files["synthesis_netlist"], files["netlist"], cells))
    return figures


def value_of(figures: dict, name: str) -> float:
    return {
        "worst slack at typ": lambda: figures["typ"]["worst_slack"],
        "worst slack at slow": lambda: figures["slow"]["worst_slack"],
        "total negative slack at typ": lambda: figures["typ"]["tns"],
        "total negative slack at slow": lambda: figures["slow"]["tns"],
        "design area": lambda: figures["area"],
        "total power at typ": lambda: 1e3 * figures["typ"]["power"]["total"],
    }[name]()


def comparison(runs: dict[str, dict]) -> list[dict]:
    """One row a figure: the kit and cells runs, the gain, the spread runs and the spread, which is the largest
    deviation of a spread run from the kit run (the first in RUNS order on a tie)."""
    rows = []
    for name, unit, sense in FIGURES:
        kit, cells = value_of(runs[KIT_RUN.name], name), value_of(runs[CELLS_RUN.name], name)
        found = timing.gain(kit, cells, sense)
        spread_values = {run.name: value_of(runs[run.name], name) for run in SPREAD_RUNS}
        deviations = {run_name: timing.spread(kit, value) for run_name, value in spread_values.items()}
        widest = max(deviations, key=deviations.get)
        noise = deviations[widest]
        within = abs(found) <= noise + ROUNDING * max(1.0, abs(kit), abs(cells))
        verdict = "within" if within else ("better" if found > 0 else "worse")
        rows.append({"figure": name, "unit": unit, "kit": kit, "cells": cells, "gain": found,
                     "spread_runs": spread_values, "spread": noise, "spread_run": widest, "beyond_spread": verdict})
    return rows


def repair_cell(figures: dict) -> str:
    """Our instances that the resizer changed in a cells run, or why there is no count."""
    if "resizing" not in figures:
        return "kit cells only"
    changed = len(figures["resizing"]["resized"])
    if changed == 0 and not any(figures["repair"].values()):
        return "not exercised"
    return str(changed)


def failures_of(runs: dict[str, dict], flows: dict[str, dict], simulation: dict | None) -> list[str]:
    failures = []
    for name, flow in flows.items():
        if flow["status"] != 0:
            failures.append(f"the {name} flow ended with status {flow['status']}")
    for name, figures in runs.items():
        for failure in figures["router"]["failures"]:
            failures.append(f"{name} run: {failure}")
    if simulation is not None and simulation["mismatches"]:
        failures.append(f"the cells run's netlist differs from the model on {len(simulation['mismatches'])} vectors, "
                        f"the first: {simulation['mismatches'][0]}")
    return failures


def number(value: float, unit: str) -> str:
    return f"{value:.0f}" if unit == "µm²" else f"{value:.3f}"


def described(runs) -> str:
    parts = [f"the {run.name} run has {' and '.join(changes(run))}" for run in runs]
    text = ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else "".join(parts)
    return text[:1].upper() + text[1:]


def pairs(changed: dict[str, list[str]]) -> str:
    counted: dict[tuple[str, str], int] = {}
    for before, after in changed.values():
        counted[(before, after)] = counted.get((before, after), 0) + 1
    return ", ".join(f"{count} from {before} to {after}" for (before, after), count in sorted(counted.items()))


def markdown(result: dict) -> str:
    runs, rows = result["runs"], result["comparison"]
    cells_run = runs["cells"]
    load = result["synthesis_load"]
    lines = [
        "<!-- Generated by tunedgatecells block peakfind from the runs named below; do not edit. -->",
        "# peakfind",
        "",
        f"The client's peak finder (rtl/peakfind.v) routed by OpenROAD-flow-scripts on the installed ihp-sg13g2 "
        f"platform in {len(RUNS)} runs. Run: {result['run']}. The kit run has the kit's cells alone, routing seed "
        f"{KIT_RUN.seed}, placement density {KIT_RUN.density} and OpenROAD's default initial placement iterations. The "
        f"cells run adds our cells. The spread runs have the kit's cells and change one setting of the kit run each. "
        f"{described(SPREAD_RUNS)}. Synthesis maps every run for a load of {load['ABC_LOAD_IN_FF']} fF driven by "
        f"{load['ABC_DRIVER_CELL']} (the platform's ABC_LOAD_IN_FF and ABC_DRIVER_CELL), whatever the clock period. "
        f"Timing is OpenSTA's on each routed netlist with the flow's OpenRCX parasitics, at typ and slow with each "
        f"corner's Liberty files. Power is OpenSTA's report_power at typ with its default activity. A positive gain "
        f"means the cells run is better. The spread is the largest deviation of a spread run from the kit run, and a "
        f"gain counts only beyond it.",
        "",
        "| figure | kit | cells | gain | " + " | ".join(f"{run.name} run" for run in SPREAD_RUNS)
        + " | spread | spread from | beyond the spread |",
        "| --- | --- | --- | --- | " + "--- | " * len(SPREAD_RUNS) + "--- | --- | --- |",
    ]
    for row in rows:
        unit = row["unit"]
        spread_values = " | ".join(number(row["spread_runs"][run.name], unit) for run in SPREAD_RUNS)
        lines.append(f"| {row['figure']} ({unit}) | {number(row['kit'], unit)} | {number(row['cells'], unit)} | "
                     f"{number(row['gain'], unit)} | {spread_values} | {number(row['spread'], unit)} | "
                     f"{row['spread_run']} | {row['beyond_spread']} |")
    lines += ["", "| run | setup-violating endpoints at " + " | at ".join(stage for stage, _ in REPAIR_STAGES)
              + " | our instances resized |", "| --- | " + "--- | " * len(REPAIR_STAGES) + "--- |"]
    for run in RUNS:
        figures = runs[run.name]
        counts = " | ".join(str(figures["repair"][stage]) for stage, _ in REPAIR_STAGES)
        lines.append(f"| {run.name} | {counts} | {repair_cell(figures)} |")
    resizing = cells_run["resizing"]
    lines += ["", f"The setup-violating endpoints are those that each repair_timing call started from. Synthesis gave "
                  f"the cells run {resizing['ours']} instances of our cells. Of these, the final netlist holds "
                  f"{len(resizing['resized'])} as another cell"
                  f"{' (' + pairs(resizing['resized']) + ')' if resizing['resized'] else ''} and lacks "
                  f"{len(resizing['removed'])}. It holds {len(resizing['taken'])} kit instances of synthesis as one "
                  f"of ours"
                  f"{' (' + pairs(resizing['taken']) + ')' if resizing['taken'] else ''}."]
    used = {cell: count for cell, count in cells_run["counts"].items() if count}
    lines += ["", "| cell | in the final netlist | on the worst path at typ | on the worst path at slow |",
              "| --- | --- | --- | --- |"]
    for cell, count in cells_run["counts"].items():
        lines.append(f"| {cell} | {count} | {cells_run['typ']['worst_path']['our_cells'].get(cell, 0)} | "
                     f"{cells_run['slow']['worst_path']['our_cells'].get(cell, 0)} |")
    lines.append("")
    if not used:
        lines += ["The cells run's final netlist holds none of our cells.", ""]
    for corner in CORNERS:
        worst = cells_run[corner]["worst_path"]
        lines.append(f"The cells run's worst path at {corner} runs from {worst['startpoint']} to {worst['endpoint']} "
                     f"through {worst['stages']} instances and arrives at {worst['arrival']:.3f} ns.")
    lines += ["", "| run | flow minutes | cores | DRT-0073 lines | pins without an access point | "
                  "final DRC violations | router check |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for run in RUNS:
        router = runs[run.name]["router"]
        flow = result["flows"].get(run.name, {})
        minutes = f"{flow['minutes']:.1f}" if "minutes" in flow else "not timed"
        lines.append(f"| {run.name} | {minutes} | {flow.get('cores', '')} | {router['drt0073']} | "
                     f"{router['pins_without_access']} | {router['final_violations']} | "
                     f"{'PASS' if router['passed'] else 'FAIL'} |")
    simulation = result.get("simulation")
    lines.append("")
    if simulation:
        lines.append(f"The cells run's final netlist, simulated in Icarus Verilog with the kit's and our Verilog models, "
                     f"gave {len(simulation['mismatches'])} mismatches against the Python model on "
                     f"{simulation['vectors']} vectors.")
    else:
        lines.append("The cells run's final netlist was not simulated in this run.")
    if result["failures"]:
        lines += ["", "Failures:", ""] + [f"- {failure}" for failure in result["failures"]]
    lines.append("")
    return "\n".join(lines)


def failed_markdown(run: str, failures: list[str]) -> str:
    return "\n".join([
        "<!-- Generated by tunedgatecells block peakfind from the run named below; do not edit. -->",
        "# peakfind",
        "",
        f"Run: {run}. The comparison failed before its figures could be read.",
        "",
        *[f"- {failure}" for failure in failures],
        "",
    ])


def build(root: Path, flows: bool, simulate: bool, cores: int) -> dict:
    cells = library_cells(root)
    inputs_present(root, cells)
    digest = library_digest(root, cells)
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    load = synthesis_load(flow_home)
    run_name = None
    results = {}
    if flows:
        run_name = name_of_run(root)
        results = run_flows(RUNS, root, cores, run_name, digest, cells)
    if any(result["status"] != 0 for result in results.values()):
        return {"run": run_name, "flows": results,
                "failures": [f"the {name} flow ended with status {result['status']}"
                             for name, result in results.items() if result["status"] != 0]}
    for run in RUNS:
        for corner in CORNERS:
            run_sta(run, corner, root, flow_home)
    runs = {run.name: read_run(run, root, cells, digest) for run in RUNS}
    names = {figures["run"] for figures in runs.values()}
    if len(names) != 1:
        raise timing.TimingError(f"the run folders come from different runs: {', '.join(sorted(names))}")
    simulation = None
    if simulate:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise InputError("PDK_ROOT is not set")
        sources = testbench.netlist_sources(paths_of(root / FOLDER / "cells")["netlist"],
                                            root / "build" / "views" / "verilog", Path(pdk_root))
        applied, found = testbench.check(sources, root / FOLDER / "testbench" / "cells")
        simulation = {"vectors": applied, "mismatches": found}
    result = {"run": names.pop(), "flows": results, "runs": runs, "comparison": comparison(runs),
              "simulation": simulation, "synthesis_load": load}
    result["failures"] = failures_of(runs, results, simulation)
    try:
        result["cuts"] = run_cuts(root, flow_home, cores)
        result["failures"] += cuts_bench.failures(result["cuts"]["bench"], pending_rows(root))
    except InputError as error:
        result["cuts_failure"] = str(error)
    return result


def pending_rows(root: Path) -> dict[str, str]:
    try:
        return pending.rows(root / pending.PENDING)
    except ValueError as error:
        raise InputError(str(error)) from None


def run_cuts(root: Path, flow_home: Path, cores: int) -> dict:
    """The failing-path cuts on the kit run's routed netlist at typ."""
    run = RUNS[0]
    report = run_sta(run, "typ", root, flow_home, cuts.SCRIPT, "cuts_typ.txt", {"STA_PATHS": str(cuts.PATHS)})
    return cuts.build(report, paths_of(root / FOLDER / run.name)["netlist"], root, root / OUR_LIBERTY["typ"], cores,
                      root / cuts.SCRATCH, root / cuts.BENCH)


def name_of_run(root: Path) -> str:
    """The commit, whether the work tree differs from it, and the date."""
    def git(*words):
        found = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if found.returncode != 0:
            raise InputError(f"git {' '.join(words)} failed: {found.stderr.strip()}")
        return found.stdout.strip()

    changed = " with uncommitted changes" if git("status", "--porcelain") else ""
    return f"commit {git('rev-parse', '--short', 'HEAD')}{changed}, {time.strftime('%Y-%m-%d', time.gmtime())}"


def main(arguments) -> int:
    root = Path.cwd()
    folder = root / FOLDER
    cuts_page = folder / "peakfind-cuts.md"
    try:
        result = build(root, not arguments.no_flows, not arguments.no_simulation,
                       arguments.cores or len(os.sched_getaffinity(0)))
    except InputError as error:
        print(f"block peakfind: FAIL: {error}", file=sys.stderr)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "peakfind.md").write_text(failed_markdown("not known", [str(error)]))
        cuts_page.write_text(cuts.failed_markdown("not known", f"the block failed before them: {error}"))
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "slack.json").write_text(json.dumps(result, indent=2) + "\n")
    if "runs" not in result:
        (folder / "peakfind.md").write_text(failed_markdown(result["run"], result["failures"]))
        cuts_page.write_text(cuts.failed_markdown(result["run"], "the block's flows failed before them"))
        for failure in result["failures"]:
            print(f"block peakfind: FAIL: {failure}")
        return 1
    text = markdown(result)
    (folder / "peakfind.md").write_text(text)
    print(text)
    status = 1 if result["failures"] else 0
    if "cuts" in result:
        cuts_page.write_text(cuts.markdown(result["cuts"], result["run"]))
        print("block peakfind: the top five of the failing-path cuts:")
        print("\n".join(cuts.top_lines(result["cuts"])) or "no row has a gain")
    else:
        cuts_page.write_text(cuts.failed_markdown(result["run"], result["cuts_failure"]))
        print(f"block peakfind: FAIL: cuts: {result['cuts_failure']}", file=sys.stderr)
        status = 2
    print(f"wrote {folder / 'slack.json'} {folder / 'peakfind.md'} {cuts_page}")
    for failure in result["failures"]:
        print(f"block peakfind: FAIL: {failure}")
    print(f"block peakfind: {'PASS' if status == 0 else 'FAIL'}")
    return status
