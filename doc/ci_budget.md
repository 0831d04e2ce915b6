# CI budget

CI must end within 60 minutes on 2 cores, and the whole of it is budgeted at 100 core-minutes or less. This table is renewed whenever a step or a bench changes.

## CI steps

Both runs are `.ci/run` on a clean clone of commit 6ab5d93 with an empty `HOME`, on 2026-12-20. The first had all 8 cores of the machine, and the second was pinned to two with `taskset -c 0,1`. Times are the step lines that `.ci/run` prints, and the signoff lines are the per-check times that `signoff run` prints.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| set-up: venv and pip install | 22 | 23 |
| build: netlists and layouts of `pair` and `caparray` | 8 | 8 |
| check: unit tests (pytest) | 8.6 | 11.1 |
| check: signoff drc | 6 | 7 |
| check: signoff lvs | 1 | 1 |
| check: signoff pex | 1 | 1 |
| check: signoff spec, lef, lock | 0 | 0 |
| check, whole step | 17 | 20 |
| whole `.ci/run` (wall clock) | 47 | 50 |

No bench exists yet, so the spec check ran no simulation, and the table of bench run count times run time is still empty (`gomsa:ci_budget` in `signoff/pending`).

## Bench runs

| bench | runs per sign-off | time per run (one core) | core-minutes |
|---|---|---|---|
| none yet | | | |
