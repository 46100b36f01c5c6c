# Bias generator

The bias generator is a beta multiplier of sg13_hv_nmos and sg13_hv_pmos with an rppd source resistor. It biases the bandgap op-amp and the comparator through mirror outputs, and gives the reference-ready detector a current of its own. Two branches carry 0.5 uA each at tt and 27 °C. The generator has its own start-up path, which is turned off by a copy of the generator's own current and has no connection to the bandgap core.

## Circuit

N1 is diode-connected between NG and VSS. N2 has eight times the width of N1, its gate on NG, its drain on PG and its source on RS, the top of the resistor string RS to VSS. PA is diode-connected on PG and feeds N2, and PB copies PA into N1. Both branches therefore carry the same current I, and the loop settles where the gate-source voltage of N1 at I exceeds that of N2 at the same I by the drop I·RS:

    VGS(I / 2 per unit) = VGS(I / 8 per unit) + dVth(I·RS) + I·RS

where dVth is the rise of N2's threshold with its source lifted to RS. The outputs are further units of the two mirrors. The PMOS outputs source current from VDD and the NMOS outputs sink it to VSS.

The start-up node SU is pulled up by two diodes of two series sg13_hv_pmos each (S1 to S4) and pulled down by SC, a copy of the generator's NMOS current. SU drives the injector SI, which pulls PG down. With no current in the generator, SU follows the rail less two diode drops at a few nanoamperes, SI turns on and forces current through PA and PB into N1. As soon as the generator carries current, SC sinks about four times what the diodes can deliver, SU falls to a few tens of millivolts and SI is off. The diodes keep drawing their own current, which is the start-up's whole static current.

| port | direction | current at tt, 27 °C | load |
|---|---|---|---|
| VDD | supply | | |
| VSS | ground | | |
| OT | output, sourced | 0.5 uA | op-amp tail |
| OL | output, sourced | 1.0 uA | op-amp second-stage load |
| CT | output, sunk | 1.0 uA | comparator tail |
| CL | output, sunk | 1.0 uA | comparator second-stage load |
| RD | output, sourced | 0.25 uA | reference-ready detector |

## Devices

| device | primitive | units | unit size (um) | drain | gate | source | role |
|---|---|---|---|---|---|---|---|
| PA | bias_pmirror | 2 | w 2, l 10 | PG | PG | VDD | diode over N2 |
| PB | bias_pmirror | 2 | w 2, l 10 | NG | PG | VDD | feeds N1 |
| OT | bias_pmirror | 2 | w 2, l 10 | OT | PG | VDD | output |
| OL | bias_pmirror | 4 | w 2, l 10 | OL | PG | VDD | output |
| RD | bias_pmirror | 1 | w 2, l 10 | RD | PG | VDD | output, unmatched |
| N1 | bias_nmirror | 2 | w 1, l 10 | NG | NG | VSS | diode |
| N2 | bias_nmirror | 8 | w 1, l 10 | PG | NG | RS | K = 4 |
| CT | bias_nmirror | 4 | w 1, l 10 | CT | NG | VSS | output |
| CL | bias_nmirror | 4 | w 1, l 10 | CL | NG | VSS | output |
| SC | bias_nmirror | 2 | w 1, l 10 | SU | NG | VSS | start-up sense, unmatched |
| RS | bias_resistor | 22 in series | rppd w 0.5, l 20 | | | | 226.5 kohm at tt |
| S1 to S4 | bias_startup | 4 | w 0.3, l 10 | | | | two series diodes, VDD to SU |
| SI | bias_injector | 1 | w 1, l 1 | PG | SU | VSS | injector |

The bodies of the PMOS devices are VDD and those of the NMOS devices VSS, so N2 sees its source 0.11 V above its body. The mirrors are common-centroid arrays with a ring of dummies (doc/bias_primitives.md). The injector has a short channel so that its gate loads SU lightly (see Injector length below).

## Hand calculation

The loop equation above is solved by bisection, with VGS of one N unit against its current read from the kit (a lone unit forced as a diode at 41 currents from 10 nA to 1 uA, interpolated in log current), the threshold shift from the same unit at 62.5 nA with its source at 0 to 0.2 V, and RS from the string's cell alone. The square law does not serve here, because N2 runs at 64 nA a unit in moderate inversion.

| corner | RS (kohm) | VGS N1 (V) | VGS N2 (V) | dVth (mV) | I by hand (uA) | I in ngspice (uA) | hand / ngspice |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | 226.5 | 0.8229 | 0.6755 | 33.8 | 0.5011 | 0.5004 | 1.0015 |
| ss_cold, 0 °C | 247.9 | 0.8657 | 0.7310 | 31.3 | 0.4174 | 0.4152 | 1.0053 |
| ff_hot, 80 °C | 206.1 | 0.7783 | 0.6035 | 40.3 | 0.6530 | 0.6520 | 1.0015 |

