import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest
import sympy

from gomsa import cli, mim, planner, spec
from gomsa.cells import caparray

STAGE1 = Path(__file__).parents[1] / "specs" / "stage1.toml"
STAGE2 = Path(__file__).parents[1] / "specs" / "stage2.toml"
K = 1.380649e-23
T85 = 358.15  # K
PF = 1e-12


@pytest.fixture(scope="module")
def stage():
    return spec.load(STAGE1)


@pytest.fixture(scope="module")
def stage2():
    return spec.load(STAGE2)


@pytest.fixture(scope="module")
def kit():
    return mim.load()


@pytest.fixture(scope="module")
def side_limits():
    wmin, wmax, lmin, lmax = caparray.size_limits()
    return max(wmin, lmin), min(wmax, lmax)


# EQ. 1 TO 3

def _paper_equations():
    """Eq. 2 and Eq. 3 as printed in the paper, kept apart from the product code."""
    delta = sympy.Symbol("delta", positive=True)
    tail = sum(sympy.Rational(1, 2 ** power) for power in range(6, 17, 2))
    first = (1 + sympy.Rational(1, 4) + sympy.Rational(1, 16) / delta + tail / delta ** 2) * (1 + 1 + delta + 6 * delta ** 2)
    second = (1 + sympy.Rational(1, 4) + sympy.Rational(1, 16) + tail / delta ** 2) * (1 + 1 + 1 + 6 * delta ** 2)
    return delta, {1: first, 2: second}


@pytest.mark.parametrize("configuration", [1, 2])
def test_curves_match_the_paper_equations(configuration):
    delta, equations = _paper_equations()
    expected = sympy.lambdify(delta, equations[configuration], "math")
    curve = planner.curve(configuration, 8)
    for value in np.linspace(0.05, 1.0, 50):
        assert curve(value) == pytest.approx(expected(value), rel=1e-9)


@pytest.mark.parametrize("configuration", [1, 2])
def test_optimum_is_the_stationary_point_of_the_paper_equation(configuration):
    delta, equations = _paper_equations()
    numerator = sympy.numer(sympy.together(sympy.diff(equations[configuration], delta)))
    roots = [float(root) for root in sympy.Poly(numerator, delta).real_roots() if 0 < root < 1]
    assert len(roots) == 1
    assert planner.optimum(configuration, 8).delta == pytest.approx(roots[0], abs=1e-4)


def test_equation_1_by_hand():
    # (1/1 + 1/(4 * 2) + 1/(16 * 0.5)) * (1 + 2 + 0.5)
    assert planner.power([1.0, 2.0, 0.5]) == pytest.approx((1 + 0.125 + 0.125) * 3.5)


@pytest.mark.parametrize("capacitors", [[], [1.0, 0.0], [1.0, -0.5], [1.0, float("nan")]])
def test_equation_1_refuses_bad_capacitors(capacitors):
    with pytest.raises(planner.PlanError, match="must be positive"):
        planner.power(capacitors)


def test_unknown_configuration_fails():
    with pytest.raises(planner.PlanError, match="no configuration 3"):
        planner.curve(3, 8)


@pytest.mark.parametrize("order", [1, -1])
def test_lesser_power_wins_in_either_order(order):
    curve = planner.curve(1, 8)
    candidates = [0.25, 0.5][::order]
    assert curve(0.25) < curve(0.5)
    assert planner.lesser(curve, candidates) == 0.25


@pytest.mark.parametrize("order", [1, -1])
def test_configuration_of_lesser_power_is_chosen_in_either_order(order):
    optima = [planner.optimum(1, 8), planner.optimum(2, 8)][::order]
    assert optima[0].power != optima[1].power
    assert planner.choose_configuration(optima).configuration == 1


def test_curve_without_an_inner_minimum_fails(monkeypatch):
    monkeypatch.setattr(planner, "curve", lambda configuration, stages: lambda delta: 1 / delta)
    with pytest.raises(planner.PlanError, match="no minimum inside"):
        planner.optimum(1, 8)


