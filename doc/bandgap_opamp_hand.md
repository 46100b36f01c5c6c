# Bandgap op-amp, hand calculation

The bandgap op-amp is a two-stage amplifier. The PMOS pair P1 and P2 (opamp_pair) carries the 0.5 uA of the bias generator's OT output, and its load is a mirror of two NMOS stacks (opamp_load), each of 8 series levels of two parallel units with every gate on D2. The diode side MA1 to MA8 hangs from D2 and the output side MB1 to MB8 from D1. The second stage is the common source CS (opamp_cs, four units) from D1 to OUT, loaded by the 1.0 uA of the OL output and by the gates of PM5 to PM7 (core_mirror). The Miller capacitor Cc (four cap_cmim units of w 10 um, l 10 um) runs from OUT to Z, and the nulling resistor Rz (opamp_zero) from Z to D1. INP is the non-inverting input.

This note works out the gain, the poles and zero, the loop at the bandgap's feedback factor of 0.68 and the offset budget from the operating point of each device, and sets every figure against ngspice.

## Testbench

benches/templates/opamp_hand.sp is rendered by sasprim.opamp_study into a run folder with a copy of the kit's .spiceinit and run in batch ngspice with one thread. The op-amp is wired from the rendered cells, and the schematic bias generator feeds TAIL and OUT. The inputs sit at VBE1 of the bipolar array at 1 uA, and the slow servo of benches/opamp.sp (the same lines) moves INP until PM5 carries 1 uA, so OUT sits at the core mirror's operating point. The study refuses a run in which PM5 is more than 1 nA off.

The deck prints gm, gmb, gds, ids and the capacitances of every unit (`@n.xNAME.nsg13_hv_nmos[cgg]`, cgsol, cgdol, lp_cgbov, cdd and cjd), which the study sums per device. The gate capacitance of a node is cgg + cgsol + cgdol + lp_cgbov and a drain's is cdd + cjd + cgdol, because PSP reports cgg without its overlaps. Both sums matched an AC probe of a lone unit within 1 %. Lone copies of the Miller capacitor and of the nulling resistor give Cc (AC at 1 kHz) and Rz (DC), and a lone copy of the load mirror, fed at D2 with P2's current and held at D1's voltage, gives the mirror's own transfer. An AC sweep from 1 mHz to 1 GHz (50 points a decade) gives the DC gain, the unity-gain frequency, the crossover and phase of 0.68 times the gain, and the frequencies at which the phase passes -45 and -135 degrees.

The offset Monte Carlo is a second deck with the kit's mismatch libraries (mos_tt_mismatch, res_typ_mismatch), 60 samples and seed 1. It differs from the nominal deck in two ways, each needed for every sample to converge:

| change | reason |
|---|---|
| node A held at the nominal run's VBE1 by a source | with the npn13G2 array in place, some draws end in "Transient op failed, timestep too small" |
| servo resistor of 1e9 ohm in place of 1e15 ohm | with 1e15 ohm, 4 of 60 draws settle with the servo at its 50 mV rail, OUT near 0 V and PM5 far above 1 uA (128 uA in one), and up to three repeated ops leave 3 of them there |

With 1e9 ohm the servo still holds PM5 within 1 pA for each millivolt at its node. The deck counts every sample whose PM5 current is more than 1 nA off, and the study fails when that count is not zero.

## Operating point

Operating point at tt, 3.3 V and 27 °C. Each row is a whole device, its units summed.

| device | units | current (uA) | gm (uS) | gds (nS) | note |
|---|---|---|---|---|---|
| P1 | 2 | 0.252 | 3.764 | 0.411 | gm/Id 14.9 1/V, drain D1 at 0.581 V |
| P2 | 2 | 0.253 | 3.767 | 0.644 | drain D2 at 1.069 V |
| MB1 (top of the output stack) | 2 | 0.252 | 2.402 | 12.66 | the only saturated level, gmb 0.680 uS |
| MB8 (bottom of the output stack) | 2 | 0.252 | 0.635 | 10480 | triode, gmb 0.228 uS |
| MA1 (top of the diode stack) | 2 | 0.253 | 2.414 | 4.66 | |
| CS | 4 | 1.007 | 21.33 | 62.1 | |
| OL | 4 | 1.008 | 6.29 | 2.75 | OUT at 2.441 V |

## Gain

A stack of series levels with one gate is solved as a ladder. Level k, counted from the bottom, carries

    i = gm_k (vg - v(k-1)) - gmb_k v(k-1) + gds_k (v(k) - v(k-1)) + j_k

where v(k) is the node above it and j_k a current injected across its channel. The current is the same in every level, so v(k) follows from v(k-1) upwards, and the top voltage is linear in i. Two passes (i = 0 and i = 1) solve it for any gate and top voltage. The output conductance of a stack is i with the gate held and the top at 1 V, its transconductance i with the gate at 1 V and the top held, and the conductance of the diode side i with both at 1 V. For two levels the ladder gives the cascode's rout = r1 + r2 + (gm2 + gmb2) r1 r2.

