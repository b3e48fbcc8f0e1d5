import os
import re
from pathlib import Path

import pytest

from tunedgatecells.views import tables

CASES = Path(__file__).parent / "cases"
PART = CASES / "views_part_small.lib"
POWER = CASES / "views_power_small.lib"
TABLE = tables.Table((0.1, 0.3), (0.01, 0.05), ((1.0, 2.0), (3.0, 5.0)))
KIT_FALL = re.compile(r'cell_fall \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\);')


def kit_liberty(name):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / name


def flat(value):
    return tables.Table((0.01, 1.0), (0.001, 1.0), ((value, value), (value, value)))


# interpolation

@pytest.mark.parametrize("slew, load, value", [
    (0.1, 0.01, 1.0),
    (0.3, 0.05, 5.0),
    (0.1, 0.05, 2.0),
    (0.2, 0.03, (1.5 + 4.0) / 2),
    (0.15, 0.02, 0.75 * (0.75 * 1 + 0.25 * 2) + 0.25 * (0.75 * 3 + 0.25 * 5)),
    (0.5, 0.01, 5.0),
    (0.0, 0.01, 0.0),
    (0.1, 0.09, 3.0),
    (0.31, 0.05, 5.0 + 0.05 * 3.0),
])
def test_table_at(slew, load, value):
    assert TABLE.at(slew, load) == pytest.approx(value)


def test_table_at_picks_the_interval_of_a_longer_index():
    table = tables.Table((0.1, 0.2, 0.4), (0.01, 0.02), ((1.0, 1.0), (2.0, 2.0), (6.0, 6.0)))
    assert [table.at(slew, 0.01) for slew in (0.15, 0.2, 0.3, 0.5)] == pytest.approx([1.5, 2.0, 4.0, 8.0])


def test_table_with_one_point_index_fails():
    with pytest.raises(tables.TableError, match="at least two points"):
        tables.Table((0.1,), (0.01, 0.05), ((1.0, 2.0),)).at(0.1, 0.01)


# worst arc

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_larger_arc(reverse):
    slow = tables.Arc("B", "!A", "negative_unate", {"cell_fall": flat(0.4)})
    fast = tables.Arc("A", "B", "negative_unate", {"cell_fall": flat(0.3)})
    found = [fast, slow][::-1] if reverse else [fast, slow]
    assert tables.worst(found, "cell_fall", 0.1, 0.01) == (pytest.approx(0.4), slow)
    assert tables.worst(found, "cell_fall", 0.1, 0.01, pin="A") == (pytest.approx(0.3), fast)


@pytest.mark.parametrize("kind, pin", [("cell_rise", None), ("cell_fall", "C")])
def test_worst_without_a_table_fails(kind, pin):
    with pytest.raises(tables.TableError, match=f"no {kind} table"):
        tables.worst([tables.Arc("A", "", "negative_unate", {"cell_fall": flat(0.3)})], kind, 0.1, 0.01, pin=pin)


# reading

def test_part_and_library_read_alike(tmp_path):
    library = tmp_path / "small.lib"
    library.write_text("library (small) {\n" + PART.read_text() + "}\n")
    part, whole = tables.arcs(PART, "aoi21_small"), tables.arcs(library, "aoi21_small")
    assert part == whole
    assert [(arc.related_pin, arc.when) for arc in part] == [
        ("A1", "(A2 * !B)"), ("A2", "(A1 * !B)"), ("B", "(A1 * !A2)"), ("B", "(!A1 * !A2)")]
    assert part[0].tables["cell_rise"].values == ((0.12, 0.32), (0.22, 0.52))
    assert part[0].tables["cell_fall"].values == ((0.45, 0.65), (0.55, 0.95))


def test_pin_values():
    assert tables.pin_values(PART, "aoi21_small") == ({"A1": 0.002, "A2": 0.0021, "B": 0.003}, 7.5, 12.5)


