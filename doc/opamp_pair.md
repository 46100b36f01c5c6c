# opamp_pair

opamp_pair is the PMOS input pair of the bandgap op-amp. P1 and P2 are equal sg13_hv_pmos devices with a common source TAIL, which the op-amp's tail source feeds from VDD with 0.5 uA, so each device carries 0.25 uA when the pair is balanced. P1 has its gate on INP and its drain on D1, and P2 has its gate on INN and its drain on D2. The bulks, the dummies and the ntap guard ring are on WELL, which is a port of its own and is tied to VDD in the op-amp. Each device is two parallel units, placed as a 2 x 2 cross-quad with a dummy ring and an ntap guard ring.

The inputs are the bandgap core's nodes A and B, at VBE1 (0.59 to 0.72 V over temperature and corners). The drains sit near one VGS of the op-amp's NMOS load mirror.

## Ports

| port | direction | description |
|---|---|---|
| INP | input | gate of P1 |
| INN | input | gate of P2 |
| D1 | output | drain of P1 |
| D2 | output | drain of P2 |
| TAIL | input | common source, fed by the tail current source |
| WELL | supply | bulks of P1 and P2, the dummies and the ntap ring, tied to VDD |

## Requirements

| item | limit |
|---|---|
| drain current per device at tt, 27 °C | 0.25 uA (tail 0.5 uA) |
| input common mode | 0.59 to 0.72 V, with WELL and the tail source's supply at 3.3 V |
| sigma of the input offset of the pair alone | at most 0.5 mV |
| unit w and l | 0.30 to 10 um and 0.40 to 10 um (model range of cornerMOShv.lib) |

The offset limit follows from the mismatch budget of the bandgap, because the op-amp's offset reaches VREF multiplied by 1 + K = 6.18.

## Unit size

| unit | w | l | ng | units per device | device W x L |
|---|---|---|---|---|---|
| sg13_hv_pmos | 10.00 um | 10.00 um | 1 | 2 | 20 um x 10 um (200 um²) |

At 0.25 uA the devices run in weak inversion, where gm/Id lies between 14 and 16 1/V for every size below. The beta term is then divided by gm/Id and adds less than 0.04 mV, so the offset is set by the threshold mismatch alone, which falls as 1/sqrt(W L). The limit of 0.5 mV needs at least 162 um² per device by hand, and the model's range caps a unit at 10 um by 10 um, so two units give at most 200 um². The largest unit is therefore chosen. The table shows that the next smaller sizes miss the limit in simulation or meet it with no margin.

| w (um) | l (um) | Vsg (V) | gm/Id (1/V) | input capacitance (fF) | hand sigma (mV) | simulated sigma (mV) |
|---|---|---|---|---|---|---|
| 8 | 10 | 1.270 | 13.90 | 305 | 0.505 | 0.528 |
| 10 | 8 | 1.247 | 16.10 | 291 | 0.505 | 0.528 |
| 9 | 10 | 1.264 | 14.46 | 339 | 0.476 | 0.498 |
| 10 | 10 | 1.258 | 14.97 | 372 | 0.452 | 0.472 |

Every row is a run of `python -m sasprim.studies.pair_study opamp_pair --unit W L --samples 1000 --seed 1` on 2026-12-25 (ngspice-45, 1000 samples, seed 1), which renders the spec with that unit into the run folder.

The margin of the chosen size is small (the simulated sigma is 6 % below the limit). A larger device would need more than two units per side, which the cross-quad does not hold. The plan's budget for the whole op-amp is 0.7 mV, so the load mirror keeps about 0.5 mV of it.

## Matching coefficients

The coefficients are read from the PDK at run time by sasprim.matching, as for core_mirror (see doc/core_mirror.md for the files and the form of the draws).

| instance parameter | kit draw | parameter | value read | per device, in this note |
|---|---|---|---|---|
| delvto | agauss(0, P/sqrt(m\*l\*w\*1e12)) | sg13g2_hv_pmos_delvto_mm | 0.0045 | A_VT = 4.5 mV um |
| factuo | agauss(1, P/sqrt(m\*l\*w\*1e12)) | sg13g2_hv_pmos_factuo_mm | 0.004 | A_beta = 0.4 % um |
| w | agauss(w, P) | sg13g2_hv_pmos_dw_mm | 3e-09 | sigma_W = 3 nm per instance |
| l | agauss(l, P) | sg13g2_hv_pmos_dl_mm | 3e-09 | sigma_L = 3 nm per instance |

## Hand calculation

For a pair of devices of total width W, length L and n units, with sigma(dVth) and sigma(dbeta) as in doc/core_mirror.md:

    sigma(Vos) = sqrt(sigma(dVth)^2 + (sigma(dbeta) / (gm/Id))^2)

With W = 20 um, L = 10 um and n = 2, sigma(dVth) is 0.450 mV and sigma(dbeta) is 0.058 %. The gm/Id of 14.97 1/V from the operating point turns the beta term into 0.039 mV, so the hand sigma is 0.452 mV.

## Testbench

benches/templates/pair_mc.sp is rendered by sasprim.studies.pair_study into a run folder together with a copy of the PDK's .spiceinit and of cells/opamp_pair.spice, and run in batch ngspice with one thread. The deck reads `.lib cornerMOShv.lib mos_tt_mismatch` and runs at 27 °C with VDD = 3.3 V.

