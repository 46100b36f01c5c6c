# CI run times

CI (.ci/run) was run on a clean clone of commit 9acbea6 with an empty HOME, on 2026-12-25 at 05:30 UTC, on the two-core machine of the project. It ended green with SIGNOFF OPEN, and every failing item was a row of signoff/pending.

| step | time (s) |
|---|---|
| virtual environment and Python packages | 14 |
| `make` (render, PCell unit, Magic for both cells) | 4 |
| `make test` (323 tests) | 12 |
| `make check-layout` (both cells) | 0 |
| `signoff run signoff/supply_monitor.toml` | 14 |
| total | 44 |

The sign-off run covers core_mirror and core_resistors. Its checks took the times below, as printed by that run.

| check | items | time (s) |
|---|---|---|
| drc | 2 of 2 passed | 6 |
| lvs | 2 of 2 passed | 1 |
| pex | 2 of 2 passed | 1 |
| faults | 3 of 3 caught | 7 |
| lock, spec | 2 of 2 passed, 1 of 9 passed (8 rows open) | 0 |

The 60 minute limit of CI leaves room for the benches of the later blocks, whose run times will be added here as they are built.

## Input pairs

The two input pairs were timed alone on 2026-12-25 at 06:37 UTC, on the same machine. Magic was run as the Makefile's magic target runs it (`magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/CELL.tcl`), timed with /usr/bin/time. The sign-off checks were run as `signoff run CONFIG --only drc,lvs,pex` (signoff 1.6c) with a configuration in the run folder /tmp/h3 that lists that one cell, and the times are those of its report.json.

| cell | magic (s) | drc (s) | lvs (s) | pex (s) |
|---|---|---|---|---|
| opamp_pair | 0.26 | 5.0 | 0.5 | 0.5 |
| comparator_pair | 0.25 | 4.8 | 0.4 | 0.4 |

The whole `signoff run signoff/supply_monitor.toml` with all four cells took 13 s on the same day, with drc 6 s, lvs 1 s, pex 1 s and faults 7 s.
