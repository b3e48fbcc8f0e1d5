import json
from pathlib import Path

import pytest

from tunedgatecells.views import characterise, liberty, tables

CASES = Path(__file__).parent / "cases"
GRID = len(characterise.SLEWS_NS) * len(characterise.LOADS_PF)
TYPICAL = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 25.0}
SLOW = {"name": "slow", "process": "ss", "vdd": 1.08, "temp": 125.0}
FIELDS = ("delay", "transition")
KINDS = [
    ("cell_rise", "rise", "delay"),
    ("rise_transition", "rise", "transition"),
    ("cell_fall", "fall", "delay"),
    ("fall_transition", "fall", "transition"),
]
FUNCTION = "!((A1*A2)+B)"
SIDES = {"A1": ["A2&!B"], "A2": ["A1&!B"], "B": ["!A1&!A2", "A1&!A2", "!A1&A2"]}
NETLIST = "1" * 64
EDGES = ("rise", "fall")


def energy(number, edge, state, slew):
    """Energy in pJ whose digits name the pin, edge, side state and slew."""
    return round(0.1 * (number + 1) + 0.01 * (EDGES.index(edge) + 1) + 0.001 * (state + 1) + 0.0001 * (slew + 1), 6)


def figures(name="aoi21_small", corner=TYPICAL):
    """Grid figures of a three-input cell; every table holds its own numbers."""
    arcs = []
    probes = len(characterise.probe_points())
    for number, (pin, sides) in enumerate(SIDES.items()):
        arc = {"related_pin": pin, "sense": "negative_unate"}
        for offset, edge in enumerate(EDGES):
            base = 1 + 2 * (2 * number + offset)
            arc[edge] = {field: [round(base + field_number + 0.001 * index, 6) for index in range(GRID)]
                         for field_number, field in enumerate(FIELDS)}
            arc[edge]["probe_delays"] = [[base + probe] * len(sides) for probe in range(probes)]
            arc[edge]["energy_slews_ns"] = list(liberty.ENERGY_SLEWS)
            arc[edge]["state_energy"] = [
                {"when": when, "energy": [energy(number, edge, state, slew) for slew in range(len(liberty.ENERGY_SLEWS))]}
                for state, when in enumerate(sides)]
        arcs.append(arc)
    return {
        "cell": name, "netlist_sha256": NETLIST, "method_sha256": "2" * 64,
        "corner": dict(corner), "mode": "grid", "inputs": list(SIDES), "output": "Y", "arcs": arcs,
        "pins": {"A1": {"capacitance": 0.002, "rise_capacitance": 0.0019, "fall_capacitance": 0.0021},
                 "A2": {"capacitance": 0.0025, "rise_capacitance": 0.0024, "fall_capacitance": 0.0026},
                 "B": {"capacitance": 0.003, "rise_capacitance": 0.0029, "fall_capacitance": 0.0031}},
        "leakage": [{"when": "!A1&!A2&!B", "power_pw": 10.0}, {"when": "A1&A2&B", "power_pw": 30.0}],
        "leakage_mean_pw": 20.0,
        "slews_ns": list(characterise.SLEWS_NS), "loads_pf": list(characterise.LOADS_PF),
        "runs": {"transients": 1, "core_seconds": 0.1},
    }


def write_part(folder, source):
    path = folder / f"{source['cell']}.lib"
    path.write_text(liberty.part(source, 7.5, FUNCTION))
    return path


def built(root, corners):
    """Parts and characterisation files of several cells, each in the folder of its corner's name."""
    for name, corner in corners.items():
        parts, characterised = (root / "build" / "views" / kind / corner["name"] for kind in ("lib", "char"))
        parts.mkdir(parents=True, exist_ok=True)
        characterised.mkdir(parents=True, exist_ok=True)
        source = figures(name, corner)
        write_part(parts, source)
        (characterised / f"{name}.json").write_text(json.dumps(source))
    return root


