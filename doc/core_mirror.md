# core_mirror

core_mirror is the matched PMOS mirror of the bandgap core. PM5, PM6 and PM7 are equal sg13_hv_pmos devices with their sources and bulks at VDD and a common gate PGATE, which is driven by the bandgap op-amp. Each device delivers I0 = 1 uA at tt and 27 °C into its core branch. Each device is two parallel units, placed as multiplier 2 of a 2 x 3 common-centroid array with a dummy ring and an ntap guard ring.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 3.3 V rail, sources and bulks of PM5 to PM7 and the dummies |
| PGATE | input | common gate, driven by the op-amp output |
| D5 | output | drain of PM5 |
| D6 | output | drain of PM6 |
| D7 | output | drain of PM7 |

## Requirements

| item | limit |
|---|---|
| drain current per device at tt, 27 °C | 1 uA |
| vdsat of the kit model, and Vsg - \|Vth\| | at most 0.3 V |
| sigma of the current mismatch between two devices at equal Vsd | at most 0.5 % |
| unit width | at least 0.3 um, on a 0.01 um grid |

## Unit size

| unit | w | l | ng | units per device | device W x L |
|---|---|---|---|---|---|
| sg13_hv_pmos | 8.00 um | 10.00 um | 1 | 2 | 16 um x 10 um (160 um²) |

In strong inversion the current mismatch of a pair scales roughly as 1/L, because gm/Id grows only as the square root of W/L while the area grows as W L. The length is therefore set to 10 um, which is the top of the model's stated range for pmos (L of 0.40 to 10 um, W of 0.30 to 10 um, in the header of cornerMOShv.lib). The width then trades area against moderate inversion, where gm/Id rises again. The table below gives the runs that chose w = 8 um, which keeps the simulated sigma at 0.43 % and vdsat at 0.18 V for 60 % more area than w = 5 um.

| w (um) | Vsg - \|Vth\| (V) | vdsat (V) | gm/Id (1/V) | hand sigma (%) | simulated sigma, larger pair (%) |
|---|---|---|---|---|---|
| 4 | 0.265 | 0.227 | 6.20 | 0.453 | 0.465 |
| 5 | 0.232 | 0.210 | 6.83 | 0.443 | 0.454 |
| 6 | 0.207 | 0.198 | 7.37 | 0.435 | 0.446 |
| 8 | 0.171 | 0.181 | 8.30 | 0.423 | 0.433 |
| 10 | 0.146 | 0.170 | 9.08 | 0.413 | 0.423 |

Every row is a run of `python -m sasprim.studies.mirror_study --w W --l 10 --ng 1 --samples 1000 --seed 1` on 2026-12-25 (ngspice-45, l = 10 um, 1000 samples, seed 1).

## Matching coefficients

The coefficients are read from the PDK at run time by sasprim.matching, never stored in the repository. The parameter values are `.param` lines of $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib. Their geometry scaling is read from the instance line of subcircuit sg13_hv_pmos in sg13g2_moshv_mod_mismatch.lib of the same folder, and the reader fails if the form of any draw differs from the one below. That file states that the values are one-sigma deviations.

| instance parameter | kit draw | parameter | value read | per device, in this note |
|---|---|---|---|---|
| delvto | agauss(0, P/sqrt(m\*l\*w\*1e12)) | sg13g2_hv_pmos_delvto_mm | 0.0045 | A_VT = 4.5 mV um |
| factuo | agauss(1, P/sqrt(m\*l\*w\*1e12)) | sg13g2_hv_pmos_factuo_mm | 0.004 | A_beta = 0.4 % um |
| w | agauss(w, P) | sg13g2_hv_pmos_dw_mm | 3e-09 | sigma_W = 3 nm per instance |
| l | agauss(l, P) | sg13g2_hv_pmos_dl_mm | 3e-09 | sigma_L = 3 nm per instance |

Note that w and l are drawn once per instance, not scaled by area. A device of n separate instances (n = 2 here, as in the extracted netlist) averages n draws, so its width error relative to W is sqrt(n) sigma_W / W and its length error relative to L is sigma_L / (sqrt(n) L).

## Hand calculation

For a pair of devices of total width W, length L and n units:

    sigma(dVth)   = sqrt(2) * A_VT / sqrt(W L)
    sigma(dbeta)  = sqrt(2) * sqrt(A_beta^2 / (W L) + n sigma_W^2 / W^2 + sigma_L^2 / (n L^2))
    sigma(dI / I) = sqrt((gm/Id * sigma(dVth))^2 + sigma(dbeta)^2)

With W = 16 um, L = 10 um and n = 2, sigma(dVth) is 0.503 mV and sigma(dbeta) is 0.066 %. The gm/Id of 8.30 1/V from the operating point turns the threshold term into 0.418 %, so the hand sigma is 0.423 %. The threshold term dominates, and the drawn width and length terms are below 0.04 % each.

