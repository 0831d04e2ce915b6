import pytest

from gomsa import cli, sizes


def test_placeholder_file_loads_and_says_so():
    data = sizes.load("specs/placeholders.toml")
    assert data["status"] == "placeholder"
    assert "pair" in data
    assert "caparray" not in data  # the plan sizes it


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="not found"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('kit = "sky130"\n[pair\nw = 5\n')
    with pytest.raises(sizes.SizesError, match="not valid TOML"):
        sizes.load(path)


def test_missing_cell_table_fails():
    with pytest.raises(sizes.SizesError, match=r"no \[ota\] table"):
        sizes.cell_table({"kit": "sky130"}, "ota")


def test_cli_refuses_unknown_cell(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["layout", "mdac"])
    assert stop.value.code == 2
    assert "unknown cell mdac" in capsys.readouterr().err


def test_cli_refuses_a_layout_it_cannot_draw(tmp_path, capsys):
    assert cli.main(["layout", "--out", str(tmp_path), "ota"]) == 1
    assert "ota has no layout generator yet" in capsys.readouterr().err


def test_cli_reports_bad_sizes_file(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text('kit = "sky130"\n')
    assert cli.main(["netlist", "--sizes", str(path), "--out", str(tmp_path), "pair"]) == 1
    assert "no [pair] table" in capsys.readouterr().err
