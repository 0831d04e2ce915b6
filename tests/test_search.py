import dataclasses
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gomsa import cli, spec
from gomsa.sizing import ota, search, space, start
from gomsa.sizing.design import FINGER_MIN_UM, Design

ROOT = Path(__file__).parents[1]
STAGE1 = ROOT / "specs" / "stage1.toml"
STAGE2 = ROOT / "specs" / "stage2.toml"
TWELVE_BIT = ROOT / "tests" / "cases" / "sizing" / "twelve_bit.toml"
TWENTY_MSPS = ROOT / "tests" / "cases" / "sizing" / "twenty_msps.toml"
FIXED_CEILING_FEASIBLE = 2  # runs of 600 that met every row at 20 MS/s with the fixed 100 um switch ceiling (b7bb951)
RECORD = ROOT / "build" / "sizing" / "stage1.json"
RECORD2 = ROOT / "build" / "sizing" / "stage2.json"
PLAN = ROOT / "build" / "plan" / "stage1.json"
TABLES = ROOT / "build" / "tables"
SEED_SPREAD = 0.15
TWELVE_BIT_TRIALS = 150  # its trials cost about three times stage 1's


@pytest.fixture(scope="module")
def sized():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def evaluation(stage, loads):
    return search.Evaluation(stage, loads, search.mismatch(), TABLES)


# RANKING AND THE EARLY DROP

def test_unsized_ranks_below_every_sized_and_infeasible_below_feasible():
    ranks = [(search.UNSIZED, 0.0), (search.INFEASIBLE, 1e9), (search.FEASIBLE, 1e3), (search.INFEASIBLE, 0.01)]
    assert sorted(ranks) == [(search.FEASIBLE, 1e3), (search.INFEASIBLE, 0.01), (search.INFEASIBLE, 1e9),
                             (search.UNSIZED, 0.0)]


@pytest.mark.parametrize("penalty, current, beat, dropped", [
    (0.0, 0.80, (search.FEASIBLE, 0.80), True),  # as much current as the incumbent
    (0.0, 0.7999, (search.FEASIBLE, 0.80), False),
    (1e-6, 0.5, (search.FEASIBLE, 0.80), True),  # misses a row
    (2.0, 0.5, (search.INFEASIBLE, 2.0), True),
    (1.999, 0.5, (search.INFEASIBLE, 2.0), False),
    (0.0, 9.0, (search.INFEASIBLE, 2.0), False),  # meets every row so far
    (5.0, 9.0, (search.UNSIZED, 0.0), False),
    (5.0, 9.0, None, False),  # nothing complete yet
])
def test_a_run_is_dropped_only_when_it_can_no_longer_rank_above(penalty, current, beat, dropped):
    assert search.cannot_beat(penalty, current, beat) is dropped


def test_the_drop_agrees_with_a_run_of_every_corner(evaluation, sized):
    design = Design.from_dict(dict(sized["design"], tail_units=sized["design"]["tail_units"] - 6))
    whole = evaluation.run(design)
    beat = (search.FEASIBLE, sized["corners"]["ss_3v0"]["figures"]["supply_ma"])
    dropped = evaluation.run(design, after_corner=lambda _corner, penalty, current: search.cannot_beat(
        penalty, current, beat))
    assert whole.rank[0] == search.INFEASIBLE and dropped.stopped is not None
    assert dropped.rank <= whole.rank  # what was run is a part of the whole


def test_the_sized_design_ranks_as_the_record_says(evaluation, sized):
    outcome = evaluation.run(Design.from_dict(sized["design"]))
    assert outcome.complete and outcome.rank[0] == search.FEASIBLE
    assert [corner.name for corner, _figures in outcome.results] == [corner.name for corner in evaluation.stage.corners]
    assert outcome.rank[1] == pytest.approx(max(data["figures"]["supply_ma"] for data in sized["corners"].values()))


@pytest.mark.parametrize("order", [1, -1])
def test_the_current_of_a_run_is_its_greatest_in_either_corner_order(evaluation, sized, order):
    outcome = evaluation.run(Design.from_dict(sized["design"]), corners=evaluation.corners[::order])
    currents = [figures["supply_ma"] for _corner, figures in outcome.results]
    assert len(set(currents)) > 1 and outcome.rank == (search.FEASIBLE, max(currents))


