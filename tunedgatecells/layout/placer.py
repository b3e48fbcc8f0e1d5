"""klayout.db placer-router: one NMOS row and one PMOS row on Euler paths."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from tunedgatecells.layout import template
from tunedgatecells.layout.gdsread import LayoutError

SUPPLY = {"n": "VSS", "p": "VDD"}
OUTPUT = "Y"

CONTACT_SHIFT = 25
TRACK_REACH = 140
GRID = 5


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def read_cdl(path, cell_name: str) -> tuple[list[str], list[Device]]:
    """Ports and MOS devices of one subcircuit of a CDL file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    ports, devices, inside, closed = None, [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell_name
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ENDS":
            closed = closed or inside
            inside = False
            continue
        if not inside:
            continue
        if not keyword.startswith("M") or len(words) < 6:
            raise LayoutError(f"{path}:{number}: cannot read device line {line.strip()!r}")
        model = words[5]
        kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}.get(model)
        if kind is None:
            raise LayoutError(f"{path}:{number}: device class {model} is not sg13_lv_nmos or sg13_lv_pmos")
        devices.append(Device(words[0], kind, words[1], words[2], words[3]))

    if ports is None:
        raise LayoutError(f"{path} has no subcircuit {cell_name}")
    if not closed:
        raise LayoutError(f"{path}: subcircuit {cell_name} has no .ENDS")
    if not devices:
        raise LayoutError(f"{path}: {cell_name} has no devices")
    return ports, devices


@dataclass
class Row:
    kind: str
    nets: list[str]
    contacts: list[bool] = field(default_factory=list)


@dataclass
class Plan:
    gates: list[str]
    rows: dict[str, Row]
    sites: int = 0
    tracks: dict[str, int] = field(default_factory=dict)
    centres: list[int] = field(default_factory=list)
    contact_x: dict[tuple[str, int], int] = field(default_factory=dict)
    lanes: dict[str, list] = field(default_factory=dict)

    @property
    def width(self) -> int:
        return self.sites * template.SITE


def chains(devices: list[Device], order: list[str]) -> list[list[str]]:
    """Node sequences of one row that take the gates in the given order without a break."""
    by_gate = {device.gate: device for device in devices}
    found = []

    def walk(index, nodes):
        if index == len(order):
            found.append(nodes)
            return
        device = by_gate[order[index]]
        ends = (device.drain, device.source)
        for first, second in (ends, ends[::-1]):
            if index == 0 or nodes[-1] == first:
                walk(index + 1, (nodes if index else [first]) + [second])
                if device.drain == device.source:
                    break

    walk(0, [])
    unique = []
    for nodes in found:
        if nodes not in unique:
            unique.append(nodes)
    return unique


def contacted(kind: str, nets: list[str]) -> list[bool]:
    return [net in (SUPPLY[kind], OUTPUT) or nets.count(net) > 1 for net in nets]


def candidate_rows(devices: list[Device], ports: list[str]):
    """Gate orders with a common Euler path in both rows, in a fixed order."""
    gates = sorted({device.gate for device in devices})
    inputs = set(ports) - {OUTPUT, *SUPPLY.values()}
    for gate in gates:
        if gate not in inputs:
            raise LayoutError(f"gate net {gate} is not an input port; internal inverters are not drawn yet")
    per_kind = {kind: [d for d in devices if d.kind == kind] for kind in "np"}
    for kind in "np":
        names = sorted(d.gate for d in per_kind[kind])
        if names != gates:
            raise LayoutError(f"this generator needs exactly one {kind.upper()}MOS device per input, found {names}")
    for order in itertools.permutations(gates):
        order = list(order)
        for nmos in chains(per_kind["n"], order):
            for pmos in chains(per_kind["p"], order):
                yield order, {
                    "n": Row("n", nmos, contacted("n", nmos)),
                    "p": Row("p", pmos, contacted("p", pmos)),
                }


