import pytest

from tunedgatecells import library


def test_agreeing_lists_pass():
    assert library.judge({"aoi32_1"}, {"aoi32_1"}, {"oai32_1"}) == []


def test_source_neither_signed_off_nor_pending():
    assert library.judge({"aoi32_1", "aoi33_1"}, {"aoi32_1"}, set()) == [
        "aoi33_1 has cells/aoi33_1.toml but is neither in the sign-off [library] cells "
        "nor pending as library:cell:aoi33_1"
    ]


def test_network_of_a_pending_cell_may_stand_before_it_is_drawn():
    assert library.judge({"aoi32_1", "bd5oi_1"}, {"aoi32_1"}, {"bd5oi_1", "nand5_1"}) == []


def test_signed_off_cell_without_source():
    assert library.judge({"aoi32_1"}, {"aoi32_1", "oai32_1"}, set()) == [
        "oai32_1 is signed off but has no cells/oai32_1.toml"
    ]


def test_signed_off_cell_still_pending():
    assert library.judge({"aoi32_1"}, {"aoi32_1"}, {"aoi32_1"}) == [
        "aoi32_1 is signed off but signoff/pending still says library:cell:aoi32_1"
    ]


def test_cell_list_for_make(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tunedgatecells.toml").write_text('[library]\ncells = ["oai32_1", "aoi32_1"]\n')
    assert library.main(["--cells"]) == 0
    assert capsys.readouterr().out == "aoi32_1 oai32_1\n"
    assert library.main(["--cell"]) == 2
    (tmp_path / "signoff" / "tunedgatecells.toml").write_text("[library\n")
    assert library.main(["--cells"]) == 2
    assert "cannot read [library] cells" in capsys.readouterr().err


def test_pending_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("tunedgatecells:routed  no block yet\n\nlibrary:cell:oai32_1  not drawn yet\n")
    assert library.pending_cells(pending) == {"oai32_1"}


def test_scratch_source_is_found(tmp_path):
    (tmp_path / "aoi33_1.toml").write_text('expression = "!(a1*a2*a3 + b1*b2*b3)"\n')
    assert library.sources(tmp_path) == {"aoi33_1"}


@pytest.mark.parametrize("text", ["[library\ncells = 1", "name = 'x'\n", "[library]\ncells = 'aoi32_1'\n"])
def test_garbled_config_fails(tmp_path, text):
    config = tmp_path / "config.toml"
    config.write_text(text)
    with pytest.raises(ValueError):
        library.signed_off(config)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(ValueError):
        library.pending_cells(tmp_path / "pending")
