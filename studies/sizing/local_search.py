"""Coordinate search around the sizer's start design, for a new start after the model changes."""

import json
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gomsa import spec  # noqa: E402
from gomsa.sizing import search  # noqa: E402
from gomsa.sizing.design import Design  # noqa: E402
from gomsa.tables import grid  # noqa: E402

SEED, STEPS = 1, 250


def score(evaluation, values):
    """Penalty over the corners (every corner counted) and supply current of a design."""
    try:
        _devices, results, penalty = evaluation.run(Design(**values), stop_early=True)
    except (ValueError, search.tables.OutOfGrid):
        return float("inf"), float("inf")
    missing = len(evaluation.corners) - len(results)
    return penalty + missing, max(figures["supply_ma"] for _corner, figures in results)


def step(values, rng):
    """One to three variables moved by one grid step."""
    lengths = list(grid.LENGTHS_UM)
    changed = dict(values)
    for _ in range(rng.randint(1, 3)):
        name = rng.choice(list(changed))
        if name.startswith("l_"):
            index = lengths.index(changed[name]) + rng.choice((-1, 1))
            changed[name] = lengths[min(max(index, 0), len(lengths) - 1)]
        elif name.startswith("gm_id"):
            low, high = search.GM_ID[name]
            changed[name] = min(max(changed[name] + rng.choice((-1.0, -0.5, 0.5, 1.0)), low), high)
        elif name in search.UNITS:
            low, high, unit = search.UNITS[name]
            changed[name] = min(max(changed[name] + unit * rng.choice((-1, 1)), low), high)
        elif name == "margin_v":
            changed[name] = round(min(max(changed[name] + rng.choice((-0.01, 0.01)), 0.0), 0.15), 2)
        else:
            changed[name] = min(max(changed[name] + rng.choice((-2.0, 2.0)), 5.0), 60.0)
    return changed


def main():
    stage = spec.load("specs/stage1.toml")
    evaluation = search.Evaluation(stage, search.loads_of(stage, search.load_plan("build/plan/stage1.json")),
                                   search.mismatch(), "build/tables")
    rng = random.Random(SEED)
    best = dict(search.START)
    best_score = score(evaluation, best)
    for number in range(STEPS):
        values = step(best, rng)
        trial = score(evaluation, values)
        if trial < best_score:
            best, best_score = values, trial
            print(f"step {number}: penalty {trial[0]:.4f}, supply {trial[1]:.3f} mA", flush=True)
    print(json.dumps(best))


if __name__ == "__main__":
    main()
