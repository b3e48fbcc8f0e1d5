import copy
import dataclasses
import itertools
from pathlib import Path

import klayout.db as db
import pytest

from tunedgatecells import expr, network
from tunedgatecells.layout import draw, pin_access, placer, template
from tunedgatecells.layout.gdsread import LayoutError
from tunedgatecells.styles import sp

CASES = Path(__file__).parent / "cases"
AOI32 = CASES / "aoi32_1.cdl"
PROBE = "PROBE"


PORTS = ["Y", "A1", "A2", "A3", "B1", "B2", "VDD", "VSS"]


def aoi32_devices(kind=None):
    ports, devices = placer.read_cdl(AOI32, "aoi32_1")
    return [device for device in devices if kind is None or device.kind == kind]


def first_plan():
    return next(placer.plans(AOI32, "aoi32_1"))


def clean_drawing():
    return draw.first_clean(placer.plans(AOI32, "aoi32_1"))


# CDL reader

def test_read_cdl_ports_and_devices():
    ports, devices = placer.read_cdl(AOI32, "aoi32_1")
    assert ports == ["Y", "A1", "A2", "A3", "B1", "B2", "VDD", "VSS"]
    assert [device.kind for device in devices].count("n") == 5
    assert [device.kind for device in devices].count("p") == 5
    assert devices[0] == placer.Device("MN0", "n", "Y", "A1", "net1")


@pytest.mark.parametrize(
    "path, cell, message",
    [
        (CASES / "placer_absent.cdl", "inv_1", "cannot read"),
        (CASES / "placer_garbled_device.cdl", "inv_1", r"placer_garbled_device.cdl:4: cannot read device line"),
        (CASES / "placer_shifted_device.cdl", "inv_1", r"placer_shifted_device.cdl:4: device class w=740.00n"),
        (CASES / "placer_unknown_class.cdl", "inv_1", "sg13_hv_nmos is not sg13_lv_nmos"),
        (AOI32, "oai32_1", "no subcircuit oai32_1"),
        (CASES / "placer_no_devices.cdl", "inv_1", "has no devices"),
    ],
)
def test_read_cdl_rejects(path, cell, message):
    with pytest.raises(LayoutError, match=message):
        placer.read_cdl(path, cell)


def test_read_cdl_rejects_missing_ends():
    with pytest.raises(LayoutError, match="ENDS"):
        placer.read_cdl(CASES / "placer_unclosed.cdl", "aoi32_1")


# Euler paths

def test_chain_in_series_order():
    assert [row.nets for row in placer.row_options(aoi32_devices("n"), ["A3", "A2", "A1", "B1", "B2"])] == [
        ["VSS", "net2", "net1", "Y", "net3", "VSS"]
    ]


def test_no_chain_when_order_breaks_the_row():
    assert all(row.breaks for row in placer.row_options(aoi32_devices("n"), ["A1", "B1", "A2", "A3", "B2"]))


def test_candidate_rows_follow_every_device():
    devices = aoi32_devices()
    rows = list(placer.candidate_rows(devices, PORTS))
    assert rows

    for order, pair in rows:
        for kind, row in pair.items():
            by_gate = {device.gate: device for device in devices if device.kind == kind}
            for index, gate in enumerate(order):
                left = next(region.net for region in row.regions if region.right == index)
                right = next(region.net for region in row.regions if region.left == index)
                assert {left, right} == {by_gate[gate].drain, by_gate[gate].source}


def test_unbroken_rows_come_first():
    breaks = [sum(len(row.breaks) for row in pair.values())
              for order, pair in placer.candidate_rows(aoi32_devices(), PORTS)]
    assert breaks[0] == 0
    assert breaks == sorted(breaks)


def test_unbroken_rows_keep_a_and_b_groups_together():
    # The NMOS row of aoi32_1 is a closed loop through VSS, so a group may wrap around the row ends.
    for order, pair in placer.candidate_rows(aoi32_devices(), PORTS):
        if any(row.breaks for row in pair.values()):
            continue
        groups = [gate[0] for gate in order]
        changes = sum(first != second for first, second in zip(groups, groups[1:] + groups[:1]))
        assert changes == 2, order


def test_common_euler_path_has_no_break():
    plan = first_plan()
    assert plan.breaks == 0
    assert all(region.left is not None or region.right == 0 for row in plan.rows.values() for region in row.regions)


