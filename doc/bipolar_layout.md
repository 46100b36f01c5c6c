## Layout

bipolar_q1q2 places Q1 and the 24 units of Q2 in a 5 x 5 core with Q1 at its centre, so both centroids lie exactly on the array centre. bipolar_q3 places the 9 units of Q3 in a 3 x 3 core. Each core is surrounded by one ring of dummy units (7 x 7 and 5 x 5 arrays) and by a ptap guard ring. Every unit is an npn13G2 with Nx = 1, drawn once by the SG13_dev PCell through KLayout (sasprim.pcell_unit, run by `make units`) and read into Magic with `gds readonly true`, so the cell keeps the kit's layers. All units have the same orientation, with the collector above the emitter and the base below it.

The PCell draws its own substrate ring of Activ in pSD, 0.5 um wide and without contacts, and its outline including pSD is 6.7 um by 7.11 um. The units are placed at a pitch of 6.3 um by 6.71 um, which is the outer size of that Activ ring, so the rings of neighbouring units abut and merge into one mesh with 1 um wide strips between the units. The pSD of neighbours overlaps by 0.4 um. Each unit is instanced through a small wrapper cell (npn13G2_nx1_tap) that adds a contact row and a Metal1 strip on the left side of the unit's own ring. The Metal1 strips of a column abut and form one VSS column. Because the contacts belong to the unit, a unit left out takes its contacts with it and leaves no contact on bare substrate or pSD short of the 0.2 um enclosure that the kit's npnG2.c rule requires.

Wiring runs in horizontal channels between the emitters of two rows. A collector is reached by a Metal1 stub from its contact strip up to a Metal2 track in the channel above, and a base by a Metal1 stub down to a track in the channel below. The two stubs sit 0.6 um to either side of the emitter, so a collector stub never meets the base stub of the row above. The emitter's Metal2 plate is reached by Via2 and a Metal3 stub up to a track in the channel above. A channel has one track for each net that it serves, and the tracks keep clear of the emitter plates on Metal2 and of the collector and base strips on Metal1. Metal1 and Metal2 pads under the vias that land on a unit keep them enclosed if that unit is removed. Q1 and Q2 are diode-connected through their tracks, which end on Metal3 straps outside the guard ring, where A, E2 and E3 are labelled. A signal track runs only from its strap to the farthest unit that it serves, to keep the capacitance of node A low. The dummies have collector, base and emitter at VSS, so LVS drops them as shorted devices on both sides.

The guard ring is 1 um wide with a contact row along its whole length, and lies 1 um outside the merged unit rings. It stays a separate loop, so the checker's guard ring rule applies to it unchanged. VSS tracks join the guard ring's Metal1 and every VSS column of the unit rings through Via1, so the unit rings and the guard ring meet only on Metal2. A Metal1 join would give the ring's Metal1 a second hole. VSS is labelled on the guard ring's Metal1.

The subcircuit has one line for each unit, with the kit's four terminals (c, b, e, bn) and bn at VSS:

    XQ2_1 E2 E2 VSS VSS npn13G2 Nx=1

Magic finds the emitter of an npn13G2 unconnected and exchanges le and we, and signoff mends both before the match. Netgen merges parallel units, and signoff compares the number of emitters of each merged device, so Nx must agree. The emitter length and width are not compared (a schematic with le=2u also matched in a trial run), which is why the lines carry only Nx, as the kit's own netlist format does.

Leaving out one dummy next to Q2 (tests/faults/dummy_removed.patch) leaves DRC and LVS clean, and only the checker's neighbour rule reports it.

| figure | bipolar_q1q2 | bipolar_q3 |
|---|---|---|
| units (real, dummy) | 25, 24 | 9, 16 |
| cell area | 2594.3 um² | 1392.1 um² |
| drc | pass | pass |
| lvs | pass, 49 devices and 3 ports match | pass, 25 devices and 2 ports match |
| wiring capacitance (pex) | 86.4 fF | 32.8 fF |
| of which on A | 13.8 fF (9.2 fF to VSS, 4.6 fF to E2) | |
| of which on E2 or E3 | 77.2 fF (72.6 fF to VSS) | 32.8 fF, all to VSS |

The figures come from `signoff run signoff/supply_monitor.toml` on 2026-12-25 at 06:29 UTC, and the split of the wiring capacitance from the netlists that it wrote (signoff 1.6c, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ihp-sg13g2 in /opt/pdk).
