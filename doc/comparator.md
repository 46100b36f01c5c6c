# Comparator

The comparator (comparator) decides whether the divider's tap lies above VREF. It is the two-stage comparator of the power-down detection paper (Design of a CMOS power-down detection and protection circuit, section 2.2), with an NMOS cross-quad input pair, a PMOS current-mirror load, a PMOS common-source second stage and an NMOS current-source load. Its tail current (1.0 uA) and its second-stage load (1.0 uA) are the CT and CL outputs of the bias generator (doc/bias_generator.md), so the comparator holds no current source of its own. OUT is high while INP is above INN, and swings from VSS to within 35 mV of VDD.

| port | direction | description |
|---|---|---|
| VDD | supply | sources and n-wells of the load and the second stage |
| VSS | ground | substrate, bulks of the input pair |
| INP | input | non-inverting, the divider's tap |
| INN | input | inverting, VREF (1.02 to 1.07 V) |
| OUT | output | drain of the second stage, and the drain of the bias generator's CL output |
| CT | input | sources of the input pair, fed by the bias generator's CT output |

The bias generator's CL output is the second stage's load, so it is joined to OUT, in the same way as the op-amp's OL output is joined to the op-amp's OUT. The block therefore has no separate CL port, because that port would be a second name for OUT. The supply monitor joins the bias generator's CL to the comparator's OUT.

## Circuit

N1 (gate INP) feeds the output side of the load at D1 and N2 (gate INN) the diode side at D2. A rise of INP lowers D1, turns CS on harder and raises OUT. CS has its gate on D1 and its drain on OUT.

| device | cell | units | unit (um) | drain | gate | source | body |
|---|---|---|---|---|---|---|---|
| N1 | comparator_pair | 2 | sg13_hv_nmos w 10, l 3.5 | D1 | INP | CT | VSS |
| N2 | comparator_pair | 2 | sg13_hv_nmos w 10, l 3.5 | D2 | INN | CT | VSS |
| PD | comparator_load | 2 | sg13_hv_pmos w 2, l 10 | D2 | D2 | VDD | VDD |
| PM | comparator_load | 2 | sg13_hv_pmos w 2, l 10 | D1 | D2 | VDD | VDD |
| CS | comparator_cs | 4 | sg13_hv_pmos w 1, l 5 | OUT | D1 | VDD | VDD |
| CT | bias_nmirror (bias_generator) | 4 | sg13_hv_nmos w 1, l 10 | CT | NG | VSS | VSS |
| CL | bias_nmirror (bias_generator) | 4 | sg13_hv_nmos w 1, l 10 | OUT | NG | VSS | VSS |

The input pair is drawn and studied in doc/comparator_pair.md. The load runs in strong inversion with long units, so that its share of the offset stays small beside the pair's. CS carries twice the current of a load device with twice its W/L (0.8 against 0.4), so at the trip it runs at the load's current density and D1 sits at the level of D2. This leaves almost no systematic offset at any corner. CS is made of short units (w 1, l 5) instead of the load's unit, because its gate is the largest capacitance on D1 and sets the delay. With four units of w 2 and l 10, a sizing deck that is not kept gave fall delays of 3.2 to 5.9 us on the schematic, against 0.9 to 1.7 us with the drawn second stage.

The rail at the trip is about 2.6 V, and the comparator must work from 2.3 V (ss, 0 °C) to 3.6 V. At 2.3 V and ss, D2 sits at 1.31 V, which leaves the input pair 0.98 V of drain to source voltage and CT's sink 0.32 V.

## Operating point

The comparator study (`python -m sasprim.studies.comparator_study`, deck benches/templates/comparator_hand.sp) runs the schematic cells of the comparator and the bias generator, finds the crossing by bisection of INP and takes the operating point there. Capacitances are the sums of the devices' own capacitances at the operating point, without Miller multiplication and without wiring.

| figure | tt 2.6 V | ss_cold 2.3 V | ss_cold 2.45 V | ff_hot 2.9 V | ff_hot 3.6 V |
|---|---|---|---|---|---|
| crossing, V(INP) − V(INN) (mV) | −0.0156 | −0.0163 | −0.0154 | −0.0148 | −0.0140 |
| V(D1), V(D2) (V) | 1.660, 1.651 | 1.316, 1.307 | 1.465, 1.456 | 2.001, 1.992 | 2.699, 2.690 |
| V(CT) (V) | 0.376 | 0.325 | 0.325 | 0.446 | 0.446 |
| current of N1, N2, PD and PM (uA) | 0.495 | 0.410 | 0.411 | 0.647 | 0.653 |
| current of CS and CL (uA) | 1.007 | 0.834 | 0.837 | 1.312 | 1.328 |
| gm/Id of N1, PD (1/V) | 22.85, 6.28 | 24.95, 7.09 | 24.98, 7.08 | 19.43, 5.11 | 19.46, 5.09 |
| vdsat of N1, PD, CS, CL (V) | 0.112, 0.224, 0.221, 0.231 | 0.102, 0.200, 0.197, 0.211 | 0.102, 0.200, 0.197, 0.211 | 0.131, 0.273, 0.269, 0.271 | 0.131, 0.274, 0.270, 0.272 |
| capacitance on D1, OUT (fF) | 80.8, 4.41 | 79.2, 4.58 | 79.0, 4.55 | 82.7, 4.25 | 82.0, 4.11 |
| first-stage, second-stage gain | 578, 509 | 538, 481 | 565, 509 | 592, 512 | 606, 616 |

