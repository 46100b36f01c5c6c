# Bias generator primitives

The beta-multiplier bias generator (doc/bias_generator.md) is built from five primitives: a PMOS mirror (bias_pmirror), an NMOS mirror (bias_nmirror), the rppd resistor (bias_resistor), the start-up diodes (bias_startup) and the start-up injector (bias_injector). Their sizes are values in the specs and may still change with the circuit work, and the writers take any size inside the kit's range. Every device is a thick-oxide device (sg13_hv_pmos, sg13_hv_nmos) or an rppd unit, and every port is brought out as a Metal3 strap as described in doc/port_straps.md.

The sizes lie inside the ranges that the spec loader reads from the kit. The start-up width of 0.3 um is the lower bound of both the Magic generator and the model (0.30 um), the length of 10 um is the upper bound of the model's range, and the rppd length of 20 um lies inside the Magic generator's defaults, which give only a lower bound (0.5 um). No size was refused.

## bias_pmirror

| group | units | drain | gate | source, body | matched |
|---|---|---|---|---|---|
| PA | 2 | PG | PG | VDD | yes |
| PB | 2 | NG | PG | VDD | yes |
| OT | 2 | OT | PG | VDD | yes |
| OL | 4 | OL | PG | VDD | yes |
| RD | 1 | RD | PG | VDD | no |
| dummy | 28 | VDD | VDD | VDD | |

The unit is an sg13_hv_pmos of w 2 um, l 10 um and one finger. The eleven units stand in one column of eleven rows (OL, PA, PB, OT, OL, RD, OL, OT, PB, PA, OL from the bottom), and RD, the only odd group, sits at its centre. The column is symmetric about RD, so every group's centroid lies on the array centre, and the checker holds the four matched groups to it. A ring of dummies gives a 13 x 3 array at a pitch of 11.92 um by 5.39 um, inside an ntap guard ring with two ntap strips between the columns (LU.a). The spec aims the outline at a height of 75 um, the height of the bias generator's row (README, Array shape), which gives 49.02 um by 75.09 um. The square core of the first build (3 x 5, four filler dummies) drew 96.70 um by 38.07 um.

## bias_nmirror

| group | units | drain | gate | source | matched |
|---|---|---|---|---|---|
| N1 | 2 | NG | NG | VSS | yes |
| N2 | 8 | PG | NG | RS | yes |
| CT | 4 | CT | NG | VSS | yes |
| CL | 4 | CL | NG | VSS | yes |
| SC | 2 | SU | NG | VSS | no |
| dummy | 25 | VSS | VSS | VSS | |

Every body is VSS. The unit is an sg13_hv_nmos of w 1 um, l 10 um and one finger. The 20 units fill a 7 x 3 core with one filler dummy at its centre, point-symmetric about the centre, and a ring of dummies gives a 9 x 5 array inside a ptap guard ring. The spec aims the outline at a height of 60 um, so that bias_startup fits above it in the bias generator's row, which gives 75.08 um by 60.00 um. The first build's 4 x 5 core drew 98.76 um by 45.00 um.

The ring alone leaves the inner diffusions of an array this wide more than 20 um from a substrate tie, which fails LU.b (a first build of a 6 x 8 array without ties showed four LU.b errors near the centre). The array writer therefore places a ptap strip (hvpsd) between every two columns, joined to the VSS tracks, whenever an nmos array is too large for its ring. The strips need 0.36 um of clearance to the n+ diffusion (pSD.c and pSD.d), which widens the column pitch from 11.30 um to 11.84 um. The row pitch is 6.22 um.

## bias_resistor

| group | units | p | m | matched |
|---|---|---|---|---|
| RS | 22 | RS | VSS | yes |
| dummy | 50 | VSS | VSS | |

