import cmath
import dataclasses
import json
import math
import shutil
from pathlib import Path

import pytest

from gomsa import cli, corners, kit, spec
from gomsa.cells import ota as ota_cell
from gomsa.sizing import record, rows, search
from gomsa.sizing.design import Design
from gomsa.tables import grid

ROOT = Path(__file__).parents[1]
STAGE1 = ROOT / "specs" / "stage1.toml"
RECORD = ROOT / "build" / "sizing" / "stage1.json"
PLAN = ROOT / "build" / "plan" / "stage1.json"
LIMITS = ROOT / "signoff" / "mdac.limits.toml"
AXES = grid.axes()


@pytest.fixture(scope="module")
def sized():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def plan():
    return json.loads(PLAN.read_text())


def _spec_with_limits(tmp_path, old, new):
    """The stage specification pointing at a copy of the limits file with one change."""
    text = LIMITS.read_text()
    assert old in text, f"the limits file lacks {old!r}"
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace(old, new, 1))
    stage = tmp_path / "stage.toml"
    stage.write_text(STAGE1.read_text().replace('"signoff/mdac.limits.toml"', f'"{limits}"'))
    return stage


# GRID

def test_every_sized_device_lies_inside_the_grid_at_every_corner(sized):
    assert set(sized["corners"]) == {corner.name for corner in corners.load()}
    lengths = set(grid.LENGTHS_UM)
    for name, device in sized["devices"].items():
        assert device["l"] in lengths, name
    for corner, data in sized["corners"].items():
        for name, point in data["devices"].items():
            for axis, value in (("vgs", point["vgs"]), ("vds", point["vds"]), ("vsb", point["vsb"])):
                assert AXES[axis][0] - 1e-9 <= value <= AXES[axis][-1] + 1e-9, f"{corner} {name} {axis} {value}"


def test_every_finger_is_at_least_five_um(sized):
    narrow = {name: device["finger_w"] for name, device in sized["devices"].items() if device["finger_w"] < 5.0}
    assert not narrow


def test_every_current_is_a_ratio_of_ibias(sized):
    devices = sized["devices"]
    for name, device in devices.items():
        if name in ("in", "bp_in", "bn_in"):  # each input device takes half of its tail
            tail = devices[name.replace("in", "tail")]
            assert device["ibias_ratio"] == pytest.approx(tail["ibias_ratio"] / 2), name
        else:  # every other device is a mirror of whole units
            assert device["ibias_ratio"] == pytest.approx(round(device["ibias_ratio"]), abs=1e-6), name


# WORST CORNER

