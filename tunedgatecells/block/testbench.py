"""Vectors, Python model and Icarus runs of peakfind, for the RTL and for a routed netlist."""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tunedgatecells.expr import InputError

WIDTH = 12
COUNT = 16
TOP = (1 << WIDTH) - 1
SEED = 16
RANDOM_VECTORS = 2000
ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "peakfind.v"
TESTBENCH = ROOT / "rtl" / "peakfind_tb.v"
OUTPUT_LINE = re.compile(r"[0-9a-f]{3} [0-9a-f] [0-9a-f]{3} [0-9a-f]")
KIT_MODELS = ("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")


class SimulationError(InputError):
    """A simulation that could not run or whose output cannot be read."""


@dataclass(frozen=True)
class Vector:
    reset_n: int
    samples: tuple[int, ...]


def peak_and_index(samples) -> tuple[int, int]:
    peak = max(samples)
    return peak, samples.index(peak)


def model(vectors: list[Vector]) -> list[tuple[int, int, int, int]]:
    """Peak and index read before each rising edge, after the asynchronous reset, and again after the edge."""
    held = (0,) * COUNT
    outputs = (0, 0)
    expected = []
    for vector in vectors:
        if not vector.reset_n:
            held, outputs = (0,) * COUNT, (0, 0)
        before = outputs
        if vector.reset_n:
            outputs = peak_and_index(held)
            held = vector.samples
        expected.append((*before, *outputs))
    return expected


def hand_cases() -> list[tuple[str, list[Vector]]]:
    run = lambda *rows: [Vector(1, tuple(row)) for row in rows]
    ramp = tuple(range(100, 100 + COUNT))
    cases = [
        ("reset", [Vector(0, (0,) * COUNT)] * 2),
        ("all samples equal", run((1234,) * COUNT)),
        ("peak at index 0", run((4000,) + (17,) * (COUNT - 1))),
        ("peak at index 15", run((17,) * (COUNT - 1) + (4000,))),
        ("two equal peaks at both ends", run((3000,) + (5,) * (COUNT - 2) + (3000,))),
        ("all zeros", run((0,) * COUNT)),
        ("all 4095", run((TOP,) * COUNT)),
        ("peak changes on consecutive cycles",
         run(*[tuple(TOP if place == step else step for place in range(COUNT)) for step in range(COUNT)])),
        ("rising and falling ramps", run(ramp, ramp[::-1])),
        ("one bit apart at every weight",
         run(*[tuple((1 << bit) if place == bit else (1 << bit) - 1 for place in range(COUNT)) for bit in range(WIDTH)])),
        ("reset in the middle of a run",
         run((10,) * 15 + (2000,), (3000,) + (1,) * 15)
         + [Vector(0, (TOP,) * COUNT)]
         + run((7,) * 8 + (9,) + (7,) * 7, (5,) * COUNT)),
    ]
    return cases


def random_vectors(count: int = RANDOM_VECTORS, seed: int = SEED) -> list[Vector]:
    """Fixed-seed samples; one vector in four draws from a narrow range so that ties are common."""
    generator = random.Random(seed)
    vectors = []
    for _ in range(count):
        if generator.random() < 0.25:
            base = generator.randrange(TOP - 3)
            samples = tuple(base + generator.randrange(4) for _ in range(COUNT))
        else:
            samples = tuple(generator.randrange(TOP + 1) for _ in range(COUNT))
        vectors.append(Vector(1, samples))
    return vectors


def all_vectors(count: int = RANDOM_VECTORS, seed: int = SEED) -> list[Vector]:
    vectors = [Vector(0, (0,) * COUNT)]
    for _, case in hand_cases():
        vectors += case
    vectors += random_vectors(count, seed)
    vectors.append(Vector(1, (0,) * COUNT))
    return vectors


def vector_line(vector: Vector) -> str:
    if vector.reset_n not in (0, 1) or len(vector.samples) != COUNT or not all(0 <= s <= TOP for s in vector.samples):
        raise InputError(f"not a peakfind vector: {vector}")
    return f"{vector.reset_n:01x}" + "".join(f"{sample:03x}" for sample in reversed(vector.samples))