def restamp(root, corner, name, netlist):
    path = root / "build" / "views" / "char" / corner / f"{name}.json"
    path.write_text(json.dumps(json.loads(path.read_text()) | {"netlist_sha256": netlist}))


# cell part

@pytest.mark.parametrize("kind, edge, field", KINDS)
def test_part_reads_back(tmp_path, kind, edge, field):
    source = figures()
    found = tables.arcs(write_part(tmp_path, source), "aoi21_small")
    chosen = [arc for arc in found if arc.sense == "negative_unate"]
    assert [arc.related_pin for arc in chosen] == ["A1", "A2", "B"]
    for arc, expected in zip(chosen, source["arcs"]):
        table = arc.tables[kind]
        assert (table.slews, table.loads) == (characterise.SLEWS_NS, characterise.LOADS_PF)
        assert [value for row in table.values for value in row] == expected[edge][field]


@pytest.mark.parametrize("reverse", [False, True])
def test_part_power_reads_back_by_state(tmp_path, reverse):
    source = figures()
    if reverse:
        for arc in source["arcs"]:
            arc["fall"]["state_energy"].reverse()
    found = [arc for arc in tables.arcs(write_part(tmp_path, source), "aoi21_small") if arc.sense == "power"]
    slews = range(len(liberty.ENERGY_SLEWS))
    expected = [(pin, when, tuple(energy(number, "rise", state, slew) for slew in slews),
                 tuple(energy(number, "fall", state, slew) for slew in slews))
                for number, (pin, sides) in enumerate(SIDES.items()) for state, when in enumerate(sides)]
    assert [(arc.related_pin, arc.when, *(arc.tables[kind].values[0] for kind in tables.POWER_KINDS))
            for arc in found] == expected
    for arc in found:
        for kind in tables.POWER_KINDS:
            assert (arc.tables[kind].slews, arc.tables[kind].loads) == (liberty.ENERGY_SLEWS, ())


def test_energy_slews_are_the_probes_at_the_smallest_load():
    assert liberty.ENERGY_SLEWS == (characterise.SLEWS_NS[0], characterise.SLEWS_NS[-1])


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("slews", [
    [0.0186, 2.5075],
    [0.0185, 2.5074],
    [2.5074, 0.0186],
    [0.0966],
    [0.0186, 0.0966, 2.5074],
])
def test_part_refuses_energy_at_other_slews(edge, slews):
    source = figures()
    source["arcs"][2][edge]["energy_slews_ns"] = slews
    with pytest.raises(liberty.LibertyError, match="energy of B was taken at other slews"):
        liberty.part(source, 7.5, FUNCTION)


@pytest.mark.parametrize("state", [0, 2])
def test_part_refuses_a_state_with_a_rising_energy_only(state):
    source = figures()
    del source["arcs"][2]["fall"]["state_energy"][state]
    with pytest.raises(liberty.LibertyError, match=f"state {SIDES['B'][state]} of B has a rising energy only"):
        liberty.part(source, 7.5, FUNCTION)


def test_part_refuses_a_state_with_a_falling_energy_only():
    source = figures()
    del source["arcs"][2]["rise"]["state_energy"][1]
    with pytest.raises(liberty.LibertyError):
        liberty.part(source, 7.5, FUNCTION)


@pytest.mark.parametrize("size", [1, 3])
def test_part_refuses_a_state_energy_of_the_wrong_size(size):
    source = figures()
    source["arcs"][2]["fall"]["state_energy"][1]["energy"] = [0.1, 0.2, 0.3][:size]
    with pytest.raises(liberty.LibertyError):
        liberty.part(source, 7.5, FUNCTION)


def test_part_pins_area_and_leakage(tmp_path):
    path = write_part(tmp_path, figures())
    assert tables.pin_values(path, "aoi21_small") == ({"A1": 0.002, "A2": 0.0025, "B": 0.003}, 7.5, 20.0)
    output = tables.cell_group(tables.read_library(path), "aoi21_small").children("pin")[0]
    assert (output.arguments[0], output.attribute("function")) == ("Y", FUNCTION)