The tt column is run A below and the others are runs with `--corner CORNER --vdd V --samples 0`, all on 2026-12-25 with ngspice-45. CT's own sink is not probed. CL, which has the same size and a similar current, shows a vdsat of 0.21 V at ss_cold, below the 0.325 V at CT.

## Offset

The pair's term follows doc/comparator_pair.md. The load's threshold mismatch is referred to the input by gm(PD) over gm(N1), which is the ratio of their gm/Id because both carry the same current:

    sigma(Vos) = sqrt(sigma_pair^2 + (sigma(dVth,P) * (gm/Id)_PD / (gm/Id)_N1)^2 + load beta term^2)

The coefficients are read from the kit (A_VT = 7.0 mV um for sg13_hv_nmos and 4.5 mV um for sg13_hv_pmos). With W L = 40 um² per load device, sigma(dVth,P) is 1.01 mV, and 6.28 / 22.85 turns it into 0.277 mV at the input. The second stage's mismatch is divided by the first-stage gain and is negligible. The Monte Carlo of the study runs 200 samples (seed 1) with every mismatch on, with the load's mismatch off (mm_ok=0) and with the pair's mismatch off.

| term | hand, tt 2.6 V (mV) | schematic Monte Carlo, tt 2.6 V (mV) |
|---|---|---|
| pair, threshold and beta | 1.183, 0.054 | |
| pair | 1.184 | 1.146 (load mismatch off) |
| load, threshold and beta | 0.277, 0.078 | |
| load | 0.287 | 0.298 (pair mismatch off) |
| second stage over the first-stage gain | 0.003 | |
| total | 1.219 | 1.260 (all on, mean −0.19) |

The same study with `--seed 2` gives a total of 1.341 mV, and at ss_cold 2.45 V and ff_hot 2.9 V 1.262 and 1.258 mV against hands of 1.220 and 1.218 mV. A sigma from 200 samples has a standard error of 5 %. The extracted offset row (30 samples) reads 1.285 mV, 5 % above the hand total.

The study's Monte Carlo samples run at 27 °C whatever the corner. The deck sets its temperature with `option temp` in the control block, and each sample re-reads the netlist with `mc_source`, which drops options set there. A run at ss_cold showed TEMP = 27 in its sample decks against 0 °C in the nominal one, and ff_hot uses the same deck, so the ss_cold and ff_hot sigmas above are for the corner's models and rail at 27 °C. The extracted offset row is not affected, because signoff runs each sample as a deck of its own at tt.

## Delay

The delay is set by D1. After the step the pair's current difference, the tail current times tanh(10 mV / (2 n VT)), slews D1 from its level before the step to its level at the crossing, and OUT then moves to half the rail in a few nanoseconds. n comes from the simulated gm/Id of N1 (1.69 at tt). On the falling edge D1 starts lower (near CT, with CS fully on) and so has further to go, which makes the fall the slower edge.

| part, tt 2.6 V | rise of OUT (us) | fall of OUT (us) |
|---|---|---|
| pair's current difference at 10 mV | 112.7 nA | 112.7 nA |
| D1 to its level at the crossing | 0.579 | 0.879 |
| OUT to half the rail | 0.0002 | 0.0056 |
| hand total | 0.579 | 0.885 |
| schematic transient of the study | 0.522 | 1.136 |

The hand fall is 22 % short, because D1's capacitance grows away from the crossing (about 123 fF at the level 10 mV above, from a deck that is not kept). On the extracted block D1 also carries 123 fF of wiring (see Results), and scaling the hand's slew of D1 by (81 + 123) / 81 gives 2.2 us for the fall at 2.6 V, against 1.92 us at 2.45 V and 2.53 us at 2.9 V from the offset bench. At every corner that the study ran, the slower hand edge lies between 0.74 and 1.41 us and the schematic transient between 0.97 and 1.70 us.

