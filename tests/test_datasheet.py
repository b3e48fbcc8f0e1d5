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


# writing

OWN, KIT = "build/views/char/typ/aoi32_1.json", "build/views/char/typ/sg13g2_a221oi_1.json"
NET, PINS, LEF = "build/net/aoi32_1.json", "build/layout/aoi32_1.pins.json", "build/layout/aoi32_1.lef"
INPUTS = {
    NET: '{"transistors": 10}',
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
