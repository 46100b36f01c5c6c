# bipolar_q1q2

bipolar_q1q2 holds Q1 and Q2 of the bandgap core. Q1 is one npn13G2 unit with its collector and base at node A. Q2 is 24 equal units in parallel with their collectors and bases at E2, the bottom of R1. Every emitter is at VSS. The op-amp holds node B (the top of R1) at node A while the core mirror feeds the same current I0 into both branches, so R1 carries VBE1 - VBE2, which is about VT ln(24). This sets I0 = (VBE1 - VBE2) / R1, and the same difference, multiplied by K = 114/22, is the PTAT part of VREF.

The cell is one instance per unit with no multiplier, and 24 dummy units with every terminal at VSS.

## Ports

| port | direction | description |
|---|---|---|
| A | analog | collector and base of Q1, node A at the inverting input of the op-amp |
| E2 | analog | collectors and bases of the 24 units of Q2, to the bottom of R1 in core_resistors |
| VSS | ground | emitters and substrate terminals of every unit and dummy |

## Requirements

| item | limit |
|---|---|
| ratio of Q2 to Q1 | 24, set by unit count |
| sigma of VBE1 - VBE2 at 1 uA in each branch, tt, 27 °C | about 2.4 mV, which K turns into 12.4 mV of VREF (mismatch budget) |
| unit | npn13G2, Nx = 1, one instance each |

## Unit

| device | Nx | emitter (mask) | units |
|---|---|---|---|
| npn13G2 | 1 | 0.07 um x 0.90 um | Q1 = 1, Q2 = 24, dummies = 24 |

The header of sg13g2_hbt_mod.lib states the model for a collector current below 3 mA per Nx, VBE of 0.65 to 0.96 V, VCE of 0.4 to 2.0 V and -40 to 125 °C. A diode-connected unit has VCE = VBE. At the core current Q2 runs at 0.50 to 0.62 V and Q1 at 80 °C at 0.595 V, below the stated VBE range (see Results). The forward Gummel data behind the model span VBE of 0.3 to 1.04 V, so these points lie inside the measured range but outside the stated validity. The low-current end of the model is therefore a known risk for I0 and for the drift of VREF.

## Mismatch coefficient

The kit's mismatch model draws the area of every npn13G2 instance. sasprim.studies.bipolar_study reads the draw from subcircuit npn13G2 in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod_mismatch.lib and the ideality nf from the model card of the same subcircuit in sg13g2_hbt_mod.lib, at run time. Neither value is stored in the repository, and the reader fails if the form of the draw differs from the one below.

| kit text | value read | meaning |
|---|---|---|
| `.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'` and `area=qarea` on the transistor | 0.1 | area sigma of 10 % per instance, whatever Nx |
| `+ nf = 1.018` | 1.018 | forward ideality of the collector current |

Note that the draw does not scale with emitter area. A group of n units averages n independent draws, so a larger Nx in place of several Nx = 1 units would not improve matching.

## Hand calculation

VBIC scales every current with area and every resistance with 1/area, so a change of area at a fixed current moves VBE exactly as the inverse change of current does. A unit therefore moves by -s ln(area), where s = dVBE/dln(I) at its operating point, and its sigma is s times 0.1. Q2 shares its current among 24 units, so its VBE moves by -s2 ln of the mean of 24 areas. For Q1 of one unit and Q2 of N units:

    sigma(VBE1 - VBE2) = 0.1 * sqrt(s1^2 + s2^2 / N)

With s1 = s2 this is s times 0.1 times sqrt(1 + 1/24). The slopes come from the operating point bench, which steps both currents by a factor of 1.01 up and down.

| figure | value |
|---|---|
| nf VT at 27 °C, times 0.1 | 2.633 mV |
| s1, Q1 at 1 uA | 26.50 mV |
| s2, Q2 at 41.7 nA per unit | 26.47 mV |
| sigma of VBE1 (one unit) | 2.650 mV |
| sigma of VBE2 (24 units) | 0.540 mV |
| sigma of VBE1 - VBE2 | 2.704 mV |
| K times sigma of VBE1 - VBE2, in VREF | 14.01 mV |

The slope is 0.6 % above nf VT, mostly because the model divides the collector current by a base charge term that grows with VBE through the reverse Early voltage (ver = 5.3 V). A one-off run of a copy of the model card with ver set to 1e6 V gives 26.36 mV for s1 (a one-off deck that is not kept in the repository, ngspice-45, 2026-12-25). The first-order form leaves out the curvature of ln(area), which would add 1.3 % (the sigma of ln(area) is 0.1013 for a 10 % Gaussian area).

