"""The cuts' estimate of one window against ngspice: the kit cells and the merged gate, each driving the real next cell."""

import json
import math
import re
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path

from tunedgatecells import expr
from tunedgatecells.block import cuts
from tunedgatecells.views import characterise, tables

CORNER = "typ"
STEP_NS = 0.002
OPPOSITE = {"rise": "fall", "fall": "rise"}


class BenchError(cuts.CutsError):
    """A window that cannot be simulated, or a run whose figures cannot be read."""


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nodes: dict[str, str]


@dataclass
class Setup:
    """The circuit around one window: its input nodes, the kit cells or the merged gate, the next cell and loads."""
    endpoint: str
    expression: str
    inputs: tuple[str, ...]
    path_input: str
    table: int
    slew: float
    kit: list[Instance]
    merged: Instance
    loads: dict[str, float]
    following: str
    next_cell: Instance | None
    next_states: list[dict[str, int]]
    next_inverting: bool
    ties: tuple[str, ...] = ()
    setup: tuple[str, str, str, float] | None = None
    estimate: dict = field(default_factory=dict)

    @property
    def cells(self) -> list[str]:
        names = {instance.cell for instance in self.kit} | {self.merged.cell}
        if self.next_cell is not None:
            names.add(self.next_cell.cell)
        return sorted(names)

    def window_states(self) -> list[dict[str, int]]:
        """Every assignment of the other inputs under which the path's input switches the window's output."""
        count = len(self.inputs)
        position = self.inputs.index(self.path_input)
        found = []
        for vector in range(1 << count):
            if vector >> position & 1:
                continue
            if (self.table >> vector & 1) != (self.table >> (vector | 1 << position) & 1):
                found.append({node: vector >> index & 1 for index, node in enumerate(self.inputs) if index != position})
        return found

    def states(self) -> list[dict[str, int]]:
        """Each window state with each state of the next cell's other inputs, as node levels."""
        return [{**window, **{side_node(pin): value for pin, value in following.items()}}
                for window in self.window_states() for following in self.next_states]


def side_node(pin: str) -> str:
    return f"side_{pin.lower()}"


def node_of(net: str, nodes: dict[str, str]) -> str:
    if net == "1'b1":
        return "vdd"
    if net == "1'b0":
        return "vss"
    return nodes[net]


