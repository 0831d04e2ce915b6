import dataclasses
import json
import shutil
from pathlib import Path

import optuna
import pytest
from optuna.distributions import FloatDistribution

from gomsa import cli
from gomsa.sizing import search, space, study as studies
from gomsa.sizing.design import Design

ROOT = Path(__file__).parents[1]
STAGE1 = ROOT / "specs" / "stage1.toml"
PLAN = ROOT / "build" / "plan" / "stage1.json"
TABLES = ROOT / "build" / "tables"
RECORD = ROOT / "build" / "sizing" / "stage1.json"
SHORT = 70  # trials of the resume cases; stage 1 meets every row from trial 63 on
STOP_AT = 17  # trial of SHORT at which a run is stopped


@pytest.fixture(scope="module")
def sized():
    return json.loads(RECORD.read_text())


def _size(out, *extra):
    return cli.main(["size", str(STAGE1), "--out", str(out), *extra])


# THE BOX

def test_the_box_edges_follow_from_the_supply_row(stage, loads):
    doubled = dataclasses.replace(stage, rows=dict(stage.rows, supply_current=("max", 5.0)))
    low, high = space.build(stage, loads, TABLES), space.build(doubled, loads, TABLES)
    assert low.values("tail_units")[-1] == 250 and high.values("tail_units")[-1] == 500
    assert (low.values("booster_branch_units")[-1], high.values("booster_branch_units")[-1]) == (62, 125)
    assert "supply row" in low.ranges["tail_units"].high.reason


def test_a_larger_array_widens_the_switch_ceiling(stage, loads, box):
    larger = space.build(stage, dataclasses.replace(loads, cs=2 * loads.cs, cf=2 * loads.cf), TABLES)
    ratio = larger.values("w_bottom_um")[-1] / box.values("w_bottom_um")[-1]
    assert ratio == pytest.approx(2.0, rel=0.01)
    assert box.values("w_bottom_um")[0] == 5.0 == larger.values("w_bottom_um")[0]


def test_the_switch_ceiling_against_a_hand_figure(loads, box):
    # Hand figure: a 0.5 um thick-oxide gate of about 2.9 fF/um2 puts half its 1.45 fF/um on each side, so
    # the two devices of a gate give about 1.45 fF/um a side before their junctions, and less than 3.5 fF/um
    # with them.
    per_um = (loads.cs + loads.cf) / box.values("w_unity_um")[-1]
    assert 1.45e-15 < per_um < 3.5e-15
    table_n = space.tables.load(space.ota.NFET, "tt", TABLES)
    table_p = space.tables.load(space.ota.PFET, "tt", TABLES)
    side = space.ota.switch(table_n, table_p, box.values("w_unity_um")[-1], loads.vcm, 3.0)[1]
    assert side <= loads.cs + loads.cf < side + space.ota.switch(table_n, table_p, 1.0, loads.vcm, 3.0)[1]


def test_a_supply_row_below_the_least_current_fails(stage, loads):
    starved = dataclasses.replace(stage, rows=dict(stage.rows, supply_current=("max", 0.01)))
    with pytest.raises(space.BoxError, match="supply row"):
        space.build(starved, loads, TABLES)


def test_the_gm_id_edges_come_from_the_tables(box):
    def vdsat(process, gm_id, length):
        return space.tables.load(space.ota.NFET, process, TABLES).at_gm_id(gm_id, length, 0.5, 0.0).vdsat

    def reached(process, gm_id, length):
        try:
            vdsat(process, gm_id, length)
        except ValueError:
            return False
        return True

    processes, step = ("tt", "ss", "ff"), space.GM_ID_STEP
    low, high = box.ranges["gm_id_ns"].low.value, box.ranges["gm_id_ns"].high.value
    assert all(vdsat(process, low, length) < 0.5 for process in processes for length in space.LENGTHS)
    assert any(vdsat(process, low - step, length) >= 0.5 for process in processes for length in space.LENGTHS)
    assert all(reached(process, high, length) for process in processes for length in space.LENGTHS)
    assert not all(reached(process, high + step, length) for process in processes for length in space.LENGTHS)


