"""klayout.db placer-router: one NMOS row and one PMOS row on Euler paths, broken where they must be."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from tunedgatecells.layout import template
from tunedgatecells.layout.gdsread import LayoutError

SUPPLY = {"n": "VSS", "p": "VDD"}
OUTPUT = "Y"

GRID = 5
TRACK_REACH = 140
NMOS_LANE_CHOICES = (1, 2)
CANDIDATE_LIMIT = 100_000
PLACEMENT_LIMIT = 1_000_000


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


@dataclass(frozen=True)
class Region:
    """One diffusion region: its net and the gates on its left and right (None at a row end or break)."""

    net: str
    left: int | None
    right: int | None
    contact: bool = False


@dataclass
class Row:
    kind: str
    regions: list[Region]

    @property
    def nets(self) -> list[str]:
        return [region.net for region in self.regions]

    @property
    def breaks(self) -> list[int]:
        """Gate indices that start a new strip of diffusion after a break or a gate with no device in this row."""
        return [region.right for region in self.regions[1:] if region.left is None]

    def has(self, index: int) -> bool:
        """Whether gate index has a device in this row."""
        return any(index in (region.left, region.right) for region in self.regions)

    def between(self, index: int) -> list[Region]:
        """Regions beside the gap between gate index - 1 and gate index."""
        return [region for region in self.regions
                if region.right == index or (region.left == index - 1 and region.right is None)]


@dataclass
class Plan:
    gates: list[str]
    rows: dict[str, Row]
    nmos_lanes: int = 1
    sites: int = 0
    tracks: dict[str, int] = field(default_factory=dict)
    centres: list[int] = field(default_factory=list)
    poly_x: list[int] = field(default_factory=list)
    contact_x: dict[tuple[str, int], int] = field(default_factory=dict)
    lanes: dict[str, list] = field(default_factory=dict)

    @property
    def width(self) -> int:
        return self.sites * template.SITE

    @property
    def breaks(self) -> int:
        return sum(len(row.breaks) for row in self.rows.values())

    def lane_names(self, kind: str) -> tuple[str, ...]:
        return ("inner", "outer") if kind == "p" or self.nmos_lanes == 2 else ("inner",)


def regions_of(kind: str, ends: list[tuple[str, str] | None]) -> list[Region]:
    """Diffusion regions of a row whose devices have these (left, right) terminals, breaking where they differ and
    where a gate has no device in the row (None)."""
    regions, previous = [], None
    for index, end in enumerate(ends):
        if end is None:
            continue
        if previous is None:
            regions.append(Region(end[0], None, index))
        elif previous == index - 1 and ends[previous][1] == end[0]:
            regions.append(Region(end[0], previous, index))
        else:
            regions += [Region(ends[previous][1], previous, None), Region(end[0], None, index)]
        previous = index
    regions.append(Region(ends[previous][1], previous, None))
    # A row end that no other device of the row reaches is a dangling node of a damaged network; its contact
    # lets the cell reach LVS.
    nets = [region.net for region in regions]
    return [Region(region.net, region.left, region.right,
                   region.net in (SUPPLY[kind], OUTPUT) or nets.count(region.net) > 1
                   or None in (region.left, region.right))
            for region in regions]


def fewest_breaks(devices: list[Device], order: list[str]) -> int:
    """Fewest diffusion breaks of a row in the given gate order, over every turning of its devices; a gate with no
    device in the row breaks it when devices lie on both sides."""
    by_gate = {device.gate: device for device in devices}
    costs, gap = None, False
    for gate in order:
        device = by_gate.get(gate)
        if device is None:
            gap = costs is not None
            continue
        turned = {}
        for left, right in ((device.drain, device.source), (device.source, device.drain)):
            if costs is None:
                cost = 0
            elif gap:
                cost = min(costs.values()) + 1
            else:
                cost = min(value + (net != left) for net, value in costs.items())
            turned[right] = min(cost, turned.get(right, cost))
        costs, gap = turned, False
    return min(costs.values())


def row_options(devices: list[Device], order: list[str]) -> list[Row]:
    """Every turning of a row's devices in the given gate order with the fewest breaks."""
    by_gate = {device.gate: device for device in devices}
    kind = devices[0].kind
    fewest = fewest_breaks(devices, order)
    found = []

    def walk(ends, breaks):
        if breaks > fewest:
            return
        index = len(ends)
        if index == len(order):
            regions = regions_of(kind, ends)
            if all(other.regions != regions for other in found):
                found.append(Row(kind, regions))
            return
        device = by_gate.get(order[index])
        if device is None:
            walk(ends + [None], breaks)
            return
        placed = [end for end in ends if end is not None]
        for left, right in ((device.drain, device.source), (device.source, device.drain)):
            walk(ends + [(left, right)], breaks + (bool(placed) and (ends[-1] is None or ends[-1][1] != left)))

    walk([], 0)
    return found