def plan(row: cuts.Row, netlist: cuts.Netlist, library: cuts.Library, merged_name: str) -> Setup:
    """The bench of ROW's best window, drawn as MERGED_NAME by the scratch `net` and `layout`."""
    best = row.best()
    endpoint = max(best, key=lambda name: (best[name].gain, name))
    occurrence = best[endpoint]
    window = occurrence.window
    first, last = window.stages[0], window.stages[-1]
    nodes = {net: f"in{index}" for index, net in enumerate(window.nets)}
    path_net = netlist.instances[first.instance][1].get(first.input_pin)
    if path_net not in nodes:
        raise BenchError(f"the path's net {path_net} at {first.instance}/{first.input_pin} is not an input of the window")
    wiring = [(stage, *netlist.instances[stage.instance]) for stage in window.stages]
    inner = {pins[stage.output_pin]: f"inner{index}" for index, (stage, _, pins) in enumerate(wiring[:-1])}
    output = wiring[-1][2][last.output_pin]
    every = {**nodes, **inner, output: "out"}

    # inputs the function does not depend on
    ties = []
    for stage, cell, pins in wiring:
        for pin in library.functions[cell].inputs:
            if pins[pin] not in every and pins[pin] not in cuts.CONSTANTS:
                every[pins[pin]] = f"tie{len(ties)}"
                ties.append(every[pins[pin]])

    kit = []
    loads = {}
    for stage, cell, pins in wiring:
        function = library.functions[cell]
        kit.append(Instance(stage.instance, cell, {pin: node_of(pins[pin], every) for pin in (*function.inputs, function.output)}))
        net = pins[stage.output_pin]
        sinks = [(other_cell, pin) for _, other_cell, other_pins in wiring
                 for pin in library.functions[other_cell].inputs if other_pins[pin] == net]
        loads[every[net]] = stage.load - sum(pin_capacitance(library, *sink) for sink in sinks)

    count = len(window.nets)
    canonical, order = cuts.canonical(window.table, count)
    gate = cuts.gate_of(canonical, count)
    merged_nodes = {pin: nodes[window.nets[order[index]]] for index, pin in enumerate(gate.pins)}
    merged_nodes["Y"] = "out"
    if cuts.permuted(window.table, count, order) != gate.output_table:
        raise BenchError(f"the merged gate {gate.text} does not give the window's function in this pin order")

    following = window.following
    next_cell, states, inverting, setup = None, [{}], False, None
    if following.kind == "cell":
        cell_function = library.functions.get(following.cell)
        if cell_function is None:
            raise BenchError(f"the next cell {following.cell} has no combinational function in {library.path}")
        instance = following.name.rsplit("/", 1)[0]
        next_pins = netlist.instances[instance][1]
        doubled = [pin for pin in cell_function.inputs if pin != following.pin and next_pins.get(pin) == output]
        if doubled:
            raise BenchError(f"the next cell {instance} has {doubled[0]} on the window's output too")
        inverting = following.edge != last.edge
        states = sensitizing(cell_function, following.pin, inverting)
        if not states:
            raise BenchError(f"no state of {following.cell}'s other inputs lets {following.pin} switch it "
                             f"{'inverting' if inverting else 'following'}, as the path does")
        pin_nodes = {pin: ("out" if pin == following.pin else side_node(pin)) for pin in cell_function.inputs}
        next_cell = Instance(instance, following.cell, {**pin_nodes, cell_function.output: "next"})
        loads["out"] -= pin_capacitance(library, following.cell, following.pin)
        loads["next"] = following.load
    elif following.kind == "flip-flop":
        setup = (following.cell, following.pin, following.clock, following.clock_slew)
    negative = [node for node, load in loads.items() if load < 0]
    if negative:
        raise BenchError(f"the load on {negative[0]} is below the capacitance of the pins that it drives")
    estimate = {"path": asdict(occurrence.path), "other": asdict(occurrence.other)}
    return Setup(endpoint, row.function.expression, tuple(nodes[net] for net in window.nets), nodes[path_net],
                 window.table, first.slew, kit, Instance(merged_name, merged_name, merged_nodes), loads,
                 following.kind, next_cell, states, inverting, tuple(ties), setup, estimate)


def pin_capacitance(library: cuts.Library, cell: str, pin: str) -> float:
    values, _, _ = tables.pin_values(library.path, cell)
    if pin not in values:
        raise BenchError(f"{cell} has no input {pin} in {library.path}")
    return values[pin]


def output_of(function, values: dict[str, int]) -> int:
    return expr.evaluate(function.tree, values, 1) & 1


def sensitizing(function, pin: str, inverting: bool) -> list[dict[str, int]]:
    """Every state of the other inputs, in binary order, under which PIN switches the output, inverting or not."""
    others = [name for name in function.inputs if name != pin]
    found = []
    for vector in range(1 << len(others)):
        values = {name: vector >> index & 1 for index, name in enumerate(others)}
        low, high = output_of(function, {**values, pin: 0}), output_of(function, {**values, pin: 1})
        if low != high and (high == 0) == inverting:
            found.append(values)
    return found


# decks

def ports_of(netlist: Path) -> list[str]:
    try:
        text = netlist.read_text()
    except OSError:
        raise BenchError(f"the extracted netlist {netlist} is missing") from None
    found = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if found is None:
        raise BenchError(f"{netlist}: no .subckt line")
    return found.group(2).split()


def instance_line(instance: Instance, ports: list[str]) -> str:
    nodes = []
    for port in ports:
        if port in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port in instance.nodes:
            nodes.append(instance.nodes[port])
        else:
            raise BenchError(f"port {port} of {instance.cell} is not connected in the bench of {instance.name}")
    return f"X{instance.name.replace('/', '_')} {' '.join(nodes)} {instance.cell}"