## Testbench

Two decks are rendered by sasprim.studies.bipolar_study into the run folder together with a copy of the PDK's .spiceinit, and run in batch ngspice with one thread. Both include the cell's subcircuit from its file (cells/bipolar_q1q2.spice by default, `--q1q2` to change it), force 1 uA into A and 1 uA into E2 with ideal current sources, and run at 27 °C with reltol 1e-6.

benches/templates/bipolar_q1q2_op.sp reads `.lib cornerHBT.lib hbt_typ` and prints VBE1 and VBE2 at 1 uA, 1.01 uA and 1 / 1.01 uA, from which the slopes are taken. benches/templates/bipolar_q1q2_mc.sp reads `hbt_typ_mismatch`, which is the same section with the mismatch draws. The kit draws agauss values when the netlist is read, so each sample re-reads it with `mc_source`, and `setseed` before the loop fixes the sequence. The re-read drops the options that the control block sets, so the samples run with ngspice's default tolerances (reltol 1e-3), not the 1e-6 of the nominal run. Under KLU the 39th sample of 100 moved by 1.9 uV in VBE2, and with the tolerances given in the netlist both solvers give KLU's value within 22 pV for each of the first 40 samples (doc/ci_report.md). The loose samples are therefore off by up to about 2 uV, which moves the statistics below in their fifth digit at most. Every sample's VBE1 and VBE2 are printed, and the statistics are computed in Python.

The command exits non-zero if hand and Monte Carlo sigma differ by more than three standard errors of a sigma, 3 / sqrt(2 (n - 1)), which is 4.7 % at 2000 samples.

## Results

Operating point at 1 uA in each branch (nominal tt, 27 °C):

| figure | value |
|---|---|
| VBE1 | 0.66535 V |
| VBE2 | 0.58120 V |
| VBE1 - VBE2 | 84.14 mV |
| VT ln(24) | 82.20 mV |

Mismatch Monte Carlo (2000 samples, seed 1):

| figure | mean | Monte Carlo sigma | hand sigma |
|---|---|---|---|
| VBE1 | | 2.642 mV | 2.650 mV |
| VBE2 | | 0.534 mV | 0.540 mV |
| VBE1 - VBE2 | 84.32 mV | 2.702 mV | 2.704 mV |
| K (VBE1 - VBE2) in VREF | | 14.00 mV | 14.01 mV |

Hand and simulation agree within 0.1 %, against a standard error of 1.6 % at 2000 samples. The mean difference lies 0.18 mV above the nominal one. The mean of ln(area) is -0.005, which raises VBE1 by 0.13 mV, and the rest lies within the sampling error of the mean (0.06 mV).

These figures come from `python -m sasprim.studies.bipolar_study mismatch --samples 2000 --seed 1`, run on 2026-12-25 at 06:32 UTC on the rendered cells/bipolar_q1q2.spice with ngspice-45 and the ihp-sg13g2 kit under PDK_ROOT (77 s). An earlier run on a hand-typed copy of the same subcircuit, made before the cell was drawn, gave the same figures.

Operating point over temperature, with the core closed by an ideal loop around the kit's npn13G2 and the rppd strings of core_resistors (tt, bench in doc/bipolar_q3.md):

| temperature | I0 | VBE1 | VBE2 | VBE1 - VBE2 |
|---|---|---|---|---|
| 0 °C | 0.9306 uA | 0.70118 V | 0.62495 V | 76.23 mV |
| 27 °C | 1.0239 uA | 0.66597 V | 0.58183 V | 84.14 mV |
| 80 °C | 1.2060 uA | 0.59506 V | 0.49518 V | 99.88 mV |

These come from `python -m sasprim.studies.bipolar_study temperature`, run on 2026-12-25 at 06:32 UTC on the rendered cells with ngspice-45.

## Notes

The kit's VBE1 - VBE2 is 2.4 % above VT ln(24) at 27 °C. In the loop this raises I0 to 1.024 uA against the 1.0003 uA of VT ln(24) / R1 in doc/core_resistors.md, and the two figures agree once the simulated difference is used (84.14 mV / 82.177 kohm = 1.0239 uA).

The simulated sigma of VBE1 - VBE2 is 2.70 mV, 13 % above the 2.4 mV of the mismatch budget, and it puts 14.0 mV (1.34 %) into VREF instead of 12.4 mV. The budget's unit sigma of 2.35 mV came from 60 samples, whose standard error is 9 %. The 3-sigma spread of the trip from this term alone is therefore about 4.0 % instead of 3.6 %. Only a larger Q1 reduces it, because the Q1 term is 96 % of the variance. With Q1 of 4 units and Q2 of 96 units the sigma would halve, at four times the area and with every unit further below the model's stated VBE range.

