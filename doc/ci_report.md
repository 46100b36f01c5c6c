# CI run times

CI (.ci/run) was run on a clean clone of commit 9640b0a with shared/ beside it, an empty HOME and PDK_ROOT unset (so /opt/pdk), on 2026-12-25 at 07:36 UTC, held to two cores with `taskset -c 6,7`, with signoff 1.6c. It ended green with SIGNOFF OPEN in 111 s, and every failing item was a row of signoff/pending. `make` creates the virtual environment, so CI has no separate step for it.

| step | time (s) |
|---|---|
| `make` (virtual environment and Python packages, render, PCell units, Magic for eleven primitives, then render and Magic of the bias_generator block) | 21 |
| `make test` (718 tests) | 24 |
| `make check-layout` (eleven primitives) | 2 |
| `signoff run signoff/supply_monitor.toml` | 64 |
| total | 111 |

The sign-off run covers the eleven primitives and the bias_generator block. Its checks took the times below, as printed by that run. The checks run side by side, so their times add up to more than the step's.

| check | items | time (s) |
|---|---|---|
| drc | 12 of 12 passed | 12 |
| lvs | 12 of 12 passed | 12 |
| pex | 12 of 12 passed | 12 |
| spec | 10 of 18 passed (8 rows open, all pending) | 39 |
| faults | 4 of 4 caught | 25 |
| lock | 2 of 2 passed | 0 |

signoff copies the project with its .venv for each fault and keeps the files' times, so the stamp .venv/installed stays newer than pyproject.toml and no fault build reinstalls the packages.

## Benches

The two benches of the bias generator run on its extracted netlist at every corner. They were timed after the CI run in the same clone, with `signoff sim signoff/supply_monitor.toml BENCH` held to the same two cores.

| bench | runs | wall time (s) | time of one run (s) |
|---|---|---|---|
| bias | 9 (three corners at 0, 27 and 80 °C) | 3.5 | under 1 |
| bias_start | 6 (three corners, 1 ms and 100 ms ramps) | 28.7 | 8 to 9, from the run folders' file times |

Each bias_start run takes 8000 time steps (a step of a 4000th of the ramp over twice the ramp), so the 100 ms ramp costs no more than the 1 ms one. The design notes' studies are not part of CI, and their run times are given in each note. The 60 minute limit of CI leaves room for the benches of the later blocks, whose run times will be added here as they are built.
