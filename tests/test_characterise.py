import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tunedgatecells.views import characterise, states, tables
from tunedgatecells.views.characterise import CharacteriseError, Measure, Point

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIBERTY = ROOT / "views" / "lib" / "tunedgatecells_typ.lib"
EXTRACTED = ROOT / "build" / "extracted" / "aoi32_1.spice"


def kit_models():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_ngspice(deck, folder):
    (folder / ".spiceinit").write_text((kit_models() / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"PDK": "ihp-sg13g2", "HOME": str(folder)})
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


# side-state picking

@pytest.mark.parametrize("delays, expected", [([0.1, 0.2], 1), ([0.2, 0.1], 0), ([0.3, 0.3], 0), ([0.1, 0.3, 0.2], 1)])
def test_slowest_state(delays, expected):
    assert characterise.slowest(delays) == expected


@pytest.mark.parametrize("per_point, expected", [
    ([[1, 2, 3], [1, 2, 3], [1, 2, 3]], [2]),
    ([[3, 2, 1], [1, 2, 3], [1, 2, 3]], [0, 2]),
    ([[1, 3, 2], [1, 3, 2], [1, 2, 3]], [1, 2]),
    ([[1, 3, 2], [1, 3, 2], [3, 2, 1]], [0, 1]),
])
def test_every_state_slowest_at_some_probe_gets_the_grid(per_point, expected):
    assert characterise.slowest_states(per_point) == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        characterise.slowest([])


@pytest.mark.parametrize("order", [0, 1])
def test_pointwise_worst_takes_the_slower_state_at_each_point(order):
    first = [{"delay": 1.0, "state": "first"}, {"delay": 2.0, "state": "first"}]
    second = [{"delay": 1.5, "state": "second"}, {"delay": 1.8, "state": "second"}]
    pair = [first, second] if order == 0 else [second, first]
    assert [entry["state"] for entry in characterise.pointwise_worst(pair)] == ["second", "first"]


def test_pointwise_worst_of_unequal_tables_fails():
    with pytest.raises(CharacteriseError, match="unequal"):
        characterise.pointwise_worst([[{"delay": 1.0}], [{"delay": 1.0}, {"delay": 2.0}]])


# ngspice output

def test_results_are_read_in_case_order():
    text = "noise\nresult 1 3 4\nresult 0 1 2\n"
    assert characterise.parse_results(text, 2, "result", "here") == [[1.0, 2.0], [3.0, 4.0]]


@pytest.mark.parametrize("text, message", [
    ("result 0 1 2\n", "no result for case 1"),
    ("result 0 1 2\nresult 1 1 x\n", "unparsed"),
    ("result 0 1 2\nresult 0 1 2\nresult 1 1 2\n", "unexpected"),
    ("result 0 1 2\nresult 2 1 2\n", "unexpected"),
    ("", "no result for case 0"),
])
def test_garbled_ngspice_output_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_results(text, 2, "result", "here")


def aoi32_task(rising=True, cases=None):
    cell = states.own_cell("aoi32_1", ROOT)
    state = cell.sensitizing("A1")[0]
    corner = characterise.Corner("typ", "tt", 1.2, 25)
    return characterise.Task("A1-test", cell, EXTRACTED, ("Y", "A1", "A2", "A3", "B1", "B2", "VDD", "VSS"), corner, "A1",
                             rising, cases or [(state, Point(0.0186, 0.001))])


def result_line(delay=5e-11, slew=4e-11, settled=0.0):
    return f"result 0 {delay:g} {slew:g} -1e-15 -4e-15 {settled:g}\n"


def test_measures_of_a_falling_output():
    [measure] = characterise.measures(aoi32_task(), result_line(), "here")
    assert measure.delay == pytest.approx(0.05) and measure.slew == pytest.approx(0.04)


def test_an_output_that_never_crosses_fails():
    with pytest.raises(CharacteriseError, match="delay was not measured"):
        characterise.measures(aoi32_task(), result_line(delay=1e30), "here")