def aoi222_drawing():
    return draw.first_clean(placer.plans(CASES / "placer_aoi222_1.cdl", "aoi222_1"))


@pytest.fixture(scope="module")
def aoi222():
    return aoi222_drawing()


def test_no_common_euler_path_breaks_one_row_once(aoi222):
    plan = aoi222.plan
    assert plan.rows["n"].breaks == []
    assert len(plan.rows["p"].breaks) == 1


def test_break_sits_between_the_b_and_c_pairs(aoi222):
    plan = aoi222.plan
    index = plan.rows["p"].breaks[0]
    assert {plan.gates[index - 1][0], plan.gates[index][0]} == {"B", "C"}
    ending, starting = plan.rows["p"].between(index)
    assert (ending.net, starting.net) == ("net4", "Y")
    assert ending.contact and starting.contact


def test_no_orientation_of_that_order_avoids_the_break(aoi222):
    _, devices = placer.read_cdl(CASES / "placer_aoi222_1.cdl", "aoi222_1")
    options = placer.row_options([device for device in devices if device.kind == "p"], aoi222.plan.gates)
    assert options
    assert {len(row.breaks) for row in options} == {1}


@pytest.mark.parametrize(
    "ends, nets, breaks",
    [
        ([("VSS", "n1"), ("n1", "Y"), ("Y", "VSS")], ["VSS", "n1", "Y", "VSS"], []),
        ([("VSS", "n1"), ("n1", "Y"), ("n2", "VSS")], ["VSS", "n1", "Y", "n2", "VSS"], [2]),
        ([("VSS", "n1"), ("n2", "Y"), ("Y", "VSS")], ["VSS", "n1", "n2", "Y", "VSS"], [1]),
    ],
)
def test_break_goes_where_neighbours_differ(ends, nets, breaks):
    row = placer.Row("n", placer.regions_of("n", ends))
    assert row.nets == nets
    assert row.breaks == breaks


def test_break_splits_the_pmos_diffusion_only(aoi222):
    rules = template.kit_rules()
    active = aoi222.shapes["active"].merged()
    nmos = active & db.Region(db.Box(-10**6, template.NMOS_ACTIVE[0], 10**6, template.NMOS_ACTIVE[1]))
    pmos = active & db.Region(db.Box(-10**6, template.PMOS_ACTIVE[0], 10**6, template.PMOS_ACTIVE[1]))
    assert nmos.count() == 1
    assert pmos.count() == 2
    assert pmos.space_check(rules.active_space).is_empty()

    index = aoi222.plan.rows["p"].breaks[0]
    gap = aoi222.plan.centres[index] - aoi222.plan.centres[index - 1]
    assert gap >= 2 * placer.end_reach(rules) + rules.active_space


def test_break_costs_one_site(aoi222):
    assert aoi222.plan.sites == 6 + 3


def test_one_nmos_lane_cannot_route_oai32(monkeypatch):
    monkeypatch.setattr(placer, "NMOS_LANE_CHOICES", (1,))
    with pytest.raises(LayoutError, match="none routes on the Metal1 lanes"):
        next(placer.plans(CASES / "placer_oai32_1.cdl", "oai32_1", max_extra_sites=1))


def test_two_nmos_lanes_route_oai32():
    drawing = draw.first_clean(placer.plans(CASES / "placer_oai32_1.cdl", "oai32_1"))
    assert drawing.plan.nmos_lanes == 2
    assert drawing.plan.sites == 5 + 2
    assert {lane for _, lane, _, _ in drawing.plan.lanes["n"]} == {"inner", "outer"}
    assert drawing.check() == []


def test_two_nmos_lanes_leave_the_middle_and_upper_pin_rows():
    strip = template.geometry(2).pin_strip
    rules = template.kit_rules()
    assert strip[0] > template.PIN_ROW - template.ROW_PITCH
    assert strip[0] <= template.PIN_ROW - rules.contact // 2
    assert template.geometry(2).levels["n"]["inner"][1] + rules.metal_space <= strip[0]


def test_nmos_lane_count_is_one_or_two():
    with pytest.raises(LayoutError, match="one or two"):
        template.geometry(3)


def test_one_site_is_left_for_aoi32_at_one_lane():
    assert first_plan().nmos_lanes == 1