The operating point comes from a second pair of four units instanced with mm_ok=0, which turns the kit's draws off, with the same tail current, inputs at 0.65 V and drains at 0.7 V. An AC analysis at 1 kHz on that pair gives the capacitance into one input, with the other input, the drains and VDD held and the tail fed by the current source.

The cell itself is instanced from its rendered subcircuit, so every unit draws its own mismatch. Its drains are held at 0.7 V by voltage sources, and INP and INN sit at 0.65 V plus and minus half of a difference source. For each sample the deck solves the operating point at a difference of 0 and of 1 mV, and then takes two steps along that slope to the difference at which the two drain currents are equal. That difference, V(INP) - V(INN), is the input offset, positive when INP must be raised. The kit draws agauss values when the netlist is read, so each sample re-reads it with `mc_source`, and `setseed` before the loop fixes the sequence.

The measurement was run on behavioural stand-ins in tests/cases/pair/standin.spice (pairs of voltage-controlled current sources). A PMOS stand-in with +1 mV reads +1 mV, an NMOS stand-in with -2 mV reads -2 mV, and a stand-in with a random offset of sigma 3 mV reads 2.99 mV over 300 samples.

## Results

Operating point of one unit (nominal tt, 27 °C, inputs at 0.65 V, drains at 0.7 V):

| figure | value |
|---|---|
| Id | 0.125 uA (0.25 uA a device) |
| Vsg | 1.258 V |
| \|Vth\| | 1.201 V |
| Vsg - \|Vth\| | 0.057 V |
| vdsat | 0.132 V |
| gm/Id | 14.97 1/V |
| V(TAIL) | 1.908 V |
| capacitance into one input at 1 kHz | 372 fF |

Mismatch Monte Carlo (2000 samples, seed 1):

| figure | value |
|---|---|
| mean of Vos | -0.9 uV |
| sigma of Vos | 0.470 mV |
| largest \|Vos\| | 1.61 mV |
| hand calculation | 0.452 mV |

The hand sigma lies 3.8 % below the simulated one. The standard error of a sigma from 2000 samples is about 1.6 %, so the gap is 2.4 standard errors. The simulation lies above the hand figure by a similar amount in comparator_pair and in core_mirror, so the gap is probably a property of the model rather than of the sample. The upper 95 % bound of the simulated sigma is 0.485 mV, below the limit.

The figures come from `python -m sasprim.studies.pair_study opamp_pair --samples 2000 --seed 1`, run on 2026-12-25 at 06:31 UTC with ngspice-45 and the ihp-sg13g2 kit under PDK_ROOT. The command exits non-zero if the sigma exceeds 0.5 mV. It took 110 s on one core.

## Notes

The source-to-bulk voltage of 1.4 V raises \|Vth\| from about 0.69 V (core_mirror, bulk at source) to 1.20 V, so TAIL sits at 1.91 V. That leaves 1.39 V at 3.3 V for the tail source. The drains at 0.7 V leave a Vsd of 1.2 V, far above vdsat.

Each input carries about 0.37 pF from the devices and 53 fF (INP) or 65 fF (INN) of wiring, from the extracted netlist of the run below. Node B sees this through R1 and the Q2 diodes, about 108 kohm, which gives a pole near 3.3 MHz before the capacitance of the R1 string is added. That is only a few times the planned loop crossover of 0.3 to 1 MHz, so the loopgain bench must be run with the extracted pair. Node A, with 26 kohm, has its pole near 14 MHz.

The offset above is that of the pair with its drains held equal. The load mirror adds its own threshold mismatch, scaled by the ratio of its gm to the pair's gm.

## Layout

P1 and P2 are placed as a cross-quad (P1 P2 in the lower row, P2 P1 in the upper row), so both centroids lie exactly on the array centre. A ring of 12 dummy units surrounds the core, which gives a 4 x 4 array at a pitch of 11.92 um by 15.22 um. Every unit is drawn by the kit's Magic device generator with its gate contact on top, and all units have the same orientation. Wiring follows core_mirror, with Metal2 tracks in the channels between rows and Metal3 straps for INP, INN, D1, D2 and TAIL outside the ring. The dummies have drain, gate and source on WELL, and WELL has its own strap, joined to the ring through a via stack.

The ntap guard ring is 1 um wide with a contact row along its whole length. Three ntap strips run between the unit columns and are joined to the WELL tracks. Without them the inner diffusions would lie about 24 um from the ring, which fails LU.a (20 um).

| figure | value | run |
|---|---|---|
| cell area | 4015.9 um² | `signoff run signoff/supply_monitor.toml --only drc,lvs,pex`, 2026-12-25, signoff 1.6c |
| drc, lvs | pass, 16 devices and 6 ports match | same run |
| wiring capacitance (pex) | 177.1 fF, of which 48.6 fF on INP and 60.5 fF on INN | same run, summed from build/signoff/supply_monitor/netlists/opamp_pair.spice |
| layout checker | pass, both centroids 0.0 nm off, all neighbours present, largest tap gap 0.35 um | `python -m sasprim.check opamp_pair`, same day |

INN carries 12 fF more wiring than INP, most of it to WELL. This does not move the DC offset, but it unbalances the two inputs in the AC.
