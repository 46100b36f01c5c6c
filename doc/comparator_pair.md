# comparator_pair

comparator_pair is the NMOS input pair of the supply monitor's comparator. N1 and N2 are equal sg13_hv_nmos devices with a common source TAIL, which the comparator's tail source pulls to VSS with 1.0 uA, so each device carries 0.5 uA when the pair is balanced. N1 has its gate on INP and its drain on D1, and N2 has its gate on INN and its drain on D2. The bulks, the dummies and the ptap guard ring are on VSS. Each device is two parallel units, placed as a 2 x 2 cross-quad with a dummy ring and a ptap guard ring.

The inputs are the divider tap and VREF, so the common mode is VREF (1.044 V). The drains sit near VDD minus one VSG of the comparator's PMOS load mirror.

## Ports

| port | direction | description |
|---|---|---|
| INP | input | gate of N1 |
| INN | input | gate of N2 |
| D1 | output | drain of N1 |
| D2 | output | drain of N2 |
| TAIL | input | common source, fed by the tail current source |
| VSS | ground | bulks of N1 and N2, the dummies and the ptap ring |

## Requirements

| item | limit |
|---|---|
| drain current per device at tt, 27 °C | 0.5 uA (tail 1.0 uA) |
| input common mode | 1.044 V |
| sigma of the input offset of the pair alone | at most 1.5 mV |
| unit w and l | 0.30 to 10 um and 0.45 to 10 um (model range of cornerMOShv.lib) |

The comparator's offset reaches the trip multiplied by the divider ratio of 2.49.

## Unit size

| unit | w | l | ng | units per device | device W x L |
|---|---|---|---|---|---|
| sg13_hv_nmos | 10.00 um | 3.50 um | 1 | 2 | 20 um x 3.5 um (70 um²) |

As in opamp_pair the devices run in weak inversion, the beta term is divided by a gm/Id near 20 1/V, and the offset is set by the threshold mismatch, which falls as 1/sqrt(W L). About 70 um² per device gives a hand sigma near 1.18 mV, 21 % below the limit. The table holds the shape at that area and one smaller area. At equal area the sigma hardly changes, while the wide and short unit gives the smallest input capacitance, the highest gm/Id and the lowest VGS. The last of these sets the headroom of the NMOS tail source, because TAIL sits at VREF minus VGS. The smaller area of 50 um² leaves only 4 % of margin in simulation.

| w (um) | l (um) | Vgs (V) | gm/Id (1/V) | V(TAIL) (V) | input capacitance (fF) | hand sigma (mV) | simulated sigma (mV) |
|---|---|---|---|---|---|---|---|
| 10 | 2.5 | 0.661 | 24.65 | 0.383 | 75 | 1.401 | 1.443 |
| 10 | 3.5 | 0.668 | 22.91 | 0.376 | 106 | 1.184 | 1.220 |
| 8 | 4.5 | 0.683 | 20.42 | 0.361 | 115 | 1.168 | 1.203 |
| 6 | 6 | 0.705 | 17.31 | 0.339 | 122 | 1.168 | 1.203 |
| 5 | 7 | 0.721 | 15.54 | 0.323 | 123 | 1.185 | 1.221 |
| 4 | 9 | 0.746 | 13.19 | 0.298 | 133 | 1.170 | 1.206 |

Every row is a run of `python -m sasprim.studies.pair_study comparator_pair --unit W L --samples 1000 --seed 1` on 2026-12-25 (ngspice-45, 1000 samples, seed 1), which renders the spec with that unit into the run folder.

## Matching coefficients

The coefficients are read from the PDK at run time by sasprim.matching, from the same files as for the PMOS devices (see doc/core_mirror.md).

| instance parameter | kit draw | parameter | value read | per device, in this note |
|---|---|---|---|---|
| delvto | agauss(0, P/sqrt(m\*l\*w\*1e12)) | sg13g2_hv_nmos_delvto_mm | 0.007 | A_VT = 7.0 mV um |
| factuo | agauss(1, P/sqrt(m\*l\*w\*1e12)) | sg13g2_hv_nmos_factuo_mm | 0.005 | A_beta = 0.5 % um |
| w | agauss(w, P) | sg13g2_hv_nmos_dw_mm | 3e-09 | sigma_W = 3 nm per instance |
| l | agauss(l, P) | sg13g2_hv_nmos_dl_mm | 3e-09 | sigma_L = 3 nm per instance |

## Hand calculation

