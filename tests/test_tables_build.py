from pathlib import Path

import numpy as np
import pytest

from gomsa import cli, tables
from gomsa.tables import grid, sweep
from gomsa.tables.table import FIGURES, TableError, read_csv

CASES = Path(__file__).parent / "cases" / "tables"

TINY = {
    "LENGTHS_UM": (0.5, 1.0),
    "GATE": grid.Segment(0.6, 1.2, 0.3),
    "DRAIN_SEGMENTS": (grid.Segment(0.1, 0.2, 0.1), grid.Segment(0.5, 1.0, 0.5)),
    "BULK": grid.Segment(0.0, 0.5, 0.5),
}


@pytest.fixture
def tiny_grid(monkeypatch):
    for name, value in TINY.items():
        monkeypatch.setattr(grid, name, value)


@pytest.fixture(scope="module")
def tiny_runs(tmp_path_factory):
    """Both devices at tt on the tiny grid; the grid is patched only while they run."""
    with pytest.MonkeyPatch.context() as patch:
        for name, value in TINY.items():
            patch.setattr(grid, name, value)
        folder = tmp_path_factory.mktemp("tiny")
        library = sweep.library()
        paths = {name: sweep.run_one(device, "tt", 27.0, folder / "runs", folder / "tables", library)[0]
                 for name, device in grid.DEVICES.items()}
    return folder, paths


def test_deck_holds_every_length_and_the_sign_of_each_device():
    library = "/kit/sky130.lib.spice"
    nmos = sweep.deck(grid.DEVICES["nfet_g5v0d10v5"], "ss", 85.0, library)
    pmos = sweep.deck(grid.DEVICES["pfet_g5v0d10v5"], "ff", -40.0, library)
    for length in grid.LENGTHS_UM:
        assert f"l={length:g} " in nmos
    assert ".lib /kit/sky130.lib.spice ss" in nmos and ".temp 85" in nmos
    assert "dc vg 0 3.6 0.05 vd 0.4 3.6 0.1" in nmos
    assert "alter vb = -2.5" in nmos
    assert "dc vg 0 -3.6 -0.05 vd -0.05 -0.3 -0.05" in pmos
    assert "alter vb = 2.5" in pmos
    assert "w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58" in pmos


def test_grid_of_the_plan():
    axes = grid.axes()
    assert list(axes["l"]) == [0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0]
    assert len(axes["vgs"]) == 73 and axes["vgs"][-1] == 3.6
    assert list(axes["vds"][:6]) == [0.05, 0.1, 0.15, 0.2, 0.25, 0.3]
    assert np.all(np.diff(axes["vds"][5:]) > 0.05 + 1e-9)
    assert axes["vds"][-1] == 3.6
    assert list(axes["vsb"]) == [0.25 * step for step in range(11)]


@pytest.mark.parametrize("name", list(grid.DEVICES))
def test_tiny_sweep_matches_the_built_table(tiny_runs, built_tables, name):
    _, paths = tiny_runs
    tiny = read_csv(paths[name])
    full = built_tables[(name, "tt")]
    for length in TINY["LENGTHS_UM"]:
        for bulk in (0.0, 0.5):
            for drain in (0.1, 0.2, 0.5, 1.0):
                for gate in (0.6, 0.9, 1.2):
                    small = tiny.lookup(length, gate, drain, bulk)
                    large = full.lookup(length, gate, drain, bulk)
                    for figure in FIGURES:
                        assert small[figure] == pytest.approx(large[figure], rel=1e-5), (figure, length, gate)


def test_truncated_output_fails(tiny_runs, tiny_grid, tmp_path):
    folder, _ = tiny_runs
    lines = (folder / "runs" / "nfet_g5v0d10v5_tt" / sweep.OUTPUT).read_text().splitlines()
    path = tmp_path / sweep.OUTPUT
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TableError, match="sweep 4 has 5 rows, expected 6"):
        sweep.parse(path, grid.DEVICES["nfet_g5v0d10v5"])


def test_output_off_the_grid_fails(tiny_runs, tiny_grid, tmp_path):
    folder, _ = tiny_runs
    text = (folder / "runs" / "pfet_g5v0d10v5_tt" / sweep.OUTPUT).read_text()
    lines = text.splitlines()
    header = lines[0].split()
    fields = lines[1].split()
    fields[header.index("d")] = "-0.15"
    lines[1] = " ".join(fields)
    path = tmp_path / sweep.OUTPUT
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="sweep 1 does not run over the expected grid"):
        sweep.parse(path, grid.DEVICES["pfet_g5v0d10v5"])