@pytest.mark.parametrize("pick, side", [(0, "low"), (-1, "high")])
def test_a_design_at_an_edge_names_it(sized, box, pick, side):
    inside = Design.from_dict(sized["design"])
    at_edge = dataclasses.replace(inside, tail_units=box.values("tail_units")[pick],
                                  w_unity_um=box.values("w_unity_um")[pick])
    found = {(name, found_side) for name, found_side, _value, _reason in box.edges(at_edge)}
    assert {("tail_units", side), ("w_unity_um", side)} <= found
    assert not {name for name, _side, _value, _reason in box.edges(inside)} & {"tail_units", "w_unity_um"}


def test_every_value_of_the_box_survives_optuna(box):
    distributions = studies.distributions(box)
    for name in box.names:
        for value in (box.values(name)[0], box.values(name)[len(box.values(name)) // 2], box.values(name)[-1]):
            distribution = distributions[name]
            back = distribution.to_external_repr(distribution.to_internal_repr(value))
            assert box.snap(name, back) == value, name
    with pytest.raises(studies.StudyError, match="no parameter tail_units"):
        studies.design_of(box, {name: box.values(name)[0] for name in box.names if name != "tail_units"})


# THE PRUNER
# A study in memory with one complete trial as the incumbent, and a second trial that reports two corners.

def _incumbent_study(value, penalty):
    study = optuna.create_study(pruner=studies.IncumbentPruner())
    _complete(study, value, penalty)
    return study


def _pruned_at(study, corners):
    """The index of the corner after which the pruner drops the trial, or None."""
    trial = study.ask()
    penalty, current = 0.0, 0.0
    for step, (corner_penalty, corner_current) in enumerate(corners):
        penalty += corner_penalty
        current = max(current, corner_current)
        trial.set_user_attr(studies.PENALTY, penalty)
        trial.report(current, step)
        if trial.should_prune():
            return step
    return None


@pytest.mark.parametrize("order", [1, -1])
def test_the_pruner_keeps_an_infeasible_trial_that_would_become_the_incumbent(order):
    study = _incumbent_study(0.5, 2.0)
    assert _pruned_at(study, [(0.5, 0.9), (1.4, 0.9)][::order]) is None  # 1.9 in all against 2.0
    assert _pruned_at(study, [(0.5, 0.9), (1.6, 0.9)][::order]) == 1  # 2.1, known only after both


@pytest.mark.parametrize("order", [1, -1])
def test_the_pruner_keeps_a_feasible_trial_of_less_current(order):
    study = _incumbent_study(0.80, 0.0)
    assert _pruned_at(study, [(0.0, 0.70), (0.0, 0.79)][::order]) is None
    assert _pruned_at(study, [(0.0, 0.70), (0.0, 0.81)][::order]) == (1 if order == 1 else 0)
    assert _pruned_at(study, [(0.0, 0.70), (1e-6, 0.10)][::order]) == (1 if order == 1 else 0)


def test_the_pruner_never_drops_without_a_complete_trial():
    study = optuna.create_study(pruner=studies.IncumbentPruner())
    assert _pruned_at(study, [(5.0, 3.0), (5.0, 3.0)]) is None


def test_a_corner_reported_without_its_penalty_fails():
    study = _incumbent_study(0.80, 0.0)
    trial = study.ask()
    trial.report(0.9, 0)
    with pytest.raises(studies.StudyError, match="without its penalty"):
        trial.should_prune()


def _complete(study, value, penalty):
    study.add_trial(optuna.trial.create_trial(
        params={"x": 0.0}, distributions={"x": FloatDistribution(0.0, 1.0)}, value=value,
        system_attrs={f"constraints:{studies.CONSTRAINT}": penalty}))


@pytest.mark.parametrize("order", [1, -1])
def test_the_incumbent_is_the_best_complete_trial_in_either_order(order):
    for trials in ([(0.80, 0.0), (0.70, 0.0)], [(0.50, 1.0), (0.90, 0.0)], [(0.50, 2.0), (0.40, 1.5)]):
        study = optuna.create_study()
        for value, penalty in trials[::order]:
            _complete(study, value, penalty)
        best = studies.incumbent(studies.counted_trials(study))
        expected = min(trials, key=lambda item: (item[1] > 0, item[1] if item[1] > 0 else item[0]))
        assert (best.value, best.constraints[studies.CONSTRAINT]) == expected


def test_a_complete_trial_without_its_constraint_fails():
    study = optuna.create_study()
    study.add_trial(optuna.trial.create_trial(params={"x": 0.0}, distributions={"x": FloatDistribution(0.0, 1.0)},
                                              value=1.0))
    with pytest.raises(studies.StudyError, match="has no rows constraint"):
        studies.incumbent(studies.counted_trials(study))


# THE SAMPLER

def test_the_local_search_refuses_a_history_of_another_sampler(box, sized):
    design = Design.from_dict(sized["design"])
    study = optuna.create_study(sampler=studies.LocalSearchSampler(box, design, 1))
    other = dataclasses.replace(design, tail_units=box.values("tail_units")[-1])
    study.add_trial(optuna.trial.create_trial(
        params=studies.params_of(other), distributions=studies.distributions(box), value=1.0,
        system_attrs={f"constraints:{studies.CONSTRAINT}": 0.0}))
    with pytest.raises(studies.StudyError, match="not the local search's move"):
        study.ask(fixed_distributions=studies.distributions(box))


def test_the_moves_start_at_the_start_and_follow_the_seed(box, sized):
    design = Design.from_dict(sized["design"])
    first = studies.local_moves(box, design, 1)
    second = studies.local_moves(box, design, 1)
    other = studies.local_moves(box, design, 2)
    assert next(first) == next(second) == next(other) == box.indices(design)
    moves = [[generator.send(False) for _ in range(5)] for generator in (first, second, other)]
    assert moves[0] == moves[1] != moves[2]
    assert all(sum(candidate[name] != box.index_of(name, getattr(design, name)) for name in box.names) == 1
               for candidate in moves[0])


# WHOLE STUDIES

@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    out = tmp_path_factory.mktemp("whole")
    assert _size(out, "--trials", str(SHORT)) == 0
    return out, json.loads((out / "stage1.json").read_text())


def test_a_study_resumed_after_a_count_gives_the_same_record(tmp_path, whole):
    assert _size(tmp_path, "--trials", str(STOP_AT)) == 1  # none feasible yet
    assert _size(tmp_path, "--trials", str(SHORT), "--resume") == 0
    assert json.loads((tmp_path / "stage1.json").read_text()) == whole[1]


def test_a_study_interrupted_inside_a_trial_resumes_to_the_same_record(tmp_path, whole, monkeypatch, capsys):
    original = search.Evaluation.run
    calls = {"count": 0}

    def interrupted(self, *args, **kwargs):
        calls["count"] += 1
        if calls["count"] == STOP_AT:
            raise KeyboardInterrupt
        return original(self, *args, **kwargs)

    monkeypatch.setattr(search.Evaluation, "run", interrupted)
    assert _size(tmp_path, "--trials", str(SHORT)) == 130
    assert "--resume continues" in capsys.readouterr().err
    monkeypatch.setattr(search.Evaluation, "run", original)
    assert _size(tmp_path, "--trials", str(SHORT), "--resume") == 0
    stored = optuna.load_study(study_name="stage1", storage=f"sqlite:///{tmp_path / 'stage1.db'}")
    assert len(stored.trials) == SHORT + 1  # the interrupted trial stays in the file, uncounted
    assert json.loads((tmp_path / "stage1.json").read_text()) == whole[1]


def test_the_record_names_optuna_s_best_trial(whole):
    out, record = whole
    stored = optuna.load_study(study_name="stage1", storage=f"sqlite:///{out / 'stage1.db'}")
    assert record["feasible"] is True and record["search"]["feasible"] >= 1
    assert {name: stored.best_trial.params[name] for name in record["design"]} == record["design"]
    assert record["search"]["method"] == "Optuna study" and record["search"]["study"] == "stage1.db"
    # the record keeps six significant digits
    assert stored.best_trial.value == pytest.approx(
        max(data["figures"]["supply_ma"] for data in record["corners"].values()), rel=1e-5)


# REFUSALS

def test_a_study_of_another_plan_is_refused(tmp_path, capsys):
    assert _size(tmp_path, "--trials", "2") in (0, 1)  # the start misses rows
    plan = json.loads(PLAN.read_text())
    plan["capacitors"]["cs_pf"] *= 1.01
    other = tmp_path / "other_plan.json"
    other.write_text(json.dumps(plan))
    assert _size(tmp_path, "--trials", "4", "--resume", "--plan", str(other)) == 1
    assert "another plan" in capsys.readouterr().err


def test_a_study_of_another_specification_is_refused(tmp_path, capsys):
    assert _size(tmp_path, "--trials", "2") in (0, 1)  # the start misses rows
    folder = tmp_path / "changed"
    folder.mkdir()
    changed = folder / "stage1.toml"
    changed.write_text(STAGE1.read_text().replace("target_uv = 170", "target_uv = 169"))
    shutil.copy(tmp_path / "stage1.db", folder / "stage1.db")
    assert cli.main(["size", str(changed), "--out", str(folder), "--trials", "4", "--resume"]) == 1
    assert "another specification" in capsys.readouterr().err


def test_a_study_of_another_seed_or_sampler_is_refused(tmp_path, capsys):
    assert _size(tmp_path, "--trials", "2") in (0, 1)  # the start misses rows
    assert _size(tmp_path, "--trials", "4", "--resume", "--seed", "2") == 1
    assert "another seed" in capsys.readouterr().err
    assert _size(tmp_path, "--trials", "4", "--resume", "--sampler", "tpe") == 1
    assert "another sampler" in capsys.readouterr().err


def test_a_garbled_study_file_fails(tmp_path, capsys):
    (tmp_path / "stage1.db").write_bytes(b"not a database, " * 64)
    assert _size(tmp_path, "--trials", "2", "--resume") == 1
    assert "stage1.db" in capsys.readouterr().err


def test_resuming_without_a_study_file_fails(tmp_path, capsys):
    assert _size(tmp_path, "--trials", "2", "--resume") == 1
    assert "no study to resume" in capsys.readouterr().err


@pytest.mark.parametrize("count", ["0", "-3"])
def test_a_trial_count_below_one_fails(tmp_path, capsys, count):
    (tmp_path / "stage1.db").write_text("kept")
    assert _size(tmp_path, "--trials", count) == 1
    assert "1 or more" in capsys.readouterr().err
    assert (tmp_path / "stage1.db").read_text() == "kept"  # a refused count leaves the study alone


def test_the_cli_offers_every_sampler_and_no_other(tmp_path, capsys):
    for name in studies.SAMPLERS:
        # accepted by the parser, then refused for the missing specification
        assert cli.main(["size", str(tmp_path / "none.toml"), "--sampler", name]) == 1
    with pytest.raises(SystemExit):
        cli.main(["size", str(STAGE1), "--sampler", "nokit"])
    assert "invalid choice: 'nokit'" in capsys.readouterr().err
    with pytest.raises(studies.StudyError, match="unknown sampler"):
        studies.make_sampler("nokit", None, None, 1)