def test_next_stage_scale_follows_the_configuration():
    assert planner.next_stage_scale(1, 0.3, 8) == pytest.approx(0.3)
    assert planner.next_stage_scale(2, 0.3, 8) == pytest.approx(1.0)


def test_later_stages_scale_by_hand():
    # configuration 1 is [S/H, 1, delta, delta^2, ...] and configuration 2 is [S/H, 1, 1, delta^2, ...]
    assert planner.relative_capacitance(1, 0.3, 8, 2) == pytest.approx(0.3)
    assert planner.relative_capacitance(2, 0.3, 8, 2) == pytest.approx(1.0)
    assert planner.relative_capacitance(1, 0.3, 8, 8) == pytest.approx(0.09)
    assert planner.next_stage_scale(1, 0.3, 8, 2) == pytest.approx(0.3)
    assert planner.next_stage_scale(2, 0.3, 8, 2) == pytest.approx(0.09)
    assert planner.next_stage_scale(1, 0.3, 8, 7) == pytest.approx(1.0)


def test_last_stage_has_no_next_stage_to_scale():
    with pytest.raises(planner.PlanError, match="stage 8 is the last of 8 stages"):
        planner.next_stage_scale(1, 0.3, 8, 8)
    with pytest.raises(planner.PlanError, match="has no stage 9"):
        planner.relative_capacitance(1, 0.3, 8, 9)


# NOISE BY HAND

def test_kt_over_c_by_hand():
    assert planner.kt_over_c(1 * PF, 85) == pytest.approx(K * T85 / 1e-12, rel=1e-3)
    assert math.sqrt(planner.kt_over_c(1 * PF, 85)) == pytest.approx(70.32e-6, rel=1e-3)


def test_switch_noise_by_hand():
    # 2 kT (Cs + Cf + Cp) / (Cs + Cf)^2 at 1 pF, 1 pF, 0.3 pF: 75.4 uV
    expected = 2 * K * T85 * 2.3e-12 / (2e-12) ** 2
    assert planner.switch_noise(PF, PF, 0.3 * PF, 85) == pytest.approx(expected, rel=0.01)
    assert math.sqrt(expected) == pytest.approx(75.4e-6, rel=0.01)


def test_ota_sample_noise_by_hand():
    # (4/3) n kT / 2.3 pF on the top plates, times (2.3 / 2)^2 to the input: 87.1 uV
    expected = 4 / 3 * 2 * K * T85 / 2.3e-12 * (2.3 / 2) ** 2
    assert planner.ota_sample_noise(PF, PF, 0.3 * PF, 2, 85) == pytest.approx(expected, rel=0.01)
    assert math.sqrt(expected) == pytest.approx(87.1e-6, rel=0.01)


def test_hold_noise_by_hand():
    # beta = 1 / 2.3; Ceff = 0.68 pF + 1 pF (1 - beta) + 0.15 pF + 0.1 pF = 1.4952 pF
    beta = 1 / 2.3
    ceff = 0.68e-12 + 1e-12 * (1 - beta) + 0.15e-12 + 0.1e-12
    assert planner.effective_load(PF, PF, 0.3 * PF, 0.68 * PF, 0.15 * PF, 0.1 * PF) == pytest.approx(ceff, rel=1e-6)
    # 6 kT / (beta Ceff) with 15 % more bandwidth at the output, over a gain of 2 squared: 114.5 uV
    expected = 6 * K * T85 / (beta * ceff) * 1.15 / 4
    assert planner.hold_noise(PF, PF, 0.3 * PF, ceff, 6, 0.15, 85) == pytest.approx(expected, rel=0.01)
    assert math.sqrt(expected) == pytest.approx(114.5e-6, rel=0.01)