The unit is an SG13_dev rppd of w 0.5 um and l 20 um, drawn through KLayout and read into Magic like the units of core_resistors. The 22 units are joined in series from RS to VSS. They fill a core of one row, and a ring of dummies gives a 3 x 24 array at a pitch of 1.62 um by 24.38 um, inside a ptap guard ring. The spec aims the outline at a height of 75 um, which gives 44.66 um by 75.33 um. The first build's 4 x 6 core (two filler dummies, a 6 x 8 array) drew 18.74 um by 148.47 um, twice the height of every other child of the bias generator, because a unit is fifteen times longer than its pitch across. The chain's last unit ends on a VSS track, so VSS reaches the string through the ring.

## bias_startup

| group | units | drain | gate | source | matched |
|---|---|---|---|---|---|
| S1 | 1 | M1 | A | VDD | no |
| S2 | 1 | A | A | M1 | no |
| S3 | 1 | M2 | SU | A | no |
| S4 | 1 | SU | SU | M2 | no |

Every body is VDD. S1 and S2 form one diode from VDD to A and S3 and S4 a second one from A to SU, each of two devices in series. The unit is an sg13_hv_pmos of w 0.3 um, l 10 um and one finger. The units are placed with the row pattern, S1 to S4 from left to right at a pitch of 11.92 um, without dummies and with nothing matched, so only the checker's guard ring rule applies. An ntap guard ring surrounds the row, with three ntap strips between the units.

At w 0.3 um the generator's source and drain columns are 0.16 um tall, shorter than a 0.3 um track is wide. The Metal1 stub from a column to its track therefore stops at the column's top edge, because a stub that rose above it lay 0.09 um from the gate contact strip and failed M1.b.

## bias_injector

| group | units | drain | gate | source, body | matched |
|---|---|---|---|---|---|
| SI | 1 | PG | SU | VSS | no |

The injector is one sg13_hv_nmos of w 1 um and l 1 um in a ptap guard ring, placed with the row pattern and no dummies. It is kept out of bias_nmirror because its gate is the start-up node SU, which must charge fast on a 1 ms ramp. Two 10 um long injector units in the mirror loaded SU with enough gate capacitance to delay the start to 1.84 V at ss_cold on a flat schematic (doc/bias_generator.md).

## Figures

| cell | units (real, dummy) | area (um²) | wiring (fF) | largest tap gap (um) |
|---|---|---|---|---|
| bias_pmirror | 11, 28 | 3680.9 | 282.2 | 0.410 |
| bias_nmirror | 20, 25 | 4504.8 | 507.8 | 0.370 |
| bias_resistor | 22, 50 | 3364.2 | 209.5 | 0.360 |
| bias_startup | 4, 0 | 585.3 | 66.4 | 0.415 |
| bias_injector | 1, 0 | 73.2 | 3.5 | 0.395 |

Area and wiring capacitance are signoff's CELL.area_um2 and CELL.wiring_fF from `signoff run signoff/supply_monitor.toml` (signoff 1.6c, 2026-12-25), in which DRC, LVS and extraction of all five cells pass. The rows of the three reshaped cells come from `signoff run signoff/supply_monitor.toml --only drc,lvs,pex` on the aimed shapes (2026-12-25), in which DRC, LVS and extraction pass. Each area equals the bounding box that the array writer computes for the cell (for example 58.94 um by 9.93 um for bias_startup). The tap gaps come from `python -m sasprim.check CELL` on the same day, which passes on all five cells with every matched centroid 0.0 nm off the array centre.

Most of the wiring capacitance of the two mirrors lies between neighbouring Metal2 tracks that run the width of the array. In the 22-unit NMOS mirror of the first build, PG carried 131.6 fF in bias_nmirror (55.9 fF of it to RS) and 185.1 fF in bias_pmirror (154.7 fF of it to VDD), and NG carried 253.3 fF in bias_nmirror (189.6 fF of it to VSS), summed from the extracted netlists of that run. These loads slow the start-up only, and the bias_start bench runs on the extracted block.
