# core_resistors

core_resistors holds R1 and R2 of the bandgap core as two series chains of identical rppd units. R1 is 22 units and R2 is 114 units, so the ratio K = R2 / R1 = 114/22 = 5.1818 is set by the unit counts alone. The op-amp holds node B at node A, which forces VT ln(24) across R1 and sets the core current I0 = VT ln(24) / R1. The same current flows through R2, and the output is

    VREF = VBE3 + K * VT * ln(24)

Because R1 and R2 are made of the same unit, a shift of the sheet resistance moves I0 but leaves K unchanged.

## Ports

| port | direction | description |
|---|---|---|
| B | analog | top of R1, node B at the non-inverting input of the op-amp |
| E2 | analog | bottom of R1, to Q2 (24 npn13G2 units) |
| VREF | analog | top of R2, bandgap output |
| E3 | analog | bottom of R2, to Q3 |
| VSS | ground | substrate terminal of every unit, the dummy units and the ptap guard ring |

## Unit

| device | w | l | bends | ps | resistance at tt, 27 °C |
|---|---|---|---|---|---|
| rppd | 0.50 um | 7.08 um | 0 | kit default | 3735.31 ohm |

R1 is 82.177 kohm and R2 is 425.83 kohm. I0 is then 1.0003 uA at tt and 27 °C.

## Calculation

At 27 °C (300.15 K), VT ln(24) is 82.200 mV (VT = 25.865 mV), and I0 = 1.0 uA needs R1 = 82200.1 ohm and a unit of 3736.37 ohm.

The unit resistance follows the kit's subcircuit rppd in resistors_mod.lib and its r3_cmc card, with the sheet resistance from the selected section of cornerRES.lib. For b = 0 the effective length is the drawn length l. The effective width is the drawn width plus 0.006 um in the subcircuit's weff, plus the card's xw of another 0.006 um. Each end adds the head resistance rz = rzspec / w, which is the card's rc with one contact per end. With the temperature coefficients of the card, referred to 27 °C (r3_cmc's default tnom, since the card sets none):

    R = rsh * l / (w + 0.012 um) * (1 + tc1 dT + tc2 dT^2) + 2 * rzspec / w * (1 + tc1rc dT)

| parameter | value at tt |
|---|---|
| rsh (rsh_rppd, section res_typ) | 260 ohm/sq |
| effective width for w = 0.5 um | 0.512 um |
| rzspec, giving rz = 70 ohm per end | 35 ohm um |
| tc1, tc2 of the body | 170 ppm/K, 0.4 ppm/K² |
| tc1rc of the ends | -950 ppm/K |

The unit target then needs l = (3736.37 - 140) * 0.512 / 260 = 7.0821 um. The nearest point of the 0.005 um grid is 7.08 um, which is also on the 0.01 um grid and lies 0.03 % below the target. lhead enters only the area and perimeter of the parasitic capacitances, not the DC resistance. The card's depletion term (dfinf, dp) cancels at zero bias in r3_cmc and is left out. The parameters are read from the PDK at run time by sasprim.studies.resistor_study, never stored in the repository.

## Testbench

benches/rppd_unit.sp forces 1 uA into one unit and into a chain of 22 units, both with the substrate terminal at ground, and prints r_unit and r_series from the operating point. sasprim.studies.resistor_study rewrites its length, corner section and temperature, and runs it through sasprim.ngspice, the runner that every study shares. It copies the PDK's .spiceinit into the run folder and runs batch ngspice with one thread. A run fails when ngspice reports an error, or when a figure is missing, not a finite number or printed more than once, because two copies of a figure leave no way to tell which one the deck meant. The resistor study also refuses a resistance that is not positive. The hand value must agree with ngspice within 1 % for the unit and for the 22-unit chain divided by 22 (tests/test_resistor_study.py).

## Results

| condition | hand (ohm) | ngspice unit (ohm) | ngspice R1, 22 units (ohm) | I0 = VT ln(24) / R1 |
|---|---|---|---|---|
| tt (res_typ), 27 °C | 3735.3125 | 3735.3125 | 82176.89 | 1.0003 uA |
| wcs (res_wcs), 27 °C | 4094.8438 | 4094.8438 | 90086.57 | 0.9125 uA |
| bcs (res_bcs), 27 °C | 3375.7813 | 3375.7813 | 74267.20 | 1.1068 uA |
| tt, 0 °C | 3723.4494 | 3723.4494 | 81915.90 | 0.9132 uA |
| tt, 80 °C | 3764.6970 | 3764.6970 | 82823.34 | 1.1677 uA |

Hand and ngspice agree within 1e-8 of the unit value at every condition. The 22-unit chain reads 0.01 ohm (1.2e-7) above 22 units, because the top of the chain sits 82 mV above the substrate.

| l | SG13_dev PCell label (ohm) | hand and ngspice (ohm) | label over simulated |
|---|---|---|---|
| 7.00 um | 3736.838 | 3694.69 | +1.14 % |
| 7.08 um | 3777.945 | 3735.31 | +1.14 % |

The PCell computes its label as rsh * l / (w + 0.006 um) + 2 * rzspec / w and leaves out the card's xw. Its label therefore reads 1.14 % above the simulated value at every length. Note that the label at l = 7.00 um lies within 0.02 % of the unit target. A unit sized from the label would give R1 1.1 % low and I0 1.1 % high. For this reason the unit is sized from the model card.

Every figure above comes from `python -m sasprim.studies.resistor_study` (run folder build/rppd_unit), run on 2026-12-25 at 11:49 UTC with ngspice-45, KLayout 0.30.14 (the Python module of the project environment) and the ihp-sg13g2 kit under PDK_ROOT. The command exits non-zero if hand and ngspice differ by more than 1 % at any condition. The PCell label at 7.00 um equals the one read from an earlier run of the kit's PCell on this machine on the same day.

## Layout

The units are placed common-centroid in an 8 x 17 core with a dummy ring of 54 units (a 10 x 19 array), inside a ptap guard ring. R1's 22 units and R2's 114 units are both point-symmetric about the array centre, so both centroids lie exactly on it. One unit is drawn with the SG13_dev PCell through KLayout (sasprim.pcell_unit, run by `make units`) and read into Magic with `gds readonly true`, which keeps EXTBlock and the other layers of the PCell. Every unit is an instance of that cell.

Each group is joined in series row by row from the bottom, in alternating direction, starting at its first port (B or VREF). Each link runs in the channel between two rows, on a Metal2 track reached by Metal1 drops from the unit ends. A channel has a lower zone for the top ends of the row below and an upper zone for the bottom ends of the row above, so two drops never meet in one column. A link between zones or channels (a change of row) is joined by a vertical Metal3 jumper in a gap between unit columns. The chain ends run to Metal3 straps outside the ring, where B, E2, VREF and E3 are labelled. Both ends of every dummy are tied to VSS tracks, which end on the ring, and the VSS strap joins the ring through a via stack (doc/port_straps.md).

| figure | value | run |
|---|---|---|
| cell area | 5437.9 um² | `signoff run signoff/supply_monitor.toml --only drc,lvs,pex`, 2026-12-25, signoff 1.6c |
| drc, lvs | pass, 190 devices and 5 ports match | same run |
| wiring capacitance (pex) | 370.5 fF | same run |