def test_missing_sweep_fails(tiny_runs, tiny_grid, tmp_path):
    folder, _ = tiny_runs
    lines = (folder / "runs" / "nfet_g5v0d10v5_tt" / sweep.OUTPUT).read_text().splitlines()
    last_header = max(number for number, line in enumerate(lines) if line.split()[0] == "v-sweep")
    path = tmp_path / sweep.OUTPUT
    path.write_text("\n".join(lines[:last_header]) + "\n")
    with pytest.raises(TableError, match="3 sweeps, expected 4"):
        sweep.parse(path, grid.DEVICES["nfet_g5v0d10v5"])


@pytest.mark.parametrize("parameter, value, message", [
    ("id", "nan", "id_a is nan, not a finite number"),
    ("id", "-1.0e-06", "id_a is -1e-06, not positive"),
    ("gm", "-1.0e-06", "gm_s is -1e-06, negative"),
])
def test_bad_simulator_value_fails(tiny_runs, tiny_grid, tmp_path, parameter, value, message):
    folder, _ = tiny_runs
    lines = (folder / "runs" / "nfet_g5v0d10v5_tt" / sweep.OUTPUT).read_text().splitlines()
    header = lines[0].split()
    fields = lines[2].split()
    fields[header.index(f"@m.x1.msky130_fd_pr__nfet_g5v0d10v5[{parameter}]")] = value
    lines[2] = " ".join(fields)
    path = tmp_path / sweep.OUTPUT
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=f"l 1, vsb 0, vds 0.1, vgs 0.9: {message}"):
        sweep.parse(path, grid.DEVICES["nfet_g5v0d10v5"])


def test_table_of_another_width_fails(tmp_path):
    text = (CASES / "wide.csv").read_text()
    (tmp_path / "nfet_g5v0d10v5_tt.csv").write_text(text)
    with pytest.raises(TableError, match="characterised at W = 20 um, not 10 um"):
        tables.load("nfet_g5v0d10v5", "tt", tmp_path)


def test_table_of_another_device_fails(tmp_path):
    (tmp_path / "pfet_g5v0d10v5_tt.csv").write_text((CASES / "good.csv").read_text())
    with pytest.raises(TableError, match="holds sky130_fd_pr__nfet_g5v0d10v5 at tt, not sky130_fd_pr__pfet"):
        tables.load("pfet_g5v0d10v5", "tt", tmp_path)


def test_table_of_another_grid_fails(tmp_path):
    (tmp_path / "nfet_g5v0d10v5_tt.csv").write_text((CASES / "good.csv").read_text())
    with pytest.raises(TableError, match="its l axis is not the grid of this version"):
        tables.load("nfet_g5v0d10v5", "tt", tmp_path)


def test_missing_output_fails(tiny_grid, tmp_path):
    with pytest.raises(TableError, match="ngspice wrote no sweep output"):
        sweep.parse(tmp_path / sweep.OUTPUT, grid.DEVICES["nfet_g5v0d10v5"])


def test_unknown_process_fails(tiny_grid, tmp_path):
    with pytest.raises(TableError, match="nfet_g5v0d10v5_nokit"):
        sweep.run_one(grid.DEVICES["nfet_g5v0d10v5"], "nokit", 27.0, tmp_path / "runs", tmp_path / "tables",
                      sweep.library())
    assert not (tmp_path / "tables").exists()


def test_log_with_an_error_fails(tmp_path):
    log = tmp_path / "ngspice.out"
    log.write_text("Circuit: sweep\nError: could not find a valid modelname\n")
    with pytest.raises(TableError, match="could not find a valid modelname"):
        sweep.check_log(log)


def test_clean_log_passes(tmp_path):
    log = tmp_path / "ngspice.out"
    log.write_text("Circuit: sweep\nNo. of Data Rows : 438\n")
    sweep.check_log(log)


def test_library_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="kit library not found"):
        sweep.library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TableError, match="PDK_ROOT is not set"):
        sweep.library()


def test_tables_command_without_limits_fails(tmp_path, capsys):
    assert cli.main(["tables", "--limits", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert "limits file not found" in capsys.readouterr().err


def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(TableError, match="`gomsa tables` writes it"):
        tables.load("nfet_g5v0d10v5", "tt", tmp_path)


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="unknown device nfet_01v8"):
        tables.load("nfet_01v8", "tt")