The ngspice column is the operating point of the rendered schematic (cells/bias_generator.spice with its children) with the outputs held as in the bias bench, where I is the CT output divided by two. At tt the simulated RS node sits at 0.1142 V against 0.1135 V by hand, NG at 0.8240 V and PG at 2.3477 V. SU sits at 26.6 mV, so SI is off, and the start-up diodes draw 0.123 uA (0.070 uA at ss_cold and 0.178 uA at ff_hot). Every figure of this section comes from `python -m sasprim.studies.bias_study --corner CORNER` on 2026-12-25 (ngspice-45), which exits non-zero when hand and ngspice differ by more than 5 %. tests/test_bias_study.py checks the solver against the closed square-law answer I = 1 / (4 RS² beta) and runs the tt comparison.

## Currents over corners and temperature

The bias bench holds the outputs at their in-circuit levels (OT at 1.9 V, OL at the rail less 0.86 V, CT at 0.4 V, CL and RD at half the rail) and prints every output current and the generator's own supply current, which is the rail current less the three sourced outputs. Figures in uA, from `signoff run signoff/supply_monitor.toml` on the extracted one-row block (signoff 1.6c, 2026-12-25, spec/values.csv of the run). The first build's two-row block gave the same figures to the third decimal.

| corner | temp (°C) | OT | OL | CT | CL | RD | own supply |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.477 | 0.953 | 0.945 | 0.964 | 0.238 | 1.084 |
| tt | 27 | 0.505 | 1.008 | 1.001 | 1.020 | 0.252 | 1.133 |
| tt | 80 | 0.568 | 1.135 | 1.127 | 1.147 | 0.284 | 1.250 |
| ss_cold | 0 | 0.419 | 0.838 | 0.830 | 0.846 | 0.210 | 0.908 |
| ss_cold | 27 | 0.444 | 0.887 | 0.879 | 0.895 | 0.222 | 0.955 |
| ss_cold | 80 | 0.499 | 0.997 | 0.990 | 1.006 | 0.250 | 1.064 |
| ff_hot | 0 | 0.551 | 1.100 | 1.092 | 1.116 | 0.275 | 1.313 |
| ff_hot | 27 | 0.583 | 1.165 | 1.157 | 1.180 | 0.292 | 1.365 |
| ff_hot | 80 | 0.657 | 1.312 | 1.304 | 1.328 | 0.329 | 1.492 |

The current rises with temperature and falls with the sheet resistance of rppd, so it spans 0.83 to 1.30 of its tt, 27 °C value. The own supply current is the two branches and the start-up diodes.

## Start-up

The bias_start bench ramps the rail from 0 V to the corner's rail in 1 ms and in 100 ms and holds it for as long again. The outputs are held at fixed fractions of the rail, so that no output drives its drain diode forward while the rail is low. The CT output stands for the generator's current. The bench prints the rail at which that current first passes half of its value at the end of the ramp (v_on_v), that value (i_top_ua), and the least current during the hold divided by it (on_ratio). Figures from `signoff run signoff/supply_monitor.toml` on the extracted one-row block (signoff 1.6c, 2026-12-25), with the first build's two-row block for comparison:

| corner | ramp | v_on_v (V) | i_top_ua | on_ratio | v_on_v of the first build (V) |
|---|---|---|---|---|---|
| tt | 1 ms | 1.029 | 1.004 | 0.997 | 1.270 |
| tt | 100 ms | 0.990 | 1.000 | 1.000 | 0.990 |
| ss_cold | 1 ms | 1.167 | 0.832 | 0.997 | 1.451 |
| ss_cold | 100 ms | 1.022 | 0.829 | 1.000 | 1.071 |
| ff_hot | 1 ms | 0.985 | 1.309 | 0.997 | 1.010 |
| ff_hot | 100 ms | 0.983 | 1.306 | 1.000 | 0.983 |