def test_stage_noise_adds_the_three_terms_by_hand(stage):
    # the load per side is 0.3 (Cs + Cf) + 2 x 15 fF + 50 fF = 0.68 pF
    noise = planner.stage_noise(stage, PF, PF, 0.3)
    assert noise.load_pf == pytest.approx(0.68)
    assert noise.switches_uv == pytest.approx(75.4, rel=0.01)
    assert noise.ota_sample_uv == pytest.approx(87.1, rel=0.01)
    assert noise.ota_hold_uv == pytest.approx(114.5, rel=0.01)
    assert noise.total_uv == pytest.approx(math.sqrt(75.4 ** 2 + 87.1 ** 2 + 114.5 ** 2), rel=0.01)
    assert noise.temp_c == 85


# CAPACITORS

def test_gain_error_by_hand(kit):
    # 50 um2 a capacitor at 0.47 %um: sigma 0.0665 %, one side / sqrt(2), two sides / sqrt(2) again, 3 sigma
    side = math.sqrt(50) - kit.corner("nominal").dw
    assert planner.gain_error_3sigma_pct(kit, side, 1, "nominal") == pytest.approx(0.0997, rel=0.01)


def test_unit_sides_ladder():
    assert planner.unit_sides(2.0, 2.2, 0.05) == [2.0, 2.05, 2.1, 2.15, 2.2]
    assert planner.unit_sides(2.01, 2.2, 0.1) == [2.1, 2.2]


def test_noise_target_just_met_keeps_the_size(stage, kit, side_limits):
    chosen = planner.choose_capacitors(stage, kit, 0.3, side_limits)
    again = planner.choose_capacitors(stage, kit, 0.3, side_limits, target_uv=chosen.noise.total_uv)
    assert (again.units, again.side_um) == (chosen.units, chosen.side_um)


def test_noise_target_just_missed_takes_the_next_size(stage, kit, side_limits):
    chosen = planner.choose_capacitors(stage, kit, 0.3, side_limits)
    larger = planner.choose_capacitors(stage, kit, 0.3, side_limits, target_uv=chosen.noise.total_uv * (1 - 1e-9))
    assert larger.units == chosen.units
    assert larger.side_um == pytest.approx(chosen.side_um + stage.array["unit_side_step_um"])


def test_gain_error_row_just_met_keeps_the_size(stage, kit, side_limits):
    # a noise target that never binds, and a row equal to the error of 4 units of 4 um
    limit = planner.gain_error_3sigma_pct(kit, 4.0, 4, stage.noise["mim_corner"])
    loose = dataclasses.replace(stage, gain_error_limit_pct=limit)
    chosen = planner.choose_capacitors(loose, kit, 0.3, side_limits, target_uv=1e6)
    assert (chosen.units, chosen.side_um) == (4, 4.0)
    tight = dataclasses.replace(stage, gain_error_limit_pct=limit * (1 - 1e-9))
    chosen = planner.choose_capacitors(tight, kit, 0.3, side_limits, target_uv=1e6)
    assert (chosen.units, chosen.side_um) == (4, 4.05)


def test_unreachable_noise_target_fails(stage, kit, side_limits):
    with pytest.raises(planner.PlanError, match="meets the noise target of 10 uV"):
        planner.choose_capacitors(stage, kit, 0.3, side_limits, target_uv=10)


def test_fewest_units_come_first(stage, kit, side_limits):
    chosen = planner.choose_capacitors(stage, kit, 0.3, side_limits)
    fewer = chosen.units - 4
    largest = stage.array["unit_side_max_um"]
    capacitance = fewer * kit.capacitance(largest, largest, stage.noise["mim_corner"])
    assert planner.stage_noise(stage, capacitance, capacitance, 0.3).total_uv > stage.noise["target_uv"]


# THE PLAN

def test_plan_meets_its_target_and_feeds_the_array(stage, kit, side_limits):
    record = planner.plan(stage, kit, side_limits)
    capacitors, noise = record["capacitors"], record["noise"]["at_corner"]
    assert noise["total_uv"] <= stage.noise["target_uv"]
    assert capacitors["gain_error_3sigma_pct"] <= stage.gain_error_limit_pct
    assert record["power"]["chosen"] == 1
    assert record["next_stage"]["scale"] == pytest.approx(record["power"]["configurations"][0]["delta"])
    params = caparray.Params.from_table(record["caparray"])
    assert params.units * kit.capacitance(params.unit_w, params.unit_l) * 1e12 == pytest.approx(capacitors["cs_pf"])