| figure | formula | hand | ngspice |
|---|---|---|---|
| output conductance of the MB stack | ladder | 1.626 nS | |
| first stage | gm1 / (gds(P1) + g(MB stack)) | 65.33 dB | |
| second stage | gm6 / (gds(CS) + gds(OL)) | 50.34 dB | |
| DC gain | | 115.67 dB | 115.66 dB |

The lower levels run in triode with a gds of 3 to 10 uS, but their gm and gmb raise the stack's output resistance to eight times that of MB1 alone. The MA stack at D2 shows 0.593 nS, because its top level sees 0.49 V more drain voltage.

## Poles, zero and compensation

C1 is the D1 node (the CS gate without its gate-drain overlap, and the drains of P1 and MB1). C2 is the OUT node (the gates of PM5 to PM7 and the drains of CS and OL). The CS gate-drain overlap (5.4 fF) is counted with Cc. C(D2) is the gate capacitance of all 32 load units and the drains of P2 and MA1.

| figure | formula | hand | ngspice |
|---|---|---|---|
| Cc | lone copy, AC at 1 kHz | | 0.6064 pF |
| Rz | lone copy, DC | | 205.9 kohm |
| C1, C2, C(D2) | sums of the device capacitances | 0.0765, 1.494, 1.295 pF | |
| dominant pole | 1 / (2 pi (R1 (C1 + Cc (1 + gm6 R2)) + R2 (C2 + Cc))) | 1.605 Hz | 1.605 Hz (-45 degrees) |
| gain-bandwidth | gm1 / (2 pi Cc) | 979 kHz | |
| mirror pole | g(MA diode stack) / (2 pi C(D2)), with g = 1.074 uS | 132.0 kHz | 146.6 kHz (-45 degrees of the lone mirror) |
| second pole | gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) | 1.932 MHz | |
| nulling zero | 1 / (2 pi Cc (1/gm6 - Rz)) | -1.636 MHz, left half plane | |
| pole of Rz and C1 | 1 / (2 pi Rz C1) | 10.1 MHz | |

The hand response is the DC gain over the three poles, times the zero and the mirror's doublet (a pole at the mirror pole and a zero at twice it, because only P2's half of the signal passes the mirror). The second pole lies 5.0 times above the crossover, and the zero, which Rz puts in the left half plane, nearly cancels it.

## Loop at a feedback factor of 0.68

| figure | hand | ngspice | hand / ngspice |
|---|---|---|---|
| unity-gain frequency, gm1 / (2 pi Cc) | 979.1 kHz | 521.3 kHz | 1.878 |
| unity-gain frequency of the hand response | 534.7 kHz | 521.3 kHz | 1.026 |
| crossover at 0.68 | 383.3 kHz | 386.0 kHz | 0.993 |
| phase margin at 0.68 | 74.2 ° | 64.6 ° | 1.150 |
| phase margin at 0.68, hand response with ngspice's lone mirror | 68.3 ° | 64.6 ° | 1.058 |
| phase passes -135 ° | 10.4 MHz | 2.84 MHz | 3.66 |

The mirror pole lies below the crossover, so above about 260 kHz only half of gm1 reaches D1, and the unity-gain frequency is about half of gm1 / (2 pi Cc). The simple formula therefore misses by a factor of 1.9, and the hand response with the doublet agrees within 3 %.

The hand phase margin is 9.7 ° above ngspice. The lone mirror shows more phase than a single pole (-83 ° at 400 kHz against -72 °), because each stack is a ladder of gate capacitances and channel resistances. Putting ngspice's mirror transfer at the crossover into the hand response in place of the doublet closes 6 ° of the gap. The rest is excess phase above 1 MHz that no lumped term here carries, and it also brings ngspice to -135 ° at 2.84 MHz, where the hand response is still near -105 °. The margin of 64.6 ° meets the 60 ° target at tt.

## Offset budget

The kit draws delvto, factuo, w and l once per instance, with delvto and factuo scaled by 1/sqrt(m w l) (sg13g2_moshv_mismatch.lib and sg13g2_moshv_mod_mismatch.lib, read by sasprim.matching). Per unit this gives sigma(Vth) = A_VT / sqrt(w l) and sigma(beta)/beta = sqrt((A_beta / sqrt(w l))² + (sigma_W / w)² + (sigma_L / l)²), with A_VT of 7.0 mV um (sg13_hv_nmos) and 4.5 mV um (sg13_hv_pmos), A_beta of 0.5 and 0.4 % um, and sigma_W and sigma_L of 3 nm.

The pair's terms are those of doc/opamp_pair.md. In the load, a unit's draws are a current j = -gm ΔVth + Id Δbeta/beta across its channel, and the ladder gives the share of each level's current that reaches the top with the gate and both ends held. The output stack's share reaches D1 directly. The diode stack's share moves D2 by j / g(diode stack), which the output stack turns into current with its transconductance, so

    sigma(I at D1)² = sum over MB levels (t_k sigma(j_k))² + (G(MB) / g(MA))² sum over MA levels (t_k sigma(j_k))²

