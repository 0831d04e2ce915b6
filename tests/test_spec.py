from pathlib import Path

import pytest

from gomsa import spec

STAGE1 = Path(__file__).parents[1] / "specs" / "stage1.toml"


def _write(tmp_path, old=None, new=None):
    text = STAGE1.read_text()
    if old is not None:
        assert old in text, f"stage1.toml lacks {old!r}"
        text = text.replace(old, new, 1)
    path = tmp_path / "stage.toml"
    path.write_text(text)
    return path


def test_stage1_loads_with_the_corners_and_rows_of_the_limits_file():
    stage = spec.load(STAGE1)
    assert [corner.name for corner in stage.corners] == ["tt_3v0", "tt_3v6", "ss_3v0", "ss_3v6", "ff_3v0", "ff_3v6"]
    assert stage.hottest.temp == 85
    assert stage.noise_limit_uv == 200
    assert stage.gain_error_limit_pct == 0.1
    assert stage.stages == 8
    assert stage.lsb_v == pytest.approx(1.953125e-3)
    assert stage.planning["cp_pf"] == 0.3
    assert stage.noise["mim_corner"] == "low"


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="stage specification not found"):
        spec.load(tmp_path / "none.toml")


# each case: the text replaced in stage1.toml, its replacement, the message
GARBLED = {
    "garbled_toml": ("[planning]", "[planning", "not valid TOML"),
    "missing_field": ("cp_pf = 0.3", "", r"\[planning\]: missing key cp_pf"),
    "misspelt_section": ("[array]", "[arrays]", "unknown key arrays"),
    "missing_limits_path": ('limits = "signoff/mdac.limits.toml"', "", "missing field limits"),
    "missing_limits_file": ('limits = "signoff/mdac.limits.toml"', 'limits = "build/none.limits.toml"',
                            "limits file not found"),
    "negative_capacitance": ("cp_pf = 0.3", "cp_pf = -0.3", r"\[planning\] cp_pf = -0.3 is a negative capacitance"),
    "unknown_key": ("cp_pf = 0.3", "cp_pf = 0.3\ncp_ff = 300", r"\[planning\]: unknown key cp_ff"),
    "text_for_a_number": ("noise_excess = 2.0", 'noise_excess = "2"', "noise_excess must be a number"),
    "fractional_bits": ("bits = 10", "bits = 10.5", "bits must be a whole number"),
    "unknown_mim_corner": ('mim_corner = "low"', 'mim_corner = "nokit_low"', "is not a MIM corner"),
    "full_scale_not_twice_the_reference": ("vref_v = 1.0", "vref_v = 0.9", "must be twice"),
    "noise_excess_below_one": ("noise_excess = 2.0", "noise_excess = 0.99", "must be 1 or more"),
    "noise_target_just_above_the_row": ("target_uv = 170", "target_uv = 200.001",
                                        "above the input_noise row's 200 uV"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_specification_fails(tmp_path, case):
    old, new, message = GARBLED[case]
    with pytest.raises(spec.SpecError, match=message):
        spec.load(_write(tmp_path, old, new))


def test_missing_section_fails(tmp_path):
    text = STAGE1.read_text()
    path = tmp_path / "stage.toml"
    path.write_text(text[:text.index("[array]")])
    with pytest.raises(spec.SpecError, match=r"missing section \[array\]"):
        spec.load(path)


def test_noise_target_at_the_row_limit_loads(tmp_path):
    stage = spec.load(_write(tmp_path, "target_uv = 170", "target_uv = 200"))
    assert stage.noise["target_uv"] == 200