@pytest.mark.parametrize("settled, fails", [(0.0, False), (0.023, False), (0.025, True), (1.2, True)])
def test_an_output_that_does_not_settle_fails(settled, fails):
    if fails:
        with pytest.raises(CharacteriseError, match="not settled"):
            characterise.measures(aoi32_task(), result_line(settled=settled), "here")
    else:
        characterise.measures(aoi32_task(), result_line(settled=settled), "here")


def test_input_edge_sets_output_edge_in_the_deck():
    rising = characterise.deck(aoi32_task(rising=True))
    falling = characterise.deck(aoi32_task(rising=False))
    assert re.search(r"trig v\(a1\) val=0.6 rise=1 targ v\(y\) val=0.6 fall=1", rising)
    assert re.search(r"trig v\(a1\) val=0.6 fall=1 targ v\(y\) val=0.6 rise=1", falling)
    assert "val=0.96 fall=1 targ v(y) val=0.24 fall=1" in rising
    assert "val=0.24 rise=1 targ v(y) val=0.96 rise=1" in falling


def test_energy_takes_the_load_out_of_a_rising_output_only():
    measure = Measure(0.1, 0.1, -30e-15, 0.0, 1.2, 2.0)
    point = Point(0.0186, 0.01)
    rising_output = characterise.internal_energy(aoi32_task(rising=False), point, measure, 0.0, 0.0)
    falling_output = characterise.internal_energy(aoi32_task(rising=True), point, measure, 0.0, 0.0)
    assert falling_output == pytest.approx(1.2 * 30e-15)
    assert rising_output == pytest.approx(1.2 * 30e-15 - 0.01e-12 * 1.2 ** 2)


@pytest.mark.parametrize("start, end", [(-1e-9, -1e-7), (-1e-7, -1e-9)])
def test_energy_takes_leakage_before_and_after_the_input_midpoint(start, end):
    measure = Measure(0.1, 0.1, -30e-15, 0.0, 0.0, 2.0)
    point = Point(0.0186, 0.01)
    middle = (characterise.START_NS + characterise.ramp_ns(0.0186) / 2) * 1e-9
    expected = 1.2 * (30e-15 + start * middle + end * (2e-9 - middle))
    assert characterise.internal_energy(aoi32_task(rising=True), point, measure, start, end) == pytest.approx(expected)


def test_state_vectors_set_the_switching_pin():
    cell = states.own_cell("aoi32_1", ROOT)
    state = {"A2": 1, "A3": 1, "B1": 0, "B2": 1}
    assert characterise.vector(cell, state, "A1", 0) == 0b10110
    assert characterise.vector(cell, state, "A1", 1) == 0b10111


# inputs

def test_unknown_corner_fails():
    with pytest.raises(CharacteriseError, match="corner nokit is not in"):
        characterise.corners(["nokit"], ROOT / characterise.LIMITS)


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("[[corner]\nname = typ\n")
    with pytest.raises(CharacteriseError, match="cannot read the corners"):
        characterise.corners(["typ"], tmp_path / "limits.toml")


def test_corners_come_from_the_specification():
    typical, slow = characterise.corners(["typ", "slow"], ROOT / characterise.LIMITS)
    assert (typical.model, typical.vdd, typical.temp) == ("mos_tt", 1.2, 25)
    assert (slow.model, slow.vdd, slow.temp) == ("mos_ss", 1.08, 125)


def project(root, netlist=None):
    (root / "cells").mkdir()
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "cells" / "aoi32_1.toml", root / "cells")
    shutil.copy(ROOT / characterise.LIMITS, root / "signoff")
    if netlist is not None:
        (root / "build" / "extracted").mkdir(parents=True)
        shutil.copy(netlist, root / "build" / "extracted" / "aoi32_1.spice")
    return root


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract"):
        characterise.characterise("aoi32_1", ["typ"], jobs=1, root=project(tmp_path))


def test_a_stuck_output_fails_in_ngspice(tmp_path):
    kit_models()
    root = project(tmp_path, CASES / "characterise_stuck_aoi32_1.spice")
    with pytest.raises(CharacteriseError, match="was not measured"):
        characterise.characterise("aoi32_1", ["typ"], jobs=2, root=root, mode="point")


# against a second simulation and a hand calculation

