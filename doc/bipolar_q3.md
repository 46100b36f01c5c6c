# bipolar_q3

bipolar_q3 holds Q3 of the bandgap core, nine npn13G2 units in parallel with their collectors and bases at E3, the bottom of R2, and their emitters at VSS. The third mirror output drives I0 through R2 and Q3, so

    VREF = VBE3 + K (VBE1 - VBE2),  K = R2 / R1 = 114/22

I0 is PTAT, so VBE3 falls with temperature more slowly than it would at a constant current, and the size of Q3 sets the current density at which this happens. The unit count is therefore the knob that sets the temperature coefficient of VREF, with K and the 24:1 ratio of bipolar_q1q2 fixed. The cell is one instance per unit with no multiplier, and 16 dummy units with every terminal at VSS.

## Ports

| port | direction | description |
|---|---|---|
| E3 | analog | collectors and bases of the nine units of Q3, to the bottom of R2 in core_resistors |
| VSS | ground | emitters and substrate terminals of every unit and dummy |

## Requirements

| item | limit |
|---|---|
| change of VREF from 0 to 80 °C at tt (spec row vref_drift, vref_temp bench) | at most 5 mV |
| unit | npn13G2, Nx = 1, one instance each, as in bipolar_q1q2 |

The unit, its stated model range and the kit's mismatch draw are described in doc/bipolar_q1q2.md.

## Testbench

benches/templates/bandgap_ideal_loop.sp closes the core with an ideal loop. It includes bipolar_q1q2, bipolar_q3 and core_resistors from their cell files, with the kit's npn13G2 (`.lib cornerHBT.lib hbt_typ`) and rppd (`.lib cornerRES.lib res_typ`). A voltage-controlled source holds node B at node A, and two current-controlled sources copy the current of the R1 branch into node A and into VREF, so the three branch currents are exactly equal and I0 is the real PTAT current of the drawn R1. The ideal elements exist only in this bench.

Zero current also solves the ideal loop, and ngspice converges to it from a cold start. A start-up current of 1 uA times exp(-V(A) / 10 mV) is therefore fed into node A. It is below 1e-30 A at the operating point, and the study fails if it exceeds 1e-9 of I0 at any point.

The deck runs a DC sweep of temperature from 0 to 80 °C in steps of 1 °C with reltol 1e-6, because each point starts from the last one and the default tolerance leaves errors of about 0.1 mV. The study checks at every point that VREF equals VBE3 + K (VBE1 - VBE2) within 0.5 mV (the largest error seen is 0.4 uV), and takes the drift as the largest minus the smallest VREF of the sweep. For the sweep of M3 the bench repeats the unit line of bipolar_q3 M3 times in a local subcircuit, and the run with the cell itself must agree with the run of the same count within 1 uV (it agrees exactly).

## Operating point

| temperature | I0 | VBE3 | VREF |
|---|---|---|---|
| 0 °C | 0.9306 uA | 0.64847 V | 1.04348 V |
| 27 °C | 1.0239 uA | 0.60779 V | 1.04381 V |
| 80 °C | 1.2060 uA | 0.52599 V | 1.04357 V |

Each unit carries 114 nA at 27 °C. VBE3 lies below the model's stated 0.65 V at every temperature of the range, so the drift below rests on the low-current end of the model (see doc/bipolar_q1q2.md). VREF peaks at 1.04386 V near 42 °C, and the drift from 0 to 80 °C is 0.382 mV.

These figures come from `python -m sasprim.studies.bipolar_study temperature`, run on 2026-12-25 at 06:32 UTC with ngspice-45 and the ihp-sg13g2 kit under PDK_ROOT, on the rendered cells/bipolar_q1q2.spice, cells/bipolar_q3.spice and cells/core_resistors.spice.

## Size of Q3

