from pathlib import Path

import pytest

from tunedgatecells import network
from tunedgatecells.expr import InputError
from tunedgatecells.styles import compare

ROOT = Path(__file__).resolve().parents[1]


def test_committed_table_equals_a_fresh_one():
    assert (ROOT / compare.OUTPUT).read_text() == compare.table(compare.rows())


def test_rows_of_br5oi():
    assert compare.rows() == [
        ("sp", 16, 0, 3, 4, "series/parallel", "series/parallel"),
        ("bridge", 10, 0, 3, 3, "planar bridge", "planar bridge"),
        ("bdd", 22, 2, 4, 4, "planar bridge", "planar bridge"),
    ]


def test_a_failing_network_stops_the_table(monkeypatch, tmp_path, capsys):
    broken = network.load_network(ROOT / "tests" / "cases" / "aoi32_1_missing_switch.json")
    monkeypatch.setattr(compare, "STYLES", (("sp", lambda gate, cell: (broken, {})),))
    with pytest.raises(InputError, match="fails its check"):
        compare.rows("!(a1*a2*a3 + b1*b2)")
    output = tmp_path / "table.rst"
    assert compare.main(["--output", str(output)]) == 2
    assert not output.exists() and "fails its check" in capsys.readouterr().err


def test_a_garbled_function_stops_the_table():
    with pytest.raises(InputError, match="garbled expression"):
        compare.rows("!(a*b + ")