def deck(setup: Setup, circuit: str, rising: bool, netlists: dict[str, Path]) -> str:
    corner = characterise.corners([CORNER])[0]
    vdd = corner.vdd
    states = setup.states()
    point = characterise.Point(setup.slew, max(setup.loads.values()))
    instances = setup.kit if circuit == "kit" else [setup.merged]
    if setup.next_cell is not None:
        instances = [*instances, setup.next_cell]
    window = characterise.window_ns(point) + characterise.SETTLE_NS * len(instances)
    lines = [f"* cuts bench, {circuit} circuit of the window to {setup.endpoint}, input "
             f"{'rising' if rising else 'falling'}, written by tunedgatecells.block.cuts_bench",
             f".lib cornerMOSlv.lib {corner.model}",
             *(f".include {netlists[cell].resolve()}" for cell in sorted({instance.cell for instance in instances})),
             f".temp {corner.temp:g}", f"VDD vdd 0 {vdd:g}", "VSS vss 0 0",
             f"Vpath {setup.path_input} 0 {characterise.pulse(rising, point, vdd)}"]
    sides = sorted({node for state in states for node in state})
    lines += [f"V{node} {node} 0 dc 0" for node in (*sides, *setup.ties)]
    lines += [instance_line(instance, ports_of(netlists[instance.cell])) for instance in instances]
    lines += [f"C{node} {node} 0 {load:g}p" for node, load in sorted(setup.loads.items()) if load > 0]
    edge_in = "rise" if rising else "fall"
    edge_out = "fall" if rising else "rise"
    edge_next = OPPOSITE[edge_out] if setup.next_inverting else edge_out
    half = vdd / 2
    control = [".control", "set num_threads=1"]
    for index, state in enumerate(states):
        control += [f"alter V{node} dc={vdd * value:g}" for node, value in sorted(state.items())]
        control += [f"tran {STEP_NS:g}n {window:.6g}n",
                    "let _window = 1e30", "let _next = 1e30", "let _slew = 1e30",
                    f"meas tran _window trig v({setup.path_input}) val={half:g} {edge_in}=1 "
                    f"targ v(out) val={half:g} {edge_out}=last",
                    f"meas tran _slew trig v(out) val={vdd * (0.2 if edge_out == 'rise' else 0.8):g} {edge_out}=last "
                    f"targ v(out) val={vdd * (0.8 if edge_out == 'rise' else 0.2):g} {edge_out}=last"]
        if setup.next_cell is not None:
            control.append(f"meas tran _next trig v(out) val={half:g} {edge_out}=last "
                           f"targ v(next) val={half:g} {edge_next}=last")
        else:
            control.append("let _next = 0")
        control += [f'echo "result {index} $&_window $&_next $&_slew"', "destroy all"]
    return "\n".join(lines + control + [".endc", ".end", ""])


# runs

FIGURES = ("window", "next", "slew")