The one-row block starts the generator up to 0.28 V earlier on the 1 ms ramp. Its SU net carries more wiring capacitance than before (137 fF against 118 fF, summed from the two runs' extracted netlists), so SU's load is not the cause, and the cause has not been studied.

Note that at the lowest rails the current that passes the half-way mark is forced by the injector, which holds PG near VSS until SC takes SU down. The fast ramp starts later because the start-up diodes charge SU and the injector's gate with a few nanoamperes.

The bench's measurements were run on behavioural stand-ins in tests/cases/bias (tests/test_bias_benches.py). A stand-in whose outputs turn on at a rail of 1.50 V reads 1.50 V within 10 mV on both ramps and at rails of 3.0 and 3.6 V. One that turns off after the ramp fails only bias_stays_on, and one that never starts and only leaks fails only bias_start_current, because its leakage still crosses half of its own tiny final value. The bias bench reads each current of a stand-in with its sense and value.

### Injector length

An earlier version had two injector units of l 10 um in bias_nmirror, and the generator then started late on the fast ramp. The start-up study runs the bias_start bench on the schematic with an injector of any length and unit count in place of bias_injector. Its deck is benches/templates/bias_start_injector.sp, which takes the bench's body from benches/bias_start.sp, so the study measures what the bench measures. Every unit is w 1 um. Figures are v_on_v in V, from `python -m sasprim.studies.bias_study --start --corner CORNER --ramp RAMP --injector-units N --injector-length L` on 2026-12-25 (ngspice-45):

| injector | tt, 1 ms | tt, 100 ms | ss_cold, 1 ms | ss_cold, 100 ms | ff_hot, 1 ms | ff_hot, 100 ms |
|---|---|---|---|---|---|---|
| two units, l 10 um | 1.602 | 1.037 | 1.843 | 1.325 | 1.237 | 0.983 |
| two units, l 1 um | 0.992 | 0.990 | 1.023 | 1.022 | 0.984 | 0.983 |
| one unit, l 1 um (bias_injector) | 0.992 | 0.990 | 1.023 | 1.022 | 0.984 | 0.983 |

The short injector starts the generator about 0.8 V earlier at ss_cold on the 1 ms ramp, and a second unit of it moves v_on_v by less than 1 mV. At ss_cold the last row equals the output of `signoff sim signoff/supply_monitor.toml bias_start --corner ss_cold --schematic` (1.0233 V and 1.0217 V). The extracted block starts later on the 1 ms ramp at tt and ss_cold (1.167 V at ss_cold in the table above), which this study, run on the schematic, does not show.

## Rows

The rows are the project's own, in signoff/supply_monitor.toml, and hold at every corner on the extracted block. The op-amp and the comparator are designed for the ranges of the first six rows.

| row | figure | min | max | unit | conditions |
|---|---|---|---|---|---|
| bias_opamp_tail | bias.i_ot_ua | 0.35 | 0.75 | uA | 0, 27 and 80 °C |
| bias_opamp_load | bias.i_ol_ua | 0.70 | 1.50 | uA | 0, 27 and 80 °C |
| bias_comparator_tail | bias.i_ct_ua | 0.70 | 1.50 | uA | 0, 27 and 80 °C |
| bias_comparator_load | bias.i_cl_ua | 0.70 | 1.50 | uA | 0, 27 and 80 °C |
| bias_ready | bias.i_rd_ua | 0.17 | 0.38 | uA | 0, 27 and 80 °C |
| bias_supply | bias.idd_ua | | 1.8 | uA | 0, 27 and 80 °C |
| bias_start_rail | bias_start.v_on_v | | 2.0 | V | 1 ms and 100 ms ramps |
| bias_start_current | bias_start.i_top_ua | 0.70 | 1.50 | uA | 1 ms and 100 ms ramps |
| bias_stays_on | bias_start.on_ratio | 0.9 | | | 1 ms and 100 ms ramps |

The current rows allow 0.7 to 1.5 of the nominal value, which holds every corner above with at least 11 % of the limit to spare at each end. The reference-ready detector's threshold for this generator must lie between a fifth and a half of the lowest current that this bench shows, 0.210 uA at ss_cold and 0 °C, so between 42 and 105 nA.

## Layout

The block is assembled by the router (doc/blocks.md) from five primitives in one row. From the left, bias_nmirror carries bias_startup in a stack above it, and bias_resistor, bias_pmirror and bias_injector follow. The resistor string and the PMOS mirror are aimed at a height of 75 um and the NMOS mirror at 60 um (README, Array shape), so the stack and the three other children are of about one height. The block measures 199.43 um by 84.33 um (16,818 um²), and its children fill 72.6 % of it (`python -m sasprim.fill specs/bias_generator.yaml`). The extracted wiring adds 1222 fF, from `signoff run signoff/supply_monitor.toml --only pex` on 2026-12-25, in which extraction of the block passes, as DRC and LVS do in the run with `--only drc,lvs,pex`.

The first build placed the children in two rows, with the resistor string as a 6 x 8 array of 18.7 um by 148.5 um that set the height of the bottom row. It measured 33,344 um² with 1149 fF of wiring, and its children filled 35 % of it.

## Budget

The generator draws 1.13 uA of its own at tt and 27 °C, against 1.0 uA for the two branches in the plan's budget, and the start-up diodes' 0.12 uA make up most of the difference. RD adds 0.25 uA, which the budget counts with the reference-ready detector (0.3 uA with both start-up paths). Together they are 0.37 uA, so that line of the budget is exceeded by about 0.1 uA before the bandgap's own start-up and sense are added. The supply limit of 20 uA is not at risk.
