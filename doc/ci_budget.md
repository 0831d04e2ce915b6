# CI budget

CI must end within 60 minutes on 2 cores, and the whole of it is budgeted at 100 core-minutes or less. This table is renewed whenever a step or a bench changes.

## CI steps

Both runs are `.ci/run` on a clean clone with an empty `HOME`, on 2026-12-21: commit 948f881 with all 8 cores of an otherwise idle machine, and commit 2a86437, which lacks only the sampler's last clean-up and some documents, pinned to two cores with `taskset -c 0,1` while other runs of ours used the other cores. Times are the step lines that `.ci/run` prints, the pytest summary line and the per-check times that `signoff run` prints. The time of `make predict` is what the check step leaves after the others. The whole run on 8 cores is its wall clock, and on 2 cores the sum of the steps.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| set-up: venv and pip install | 38 | 36 |
| build: gm/ID tables, both plans, both sizing studies, netlists, layouts of `pair` and `caparray` | 320 | 347 |
| check: unit tests (pytest, with their own ngspice runs and four whole studies) | 323 | 491 |
| check: `make predict` | about 19 | about 29 |
| check: signoff drc | 6 | 6 |
| check: signoff lvs | 1 | 1 |
| check: signoff pex | 1 | 1 |
| check: signoff faults (two copies, each running `make predict`) | 44 | 96 |
| check: signoff spec, lef, lock, rebuilt | 0 | 0 |
| check, whole step | 394 | 624 |
| whole `.ci/run` | 752 | about 1007 |

The two sizing studies and the studies of the tests each run on one core whatever the machine, so two cores take only about a third longer than eight. Both runs stay far inside the 60 minutes. A run of cc562af on 8 cores, beside a profile and a few short runs of ours, took 842 s by its steps.

`gomsa plan` takes under 2 s. The tests of the planner add three ngspice runs of the MIM model (`tests/test_mim.py`), about 6 s together.

No bench exists yet, so the spec check ran no simulation, and the table of bench run count times run time is still empty (`gomsa:ci_budget` in `signoff/pending`).

## Sizer

`gomsa size` runs an Optuna study of 600 trials in one process for each stage, and CI runs it for stage 1 and stage 2 on every landing through `make`, one after the other. In the clean-clone `.ci/run` of commit 948f881 on 8 otherwise idle cores, the study itself took 129 s for stage 1 and 111 s for stage 2, about 2 core-minutes each against the 5 core-minutes each is allowed. Reading the tables, building the search box and the start, and the closing evaluation of the kept design add about 14 s (a one-trial run timed once outside CI while CI ran on the other cores). A trial that can no longer rank above the incumbent is dropped at that corner, so most trials cost one or two corners of the full six-corner evaluation. Optuna's bookkeeping in SQLite costs about 0.12 s a trial, mostly writing the 22 parameters of each trial and reading the trials back: in a cProfile of a 150-trial stage-1 study at commit cc562af, taken while CI ran on the other cores, the study took 62.7 s and the evaluation of its designs 45.1 s. The study file is written without waiting for the disk. With SQLite's default the same bookkeeping took twice as long (0.22 s against 0.11 s a trial) in a throwaway benchmark of 100 Optuna trials with a dummy objective of 22 parameters and six reports, run once outside the project.

The tests of the sizer add about 10 ngspice runs (`tests/test_sizing_spice.py`: six operating points, three booster-offset points and one 2.2 µs transient of about 40 s) and a few short studies of 2 to 6 trials (`tests/test_sizing.py`). `tests/test_search.py` runs four whole studies side by side, stage 1 with seeds 2 and 3, the 12-bit case with 150 trials and the 20 MS/s case with 600, and a few short ones. `tests/test_study.py` runs studies of 2 to 40 trials in one process, about 230 trials in all, for the resume, refusal and best-trial cases.

## Prediction check

`make predict` makes six ngspice runs, one a corner, and recomputes the sizer's predictions. Alone on one core (`taskset -c 6`, `--jobs 1`, commit cbc2035) it took 58 s of wall clock, about one core-minute. In CI the runs go in parallel up to the core count. The `faults` check of `signoff run` runs it twice more, in the copies with `ss_read_as_ff` and `booster_tail_halved_predict` planted: 60 s on 8 cores at cbc2035.

## gm/ID tables

`gomsa tables` makes six ngspice runs, one a device and process. Run alone on one core (`taskset -c 4`, `--jobs 1`, commit e806fb7), the six runs took 11.7 s to 19.6 s each and 86 s together, and the whole command 113 s of wall clock. The rest is reading the sweep output and writing the CSV files. That is 1.9 core-minutes. In the CI runs above the tables are most of the build step.

The unit tests add nine more ngspice runs: six check decks (one a device and process, in parallel up to the core count) and three short runs of the builder tests.

## Bench runs

| bench | runs per sign-off | time per run (one core) | core-minutes |
|---|---|---|---|
| none yet | | | |
