# CI budget

CI must end within 60 minutes on 2 cores, and the whole of it is budgeted at 100 core-minutes or less. This table is renewed whenever a step or a bench changes.

## CI steps

The run is `.ci/run` on a clean clone of commit 17cf487 with an empty `HOME`, on 2026-12-21, pinned to two cores with `taskset -c 0,1` while the other cores were idle. Times are the step lines that `.ci/run` prints, the pytest summary line and the per-check times that `signoff run` prints. The time of `make predict` is what the check step leaves after the others. The 8-core column is the clean-clone run of commit ba14151 on an otherwise idle machine, which had the same design and tests but built the two sizing studies one after the other and failed its `faults` check on the fault's old message (design review, row 6). Its check step printed no total.

| step | 8 cores (s), ba14151 | 2 cores (s), 17cf487 | 8 cores (s), 25177a7 |
|---|---|---|---|
| set-up: venv and pip install | 46 | 46 | 73 |
| build: gm/ID tables, both plans, the sizing studies, netlists, layouts of `pair` and `caparray` | 664, the studies one after the other | 392, the studies side by side | 733, four studies side by side |
| check: unit tests (pytest, with their own ngspice runs and four whole studies) | 871 | 1162 | 1087 |
| check: `make predict` | | about 237 | not timed |
| check: signoff drc | 10 | 8 | 10 |
| check: signoff lvs | 1 | 1 | 1 |
| check: signoff pex | 1 | 1 | 1 |
| check: signoff faults (three copies, each running `make predict`) | 269 | 962 | 214, one copy stopped at its patch |
| check: signoff spec, lef, lock, rebuilt | 0 | 0 | 0 |
| check, whole step | | 2371 | not printed |
| whole `.ci/run` | | 2809 | |

The third column is the clean-clone run of commit 25177a7, which added `ota_ab`, on 8 cores while a unit-test run of the same tree used some of them. Its `faults` check failed, because the refactored netlist code no longer took the patch of `cmfb_caps_tenth`, so the check step printed no total and the time of `make predict` is not known from it. The build now runs four studies side by side: stage 1 and stage 2 of the `ota` and `ota_ab` from seeds 1 and 2. The two `ota_ab` studies took 634 s and 648 s, and they set the build step. No 2-core run was made after `ota_ab` was added.

The 2-core run of 17cf487 took 47 minutes, inside the 60, and 94 core-minutes, just inside the 100. Since then `ota_ab` has added two studies of about 11 core-minutes each, its prediction check (17 ngspice runs) and its unit tests, about 25 core-minutes in all by the 8-core run above, so a 2-core run would now go past both the 60 minutes and the 100 core-minutes. This is unmet, and it stays open under `gomsa:ci_budget`. The sizing studies and the unit tests' four studies each run on one core whatever the machine. The clocked runs of `make predict` (two, about 75 s each on one core) and its 30 AC runs make it about four times slower on two cores than on eight, and signoff's `faults` check runs it three more times, so `make predict` now costs about 20 minutes of the 2-core run.

## Sizer

`gomsa size` runs an Optuna study of 600 trials in one process for each stage, and CI runs it for stage 1 and stage 2 on every landing through `make`, side by side since commit 17cf487. In the `make` of commit 17a4132 on an otherwise idle machine the study itself took 272 s for stage 1 and 290 s for stage 2, against 129 s and 111 s at commit 948f881, because each corner now solves both loops at three switch levels and the CMFB's two edges, and `ota.size` solves the bias chain once at tt to trim the CMFB reference. That is about 5 core-minutes each, the most each is allowed. In the clean-clone `.ci/run` of commit 948f881 on 8 otherwise idle cores, the study itself took 129 s for stage 1 and 111 s for stage 2, about 2 core-minutes each against the 5 core-minutes each is allowed. Reading the tables, building the search box and the start, and the closing evaluation of the kept design add about 14 s (a one-trial run timed once outside CI while CI ran on the other cores). A trial that can no longer rank above the incumbent is dropped at that corner, so most trials cost one or two corners of the full six-corner evaluation. Optuna's bookkeeping in SQLite costs about 0.12 s a trial, mostly writing the 22 parameters of each trial and reading the trials back: in a cProfile of a 150-trial stage-1 study at commit cc562af, taken while CI ran on the other cores, the study took 62.7 s and the evaluation of its designs 45.1 s. The study file is written without waiting for the disk. With SQLite's default the same bookkeeping took twice as long (0.22 s against 0.11 s a trial) in a throwaway benchmark of 100 Optuna trials with a dummy objective of 22 parameters and six reports, run once outside the project.

`gomsa size --topology ota_ab` runs the same study for the two-stage option, once from seed 1 and once from seed 2. Each trial costs about 1 s against the folded cascode's 0.45 s, because each corner solves two half circuits in three states, the unity-gain switch at two levels and the linear φ1 response at 460 points. Both studies run on one BLAS thread, as every `gomsa` command does since its arithmetic is pinned (README, Commands); numpy's threads had made the small matrices slower.

The tests of the sizer add about 10 ngspice runs (`tests/test_sizing_spice.py`: six operating points, three booster-offset points and one 2.2 µs transient of about 40 s) and a few short studies of 2 to 6 trials (`tests/test_sizing.py`). `tests/test_search.py` runs four whole studies side by side, stage 1 with seeds 2 and 3, the 12-bit case with 150 trials and the 20 MS/s case with 600, and a few short ones. `tests/test_study.py` runs studies of 2 to 70 trials in one process for the resume, refusal and best-trial cases. `tests/test_clocked.py` and `tests/test_cmfb.py` each make two clocked runs of 24 periods, and `tests/test_predict.py` three short runs of the loop and swing decks.

## Prediction check

`make predict` makes five ngspice runs a corner (the φ2 network at the centre and at both ends of the swing, and the φ1 and φ2 loop gains, each two AC analyses) and two clocked runs of 24 periods, and recomputes the sizer's predictions. On 8 cores it took 1 min 39 s of wall clock and 8 min of CPU at commit 17a4132, most of it the two clocked runs of about 75 s each and the kit's loading in each of the 30 short runs. Its second command, `gomsa predict --topology ota_ab`, makes 17 more runs (six held and six refreshed operating points with their AC runs, four loop gains and one common-mode run). It took 50 s of wall clock and 3 min 12 s of CPU on 8 cores, once outside CI on a record of the same design method. The `faults` check of `signoff run` runs it three more times, in the copies with `ss_read_as_ff`, `booster_tail_halved_predict` and `cmfb_caps_tenth` planted. Each of those faults is in the `ota`, so its first command fails and the `ota_ab` command does not run there.

## gm/ID tables

`gomsa tables` makes six ngspice runs, one a device and process. Run alone on one core (`taskset -c 4`, `--jobs 1`, commit e806fb7), the six runs took 11.7 s to 19.6 s each and 86 s together, and the whole command 113 s of wall clock. The rest is reading the sweep output and writing the CSV files. That is 1.9 core-minutes. In the CI runs above the tables are most of the build step.

The unit tests add nine more ngspice runs: six check decks (one a device and process, in parallel up to the core count) and three short runs of the builder tests.

## Bench runs

| bench | runs per sign-off | time per run (one core) | core-minutes |
|---|---|---|---|
| none yet | | | |