def place(plan: Plan, sites: int, gate_tracks: list[int], output_track: int, rules: template.Rules) -> bool:
    """Gate centres near their tracks; False when the row does not fit."""
    half_gate = rules.gate_length // 2
    end_reach = half_gate + rules.contact_to_gate + rules.contact + rules.contact_in_active
    margin = max(rules.active_space // 2, rules.psd_enclosure - template.PSD_OVERHANG)
    width = sites * template.SITE

    centres = []
    for index, track in enumerate(gate_tracks):
        x = track * template.SITE
        if index == 0:
            centre = max(x - TRACK_REACH, margin + end_reach)
        else:
            shared = plan.rows["n"].contacts[index] or plan.rows["p"].contacts[index]
            pitch = rules.gate_pitch if shared else rules.gate_length + rules.poly_space
            centre = max(centres[-1] + pitch, x - TRACK_REACH)
        if centre > x + TRACK_REACH:
            return False
        centres.append(centre)
    if centres[-1] + end_reach > width - margin:
        return False

    plan.sites = sites
    plan.centres = centres
    plan.tracks = {gate: track for gate, track in zip(plan.gates, gate_tracks)}
    plan.tracks[OUTPUT] = output_track
    output_x = output_track * template.SITE

    reach = half_gate + rules.contact_to_gate + rules.contact // 2
    plan.contact_x = {}
    for kind, row in plan.rows.items():
        for position, net in enumerate(row.nets):
            if not row.contacts[position]:
                continue
            low = centres[position - 1] + reach if position else centres[0] - reach
            high = centres[position] - reach if position < len(centres) else centres[-1] + reach
            if low > high:
                return False
            target = output_x if net == OUTPUT else (low + high) // 2 // GRID * GRID
            plan.contact_x[(kind, position)] = min(max(target, low), high)
    return True


def route(plan: Plan) -> bool:
    """Lanes for every multi-contact net; False when two nets collide."""
    plan.lanes = {}
    output_x = plan.tracks[OUTPUT] * template.SITE
    for kind, row in plan.rows.items():
        lanes = ("inner", "outer") if kind == "p" else ("inner",)
        points = {}
        for position, net in enumerate(row.nets):
            if row.contacts[position] and net != SUPPLY[kind]:
                points.setdefault(net, []).append(plan.contact_x[(kind, position)])
        if OUTPUT in points:
            points[OUTPUT].append(output_x)
        segments = []
        for net in sorted(points):
            xs = sorted(set(points[net]))
            segments += [(net, left, right) for left, right in zip(xs, xs[1:])]

        best = None
        for choice in itertools.product(lanes, repeat=len(segments)):
            wires = [(net, lane, left, right) for (net, left, right), lane in zip(segments, choice)]
            if _lanes_clash(plan, kind, wires):
                continue
            cost = sum(lane != "inner" for _, lane, _, _ in wires)
            if best is None or cost < best[0]:
                best = (cost, wires)
        if best is None:
            return False
        plan.lanes[kind] = best[1]
    return True


def _lanes_clash(plan: Plan, kind: str, wires) -> bool:
    row = plan.rows[kind]
    bars = [(row.nets[position], plan.contact_x[(kind, position)])
            for position in range(len(row.nets)) if row.contacts[position]]
    bars.append((OUTPUT, plan.tracks[OUTPUT] * template.SITE))
    for net, lane, left, right in wires:
        for other, x in bars:
            if other != net and left < x < right and lane in bar_levels(kind, other, x, wires):
                return True
    for (net_a, lane_a, left_a, right_a), (net_b, lane_b, left_b, right_b) in itertools.combinations(wires, 2):
        if net_a != net_b and lane_a == lane_b and left_a <= right_b and left_b <= right_a:
            return True
    return False


def bar_levels(kind: str, net: str, x: int, wires) -> set[str]:
    """Lanes that the vertical Metal1 at one contact blocks for other nets."""
    if kind == "n":
        return {"inner"}
    if net == SUPPLY[kind]:
        return {"outer"}
    used = {lane for other, lane, left, right in wires if other == net and x in (left, right)}
    return used | {"inner"} if net == OUTPUT else used


def plans(cdl_path, cell_name: str, max_extra_sites: int = 4):
    """Every placed and routed plan, narrowest first."""
    ports, devices = read_cdl(cdl_path, cell_name)
    rules = template.kit_rules()
    rows = list(candidate_rows(devices, ports))
    if not rows:
        raise LayoutError(f"{cell_name}: no gate order has a common Euler path; diffusion breaks are not drawn yet")
    inputs = len(rows[0][0])
    placed = routed = 0
    for sites in range(inputs + 2, inputs + 2 + max_extra_sites + 1):
        tracks = list(range(1, sites))
        for order, row_pair in rows:
            for gate_tracks in itertools.combinations(tracks, inputs):
                for output_track in tracks:
                    if output_track in gate_tracks:
                        continue
                    plan = Plan(list(order), row_pair)
                    if not place(plan, sites, list(gate_tracks), output_track, rules):
                        continue
                    placed += 1
                    if route(plan):
                        routed += 1
                        yield plan
    if not routed:
        raise LayoutError(f"{cell_name}: {placed} placements up to {inputs + 2 + max_extra_sites} sites, "
                          "and none routes on the Metal1 lanes (the NMOS side has one lane)")
