import copy
import itertools
from pathlib import Path

import pytest

from tunedgatecells.layout import draw, placer, template
from tunedgatecells.layout.gdsread import LayoutError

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
    assert placer.chains(aoi32_devices("n"), ["A3", "A2", "A1", "B1", "B2"]) == [
        ["VSS", "net2", "net1", "Y", "net3", "VSS"]
    ]


def test_no_chain_when_order_breaks_the_row():
    assert placer.chains(aoi32_devices("n"), ["A1", "B1", "A2", "A3", "B2"]) == []


def test_candidate_rows_are_euler_paths_in_both_rows():
    devices = aoi32_devices()
    rows = list(placer.candidate_rows(devices, PORTS))
    assert rows

    for order, pair in rows:
        for kind, row in pair.items():
            by_gate = {device.gate: device for device in devices if device.kind == kind}
            assert len(row.nets) == len(order) + 1
            for gate, left, right in zip(order, row.nets, row.nets[1:]):
                assert {left, right} == {by_gate[gate].drain, by_gate[gate].source}


def test_candidate_rows_keep_a_and_b_groups_together():
    # The NMOS row of aoi32_1 is a closed loop through VSS, so a group may wrap around the row ends.
    for order, pair in placer.candidate_rows(aoi32_devices(), PORTS):
        groups = [gate[0] for gate in order]
        changes = sum(first != second for first, second in zip(groups, groups[1:] + groups[:1]))
        assert changes == 2, order


def test_no_common_euler_path_is_refused():
    with pytest.raises(LayoutError, match="diffusion breaks"):
        next(placer.plans(CASES / "placer_aoi222_1.cdl", "aoi222_1"))


def test_internal_inverter_is_refused():
    with pytest.raises(LayoutError, match="net3 is not an input port"):
        next(placer.plans(CASES / "placer_internal_inverter.cdl", "x_1"))


def test_unroutable_rows_name_the_lanes():
    with pytest.raises(LayoutError, match="none routes on the Metal1 lanes"):
        next(placer.plans(CASES / "placer_oai32_1.cdl", "oai32_1"))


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
    with pytest.raises(LayoutError, match="one NMOS device per input"):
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
        shared = plan.rows["n"].contacts[index] or plan.rows["p"].contacts[index]
        least = rules.gate_pitch if shared else rules.gate_length + rules.poly_space
        assert right - left >= least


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