def test_contacts_stay_on_the_grid():
    drawing = draw.first_clean(placer.plans(CASES / "placer_aoi23_1.cdl", "aoi23_1"))
    assert all(x % placer.GRID == 0 for x in drawing.plan.contact_x.values())
    assert drawing.check() == []


def test_off_grid_edge_fails_the_check():
    drawing = draw.draw(first_plan())
    drawing.box("contact", 1001, 1001, 1161, 1161)
    assert any("off the" in problem for problem in drawing.check())


def test_two_devices_on_one_gate_are_refused():
    devices = aoi32_devices()
    extra = placer.Device("MN5", "n", "Y", "A1", "VSS")
    with pytest.raises(LayoutError, match="at most one NMOS device per input"):
        next(placer.candidate_rows(devices + [extra], PORTS))


# placement width

def test_aoi32_fits_in_inputs_plus_two_sites():
    plan = first_plan()
    assert plan.sites == 5 + 2
    assert plan.width == 7 * template.SITE
    assert sorted(plan.tracks.values()) == list(range(1, 7))


def test_one_site_less_does_not_fit():
    plan = first_plan()
    gate_tracks = [plan.tracks[gate] for gate in plan.gates]
    output_track = plan.tracks[placer.OUTPUT]
    rules = template.kit_rules()

    at_limit = placer.Plan(list(plan.gates), plan.rows)
    assert placer.place(at_limit, plan.sites, gate_tracks, output_track, rules)
    assert at_limit.centres == plan.centres

    narrower = placer.Plan(list(plan.gates), plan.rows)
    assert not placer.place(narrower, plan.sites - 1, gate_tracks, output_track, rules)


def test_gates_keep_the_kit_spacing():
    plan = first_plan()
    rules = template.kit_rules()
    for index, (left, right) in enumerate(zip(plan.centres, plan.centres[1:]), 1):
        contacted = any(region.contact for row in plan.rows.values() for region in row.between(index))
        least = rules.gate_pitch if contacted else rules.gate_length + rules.poly_space
        assert right - left >= least


@pytest.mark.parametrize("past, sites", [(-5, 7), (0, 7), (5, 8)])
def test_width_just_past_a_site_boundary_rounds_up(past, sites):
    rules = template.kit_rules()
    edge = 7 * template.SITE - placer.side_margin(rules) + past
    assert placer.sites_for(edge, rules) == sites


def test_placement_refuses_a_row_one_grid_step_too_wide():
    plan = first_plan()
    rules = template.kit_rules()
    gate_tracks = [plan.tracks[gate] for gate in plan.gates]
    edge = plan.centres[-1] + placer.end_reach(rules)
    slack = plan.sites * template.SITE - placer.side_margin(rules) - edge
    moved = placer.Plan(list(plan.gates), plan.rows)
    assert placer.place(moved, plan.sites, gate_tracks, plan.tracks[placer.OUTPUT], rules)
    assert placer.sites_for(edge + slack, rules) == plan.sites
    assert placer.sites_for(edge + slack + placer.GRID, rules) == plan.sites + 1


# spacing self-check

def metal_probe(gap):
    """Box of another net left of the VSS rail, facing its edge."""
    rail = template.RAIL_WIDTH // 4
    return -gap - 200, -rail, -gap, rail


def poly_probe(drawing, gap):
    """Box of another net below the first gate's poly end, facing its edge."""
    gate = drawing.plan.gates[0]
    bottom = drawing.poly[gate].bbox().bottom
    centre = drawing.plan.centres[0]
    half = drawing.rules.gate_length // 2
    return centre - half, bottom - gap - 200, centre + half, bottom - gap


def test_clean_drawing_passes():
    assert clean_drawing().check() == []


@pytest.mark.parametrize("offset, clean", [(0, True), (-1, False), (-5, False)])
def test_metal_spacing_limit(offset, clean):
    drawing = clean_drawing()
    drawing.box("metal", *metal_probe(drawing.rules.metal_space + offset), PROBE)
    problems = drawing.check()
    if clean:
        assert problems == []
    else:
        assert f"Metal1 of {PROBE} is closer than {drawing.rules.metal_space} nm to VSS" in problems


@pytest.mark.parametrize("offset, clean", [(0, True), (-1, False), (-5, False)])
def test_poly_spacing_limit(offset, clean):
    drawing = clean_drawing()
    drawing.box("poly", *poly_probe(drawing, drawing.rules.poly_space + offset), PROBE)
    gate = drawing.plan.gates[0]
    problems = drawing.check()
    if clean:
        assert problems == []
    else:
        assert f"GatPoly of {gate} is closer than {drawing.rules.poly_space} nm to {PROBE}" in problems


