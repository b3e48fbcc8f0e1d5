"""Delay, slew, power, capacitance and leakage of one cell from our own ngspice runs."""

import hashlib
import json
import math
import os
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tunedgatecells.expr import InputError
from tunedgatecells.views import states as logic

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
REFERENCE = (0.0966, 0.0234)
SLEW_SHARE = 0.6
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
MODELS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
LIMITS = Path("signoff/tunedgatecells.limits.toml")

# window and step
START_NS = 0.02
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 60.0
STEPS_PER_WINDOW = 500
SENTINEL = 1e30
# Vector names start with an underscore, which no node of a pin can, since `let d` would overwrite node d.
MEASURES = ("_delay", "_slew", "_charge_vdd", "_charge_input", "_end")
SETTLED_SHARE = 0.02


class CharacteriseError(InputError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def model(self):
        return MODELS[self.process]


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Measure:
    delay: float
    slew: float
    supply_charge: float
    input_charge: float
    settled: float
    window: float


@dataclass
class Task:
    """One ngspice process: one input and edge, some side states, some grid points."""

    key: str
    cell: logic.CellLogic
    netlist: Path
    ports: tuple
    corner: Corner
    pin: str
    rising: bool
    cases: list
    results: list = field(default_factory=list)
    seconds: float = 0.0

    def transients(self):
        return len(self.cases)


def corners(names, limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners from {limits}: {error}") from None
    known = {}
    for entry in data.get("corner", []):
        try:
            known[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise CharacteriseError(f"{limits}: corner {entry.get('name', '?')} has no {error.args[0]}") from None
    chosen = []
    for name in names:
        if name not in known:
            raise CharacteriseError(f"corner {name} is not in {limits} (known: {', '.join(sorted(known))})")
        if known[name].process not in MODELS:
            raise CharacteriseError(f"corner {name}: process {known[name].process} has no MOS model section")
        chosen.append(known[name])
    return chosen


def grid():
    return [Point(slew, load) for slew in SLEWS_NS for load in LOADS_PF]


def probe_points():
    """Smallest and largest grid corner, and the largest slew at the smallest load."""
    return [Point(SLEWS_NS[0], LOADS_PF[0]), Point(SLEWS_NS[-1], LOADS_PF[-1]), Point(SLEWS_NS[-1], LOADS_PF[0])]


# the probes at the smallest load, from which each state's energy table is made
ENERGY_PROBES = (0, 2)


def ramp_ns(slew):
    return slew / SLEW_SHARE


def window_ns(point):
    return START_NS + ramp_ns(point.slew) + SETTLE_NS + SETTLE_NS_PER_PF * point.load


# decks

def node(port):
    return port.lower()


def deck(task: Task) -> str:
    cell, corner, vdd = task.cell, task.corner, task.corner.vdd
    output = node(cell.output)
    lines = [
        f"* {cell.name} {task.key} at {corner.name}, written by tunedgatecells.views.characterise",
        f".lib cornerMOSlv.lib {corner.model}",
        f".include {task.netlist.resolve()}",
        f".temp {corner.temp:g}",
        f"VDD vdd 0 {vdd:g}",
        "VSS vss 0 0",
    ]
    first_state, first_point = task.cases[0]
    for pin in cell.inputs:
        if pin == task.pin:
            lines.append(f"V{pin} {node(pin)} 0 " + pulse(task.rising, first_point, vdd))
        else:
            lines.append(f"V{pin} {node(pin)} 0 dc {vdd * first_state[pin]:g}")
    unknown = [port for port in task.ports if port not in (*cell.inputs, cell.output, "VDD", "VSS")]
    if unknown:
        raise CharacteriseError(f"{task.netlist}: ports {', '.join(unknown)} of {cell.name} are not in its function")
    lines.append("X1 " + " ".join(node(port) for port in task.ports) + f" {cell.name}")
    lines.append(f"CL {output} 0 {first_point.load:g}p")

    edge_in = "rise" if task.rising else "fall"
    edge_out = "rise" if output_level(task) else "fall"
    start, end = (SLEW_LOW, SLEW_HIGH) if edge_out == "rise" else (SLEW_HIGH, SLEW_LOW)
    control = [".control", "set num_threads=1"]
    for index, (state, point) in enumerate(task.cases):
        window = window_ns(point)
        end_ns = window * (1 - 1e-4)
        control += [f"alter V{pin} dc={vdd * state[pin]:g}" for pin in cell.inputs if pin != task.pin]
        control += [
            f"alter CL c={point.load:g}p",
            f"alter @V{task.pin}[pulse] = [ {pulse_values(task.rising, point, vdd)} ]",
            f"tran {window / STEPS_PER_WINDOW:.6g}n {window:.6g}n",
            *(f"let {name} = {SENTINEL:g}" for name in MEASURES),
            f"meas tran _delay trig v({node(task.pin)}) val={vdd / 2:g} {edge_in}=1 targ v({output}) val={vdd / 2:g} {edge_out}=1",
            f"meas tran _slew trig v({output}) val={vdd * start:g} {edge_out}=1 targ v({output}) val={vdd * end:g} {edge_out}=1",
            f"meas tran _charge_vdd integ i(VDD) from=0 to={end_ns:.6g}n",
            f"meas tran _charge_input integ i(V{task.pin}) from=0 to={end_ns:.6g}n",
            f"meas tran _end find v({output}) at={end_ns:.6g}n",
            f'echo "result {index} ' + " ".join(f"$&{name}" for name in MEASURES) + '"',
            "destroy all",
        ]
    return "\n".join(lines + control + [".endc", ".end", ""])


def pulse_values(rising, point, vdd):
    low, high = (0, vdd) if rising else (vdd, 0)
    ramp = ramp_ns(point.slew)
    return f"{low:g} {high:g} {START_NS:g}n {ramp:.6g}n {ramp:.6g}n 1e3 2e3"


def pulse(rising, point, vdd):
    return f"pulse({pulse_values(rising, point, vdd)})"


def leakage_deck(cell, netlist, ports, corner):
    vdd = corner.vdd
    lines = [
        f"* {cell.name} leakage at {corner.name}, written by tunedgatecells.views.characterise",
        f".lib cornerMOSlv.lib {corner.model}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f"VDD vdd 0 {vdd:g}",
        "VSS vss 0 0",
        *(f"V{pin} {node(pin)} 0 dc 0" for pin in cell.inputs),
        "X1 " + " ".join(node(port) for port in ports) + f" {cell.name}",
        ".control",
        "set num_threads=1",
    ]
    for index, state in enumerate(cell.states()):
        lines += [f"alter V{pin} dc={vdd * state[pin]:g}" for pin in cell.inputs]
        sources = ["VDD", *(f"V{pin}" for pin in cell.inputs)]
        lines += ["op", *(f"let _current{number} = i({source})" for number, source in enumerate(sources))]
        lines += [f'echo "leak {index} ' + " ".join(f"$&_current{number}" for number in range(len(sources))) + '"', "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


# runs

def extract(names, config=Path("signoff/tunedgatecells.toml"), root=Path(".")):
    """`signoff extract` for some cells; a netlist in build/extracted is replaced only when it changed."""
    if shutil.which("signoff") is None:
        raise CharacteriseError("signoff is not on PATH, so the layout cannot be extracted")
    root = Path(root)
    fresh = root / "build" / "extract-new" / "-".join(names)
    shutil.rmtree(fresh, ignore_errors=True)
    done = subprocess.run(["signoff", "extract", str(config), *names, "--to", str(fresh.relative_to(root))], cwd=root,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CharacteriseError(f"signoff extract failed for {' '.join(names)}: {done.stdout.strip()[-300:]} {done.stderr.strip()[-300:]}")
    target = root / "build" / "extracted"
    target.mkdir(parents=True, exist_ok=True)
    for name in names:
        netlist = fresh / f"{name}.spice"
        if not netlist.exists():
            raise CharacteriseError(f"signoff extract wrote no {netlist}")
        old = target / netlist.name
        if not old.exists() or old.read_bytes() != netlist.read_bytes():
            shutil.copy(netlist, old)
    shutil.rmtree(fresh)


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set, the kit's models cannot be found")
    source = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        return source.read_text() + "\nset num_threads=1\n"
    except OSError:
        raise CharacteriseError(f"the kit's {source} is missing") from None


def run_deck(text, folder: Path):
    """Runs one deck in its own folder; returns stdout and the process's CPU seconds."""
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(text)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "HOME": str(folder)}
    # stderr apart, since ngspice's notes can land inside a line of stdout
    with open(folder / "ngspice.out", "w") as output, open(folder / "ngspice.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=errors, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.out").read_text(errors="replace")
    if process.returncode != 0:
        raise CharacteriseError(f"ngspice exited with status {process.returncode} in {folder}; see ngspice.err there")
    return text, usage.ru_utime + usage.ru_stime


def parse_results(text, count, label, where):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        try:
            index = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise CharacteriseError(f"{where}: unparsed ngspice line {line.strip()!r}") from None
        if index in found or not 0 <= index < count:
            raise CharacteriseError(f"{where}: unexpected ngspice line {line.strip()!r}")
        found[index] = values
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise CharacteriseError(f"{where}: ngspice printed no {label} for case {missing[0]} of {count}")
    return [found[index] for index in range(count)]


def measures(task, text, where):
    rows = parse_results(text, len(task.cases), "result", where)
    names = ("delay", "slew", "supply charge", "input charge", "settled output")
    results = []
    for (state, point), values in zip(task.cases, rows):
        case = f"{where}: {task.pin} {'rising' if task.rising else 'falling'}, {logic.when(state, task.cell.inputs)}, " \
               f"slew {point.slew:g} ns, load {point.load:g} pF"
        if len(values) != len(names):
            raise CharacteriseError(f"{case}: expected {len(names)} figures, ngspice printed {len(values)}")
        for name, value in zip(names, values):
            if not math.isfinite(value) or abs(value) >= SENTINEL / 10:
                raise CharacteriseError(f"{case}: the {name} was not measured (the output never crossed its thresholds)")
        measure = Measure(values[0] * 1e9, values[1] * 1e9, values[2], values[3], values[4], window_ns(point))
        target = task.corner.vdd * output_level(task)
        if abs(measure.settled - target) > SETTLED_SHARE * task.corner.vdd:
            raise CharacteriseError(f"{case}: the output ends at {measure.settled:.4g} V, not settled at {target:g} V")
        results.append(measure)
    return results


def output_level(task):
    return 1 - task.rising if task.cell.sense(task.pin) == "negative" else int(task.rising)


def run_task(task, folder):
    text, seconds = run_deck(deck(task), folder)
    task.results = measures(task, text, folder)
    task.seconds = seconds
    return task


def run_all(tasks, folders, jobs):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(run_task, tasks, folders))


# figures

def internal_energy(task, point, measure, start_current, end_current):
    """Joules from VDD over one case, less the DC currents of the states before and after the input's midpoint."""
    vdd = task.corner.vdd
    middle = (START_NS + ramp_ns(point.slew) / 2) * 1e-9
    leaked = -start_current * middle - end_current * (measure.window * 1e-9 - middle)
    supplied = vdd * (-measure.supply_charge - leaked)
    return supplied - output_level(task) * point.load * 1e-12 * vdd ** 2


def vector(cell, state, pin, level):
    levels = state | {pin: level}
    return sum(levels[name] << index for index, name in enumerate(cell.inputs))


def slowest(delays_by_state):
    """Index of the state with the largest delay; the first on a tie."""
    if not delays_by_state:
        raise CharacteriseError("no side state to choose from")
    worst = 0
    for index, delay in enumerate(delays_by_state):
        if delay > delays_by_state[worst]:
            worst = index
    return worst


def slowest_states(per_point):
    """States that are slowest at one probe point or more, from each probe point's delays by state."""
    return sorted(set(slowest(delays) for delays in per_point))


def pointwise_worst(tables):
    """For each grid point, the row of the table whose delay is largest there."""
    if not tables:
        raise CharacteriseError("no table to choose from")
    size = len(tables[0])
    if any(len(table) != size for table in tables):
        raise CharacteriseError("tables of unequal size")
    return [tables[slowest([table[index]["delay"] for table in tables])][index] for index in range(size)]


def input_edges():
    return (True, False)


def characterise(name, corner_names, jobs=None, root=Path("."), runs=None, mode="grid"):
    """Characterises one cell at each corner; returns {corner: figures} and writes build/views/char."""
    root = Path(root)
    cell = logic.logic_of(name, root)
    netlist = root / "build" / "extracted" / f"{name}.spice"
    if not netlist.exists():
        raise CharacteriseError(f"{netlist} is missing: run `signoff extract` first")
    ports = logic.ports(netlist, name)
    chosen = corners(corner_names, root / LIMITS)
    jobs = jobs or len(os.sched_getaffinity(0))
    runs = Path(runs) if runs else root / "build" / "views" / "runs"
    points = grid() if mode == "grid" else [Point(*REFERENCE)]
    probes = probe_points() if mode == "grid" else points

    # side-state probes
    first = []
    for corner in chosen:
        for pin in cell.inputs:
            sides = cell.sensitizing(pin)
            for rising in input_edges():
                cases = [(state, point) for state in sides for point in probes]
                first.append(Task(f"{pin}-{'rise' if rising else 'fall'}-probe", cell, netlist, ports, corner, pin, rising, cases))
    leak_folders = [runs / corner.name / name / "leakage" for corner in chosen]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        leak_futures = [pool.submit(run_deck, leakage_deck(cell, netlist, ports, corner), folder)
                        for corner, folder in zip(chosen, leak_folders)]
        probe_futures = [pool.submit(run_task, task, runs / task.corner.name / name / task.key) for task in first]
        probed = [future.result() for future in probe_futures]
        leaks = [future.result() for future in leak_futures]

    # slowest states and the full grid
    second, picks = [], {}
    for task in probed:
        sides = cell.sensitizing(task.pin)
        per_point = [[task.results[state * len(probes) + index].delay for state in range(len(sides))]
                     for index in range(len(probes))]
        chosen_states = slowest_states(per_point)
        picks[task.corner.name, task.pin, task.rising] = chosen_states
        if mode != "grid":
            continue
        for state in chosen_states:
            cases = [(sides[state], point) for point in points]
            second.append(Task(f"{task.pin}-{'rise' if task.rising else 'fall'}-grid-{state}", cell, netlist, ports,
                               task.corner, task.pin, task.rising, cases))
    if second:
        run_all(second, [runs / task.corner.name / name / task.key for task in second], jobs)

    figures = {}
    for corner, (leak_text, leak_seconds) in zip(chosen, leaks):
        figures[corner.name] = assemble(cell, corner, netlist, probed, second, picks, points, probes,
                                        leak_text, leak_seconds, mode, root)
        target = root / "build" / "views" / "char" / corner.name / f"{name}.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_name(f"{target.name}.{os.getpid()}")
        partial.write_text(json.dumps(figures[corner.name], indent=1, sort_keys=True) + "\n")
        partial.replace(target)
    return figures


def assemble(cell, corner, netlist, probed, second, picks, points, probes, leak_text, leak_seconds, mode, root):
    mine = [task for task in probed + second if task.corner == corner]

    # leakage
    vectors = cell.states()
    currents = parse_results(leak_text, len(vectors), "leak", f"{cell.name} leakage at {corner.name}")
    leakage, supply_currents = [], []
    for state, values in zip(vectors, currents):
        if len(values) != 1 + len(cell.inputs) or not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"{cell.name} leakage at {corner.name}: state {logic.when(state, cell.inputs)} not measured")
        levels = [corner.vdd, *(corner.vdd * state[pin] for pin in cell.inputs)]
        power = -sum(level * current for level, current in zip(levels, values))
        leakage.append({"when": logic.when(state, cell.inputs), "power_pw": power * 1e12})
        supply_currents.append(values[0])

    def energy(task, point, measure, state):
        start = supply_currents[vector(cell, state, task.pin, int(not task.rising))]
        end = supply_currents[vector(cell, state, task.pin, int(task.rising))]
        return internal_energy(task, point, measure, start, end) * 1e12

    arcs = []
    for pin in cell.inputs:
        sides = cell.sensitizing(pin)
        arc = {"related_pin": pin, "sense": f"{cell.sense(pin)}_unate"}
        for rising in input_edges():
            chosen = picks[corner.name, pin, rising]
            probe = next(task for task in probed if task.corner == corner and task.pin == pin and task.rising == rising)
            if mode == "grid":
                tables = []
                for state in chosen:
                    task = next(task for task in second if task.corner == corner and task.pin == pin
                                and task.rising == rising and task.key.endswith(f"grid-{state}"))
                    tables.append([row(task, measure, sides[state]) for measure in task.results])
                rows = pointwise_worst(tables)
                energy_probes = ENERGY_PROBES
            else:
                best = chosen[0]
                rows = [row(probe, probe.results[best], sides[best])]
                energy_probes = (0,)
            edge = "fall" if (arc["sense"] == "negative_unate") == rising else "rise"
            arc[edge] = {
                "input_rising": rising,
                "states": [logic.when(sides[state], cell.inputs) for state in chosen],
                "delay": [entry["delay"] for entry in rows],
                "transition": [entry["slew"] for entry in rows],
                "state_of_point": [entry["state"] for entry in rows],
                "probe_delays": [[probe.results[state * len(probes) + index].delay for state in range(len(sides))]
                                 for index in range(len(probes))],
                "energy_slews_ns": [probes[index].slew for index in energy_probes],
                "state_energy": [
                    {"when": logic.when(sides[state], cell.inputs),
                     "energy": [energy(probe, probes[index], probe.results[state * len(probes) + index], sides[state])
                                for index in energy_probes]}
                    for state in range(len(sides))],
            }
        arcs.append(arc)

    # capacitance from the probes at the first probe point
    pins = {}
    for pin in cell.inputs:
        sides = cell.sensitizing(pin)
        pins[pin] = {}
        for rising in input_edges():
            probe = next(task for task in probed if task.corner == corner and task.pin == pin and task.rising == rising)
            charges = [abs(probe.results[state * len(probes)].input_charge) for state in range(len(sides))]
            pins[pin]["rise_capacitance" if rising else "fall_capacitance"] = sum(charges) / len(charges) / corner.vdd * 1e12
        pins[pin]["capacitance"] = (pins[pin]["rise_capacitance"] + pins[pin]["fall_capacitance"]) / 2

    transients = sum(task.transients() for task in mine)
    seconds = sum(task.seconds for task in mine)
    return {
        "cell": cell.name,
        "netlist_sha256": digest(netlist),
        "method_sha256": digest(Path(__file__)),
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(Path(netlist).relative_to(root)) if Path(netlist).is_relative_to(root) else str(netlist),
        "mode": mode,
        "inputs": list(cell.inputs),
        "output": cell.output,
        "slews_ns": [point.slew for point in points[::len(LOADS_PF)]] if mode == "grid" else [points[0].slew],
        "loads_pf": list(LOADS_PF) if mode == "grid" else [points[0].load],
        "arcs": arcs,
        "pins": pins,
        "leakage": leakage,
        "leakage_mean_pw": sum(entry["power_pw"] for entry in leakage) / len(leakage),
        "runs": {"transients": transients, "core_seconds": round(seconds, 3),
                 "leakage_core_seconds": round(leak_seconds, 3)},
    }


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def reusable(path, netlist):
    """Whether stored figures were made by this characteriser from this netlist."""
    try:
        figures = load(path)
    except CharacteriseError:
        return False
    return (Path(netlist).exists() and figures["netlist_sha256"] == digest(netlist)
            and figures["method_sha256"] == digest(Path(__file__)))


FIGURE_KEYS = ("cell", "netlist_sha256", "method_sha256", "corner", "mode", "inputs", "output", "slews_ns", "loads_pf", "arcs", "pins", "leakage",
               "leakage_mean_pw", "runs")
ARC_KEYS = ("delay", "transition", "probe_delays", "energy_slews_ns", "state_energy")


def load(path, error=CharacteriseError):
    """Figures written by `characterise`, with every field that the views read."""
    try:
        figures = json.loads(Path(path).read_text())
    except OSError:
        raise error(f"{path} is missing: characterise the cell first") from None
    except json.JSONDecodeError as problem:
        raise error(f"{path} is garbled: {problem}") from None
    try:
        missing = [key for key in FIGURE_KEYS if key not in figures]
        missing += [f"corner {key}" for key in ("name", "process", "vdd", "temp") if key not in figures.get("corner", {})]
        points = len(figures.get("slews_ns", [])) * len(figures.get("loads_pf", []))
        for arc in figures.get("arcs", []):
            for edge in ("rise", "fall"):
                for key in ARC_KEYS:
                    if key not in arc.get(edge, {}):
                        missing.append(f"{edge} {key} of the arc from {arc.get('related_pin')}")
                    elif key in ("delay", "transition") and len(arc[edge][key]) != points:
                        missing.append(f"{points} values of {edge} {key} from {arc.get('related_pin')}")
                entries = arc.get(edge, {}).get("state_energy", [])
                slews = arc.get(edge, {}).get("energy_slews_ns", [])
                if not entries or any(set(entry) != {"when", "energy"} or len(entry["energy"]) != len(slews)
                                      for entry in entries):
                    missing.append(f"one energy a slew for every state of {edge} from {arc.get('related_pin')}")
        for pin in figures.get("inputs", []):
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if key not in figures.get("pins", {}).get(pin, {}):
                    missing.append(f"{key} of {pin}")
        if not figures.get("arcs"):
            missing.append("arcs")
    except (AttributeError, TypeError) as problem:
        raise error(f"{path} is garbled: {problem}") from None
    if missing:
        raise error(f"{path} is garbled: it lacks {', '.join(missing[:3])}")
    return figures


def row(task, measure, state):
    return {"delay": measure.delay, "slew": measure.slew, "state": logic.when(state, task.cell.inputs)}
