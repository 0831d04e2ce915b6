from pathlib import Path

import pytest

from gomsa import spec

SPECS = Path(__file__).parents[1] / "specs"
STAGE1 = SPECS / "stage1.toml"
STAGE2 = SPECS / "stage2.toml"


def _write(tmp_path, old=None, new=None, source=STAGE1, name="stage.toml"):
    text = source.read_text()
    if old is not None:
        assert old in text, f"{source.name} lacks {old!r}"
        text = text.replace(old, new, 1)
    path = tmp_path / name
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
    assert (stage.number, stage.first_stage, stage.backend_bits) == (1, None, 10)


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
    "missing_stage": ("stage = 1", "", "missing field stage"),
    "stage_zero": ("stage = 1", "stage = 0", "stage must be a whole number of 1 or more, got 0"),
    "stage_as_text": ("stage = 1", 'stage = "1"', "stage must be a whole number"),
    "stage_just_past_the_last": ("stage = 1", 'stage = 9\nfirst_stage = "specs/stage1.toml"',
                                 "stage = 9 is past the last of the 8"),
    "first_stage_on_stage_1": ("stage = 1", 'stage = 1\nfirst_stage = "specs/stage1.toml"',
                               "first_stage is only for a later stage"),
    "missing_clock_key": ("read = 0.965", "", r"\[clock\]: missing key read"),
    "clock_read_just_past_the_period": ("read = 0.965", "read = 1.001",
                                        r"\[clock\] read = 1.001 must be a fraction of the period"),
    "clock_phi1e_at_zero": ("phi1e_fall = 0.46", "phi1e_fall = 0", r"\[clock\] phi1e_fall = 0 must be a fraction"),
    "clock_as_text": ("read = 0.965", 'read = "96.5 ns"', r"\[clock\] read must be a number"),
    "clock_phi2_at_phi1e_fall": ("phi2_rise = 0.49", "phi2_rise = 0.46",
                                 r"\[clock\] phi1e_fall = 0.46 must come before phi2_rise = 0.46"),
    "clock_read_before_phi2": ("read = 0.965", "read = 0.4899",
                               r"\[clock\] phi2_rise = 0.49 must come before read = 0.4899"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_specification_fails(tmp_path, case):
    old, new, message = GARBLED[case]
    with pytest.raises(spec.SpecError, match=message):
        spec.load(_write(tmp_path, old, new))


@pytest.mark.parametrize("section", ["array", "clock"])
def test_missing_section_fails(tmp_path, section):
    text = STAGE1.read_text()
    path = tmp_path / "stage.toml"
    path.write_text(text[:text.index(f"[{section}]")])
    with pytest.raises(spec.SpecError, match=rf"missing section \[{section}\]"):
        spec.load(path)


def test_noise_target_at_the_row_limit_loads(tmp_path):
    stage = spec.load(_write(tmp_path, "target_uv = 170", "target_uv = 200"))
    assert stage.noise["target_uv"] == 200


def test_read_at_the_end_of_the_period_loads(tmp_path):
    stage = spec.load(_write(tmp_path, "read = 0.965", "read = 1"))
    assert stage.phi2_window_s == pytest.approx(51e-9)


# CLOCK WINDOWS AND LSB

def test_stage1_windows_by_hand():
    stage = spec.load(STAGE1)
    assert stage.period_s == pytest.approx(100e-9)
    assert stage.phi1_window_s == pytest.approx(46e-9)
    assert stage.phi2_window_s == pytest.approx(47.5e-9)


def test_windows_follow_the_sample_rate(tmp_path):
    stage = spec.load(_write(tmp_path, "sample_rate_hz = 10e6", "sample_rate_hz = 5e6"))
    assert stage.period_s == pytest.approx(200e-9)
    assert stage.phi1_window_s == pytest.approx(92e-9)
    assert stage.phi2_window_s == pytest.approx(95e-9)


def test_stage2_lsb_is_that_of_a_9_bit_back_end():
    stage = spec.load(STAGE2)
    assert stage.backend_bits == 9
    assert stage.lsb_v == pytest.approx(3.90625e-3)
    assert stage.stages == 8
    assert stage.phi1_window_s == pytest.approx(46e-9)
    assert stage.phi2_window_s == pytest.approx(47.5e-9)


# LATER STAGES

def test_stage2_loads_with_its_own_rows():
    stage = spec.load(STAGE2)
    assert (stage.number, stage.first_stage) == (2, "specs/stage1.toml")
    assert stage.converter == spec.load(STAGE1).converter
    assert stage.limits == "specs/stage2.limits.toml"
    assert [corner.name for corner in stage.corners] == [corner.name for corner in spec.load(STAGE1).corners]
    assert stage.noise_limit_uv == 400
    assert stage.noise["target_uv"] < stage.noise_limit_uv
    assert stage.gain_error_limit_pct == 0.2
    assert stage.rows["dc_gain"] == ("min", 66.23)
    assert stage.rows["residue_error"] == ("max", 0.5)
    assert stage.rows["offset"] == ("max", 12.0)
    assert stage.sizing["offset_sigma_mv"] == stage.rows["offset"][1] / 4


# each case: the text replaced in stage2.toml, its replacement, the message
GARBLED_STAGE2 = {
    "missing_first_stage": ('first_stage = "specs/stage1.toml"', "", "missing field first_stage"),
    "first_stage_as_a_number": ('first_stage = "specs/stage1.toml"', "first_stage = 1",
                                "missing field first_stage"),
    "missing_first_stage_file": ('first_stage = "specs/stage1.toml"', 'first_stage = "build/none.toml"',
                                 "build/none.toml: stage specification not found"),
    "first_stage_of_stage_2": ('first_stage = "specs/stage1.toml"', 'first_stage = "specs/stage2.toml"',
                               "first_stage specs/stage2.toml is stage 2, not stage 1"),
    "other_sample_rate": ("sample_rate_hz = 10e6", "sample_rate_hz = 5e6",
                          r"\[converter\] sample_rate_hz = 5e\+06 differs from 1e\+07"),
    "other_common_mode": ("vcm_v = 1.5", "vcm_v = 1.51", r"\[converter\] vcm_v = 1.51 differs from 1.5"),
    "noise_target_just_above_the_row": ("target_uv = 340", "target_uv = 400.001",
                                        "above the input_noise row's 400 uV"),
}


@pytest.mark.parametrize("case", GARBLED_STAGE2)
def test_garbled_later_stage_fails(tmp_path, case):
    old, new, message = GARBLED_STAGE2[case]
    with pytest.raises(spec.SpecError, match=message):
        spec.load(_write(tmp_path, old, new, source=STAGE2))


def test_garbled_first_stage_fails(tmp_path):
    first = _write(tmp_path, "[planning]", "[planning", name="first.toml")
    path = _write(tmp_path, 'first_stage = "specs/stage1.toml"', f'first_stage = "{first}"', source=STAGE2)
    with pytest.raises(spec.SpecError, match="first.toml: not valid TOML"):
        spec.load(path)


def test_last_stage_loads(tmp_path):
    stage = spec.load(_write(tmp_path, "stage = 2", "stage = 8", source=STAGE2))
    assert (stage.number, stage.backend_bits) == (8, 3)
