# CI run times

CI (.ci/run) was run on a clean clone of commit 8eda104 with shared/ beside it, an empty HOME and the machine's PDK_ROOT, which is the Makefile's default, on 2026-12-25 from 15:40 to 15:55 UTC, held to two cores with `taskset -c 6,7`, with signoff 1.6c. It ended green with SIGNOFF OPEN in 871 s, and every failing item was a row of signoff/pending. `make` creates the virtual environment, so CI has no separate step for it.

| step | time (s) |
|---|---|
| `make` (virtual environment and Python packages, render with the outline fit, PCell units, Magic for seventeen primitives, then render and Magic of the bias_generator, bandgap_opamp and comparator blocks) | 24 |
| `make test` (1284 tests passed, 3 listed misses) | 150 |
| `make check-layout` (seventeen primitives, and the fill of the three blocks) | 4 |
| `signoff run signoff/supply_monitor.toml` | 693 |
| total | 871 |

The test step includes the op-amp study at tt (tests/test_opamp_study.py), which runs the hand calculation's deck and its 60-sample Monte Carlo in ngspice, one start-up run of the bias study, two short runs of the op-amp sizing study and one run of the comparator study at tt without Monte Carlo (about 7 s for its test file alone, measured on the branch that added it, not in this CI run).

The sign-off run covers the seventeen primitives and the three blocks. Its checks took the times below, as printed by that run. The checks run side by side, so their times add up to more than the step's.

| check | items | time (s) |
|---|---|---|
| drc | 20 of 20 passed | 12 |
| lvs | 20 of 20 passed | 31 |
| pex | 20 of 20 passed | 31 |
| spec | 15 of 22 passed (7 rows open, all pending) | 654 |
| faults | 4 of 4 caught | 38 |
| lock | 2 of 2 passed | 0 |

signoff copies the project with its .venv for each fault and keeps the files' times, so the stamp .venv/installed stays newer than pyproject.toml and no fault build reinstalls the packages.

## Benches

The benches run on the extracted netlists at every corner. The times below are from the run folders of this CI run (the file times of each run's deck and log). signoff runs two benches' runs side by side on the two cores, so the span of a bench, from the start of its first run to the end of its last, is longer than its share of the step.

| bench | runs | span (s) | time of one run (s) |
|---|---|---|---|
| bias | 9 (three corners at 0, 27 and 80 °C) | 4 | 0.3 to 1.4 |
| bias_start | 6 (three corners, 1 ms and 100 ms ramps) | 32 | 9.9 to 10.9 |
| opamp | 33 (three corners, and 30 mismatch samples at tt) | 220 | 7.9 to 20.2, mean 11.1 |
| offset | 66 (three corners at 2.45 and 2.9 V, and 30 mismatch samples at tt at both rails) | 426 | 11.5 to 12.7 a corner, 11.3 to 15.5 a sample, mean 12.7 |

Each bias_start run takes 8000 time steps (a step of a 4000th of the ramp over twice the ramp), so the 100 ms ramp costs no more than the 1 ms one. Each opamp run is four DC sweeps of 301 points, one operating point and one AC sweep. Each offset run is six DC sweeps of 401 points and an 81 us transient with a step of at most 20 ns. The offset bench is now the longest, because its sigma row runs its 30 samples at both rails. The design notes' studies are not part of CI, except the runs named under the test step, and their run times are given in each note (the comparator study's three 200-sample Monte Carlo runs take 1588 s, doc/comparator.md). The 60 minute limit of CI leaves room for the benches of the later blocks, whose run times will be added here as they are built.