def extract(setup: Setup, root: Path, scratch: Path, folder: Path) -> dict[str, Path]:
    """`signoff extract` of the kit cells and of the scratch merged gate, through a configuration of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "extract.toml"
    relative = scratch.resolve().relative_to(root.resolve()).as_posix()
    config.write_text("\n".join([
        "# written by tunedgatecells.block.cuts_bench for `signoff extract` of the scratch merged gate",
        'include = "signoff/tunedgatecells.limits.toml"', f'name = "cuts-bench-{folder.parent.name}-{folder.name}"', "",
        "[library]",
        f'cells = ["{setup.merged.cell}"]', f'layout = "{relative}/build/layout/{{cell}}.gds"',
        f'schematic = "{relative}/cells/{{cell}}.cdl"', f'lef = ["{relative}/build/layout/{{cell}}.lef"]', ""]))
    target = folder / "extracted"
    done = subprocess.run(["signoff", "extract", str(config.resolve().relative_to(root.resolve())), *setup.cells, "--to",
                           str(target.resolve().relative_to(root.resolve()))], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"signoff extract failed for {' '.join(setup.cells)}: {(done.stdout + done.stderr).strip()[-300:]}")
    netlists = {cell: target / f"{cell}.spice" for cell in setup.cells}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise BenchError(f"signoff extract wrote no {missing[0]}")
    return netlists


def read_figures(text: str, count: int, where: Path) -> list[dict[str, float]]:
    rows = characterise.parse_results(text, count, "result", where)
    found = []
    for index, values in enumerate(rows):
        if len(values) != len(FIGURES) or any(not math.isfinite(value) or abs(value) >= 1e29 for value in values):
            raise BenchError(f"{where}: state {index} was not measured, an output never crossed its thresholds")
        found.append({name: value * 1e9 for name, value in zip(FIGURES, values)})
    return found


def simulate(setup: Setup, netlists: dict[str, Path], folder: Path, library: cuts.Library) -> dict:
    """Each output edge of both circuits in its slowest state of the window's and the next cell's other inputs."""
    states = setup.states()
    if not setup.window_states():
        raise BenchError(f"no state of the window's other inputs lets its path input switch {setup.expression}")
    found = {}
    for rising in (True, False):
        edge = "v" if rising else "^"
        found[edge] = {}
        for circuit in ("kit", "merged"):
            where = folder / f"{circuit}_{'rising' if rising else 'falling'}"
            text, _ = characterise.run_deck(deck(setup, circuit, rising, netlists), where)
            rows = read_figures(text, len(states), where)
            index = max(range(len(rows)), key=lambda index: (rows[index]["window"] + rows[index]["next"], -index))
            chosen = dict(rows[index])
            if setup.setup is not None:
                cell, pin, clock, clock_slew = setup.setup
                chosen["next"] = library.setup(cell, pin, clock, edge, chosen["slew"], clock_slew)
            chosen["state"] = dict(states[index])
            found[edge][circuit] = chosen
    return found


def agrees(estimate: float, simulated: float) -> bool:
    return abs(estimate - simulated) <= cuts.RELATIVE * abs(simulated) + cuts.ABSOLUTE_NS


def compare(estimate: dict, simulated: dict, following: str) -> list[dict]:
    """Each edge's gain, next-stage term and the two output slews that make it, estimated and simulated."""
    rows = []
    for which in ("path", "other"):
        guess = estimate[which]
        if guess["edge"] not in simulated:
            raise BenchError(f"no simulated figures for the {which} edge {guess['edge']}")
        kit, merged = simulated[guess["edge"]]["kit"], simulated[guess["edge"]]["merged"]
        pairs = [("gain", guess["window"] - guess["merged"] - guess["next_stage"],
                  kit["window"] + kit["next"] - merged["window"] - merged["next"])]
        if following != "port":
            pairs.append(("setup change" if following == "flip-flop" else "next stage", guess["next_stage"],
                          merged["next"] - kit["next"]))
        pairs += [("kit slew", guess["window_slew"], kit["slew"]), ("merged slew", guess["merged_slew"], merged["slew"])]
        for figure, guessed, measured in pairs:
            rows.append({"key": f"{which}_{figure.replace(' ', '_')}", "edge": which,
                         "output": cuts.EDGES[guess["edge"]], "figure": figure, "estimate": round(guessed, 4),
                         "simulated": round(measured, 4), "agrees": agrees(guessed, measured)})
    return rows


def run(row: cuts.Row, netlist: cuts.Netlist, library: cuts.Library, root: Path, scratch: Path, merged_name: str,
        folder: Path) -> dict:
    setup = plan(row, netlist, library, merged_name)
    netlists = extract(setup, root, scratch, folder)
    simulated = simulate(setup, netlists, folder, library)
    rows = compare(setup.estimate, simulated, setup.following)
    result = {"endpoint": setup.endpoint, "expression": setup.expression, "cell": merged_name,
              "kit": [instance.cell for instance in setup.kit], "following": setup.following,
              "next_cell": setup.next_cell.cell if setup.next_cell else None, "slew": setup.slew,
              "loads": {node: round(load, 5) for node, load in sorted(setup.loads.items())},
              "estimate": setup.estimate, "simulated": simulated, "rows": rows,
              "agrees": all(entry["agrees"] for entry in rows)}
    (folder / "bench.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


PENDING_PREFIX = "library:block:cuts_estimate:"


def failures(result: dict, pending: dict[str, str]) -> list[str]:
    """What fails the block: a comparison that did not run, a disagreeing figure without its row in the pending
    list, or a row whose figure agrees."""
    if "failure" in result:
        return [f"the cuts' estimate was not compared with a simulation: {result['failure']}"]
    disagreeing = {PENDING_PREFIX + row["key"] for row in result["rows"] if not row["agrees"]}
    listed = {key for key in pending if key.startswith(PENDING_PREFIX)}
    found = [f"the cuts' estimate disagrees with the simulation on {key.removeprefix(PENDING_PREFIX)}, and "
             f"signoff/pending has no {key} row" for key in sorted(disagreeing - listed)]
    found += [f"the cuts' estimate agrees with the simulation on {key.removeprefix(PENDING_PREFIX)}, so the row {key} "
              f"must go from signoff/pending" for key in sorted(listed - disagreeing)]
    return found
