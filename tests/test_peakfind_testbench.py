import shutil
import subprocess
from pathlib import Path

import pytest

from tunedgatecells.block import testbench
from tunedgatecells.block.testbench import COUNT, TOP, SimulationError, Vector

ROOT = Path(__file__).resolve().parents[1]


def run(*rows):
    return [Vector(1, tuple(row)) for row in rows]


# model

@pytest.mark.parametrize("samples, expected", [
    ((5,) * COUNT, (5, 0)),
    ((9,) + (1,) * 14 + (9,), (9, 0)),
    ((1,) * 15 + (9,), (9, 15)),
    ((1,) * 7 + (TOP,) * 2 + (1,) * 7, (TOP, 7)),
])
def test_peak_and_lowest_index(samples, expected):
    assert testbench.peak_and_index(samples) == expected


def test_model_registers_twice_and_resets_at_once():
    vectors = run((3,) * COUNT, (1,) * 15 + (8,)) + [Vector(0, (7,) * COUNT)] + run((2,) * COUNT, (4,) * COUNT)
    assert testbench.model(vectors) == [(0, 0, 0, 0), (0, 0, 3, 0), (0, 0, 0, 0), (0, 0, 0, 0), (0, 0, 2, 0)]
    assert testbench.model(run((3,) * COUNT, (5,) * COUNT, (6,) * COUNT) + [Vector(0, (7,) * COUNT)])[-1] == (0, 0, 0, 0)
    assert testbench.model(run((3,) * COUNT, (5,) * COUNT, (6,) * COUNT))[-1] == (3, 0, 5, 0)


def test_vectors_are_fixed_and_cover_the_hand_cases():
    first, second = testbench.all_vectors(50), testbench.all_vectors(50)
    assert first == second and first != testbench.all_vectors(50, seed=17)
    names = [name for name, _ in testbench.hand_cases()]
    for name in ("all samples equal", "peak at index 0", "peak at index 15", "two equal peaks at both ends",
                 "all zeros", "all 4095", "peak changes on consecutive cycles", "reset in the middle of a run"):
        assert name in names
    assert Vector(0, (TOP,) * COUNT) in dict(testbench.hand_cases())["reset in the middle of a run"][1:-1]


def test_vector_line_and_its_limits():
    line = testbench.vector_line(Vector(1, tuple(range(COUNT))))
    assert len(line) == 49 and line.startswith("100f00e") and line.endswith("000")
    for bad in (Vector(2, (0,) * COUNT), Vector(1, (TOP + 1,) + (0,) * 15), Vector(1, (0,) * 15)):
        with pytest.raises(testbench.InputError):
            testbench.vector_line(bad)


# outputs

def test_outputs_read_and_compared(tmp_path):
    vectors = run((1,) * 15 + (9,), (2,) * COUNT)
    path = tmp_path / "outputs.txt"
    path.write_text("000 0 000 0\n000 0 009 f\n")
    outputs = testbench.read_outputs(path, 2)
    assert outputs == [(0, 0, 0, 0), (0, 0, 9, 15)] and testbench.mismatches(vectors, outputs) == []
    path.write_text("000 0 000 0\n001 0 009 e\n")
    assert testbench.mismatches(vectors, testbench.read_outputs(path, 2)) == [
        "vector 1, before the edge: peak 1 index 0, model peak 0 index 0",
        "vector 1, after the edge: peak 9 index 14, model peak 9 index 15"]


@pytest.mark.parametrize("text", ["000 0 000 0\nxxx x 009 f\n", "000 0 000 0\n000 0 0x9 f\n", "000 0 000 0\n000 0 0X9 f\n",
                                  "000 0 000 0\n", "000 0 000 0\n000 0 009\n", "000 0 000 0\n000 0 009 f 1\n",
                                  "000 0 000 0\n000 0 0009 f\n", "000 0 000 0\n000 0 00g f\n", "000 0 000 0\n000 0 009 F\n"])
def test_unknown_short_or_garbled_outputs_fail(tmp_path, text):
    path = tmp_path / "outputs.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        testbench.read_outputs(path, 2)


def test_missing_outputs_or_sources_fail(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        testbench.read_outputs(tmp_path / "none.txt", 1)
    with pytest.raises(SimulationError, match="missing Verilog"):
        testbench.simulate([tmp_path / "none.v"], testbench.all_vectors(1), tmp_path / "run")


# Icarus

def test_rtl_matches_the_model(tmp_path, capsys):
    applied, found = testbench.check([testbench.RTL], tmp_path / "rtl")
    with capsys.disabled():
        print(f"\npeakfind testbench: {applied} vectors on rtl/peakfind.v, {len(found)} mismatches")
    assert applied == len(testbench.all_vectors()) and found == []


def test_ties_to_the_highest_index_are_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "peakfind_highest_index.patch")],
                   cwd=tmp_path, check=True, capture_output=True)
    applied, found = testbench.check([tmp_path / "rtl" / "peakfind.v"], tmp_path / "run", count=20)
    assert found and "index 15, model peak 1234 index 0" in "\n".join(found)


def test_a_reset_on_the_clock_edge_only_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "peakfind_synchronous_reset.patch")],
                   cwd=tmp_path, check=True, capture_output=True)
    with pytest.raises(SimulationError, match="1: unknown or garbled output: 'xxx x 000 0'"):
        testbench.check([tmp_path / "rtl" / "peakfind.v"], tmp_path / "run", count=20)


def test_a_testbench_that_stops_early_fails(tmp_path):
    broken = tmp_path / "peakfind.v"
    samples = "".join(f", input [11:0] sample_{number}" for number in range(COUNT))
    broken.write_text(f"module peakfind (input clk, input rst_n{samples}, output [11:0] peak, output [3:0] index);\n"
                      "  initial #30 $finish;\nendmodule\n")
    with pytest.raises(SimulationError, match="vvp failed"):
        testbench.check([broken], tmp_path / "run", count=5)