def checked_kinds(devices: list[Device], ports: list[str]) -> dict[str, list[Device]]:
    """Devices of each row, after checking that every input has at most one NMOS and one PMOS device."""
    gates = sorted({device.gate for device in devices})
    inputs = set(ports) - {OUTPUT, *SUPPLY.values()}
    for gate in gates:
        if gate not in inputs:
            raise LayoutError(f"gate net {gate} is not an input port; internal inverters are not drawn yet")
    idle = sorted(inputs - set(gates))
    if idle:
        raise LayoutError(f"input {idle[0]} drives no device")
    per_kind = {kind: [d for d in devices if d.kind == kind] for kind in "np"}
    for kind in "np":
        names = sorted(d.gate for d in per_kind[kind])
        if not names:
            raise LayoutError(f"the network has no {kind.upper()}MOS device")
        if len(set(names)) != len(names):
            raise LayoutError(f"this generator needs at most one {kind.upper()}MOS device per input, found {names}")
    return per_kind


def single_row(devices: list[Device]) -> bool:
    """Whether some gate has a device in one row only."""
    rows = {}
    for device in devices:
        rows.setdefault(device.gate, set()).add(device.kind)
    return any(len(kinds) == 1 for kinds in rows.values())


def break_tiers(devices: list[Device], ports: list[str]) -> dict[int, list[list[str]]]:
    """Gate orders by the fewest diffusion breaks that their two rows need together."""
    per_kind = checked_kinds(devices, ports)
    gates = sorted({device.gate for device in devices})
    tiers = {}
    for order in itertools.permutations(gates):
        total = fewest_breaks(per_kind["n"], order) + fewest_breaks(per_kind["p"], order)
        tiers.setdefault(total, []).append(list(order))
    return dict(sorted(tiers.items()))


def tier_rows(devices: list[Device], orders: list[list[str]]):
    """Row pairs of the given gate orders, with the fewest breaks in each row."""
    per_kind = {kind: [d for d in devices if d.kind == kind] for kind in "np"}
    for order in orders:
        for nmos in row_options(per_kind["n"], order):
            for pmos in row_options(per_kind["p"], order):
                yield order, {"n": nmos, "p": pmos}


def candidate_rows(devices: list[Device], ports: list[str]):
    """Gate orders with their row pairs, fewest diffusion breaks first, then in a fixed order."""
    for orders in break_tiers(devices, ports).values():
        yield from tier_rows(devices, orders)


def end_reach(rules: template.Rules) -> int:
    """Diffusion from a gate centre to the end of a contacted row end."""
    return rules.gate_length // 2 + rules.contact_to_gate + rules.contact + rules.contact_in_active