def test_touching_metal_is_a_short():
    drawing = clean_drawing()
    drawing.box("metal", *metal_probe(0), PROBE)
    assert f"Metal1 of {PROBE} touches VSS" in drawing.check()


def test_touching_poly_is_a_short():
    drawing = clean_drawing()
    drawing.box("poly", *poly_probe(drawing, 0), PROBE)
    assert f"GatPoly of {drawing.plan.gates[0]} touches {PROBE}" in drawing.check()


def test_notch_within_one_net_is_found():
    drawing = clean_drawing()
    space = drawing.rules.metal_space
    drawing.box("metal", *metal_probe(space - 5), "VSS")
    assert f"Metal1 has a notch or gap under {space} nm" in drawing.check()


# candidate limit

def crowded(plan):
    """Copy of a plan whose second gate sits one nanometre inside Gat.b of the first."""
    rules = template.kit_rules()
    bad = copy.deepcopy(plan)
    bad.centres[1] = bad.centres[0] + rules.gate_length + rules.poly_space - 1
    return bad


def counted(plans, asked):
    for plan in plans:
        asked.append(plan)
        yield plan


def test_crowded_plan_fails_the_check():
    assert draw.draw(crowded(first_plan())).check()


def test_first_clean_stops_at_limit():
    bad = crowded(first_plan())
    asked = []
    with pytest.raises(LayoutError, match="none of 2 routed placements"):
        draw.first_clean(counted(itertools.repeat(bad), asked), limit=2)
    assert len(asked) == 2


def test_first_clean_takes_a_clean_plan_at_limit():
    good = first_plan()
    asked = []
    drawing = draw.first_clean(counted([crowded(good), good, good], asked), limit=2)
    assert drawing.plan is good
    assert len(asked) == 2


def test_first_clean_does_not_look_past_limit():
    good = first_plan()
    asked = []
    with pytest.raises(LayoutError, match="none of 1 routed placements"):
        draw.first_clean(counted([crowded(good), good], asked), limit=1)
    assert len(asked) == 1


def test_first_clean_with_no_candidates_fails():
    with pytest.raises(LayoutError, match="none of 0 routed placements"):
        draw.first_clean(iter([]), limit=2)


# opens

@pytest.fixture(scope="module")
def oai32():
    return draw.first_clean(placer.plans(CASES / "placer_oai32_1.cdl", "oai32_1"))


def test_every_net_is_one_piece_of_metal(oai32):
    pieces = {net: region.merged().count() for net, region in oai32.metal.items()}
    assert set(pieces.values()) == {1}


def test_missing_lane_wire_is_an_open(oai32):
    plan = copy.deepcopy(oai32.plan)
    plan.lanes["n"] = [wire for wire in plan.lanes["n"] if wire[:2] != ("net1", "outer")]
    assert "Metal1 of net1 is in 2 pieces" in draw.draw(plan).check()


def y_outer(plan):
    """A copy of a plan with its lanes rerouted so that a Y wire in an outer lane ends on the output strip."""
    output_x = plan.tracks[placer.OUTPUT] * template.SITE
    for kind in plan.rows:
        lanes = plan.lane_names(kind)
        segments = [(net, left, right) for net, lane, left, right in plan.lanes[kind]]
        for choice in itertools.product(lanes, repeat=len(segments)):
            wires = [(net, lane, left, right) for (net, left, right), lane in zip(segments, choice)]
            ends_on_strip = any(net == placer.OUTPUT and lane == "outer" and output_x in (left, right)
                                for net, lane, left, right in wires)
            if ends_on_strip and not placer._lanes_clash(plan, kind, wires):
                rerouted = copy.deepcopy(plan)
                rerouted.lanes[kind] = wires
                return rerouted, kind
    return None, None


def test_output_strip_reaches_an_outer_lane_that_ends_on_it():
    for plan in placer.plans(CASES / "placer_y_outer.cdl", "y_outer_1"):
        rerouted, kind = y_outer(plan)
        if rerouted is not None and not draw.draw(rerouted).check():
            break
    else:
        pytest.fail("no plan of y_outer_1 takes a Y wire in an outer lane")
    drawing = draw.draw(rerouted)
    strip = drawing.metal[placer.OUTPUT].merged()
    outer = template.geometry(rerouted.nmos_lanes).levels[kind]["outer"]
    assert strip.bbox().bottom <= outer[0] or strip.bbox().top >= outer[1]
    assert drawing.check() == []


