"""The sizer's Optuna study: the local search as its sampler, the corner drop as its pruner, SQLite storage."""

import hashlib
import random
import time
import warnings
from collections import Counter
from pathlib import Path

import optuna
import sqlalchemy
from optuna.distributions import CategoricalDistribution, FloatDistribution, IntDistribution
from optuna.trial import TrialState

from gomsa.sizing import search

CONSTRAINT = "rows"  # summed row violation; the trial is feasible at zero
PENALTY = "penalty"  # user attribute: the summed violation of the corners run so far
STOPPED = "stopped"  # user attribute: the corner at which a pruned trial was dropped
ERROR = "error"  # user attribute of a trial whose design could not be sized
FIRST_STEP = 2  # index steps of a variable's first move
PAIR_DRAWS = 4000  # draws of pair moves before single steps are tried again
PROGRESS_EVERY = 50
SAMPLERS = ("local", "tpe", "cmaes")
CMAES_SIGMA = 0.1  # of each variable's range, which Optuna maps onto 0 to 1


class StudyError(ValueError):
    pass


class Unsized(Exception):
    """A trial whose design has no sizes or no operating point; Optuna marks it failed."""


# THE BOX IN OPTUNA'S TERMS

def distributions(box):
    found = {}
    for name in box.names:
        values = box.values(name)
        step = values[1] - values[0] if len(values) > 1 else 1
        if name.startswith("l_"):
            found[name] = CategoricalDistribution(values)
        elif isinstance(values[0], int):
            found[name] = IntDistribution(values[0], values[-1], step=step)
        else:
            found[name] = FloatDistribution(values[0], values[-1], step=round(step, 6))
    return found


def design_of(box, params):
    """The design of a trial's parameters, each on its nearest allowed value."""
    missing = [name for name in box.names if name not in params]
    if missing:
        raise StudyError(f"a trial has no parameter {', '.join(missing)}")
    return box.design({name: box.index_of(name, box.snap(name, params[name])) for name in box.names})


def params_of(design):
    return design.as_dict()


def _suggest(trial, name, distribution):
    if isinstance(distribution, CategoricalDistribution):
        return trial.suggest_categorical(name, distribution.choices)
    if isinstance(distribution, IntDistribution):
        return trial.suggest_int(name, distribution.low, distribution.high, step=distribution.step)
    return trial.suggest_float(name, distribution.low, distribution.high, step=distribution.step)


# TRIALS AND RANKS
# A trial counts once it is complete, pruned, or failed because its design could not be sized. A trial
# left running or failed without that reason was interrupted, and a resumed study runs its move again.

def counted(trial):
    if trial.state in (TrialState.COMPLETE, TrialState.PRUNED):
        return True
    return trial.state == TrialState.FAIL and ERROR in trial.user_attrs


def counted_trials(study):
    return [trial for trial in study.get_trials(deepcopy=False) if counted(trial)]


def rank_of(trial):
    """The rank of a complete trial, as search.rank gives it."""
    penalty = trial.constraints.get(CONSTRAINT)
    if penalty is None:
        raise StudyError(f"trial {trial.number} is complete but has no {CONSTRAINT} constraint")
    return search.rank(penalty, trial.value)


def verdicts(trials):
    """(trial, better) of each counted trial in order: better when it is complete and ranks above every
    complete trial before it."""
    best = None
    for trial in trials:
        better = False
        if trial.state == TrialState.COMPLETE:
            ranked = rank_of(trial)
            better = best is None or ranked < best
            if better:
                best = ranked
        yield trial, better


def incumbent(trials):
    """The best complete trial of trials, the first of equals, or None."""
    best = None
    for trial, better in verdicts(trials):
        if better:
            best = trial
    return best


# SAMPLER

