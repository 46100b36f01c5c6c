# CI run times

CI (.ci/run) was run on a clean clone of commit ff9e2c8 with shared/ beside it, an empty HOME and PDK_ROOT unset (so /opt/pdk), on 2026-12-25 at 06:54 UTC, held to two cores with `taskset -c 6,7`, with signoff 1.6c. It ended green with SIGNOFF OPEN, and every failing item was a row of signoff/pending. `make` creates the virtual environment, so CI has no separate step for it.

| step | time (s) |
|---|---|
| `make` (virtual environment and Python packages, render, PCell units, Magic for six cells) | 17 |
| `make test` (575 tests) | 23 |
| `make check-layout` (six cells) | 1 |
| `signoff run signoff/supply_monitor.toml` | 24 |
| total | 65 |

The sign-off run covers the six primitives core_mirror, core_resistors, bipolar_q1q2, bipolar_q3, opamp_pair and comparator_pair. Its checks took the times below, as printed by that run. The checks run side by side, so their times add up to more than the step's.

| check | items | time (s) |
|---|---|---|
| drc | 6 of 6 passed | 10 |
| lvs | 6 of 6 passed | 6 |
| pex | 6 of 6 passed | 6 |
| faults | 4 of 4 caught | 14 |
| lock, spec | 2 of 2 passed, 1 of 9 passed (8 rows open) | 0 |

signoff copies the project with its .venv for each fault and keeps the files' times, so the stamp .venv/installed stays newer than pyproject.toml and no fault build reinstalls the packages.

## Steps of the new cells

Each new cell was also timed on its own on 2026-12-25, outside CI, to show what it adds. The bipolar arrays were timed between 06:27 and 06:30 UTC with SPECS set to their two specs and an empty build/units, and their sign-off checks with a copy of signoff/supply_monitor.toml that lists only these two cells and the dummy_removed fault. The input pairs were timed at 06:37 UTC with Magic run as the Makefile's magic target runs it, and their checks with a configuration that lists one cell. The times of the checks are those printed by `signoff run --only`.

| step | bipolar_q1q2 and bipolar_q3 (s) | opamp_pair (s) | comparator_pair (s) |
|---|---|---|---|
| render | 0.2 | | |
| PCell unit (one KLayout run of npn13G2) | 3.0 | | |
| Magic | 0.7 | 0.26 | 0.25 |
| drc | 9 | 5.0 | 4.8 |
| lvs | 1 | 0.5 | 0.4 |
| pex | 1 | 0.5 | 0.4 |
| faults | 4 (dummy_removed) | | |

The design notes' studies are not part of CI. Their run times are given in each note (about 77 s for the 2000-sample Monte Carlo of bipolar_q1q2 and 110 s for that of opamp_pair, on one core). The 60 minute limit of CI leaves room for the benches of the later blocks, whose run times will be added here as they are built.