# EVERY POINT CAN BE SIZED

def test_a_one_unit_leg_too_narrow_for_a_finger_takes_a_longer_length(sized, stage):
    design = Design.from_dict(dict(sized["design"], l_nsrc=0.5, gm_id_nsrc=4.0, l_psrc=0.5, gm_id_psrc=4.0))
    narrow = ota.width_at(ota.tables.load(ota.NFET, "tt", TABLES), 4.0, 10e-6, 0.5, 0.5, 0.0)
    assert narrow < FINGER_MIN_UM  # the case is one that the old sizer refused
    devices = ota.size(design, TABLES, stage.converter["vcm_v"], stage.sizing["headroom_v"])
    assert all(device.finger_w >= FINGER_MIN_UM - 1e-9 for device in devices.values())
    assert devices["b_ref"].l > 0.5 and devices["tail"].l == devices["b_ref"].l
    assert devices["tail"].w == pytest.approx(devices["b_ref"].w * design.tail_units, rel=1e-3)


NMOS_MIRRORS = ("tail", "b_pleg", "b_gpleg", "bp_tail", "bp_sink", "bn_sink", "bp_cm_tail", "bn_cm_tail")
PMOS_MIRRORS = ("src", "bp_src", "bn_src", "bn_tail", "b_cmleg", "b_gnleg")


def test_every_mirror_copy_keeps_its_unit_finger(sized):
    devices = sized["devices"]
    for unit, copies in (("b_ref", NMOS_MIRRORS), ("b_pdiode", PMOS_MIRRORS)):
        for name in copies:
            assert isinstance(devices[name]["fingers"], int), name
            assert devices[name]["finger_w"] == pytest.approx(devices[unit]["finger_w"], abs=0.006), name
            assert devices[name]["w"] / devices[unit]["w"] == pytest.approx(devices[name]["ibias_ratio"], rel=2e-3)


def test_every_corner_of_the_box_can_be_sized(stage, box):
    for pick in (0, -1):
        values = {name: box.values(name)[pick] for name in box.names}
        devices = ota.size(Design(**values), TABLES, stage.converter["vcm_v"], stage.sizing["headroom_v"])
        assert all(device.finger_w >= FINGER_MIN_UM - 1e-9 for device in devices.values())


def test_a_value_off_the_box_fails(box):
    with pytest.raises(ValueError, match="not a value of the search box"):
        box.index_of("gm_id_in", 14.25)
    with pytest.raises(ValueError, match="not a number"):
        box.snap("tail_units", float("nan"))
    assert box.snap("tail_units", 1e6, up=True) == box.values("tail_units")[-1]
    assert box.snap("tail_units", 21, up=True) == 22


def test_a_design_that_cannot_be_sized_still_writes_a_record_and_exits_1(tmp_path, monkeypatch, capsys):
    def refuse(*_args, **_kwargs):
        raise ota.SizingError("planted refusal")

    monkeypatch.setattr(ota, "size", refuse)
    assert cli.main(["size", str(STAGE1), "--trials", "3", "--out", str(tmp_path)]) == 1
    record = json.loads((tmp_path / "stage1.json").read_text())
    assert record["feasible"] is False and "planted refusal" in record["error"]
    assert record["search"]["unsized"] == 3 and record["search"]["sized"] == 0
    assert "no trial of 3 could be sized" in capsys.readouterr().err


def test_an_infeasible_search_exits_1_and_its_record_says_so(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "mdac.limits.toml").read_text().replace("max = 2.5", "max = 0.1", 1))
    stage_path = tmp_path / "stage.toml"
    stage_path.write_text(STAGE1.read_text().replace('"signoff/mdac.limits.toml"', f'"{limits}"'))
    assert cli.main(["size", str(stage_path), "--trials", "4", "--out", str(tmp_path)]) == 1
    record = json.loads((tmp_path / "stage.json").read_text())
    assert record["feasible"] is False and record["search"]["feasible"] == 0
    assert any(row["name"] == "supply_current" and not row["met"] for row in record["rows"])
    assert "no feasible trial of 4" in capsys.readouterr().err


