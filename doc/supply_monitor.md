# Supply monitor design description

The supply monitor holds RST_N low while the 3.3 V I/O rail is below its trip. A string of rppd units divides the rail, and a two-stage comparator compares the tap with a bandgap reference. The comparator output, qualified by a reference-ready signal (REF_OK), drives a push-pull buffer of two inverters. A switch across the lowest units of the string lowers the tap ratio while reset is asserted, so the rising trip lies above the falling trip. The limits are those of signoff/supply_monitor.limits.toml. Only the bandgap core's PMOS mirror (core_mirror) and its R1:R2 string (core_resistors) are drawn so far, and every other block is listed in signoff/pending.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 3.3 V I/O rail, monitored and supplying the block, 0 to 3.6 V |
| VSS | ground | substrate and return |
| RST_N | output | push-pull, low while the rail is below the trip |
| VREF | analog output | bandgap reference for test and trim; at most 100 pF and no DC load below 100 Mohm |

## Start-up and reference ready

The start-up pulls the PMOS gates of the core, and separately the gates of the bias generator, towards VSS while its own circuit draws no current. Each path is turned off by the current of the circuit that it starts, never by the current of another one. This matters on a slow rail (100 ms to 3.3 V), where the core can start near 0.8 V while the bias generator still lacks headroom.

REF_OK rises only when the core current and the bias generator's current both exceed about half of their nominal values, and VREF itself has passed 0.9 V. The threshold on the core current stays below 0.6 of nominal at every corner, so that a core with a wrong ratio still releases reset and shows its trip. The condition on VREF keeps reset asserted while a capacitor on the pin is still charging. Without it, 100 pF on VREF and a 1 ms ramp release RST_N for about 60 us at a 1.5 V rail, because the tap is already above the uncharged reference.

REF_OK falls again whenever either current collapses, so a brown-out deeper than the bandgap's regulation floor re-arms the start-up and asserts reset.

## Testbenches of the supply monitor

| bench | stimulus | must show |
|---|---|---|
| ramp | rail from {vdd} to 2.0 V and back, slow inside 2.45 to 2.9 V | trip_fall_v, trip_rise_v, hysteresis_mv |
| startup | rail from 0 V to {vdd} in 1 ms, then held 1 ms; repeated with a 100 ms ramp and with 100 pF on VREF | reset_peak_v below 0.4 V until the rail passes the falling trip, and one release |
| startup dips | after the hold, the rail dips to 0.3, 0.8 and 1.2 V and returns to {vdd} | RST_N below 0.4 V while the rail is under the trip, and exactly one release after each dip |
| supply | operating point at 3.3 V | idd_ua |

The 100 ms ramp is the case where capacitive coupling cannot start the bias generator, and the dips start from charged internal nodes (gate net, Miller capacitor, VREF and the start-up sense node) instead of a discharged circuit.
