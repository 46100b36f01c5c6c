# CI run times

CI (.ci/run) was run on a clean clone of commit 04ccd79 with an empty HOME and PDK_ROOT unset (so /opt/pdk), on 2026-12-25 at 06:21 UTC, with signoff 1.6c. It ended green with SIGNOFF OPEN, and every failing item was a row of signoff/pending. `make` now creates the virtual environment, so CI has no separate step for it.

| step | time (s) |
|---|---|
| `make` (virtual environment and Python packages, render, PCell unit, Magic for both cells) | 14 |
| `make test` (409 tests) | 9 |
| `make check-layout` (both cells) | 1 |
| `signoff run signoff/supply_monitor.toml` | 12 |
| total | 36 |

The sign-off run covers core_mirror and core_resistors. Its checks took the times below, as printed by that run.

| check | items | time (s) |
|---|---|---|
| drc | 2 of 2 passed | 6 |
| lvs | 2 of 2 passed | 1 |
| pex | 2 of 2 passed | 1 |
| faults | 3 of 3 caught | 6 |
| spec | 1 of 9 passed (8 rows open) | 0 |

signoff copies the project with its .venv for each fault and keeps the files' times, so the stamp .venv/installed stays newer than pyproject.toml and no fault build reinstalls the packages. `signoff run signoff/supply_monitor.toml --only faults` in the worktree took 5.8 s of wall time before make managed the virtual environment and 6.2 s after it (both on 2026-12-25, signoff 1.6c), and the fault build logs show no venv step.

The 60 minute limit of CI leaves room for the benches of the later blocks, whose run times will be added here as they are built.

## Bipolar arrays

bipolar_q1q2 and bipolar_q3 were timed on their own on 2026-12-25 between 06:27 and 06:30 UTC, on two cores, outside CI. The make steps ran with SPECS set to the two specs and an empty build/units. The sign-off times are those printed by `signoff run --only drc,lvs,pex,faults` (signoff 1.6c) on a copy of signoff/supply_monitor.toml that lists only these two cells and the dummy_removed fault.

| step | time (s) |
|---|---|
| `make render` | 0.2 |
| `make units` (one KLayout run of the npn13G2 PCell) | 3.0 |
| `make magic` | 0.7 |
| drc | 9 |
| lvs | 1 |
| pex | 1 |
| faults (dummy_removed) | 4 |

## Input pairs

The two input pairs were timed alone on 2026-12-25 at 06:37 UTC, on the same machine. Magic was run as the Makefile's magic target runs it (`magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/CELL.tcl`), timed with /usr/bin/time. The sign-off checks were run as `signoff run CONFIG --only drc,lvs,pex` (signoff 1.6c) with a configuration in the run folder /tmp/h3 that lists that one cell, and the times are those of its report.json.

| cell | magic (s) | drc (s) | lvs (s) | pex (s) |
|---|---|---|---|---|
| opamp_pair | 0.26 | 5.0 | 0.5 | 0.5 |
| comparator_pair | 0.25 | 4.8 | 0.4 | 0.4 |

The whole `signoff run signoff/supply_monitor.toml` with all four cells took 13 s on the same day, with drc 6 s, lvs 1 s, pex 1 s and faults 7 s.
