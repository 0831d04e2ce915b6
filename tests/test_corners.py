import pytest

from gomsa import corners


def test_locked_limits_give_six_corners_at_three_processes():
    held = corners.load()
    assert [corner.name for corner in held] == ["tt_3v0", "tt_3v6", "ss_3v0", "ss_3v6", "ff_3v0", "ff_3v6"]
    assert corners.processes(held) == [("tt", 27.0), ("ss", 85.0), ("ff", -40.0)]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="not found"):
        corners.load(tmp_path / "none.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'tt_3v0'\n")
    with pytest.raises(corners.CornerError, match="not valid TOML"):
        corners.load(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(corners.CornerError, match="no \\[\\[corner\\]\\]"):
        corners.load(path)


def test_corner_without_temperature_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_3v0"\nprocess = "tt"\nvdd = 3.0\n')
    with pytest.raises(corners.CornerError, match="corner 1 has no temp"):
        corners.load(path)


def test_corner_with_text_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_3v0"\nprocess = "tt"\nvdd = "three"\ntemp = 27\n')
    with pytest.raises(corners.CornerError, match="not a number"):
        corners.load(path)


@pytest.mark.parametrize("temps", [(27, 85), (85, 27)])
def test_process_at_two_temperatures_fails(temps):
    held = [corners.Corner("a", "tt", 3.0, temps[0]), corners.Corner("b", "tt", 3.6, temps[1])]
    with pytest.raises(corners.CornerError, match="process tt appears at"):
        corners.processes(held)