# THE START

def test_the_start_is_built_from_the_specification(stage, box):
    plan = search.load_plan(PLAN)
    loads = search.loads_of(stage, plan)
    design, notes = start.construct(stage, loads, TABLES, search.mismatch(), box)
    names = [step["name"] for step in notes.steps]
    assert {"tau_phi1_ns", "gm1_ms", "tail_units", "l_in", "booster_tail_units", "w_unity_um"} <= set(names)
    assert all(box.index_of(name, value) >= 0 for name, value in design.as_dict().items())

    # half the rate: twice the windows, so less gm and no more tail
    slow = dataclasses.replace(stage, converter=dict(stage.converter, sample_rate_hz=5e6))
    slow_loads = search.loads_of(slow, plan)
    assert slow_loads.phi1_window == pytest.approx(2 * loads.phi1_window)
    assert slow_loads.phi2_window == pytest.approx(2 * loads.phi2_window)
    slow_design, slow_notes = start.construct(slow, slow_loads, TABLES, search.mismatch(), box)
    gm = {step["name"]: step["value"] for step in notes.steps}["gm1_ms"]
    slow_gm = {step["name"]: step["value"] for step in slow_notes.steps}["gm1_ms"]
    assert slow_gm < 0.6 * gm and slow_design.tail_units <= design.tail_units


def test_the_record_keeps_the_start_and_how_it_was_built(sized):
    assert sized["feasible"] is True
    assert sized["start"]["construction"][0]["name"] == "corner"
    assert set(sized["start"]["design"]) == set(sized["design"])
    counts = sized["search"]
    assert counts["trials"] == counts["sized"] + counts["unsized"] and counts["feasible"] >= 1


def test_phi2_settles_further_at_half_the_rate(evaluation, sized, stage):
    design = Design.from_dict(sized["design"])
    slow = dataclasses.replace(stage, converter=dict(stage.converter, sample_rate_hz=5e6))
    slow_evaluation = search.Evaluation(slow, search.loads_of(slow, search.load_plan(PLAN)), search.mismatch(),
                                        TABLES)
    corner = [corner for corner in stage.corners if corner.name == "ss_3v0"]
    fast = evaluation.run(design, corners=corner).results[0][1]
    half = slow_evaluation.run(design, corners=corner).results[0][1]
    assert half["phi2_settling_lsb"] < fast["phi2_settling_lsb"]
    assert half["phi1_sample_lsb"] < fast["phi1_sample_lsb"]


@pytest.mark.parametrize("shift, expected", [(0.0, 6.0), (-1e-6, 6.5)])
def test_the_least_gm_id_whose_vdsat_fits_is_taken(shift, expected):
    table = ota.tables.load(ota.NFET, "ss", TABLES)
    room = table.at_gm_id(6.0, 1.0, 0.5, 0.0).vdsat + shift
    assert start._least_gm_id(table, 1.0, room, 0.5, 0.0, 6.0, 12.0) == expected


@pytest.mark.parametrize("shift, expected", [(0.0, 0.8), (1e-6, 1.0)])
def test_the_shortest_length_that_holds_a_bound_is_taken(shift, expected):
    assert start._shortest(lambda length: length >= 0.8 + shift) == expected


# WHOLE SEARCHES

def _size(spec_path, out, plan=None, trials=None, seed=None):
    command = [sys.executable, "-m", "gomsa", "size", str(spec_path), "--out", str(out)]
    for option, value in (("--plan", plan), ("--trials", trials), ("--seed", seed)):
        if value is not None:
            command += [option, str(value)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """Seeds 2 and 3 of stage 1, the 12-bit case and stage 1 at 20 MS/s, run side by side."""
    folder = tmp_path_factory.mktemp("searches")
    jobs = {}
    for seed in (2, 3):
        jobs[f"seed{seed}"] = (STAGE1, folder / f"seed{seed}", None, None, seed)
    for name, path, trials in (("twelve_bit", TWELVE_BIT, TWELVE_BIT_TRIALS), ("twenty_msps", TWENTY_MSPS, None)):
        planned = subprocess.run([sys.executable, "-m", "gomsa", "plan", str(path), "--out", str(folder)],
                                 cwd=ROOT, capture_output=True, text=True)
        assert planned.returncode == 0, planned.stderr
        jobs[name] = (path, folder / name, folder / f"{name}.json", trials)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(_size, *job) for name, job in jobs.items()}
        done = {name: future.result() for name, future in futures.items()}
    return {name: (done[name], jobs[name][1] / f"{Path(jobs[name][0]).stem}.json") for name in jobs}