def test_liberty_against_a_hand_written_deck(tmp_path):
    assert EXTRACTED.exists(), "run `make extract` first"
    deck = (CASES / "aoi32_1_hand_arc.sp").read_text().replace("../../build/extracted/aoi32_1.spice", str(EXTRACTED))
    output = run_ngspice(deck, tmp_path)
    found = {name: float(value) * 1e9 for name, value in re.findall(r"^(\w+_\w+_\d)\s+=\s+(\S+)", output, re.M)}
    assert len(found) == 12, output[-2000:]

    arcs = [arc for arc in tables.arcs(LIBERTY, "aoi32_1") if arc.related_pin == "A1" and arc.sense != "power"]
    assert len(arcs) == 1
    slew, load = 0.3294, 0.039
    assert (slew, load) not in [(point.slew, point.load) for point in characterise.probe_points()]
    for edge in ("rise", "fall"):
        slowest = max((1, 2, 3), key=lambda state: found[f"{edge}_delay_{state}"])
        delay = arcs[0].tables[f"cell_{edge}"].at(slew, load)
        transition = arcs[0].tables[f"{edge}_transition"].at(slew, load)
        assert delay == pytest.approx(found[f"{edge}_delay_{slowest}"], rel=0.02), edge
        assert transition == pytest.approx(found[f"{edge}_slew_{slowest}"], rel=0.02), edge


def metres(text):
    scale = {"u": 1e-6, "n": 1e-9}[text[-1]]
    return float(text[:-1]) * scale


def oxide_capacitance(models, device):
    text = (models / "models" / "sg13g2_moslv_parm.lib").read_text()
    match = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{device}_toxo'", text)
    assert match, f"no toxo for {device}"
    return 3.9 * 8.854e-12 / float(match.group(1))


def test_pin_capacitance_against_gate_area():
    models = kit_models()
    area = {"nmos": 0.0, "pmos": 0.0}
    for line in (ROOT / "cells" / "aoi32_1.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("M") and words[2] == "A1":
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            width, length = (metres(sizes[key]) for key in ("w", "l"))
            area["nmos" if "nmos" in words[5] else "pmos"] += width * length
    assert area["nmos"] > 0 and area["pmos"] > 0
    hand = sum(oxide_capacitance(models, device) * area[device] for device in area) * 1e12
    capacitances, _, _ = tables.pin_values(LIBERTY, "aoi32_1")
    assert 1 / 1.5 < capacitances["A1"] / hand < 1.5


def test_two_characterisations_of_one_cell_at_once(tmp_path):
    kit_models()
    netlist = ROOT / "build" / "extracted" / "sg13g2_a221oi_1.spice"
    assert netlist.exists(), "run `make extract` first"
    root = project(tmp_path)
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copy(netlist, root / "build" / "extracted")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(characterise.characterise, "sg13g2_a221oi_1", ["typ"], jobs=1, root=root,
                            runs=root / "build" / "views" / "runs" / f"for-{asker}", mode="point")
                for asker in ("first", "second")]
        results = [run.result() for run in runs]
    stored = characterise.load(root / "build" / "views" / "char" / "typ" / "sg13g2_a221oi_1.json")
    assert stored["arcs"] == results[0]["typ"]["arcs"] == results[1]["typ"]["arcs"]
    assert characterise.reusable(root / "build" / "views" / "char" / "typ" / "sg13g2_a221oi_1.json",
                                 root / "build" / "extracted" / "sg13g2_a221oi_1.spice")


def test_an_input_named_d_is_measured(tmp_path):
    kit_models()
    root = project(tmp_path)
    (root / "cells" / "nand_cd_1.toml").write_text(
        'expression = "!(c*d)"\nstyle = "sp"\ndrive = 1\ngenerator = "klayout"\nkit_cell = "sg13g2_nand2_1"\n')
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "characterise_nand_cd_1.spice", root / "build" / "extracted" / "nand_cd_1.spice")
    figures = characterise.characterise("nand_cd_1", ["typ"], jobs=2, root=root, mode="point")["typ"]
    delays = {arc["related_pin"]: arc["fall"]["delay"][0] for arc in figures["arcs"]}
    assert sorted(delays) == ["C", "D"]
    assert all(0 < delay < 1 for delay in delays.values())