def test_region_without_its_contact_is_reported(oai32):
    plan = copy.deepcopy(oai32.plan)
    position = next(index for index, region in enumerate(plan.rows["n"].regions)
                    if region.net == placer.OUTPUT and region.left is not None)
    region = plan.rows["n"].regions[position]
    plan.rows["n"].regions[position] = placer.Region(region.net, region.left, region.right, False)
    plan.contact_x.pop(("n", position))
    plan.lanes["n"] = [wire for wire in plan.lanes["n"]
                       if oai32.plan.contact_x[("n", position)] not in wire[2:] or wire[0] != placer.OUTPUT]
    assert "NMOS region of Y has no contact" in draw.draw(plan).check()


def test_series_node_needs_no_contact():
    drawing = clean_drawing()
    assert not any(not region.contact for region in drawing.plan.rows["n"].regions
                   if region.net == placer.SUPPLY["n"])
    assert any(not region.contact for region in drawing.plan.rows["n"].regions)
    assert drawing.check() == []


# search limits

def placements_to_first_plan(path, cell, monkeypatch):
    calls = []
    original = placer.gate_centres

    def counted_centres(*arguments):
        calls.append(1)
        return original(*arguments)

    monkeypatch.setattr(placer, "gate_centres", counted_centres)
    next(placer.plans(path, cell))
    monkeypatch.setattr(placer, "gate_centres", original)
    return len(calls)


def test_placement_limit_is_counted_not_timed(monkeypatch):
    needed = placements_to_first_plan(AOI32, "aoi32_1", monkeypatch)
    monkeypatch.setattr(placer, "PLACEMENT_LIMIT", needed)
    assert next(placer.plans(AOI32, "aoi32_1")).sites == 7
    monkeypatch.setattr(placer, "PLACEMENT_LIMIT", needed - 1)
    with pytest.raises(LayoutError, match=f"stopped after {needed - 1} gate placements"):
        next(placer.plans(AOI32, "aoi32_1"))


def test_candidate_limit_is_counted(monkeypatch):
    _, devices = placer.read_cdl(AOI32, "aoi32_1")
    tiers = placer.break_tiers(devices, PORTS)
    unbroken = len(list(placer.tier_rows(devices, tiers[0])))
    monkeypatch.setattr(placer, "CANDIDATE_LIMIT", unbroken)
    assert next(placer.plans(AOI32, "aoi32_1")).breaks == 0
    monkeypatch.setattr(placer, "CANDIDATE_LIMIT", unbroken - 1)
    with pytest.raises(LayoutError, match=f"more than {unbroken - 1} gate orders and turnings"):
        next(placer.plans(AOI32, "aoi32_1"))


def brute_fewest_breaks(devices, order):
    return min(len(row.breaks) for row in (
        placer.Row(devices[0].kind, placer.regions_of(devices[0].kind, [
            (device.source, device.drain) if flip else (device.drain, device.source)
            for device, flip in zip([next(d for d in devices if d.gate == gate) for gate in order], flips)]))
        for flips in itertools.product((False, True), repeat=len(order))))


@pytest.mark.parametrize("path, cell", [(AOI32, "aoi32_1"), (CASES / "placer_aoi222_1.cdl", "aoi222_1")])
def test_fewest_breaks_matches_every_turning(path, cell):
    _, devices = placer.read_cdl(path, cell)
    gates = sorted({device.gate for device in devices})
    for kind in "np":
        row = [device for device in devices if device.kind == kind]
        for order in itertools.islice(itertools.permutations(gates), 0, None, 7):
            assert placer.fewest_breaks(row, list(order)) == brute_fewest_breaks(row, list(order))


def test_tier_bound_never_exceeds_a_placement():
    rules = template.kit_rules()
    _, devices = placer.read_cdl(CASES / "placer_aoi222_1.cdl", "aoi222_1")
    for breaks, orders in placer.break_tiers(devices, placer.read_cdl(CASES / "placer_aoi222_1.cdl", "aoi222_1")[0]).items():
        for order, pair in itertools.islice(placer.tier_rows(devices, orders), 50):
            assert placer.tier_sites(6, breaks, rules) <= placer.least_sites(placer.Plan(order, pair), rules)


