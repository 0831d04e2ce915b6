"""Samplers of the sizing study at the same trial count: stage 1 at seeds 1 to 3 and stage 2 at seed 1.

Arguments name the stages to run again (stage1, stage2), and --table runs none; without any, every study
runs. The table is printed from the records and studies of every job.
"""

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import optuna

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "studies" / "samplers"
SAMPLERS = ("local", "tpe", "cmaes")
CASES = [("stage1", "specs/stage1.toml", "build/plan/stage1.json", seed) for seed in (1, 2, 3)]
CASES.append(("stage2", "specs/stage2.toml", "build/plan/stage2.json", 1))
JOBS = [(stage, spec, plan, seed, sampler) for stage, spec, plan, seed in CASES for sampler in SAMPLERS]


def folder_of(stage, seed, sampler):
    return OUT / f"{stage}_seed{seed}_{sampler}"


def size(stage, spec, plan, seed, sampler):
    folder = folder_of(stage, seed, sampler)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "gomsa", "size", spec, "--plan", plan, "--seed", str(seed),
               "--sampler", sampler, "--out", str(folder)]
    with open(folder / "size.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    (folder / "exit").write_text(f"{result.returncode}\n")


def row(stage, spec, _plan, seed, sampler):
    folder = folder_of(stage, seed, sampler)
    record = json.loads((folder / f"{Path(spec).stem}.json").read_text())
    search = record["search"]
    current = (max(data["figures"]["supply_ma"] for data in record["corners"].values())
               if record.get("feasible") else None)
    study = optuna.load_study(study_name=Path(spec).stem, storage=f"sqlite:///{folder / Path(spec).stem}.db")
    violations = [trial.constraints["rows"] for trial in study.get_trials(states=(optuna.trial.TrialState.COMPLETE,))]
    return {"stage": stage, "seed": seed, "sampler": sampler, "exit": int((folder / "exit").read_text()),
            "trials": search["trials"], "first_feasible": search["first_feasible"], "feasible": search["feasible"],
            "unsized": search["unsized"], "current_ma": current, "least_violation": min(violations)}


def main(stages):
    if stages == ["--table"]:
        stages = None
    unknown = set(stages or ()) - {stage for stage, *_rest in CASES}
    if unknown:
        sys.exit(f"run.py: unknown stage {', '.join(sorted(unknown))}")
    jobs = [] if stages is None else [job for job in JOBS if not stages or job[0] in stages]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        list(pool.map(lambda job: size(*job), jobs))
    rows = [row(*job) for job in JOBS]
    (OUT / "table.json").write_text(json.dumps(rows, indent=1) + "\n")
    print("| stage | seed | sampler | trials | first feasible | feasible | unsized | least violation | "
          "supply current (mA) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for item in rows:
        current = f"{item['current_ma']:.3f}" if item["current_ma"] is not None else "none feasible"
        first = item["first_feasible"] if item["first_feasible"] is not None else "none"
        print(f"| {item['stage']} | {item['seed']} | {item['sampler']} | {item['trials']} | {first} | "
              f"{item['feasible']} | {item['unsized']} | {item['least_violation']:.3f} | {current} |")


if __name__ == "__main__":
    main(sys.argv[1:])
