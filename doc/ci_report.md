# CI run times

CI (.ci/run) was run on a clean clone of commit 1987275 with shared/ beside it, an empty HOME and PDK_ROOT unset (so /opt/pdk), on 2026-12-25 from 09:52 to 09:59 UTC, held to two cores with `taskset -c 6,7`, with signoff 1.6c. It ended green with SIGNOFF OPEN in 463 s, and every failing item was a row of signoff/pending. `make` creates the virtual environment, so CI has no separate step for it.

| step | time (s) |
|---|---|
| `make` (virtual environment and Python packages, render, PCell units, Magic for fifteen primitives, then render and Magic of the bias_generator and bandgap_opamp blocks) | 34 |
| `make test` (1007 tests passed, 3 listed misses) | 128 |
| `make check-layout` (fifteen primitives) | 5 |
| `signoff run signoff/supply_monitor.toml` | 296 |
| total | 463 |

Of the test step, 105 s is the op-amp study at tt (tests/test_opamp_study.py), which runs the hand calculation's deck and its 60-sample Monte Carlo in ngspice.

The sign-off run covers the fifteen primitives and the two blocks. Its checks took the times below, as printed by that run. The checks run side by side, so their times add up to more than the step's.

| check | items | time (s) |
|---|---|---|
| drc | 17 of 17 passed | 18 |
| lvs | 17 of 17 passed | 41 |
| pex | 17 of 17 passed | 41 |
| spec | 12 of 19 passed (7 rows open, all pending) | 250 |
| faults | 4 of 4 caught | 45 |
| lock | 2 of 2 passed | 0 |

signoff copies the project with its .venv for each fault and keeps the files' times, so the stamp .venv/installed stays newer than pyproject.toml and no fault build reinstalls the packages.

## Benches

The benches run on the extracted netlists at every corner. They were timed after the CI run in the same clone, with `signoff sim signoff/supply_monitor.toml BENCH` held to the same two cores. The time of one run comes from the run folders' file times.

| bench | runs | wall time (s) | time of one run (s) |
|---|---|---|---|
| bias | 9 (three corners at 0, 27 and 80 °C) | 4.2 | under 1 |
| bias_start | 6 (three corners, 1 ms and 100 ms ramps) | 39.9 | 8 to 9 |
| opamp | 33 (three corners, and 30 mismatch samples at tt) | 175.2 | 10.3 at tt, 20.1 at ss_cold, 9.1 at ff_hot, 8.3 to 14.2 a sample |

Each bias_start run takes 8000 time steps (a step of a 4000th of the ramp over twice the ramp), so the 100 ms ramp costs no more than the 1 ms one. Each opamp run is four DC sweeps of 301 points, one operating point and one AC sweep, and the 30 samples make it the longest bench so far. The design notes' studies are not part of CI, except the op-amp study's tt run in the tests, and their run times are given in each note. The 60 minute limit of CI leaves room for the benches of the later blocks, whose run times will be added here as they are built.