# one-input groups and stretched gates

ONE_INPUT_GROUPS = [("width_a31", 4), ("width_a41", 5)]


def one_input_drawing(cell):
    return draw.first_clean(placer.plans(CASES / f"{cell}.cdl", cell))


@pytest.fixture(scope="module")
def a41():
    return one_input_drawing("width_a41")


@pytest.mark.parametrize("cell, inputs", ONE_INPUT_GROUPS)
def test_one_input_group_fits_in_inputs_plus_two_sites(cell, inputs, tmp_path):
    drawing = one_input_drawing(cell)
    assert drawing.plan.sites <= inputs + 2
    gds = tmp_path / f"{cell}.gds"
    drawing.write(gds, cell)
    assert pin_access.check(pin_access.count(gds, cell)) == []


def test_kit_shaped_three_input_network_fits_in_five_sites(tmp_path):
    built, _ = sp.build(expr.parse_gate("!(a1*a2 + b1)"), "width_a21")
    path = tmp_path / "width_a21.cdl"
    path.write_text(network.cdl(built, 1))
    drawing = draw.first_clean(placer.plans(path, "width_a21"))
    assert drawing.plan.sites <= 5


def test_a41_needs_a_stretched_gate(a41):
    plan = a41.plan
    gate_tracks = [plan.tracks[gate] for gate in plan.gates]
    rules = template.kit_rules()
    assert placer.gate_centres(plan, gate_tracks, rules) == (plan.centres, plan.poly_x)
    assert not placer.within_reach((plan.centres, plan.poly_x), gate_tracks, rules)


def pushes(plan):
    return [contact - plan.tracks[gate] * template.SITE for gate, contact in zip(plan.gates, plan.poly_x)]


def test_pushed_contact_limit(a41, monkeypatch):
    plan = a41.plan
    gate_tracks = [plan.tracks[gate] for gate in plan.gates]
    rules = template.kit_rules()
    geometry = template.geometry(plan.nmos_lanes)
    push = max(pushes(plan))
    assert push > placer.on_strip(rules, geometry)
    for shift, fits in ((push, True), (push - placer.GRID, False)):
        narrowed = dataclasses.replace(geometry, poly_contact_shift=shift)
        monkeypatch.setattr(template, "geometry", lambda lanes=1: narrowed)
        assert (placer.gate_centres(plan, gate_tracks, rules) is not None) == fits


def test_reach_limit_of_unstretched_gates(monkeypatch):
    plan = first_plan()
    gate_tracks = [plan.tracks[gate] for gate in plan.gates]
    rules = template.kit_rules()
    reach = max(centre - track * template.SITE for centre, track in zip(plan.centres, gate_tracks))
    for limit, fits in ((reach, True), (reach - placer.GRID, False)):
        monkeypatch.setattr(placer, "TRACK_REACH", limit)
        gates = placer.gate_centres(plan, gate_tracks, rules)
        assert gates is not None and placer.within_reach(gates, gate_tracks, rules) == fits


def test_pushed_contact_has_metal_of_its_own(a41):
    plan = a41.plan
    geometry = template.geometry(plan.nmos_lanes)
    inside = placer.on_strip(template.kit_rules(), geometry)
    pushed = [gate for gate, push in zip(plan.gates, pushes(plan)) if push > inside]
    assert pushed
    for gate in plan.gates:
        track_x = plan.tracks[gate] * template.SITE
        strip = db.Region(db.Box(track_x - geometry.pin_half_width, geometry.pin_strip[0],
                                 track_x + geometry.pin_half_width, geometry.pin_strip[1]))
        assert (a41.metal[gate].merged() - strip).is_empty() == (gate not in pushed)
    assert a41.check() == []


def two_gate_plan(contacted):
    """Two devices per row, with the region between the gates contacted or a series node."""
    rows = {}
    for kind in "np":
        rail = placer.SUPPLY[kind]
        ends = [(rail, "Y"), ("Y", rail)] if contacted else [(placer.OUTPUT, "M"), ("M", rail)]
        rows[kind] = placer.Row(kind, placer.regions_of(kind, ends))
    return placer.Plan(["A", "B"], rows)