def test_stage1_plan_is_unchanged(stage, kit, side_limits):
    record = planner.plan(stage, kit, side_limits)
    assert record["stage"] == 1
    assert "first_stage" not in record
    capacitors = record["capacitors"]
    assert (capacitors["units"], capacitors["unit_side_um"]) == (8, 8.05)
    assert capacitors["cs_pf"] == pytest.approx(1.0758, abs=1e-4)
    assert record["noise"]["at_corner"]["total_uv"] == pytest.approx(169.2, abs=0.05)
    assert record["next_stage"]["delta"] == pytest.approx(0.2776, abs=1e-4)
    assert record["next_stage"]["load_pf"] == pytest.approx(0.677, abs=1e-3)


# LATER STAGES

@pytest.fixture(scope="module")
def plans(stage, stage2, kit, side_limits):
    return planner.plan(stage, kit, side_limits), planner.plan(stage2, kit, side_limits)


def test_stage2_reaches_delta_times_the_stage1_capacitors(stage2, kit, side_limits, plans):
    first, second = plans
    delta, first_cs = first["next_stage"]["delta"], first["capacitors"]["cs_pf"]
    capacitors = second["capacitors"]
    units, side = capacitors["units"], capacitors["unit_side_um"]
    assert second["first_stage"]["target_cs_pf"] == pytest.approx(delta * first_cs)
    assert capacitors["cs_pf"] >= delta * first_cs
    assert units * kit.capacitance(side, side) * 1e12 == pytest.approx(capacitors["cs_pf"])

    # one step less on the side, or four units fewer at the largest side, falls short of the target
    step = stage2.array["unit_side_step_um"]
    smaller = side - step
    assert units * kit.capacitance(smaller, smaller) * 1e12 < delta * first_cs
    assert capacitors["cs_pf"] - delta * first_cs < units * (kit.capacitance(side, side)
                                                             - kit.capacitance(smaller, smaller)) * 1e12
    if units > planner.UNIT_COUNTS[0]:
        largest = planner.array_sides(stage2, side_limits)[-1]
        assert (units - 4) * kit.capacitance(largest, largest) * 1e12 < delta * first_cs


def test_stage2_next_stage_and_load_by_hand(plans):
    first, second = plans
    delta = first["next_stage"]["delta"]
    cs = second["capacitors"]["cs_pf"]
    next_stage = second["next_stage"]
    # stage 3 samples on delta^2 of stage 1, which is delta of stage 2
    assert next_stage["scale"] == pytest.approx(delta)
    assert next_stage["cs_pf"] == pytest.approx(delta * cs)
    # delta (Cs + Cf) + 2 x 15 fF + 50 fF per side
    assert next_stage["load_pf"] == pytest.approx(delta * 2 * cs + 0.08)


def test_stage2_meets_its_own_target_and_row(stage2, plans):
    first, second = plans
    noise = second["noise"]["at_corner"]
    assert noise["total_uv"] <= stage2.noise["target_uv"] == second["noise"]["target_uv"]
    assert second["noise"]["limit_uv"] == 400
    assert second["capacitors"]["gain_error_3sigma_pct"] <= stage2.gain_error_limit_pct == 0.2
    assert second["capacitors"]["cp_pf"] == stage2.planning["cp_pf"]
    assert noise["temp_c"] == 85


def test_stage2_record_keeps_the_keys_of_stage1(plans):
    first, second = plans
    assert (second["stage"], first["stage"]) == (2, 1)
    assert set(second) == set(first) | {"first_stage"}
    for key, value in first.items():
        if isinstance(value, dict):
            assert set(second[key]) == set(value), key
    assert second["first_stage"] == {"specification": "specs/stage1.toml", "configuration": 1,
                                     "delta": first["next_stage"]["delta"], "cs_pf": first["capacitors"]["cs_pf"],
                                     "target_cs_pf": pytest.approx(first["next_stage"]["delta"]
                                                                   * first["capacitors"]["cs_pf"])}