@pytest.mark.parametrize("mode", ["point", None])
def test_part_refuses_figures_off_the_grid(mode):
    source = figures()
    source["mode"] = mode
    with pytest.raises(liberty.LibertyError, match="needs the full grid"):
        liberty.part(source, 7.5, FUNCTION)


@pytest.mark.parametrize("size", [GRID - 1, GRID + 1])
@pytest.mark.parametrize("edge, field", [("rise", "delay"), ("fall", "transition")])
def test_table_of_the_wrong_size_fails(size, edge, field):
    source = figures()
    values = source["arcs"][1][edge][field]
    source["arcs"][1][edge][field] = (values * 2)[:size]
    with pytest.raises(liberty.LibertyError, match=f"{size} values, the grid has {GRID}"):
        liberty.part(source, 7.5, FUNCTION)


# library of a corner

@pytest.mark.parametrize("given", [["aoi21_b", "aoi21_a"], ["aoi21_a", "aoi21_b"]])
def test_join_orders_cells_by_name(tmp_path, given):
    root = built(tmp_path, {"aoi21_b": TYPICAL, "aoi21_a": TYPICAL})
    library = tables.read_library(liberty.join("typ", given, root))
    assert [cell.arguments[0] for cell in library.children("cell")] == ["aoi21_a", "aoi21_b"]


def test_join_header_thresholds(tmp_path):
    root = built(tmp_path, {"aoi21_a": TYPICAL})
    target = liberty.join("typ", ["aoi21_a"], root)
    assert target.read_text().startswith("/* Generated by")
    library = tables.read_library(target)
    expected = {"input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
                "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
                "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
                "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
                "nom_voltage": "1.2", "nom_temperature": "25"}
    assert {name: library.attribute(name) for name in expected} == expected


@pytest.mark.parametrize("removed, message", [
    ("build/views/lib/typ/aoi21_b.lib", "aoi21_b.lib is missing"),
    ("build/views/char/typ/aoi21_a.json", "aoi21_a.json is missing"),
])
def test_join_without_a_file_fails(tmp_path, removed, message):
    root = built(tmp_path, {"aoi21_a": TYPICAL, "aoi21_b": TYPICAL})
    (root / removed).unlink()
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.join("typ", ["aoi21_a", "aoi21_b"], root)
    assert not (root / "build" / "views" / "lib" / "tunedgatecells_typ.lib").exists()


@pytest.mark.parametrize("odd", ["aoi21_a", "aoi21_b"])
@pytest.mark.parametrize("change", [{"temp": 125.0}, {"vdd": 1.08}, {"process": "ss"}])
def test_join_refuses_mixed_corner_conditions(tmp_path, odd, change):
    corners = {"aoi21_a": TYPICAL, "aoi21_b": TYPICAL} | {odd: TYPICAL | change}
    root = built(tmp_path, corners)
    with pytest.raises(liberty.LibertyError, match="was characterised at"):
        liberty.join("typ", ["aoi21_a", "aoi21_b"], root)


@pytest.mark.parametrize("joined", ["typ", "slow"])
def test_join_at_each_corner_of_one_netlist(tmp_path, joined):
    root = built(tmp_path, {"aoi21_a": TYPICAL, "aoi21_b": TYPICAL})
    built(root, {"aoi21_a": SLOW, "aoi21_b": SLOW})
    library = tables.read_library(liberty.join(joined, ["aoi21_a", "aoi21_b"], root))
    assert library.arguments[0] == f"tunedgatecells_{joined}"


@pytest.mark.parametrize("joined", ["typ", "slow"])
@pytest.mark.parametrize("odd", ["typ", "slow"])
def test_join_refuses_figures_of_two_netlists(tmp_path, joined, odd):
    root = built(tmp_path, {"aoi21_a": TYPICAL, "aoi21_b": TYPICAL})
    built(root, {"aoi21_a": SLOW, "aoi21_b": SLOW})
    restamp(root, odd, "aoi21_b", NETLIST[:-1] + "2")
    with pytest.raises(liberty.LibertyError, match="figures of aoi21_b come from different netlists"):
        liberty.join(joined, ["aoi21_a", "aoi21_b"], root)
    assert not (root / "build" / "views" / "lib" / f"tunedgatecells_{joined}.lib").exists()


