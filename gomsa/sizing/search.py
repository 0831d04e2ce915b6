"""Optuna search of lengths, inversion levels and currents for the least supply current."""

import time

import optuna

from gomsa import kit, tables
from gomsa.files import read_json
from gomsa.sizing import ota, performance, rows as row_rules
from gomsa.sizing.design import Design
from gomsa.tables import grid

PLAN_FIELDS = {"capacitors": ("cs_pf", "cf_pf"), "next_stage": ("load_pf", "scale")}
# the corners whose rows fail most often go first, so that a hopeless trial stops early
ORDER = ("ss_3v0", "ff_3v6", "tt_3v0", "ss_3v6", "ff_3v0", "tt_3v6")
PROGRESS_EVERY = 25

# search space
LENGTH_NAMES = ("l_in", "l_nsrc", "l_psrc", "l_pc", "l_nc", "l_ns", "l_bi")
GM_ID = {"gm_id_in": (6.0, 18.0), "gm_id_nsrc": (4.0, 12.0), "gm_id_psrc": (4.0, 12.0), "gm_id_pc": (6.0, 16.0),
         "gm_id_nc": (6.0, 16.0), "gm_id_ns": (4.0, 12.0), "gm_id_bi": (6.0, 16.0)}
UNITS = {"tail_units": (10, 40, 2), "branch_units": (4, 30, 1), "booster_tail_units": (2, 10, 2),
         "booster_branch_units": (2, 6, 1)}
SWITCH_UM = (5.0, 60.0)
MARGIN_V = (0.0, 0.15)
# A feasible design of an earlier search, so that the search starts inside the rows
START = {"l_in": 1.0, "gm_id_in": 16.0, "l_nsrc": 1.0, "gm_id_nsrc": 10.5, "l_psrc": 1.5, "gm_id_psrc": 5.5,
         "l_pc": 0.8, "gm_id_pc": 15.0, "l_nc": 1.5, "gm_id_nc": 12.0, "l_ns": 1.5, "gm_id_ns": 9.0,
         "l_bi": 0.8, "gm_id_bi": 9.5, "tail_units": 20, "branch_units": 11, "booster_tail_units": 8,
         "booster_branch_units": 2, "margin_v": 0.04, "w_unity_um": 35.0, "w_bottom_um": 41.0,
         "w_feedback_um": 20.0}
MISS = 1e3  # objective of a trial that cannot be evaluated


class SearchError(ValueError):
    pass