@pytest.mark.parametrize("contacted, tracks, centres, contacts", [
    (False, [1, 2], [515, 900], [505, 985]),
    (False, [1, 3], [515, 1300], [505, 1415]),
    (True, [1, 2], [515, 1025], [505, 985]),
])
def test_gate_centres_by_hand(contacted, tracks, centres, contacts):
    assert placer.gate_centres(two_gate_plan(contacted), tracks, template.kit_rules()) == (centres, contacts)


# gates with a device in one row only

NO_ARC = CASES / "placer_br5oi_no_arc.cdl"
BR5OI = CASES / "placer_br5oi_1.cdl"


def row_devices(path, cell, kind):
    return [device for device in placer.read_cdl(path, cell)[1] if device.kind == kind]


def test_regions_break_at_a_gate_without_a_device():
    regions = placer.regions_of("n", [("VSS", "net1"), None, ("net1", "Y")])
    assert regions == [placer.Region("VSS", None, 0, True), placer.Region("net1", 0, None, True),
                       placer.Region("net1", None, 2, True), placer.Region("Y", 2, None, True)]
    row = placer.Row("n", regions)
    assert row.breaks == [2]
    assert [row.has(index) for index in range(3)] == [True, False, True]


@pytest.mark.parametrize("ends, breaks", [
    ([None, ("Y", "VSS")], []),
    ([("Y", "VSS"), None], []),
    ([None, ("Y", "net1"), None, ("net1", "VSS"), None], [3]),
])
def test_a_missing_device_breaks_only_between_devices(ends, breaks):
    assert placer.Row("n", placer.regions_of("n", ends)).breaks == breaks


@pytest.mark.parametrize("order, breaks", [
    (["E", "A", "B", "D", "C"], 0),
    (["A", "B", "D", "C", "E"], 0),
    (["A", "B", "E", "D", "C"], 1),
])
def test_fewest_breaks_with_a_gate_missing_from_the_row(order, breaks):
    assert placer.fewest_breaks(row_devices(NO_ARC, "br5oi_1", "n"), order) == breaks


def test_fewest_breaks_of_a_row_with_a_missing_gate_matches_every_turning():
    devices = row_devices(NO_ARC, "br5oi_1", "n")
    by_gate = {device.gate: device for device in devices}
    for order in itertools.permutations("ABCDE"):
        present = [gate for gate in order if gate in by_gate]
        best = min(len(placer.Row("n", placer.regions_of("n", [
            None if gate not in by_gate else
            (by_gate[gate].source, by_gate[gate].drain) if flips[present.index(gate)] else
            (by_gate[gate].drain, by_gate[gate].source) for gate in order])).breaks)
            for flips in itertools.product((False, True), repeat=len(present)))
        assert placer.fewest_breaks(devices, list(order)) == best


def test_gap_beside_a_one_row_gate_is_half_a_break_by_hand():
    rules = template.kit_rules()
    # Gat.a / 2 + Cnt.f + Cnt.a + Cnt.c = 65 + 110 + 160 + 70, and half of Act.b = 105
    assert placer.end_reach(rules) == 405
    n_row = placer.Row("n", placer.regions_of("n", [("Y", "net1"), None, ("net1", "VSS")]))
    p_row = placer.Row("p", placer.regions_of("p", [("Y", "net3"), ("net3", "net4"), ("net4", "VDD")]))
    plan = placer.Plan(["A", "E", "B"], {"n": n_row, "p": p_row})
    assert placer.least_gap(plan, 1, rules) == placer.least_gap(plan, 2, rules) == 405 + 105
    assert 2 * (405 + 105) == 2 * placer.end_reach(rules) + rules.active_space


def test_one_row_gate_is_drawn_clean_with_its_poly_stopping_at_the_pad(tmp_path):
    drawing = draw.first_clean(placer.plans(NO_ARC, "br5oi_1"))
    plan = drawing.plan
    index = plan.gates.index("E")
    assert not plan.rows["n"].has(index) and plan.rows["p"].has(index)
    assert drawing.check() == []
    nmos = db.Region(db.Box(0, template.NMOS_ACTIVE[0], plan.width, template.NMOS_ACTIVE[1]))
    assert (drawing.poly["E"] & nmos).is_empty()
    assert not (drawing.poly["A"] & nmos).is_empty()
    gds = tmp_path / "br5oi_1.gds"
    drawing.write(gds, "br5oi_1")
    assert pin_access.check(pin_access.count(gds, "br5oi_1")) == []