def test_stage2_noise_target_just_below_its_noise_fails(stage2, kit, side_limits, plans):
    total = plans[1]["noise"]["at_corner"]["total_uv"]
    met = dataclasses.replace(stage2, noise=dict(stage2.noise, target_uv=total))
    assert planner.plan(met, kit, side_limits)["noise"]["at_corner"]["total_uv"] == total
    missed = dataclasses.replace(stage2, noise=dict(stage2.noise, target_uv=total * (1 - 1e-9)))
    with pytest.raises(planner.PlanError, match=r"stage 2 at Cs = Cf = 0\.30\d\d pF .* above its target"):
        planner.plan(missed, kit, side_limits)


def test_stage2_gain_error_just_above_its_row_fails(stage2, kit, side_limits, plans):
    error = plans[1]["capacitors"]["gain_error_3sigma_pct"]
    tight = dataclasses.replace(stage2, gain_error_limit_pct=error * (1 - 1e-9))
    with pytest.raises(planner.PlanError, match="above the .* % of its gain_error row"):
        planner.plan(tight, kit, side_limits)


def test_stage2_specification_with_a_target_below_its_noise_fails(tmp_path, capsys):
    # 302.5 uV at the low MIM corner
    path = tmp_path / "stage2.toml"
    path.write_text(STAGE2.read_text().replace("target_uv = 340", "target_uv = 302.4", 1))
    assert cli.main(["plan", str(path), "--out", str(tmp_path)]) == 1
    assert "gives 302.5 uV at its input at 85 C and the low MIM corner" in capsys.readouterr().err
    assert not (tmp_path / "stage2.json").exists()


def test_last_stage_plan_fails(stage2, kit, side_limits):
    with pytest.raises(planner.PlanError, match="stage 8 is the last of 8 stages"):
        planner.plan(dataclasses.replace(stage2, number=8), kit, side_limits)


def test_cli_writes_the_plan_and_the_chart(tmp_path, capsys):
    chart = tmp_path / "power.png"
    assert cli.main(["plan", str(STAGE1), "--out", str(tmp_path), "--chart", str(chart)]) == 0
    record = json.loads((tmp_path / "stage1.json").read_text())
    assert record["generator"] == f"gomsa plan {STAGE1}"
    assert chart.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = capsys.readouterr().out
    assert "switches" in printed and "OTA phi1 sample" in printed and "OTA phi2 hold" in printed


def test_cli_plans_stage2_without_a_chart(tmp_path, capsys):
    assert cli.main(["plan", str(STAGE2), "--out", str(tmp_path)]) == 0
    record = json.loads((tmp_path / "stage2.json").read_text())
    assert record["stage"] == 2 and record["first_stage"]["specification"] == "specs/stage1.toml"
    assert [path.name for path in tmp_path.iterdir()] == ["stage2.json"]
    printed = capsys.readouterr().out
    assert "chart" not in printed and "next stage at 0.2776 of stage 2" in printed


def test_cli_reports_a_bad_spec(tmp_path, capsys):
    path = tmp_path / "stage.toml"
    path.write_text(STAGE1.read_text().replace("cp_pf = 0.3", "cp_pf = -0.3"))
    assert cli.main(["plan", str(path), "--out", str(tmp_path), "--chart", str(tmp_path / "p.png")]) == 1
    assert "negative capacitance" in capsys.readouterr().err


def test_caparray_without_a_plan_fails(tmp_path, capsys):
    assert cli.main(["netlist", "--plan", str(tmp_path / "none.json"), "--out", str(tmp_path), "caparray"]) == 1
    assert "plan not found" in capsys.readouterr().err


def test_caparray_netlist_takes_the_plan(tmp_path):
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps({"caparray": {"unit_w": 7.5, "unit_l": 7.5, "units": 12}}))
    assert cli.main(["netlist", "--plan", str(plan), "--out", str(tmp_path), "caparray"]) == 0
    text = (tmp_path / "caparray.spice").read_text()
    assert "w=7.5" in text and "l=7.5" in text
