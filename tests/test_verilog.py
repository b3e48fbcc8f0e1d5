import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tunedgatecells import expr
from tunedgatecells.views import tables, verilog

CASES = Path(__file__).parent / "cases"
PART = CASES / "views_part_small.lib"
AOI32 = "!(a1*a2*a3 + b1*b2)"
INPUTS = ["A1", "A2", "A3", "B1", "B2"]

TESTBENCH = """`timescale 1ns/1ps
module bench;
  reg [4:0] vector;
  wire Y;
  integer index;
  aoi32_1 dut (.Y(Y), .A1(vector[0]), .A2(vector[1]), .A3(vector[2]), .B1(vector[3]), .B2(vector[4]));
  initial begin
    for (index = 0; index < 32; index = index + 1) begin
      vector = index;
      #1 $display("%0d %b", index, Y);
    end
    $finish;
  end
endmodule
"""


def simulate(model, folder, flags=()):
    """Y of the model for every input vector, by Icarus Verilog."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text(TESTBENCH)
    compiled = folder / "bench.vvp"
    subprocess.run(["iverilog", *flags, "-o", str(compiled), str(folder / "bench.v"), str(folder / "model.v")],
                   check=True, capture_output=True, text=True, timeout=30)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, timeout=30)

    table = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\d+) ([01xz])", line.strip())
        if match:
            table[int(match.group(1))] = match.group(2)
    assert sorted(table) == list(range(32)), result.stdout
    return table


def expected():
    table = {}
    for index in range(32):
        a1, a2, a3, b1, b2 = ((index >> bit) & 1 for bit in range(5))
        table[index] = "0" if (a1 and a2 and a3) or (b1 and b2) else "1"
    return table


def swap_in_assign(model, first, second):
    lines = []
    for line in model.splitlines(keepends=True):
        if line.lstrip().startswith("assign"):
            line = re.sub(rf"\b({first}|{second})\b", lambda match: second if match.group(1) == first else first, line)
        lines.append(line)
    return "".join(lines)


# model

def test_model_ports():
    text = verilog.model("aoi32_1", AOI32)
    assert "module aoi32_1 (Y, A1, A2, A3, B1, B2);" in text
    assert re.findall(r"^\s*input (\w+);", text, re.M) == INPUTS


def test_model_matches_truth_table(tmp_path):
    assert simulate(verilog.model("aoi32_1", AOI32), tmp_path) == expected()


def test_swapped_inputs_change_the_table(tmp_path):
    model = verilog.model("aoi32_1", AOI32)
    swapped = swap_in_assign(model, "A1", "B1")
    assert swapped != model
    assert simulate(swapped, tmp_path) != expected()


def test_expected_table_has_both_levels():
    assert sorted(set(expected().values())) == ["0", "1"]
    assert list(expected().values()).count("0") == 4 + 8 - 1


# cell source

def project(root, source):
    (root / "cells").mkdir()
    shutil.copy(source, root / "cells" / "aoi32_1.toml")
    return root


def test_write_from_cell_source(tmp_path):
    root = project(tmp_path, Path(__file__).parent.parent / "cells" / "aoi32_1.toml")
    target = verilog.write("aoi32_1", root)
    assert target == root / "build" / "views" / "verilog" / "aoi32_1.v"
    assert target.read_text() == verilog.model("aoi32_1", AOI32)


@pytest.mark.parametrize("name", ["verilog_no_expression.toml", "cell_garbled.toml"])
def test_unusable_cell_source_is_refused(tmp_path, name):
    root = project(tmp_path, CASES / name)
    with pytest.raises(expr.InputError, match="cannot read the expression of aoi32_1"):
        verilog.write("aoi32_1", root)
    assert not (root / "build" / "views" / "verilog" / "aoi32_1.v").exists()


def test_missing_cell_source_is_refused(tmp_path):
    with pytest.raises(expr.InputError, match="cannot read the expression"):
        verilog.write("aoi32_1", tmp_path)


# path delays

def flat_arcs(rise, fall):
    def flat(value):
        return tables.Table((0.01, 1.0), (0.001, 1.0), ((value, value), (value, value)))
    return [tables.Arc(pin, "", "negative_unate", {"cell_rise": flat(rise), "cell_fall": flat(fall)}) for pin in INPUTS]


def test_specify_gives_rise_then_fall():
    assert verilog.specify(["A1", "A2"], tables.arcs(PART, "aoi21_small")) == [
        "  specify", "    (A1 => Y) = (0.120, 0.450);", "    (A2 => Y) = (0.130, 0.140);", "  endspecify"]


@pytest.mark.parametrize("reverse", [False, True])
def test_specify_takes_the_slower_arc_of_a_pin(reverse):
    arcs = [arc for arc in tables.arcs(PART, "aoi21_small") if arc.related_pin == "B"]
    assert len(arcs) == 2
    assert verilog.specify(["B"], arcs[::-1] if reverse else arcs)[1] == "    (B => Y) = (0.250, 0.300);"


@pytest.mark.parametrize("flags", [(), ("-gspecify",)])
def test_model_with_path_delays_matches_truth_table(tmp_path, flags):
    assert simulate(verilog.model("aoi32_1", AOI32, flat_arcs(0.8, 0.9)), tmp_path, flags) == expected()


@pytest.mark.parametrize("rise, fall, late", [(1.1, 0.9, "1"), (0.9, 1.1, "0")])
def test_delay_past_the_vector_step_shows_on_its_own_edge(tmp_path, rise, fall, late):
    table = simulate(verilog.model("aoi32_1", AOI32, flat_arcs(rise, fall)), tmp_path, ("-gspecify",))
    assert {expected()[index] for index in table if table[index] != expected()[index]} == {late}


def test_write_with_liberty(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "aoi21_small.toml").write_text('expression = "!(a1*a2 + b)"\n')
    text = verilog.write("aoi21_small", tmp_path, PART).read_text()
    assert "    (B => Y) = (0.250, 0.300);\n  endspecify\nendmodule\n" in text


@pytest.mark.parametrize("name, expression, liberty, message", [
    ("aoi21_small", "!(a1*a2 + b)", CASES / "views_none.lib", "views_none.lib is missing"),
    ("aoi21_small", "!(a1*a2 + b + c)", PART, "no cell_rise table from C"),
    ("aoi32_1", AOI32, PART, "has no cell aoi32_1"),
])
def test_write_without_usable_liberty_fails(tmp_path, name, expression, liberty, message):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{name}.toml").write_text(f'expression = "{expression}"\n')
    with pytest.raises(tables.TableError, match=message):
        verilog.write(name, tmp_path, liberty)
    assert not (tmp_path / "build" / "views" / "verilog" / f"{name}.v").exists()