## Layout

bipolar_q1q2 places Q1 and the 24 units of Q2 in a 5 x 5 core with Q1 at its centre, so both centroids lie exactly on the array centre. bipolar_q3 places the 9 units of Q3 in a 3 x 3 core. Each core is surrounded by one ring of dummy units (7 x 7 and 5 x 5 arrays) and by a ptap guard ring. Every unit is an npn13G2 with Nx = 1, drawn once by the SG13_dev PCell through KLayout (sasprim.pcell_unit, run by `make units`) and read into Magic with `gds readonly true`, so the cell keeps the kit's layers. All units have the same orientation, with the collector above the emitter and the base below it.

The PCell draws its own substrate ring of Activ in pSD, 0.5 um wide and without contacts, and its outline including pSD is 6.7 um by 7.11 um. The units are placed at a pitch of 6.3 um by 6.71 um, which is the outer size of that Activ ring, so the rings of neighbouring units abut and merge into one mesh with 1 um wide strips between the units. The pSD of neighbours overlaps by 0.4 um. Each unit is instanced through a small wrapper cell (npn13G2_nx1_tap) that adds a contact row and a Metal1 strip on the left side of the unit's own ring. The Metal1 strips of a column abut and form one VSS column. Because the contacts belong to the unit, a unit left out takes its contacts with it and leaves no contact on bare substrate or pSD short of the 0.2 um enclosure that the kit's npnG2.c rule requires.

Wiring runs in horizontal channels between the emitters of two rows. A collector is reached by a Metal1 stub from its contact strip up to a Metal2 track in the channel above, and a base by a Metal1 stub down to a track in the channel below. The two stubs sit 0.6 um to either side of the emitter, so a collector stub never meets the base stub of the row above. The emitter's Metal2 plate is reached by Via2 and a Metal3 stub up to a track in the channel above. A channel has one track for each net that it serves, and the tracks keep clear of the emitter plates on Metal2 and of the collector and base strips on Metal1. Metal1 and Metal2 pads under the vias that land on a unit keep them enclosed if that unit is removed. Q1 and Q2 are diode-connected through their tracks, which end on Metal3 straps outside the guard ring, where A, E2 and E3 are labelled. A signal track runs only from its strap to the farthest unit that it serves, to keep the capacitance of node A low. The dummies have collector, base and emitter at VSS, so LVS drops them as shorted devices on both sides.

The guard ring is 1 um wide with a contact row along its whole length, and lies 1 um outside the merged unit rings. It stays a separate loop, so the checker's guard ring rule applies to it unchanged. VSS tracks join the guard ring's Metal1 and every VSS column of the unit rings through Via1, so the unit rings and the guard ring meet only on Metal2. A Metal1 join would give the ring's Metal1 a second hole. VSS has its own Metal3 strap, joined to the guard ring's Metal1 through a via stack (doc/port_straps.md).

The subcircuit has one line for each unit, with the kit's four terminals (c, b, e, bn) and bn at VSS:

    XQ2_1 E2 E2 VSS VSS npn13G2 Nx=1

Magic finds the emitter of an npn13G2 unconnected and exchanges le and we, and signoff mends both before the match. Netgen merges parallel units, and signoff compares the number of emitters of each merged device, so Nx must agree. The emitter length and width are not compared (a schematic with le=2u also matched in a trial run), which is why the lines carry only Nx, as the kit's own netlist format does.

Leaving out one dummy next to Q2 (tests/faults/dummy_removed.patch) leaves DRC and LVS clean, and only the checker's neighbour rule reports it.

| figure | bipolar_q1q2 | bipolar_q3 |
|---|---|---|
| units (real, dummy) | 25, 24 | 9, 16 |
| cell area | 2733.6 um² | 1464.9 um² |
| drc | pass | pass |
| lvs | pass, 49 devices and 3 ports match | pass, 25 devices and 2 ports match |
| wiring capacitance (pex) | 86.7 fF | 32.9 fF |
| of which on A | 14.0 fF (9.4 fF to VSS, 4.6 fF to E2) | |
| of which on E2 or E3 | 77.2 fF (72.7 fF to VSS) | 32.9 fF, all to VSS |

The figures come from `signoff run signoff/supply_monitor.toml --only drc,lvs,pex` on 2026-12-25 at 07:21 UTC, and the split of the wiring capacitance from the netlists that it wrote (signoff 1.6c, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ihp-sg13g2 under PDK_ROOT).