def side_margin(rules: template.Rules) -> int:
    return max(rules.active_space // 2, rules.psd_enclosure - template.PSD_OVERHANG)


def sites_for(right_edge: int, rules: template.Rules) -> int:
    """Sites needed for a cell whose rightmost diffusion ends at right_edge."""
    return template.sites_for(right_edge + side_margin(rules))


def least_gap(plan: Plan, index: int, rules: template.Rules) -> int:
    """Least distance between the centres of gate index - 1 and gate index. Beside a gate with no device in a row,
    each of its two gaps takes half of the break in that row, since its poly stops short of the row."""
    gap = rules.gate_length + rules.poly_space
    for row in plan.rows.values():
        beside = row.between(index)
        if len(beside) == 2:
            gap = max(gap, 2 * end_reach(rules) + rules.active_space)
        elif len(beside) == 1 and None in (beside[0].left, beside[0].right):
            gap = max(gap, end_reach(rules) + -(-rules.active_space // 2 // GRID) * GRID)
        elif len(beside) == 1 and beside[0].contact:
            gap = max(gap, rules.gate_pitch)
    return gap


def tier_sites(inputs: int, breaks: int, rules: template.Rules, single_row: bool = False) -> int:
    """Sites that any placement with this many breaks needs, with breaks of both rows sharing gaps; a break at a
    gate with a device in one row only spans two gaps."""
    tight = rules.gate_length + rules.poly_space
    broken = 2 * end_reach(rules) + rules.active_space
    extra = max(0, broken - (2 if single_row else 1) * tight)
    right = side_margin(rules) + 2 * end_reach(rules) + (inputs - 1) * tight + (breaks + 1) // 2 * extra
    return sites_for(right, rules)


def least_sites(plan: Plan, rules: template.Rules) -> int:
    """Sites that the rows need with every gate at its least distance, whatever the tracks."""
    right = side_margin(rules) + end_reach(rules)
    right += sum(least_gap(plan, index, rules) for index in range(1, len(plan.gates)))
    return sites_for(right + end_reach(rules), rules)


def pad_half(geometry: template.Geometry) -> int:
    return (geometry.poly_pad[1] - geometry.poly_pad[0]) // 2


def on_strip(rules: template.Rules, geometry: template.Geometry) -> int:
    """Farthest a poly contact sits from its track inside the pin strip."""
    return geometry.pin_half_width - rules.contact // 2


def gate_poly(centre: int, contact_x: int, rules: template.Rules, geometry: template.Geometry) -> tuple[int, int]:
    """Left and right ends of a gate's poly at the height of its pad."""
    half = rules.gate_length // 2
    return min(contact_x - pad_half(geometry), centre - half), max(contact_x + pad_half(geometry), centre + half)


def gate_centres(plan: Plan, gate_tracks: list[int], rules: template.Rules) -> tuple[list[int], list[int]] | None:
    """Gate centres as far left as spacing allows, and poly contacts on their strips unless poly spacing pushes them
    off; None when a contact would go further than the template allows."""
    geometry = template.geometry(plan.nmos_lanes)
    inside = on_strip(rules, geometry)
    centres, contacts = [], []
    poly_left = rules.poly_space // 2
    for index, track in enumerate(gate_tracks):
        x = track * template.SITE
        start = side_margin(rules) + end_reach(rules) if index == 0 else centres[-1] + least_gap(plan, index, rules)
        centre = max(start, x - TRACK_REACH, poly_left + rules.gate_length // 2)
        contact = max(x + max(-inside, min(inside, centre - x)), poly_left + pad_half(geometry))
        if contact > x + geometry.poly_contact_shift:
            return None
        centres.append(centre)
        contacts.append(contact)
        poly_left = gate_poly(centre, contact, rules, geometry)[1] + rules.poly_space
    return centres, contacts


def within_reach(gates: tuple[list[int], list[int]], gate_tracks: list[int], rules: template.Rules) -> bool:
    """Whether no gate is stretched: each within TRACK_REACH of its track, with its poly contact on the strip."""
    inside = on_strip(rules, template.geometry())
    return all(centre - track * template.SITE <= TRACK_REACH and contact - track * template.SITE <= inside
               for centre, contact, track in zip(*gates, gate_tracks))


def settle(plan: Plan, sites: int, gate_tracks: list[int], gates: tuple[list[int], list[int]], output_track: int,
           rules: template.Rules) -> bool:
    """Width, tracks and contact places of placed gates; False when the rows do not fit."""
    centres, contacts = gates
    if sites_for(centres[-1] + end_reach(rules), rules) > sites:
        return False
    last_poly = gate_poly(centres[-1], contacts[-1], rules, template.geometry(plan.nmos_lanes))[1]
    if last_poly + rules.poly_space // 2 > sites * template.SITE:
        return False

    plan.sites = sites
    plan.centres = list(centres)
    plan.poly_x = list(contacts)
    plan.tracks = {gate: track for gate, track in zip(plan.gates, gate_tracks)}
    plan.tracks[OUTPUT] = output_track
    output_x = output_track * template.SITE

    reach = rules.gate_length // 2 + rules.contact_to_gate + rules.contact // 2
    plan.contact_x = {}
    for kind, row in plan.rows.items():
        for position, region in enumerate(row.regions):
            if not region.contact:
                continue
            low = centres[region.left] + reach if region.left is not None else centres[region.right] - reach
            high = centres[region.right] - reach if region.right is not None else centres[region.left] + reach
            if low > high:
                return False
            target = output_x if region.net == OUTPUT else (low + high) // 2 // GRID * GRID
            plan.contact_x[(kind, position)] = min(max(target, low), high)
    return True


def place(plan: Plan, sites: int, gate_tracks: list[int], output_track: int, rules: template.Rules) -> bool:
    """Gate centres near their tracks and contacts between them; False when the rows do not fit."""
    gates = gate_centres(plan, gate_tracks, rules)
    return gates is not None and settle(plan, sites, gate_tracks, gates, output_track, rules)


def contacts_of(plan: Plan, kind: str) -> list[tuple[str, int]]:
    row = plan.rows[kind]
    return [(region.net, plan.contact_x[(kind, position)])
            for position, region in enumerate(row.regions) if region.contact]


def route(plan: Plan) -> bool:
    """Lanes for every multi-contact net; False when two nets collide."""
    plan.lanes = {}
    output_x = plan.tracks[OUTPUT] * template.SITE
    for kind in plan.rows:
        lanes = plan.lane_names(kind)
        points = {}
        for net, x in contacts_of(plan, kind):
            if net != SUPPLY[kind]:
                points.setdefault(net, []).append(x)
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
    output_x = plan.tracks[OUTPUT] * template.SITE
    bars = contacts_of(plan, kind) + [(OUTPUT, output_x)]
    lanes = plan.lane_names(kind)
    for net, lane, left, right in wires:
        for other, x in bars:
            if other != net and left < x < right and lane in bar_levels(kind, other, x, wires, lanes, output_x):
                return True
    for (net_a, lane_a, left_a, right_a), (net_b, lane_b, left_b, right_b) in itertools.combinations(wires, 2):
        if net_a != net_b and lane_a == lane_b and left_a <= right_b and left_b <= right_a:
            return True
    return False


def bar_levels(kind: str, net: str, x: int, wires, lanes=("inner", "outer"), output_x=None) -> set[str]:
    """Lanes that the vertical Metal1 at one contact blocks for other nets; the output strip always blocks the
    inner lane."""
    if len(lanes) == 1:
        return {"inner"}
    if net == SUPPLY[kind]:
        return {"outer"}
    used = {lane for other, lane, left, right in wires if other == net and x in (left, right)}
    return used | {"inner"} if net == OUTPUT and x == output_x else used


def plans(cdl_path, cell_name: str, max_extra_sites: int = 4):
    """Every placed and routed plan, narrowest first, then with one NMOS lane before two, then with gates near their
    tracks before stretched ones, then fewest breaks."""
    ports, devices = read_cdl(cdl_path, cell_name)
    rules = template.kit_rules()
    tiers = break_tiers(devices, ports)
    inputs = len({device.gate for device in devices})
    one_row = single_row(devices)
    listed, kept = {}, 0

    def candidates(breaks):
        nonlocal kept
        if breaks not in listed:
            listed[breaks] = []
            for order, row_pair in tier_rows(devices, tiers[breaks]):
                kept += 1
                if kept > CANDIDATE_LIMIT:
                    raise LayoutError(f"{cell_name}: more than {CANDIDATE_LIMIT} gate orders and turnings with up to "
                                      f"{breaks} diffusion breaks; the placer tries them all and does not take "
                                      "a network this large")
                listed[breaks].append((order, row_pair, least_sites(Plan(order, row_pair), rules)))
        return listed[breaks]

    placements = placed = routed = 0
    for sites in range(inputs + 2, inputs + 2 + max_extra_sites + 1):
        tracks = list(range(1, sites))
        for nmos_lanes, stretched in itertools.product(NMOS_LANE_CHOICES, (False, True)):
            for breaks in tiers:
                if tier_sites(inputs, breaks, rules, one_row) > sites:
                    continue
                for order, row_pair, least in candidates(breaks):
                    if least > sites:
                        continue
                    for gate_tracks in itertools.combinations(tracks, inputs):
                        placements += 1
                        if placements > PLACEMENT_LIMIT:
                            raise LayoutError(f"{cell_name}: stopped after {PLACEMENT_LIMIT} gate placements up to "
                                              f"{sites} sites, {routed} of them routed")
                        gates = gate_centres(Plan(order, row_pair, nmos_lanes), list(gate_tracks), rules)
                        if gates is None or within_reach(gates, list(gate_tracks), rules) == stretched:
                            continue
                        for output_track in tracks:
                            if output_track in gate_tracks:
                                continue
                            plan = Plan(list(order), row_pair, nmos_lanes)
                            if not settle(plan, sites, list(gate_tracks), gates, output_track, rules):
                                continue
                            placed += 1
                            if route(plan):
                                routed += 1
                                yield plan
    if not routed:
        raise LayoutError(f"{cell_name}: {placed} placements up to {inputs + 2 + max_extra_sites} sites, "
                          "and none routes on the Metal1 lanes")