def test_join_of_no_cell_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no cell to join"):
        liberty.join("typ", [], tmp_path)


def test_join_with_garbled_figures_fails(tmp_path):
    root = built(tmp_path, {"aoi21_a": TYPICAL})
    (root / "build" / "views" / "char" / "typ" / "aoi21_a.json").write_text('{"cell": "aoi21_a", ')
    with pytest.raises(liberty.LibertyError, match="is garbled"):
        liberty.join("typ", ["aoi21_a"], root)


def test_join_with_figures_lacking_the_corner_fails(tmp_path):
    root = built(tmp_path, {"aoi21_a": TYPICAL})
    (root / "build" / "views" / "char" / "typ" / "aoi21_a.json").write_text('{"cell": "aoi21_a"}')
    with pytest.raises(liberty.LibertyError):
        liberty.join("typ", ["aoi21_a"], root)


def test_write_part_with_figures_lacking_fields_fails(tmp_path):
    source = {"cells/aoi21_small.toml": 'expression = "!(a1*a2 + b)"\n',
              "build/layout/aoi21_small.lef": (CASES / "views_size.lef").read_text(),
              "build/views/char/typ/aoi21_small.json": '{"cell": "aoi21_small", "mode": "grid"}'}
    for name, text in source.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    with pytest.raises(liberty.LibertyError):
        liberty.write_part("aoi21_small", "typ", tmp_path)


# stored figures

def stored(folder):
    netlist = folder / "aoi21_small.spice"
    netlist.write_text(".subckt aoi21_small A1 A2 B Y VDD VSS\n.ends\n")
    path = folder / "aoi21_small.json"
    path.write_text(json.dumps(figures() | {"netlist_sha256": characterise.digest(netlist),
                                            "method_sha256": characterise.digest(characterise.__file__)}))
    return path, netlist


def test_figures_of_the_same_netlist_and_method_are_reusable(tmp_path):
    assert characterise.reusable(*stored(tmp_path)) is True


def without_key(path, key):
    source = json.loads(path.read_text())
    del source[key]
    path.write_text(json.dumps(source))


CHANGES = {
    "changed netlist": lambda path, netlist: netlist.write_text(netlist.read_text() + " "),
    "missing netlist": lambda path, netlist: netlist.unlink(),
    "other method": lambda path, netlist: path.write_text(
        json.dumps(json.loads(path.read_text()) | {"method_sha256": "2" * 64})),
    "garbled figures": lambda path, netlist: path.write_text(path.read_text()[:-1]),
    "figures not an object": lambda path, netlist: path.write_text("[]"),
    "figures without a netlist hash": lambda path, netlist: without_key(path, "netlist_sha256"),
    "missing figures": lambda path, netlist: path.unlink(),
}


@pytest.mark.parametrize("change", CHANGES)
def test_figures_are_not_reusable(tmp_path, change):
    path, netlist = stored(tmp_path)
    CHANGES[change](path, netlist)
    assert characterise.reusable(path, netlist) is False


# area

def test_area_of_reads_the_size():
    assert liberty.area_of(CASES / "views_size.lef") == pytest.approx(3.36 * 3.78)


@pytest.mark.parametrize("path, message", [
    (CASES / "views_no_size.lef", "has no SIZE statement"),
    (CASES / "views_none.lef", "is missing"),
])
def test_area_of_without_a_size_fails(path, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.area_of(path)


def test_area_of_garbled_size_fails(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text((CASES / "views_size.lef").read_text().replace("SIZE 3.36 BY", "SIZE 3..36 BY"))
    with pytest.raises(liberty.LibertyError):
        liberty.area_of(lef)
