# CI run times

CI (.ci/run) was run on a clean clone of commit 65b19d3 with shared/ beside it, an empty HOME and the machine's PDK_ROOT, on 2026-12-26 from 00:27 to 00:44 UTC, held to two cores with `taskset -c 6,7`, with signoff 1.6c. It ended green with SIGNOFF OPEN in 969 s, and every failing item was a row of signoff/pending.

| step | time (s) |
|---|---|
| `make` (virtual environment and Python packages, render, PCell units, Magic for twenty-one primitives and four blocks) | 34 |
| `make test` (1519 tests passed, 5 listed misses) | 167 |
| `make check-layout` (twenty-one primitives, and the fill of the four blocks) | 6 |
| `signoff run signoff/supply_monitor.toml` | 762 |
| total | 969 |

The sign-off run printed these check times. The checks run side by side, so they add up to more than the step.

| check | items | time (s) |
|---|---|---|
| drc | 25 of 25 passed | 29 |
| lvs | 25 of 25 passed | 58 |
| pex | 25 of 25 passed | 58 |
| spec | 24 of 31 passed (7 rows open, all pending) | 687 |
| faults | 5 of 5 caught | 74 |
| lock | 2 of 2 passed | 0 |

The step took 2769 s in the CI run of commit 6b6d9be, which used the default solver.

## Solver

ngspice reads the extracted bandgap as 4,948 equations, and with its default sparse solver most of a start-up went into factoring them. Every bench now runs with `.options method=gear klu` from [spice] of signoff/supply_monitor.toml, and a bench whose runs fail or whose figures change under KLU goes back to the default solver with `option sparse` at the top of its control block.

| bench | solver | self-heating of the npn13G2 units | what was run under KLU |
|---|---|---|---|
| bias | KLU | (no bipolars) | every figure equal to the default solver's |
| bias_start | KLU | (no bipolars) | every figure equal |
| opamp | default (`option sparse` in benches/opamp.sp) | on | at tt a measure of the DC search failed, and every mismatch sample that had finished when the run was stopped printed no figures (PM5 ended 1000 nA off 1 uA); ff_hot printed its offset as before |
| offset | KLU | (no bipolars) | every figure equal, including the 30-sample sigma of 1.285053 mV |
| vref_temp | KLU | off (benches/vref_temp.sp) | with self-heating on, every run completed, every printed VBE1, VBE2, VBE3 and VREF equals the default solver's to six digits, and the drift at ss_cold differs by 1 uV |
| bandgap_start | KLU | off (benches/bandgap_start.sp) | with self-heating on, the 100 ms ramp stopped with "Timestep too small" on an npn13G2 unit at tt (20.6 ms) and ss_cold (101.4 ms), so self-heating is turned off |

Self-heating is turned off with `alterparam npn13g2 selft=0` and `reset`. doc/bandgap.md (Simulation) gives the reason, the heating by hand at every corner (Q1 rises 6.8 to 9.0 mK) against a run with it on, and every figure of the two benches with and without it.

The opamp bench is the only one that keeps the default solver. Its 33 runs take 408 s of the 1335 s of bench time below.

## Figures before and after

doc/ci_figures.md lists all 136 figures of the spec stage in a run of commit cef839d (default solver, self-heating on) and in the CI run above. 105 are equal as printed. The 31 that differ are all on the two bandgap benches, and each follows from self-heating being off:

| rows | after less before | cause |
|---|---|---|
| vref_window, vref_margin (every corner and ramp) | +50 to +69 uV | VREF without the heating of Q1 to Q3, −50 to −70 uV by hand and in a run with it on (doc/bandgap.md) |
| vref_model_error | +55 to +65 uV | the same shift of the simulated VREF, which the recompute does not see |
| vref_drift, vref_drift_corners | +7 to +8 uV | the heating grows with I0, so its shift is 8 uV larger at 80 °C than at 0 °C by hand |
| vref_delta_error | −2.4 to +4.2 uV | the recompute takes the simulated VBEs, so the heating cancels and the rest is the rounding of six printed digits |
| ready_rail | −0.03 to +0.74 mV | REF_OK's crossing is interpolated between time points, and on the 1 ms ramp the rail rises 12 mV in one 4 us step |
| startup_off | femtoamperes at tt and ss_cold, 0.4 % at ff_hot on the 1 ms ramp | a leakage far below the 10 nA limit that moves with the solver's rounding |

Every other figure (bias, bias_start, opamp, offset, vref_line, ready_edges, ready_dip_edges) is equal.

## Benches

The times below are from the run folders of the CI run (the file times of each run's deck and log), so each is the wall time of one run with the other core busy too, which is its CPU time. The before column is the same sum in the run of commit cef839d on four cores of a loaded machine.

| bench | runs | sum of runs, before (s) | sum of runs (s) | one run (s) |
|---|---|---|---|---|
| bias | 9 (three corners at 0, 27 and 80 °C) | 4 | 7 | 0.3 to 1.6 |
| bias_start | 6 (three corners, 1 ms and 100 ms ramps) | 64 | 53 | 8.1 to 9.2 |
| opamp | 33 (three corners, and 30 mismatch samples at tt) | 345 | 408 | 9.3 to 29.6, mean 12.4 |
| offset | 66 (three corners at 2.45 and 2.9 V, and 30 mismatch samples at tt at both rails) | 836 | 682 | 9.0 to 12.8, mean 10.3 |
| vref_temp | 3 (three corners) | 1563 | 94 | 29.3 to 34.8 |
| bandgap_start | 6 (three corners, 1 ms and 100 ms ramps) | 2001 | 91 | 12.7 to 18.5 |
| total | 123 | 4812 | 1335 | |

The bandgap's two benches fell from 74 % of the bench time to 14 %. The offset bench is now the largest, and nearly half of it is the 30 mismatch samples run again at the second rail.

## Study decks

The design notes' studies (sasprim/studies) render their decks from benches/templates and benches/rppd_unit.sp. Each was run once with the default solver and once with KLU, with the same command and seed and at most 100 mismatch samples, and the printed figures were compared. Eight decks carry `.option klu` in the netlist part, where it also holds for every Monte Carlo sample. Three keep the default solver with `option sparse` in their control block.

| deck | solver | figures under KLU | CPU default / KLU (s) |
|---|---|---|---|
| rppd_unit, bias_hand, bias_start_injector, bipolar_q1q2_op, bandgap_ideal_loop, core_mirror_mc | KLU | all equal | no difference beyond the spread of repeated runs |
| comparator_hand (tt with 100 samples, ss_cold and ff_hot) | KLU | all equal | 749 / 750 at tt |
| opamp_sizing (load with 100 samples, compensation) | KLU | all equal | 232 / 160 for load |
| opamp_hand | default | the operating point at ss_cold settled with 100 uA in the servo and the study stopped; at tt the Monte Carlo mean moved in its fifth digit | 107 / 93 at tt |
| bipolar_q1q2_mc | default | one sample of 100 moved by 1.9 uV, so mc_sigma_vbe2 changed in its fifth digit | 3.0 / 2.1 |
| pair_mc | default | the mean offset of opamp_pair moved in its fourth digit | 5.3 / 6.0 |

Under KLU, opamp_sizing's load run logs about 700 singular-matrix warnings and one failed gmin step, and comparator_hand's samples 814 against 29, while their figures stay equal. The tests run the same with both solvers (1413 passed before the studies moved, with 5 listed misses).
