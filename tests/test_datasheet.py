import json
import os
import re
from pathlib import Path

import pytest

from tunedgatecells import kit
from tunedgatecells.views import characterise, datasheet, tables
from tunedgatecells.views.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
POINT = CASES / "views_figures_point.json"
KIT_FALL = re.compile(r'cell_fall \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\);')
SOURCE = 'expression = "!(a1*a2*a3 + b1*b2)"\nstyle = "sp"\ndrive = 1\ngenerator = "klayout"\n'


def kit_liberty_folder():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


# kit Liberty of a corner

@pytest.mark.parametrize("corner, name", [
    ({"process": "tt", "vdd": 1.2, "temp": 25.0}, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ({"process": "ss", "vdd": 1.08, "temp": 125.0}, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ({"process": "ff", "vdd": 1.32, "temp": -40.0}, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
])
def test_kit_liberty_names_the_file(corner, name):
    path = datasheet.kit_liberty(corner)
    assert path == kit_liberty_folder() / name and path.exists()


@pytest.mark.parametrize("process", ["sf", "fs"])
def test_kit_liberty_of_an_unknown_process_fails(process):
    with pytest.raises(datasheet.DatasheetError, match=f"no Liberty for process {process}"):
        datasheet.kit_liberty({"process": process, "vdd": 1.2, "temp": 25.0})


def test_kit_liberty_at_a_voltage_without_a_file_fails():
    with pytest.raises(tables.TableError, match="sg13g2_stdcell_typ_1p10V_25C.lib is missing"):
        datasheet.liberty_figures(datasheet.kit_liberty({"process": "tt", "vdd": 1.1, "temp": 25.0}), "sg13g2_a221oi_1")


# stack depth

@pytest.mark.parametrize("function, pull_down, pull_up", [
    ("!((A1*A2)+(B1*B2)+C1)", 2, 3),
    ("!((A1*A2*A3)+(B1*B2))", 3, 2),
    ("!((A1+A2)*B1)", 2, 2),
    ("!(A)", 1, 1),
])
def test_depth(function, pull_down, pull_up):
    tree = kit.parse_function(function)[1]
    assert (datasheet.depth(tree, "and"), datasheet.depth(tree, "or")) == (pull_down, pull_up)


def test_depth_of_an_exclusive_or_fails():
    with pytest.raises(datasheet.DatasheetError, match="no series/parallel reading of a xor term"):
        datasheet.depth(kit.parse_function("!(A^B)")[1], "and")


def test_kit_stack_heights():
    assert datasheet.stack_heights("sg13g2_a221oi_1") == (5, "2 / 3")


def test_stack_heights_of_an_unknown_kit_cell_fail():
    with pytest.raises(datasheet.DatasheetError, match="not a combinational kit cell"):
        datasheet.stack_heights("sg13g2_nocell_1")


# bench figures

@pytest.mark.parametrize("reverse", [False, True])
def test_bench_timing_picks_the_slowest_arc(reverse):
    figures = json.loads(POINT.read_text())
    if reverse:
        figures["arcs"].reverse()
    assert datasheet.bench_timing(figures) == {
        "rise": {"delay": 0.30, "delay_pin": "A", "slew": 0.40, "slew_pin": "B"},
        "fall": {"delay": 0.15, "delay_pin": "B", "slew": 0.50, "slew_pin": "A"},
    }


def test_bench_timing_reads_the_reference_point_of_a_grid():
    size = len(characterise.SLEWS_NS) * len(characterise.LOADS_PF)
    edge = {"delay": [float(index) for index in range(size)], "transition": [100.0 - index for index in range(size)]}
    figures = {"mode": "grid", "slews_ns": list(characterise.SLEWS_NS), "loads_pf": list(characterise.LOADS_PF),
               "arcs": [{"related_pin": "A", "rise": edge, "fall": edge}]}
    # the reference point is row 2, column 2 of the grid
    assert datasheet.bench_timing(figures)["rise"] == {"delay": 8.0, "delay_pin": "A", "slew": 92.0, "slew_pin": "A"}


ENERGY_SLEWS = (characterise.SLEWS_NS[0], characterise.SLEWS_NS[-1])
# 78 ps above the first energy slew at 1 pJ/ns
ABOVE = characterise.REFERENCE[0] - ENERGY_SLEWS[0]


def state_energy(start, count):
    """Side states whose energy rises by 1 pJ/ns over the energy slews, from start, start + 0.001, ..."""
    span = ENERGY_SLEWS[1] - ENERGY_SLEWS[0]
    return [{"when": f"S{index}", "energy": [start + 0.001 * index, start + 0.001 * index + span]} for index in range(count)]


def energy_arc(pin, rise, fall, count):
    return {"related_pin": pin,
            "rise": {"energy_slews_ns": list(ENERGY_SLEWS), "state_energy": state_energy(rise, count)},
            "fall": {"energy_slews_ns": list(ENERGY_SLEWS), "state_energy": state_energy(fall, count)}}


def test_bench_energy_of_point_figures():
    assert datasheet.bench_energy(json.loads(POINT.read_text())) == pytest.approx((0.003 + 0.0035) / 2 * 1e3)


@pytest.mark.parametrize("reverse", [False, True])
def test_bench_energy_is_a_mean_over_inputs_of_a_mean_over_states(reverse):
    arcs = [energy_arc("A", 0.010, 0.020, 1), energy_arc("B", 0.001, 0.004, 3)]
    if reverse:
        arcs.reverse()
        for arc in arcs:
            for edge in datasheet.EDGES:
                arc[edge]["state_energy"].reverse()
    inputs = [(0.010 + 0.020) / 2 + ABOVE, (0.001 + 0.002 + 0.003 + 0.004 + 0.005 + 0.006) / 6 + ABOVE]
    assert datasheet.bench_energy({"arcs": arcs}) == pytest.approx(sum(inputs) / 2 * 1e3)


def test_kit_liberty_figures_take_the_worst_table_entry():
    path = kit_liberty_folder() / "sg13g2_stdcell_typ_1p20V_25C.lib"
    text = path.read_text()
    start = text.index("cell (sg13g2_a221oi_1)")
    entries = []
    for group in text[start:text.index("\n  cell (", start)].split("timing () {")[1:]:
        slews, loads, values = KIT_FALL.search(group).groups()
        assert float(slews.split(",")[1]) == 0.0966 and float(loads.split(",")[1]) == 0.0234
        row = re.findall(r'"([^"]*)"', values)[1]
        entries.append((float(row.split(",")[1]), re.search(r'related_pin : "(\w+)"', group)[1]))
    assert len(entries) == 22
    figures = datasheet.liberty_figures(path, "sg13g2_a221oi_1")["timing"]["fall"]
    assert (figures["delay"], figures["delay_pin"]) == max(entries)


# kit bench against kit Liberty

def agreeing(bench):
    """Kit Liberty figures equal to those of the bench."""
    timing = datasheet.bench_timing(bench)
    return {"timing": {edge: {kind: timing[edge][kind] for kind in ("delay", "slew")} for edge in datasheet.EDGES},
            "capacitance": datasheet.bench_capacitance(bench), "leakage": bench["leakage_mean_pw"],
            "energy": datasheet.bench_energy(bench)}


FIGURES = [
    ("rise delay", ("timing", "rise", "delay"), "share"),
    ("rise slew", ("timing", "rise", "slew"), "share"),
    ("fall delay", ("timing", "fall", "delay"), "share"),
    ("fall slew", ("timing", "fall", "slew"), "share"),
    ("mean input capacitance", ("capacitance",), "share"),
    ("mean leakage", ("leakage",), "factor"),
    ("internal energy", ("energy",), "factor"),
]
BOUNDS = {"share": "more than 25% apart", "factor": "more than a factor of 1.35"}
# bench over Liberty, and whether it is too far
RATIOS = {
    "share": [(1.24, False), (1.26, True), (0.76, False), (0.74, True)],
    "factor": [(1.34, False), (1.36, True), (1 / 1.34, False), (1 / 1.36, True)],
}


def scale(figures, keys, ratio):
    *path, last = keys
    for key in path:
        figures = figures[key]
    figures[last] = figures[last] / ratio


def test_a_bench_equal_to_the_liberty_agrees():
    bench = json.loads(POINT.read_text())
    assert datasheet.disagreements("typ", bench, agreeing(bench)) == []


@pytest.mark.parametrize("label, keys, bound, ratio, far", [
    (label, keys, bound, ratio, far) for label, keys, bound in FIGURES for ratio, far in RATIOS[bound]])
def test_disagreement_bounds(label, keys, bound, ratio, far):
    bench = json.loads(POINT.read_text())
    liberty = agreeing(bench)
    scale(liberty, keys, ratio)
    wrong = datasheet.disagreements("typ", bench, liberty)
    if far:
        assert len(wrong) == 1 and wrong[0].startswith(f"typ {label}: ") and wrong[0].endswith(BOUNDS[bound])
    else:
        assert wrong == []


def timed(rise, fall):
    """The point figures with their slowest rise and fall delay set."""
    bench = json.loads(POINT.read_text())
    bench["arcs"][0]["rise"]["delay"], bench["arcs"][0]["fall"]["delay"] = [rise], [fall]
    bench["arcs"][1]["rise"]["delay"], bench["arcs"][1]["fall"]["delay"] = [0.1], [0.1]
    return bench


@pytest.mark.parametrize("bench_delays, liberty_delays", [((0.339, 0.179), (0.179, 0.339)), ((0.179, 0.339), (0.339, 0.179))])
def test_a_swapped_rise_and_fall_disagrees(bench_delays, liberty_delays):
    bench = timed(*bench_delays)
    liberty = agreeing(timed(*liberty_delays))
    assert datasheet.disagreements("typ", bench, liberty) == [
        f"typ rise delay: {bench_delays[0]:.4g} against {liberty_delays[0]:.4g}, more than 25% apart",
        f"typ fall delay: {bench_delays[1]:.4g} against {liberty_delays[1]:.4g}, more than 25% apart",
    ]


def set_energy(bench, value):
    for arc in bench["arcs"]:
        for edge in datasheet.EDGES:
            for entry in arc[edge]["state_energy"]:
                entry["energy"] = [value]


def set_capacitance(bench, value):
    for pin in bench["pins"].values():
        pin["capacitance"] = value


@pytest.mark.parametrize("label, change", [
    ("mean leakage", lambda bench, liberty: bench.update(leakage_mean_pw=0.0)),
    ("mean leakage", lambda bench, liberty: bench.update(leakage_mean_pw=-25.0)),
    ("mean input capacitance", lambda bench, liberty: set_capacitance(bench, 0.0)),
    ("internal energy", lambda bench, liberty: set_energy(bench, -0.003)),
    ("internal energy", lambda bench, liberty: liberty.update(energy=0.0)),
    ("rise slew", lambda bench, liberty: liberty["timing"]["rise"].update(slew=-0.4)),
    ("fall delay", lambda bench, liberty: liberty["timing"]["fall"].update(delay=-0.15)),
])
def test_a_figure_that_is_not_positive_disagrees(label, change):
    bench = json.loads(POINT.read_text())
    liberty = agreeing(bench)
    change(bench, liberty)
    wrong = datasheet.disagreements("typ", bench, liberty)
    assert len(wrong) == 1 and wrong[0].startswith(f"typ {label}: ") and wrong[0].endswith("not both positive")


# writing

OWN, KIT = "build/views/char/typ/aoi32_1.json", "build/views/char/typ/sg13g2_a221oi_1.json"
NET, PINS, LEF = "build/net/aoi32_1.json", "build/layout/aoi32_1.pins.json", "build/layout/aoi32_1.lef"
DRAWN = "build/layout/aoi32_1.generator.json"
INPUTS = {
    NET: '{"transistors": 10}',
    DRAWN: '{"generator": "klayout", "configured": "klayout"}',
    PINS: '{"pins": {"A1": {"count": 3}, "Y": {"count": 5}}}',
    LEF: (CASES / "views_size.lef").read_text(),
}
GARBLED = '{"cell": "aoi32_1", '


def project(root, source, files):
    """A project folder with cells/aoi32_1.toml and the given build files."""
    for name, text in {"cells/aoi32_1.toml": source, **files}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def without(name):
    return {key: text for key, text in INPUTS.items() if key != name}


@pytest.mark.parametrize("files, error, message", [
    (INPUTS, datasheet.DatasheetError, "char/typ/aoi32_1.json is missing"),
    (INPUTS | {OWN: GARBLED}, datasheet.DatasheetError, "char/typ/aoi32_1.json is garbled"),
    (INPUTS | {OWN: POINT.read_text()}, datasheet.DatasheetError, "sg13g2_a221oi_1.json is missing"),
    (INPUTS | {OWN: POINT.read_text(), KIT: GARBLED}, datasheet.DatasheetError, "sg13g2_a221oi_1.json is garbled"),
    (without(NET), datasheet.DatasheetError, "net/aoi32_1.json is missing"),
    (without(PINS), datasheet.DatasheetError, "aoi32_1.pins.json is missing"),
    (without(DRAWN), datasheet.DatasheetError, "aoi32_1.generator.json is missing"),
    (INPUTS | {DRAWN: GARBLED}, datasheet.DatasheetError, "aoi32_1.generator.json is garbled"),
    (INPUTS | {DRAWN: '{"generator": "klayout"}'}, datasheet.DatasheetError, "names no generator and configured"),
    (without(LEF), LibertyError, "aoi32_1.lef is missing"),
])
def test_write_without_an_input_fails(tmp_path, files, error, message):
    root = project(tmp_path, SOURCE + 'kit_cell = "sg13g2_a221oi_1"\n', files)
    with pytest.raises(error, match=message):
        datasheet.write("aoi32_1", ["typ"], root)
    assert not (root / "build" / "views" / "datasheets").exists()


def test_write_with_figures_lacking_the_corner_fails(tmp_path):
    files = INPUTS | {OWN: '{"cell": "aoi32_1", "mode": "grid"}', KIT: POINT.read_text()}
    root = project(tmp_path, SOURCE + 'kit_cell = "sg13g2_a221oi_1"\n', files)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write("aoi32_1", ["typ"], root)


@pytest.mark.parametrize("source, message", [
    (SOURCE, "names no kit_cell"),
    (SOURCE + "kit_cell = ", "cannot read"),
])
def test_write_with_an_unusable_cell_source_fails(tmp_path, source, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.write("aoi32_1", ["typ"], project(tmp_path, source, INPUTS))


def kit_bench(liberty, rise_delay=None):
    """Point figures of the kit cell whose figures are those of its Liberty."""
    timing = liberty["timing"]
    edges = {edge: {"delay": [timing[edge]["delay"]], "transition": [timing[edge]["slew"]], "probe_delays": [[0.1]],
                    "energy_slews_ns": [characterise.REFERENCE[0]],
                    "state_energy": [{"when": "1", "energy": [liberty["energy"] / 1e3]}]} for edge in datasheet.EDGES}
    if rise_delay is not None:
        edges["rise"]["delay"] = [rise_delay]
    capacitance = liberty["capacitance"] / 1e3
    return json.loads(POINT.read_text()) | {
        "cell": "sg13g2_a221oi_1", "inputs": ["A1"], "arcs": [{"related_pin": "A1", "sense": "negative_unate", **edges}],
        "pins": {"A1": {"capacitance": capacitance, "rise_capacitance": capacitance, "fall_capacitance": capacitance}},
        "leakage_mean_pw": liberty["leakage"]}


@pytest.mark.parametrize("rise_delay", [None, 0.179])
def test_write_refuses_a_kit_bench_that_disagrees_with_the_kit_liberty(tmp_path, rise_delay):
    liberty = datasheet.liberty_figures(kit_liberty_folder() / "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_a221oi_1")
    files = INPUTS | {NET: '{"transistors": 10, "stack_height": {"pull-down": 3, "pull-up": 2}}',
                      PINS: '{"pins": {"A": {"count": 3}, "B": {"count": 4}, "Y": {"count": 5}}}',
                      OWN: POINT.read_text(), KIT: json.dumps(kit_bench(liberty, rise_delay))}
    root = project(tmp_path, SOURCE + 'kit_cell = "sg13g2_a221oi_1"\n', files)
    if rise_delay is None:
        assert "| typ | rise delay (ps) |" in datasheet.write("aoi32_1", ["typ"], root).read_text()
    else:
        with pytest.raises(datasheet.DatasheetError, match="disagrees with the kit's Liberty on sg13g2_a221oi_1: typ rise delay"):
            datasheet.write("aoi32_1", ["typ"], root)
        assert not (root / "build" / "views" / "datasheets").exists()


@pytest.mark.parametrize("record, drawn_by", [
    ({"generator": "klayout", "configured": "klayout"}, "klayout"),
    ({"generator": "lclayout", "configured": "klayout"}, "lclayout generator, standing in for the klayout"),
])
def test_page_names_the_generator_that_drew_the_cell(record, drawn_by):
    assert datasheet.drawn_by({"drawn": record}) == drawn_by


# sp form of a cell of another style

BR5OI_SOURCE = {"expression": "!(a*b + a*e*d + c*d + c*e*b)", "kit_cell": "sg13g2_a221oi_1"}


def test_sp_form_of_br5oi_runs_net_in_a_folder_of_its_own(tmp_path):
    # by hand: a*(b + d*e) + c*(d + b*e) has 8 literals, 16 transistors; the pull-down's longest chain is A-D-E,
    # and the pull-up (A || B-(D || E)) in series with (C || D-(B || E)) has four in series
    report = datasheet.sp_form("br5oi_1", BR5OI_SOURCE, tmp_path)
    assert report["cell"] == "br5oi_spform_1" and report["style"] == "sp"
    assert report["transistors"] == 16 and report["stack_height"] == {"pull-down": 3, "pull-up": 4}
    assert not (tmp_path / "cells").exists()
    assert (tmp_path / "build" / "views" / "spform" / "br5oi_1" / "cells" / "br5oi_spform_1.toml").exists()


@pytest.mark.parametrize("expression, message", [
    ("!(a*b + c)", "exited with 2: tunedgatecells net: the kit already has this function at drive 1: sg13g2_a21oi_1"),
    ("!(a*b + + c)", "exited with 2: tunedgatecells net: garbled expression"),
])
def test_sp_form_that_net_refuses_fails(tmp_path, expression, message):
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.sp_form("test_1", {**BR5OI_SOURCE, "expression": expression}, tmp_path)
