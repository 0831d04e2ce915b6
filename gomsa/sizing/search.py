"""Seeded local search of lengths, inversion levels, currents and switches for the least supply current."""

import random
import time
from dataclasses import dataclass, field, fields

import numpy as np

from gomsa import kit, tables
from gomsa.files import read_json
from gomsa.sizing import ota, performance, rows as row_rules, space
from gomsa.sizing.design import Design

PLAN_FIELDS = {"capacitors": ("cs_pf", "cf_pf"), "next_stage": ("load_pf", "scale")}
ORDER = ("ss_3v0", "ff_3v6", "tt_3v0", "ss_3v6", "ff_3v0", "tt_3v6")  # first order, before any rejection
PROGRESS_EVERY = 50
FIRST_STEP = 2  # index steps of a variable's first move
PAIR_DRAWS = 4000  # draws of pair moves before single steps are tried again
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

    def __init__(self, stage, loads, mismatch_table, folder):
        self.stage, self.loads, self.mismatch, self.folder = stage, loads, mismatch_table, folder
        self.rules = rule_list(stage)
        order = {name: index for index, name in enumerate(ORDER)}
        self.corners = sorted(stage.corners, key=lambda corner: order.get(corner.name, len(ORDER)))

    def run(self, design, beat=None, corners=None):
        """Outcome of design over every corner. With beat, the rank of the incumbent, the run is dropped
        at the first corner after which the design can no longer rank above it: its penalty so far, or
        its current so far when it meets every row, can only grow with more corners."""
        try:
            devices = ota.size(design, self.folder, self.loads.vcm, self.stage.sizing["headroom_v"])
        except FAILURES as error:
            return Outcome(design, (UNSIZED, 0.0), error=f"sizes: {error}")
        outcome = Outcome(design, None, devices)
        penalty, current = 0.0, 0.0
        for corner in corners or self.corners:
            try:
                figures, bias = performance.evaluate(devices, design, corner, self.loads, self.mismatch, self.folder)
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
            if beat is not None and _cannot_beat(penalty, current, beat):
                outcome.rank, outcome.stopped = _rank(penalty, current), corner.name
                return outcome
        outcome.rank = _rank(penalty, current)
        order = {corner.name: index for index, corner in enumerate(self.stage.corners)}
        outcome.results.sort(key=lambda item: order[item[0].name])
        return outcome


def _rank(penalty, current):
    return (FEASIBLE, current) if penalty == 0 else (INFEASIBLE, penalty)


def _cannot_beat(penalty, current, beat):
    kind, value = beat
    if kind == UNSIZED:
        return False
    if penalty > 0:
        return kind == FEASIBLE or penalty >= value
    return kind == FEASIBLE and current >= value


# SEARCH

@dataclass
class Statistics:
    trials: int = 0
    sized: int = 0
    unsized: int = 0
    feasible: int = 0  # ran every corner and met every row
    accepted: int = 0
    stopped: dict = field(default_factory=dict)  # corner -> runs dropped there
    errors: dict = field(default_factory=dict)  # first words of the error -> count

    def add(self, outcome, accepted):
        self.trials += 1
        self.accepted += accepted
        if outcome.rank[0] == UNSIZED:
            self.unsized += 1
            reason = outcome.error.split(":")[0] if outcome.error else "unknown"
            self.errors[reason] = self.errors.get(reason, 0) + 1
            return
        self.sized += 1
        if outcome.complete and outcome.rank[0] == FEASIBLE:
            self.feasible += 1
        if outcome.stopped:
            self.stopped[outcome.stopped] = self.stopped.get(outcome.stopped, 0) + 1

    def as_dict(self):
        return {"trials": self.trials, "sized": self.sized, "unsized": self.unsized, "feasible": self.feasible,
                "accepted": self.accepted, "stopped_at": dict(sorted(self.stopped.items())),
                "unsized_at": dict(sorted(self.errors.items()))}


def _design(indices):
    return Design(**{name: space.VALUES[name][index] for name, index in indices.items()})


def search(evaluation, start, trials, seed, report=print):
    """The best outcome of a fixed number of runs of a seeded local search from start.

    Each variable moves by whole steps of its allowed values, first two at a time and then one,
    in an order drawn from the seed. When no single step improves, pairs of variables move one
    step each, every pair at most once, until one improves. A move is kept only when it ranks
    above the incumbent over every corner.
    """
    rng = random.Random(seed)
    names = [item.name for item in fields(Design)]
    indices = {name: space.index_of(name, getattr(start, name)) for name in names}
    steps = {name: FIRST_STEP for name in names}
    statistics = Statistics()
    began = time.monotonic()
    rejections = {corner.name: 0 for corner in evaluation.corners}

    best = evaluation.run(start)
    statistics.add(best, True)

    def corner_order():
        # the corners that dropped most runs go first
        return sorted(evaluation.corners, key=lambda corner: -rejections[corner.name])

    def attempt(candidate):
        nonlocal best
        outcome = evaluation.run(_design(candidate), beat=best.rank, corners=corner_order())
        better = outcome.rank < best.rank and outcome.complete
        if outcome.stopped:
            rejections[outcome.stopped] += 1
        statistics.add(outcome, better)
        if better:
            best = outcome
            indices.update(candidate)
        if statistics.trials % PROGRESS_EVERY == 0 or statistics.trials == trials:
            report(f"size: trial {statistics.trials}/{trials}, {statistics.feasible} feasible, best "
                   f"{_describe(best.rank)}, {time.monotonic() - began:.0f} s")
        return better

    def moved(changes):
        candidate = dict(indices)
        for name, delta in changes:
            candidate[name] = min(max(candidate[name] + delta, 0), len(space.VALUES[name]) - 1)
        return None if candidate == indices else candidate

    tried = set()
    while statistics.trials < trials:
        improved = False
        for name in rng.sample(names, len(names)):
            for direction in rng.sample((1, -1), 2):
                if statistics.trials >= trials:
                    break
                candidate = moved([(name, direction * steps[name])])
                if candidate is not None and attempt(candidate):
                    improved = True
                    break
            else:
                steps[name] = max(1, steps[name] // 2)
        if improved or any(step > 1 for step in steps.values()):
            continue

        # no single step helps: pairs of variables, one step each, each pair once, until one helps
        for _ in range(PAIR_DRAWS):
            if statistics.trials >= trials:
                break
            first, second = rng.sample(names, 2)
            candidate = moved([(first, rng.choice((1, -1))), (second, rng.choice((1, -1)))])
            key = None if candidate is None else tuple(sorted(candidate.items()))
            if key is None or key in tried:
                continue
            tried.add(key)
            if attempt(candidate):
                steps.update({first: FIRST_STEP, second: FIRST_STEP})
                break
    return best, statistics


def _describe(rank):
    kind, value = rank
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

