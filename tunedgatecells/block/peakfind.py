"""peakfind routed with the kit's cells and with ours: flow runs, timing at two corners, the gain and its report."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from tunedgatecells import library
from tunedgatecells.block import cuts, router_check, testbench, timing
from tunedgatecells.expr import InputError

FOLDER = Path("build/blocks/peakfind")
CONFIG = Path("blocks/peakfind/config.mk")
STA_SCRIPT = Path("blocks/peakfind/sta.tcl")
BASE = "ihp-sg13g2/peakfind/base"
CORNERS = ("typ", "slow")
KIT_LIBERTY = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
OUR_LIBERTY = {corner: Path(f"build/views/lib/tunedgatecells_{corner}.lib") for corner in CORNERS}


@dataclass(frozen=True)
class Run:
    name: str
    library: str
    seed: int
    density: str


# The installed OpenROAD has no placement seed (OR_SEED reaches detailed routing only), so the spread
# run also nudges placement density to move the placement.
RUNS = (Run("kit", "kit", 1, "0.60"), Run("cells", "cells", 1, "0.60"), Run("kit_spread", "kit", 2, "0.61"))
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


def paths_of(folder: Path) -> dict[str, Path]:
    return {
        "canonicalize_log": folder / "logs" / BASE / "1_1_yosys_canonicalize.log",
        "yosys_log": folder / "logs" / BASE / "1_2_yosys.log",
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


def flow_command(run: Run, root: Path, cores: int) -> list[str]:
    return ["make", "--no-print-directory", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={root / FOLDER / run.name}",
            f"TUNEDGATECELLS_ROOT={root}", f"PEAKFIND_LIBRARY={run.library}", f"PEAKFIND_SEED={run.seed}",
            f"PEAKFIND_DENSITY={run.density}", f"NUM_CORES={cores}"]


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
    return {"run": name, "library": run.library, "seed": run.seed, "density": run.density, "views": digest}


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
    differing = [key for key in expected if stamp.get(key) != expected[key]]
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


def run_flows(runs, root: Path, cores: int, name: str, digest: str) -> dict[str, dict]:
    """Every run at once in a fresh folder of its own, the cores shared between them."""
    share = max(1, cores // len(runs))
    env = {**environment(), "KLAYOUT_HOME": str(root / "build" / "cache" / "klayout")}
    Path(env["KLAYOUT_HOME"]).mkdir(parents=True, exist_ok=True)
    started = {}
    for run in runs:
        folder = root / FOLDER / run.name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "stamp.json").write_text(json.dumps(stamp_of(run, name, digest), indent=2) + "\n")
        output = open(folder / "flow.txt", "w")
        process = subprocess.Popen(flow_command(run, root, share), cwd=root, env=env, stdout=output,
                                   stderr=subprocess.STDOUT)
        started[run.name] = (process, output, time.monotonic())
        print(f"block peakfind: {run.name} run started on {share} cores, output in {folder / 'flow.txt'}", flush=True)
    results = {}
    for name, (process, output, start) in started.items():
        status = process.wait()
        output.close()
        minutes = (time.monotonic() - start) / 60
        results[name] = {"status": status, "minutes": round(minutes, 2), "cores": share}
        print(f"block peakfind: {name} run ended with status {status} after {minutes:.1f} minutes", flush=True)
    return results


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
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    for corner in CORNERS:
        where = folder / f"sta_{corner}.txt"
        figures[corner] = corner_figures(timing.read_sta(where), corner, liberty_files(run, corner, root, flow_home),
                                         cells, where)
    if run.library == "cells":
        read = timing.read_synthesis(files["canonicalize_log"], files["yosys_log"], root / OUR_LIBERTY["typ"], cells)
        figures["synthesis"] = {"yosys": read.yosys, "abc": read.abc}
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
    """One row a figure: both runs, the gain of the cells run and the spread between the two kit seeds."""
    rows = []
    for name, unit, sense in FIGURES:
        kit, cells, second = (value_of(runs[run], name) for run in ("kit", "cells", "kit_spread"))
        found = timing.gain(kit, cells, sense)
        noise = timing.spread(kit, second)
        verdict = "within" if abs(found) <= noise else ("better" if found > 0 else "worse")
        rows.append({"figure": name, "unit": unit, "kit": kit, "cells": cells, "gain": found,
                     "kit_spread": second, "spread": noise, "beyond_spread": verdict})
    return rows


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


def markdown(result: dict) -> str:
    runs, rows = result["runs"], result["comparison"]
    cells_run = runs["cells"]
    lines = [
        "<!-- Generated by tunedgatecells block peakfind from the runs named below; do not edit. -->",
        "# peakfind",
        "",
        f"The client's peak finder (rtl/peakfind.v) routed by OpenROAD-flow-scripts on the installed ihp-sg13g2 "
        f"platform, once with the kit's cells alone (kit), once with our cells added (cells), and once more with the "
        f"kit's cells, routing seed 2 and placement density 0.61 (spread run). Run: {result['run']}. Timing is "
        f"OpenSTA's on each routed netlist with the "
        f"flow's OpenRCX parasitics, at typ and slow with each corner's Liberty files. Power is OpenSTA's "
        f"report_power at typ with its default activity. A positive gain means the cells run is better. The spread "
        f"is the difference between the kit run and the spread run, and a gain counts only beyond it.",
        "",
        "| figure | kit | cells | gain | spread run | spread | beyond the spread |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        unit = row["unit"]
        lines.append(f"| {row['figure']} ({unit}) | {number(row['kit'], unit)} | {number(row['cells'], unit)} | "
                     f"{number(row['gain'], unit)} | {number(row['kit_spread'], unit)} | {number(row['spread'], unit)} | "
                     f"{row['beyond_spread']} |")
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
    run_name = None
    results = {}
    if flows:
        run_name = name_of_run(root)
        results = run_flows(RUNS, root, cores, run_name, digest)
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
              "simulation": simulation}
    result["failures"] = failures_of(runs, results, simulation)
    try:
        result["cuts"] = run_cuts(root, flow_home, cores)
    except InputError as error:
        result["cuts_failure"] = str(error)
    return result


def run_cuts(root: Path, flow_home: Path, cores: int) -> dict:
    """The failing-path cuts on the kit run's routed netlist at typ."""
    run = RUNS[0]
    report = run_sta(run, "typ", root, flow_home, cuts.SCRIPT, "cuts_typ.txt", {"STA_PATHS": str(cuts.PATHS)})
    return cuts.build(report, paths_of(root / FOLDER / run.name)["netlist"], root, root / OUR_LIBERTY["typ"], cores,
                      root / cuts.SCRATCH)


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