@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_of_a_least_row_in_either_order(order):
    row = rows.Row("dc_gain", "dc_gain_db", 72.25, "min")
    a, b = corners.Corner("tt_3v0", "tt", 3.0, 27), corners.Corner("ss_3v0", "ss", 3.0, 85)
    results = [(a, {"dc_gain_db": 90.0}), (b, {"dc_gain_db": 80.0})][::order]
    assert rows.worst_corner(row, results) == ("ss_3v0", 80.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_of_a_greatest_row_in_either_order(order):
    row = rows.Row("supply_current", "supply_ma", 2.5, "max")
    a, b = corners.Corner("tt_3v0", "tt", 3.0, 27), corners.Corner("ff_3v6", "ff", 3.6, -40)
    results = [(a, {"supply_ma": 1.1}), (b, {"supply_ma": 1.3})][::order]
    assert rows.worst_corner(row, results) == ("ff_3v6", 1.3)


def test_row_limited_to_hot_corners_ignores_the_others():
    row = rows.Row("source_headroom", "source_margin_v", 0.15, "min", processes=("ss",))
    a, b = corners.Corner("ff_3v0", "ff", 3.0, -40), corners.Corner("ss_3v0", "ss", 3.0, 85)
    assert rows.worst_corner(row, [(a, {"source_margin_v": 0.1}), (b, {"source_margin_v": 0.2})]) == ("ss_3v0", 0.2)


# LIMITS

@pytest.mark.parametrize("factor, met", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_offset_just_inside_is_kept_and_just_past_is_rejected(sized, factor, met):
    stage = spec.load(STAGE1)
    worst = max(data["figures"]["offset_sigma_mv"] for data in sized["corners"].values())
    target = dict(stage.sizing, offset_sigma_mv=worst / factor)
    changed = dataclasses.replace(stage, sizing=target)
    results = [(corner, sized["corners"][corner.name]["figures"]) for corner in stage.corners]
    verdict = {row.name: ok for row, _corner, _value, ok in search.verdicts(search.rule_list(changed), results)}
    assert verdict["offset"] is met


def test_impossible_supply_current_fails_and_names_the_row(tmp_path, capsys):
    stage = _spec_with_limits(tmp_path, "max = 2.5", "max = 0.1")
    assert cli.main(["size", str(stage), "--trials", "2", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "row supply_current missed: supply_ma" in error and "limit <= 0.1" in error


def test_a_supply_row_that_leaves_no_whole_tail_fails_and_names_it(tmp_path, capsys):
    stage = _spec_with_limits(tmp_path, "max = 2.5", "max = 0.01")
    assert cli.main(["size", str(stage), "--trials", "2", "--out", str(tmp_path)]) == 1
    assert "the supply row of 0.01 mA leaves less than" in capsys.readouterr().err


# HAND CALCULATION AT ss_3v0

def test_gbw_by_hand(sized, plan):
    figures = sized["corners"]["ss_3v0"]["figures"]
    cs, cf = plan["capacitors"]["cs_pf"], plan["capacitors"]["cf_pf"]
    beta = cf / (cs + cf + figures["cp_pf"])
    ceff = figures["c_out_pf"] + plan["next_stage"]["load_pf"] + cf * (1 - beta)
    gbw = figures["gm_in_ms"] * 1e-3 / (2 * math.pi * ceff * 1e-12)
    assert figures["gbw_mhz"] * 1e6 == pytest.approx(gbw, rel=0.01)


def test_phi1_loop_crossing_by_hand(sized, plan):
    # One pole at the folding node, the switches at VCM. The sizer's half circuit adds the sink node, the
    # boosters and the input pair's gate-drain coupling, which move the crossing by 5 % and the margin by 2
    # degrees at ss_3v0 of the committed design, so the bounds are 10 % and 4 degrees.
    f = sized["corners"]["ss_3v0"]["figures"]
    gm, g = f["gm_in_ms"] * 1e-3, f["output_conductance_ns"] * 1e-9
    c_out, cp = f["c_out_phi1_pf"] * 1e-12, f["cp_pf"] * 1e-12
    array = (plan["capacitors"]["cs_pf"] + plan["capacitors"]["cf_pf"]) * 1e-12
    r_unity, r_bottom, pole = f["r_unity_ohm"], f["r_bottom_vcm_ohm"], 2 * math.pi * f["fold_pole_mhz"] * 1e6

    def loop(frequency):
        s = 2j * math.pi * frequency
        summing = 1 / (s * cp + 1 / (r_bottom + 1 / (s * array)))  # summing node with the array behind its switch
        output = 1 / (g + s * c_out + 1 / (r_unity + summing))
        return gm / (1 + s / pole) * output * summing / (r_unity + summing)

    low, high = 1e6, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    assert f["phi1_ugf_mhz"] * 1e6 == pytest.approx(low, rel=0.10)
    margin = 180 + math.degrees(cmath.phase(loop(low)))
    assert f["phi1_margin_deg"] == pytest.approx(margin, abs=4.0)


def test_input_pair_offset_by_hand(sized):
    pair = sized["devices"]["in"]
    coefficient = kit.threshold_mismatch("sky130_fd_pr__nfet_g5v0d10v5")  # V um
    expected = math.sqrt(2) * coefficient / math.sqrt(pair["w"] * pair["l"]) * 1e3
    assert sized["corners"]["ss_3v0"]["figures"]["offset_pair_mv"] == pytest.approx(expected, rel=0.01)


# REPEATABILITY AND GARBLED INPUT

def test_same_seed_gives_the_same_sizes(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    for out in (first, second):
        cli.main(["size", str(STAGE1), "--trials", "6", "--out", str(out)])
    assert (first / "stage1.json").read_bytes() == (second / "stage1.json").read_bytes()


def test_missing_plan_fails(tmp_path, capsys):
    assert cli.main(["size", str(STAGE1), "--plan", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "plan not found" in capsys.readouterr().err


def test_plan_with_a_missing_field_fails(tmp_path, capsys, plan):
    broken = json.loads(json.dumps(plan))
    del broken["capacitors"]["cs_pf"]
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(broken))
    assert cli.main(["size", str(STAGE1), "--plan", str(path), "--out", str(tmp_path)]) == 1
    assert "the plan has no positive capacitors.cs_pf" in capsys.readouterr().err


def test_table_missing_a_corner_fails(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in (ROOT / "build" / "tables").glob("*.csv"):
        if not path.name.endswith("_ss.csv"):
            shutil.copy(path, folder / path.name)
    assert cli.main(["size", str(STAGE1), "--tables", str(folder), "--out", str(tmp_path)]) == 1
    assert "no table of nfet_g5v0d10v5 at ss for corner ss_3v0" in capsys.readouterr().err


def test_design_with_a_missing_variable_fails(sized):
    values = dict(sized["design"])
    del values["l_in"]
    with pytest.raises(ValueError, match="design: missing key l_in"):
        Design.from_dict(values)


# NETLIST

def test_netlist_takes_the_booster_sizes_from_their_one_function(sized, monkeypatch):
    plain = ota_cell.netlist_context(sized)["devices"]["bp_tail"]
    original = record.booster_sizes

    def halved(data):
        sizes = original(data)
        sizes["bp_tail"]["fingers"] = max(1, sizes["bp_tail"]["fingers"] // 2)
        return sizes

    monkeypatch.setattr(record, "booster_sizes", halved)
    changed = ota_cell.netlist_context(sized)["devices"]["bp_tail"]
    assert changed["fingers"] < plain["fingers"] or sized["devices"]["bp_tail"]["fingers"] == 1


def test_record_without_devices_fails(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"switches": {}, "cmfb": {}, "ibias_ua": 10}))
    with pytest.raises(record.RecordError, match="has no devices"):
        record.load(path)


@pytest.mark.parametrize("sense, value, with_margin, met", [
    ("min", 72.25, False, True), ("min", 72.24, False, False),
    ("min", 75.25, True, True), ("min", 75.24, True, False),
    ("max", 2.5, False, True), ("max", 2.51, False, False),
])
def test_row_just_inside_and_just_past_its_limit(sense, value, with_margin, met):
    limit, margin = (72.25, 3.0) if sense == "min" else (2.5, 0.25)
    row = rows.Row("any", "figure", limit, sense, margin=margin)
    assert (row.violation(value, with_margin) == 0) is met


def test_record_that_is_not_json_fails(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"devices": ')
    with pytest.raises(record.RecordError, match="not valid JSON"):
        record.load(path)