def test_strips_beside_a_one_row_gate_stand_exactly_act_b_apart():
    drawing = draw.first_clean(placer.plans(NO_ARC, "br5oi_1"))
    band = db.Region(db.Box(0, template.NMOS_ACTIVE[0], drawing.plan.width, template.NMOS_ACTIVE[1]))
    nmos = drawing.shapes["active"].merged() & band
    assert nmos.count() == 2
    space = template.kit_rules().active_space
    assert nmos.space_check(space).is_empty()
    assert not nmos.space_check(space + placer.GRID).is_empty()


def test_tier_bound_never_exceeds_a_placement_with_a_one_row_gate():
    rules = template.kit_rules()
    ports, devices = placer.read_cdl(NO_ARC, "br5oi_1")
    for breaks, orders in placer.break_tiers(devices, ports).items():
        for order, pair in itertools.islice(placer.tier_rows(devices, orders), 50):
            assert placer.tier_sites(5, breaks, rules, True) <= placer.least_sites(placer.Plan(order, pair), rules)


@pytest.mark.parametrize("path, message", [
    (CASES / "placer_input_without_device.cdl", "input E drives no device"),
])
def test_inputs_without_devices_are_refused(path, message):
    ports, devices = placer.read_cdl(path, "br5oi_1")
    with pytest.raises(LayoutError, match=message):
        placer.checked_kinds(devices, ports)


def test_a_row_without_devices_is_refused():
    ports, devices = placer.read_cdl(NO_ARC, "br5oi_1")
    with pytest.raises(LayoutError, match="the network has no NMOS device"):
        placer.checked_kinds([device for device in devices if device.kind == "p"], ports)


# bridge nodes

def test_output_bar_blocks_the_inner_lane_only_at_the_output_strip():
    wires = [("Y", "outer", 100, 900)]
    assert placer.bar_levels("p", "Y", 100, wires, output_x=900) == {"outer"}
    assert placer.bar_levels("p", "Y", 900, wires, output_x=900) == {"inner", "outer"}
    assert placer.bar_levels("p", "VDD", 100, wires, output_x=900) == {"outer"}
    assert placer.bar_levels("n", "Y", 100, wires, ("inner",), 900) == {"inner"}


@pytest.fixture(scope="module")
def bridge_plan():
    """br5oi_1's bridge in the gate order that `layout` finds, placed at 10 sites."""
    ports, devices = placer.read_cdl(BR5OI, "br5oi_1")
    rules = template.kit_rules()
    for order, pair in placer.tier_rows(devices, [["D", "B", "E", "A", "C"]]):
        for gate_tracks in itertools.combinations(range(1, 10), 5):
            gates = placer.gate_centres(placer.Plan(list(order), pair, 2), list(gate_tracks), rules)
            if gates is None:
                continue
            for output_track in sorted(set(range(1, 10)) - set(gate_tracks)):
                plan = placer.Plan(list(order), pair, 2)
                if placer.settle(plan, 10, list(gate_tracks), gates, output_track, rules) and placer.route(plan):
                    drawing = draw.draw(plan)
                    if not drawing.check():
                        return drawing
    pytest.fail("no clean placement of the bridge in gate order D B E A C at 10 sites")


def test_bridge_nodes_reach_two_contacts_joined_by_a_lane(bridge_plan):
    plan = bridge_plan.plan
    nets = {"n": ("net1", "net2"), "p": ("net3", "net4")}
    for kind, names in nets.items():
        contacts = placer.contacts_of(plan, kind)
        for net in names:
            xs = sorted(x for other, x in contacts if other == net)
            assert len(xs) >= 2
            wired = sorted({x for other, _, left, right in plan.lanes[kind] if other == net for x in (left, right)})
            assert wired == xs
    assert bridge_plan.check() == []


def test_dangling_row_end_gets_a_contact():
    regions = placer.regions_of("n", [("net1", "net2"), ("net2", "VSS")])
    assert regions[0] == placer.Region("net1", None, 0, True)
    assert regions[1] == placer.Region("net2", 0, 1, False)


def test_network_with_a_dangling_node_is_drawn(tmp_path):
    drawing = draw.first_clean(placer.plans(CASES / "placer_aoi32_no_mn0.cdl", "aoi32_1"))
    assert drawing.check() == []
    index = drawing.plan.gates.index("A1")
    assert not drawing.plan.rows["n"].has(index) and drawing.plan.rows["p"].has(index)