and the input-referred sigma is that over gm1. Every level passes 1/8 of an injected current to the top, but the levels differ in gm, so the threshold draws are weighted by t_k gm_k. The top level takes 28.6 % of the stack's transconductance and the bottom one 7.4 %. Their root sum square is 0.399 of the stack's transconductance times one level's sigma, where equal levels would give 1/sqrt(8) = 0.354. The second stage's current error (CS and OL, each from its own units) moves D1 by that over gm6, which reaches the input divided by the first stage's gain.

| contributor | sigma (mV) |
|---|---|
| pair, threshold | 0.450 |
| pair, current factor | 0.039 |
| load stacks, threshold | 0.252 |
| load stacks, current factor | 0.081 |
| second stage, CS and OL | 0.0007 |
| total by hand | 0.523 |
| ngspice, 60 samples, seed 1 | 0.563 |

The hand total is 7 % below the Monte Carlo, whose sigma has a standard error of about 9 % at 60 samples. The budget of 0.7 mV holds, and the op-amp adds 3.5 mV sigma to VREF through the factor of 6.18.

The nominal run also shows a systematic offset, V(INN) - V(INP), because D1 sits 0.488 V below D2. P1 then draws gds·ΔV more than P2, and MB draws g(stack)·ΔV less than MA, so

    Vos = -(gds(pair) + g(load stack)) (V(D2) - V(D1)) / gm1

with each conductance averaged over its two sides. This gives -0.212 mV against -0.183 mV in ngspice. The Monte Carlo mean is -0.284 mV, with a standard error of 0.073 mV.

## Corners

Runs at ss, 3.0 V, 0 °C (ss_cold) and ff, 3.6 V, 80 °C (ff_hot), without the Monte Carlo:

| figure | ss_cold hand | ss_cold ngspice | ff_hot hand | ff_hot ngspice |
|---|---|---|---|---|
| V(D1), V(D2) | | 0.644, 1.088 V | | 0.493, 1.076 V |
| first stage | 68.06 dB | | 40.79 dB | |
| second stage | 50.73 dB | | 48.60 dB | |
| DC gain | 118.79 dB | 118.79 dB | 89.39 dB | 89.29 dB |
| unity-gain frequency of the hand response | 461.8 kHz | 453.6 kHz | 618.7 kHz | 588.9 kHz |
| crossover at 0.68 | 331.9 kHz | 336.9 kHz | 442.7 kHz | 434.9 kHz |
| mirror pole | 125.9 kHz | 139.0 kHz | 136.0 kHz | 147.1 kHz |
| phase margin at 0.68 | 75.0 ° | 66.2 ° | 73.1 ° | 62.3 ° |
| phase margin, with ngspice's lone mirror | 69.3 ° | 66.2 ° | 66.4 ° | 62.3 ° |
| systematic offset | -0.154 mV | -0.144 mV | -2.78 mV | -0.58 mV |
| hand offset sigma | 0.521 mV | | 0.523 mV | |

At ff_hot the OL current of 1.31 uA sets D1 at 0.493 V, which takes MB1 out of saturation (gds 285 nS for the two units against 12.7 nS at tt). The stack's output conductance rises to 36.6 nS and the first stage falls to 40.8 dB, so the DC gain of 89.3 dB keeps 19 dB over the 70 dB target but 30 dB less than at tt. The 1.31 uA is the bias generator's own rise at ff and 80 °C. The linear systematic-offset formula fails there, because the MB stack's current is far from linear between D1 and D2. Note that the ngspice figure at ff_hot is itself uncertain by about 0.2 mV. It read -0.39 mV before the lone mirror, which shares no node with the op-amp, was added to the deck, and the tail current moved by 0.2 % with it, within the default reltol of 1e-3.

## Runs

| figures | command | date | tool |
|---|---|---|---|
| tt, with the Monte Carlo | `python -m sasprim.opamp_study --corner tt --run-dir /tmp/h2/opamp_study_tt` | 2026-12-25 | ngspice-45 |
| ss_cold | `python -m sasprim.opamp_study --corner ss_cold --samples 0 --run-dir /tmp/h2/opamp_study_ss_cold` | 2026-12-25 | ngspice-45 |
| ff_hot | `python -m sasprim.opamp_study --corner ff_hot --samples 0 --run-dir /tmp/h2/opamp_study_ff_hot` | 2026-12-25 | ngspice-45 |
| lone unit capacitances, lone mirror at 400 kHz and 1 MHz, failing Monte Carlo variants | hand-written decks in /tmp/h2/explore | 2026-12-25 | ngspice-45 |

The study prints a table of hand against ngspice and exits with 1 when a figure lies outside its tolerance (3 dB for the gain, 5 ° for the phase margins, 30 % for frequencies and offsets). tests/test_opamp_study.py checks each formula on a case worked by pen, a bad input to each function, the tolerances just past their edges, and the tt run. Three comparisons are listed misses (xfail): the unity-gain frequency by gm1 / (2 pi Cc), the phase margin with the lumped doublet, and the -135 ° frequency, for the reasons above.
