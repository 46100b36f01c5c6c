# Bandgap op-amp

The bandgap op-amp (bandgap_opamp) holds nodes A and B of the bandgap core equal by driving the gates of PM5 to PM7. It is a two-stage amplifier with a PMOS cross-quad input pair, an NMOS mirror load built from stacked devices, an NMOS common-source second stage and Miller compensation by a cap_cmim capacitor in series with an rppd nulling resistor. Its tail current (0.5 uA) and its second-stage load (1.0 uA) are the OT and OL outputs of the bias generator (doc/bias_generator.md), so the op-amp holds no current source of its own and draws nothing from the PMOS gate net that it drives.

| port | direction | description |
|---|---|---|
| VDD | supply | n-well of the input pair |
| VSS | ground | sources of the load and the second stage, substrate |
| INP | input | non-inverting, node B of the core |
| INN | input | inverting, node A of the core |
| OUT | output | gates of PM5 to PM7 (OPOUT of the bandgap), and the drain of the bias generator's OL output |
| TAIL | input | sources of the input pair, fed by the bias generator's OT output |

## Circuit

P1 and P2 share TAIL. P2 (gate INN) feeds the diode side of the load at D2 and P1 (gate INP) the output side at D1, so a rise of INP lowers D1 and, through the inverting second stage, raises OUT. Each side of the load is a stack of eight levels in series from its drain to VSS, each level two units in parallel, with every gate on D2. CS is the second stage, with its gate on D1 and its drain on OUT, and OL from the bias generator is its load. Cc and RZ run from OUT to D1, with the capacitor's bottom plate on OUT.

| device | cell | units | unit (um) | drain | gate | source | body |
|---|---|---|---|---|---|---|---|
| P1 | opamp_pair | 2 | sg13_hv_pmos w 10, l 10 | D1 | INP | TAIL | VDD |
| P2 | opamp_pair | 2 | sg13_hv_pmos w 10, l 10 | D2 | INN | TAIL | VDD |
| MA1 to MA8 | opamp_load | 2 a level | sg13_hv_nmos w 1, l 10 | D2, then NA1 to NA7 | D2 | NA1 to NA7, then VSS | VSS |
| MB1 to MB8 | opamp_load | 2 a level | sg13_hv_nmos w 1, l 10 | D1, then NB1 to NB7 | D2 | NB1 to NB7, then VSS | VSS |
| CS | opamp_cs | 4 | sg13_hv_nmos w 4, l 2 | OUT | D1 | VSS | VSS |
| RZ | opamp_zero | 20 in series | rppd w 0.5, l 20 | | | | |
| CC | opamp_cap | 4 | cap_cmim w 10, l 10 | | | | |
| OT | bias_pmirror (bias_generator) | 2 | sg13_hv_pmos w 2, l 10 | TAIL | PG | VDD | VDD |
| OL | bias_pmirror (bias_generator) | 4 | sg13_hv_pmos w 2, l 10 | OUT | PG | VDD | VDD |

RZ is 206 kohm and CC is 611 fF between its plates at tt (doc/opamp_cap.md).

### The stacked load

The load's mismatch is referred to the input by gm of the load over gm of the pair, so its devices must run in strong inversion with a long channel. The kit's models stop at l = 10 um, so a longer device is a stack of 10 um units. A first load of two units of w 1, l 10 a side gave an input offset sigma of 1.37 mV, against 0.45 mV for the pair alone with the load's mismatch switched off (`mm_ok=0`). With eight levels a side the sigma is 0.52 mV. These figures come from flat schematic decks of kit devices with ideal tail and load sources, 0.6 pF and 206 kohm for the compensation, and the output held at PM5's 1 uA point, 200 mismatch samples each with `setseed 11`, in ngspice-45 on 2026-12-25 (a scratch study, not committed). Every level has two units, so each level is a matched group that the layout checker can hold to the array centre.

The load's diode side sits at 1.07 V at tt, while the second stage holds D1 near its own VGS (0.58 V). The output side of the load therefore runs with 0.49 V less across its stack than the diode side. The systematic input offset that this leaves is −0.18 mV on the extracted block at tt (opamp bench), which moves VREF by about −1.1 mV.

### The second stage

CS is four units of w 4, l 2, which run in weak inversion at 1 uA. Their transconductance (21 uS at tt) sets the second pole against the 1.5 pF of the mirror gates on OUT. A longer second-stage device matching the load's VGS would have removed the systematic offset but put the second pole below the crossover.

### Compensation

CC sets the unity-gain frequency with the pair's transconductance, and RZ puts the Miller zero in the left half plane, where it recovers the phase lost to the mirror pole at D2 (the stacked load carries about 0.5 pF of gate on D2). The study decks above, at tt with a feedback factor of 0.68, gave:

| Cc (pF) | RZ (kohm) | crossover at 0.68 (kHz) | phase margin (degrees) |
|---|---|---|---|
| 0.9 | 60 | 285 | 56.2 |
| 0.9 | 200 | 292 | 68.8 |
| 0.75 | 120 | 325 | 59.9 |
| 0.75 | 200 | 331 | 66.7 |
| 0.6 | 120 | 381 | 58.0 |
| 0.6 | 200 | 386 | 64.3 |
| 0.6 | 300 | 399 | 72.2 |

