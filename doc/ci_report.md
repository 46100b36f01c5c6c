# CI run times

CI (.ci/run) was run on a clean clone of commit 89d8b5f with shared/ beside it, an empty HOME and the machine's PDK_ROOT, which is the Makefile's default, on 2026-12-25 from 12:46 to 12:54 UTC, held to two cores with `taskset -c 6,7`, with signoff 1.6c. It ended green with SIGNOFF OPEN in 502 s, and every failing item was a row of signoff/pending. `make` creates the virtual environment, so CI has no separate step for it.

| step | time (s) |
|---|---|
| `make` (virtual environment and Python packages, render with the outline fit, PCell units, Magic for fifteen primitives, then render and Magic of the bias_generator and bandgap_opamp blocks) | 33 |
| `make test` (1142 tests passed, 3 listed misses) | 181 |
| `make check-layout` (fifteen primitives, and the fill of the two blocks) | 4 |
| `signoff run signoff/supply_monitor.toml` | 284 |
| total | 502 |

Of the test step, about 105 s is the op-amp study at tt (tests/test_opamp_study.py), which runs the hand calculation's deck and its 60-sample Monte Carlo in ngspice, 14 s is one start-up run of the bias study at tt, and 6 s are the two short runs of the op-amp sizing study. The first two figures are from the run of 1987275 and from `pytest --durations` on the same day, not from this CI run.

The sign-off run covers the fifteen primitives and the two blocks. Its checks took the times below, as printed by that run. The checks run side by side, so their times add up to more than the step's.

| check | items | time (s) |
|---|---|---|
| drc | 17 of 17 passed | 13 |
| lvs | 17 of 17 passed | 35 |
| pex | 17 of 17 passed | 35 |
| spec | 12 of 19 passed (7 rows open, all pending) | 245 |
| faults | 4 of 4 caught | 38 |
| lock | 2 of 2 passed | 0 |

signoff copies the project with its .venv for each fault and keeps the files' times, so the stamp .venv/installed stays newer than pyproject.toml and no fault build reinstalls the packages.

## Benches

The benches run on the extracted netlists at every corner. They were timed in another worktree of the same commit, with `signoff sim signoff/supply_monitor.toml BENCH` held to two other cores (`taskset -c 0,1`) while the CI run went on. The time of one run comes from the run folders' file times.

| bench | runs | wall time (s) | time of one run (s) |
|---|---|---|---|
| bias | 9 (three corners at 0, 27 and 80 °C) | 4.2 | under 1 |
| bias_start | 6 (three corners, 1 ms and 100 ms ramps) | 42.2 | 11.7 to 16.1 |
| opamp | 33 (three corners, and 30 mismatch samples at tt) | 216.1 | 11.8 at tt, 19.6 at ss_cold, 10.5 at ff_hot, 8.9 to 17.8 a sample |

Each bias_start run takes 8000 time steps (a step of a 4000th of the ramp over twice the ramp), so the 100 ms ramp costs no more than the 1 ms one. Each opamp run is four DC sweeps of 301 points, one operating point and one AC sweep, and the 30 samples make it the longest bench so far. The wall time of `signoff sim` includes its own extraction of the cells before the first run. The design notes' studies are not part of CI, except the op-amp study's tt run and the short runs of the bias and sizing studies in the tests, and their run times are given in each note. The 60 minute limit of CI leaves room for the benches of the later blocks, whose run times will be added here as they are built.
