"""Samplers of the sizing study at the same trial count: stage 1 at seeds 1 to 3 and stage 2 at seed 1."""

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "studies" / "samplers"
SAMPLERS = ("local", "tpe", "cmaes")
CASES = [("stage1", "specs/stage1.toml", "build/plan/stage1.json", seed) for seed in (1, 2, 3)]
CASES.append(("stage2", "specs/stage2.toml", "build/plan/stage2.json", 1))


def size(stage, spec, plan, seed, sampler):
    folder = OUT / f"{stage}_seed{seed}_{sampler}"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "gomsa", "size", spec, "--plan", plan, "--seed", str(seed),
               "--sampler", sampler, "--out", str(folder)]
    with open(folder / "size.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    record = json.loads((folder / f"{Path(spec).stem}.json").read_text())
    search = record["search"]
    current = (max(data["figures"]["supply_ma"] for data in record["corners"].values())
               if record.get("feasible") else None)
    return {"stage": stage, "seed": seed, "sampler": sampler, "exit": result.returncode, "trials": search["trials"],
            "first_feasible": search["first_feasible"], "feasible": search["feasible"],
            "unsized": search["unsized"], "current_ma": current}


def main():
    jobs = [(stage, spec, plan, seed, sampler) for stage, spec, plan, seed in CASES for sampler in SAMPLERS]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        rows = list(pool.map(lambda job: size(*job), jobs))
    (OUT / "table.json").write_text(json.dumps(rows, indent=1) + "\n")
    print("| stage | seed | sampler | trials | first feasible | feasible | unsized | supply current (mA) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        current = f"{row['current_ma']:.3f}" if row["current_ma"] is not None else "none feasible"
        first = row["first_feasible"] if row["first_feasible"] is not None else "none"
        print(f"| {row['stage']} | {row['seed']} | {row['sampler']} | {row['trials']} | {first} | {row['feasible']} | "
              f"{row['unsized']} | {current} |")


if __name__ == "__main__":
    main()