## Testbench

benches/templates/core_mirror_mc.sp is rendered by sasprim.studies.mirror_study into a run folder together with a copy of the PDK's .spiceinit, and run in batch ngspice with one thread. The deck reads `.lib cornerMOShv.lib mos_tt_mismatch`, which is the kit's tt section with the mismatch draws, and runs at 27 °C with VDD = 3.3 V.

The gate voltage for 1 uA is found by a DC sweep of PGATE on a reference device of two units with the drain at VDD - 1 V. That device is instanced with mm_ok=0, which turns the kit's draws off, so it gives the nominal tt operating point. The gate is then held at that voltage for every sample, and D5, D6 and D7 are held at VDD - 1 V by voltage sources, so the three devices see equal Vsd. Each unit is its own instance with its own draw. The kit draws agauss values when the netlist is read, so each sample re-reads it with `mc_source`, and `setseed` before the loop fixes the sequence. Each pass of the loop stores its two ratios in the const plot and then destroys the plot of its operating point, so the run time grows only linearly with the sample count, and `python -m sasprim.studies.mirror_study --w 8 --l 10 --ng 1 --samples 1000 --seed 1` (2026-12-25, ngspice-45) took 12 s and reproduced the figures under Results.

## Results

Operating point of one device (two units, nominal tt, 27 °C, Vsd = 1 V):

| figure | value |
|---|---|
| Id | 1.000 uA |
| Vsg | 0.859 V |
| \|Vth\| | 0.688 V |
| Vsg - \|Vth\| | 0.171 V |
| vdsat | 0.181 V |
| gm/Id | 8.30 1/V (gm = 8.30 uS) |

Mismatch Monte Carlo (1000 samples, seed 1):

| figure | mean | sigma |
|---|---|---|
| (I6 - I5) / I5 | -0.009 % | 0.433 % |
| (I7 - I5) / I5 | -0.017 % | 0.420 % |
| hand calculation | | 0.423 % |

The hand sigma lies 2.4 % below the larger simulated sigma and 0.7 % above the smaller one. The standard error of a sigma estimated from 1000 samples is about 2.2 %, so hand and simulation agree within the statistics of the run. The two simulated figures share I5 and are therefore correlated.

The figures come from `python -m sasprim.studies.mirror_study --w 8 --l 10 --ng 1 --samples 1000 --seed 1`, run on 2026-12-25 at 05:23 UTC with ngspice-45 and the ihp-sg13g2 kit under PDK_ROOT. The command exits non-zero if either sigma exceeds 0.5 %.

## Notes

At 1 uA PGATE sits at VDD - 0.859 V (2.44 V at 3.3 V), and gm of each device is 8.30 uS. Both enter the op-amp loop, whose feedback factor is gm(PM5) * R1. With R1 = 82.2 kohm the factor is about 0.68, not the 1.07 that follows from the 13.1 uS assumed in the plan, and the op-amp's compensation must be sized for this value.

The drains of the real core sit at 0.6 to 1.1 V (nodes A and B near VBE1, and VREF), so the devices run at a Vsd of 2.2 to 2.7 V in the circuit. This moves the operating point slightly through channel-length modulation but leaves every device in saturation.

The length lies at the top of the model's stated range, and the kit's draw of l can exceed it by a few nanometres in a sample.

## Layout

The units are placed in a 2 x 3 core (PM5 PM6 PM7 in the lower row, PM7 PM6 PM5 in the upper row), so every device's centroid lies exactly on the array centre. A ring of 14 dummy units surrounds the core, which gives a 4 x 5 array. Every unit is drawn by the kit's Magic device generator with its gate contact on top, and all units have the same orientation, with the source on the left.

Wiring runs in horizontal channels between the rows. Metal1 stubs drop from each gate contact and from each source and drain column to Metal2 tracks in the channel, one track per net. The tracks of PGATE and D5 to D7 end on vertical Metal3 straps outside the guard ring. VDD tracks end on the ring, and the VDD strap joins the ring through a via stack. Every port is labelled on its strap (doc/port_straps.md). The dummies have drain, gate and source at VDD, so LVS drops them as shorted devices on both sides.

The ntap guard ring is 1 um wide, with a contact row along its whole length. Four further ntap strips run between the unit columns and are joined to the VDD tracks. They are needed because the units of 8 um width make the array tall enough that the centre units lie more than 20 um from the ring, which fails LU.a.

| figure | value | run |
|---|---|---|
| cell area | 3929.9 um² | `signoff run signoff/supply_monitor.toml --only drc,lvs,pex`, 2026-12-25, signoff 1.6c |
| drc, lvs | pass, 20 devices and 5 ports match | same run |
| wiring capacitance (pex) | 184.1 fF | same run |
