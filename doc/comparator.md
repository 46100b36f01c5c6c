# Comparator

The comparator (comparator) decides whether the divider's tap lies above VREF. It is the two-stage comparator of Design of a CMOS power-down detection and protection circuit (section 2.2), with an NMOS cross-quad input pair, a PMOS current-mirror load, a PMOS common-source second stage and an NMOS current-source load. Its tail current (1.0 uA) and its second-stage load (1.0 uA) are the CT and CL outputs of the bias generator (doc/bias_generator.md), so the comparator holds no current source of its own. OUT is high while INP is above INN and swings to within 25 mV of both rails.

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

HAND_SECTIONS

## Testbench

The offset bench (benches/offset.sp) runs the extracted comparator with the extracted bias generator, at rails of 2.45 and 2.9 V. INN is held at 1.044 V, the bias generator's op-amp outputs are held as in the bias bench, and its CL output is joined to OUT. INP is INN plus three sources in series. The first holds the centre of a search, set by `alter` from a vector, the second is swept about zero, and the third carries the step of the delay measurement.

The offset is found by three upward DC sweeps of 400 steps (spans of 40 mV, 2 mV and 0.4 mV, the last in 1 uV steps), each centred on the crossing of the one before. offset_mv is the input difference at which OUT rises through half the rail. The same three sweeps downwards give offset_down_mv, where OUT falls through half the rail, which shows any hysteresis. For the delay, INP starts 10 mV below the measured crossing, steps (1 ns edge) to 10 mV above it at 1 us and back at 41 us. delay_rise_us and delay_fall_us run from each step to OUT crossing half the rail, and delay_us is the slower of the two. A sweep or an edge that does not carry OUT through half the rail prints no figure, and the run fails.

The bench was tried on behavioural stand-ins (tests/cases/comparator), whose output slews from a rail at a set current into a capacitor. Offsets of +2 mV and −2 mV read +2.000 and −2.000 mV, delays of 5 us read 5.012 us at both rails, and unequal edges (3 and 6 us, in both orders) give the slower edge as delay_us (tests/test_offset_bench.py).

## Results

The rows are the project's own, in signoff/supply_monitor.toml, and hold at every corner on the extracted block. Figures come from `signoff run signoff/supply_monitor.toml` on 2026-12-25 (signoff 1.6c, ngspice-45, commit a5f0d2e, spec/values.csv of the run).

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comparator_offset | sigma of offset_mv, 30 samples | at most 2 mV | 1.285 mV at 2.45 V, 1.285 mV at 2.9 V | | |
| comparator_offset_nominal | offset_mv | −1 to 1 mV | −0.016 at 2.45 V, −0.014 at 2.9 V | −0.015, −0.013 | −0.017, −0.015 |
| comparator_delay | delay_us | at most 10 us | 1.92 at 2.45 V, 2.53 at 2.9 V | 2.10, 2.76 | 1.71, 2.27 |

The falling edge is the slower one at every corner and rail. The samples share their mismatch draws at both rails, so the two sigmas are equal to three decimals. The rising and falling searches agree within 10 nV in every sample, so the comparator shows no hysteresis.

Extraction lengthens the delay by about a factor of two (schematic 0.92 to 1.48 us on the falling edge, from `signoff sim signoff/supply_monitor.toml offset --schematic --samples 0 --at vdd=2.45,2.9` on the same day). The extracted block puts 123 fF of wiring on D1 (73 fF in the block's routing, 50 fF in the straps of its three children), which is more than the gate of CS. The output buffer's input is not yet on OUT, so the delay in the supply monitor will be somewhat longer.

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