def test_seeds_1_2_and_3_each_size_stage_1_within_15_percent(searches, sized):
    currents = {1: max(data["figures"]["supply_ma"] for data in sized["corners"].values())}
    for seed in (2, 3):
        result, path = searches[f"seed{seed}"]
        assert result.returncode == 0, result.stderr
        record = json.loads(path.read_text())
        assert record["feasible"] is True and record["search"]["seed"] == seed
        currents[seed] = max(data["figures"]["supply_ma"] for data in record["corners"].values())
    assert max(currents.values()) <= (1 + SEED_SPREAD) * min(currents.values()), currents


def test_stage_2_sizes_feasibly():
    record = json.loads(RECORD2.read_text())
    assert record["feasible"] is True and all(row["met"] for row in record["rows"])
    assert record["specification"] == "specs/stage2.toml"


def test_a_12_bit_specification_sizes_or_exits_1_with_its_misses(searches):
    result, path = searches["twelve_bit"]
    assert "Traceback" not in result.stderr
    record = json.loads(path.read_text())
    if result.returncode == 0:
        assert record["feasible"] is True
    else:
        assert result.returncode == 1 and record["feasible"] is False
        assert "no feasible trial" in result.stderr or "could be sized" in result.stderr
        for row in record.get("rows", []):
            if not row["met"]:
                assert f"row {row['name']} missed" in result.stderr


def test_a_20_msps_specification_moves_the_ceiling_and_not_the_verdict(searches):
    result, path = searches["twenty_msps"]
    assert "Traceback" not in result.stderr
    record = json.loads(path.read_text())
    assert record["search"]["trials"] == 600
    assert record["search"]["feasible"] > FIXED_CEILING_FEASIBLE
    assert record["box"]["w_bottom_um"]["high"] > 100
    assert not [edge for edge in record["edges"] if edge["variable"].startswith("w_") and edge["side"] == "high"]


def test_every_edge_of_the_kept_design_is_an_edge_of_its_box(sized, box):
    assert sized["box"] == box.as_dict()
    for edge in sized["edges"]:
        limits = sized["box"][edge["variable"]]
        assert edge["value"] == limits[edge["side"]] and edge["reason"] == limits[f"{edge['side']}_edge"]
    inside = [name for name in box.names if name not in {edge["variable"] for edge in sized["edges"]}]
    assert all(box.values(name)[0] < sized["design"][name] < box.values(name)[-1] for name in inside)


def test_a_design_whose_output_runs_into_its_cascodes_has_figures_and_misses_the_row(tmp_path):
    # the start of the 12-bit case, whose tail of 1.22 mA puts S above the low end of the phi1 excursion
    planned = subprocess.run([sys.executable, "-m", "gomsa", "plan", str(TWELVE_BIT), "--out", str(tmp_path)],
                             cwd=ROOT, capture_output=True, text=True)
    assert planned.returncode == 0, planned.stderr
    stage = spec.load(TWELVE_BIT)
    loads = search.loads_of(stage, search.load_plan(tmp_path / "twelve_bit.json"))
    design, _notes = start.construct(stage, loads, TABLES, search.mismatch(), space.build(stage, loads, TABLES))
    evaluation = search.Evaluation(stage, loads, search.mismatch(), TABLES)
    outcome = evaluation.run(design, corners=[corner for corner in evaluation.corners if corner.name == "ss_3v6"])
    assert outcome.error is None and outcome.rank[0] == search.INFEASIBLE
    figures = outcome.results[0][1]
    low = loads.vcm - max(loads.swing, figures["phi1_excursion_v"])
    assert low - figures["nodes"]["s"] < 0.05  # below the tables' least VDS
    assert figures["output_margin_v"] < low - figures["nodes"]["s"]