| M3 | VREF at 0 °C | VREF at 27 °C | VREF at 80 °C | drift, 0 to 80 °C |
|---|---|---|---|---|
| 1 | 1.09618 V | 1.10199 V | 1.11263 V | 16.448 mV |
| 2 | 1.07955 V | 1.08363 V | 1.09084 V | 11.286 mV |
| 3 | 1.06982 V | 1.07289 V | 1.07809 V | 8.268 mV |
| 4 | 1.06292 V | 1.06528 V | 1.06905 V | 6.127 mV |
| 5 | 1.05757 V | 1.05937 V | 1.06204 V | 4.466 mV |
| 6 | 1.05320 V | 1.05454 V | 1.05631 V | 3.110 mV |
| 7 | 1.04950 V | 1.05046 V | 1.05146 V | 1.962 mV |
| 8 | 1.04630 V | 1.04693 V | 1.04727 V | 0.989 mV |
| 9 | 1.04348 V | 1.04381 V | 1.04357 V | 0.382 mV |
| 10 | 1.04095 V | 1.04102 V | 1.04026 V | 0.775 mV |

Nine units give the least drift of the sweep, and remain the right choice. Below nine the slope of VREF is positive, and at ten it turns negative. The remaining 0.38 mV is the curvature of VBE3, which no unit count removes. One unit gives the 16.4 mV of finding DR1 (1.0962 V to 1.1126 V here), and nine give 0.38 mV and 1.0438 V at 27 °C, against 0.35 mV and 1.044 V in the earlier run with an ideal loop.

More units lower VBE3 by s ln(M3) at a fixed current, where s is the slope of a unit. By hand with nf (1 + tnf (T - 27 °C)) VT ln(9), where nf = 1.018 and tnf = 0.00015 /K from the model card, the step from one unit to nine is 52.44, 57.85 and 68.61 mV at 0, 27 and 80 °C. The sweep gives 52.70, 58.18 and 69.06 mV, which is 0.5 to 0.65 % above hand, like the slope in doc/bipolar_q1q2.md.

At the locked corners, with nine units:

| corner | hbt and res sections | temperature | I0 | VREF |
|---|---|---|---|---|
| ss_cold | hbt_wcs, res_wcs | 0 °C | 0.8490 uA | 1.04852 V |
| ff_hot | hbt_bcs, res_bcs | 80 °C | 1.3346 uA | 1.03947 V |

Both lie inside the 1.034 to 1.056 V that the earlier run gave over the corners and crossings.

The sweep and the corners come from `python -m sasprim.studies.bipolar_study sweep`, run on 2026-12-25 at 06:32 UTC with ngspice-45 on the same rendered cells (17 s). The corners are read from signoff/supply_monitor.limits.toml.

## Notes

The ideal loop leaves out the op-amp's offset and gain and the mismatch of the PMOS mirror, so the final M3 is confirmed on the vref_temp bench with the real loop.

The mismatch of Q3 enters VREF directly. By the per-unit law that the Monte Carlo of bipolar_q1q2 confirms, nine units give a sigma of about 26.5 mV times 0.1 / 3 = 0.88 mV, which adds less than 0.03 mV in quadrature to the 14.0 mV from VBE1 - VBE2.

## Layout

bipolar_q3 is drawn by the same npn array writer as bipolar_q1q2, whose note describes the unit, the abutted substrate rings, the wiring and the guard ring. The nine units of Q3 fill a 3 x 3 core, surrounded by a ring of 16 dummy units (5 x 5) and a ptap guard ring. E3 and VSS are labelled on Metal3 straps outside the ring, and the VSS strap joins the ring through a via stack.

| figure | value |
|---|---|
| units (real, dummy) | 9, 16 |
| cell area | 1464.9 um² |
| drc | pass |
| lvs | pass, 25 devices and 2 ports match |
| wiring capacitance (pex) | 32.9 fF, all of it from E3 to VSS |

The figures come from `signoff run signoff/supply_monitor.toml --only drc,lvs,pex` on 2026-12-25 at 07:21 UTC (signoff 1.6c, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ihp-sg13g2 under PDK_ROOT).