def local_moves(box, start, seed):
    """A generator of the local search's candidates (index dicts). The start comes first. Each later
    candidate is one or two variables moved from the incumbent, and send(True) after a candidate makes it
    the incumbent.

    Each variable moves by whole steps of its allowed values, in an order drawn from the seed. Its step
    starts at two, doubles after a move that improves and halves after a sweep in which neither direction
    did. When no single step improves, pairs of variables move one step each, every pair at most once,
    until one improves."""
    rng = random.Random(seed)
    names = box.names
    indices = box.indices(start)
    steps = {name: FIRST_STEP for name in names}
    yield dict(indices)

    def moved(changes):
        candidate = dict(indices)
        for name, delta in changes:
            candidate[name] = min(max(candidate[name] + delta, 0), len(box.values(name)) - 1)
        return None if candidate == indices else candidate

    tried = set()
    while True:
        improved = False
        for name in rng.sample(names, len(names)):
            for direction in rng.sample((1, -1), 2):
                candidate = moved([(name, direction * steps[name])])
                if candidate is not None and (yield candidate):
                    indices.update(candidate)
                    improved = True
                    steps[name] *= 2
                    break
            else:
                steps[name] = max(1, steps[name] // 2)
        if improved or any(step > 1 for step in steps.values()):
            continue

        # no single step helps: pairs of variables, one step each, each pair once, until one helps
        for _ in range(PAIR_DRAWS):
            first, second = rng.sample(names, 2)
            candidate = moved([(first, rng.choice((1, -1))), (second, rng.choice((1, -1)))])
            key = None if candidate is None else tuple(sorted(candidate.items()))
            if key is None or key in tried:
                continue
            tried.add(key)
            if (yield candidate):
                indices.update(candidate)
                steps.update({first: FIRST_STEP, second: FIRST_STEP})
                break


class LocalSearchSampler(optuna.samplers.BaseSampler):
    """The local search as an Optuna sampler. Its next move follows from the seed and the verdicts of the
    study's counted trials, which it replays, so a resumed study continues exactly where it stopped."""

    def __init__(self, box, start, seed):
        self._box, self._start, self._seed = box, start, seed
        self._moves = None

    def _restart(self):
        self._moves = local_moves(self._box, self._start, self._seed)
        self._candidate = next(self._moves)
        self._fed = []

    def infer_relative_search_space(self, study, trial):
        return distributions(self._box)

    def sample_relative(self, study, trial, search_space):
        if not search_space:
            return {}
        history = [item for item in counted_trials(study) if item.number < trial.number]
        if self._moves is None or [item.number for item in history[:len(self._fed)]] != self._fed:
            self._restart()
        for item, better in list(verdicts(history))[len(self._fed):]:
            if design_of(self._box, item.params) != self._box.design(self._candidate):
                raise StudyError(f"trial {item.number} is not the local search's move from its history; "
                                 "the study was made by another sampler or seed")
            self._candidate = self._moves.send(better)
            self._fed.append(item.number)
        return params_of(self._box.design(self._candidate))

    def sample_independent(self, study, trial, param_name, param_distribution):
        raise StudyError(f"{param_name} is not a variable of the search box")


def make_sampler(name, box, start, seed):
    if name == "local":
        return LocalSearchSampler(box, start, seed)
    if name == "tpe":
        return optuna.samplers.TPESampler(seed=seed, multivariate=True)
    if name == "cmaes":
        numeric = {key: value for key, value in params_of(start).items() if not key.startswith("l_")}
        return optuna.samplers.CmaEsSampler(x0=numeric, sigma0=CMAES_SIGMA, seed=seed, with_margin=True,
                                            independent_sampler=optuna.samplers.TPESampler(seed=seed))
    raise StudyError(f"unknown sampler {name}; samplers are {', '.join(SAMPLERS)}")


# PRUNER

class IncumbentPruner(optuna.pruners.BasePruner):
    """Drops a trial at the first corner after which it can no longer rank above the incumbent: its
    summed violation so far, or its greatest current so far when it meets every row, can only grow with
    more corners, so the verdict is the one that a run of every corner would give."""

    def __init__(self):
        self._beat = (None, None)  # (trial number, incumbent rank before it)

    def prune(self, study, trial):
        step = trial.last_step
        if step is None:
            return False
        if PENALTY not in trial.user_attrs:
            raise StudyError(f"trial {trial.number} reported a corner without its {PENALTY}")
        return search.cannot_beat(trial.user_attrs[PENALTY], trial.intermediate_values[step],
                                  self.beat(study, trial.number))

    def beat(self, study, number):
        if self._beat[0] != number:
            best = incumbent([item for item in counted_trials(study) if item.number < number])
            self._beat = (number, None if best is None else rank_of(best))
        return self._beat[1]


# OBJECTIVE

def corner_order(evaluation, study):
    """The corners that dropped most trials go first."""
    dropped = Counter(item.user_attrs.get(STOPPED) for item in study.get_trials(deepcopy=False,
                                                                                 states=(TrialState.PRUNED,)))
    return sorted(evaluation.corners, key=lambda corner: -dropped[corner.name])


def objective(evaluation, box):
    variables = distributions(box)

    def run(trial):
        design = design_of(box, {name: _suggest(trial, name, distribution) for name, distribution in variables.items()})
        steps = []

        def after_corner(corner, penalty, current):
            trial.set_user_attr(PENALTY, penalty)
            trial.report(current, len(steps))
            steps.append(corner.name)
            return trial.should_prune()

        outcome = evaluation.run(design, corner_order(evaluation, trial.study), after_corner)
        if outcome.error:
            trial.set_user_attr(ERROR, outcome.error)
            raise Unsized(outcome.error)
        penalty = sum(outcome.corner_penalty.values())
        trial.set_constraint(CONSTRAINT, penalty)
        if outcome.stopped:
            trial.set_user_attr(STOPPED, outcome.stopped)
            raise optuna.TrialPruned(f"dropped at {outcome.stopped}")
        return max(figures["supply_ma"] for _corner, figures in outcome.results)

    return run


# STORAGE

def fingerprint(*paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def _storage(path):
    try:
        storage = optuna.storages.RDBStorage(f"sqlite:///{path}")
    except (sqlalchemy.exc.SQLAlchemyError, RuntimeError) as error:
        raise StudyError(f"{path}: not an Optuna study file ({str(error).splitlines()[0]})") from None

    # Every trial writes its parameters and each corner, and each write would wait for the disk. The
    # study is a build product, so a crash of the machine may cost it; it stays one file that can be copied.
    @sqlalchemy.event.listens_for(storage.engine, "connect")
    def _pragmas(connection, _record):
        cursor = connection.cursor()
        cursor.execute("PRAGMA synchronous=OFF")
        cursor.close()

    storage.engine.dispose()
    return storage


def _remove(path):
    for suffix in ("", "-journal"):
        Path(f"{path}{suffix}").unlink(missing_ok=True)


def open_study(path, name, identity, sampler, pruner, resume):
    """A new study in path, or with resume the study stored there, refused unless identity matches."""
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    path = Path(path)
    if not resume:
        _remove(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        study = optuna.create_study(study_name=name, storage=_storage(path), sampler=sampler, pruner=pruner,
                                    direction="minimize")
        for key, value in identity.items():
            study.set_user_attr(key, value)
        return study
    if not path.is_file():
        raise StudyError(f"{path}: no study to resume; run gomsa size without --resume")
    try:
        study = optuna.load_study(study_name=name, storage=_storage(path), sampler=sampler, pruner=pruner)
        stored = study.user_attrs
    except (sqlalchemy.exc.SQLAlchemyError, KeyError, RuntimeError) as error:
        raise StudyError(f"{path}: no readable study {name} ({str(error).splitlines()[0]})") from None
    differs = [key for key, value in identity.items() if stored.get(key) != value]
    if differs:
        raise StudyError(f"{path}: the stored study has another {', '.join(differs)}; it is not resumed or mixed "
                         "in, and gomsa size without --resume starts a new one")
    return study


def check_count(trials):
    if not isinstance(trials, int) or trials < 1:
        raise StudyError(f"the trial count must be a whole number of 1 or more, not {trials}")


def run(study, evaluation, box, start, trials, report=print):
    """Runs the study until it has trials counted trials. The start is the first trial of a new study."""
    check_count(trials)
    if not study.get_trials(deepcopy=False):
        study.enqueue_trial(params_of(start))
    done = len(counted_trials(study))
    began = time.monotonic()

    def progress(study_, trial):
        done_now = counted_trials(study_)
        if len(done_now) % PROGRESS_EVERY == 0 or len(done_now) >= trials:
            best = incumbent(done_now)
            text = search.describe(rank_of(best) if best else (search.UNSIZED, 0.0))
            feasible = sum(1 for item in done_now if item.state == TrialState.COMPLETE
                           and rank_of(item)[0] == search.FEASIBLE)
            report(f"size: trial {len(done_now)}/{trials}, {feasible} feasible, best {text}, "
                   f"{time.monotonic() - began:.0f} s")

    if done < trials:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            warnings.filterwarnings("ignore", message="Constraints have been set, but CmaEsSampler")
            study.optimize(objective(evaluation, box), n_trials=trials - done, catch=(Unsized,),
                           callbacks=[progress], gc_after_trial=False)
    return study


def statistics(study):
    trials = counted_trials(study)
    kept = [trial for trial, better in verdicts(trials) if better]
    unsized = [trial for trial in trials if trial.state == TrialState.FAIL]
    feasible = [trial for trial in trials
                if trial.state == TrialState.COMPLETE and rank_of(trial)[0] == search.FEASIBLE]
    stopped = Counter(trial.user_attrs.get(STOPPED) for trial in trials if trial.state == TrialState.PRUNED)
    errors = Counter(trial.user_attrs[ERROR].split(":")[0] for trial in unsized)
    numbers = {trial.number for trial in feasible}
    first = next((index + 1 for index, trial in enumerate(trials) if trial.number in numbers), None)
    return {"trials": len(trials), "sized": len(trials) - len(unsized), "unsized": len(unsized),
            "feasible": len(feasible), "accepted": len(kept), "first_feasible": first,
            "stopped_at": dict(sorted(stopped.items())), "unsized_at": dict(sorted(errors.items()))}


def first_error(study):
    for trial in counted_trials(study):
        if ERROR in trial.user_attrs:
            return trial.user_attrs[ERROR]
    return "no trial ran"


def best_design(study, box):
    """The design of the study's best trial: Optuna's best_trial when a trial meets every row, else the
    complete trial of least violation; None when no trial is complete."""
    best = incumbent(counted_trials(study))
    if best is None:
        return None
    if rank_of(best)[0] == search.FEASIBLE and study.best_trial.number != best.number:
        raise StudyError(f"Optuna's best trial {study.best_trial.number} is not the incumbent {best.number}")
    return design_of(box, best.params)