@pytest.mark.parametrize("old, new, message", [
    ('"0.12, 0.32"', '"0.12"', "3 values for a 2 x 2 index"),
    ('"0.12, 0.32"', '"0.12, 0.32, 0.42"', "5 values for a 2 x 2 index"),
    ('"0.12, 0.32"', '"0.12, 0.3x"', "unparsed numbers"),
    ('values ("0.12, 0.32", \\\n                  "0.22, 0.52");', "", "lacks index_1 or values"),
    ('index_1 ("0.0966, 0.2");', "", "lacks index_1 or values"),
    ('index_2 ("0.0234, 0.1");', "", "4 values for a 2 x 1 index"),
    ("0.003;\n    }\n  }\n", "0.003;\n    }\n", "not closed"),
    ("related_pin", "related pin", "expected"),
])
def test_garbled_part_fails(tmp_path, old, new, message):
    text = PART.read_text()
    assert old in text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(tables.TableError, match=message):
        tables.arcs(garbled, "aoi21_small")


@pytest.mark.parametrize("index", ['"0.0966, 0.0966"', '"0.2, 0.0966"'])
def test_index_that_does_not_increase_fails(tmp_path, index):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(PART.read_text().replace('"0.0966, 0.2"', index, 1))
    with pytest.raises(tables.TableError):
        tables.worst(tables.arcs(garbled, "aoi21_small"), "cell_rise", 0.0966, 0.0234)


@pytest.mark.parametrize("name, output, message", [
    ("aoi21", None, "has no cell aoi21"),
    ("aoi21_small", "Z", "has 0 output pins named Z"),
])
def test_unknown_cell_or_output_fails(name, output, message):
    with pytest.raises(tables.TableError, match=message):
        tables.arcs(PART, name, output)


# tables over slew alone

def power_tables(path=POWER):
    return next(arc for arc in tables.arcs(path, "nand2_power") if arc.sense == "power").tables


def test_slew_table_reads_back():
    found = power_tables()
    assert found["rise_power"] == tables.Table((0.1, 0.3), (), ((2.0, 6.0),))
    assert found["fall_power"] == tables.Table((0.1, 0.3), (), ((7.0, 3.0),))


@pytest.mark.parametrize("kind, slew, value", [
    ("rise_power", 0.1, 2.0),
    ("rise_power", 0.3, 6.0),
    ("rise_power", 0.15, 3.0),
    ("rise_power", 0.0, 0.0),
    ("rise_power", 0.31, 6.2),
    ("fall_power", 0.1, 7.0),
    ("fall_power", 0.3, 3.0),
    ("fall_power", 0.2, 5.0),
    ("fall_power", 0.09, 7.2),
    ("fall_power", 0.5, -1.0),
])
def test_slew_table_at_ignores_the_load(kind, slew, value):
    table = power_tables()[kind]
    assert [table.at(slew, load) for load in (0.0, 0.0234, 5.0)] == pytest.approx([value] * 3)


@pytest.mark.parametrize("index, values, message", [
    ('"0.3, 0.3"', '"2.0, 6.0"', "index_1 does not rise strictly"),
    ('"0.3, 0.1"', '"2.0, 6.0"', "index_1 does not rise strictly"),
    ('"0.1"', '"2.0"', "index_1 does not rise strictly"),
    ('"0.1, 0.3"', '"2.0, 6.0, 7.0"', "3 values for a 2 x 1 index"),
])
def test_garbled_slew_table_fails(tmp_path, index, values, message):
    text = POWER.read_text()
    old = 'index_1 ("0.1, 0.3");\n          values ("2.0, 6.0");'
    assert old in text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(old, f"index_1 ({index});\n          values ({values});", 1))
    with pytest.raises(tables.TableError, match=message):
        tables.arcs(garbled, "nand2_power")


def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="is missing"):
        tables.arcs(tmp_path / "none.lib", "aoi21_small")


# against the kit

def test_kit_table_at_a_grid_point_is_its_entry():
    path = kit_liberty("sg13g2_stdcell_typ_1p20V_25C.lib")
    text = path.read_text()
    slews, loads, values = KIT_FALL.search(text, text.index("cell (sg13g2_a221oi_1)")).groups()
    assert float(slews.split(",")[1]) == 0.0966 and float(loads.split(",")[1]) == 0.0234
    row = re.findall(r'"([^"]*)"', values)[1]
    arc = tables.arcs(path, "sg13g2_a221oi_1")[0]
    assert arc.tables["cell_fall"].at(0.0966, 0.0234) == float(row.split(",")[1])
