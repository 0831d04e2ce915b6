"""Predicted figures of a design at every corner, and how designs rank."""

from dataclasses import dataclass, field

import numpy as np

from gomsa import kit, tables
from gomsa.files import read_json
from gomsa.sizing import ota, performance, rows as row_rules, topologies
from gomsa.sizing.design import Design

PLAN_FIELDS = {"capacitors": ("cs_pf", "cf_pf"), "next_stage": ("load_pf", "scale")}
ORDER = ("ss_3v0", "ff_3v6", "tt_3v0", "ss_3v6", "ff_3v0", "tt_3v6")  # first order, before any rejection
FAILURES = (ValueError, ArithmeticError, np.linalg.LinAlgError)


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
        vcm=converter["vcm_v"], swing=converter["vref_v"] / 2, lsb=stage.lsb_v,
        phi1_window=stage.phi1_window_s, phi2_window=stage.phi2_window_s)


def rule_list(stage, rules=row_rules.rows):
    bounds = stage.rows
    needed = ("dc_gain", "phase_margin", "residue_error", "input_noise", "supply_current")
    missing = [name for name in needed if name not in bounds]
    if missing:
        raise SearchError(f"{stage.limits}: no row {', '.join(missing)}")
    limits = {name: bounds[name][1] for name in needed}
    limits["offset_sigma"] = stage.sizing["offset_sigma_mv"]
    limits["headroom"] = stage.sizing["headroom_v"]
    limits["damping"] = stage.sizing["loop_damping"]
    limits["cm_step"] = stage.sizing["cm_step_mv"]
    limits["cm_level"] = stage.sizing["cm_level_mv"]
    shares = {name: stage.sizing[f"{name}_lsb"] for name in ("phi1_sample", "phi2_static", "phi2_settling")}
    hottest = max(corner.temp for corner in stage.corners)
    hot = tuple(sorted({corner.process for corner in stage.corners if corner.temp == hottest}))
    return rules(limits, shares, hot)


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


# RANKING
# A sized design that meets every row ranks by its supply current, one that misses ranks by its
# summed row violation, and one that cannot be sized ranks below both.

FEASIBLE, INFEASIBLE, UNSIZED = 0, 1, 2


@dataclass
class Outcome:
    design: Design
    rank: tuple  # (class, current in mA or penalty)
    devices: dict = None
    results: list = field(default_factory=list)  # [(corner, figures)] of the corners run
    corner_penalty: dict = field(default_factory=dict)
    stopped: str = None  # corner at which the run was dropped, None when every corner ran
    error: str = None

    @property
    def complete(self):
        return self.stopped is None and self.error is None


class Evaluation:
    """Sizes and predicted figures of one design at every corner."""

    def __init__(self, stage, loads, mismatch_table, folder, topology="ota"):
        self.stage, self.loads, self.mismatch, self.folder = stage, loads, mismatch_table, folder
        self.topology = topologies.get(topology)
        self.rules = rule_list(stage, self.topology.rows)
        order = {name: index for index, name in enumerate(ORDER)}
        self.corners = sorted(stage.corners, key=lambda corner: order.get(corner.name, len(ORDER)))

    def run(self, design, corners=None, after_corner=None):
        """Outcome of design over the corners. after_corner(corner, penalty, current) is called with the
        summed violation and the greatest current so far after each corner, and a true answer drops the
        run there."""
        try:
            devices = self.topology.size(design, self.folder, self.loads.vcm, self.stage.sizing["headroom_v"])
        except FAILURES as error:
            return Outcome(design, (UNSIZED, 0.0), error=f"sizes: {error}")
        outcome = Outcome(design, None, devices)
        penalty, current = 0.0, 0.0
        for corner in corners or self.corners:
            try:
                figures, bias = self.topology.evaluate(devices, design, corner, self.loads, self.mismatch,
                                                       self.folder)
            except FAILURES as error:
                outcome.rank, outcome.error = (UNSIZED, 0.0), f"{corner.name}: {error}"
                return outcome
            figures["nodes"] = bias.nodes
            figures["points"] = bias.points
            outcome.results.append((corner, figures))
            missed = sum(rule.violation(figures[rule.figure]) for rule in self.rules if rule.applies(corner))
            outcome.corner_penalty[corner.name] = missed
            penalty += missed
            current = max(current, figures["supply_ma"])
            if after_corner is not None and after_corner(corner, penalty, current):
                outcome.rank, outcome.stopped = rank(penalty, current), corner.name
                return outcome
        outcome.rank = rank(penalty, current)
        order = {corner.name: index for index, corner in enumerate(self.stage.corners)}
        outcome.results.sort(key=lambda item: order[item[0].name])
        return outcome


def rank(penalty, current):
    return (FEASIBLE, current) if penalty == 0 else (INFEASIBLE, penalty)


def cannot_beat(penalty, current, beat):
    """Whether a run with this summed violation and greatest current so far can no longer rank above
    beat, the incumbent's rank: both can only grow with more corners."""
    if beat is None or beat[0] == UNSIZED:
        return False
    kind, value = beat
    if penalty > 0:
        return kind == FEASIBLE or penalty >= value
    return kind == FEASIBLE and current >= value


def describe(ranked):
    kind, value = ranked
    if kind == FEASIBLE:
        return f"{value:.3f} mA"
    if kind == INFEASIBLE:
        return f"none feasible, least penalty {value:.3f}"
    return "none sized"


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

