# Supply monitor design description

The supply monitor holds RST_N low while the 3.3 V I/O rail is below its trip. A string of rppd units divides the rail, and a two-stage comparator compares the tap with a bandgap reference. The comparator output, qualified by a reference-ready signal (REF_OK), drives a push-pull buffer of two inverters. A switch across the lowest units of the string lowers the tap ratio while reset is asserted, so the rising trip lies above the falling trip. The limits are those of signoff/supply_monitor.limits.toml. The bandgap (with its op-amp, bias generator, start-up and reference-ready detector) and the comparator are built as blocks. Every other block is listed in signoff/pending.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 3.3 V I/O rail, monitored and supplying the block, 0 to 3.6 V |
| VSS | ground | substrate and return |
| RST_N | output | push-pull, low while the rail is below the trip |

VREF is not brought out. Only the comparator's gate, the wiring and the R2 string load it (well below 1 pF), so it settles within a microsecond of the core current, long before the tap can reach it. An earlier form of this description exposed VREF for test and trim with up to 100 pF on it and made REF_OK wait for VREF to pass 0.9 V. That fails both ways (design review DR9): under the ratio-cut fault VREF never reaches 0.9 V at some corners, and a rail that stops just below the trip releases reset while the capacitor is still charging.

## Start-up and reference ready

The start-up pulls the PMOS gates of the core, and separately the gates of the bias generator, towards VSS while its own circuit draws no current. Each path is turned off by the current of the circuit that it starts, never by the current of another one. This matters on a slow rail (100 ms to 3.3 V), where the core can start near 0.8 V while the bias generator still lacks headroom.

REF_OK is high only while the sensed core current and the bias generator's current both exceed their thresholds. The core threshold lies between 0.2 and 0.45 uA at every corner and temperature. The lower bound keeps reset asserted while the core is off, and the upper bound lets a core with a wrong ratio still release reset and show its trip (the cut core carries 0.555 uA at its lowest, at wcs and 0 °C). The bias generator's threshold lies between a fifth and a half of the lowest current that its own bench shows over the corners.

REF_OK falls again whenever either current collapses, so a brown-out deeper than the bandgap's regulation floor, with the rail falling and returning at 1 V/ms as on the brownout bench, re-arms both start-up paths and asserts reset. A rail that comes back from a dip to 0.3 V within a few tens of microseconds is not held. REF_OK rises again before VREF has settled, and reset can be released below the falling trip. The built detector also holds REF_OK low while PGATE sits below an NMOS threshold, which is where the loop cannot regulate, and while the core's start-up injects (doc/bandgap.md). On a dip to 0.8 V at ff_hot both currents stay above their thresholds, so the currents alone would not have made REF_OK fall.

## Testbenches of the supply monitor

| bench | stimulus | must show |
|---|---|---|
| ramp | rail from {vdd} to 2.0 V and back, slow inside 2.45 to 2.9 V | trip_fall_v, trip_rise_v, hysteresis_mv |
| startup | rail from 0 V to {vdd} in 1 ms, then held 1 ms | reset_peak_v below 0.4 V until the rail passes the falling trip, and one release |
| startup_slow | as startup, with a 100 ms ramp | reset_peak_v, reset_edges |
| brownout | after the startup hold, dips at 1 V/ms to 0.3, 0.8 and 1.2 V and back to {vdd} | reset_peak_v below 0.4 V from 20 us after the rail crosses the falling trip until it is back above the rising trip, fall_delay_us, exactly one release after each dip |
| hold_below | rail from 0 V to 2.5 V in 50 us, then held 2 ms | no release |
| supply | operating point at 3.3 V | idd_ua |

The 100 ms ramp is the case where capacitive coupling cannot start the bias generator, and the dips start from charged internal nodes (gate net, Miller capacitor, VREF and the start-up sense node) instead of a discharged circuit. The brownout window starts 20 us after the trip so that RST_N's own falling edge is not counted (design review DR12), and fall_delay_us is compared once with a hand estimate of the comparator and buffer delay.

## Testbenches of the blocks

| bench | cell | stimulus | figures |
|---|---|---|---|
| bias | bias_generator | operating point at {vdd} and at 0, 27 and 80 °C, outputs held at their in-circuit levels | i_ot_ua, i_ol_ua, i_ct_ua, i_cl_ua, i_rd_ua, idd_ua |
| bias_start | bias_generator | rail from 0 V to {vdd} in 1 ms and in 100 ms, then held as long | v_on_v, i_top_ua, on_ratio |

Their limits are project rows in signoff/supply_monitor.toml, given in doc/bias_generator.md.