Cc of four units (0.6 pF) and RZ of 20 units (206 kohm) meet both targets at tt with some margin. A larger RZ buys more phase but a taller resistor.

HAND_CALCULATION

## Opamp bench

benches/opamp.sp holds the extracted op-amp with the extracted bias generator, whose OT feeds TAIL and whose OL feeds OUT. core_mirror's gates load OUT, with the drains of PM5 and PM6 held at node A and PM7's at 1.04 V, and INN sits at VBE1 of bipolar_q1q2's Q1 at 1 uA. The input difference is set by a search that holds PM5 at 1 uA, so OUT sits at VDD minus VSG of PM5, and the AC sweep then sees the op-amp open-loop at that point. The search is four DC sweeps of the input difference, each of 300 steps and each across six steps of the sweep before it, the first from −50 to 50 mV. A search that finds no crossing, or leaves PM5 more than 10 nA away from 1 uA, prints no figure, so its rows fail.

The plan asks for a slow servo on the input difference. An integrating servo inside the circuit (a current-controlled source into a large capacitor) was tried first. At ss_cold and in two mismatch samples Newton either failed or stopped on false solutions, with the servo's clamp at its limit and the output at a rail, and with the integrator's resistor at 1e15 ohm it ended 0.37 mV away from the true offset in one sample while reporting PM5 at 1 uA. The search reaches the same steady state as a servo and keeps every step a plain DC sweep.

| figure | meaning |
|---|---|
| out_v | OUT at the held point |
| offset_mv | input offset as a source in series with INP, V(INN) − V(INP) at the held point |
| dc_gain_db | gain from the input difference to OUT at 1 mHz |
| unity_gain_hz | where that gain falls to 0 dB |
| crossover_068_hz, margin_068_deg | where the gain times 0.68 falls to 0 dB, and 180 degrees plus its phase there |
| held_difference_v | the input difference found by each of the four sweeps |

Results on the extracted block, from `signoff sim signoff/supply_monitor.toml opamp` on 2026-12-25 (signoff 1.6c, ngspice-45):

| corner | out_v (V) | offset_mv | dc_gain_db | unity_gain_hz (kHz) | crossover_068_hz (kHz) | margin_068_deg |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 2.441 | −0.183 | 115.7 | 483 | 350 | 64.9 |
| ss_cold, 3.0 V, 0 °C | 2.066 | −0.144 | 118.8 | 419 | 305 | 66.3 |
| ff_hot, 3.6 V, 80 °C | 2.842 | −0.581 | 89.3 | 549 | 397 | 62.9 |
| tt, 30 mismatch samples | 2.440 to 2.442 | −0.915 to 0.999, sigma 0.459 | 115.2 to 116.1 | 463 to 504 | 337 to 365 | 64.4 to 65.6 |

The specification's opamp_gain row (at least 60 dB at every corner) holds with 29 dB to spare at ff_hot, its lowest corner. The project's opamp_offset row (sigma at most 0.7 mV over 30 samples at tt) holds at 0.459 mV.

The bench's measurements were tried on a behavioural stand-in (tests/cases/opamp/two_pole.spice, tests/test_opamp_bench.py): a two-pole amplifier of 66 dB with poles at 100 Hz and 2 MHz reads 66.00 dB, a unity-gain frequency of 198.6 kHz against 198.6 kHz by bisection on the transfer function, and a crossover and margin at 0.68 within 5 % and 1 degree of the same formula. An offset source of +1 mV in series with INP reads +1.000 mV, −1 mV reads −1.000 mV, and +80 mV, beyond the search, prints no figure.

The bench holds PM5 at 1 uA at every corner, while the core's current is PTAT and follows R1's corner (0.85 to 1.3 uA), so OUT in the bandgap sits some tens of millivolts away from out_v. The comparison with the bandgap's own OPOUT belongs to the vref_temp bench, which is not built yet.

## Layout

The block places opamp_load alone in the bottom row, and opamp_pair, opamp_zero, opamp_cs and opamp_cap above it. It is 167.2 um by 214.0 um (35,777 um²) with 1455 fF of wiring (doc/blocks.md). The input pair and the load are the matched parts, and each is a common-centroid array with dummies. The second stage, the resistor and the capacitor are unmatched.

| cell | area (um²) | wiring (fF) | layout checker |
|---|---|---|---|
| opamp_load | 8,637 | 997 | 32 units in 16 groups of two, each 0.0 nm off the centre, neighbours present, ring closed |
| opamp_cs | 215 | 14 | a row of four, ring closed |
| opamp_zero | 2,839 | 149 | 20 units in one chain, ring closed |
| opamp_cap | 607 | 18 | four units on the MIM layer |
| opamp_pair | 4,016 | 177 | cross-quad |

Areas and wiring are from `signoff run signoff/supply_monitor.toml --only drc,lvs,pex,spec` on 2026-12-25, and the checker's findings from `python -m sasprim.check CELL` on the same build.