def load_plan(path):
    plan = read_json(path, "plan", SearchError, "; gomsa plan writes it")
    for section, keys in PLAN_FIELDS.items():
        for key in keys:
            value = plan.get(section, {}).get(key) if isinstance(plan.get(section), dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise SearchError(f"{path}: the plan has no positive {section}.{key}")
    return plan


def loads_of(stage, plan):
    converter = stage.converter
    return performance.Loads(
        cs=plan["capacitors"]["cs_pf"] * 1e-12, cf=plan["capacitors"]["cf_pf"] * 1e-12,
        next_stage=plan["next_stage"]["load_pf"] * 1e-12, next_scale=plan["next_stage"]["scale"],
        vcm=converter["vcm_v"], swing=converter["vref_v"] / 2, lsb=stage.lsb_v)


def rule_list(stage):
    bounds = stage.rows
    needed = ("dc_gain", "phase_margin", "residue_error", "input_noise", "supply_current")
    missing = [name for name in needed if name not in bounds]
    if missing:
        raise SearchError(f"{stage.limits}: no row {', '.join(missing)}")
    limits = {name: bounds[name][1] for name in needed}
    limits["offset_sigma"] = stage.sizing["offset_sigma_mv"]
    limits["headroom"] = stage.sizing["headroom_v"]
    limits["damping"] = stage.sizing["loop_damping"]
    shares = {name: stage.sizing[f"{name}_lsb"] for name in ("phi1_sample", "phi2_static", "phi2_settling")}
    hottest = max(corner.temp for corner in stage.corners)
    hot = tuple(sorted({corner.process for corner in stage.corners if corner.temp == hottest}))
    return row_rules.rows(limits, shares, hot)


def mismatch():
    return {ota.NFET: kit.threshold_mismatch(f"sky130_fd_pr__{ota.NFET}"),
            ota.PFET: kit.threshold_mismatch(f"sky130_fd_pr__{ota.PFET}")}


def check_tables(stage, folder):
    """Every table the corners need, read and checked before the search starts."""
    for corner in stage.corners:
        for device in (ota.NFET, ota.PFET):
            path = tables.path_of(device, corner.process, folder)
            if not path.is_file():
                raise SearchError(f"{path}: no table of {device} at {corner.process} for corner {corner.name}; "
                                  "gomsa tables builds them")
            tables.for_corner(device, corner, folder)


class Evaluation:
    """Sizes and predicted figures of one design at every corner."""

    def __init__(self, stage, loads, mismatch_table, folder):
        self.stage, self.loads, self.mismatch, self.folder = stage, loads, mismatch_table, folder
        self.rules = rule_list(stage)
        order = {name: index for index, name in enumerate(ORDER)}
        self.corners = sorted(stage.corners, key=lambda corner: order.get(corner.name, len(ORDER)))

    def run(self, design, stop_early=False):
        """(devices, [(corner, figures)], penalty). With stop_early, corners after the first one that misses
        a row are left out."""
        devices = ota.size(design, self.folder, self.loads.vcm, self.stage.sizing["headroom_v"])
        results, penalty = [], 0.0
        for corner in self.corners:
            figures, bias = performance.evaluate(devices, design, corner, self.loads, self.mismatch, self.folder)
            figures["nodes"] = bias.nodes
            figures["points"] = bias.points
            results.append((corner, figures))
            corner_penalty = sum(rule.violation(figures[rule.figure]) for rule in self.rules if rule.applies(corner))
            penalty += corner_penalty
            if stop_early and corner_penalty > 0:
                break
        return devices, results, penalty


def _suggest(trial):
    values = {name: trial.suggest_categorical(name, list(grid.LENGTHS_UM)) for name in LENGTH_NAMES}
    values.update({name: trial.suggest_float(name, low, high, step=0.5) for name, (low, high) in GM_ID.items()})
    values.update({name: trial.suggest_int(name, low, high, step=step) for name, (low, high, step) in UNITS.items()})
    values["margin_v"] = trial.suggest_float("margin_v", *MARGIN_V, step=0.01)
    for name in ("w_unity_um", "w_bottom_um", "w_feedback_um"):
        values[name] = trial.suggest_float(name, *SWITCH_UM, step=1.0)
    return Design(**values)


def search(evaluation, trials, seed, report=print):
    """The best design of a fixed number of TPE trials: feasible and of least supply current, or else of
    least penalty. Each trial's row violations go to the sampler as a constraint."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=min(40, trials))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(START)
    start = time.monotonic()
    state = {"feasible": 0}

    def objective(trial):
        design = _suggest(trial)
        try:
            _devices, results, penalty = evaluation.run(design, stop_early=True)
        except (ValueError, tables.OutOfGrid) as error:
            trial.set_user_attr("error", str(error))
            trial.set_constraint("rows", MISS)
            trial.set_user_attr("penalty", MISS)
            trial.set_user_attr("feasible", False)
            return MISS
        current = max(figures["supply_ma"] for _corner, figures in results)
        # corners left out by the early stop are taken to miss as the evaluated ones do
        evaluated = len(results)
        feasible = evaluated == len(evaluation.corners) and penalty == 0
        penalty *= len(evaluation.corners) / evaluated
        trial.set_constraint("rows", penalty)
        trial.set_user_attr("penalty", penalty)
        trial.set_user_attr("feasible", feasible)
        state["feasible"] += feasible
        return current

    def progress(_study, trial):
        if (trial.number + 1) % PROGRESS_EVERY == 0 or trial.number + 1 == trials:
            text = f"{_best(_study).value:.3f} mA" if state["feasible"] else \
                f"none feasible, least penalty {_best(_study).user_attrs['penalty']:.2f}"
            report(f"size: trial {trial.number + 1}/{trials}, {state['feasible']} feasible, best {text}, "
                   f"{time.monotonic() - start:.0f} s")

    study.optimize(objective, n_trials=trials, callbacks=[progress], gc_after_trial=False)
    return Design(**_best(study).params), study


def _best(study):
    """The feasible trial of least current, or the trial of least penalty, the first of equals."""
    done = [trial for trial in study.trials if trial.value is not None]
    feasible = [trial for trial in done if trial.user_attrs.get("feasible")]
    if feasible:
        return min(feasible, key=lambda trial: (trial.value, trial.number))
    return min(done, key=lambda trial: (trial.user_attrs["penalty"], trial.number))


def halved_tail_gain(evaluation, devices):
    """Least DC gain (dB) of each corner with both boosters' tail currents halved."""
    gains = {}
    for corner in evaluation.corners:
        bias = ota.bias(devices, corner, evaluation.loads.vcm, evaluation.folder, booster_tail_scale=0.5)
        gains[corner.name] = performance.least_gain(devices, bias, corner, evaluation.folder, evaluation.loads)[0]
    return gains


def verdicts(rules, results):
    """(row, worst corner, value, met) of every row, met judged on the limit without the search margin."""
    found = []
    for rule in rules:
        worst = row_rules.worst_corner(rule, results)
        if worst is not None:
            found.append((rule, worst[0], worst[1], rule.violation(worst[1], with_margin=False) == 0))
    return found