Run A is `python -m sasprim.studies.comparator_study` at commit b0e625b on 2026-12-25 (ngspice-45, 200 samples a Monte Carlo, seed 1), which took 1588 s on one core, mostly in its three Monte Carlo runs. It was run again on the same day with the template of commit c7f18bb, which alters INP's source from the bisection's vectors instead of their six-digit strings, and every figure of this note's tt columns came out the same. The command exits non-zero when the hand sigma or the hand delay exceeds the limit of the comparator_offset or comparator_delay row, which it reads from signoff/supply_monitor.toml.

## Testbench

The offset bench (benches/offset.sp) runs the extracted comparator with the extracted bias generator, at rails of 2.45 and 2.9 V. INN is held at 1.044 V, the bias generator's op-amp outputs are held as in the bias bench, and its CL output is joined to OUT. INP is INN plus three sources in series. The first holds the centre of a search, set by `alter` from a vector, the second is swept about zero, and the third carries the step of the delay measurement.

The offset is found by three upward DC sweeps of 400 steps (spans of 40 mV, 2 mV and 0.4 mV, the last in 1 uV steps), each centred on the crossing of the one before. offset_mv is the input difference at which OUT rises through half the rail. The same three sweeps downwards give offset_down_mv, where OUT falls through half the rail, which shows any hysteresis. For the delay, INP starts 10 mV below the measured crossing, steps (1 ns edge) to 10 mV above it at 1 us and back at 41 us. delay_rise_us and delay_fall_us run from each step to OUT crossing half the rail, and delay_us is the slower of the two. A sweep or an edge that does not carry OUT through half the rail prints no figure, and the run fails.

The bench was tried on behavioural stand-ins (tests/cases/comparator), whose output slews from a rail at a set current into a capacitor. Offsets of +2 mV and −2 mV read +2.000 and −2.000 mV, delays of 5 us read 5.012 us at both rails, and unequal edges (3 and 6 us, in both orders) give the slower edge as delay_us (tests/test_offset_bench.py).

## Results

The rows are the project's own, in signoff/supply_monitor.toml, and hold at every corner on the extracted block. Figures come from `signoff run signoff/supply_monitor.toml` on 2026-12-25 (signoff 1.6c, ngspice-45, commit 257fa89, spec/values.csv of the run).

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comparator_offset | sigma of offset_mv, 30 samples | at most 2 mV | 1.285 mV at 2.45 V, 1.285 mV at 2.9 V | | |
| comparator_offset_nominal | offset_mv | −1 to 1 mV | −0.016 at 2.45 V, −0.014 at 2.9 V | −0.015, −0.013 | −0.017, −0.015 |
| comparator_delay | delay_us | at most 10 us | 1.92 at 2.45 V, 2.53 at 2.9 V | 2.10, 2.76 | 1.71, 2.27 |

The falling edge is the slower one at every corner and rail. 10 mV from the crossing, OUT sits at most 3 uV above VSS and at least 2.415 V at the 2.45 V rail (2.873 V at 2.9 V), both at ff_hot (out_up and out_down of the same runs, OUT just before each step). The samples share their mismatch draws at both rails, so the two sigmas are equal to three decimals. The rising and falling searches agree within 10 nV in every sample, so the comparator shows no hysteresis.

Extraction lengthens the delay by about a factor of two (schematic 0.92 to 1.48 us on the falling edge, from `signoff sim signoff/supply_monitor.toml offset --schematic --samples 0 --at vdd=2.45,2.9` on the same day at commit 5301c10, which has the same cells). The extracted block puts 123 fF of wiring on D1 (73 fF in the block's routing, 50 fF in the straps of its three children), which is more than the gate of CS. The output buffer's input is not yet on OUT, so the delay in the supply monitor will be somewhat longer.

The offset bench is not yet part of a 300-sample run, because `make mc` does not exist yet (signoff/pending, sasprim:run:mc).

## Layout

The block is one row, comparator_pair beside comparator_load, with comparator_cs stacked below the load. The load's outline aim (height 40 um) turns its four units into one column (core 4 x 1, PD PM PM PD), with a ring of 14 dummies and an ntap guard ring. The router joins eight nets in the channels below and above the row.

| figure | value | run |
|---|---|---|
| outline | 90.23 um x 73.37 um (6,621 um²) | `python -m sasprim.fill specs/comparator.yaml` |
| fill | 61.0 % (children 4,040 um²) | same |
| comparator_load | 43.02 um x 37.36 um | same |
| comparator_cs | 34.94 um x 8.19 um | same |
| wiring capacitance (pex) | 260 fF in the block's routing | `signoff run signoff/supply_monitor.toml`, 2026-12-25 |
| drc, lvs, pex | pass on the block and its three children | same run |
| layout checker | comparator_load: both centroids 0.0 nm off, all neighbours present, ring closed, largest tap gap 0.41 um; comparator_cs: ring closed, largest tap gap 0.40 um | `make check-layout`, same day |