def read_outputs(path: Path, count: int) -> list[tuple[int, int, int, int]]:
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"cannot read the simulation output {path}: {error}") from None
    if len(lines) != count:
        raise SimulationError(f"{path}: {len(lines)} output lines for {count} vectors")
    outputs = []
    for number, line in enumerate(lines, start=1):
        if OUTPUT_LINE.fullmatch(line) is None:
            raise SimulationError(f"{path}:{number}: unknown or garbled output: {line!r}")
        outputs.append(tuple(int(word, 16) for word in line.split()))
    return outputs


def mismatches(vectors: list[Vector], outputs: list[tuple[int, int, int, int]]) -> list[str]:
    expected = model(vectors)
    if len(outputs) != len(expected):
        raise SimulationError(f"{len(outputs)} outputs for {len(expected)} vectors")
    found = []
    for step, (want, got) in enumerate(zip(expected, outputs)):
        for when, place in (("before", 0), ("after", 2)):
            if want[place:place + 2] != got[place:place + 2]:
                found.append(f"vector {step}, {when} the edge: peak {got[place]} index {got[place + 1]}, "
                             f"model peak {want[place]} index {want[place + 1]}")
    return found


def simulate(sources: list[Path], vectors: list[Vector], folder: Path) -> list[tuple[int, int, int, int]]:
    """Icarus on the testbench and SOURCES; the outputs after each vector."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise SimulationError(f"missing Verilog: {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    vector_file, output_file, program = folder / "vectors.hex", folder / "outputs.txt", folder / "peakfind.vvp"
    vector_file.write_text("".join(vector_line(vector) + "\n" for vector in vectors))
    output_file.unlink(missing_ok=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "peakfind_tb", "-o", str(program),
                                  str(TESTBENCH), *map(str, sources)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise SimulationError(f"iverilog failed: {compile_run.stderr.strip()[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(program), f"+vectors={vector_file}", f"+count={len(vectors)}",
                          f"+output={output_file}"], capture_output=True, text=True)
    if run.returncode != 0 or f"{len(vectors)} vectors applied" not in run.stdout:
        raise SimulationError(f"vvp failed: {(run.stdout + run.stderr).strip()[-2000:]}")
    return read_outputs(output_file, len(vectors))


def netlist_sources(netlist: Path, models: Path, pdk_root: Path) -> list[Path]:
    return [netlist, *(pdk_root / "ihp-sg13g2" / name for name in KIT_MODELS), *sorted(Path(models).glob("*.v"))]


def check(sources: list[Path], folder: Path, count: int = RANDOM_VECTORS) -> tuple[int, list[str]]:
    vectors = all_vectors(count)
    return len(vectors), mismatches(vectors, simulate(sources, vectors, folder))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tunedgatecells.block.testbench",
                                     description="Run peakfind's testbench on the RTL or on a routed netlist "
                                                 "against the Python model.")
    parser.add_argument("--netlist", type=Path, help="a gate-level netlist instead of the RTL")
    parser.add_argument("--models", type=Path, default=Path("build/views/verilog"), help="our cells' Verilog models")
    parser.add_argument("--folder", type=Path, default=Path("build/blocks/peakfind/testbench/rtl"))
    parser.add_argument("--count", type=int, default=RANDOM_VECTORS, help="random vectors after the hand-made ones")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise SimulationError("PDK_ROOT is not set")
            sources = netlist_sources(arguments.netlist, arguments.models, Path(pdk_root))
        else:
            sources = [RTL]
        applied, found = check(sources, arguments.folder, arguments.count)
    except InputError as error:
        print(f"testbench: FAIL: {error}", file=sys.stderr)
        return 2
    what = arguments.netlist or RTL
    print(f"testbench: {what}: {applied} vectors, {len(found)} mismatches")
    for line in found[:10]:
        print(f"testbench: {line}")
    print(f"testbench: {'PASS' if not found else 'FAIL'}")
    return 0 if not found else 1


if __name__ == "__main__":
    sys.exit(main())