For a pair of devices of total width W, length L and n units, with sigma(dVth) and sigma(dbeta) as in doc/core_mirror.md:

    sigma(Vos) = sqrt(sigma(dVth)^2 + (sigma(dbeta) / (gm/Id))^2)

With W = 20 um, L = 3.5 um and n = 2, sigma(dVth) is 1.183 mV and sigma(dbeta) is 0.124 %. The gm/Id of 22.91 1/V from the operating point turns the beta term into 0.054 mV, so the hand sigma is 1.184 mV.

## Testbench

The bench is the one of opamp_pair (benches/templates/pair_mc.sp, rendered by sasprim.studies.pair_study, described in doc/opamp_pair.md), with the tail current source to VSS, the inputs at 1.044 V plus and minus half of the difference, and the drains held at 2.4 V.

## Results

Operating point of one unit (nominal tt, 27 °C, inputs at 1.044 V, drains at 2.4 V):

| figure | value |
|---|---|
| Id | 0.250 uA (0.5 uA a device) |
| Vgs | 0.668 V |
| Vth | 0.676 V |
| Vgs - Vth | -0.008 V |
| vdsat | 0.112 V |
| gm/Id | 22.91 1/V |
| V(TAIL) | 0.376 V |
| capacitance into one input at 1 kHz | 106 fF |

Mismatch Monte Carlo (2000 samples, seed 1):

| figure | value |
|---|---|
| mean of Vos | 2.7 uV |
| sigma of Vos | 1.215 mV |
| largest \|Vos\| | 4.20 mV |
| hand calculation | 1.184 mV |

The hand sigma lies 2.5 % below the simulated one, which is 1.6 standard errors of a sigma from 2000 samples. At the rail the simulated sigma is 3.0 mV.

The figures come from `python -m sasprim.studies.pair_study comparator_pair --samples 2000 --seed 1`, run on 2026-12-25 at 06:31 UTC with ngspice-45 and the ihp-sg13g2 kit under PDK_ROOT. The command exits non-zero if the sigma exceeds 1.5 mV. It took 82 s on one core.

## Notes

TAIL sits at 0.376 V at tt and 27 °C. The NMOS tail source must stay saturated below that at the slow corner and 0 °C, where Vth is higher, and this is the reason for the wide and short unit. The tail source is the bias generator's CT output. In the comparator at ss_cold TAIL sits at 0.325 V (doc/comparator.md), while the bias generator's CL output, of the same size and a similar current, shows a vdsat of 0.21 V there. CT's own vdsat is not probed.

Each input carries about 0.11 pF from the devices and 27 fF (INP) or 32 fF (INN) of wiring, from the extracted netlist of the run below. With the divider's source resistance of about 0.4 Mohm at the tap, and about 0.45 Mohm at VREF (R2 and Q3), both time constants stay below 0.1 us.

The drains at 2.4 V give a Vds of 2.0 V, within the 3.3 V rating of the device.

## Layout

N1 and N2 are placed as a cross-quad (N1 N2 in the lower row, N2 N1 in the upper row), so both centroids lie exactly on the array centre. A ring of 12 dummy units surrounds the core, which gives a 4 x 4 array at a pitch of 4.80 um by 15.22 um. Every unit is drawn by the kit's Magic device generator with its gate contact on top. The NMOS cell of the generator has no well, so Magic places it by the corner of its diffusion and poly, not by the corner of its substrate margin as for PMOS, and the array writer offsets each unit by that corner. Wiring follows core_mirror, with Metal3 straps for INP, INN, D1, D2 and TAIL outside the ring. The dummies have drain, gate and source on VSS, and VSS has its own strap, joined to the ring through a via stack.

The ptap guard ring is 1 um wide with a contact row along its whole length. No ties are drawn between the columns, because every diffusion lies within 10.3 um of the ring's sides.

| figure | value | run |
|---|---|---|
| cell area | 2146.9 um² | `signoff run signoff/supply_monitor.toml --only drc,lvs,pex`, 2026-12-25, signoff 1.6c |
| drc, lvs | pass, 16 devices and 6 ports match | same run |
| wiring capacitance (pex) | 87.9 fF, of which 22.9 fF on INP and 27.9 fF on INN | same run, summed from build/signoff/supply_monitor/netlists/comparator_pair.spice |
| layout checker | pass, both centroids 0.0 nm off, all neighbours present, largest tap gap 0.35 um | `python -m sasprim.check comparator_pair`, same day |
