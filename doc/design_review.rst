Design review findings
======================

The plan was reviewed once before design work began, and its changed parts again after the first two cells were drawn. The first table keeps the findings DR1 to DR8, the fix taken into the plan, and what now covers each one. A cover that is not built yet is named by its row in signoff/pending, and the finding stays open until that row is gone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With Q3 as one npn13G2 unit at the PTAT I0 of 1 uA, VREF drifts 16.4 mV from 0 to 80 °C at tt, against a limit of 5 mV.
     - high
     - Q3 is nine parallel units in a 3 x 3 array with dummies, which gives 0.35 mV in the review's run. I0, K and N are unchanged, and the divider is set from the new VREF of 1.044 V.
     - spec row vref_drift on the extracted bandgap block at tt, 0.827 mV (vref_temp bench, nine start-ups from 0 to 80 °C), and the stretch row vref_drift_corners at every corner, 0.827 to 2.086 mV (doc/bandgap.md). The sweep of Q3 from 1 to 10 units in doc/bipolar_q3.md, with an ideal loop around the drawn cells, gives 16.4 mV with one unit and 0.38 mV with nine (``python -m sasprim.studies.bipolar_study sweep``, 2026-12-25).
   * - DR2
     - An op-amp biased from its own output net sees a diode load at DC, and its gain falls to about 50 dB against 60 dB. A bench with unity feedback would hide this.
     - high
     - A separate beta-multiplier bias generator feeds the op-amp and the comparator. The opamp bench holds the output near VDD minus VSG of PM5 with a slow servo on the input difference.
     - spec row opamp_gain at every corner on the extracted bandgap_opamp, biased by the extracted bias_generator and loaded by core_mirror's gates (benches/opamp.sp). The bench sets the input difference by a search of four DC sweeps that holds PM5 at 1 uA, because an integrating servo inside the circuit let Newton settle on false solutions at ss_cold and in two mismatch samples. The search carries its centre as a vector into ``alter``, because a centre written into a string kept six digits and left samples with more than 1 mV of offset without figures (stand-ins at +1.4 and −1.4 mV in tests/test_opamp_bench.py, and 30 of 30 samples in each of three draws, doc/bandgap_opamp.md). The second simulation: the vref_temp bench reads the block's OPOUT at tt and 27 °C as 2.4383 V against out_v of 2.441 V, and the difference is VSG of the mirror at the core's own I0 of 1.024 uA instead of the bench's 1 uA, 2.9 mV by hand (doc/bandgap.md).
   * - DR3
     - In a series rppd string only the end units touch a labelled net, so a checker that groups units by label leaves most of R1 and R2 without a group. With odd counts no point-symmetric array centres both groups.
     - high
     - The checker walks each chain from a labelled section end through nets that join exactly two resistor terminals. R1 and R2 are drawn as 22 and 114 units.
     - ``make check-layout`` on core_resistors in CI (R1 22 and R2 114 units, both 0.0 nm off centre). Checker tests in tests/test_check.py: a clean string passes, a unit swapped with the dummy one pitch away fails by p/114, and a removed link leaves units unreached and fails. The unit_off_centroid fault of signoff run. The pattern tests place 22:114 in an 8 x 17 core with both centroids exactly on the centre (tests/test_patterns.py).
   * - DR4
     - The extracted bandgap is simulated flat with its ports only, so no bench can place the loop probe and the phase margin is never printed.
     - high
     - The bandgap cell brings out OPOUT and PGATE, joined in metal in the supply monitor. The loopgain bench places its probe between them.
     - spec row phase_margin on the extracted bandgap at every corner: the loopgain bench's probe between OPOUT and PGATE reads 68.5 to 76.8 degrees, and the stretch row phase_margin_stretch (60 degrees) holds too (``signoff run signoff/supply_monitor.toml``, 2026-12-26, doc/bandgap.md, Loop). The bench's measurements are tried on a behavioural loop in tests/test_loopgain_bench.py. LVS of the supply monitor, which checks the join in metal, is still pending (``sasprim:cell:supply_monitor``).
   * - DR5
     - Magic writes rppd without EXTBlock, so the kit's deck flags Rppd.d on every unit, and a layer added afterwards passes DRC but not LVS.
     - high
     - rppd units are drawn with the SG13_dev PCell through klayout.db and read into Magic with ``gds readonly true``.
     - drc, lvs and pex of core_resistors in signoff run (190 devices and 5 ports match), and the unit model test against the PCell (tests/test_rppd_string.py).
   * - DR6
     - A removed dummy, an opened guard ring or a moved unit leaves DRC, LVS and every simulation unchanged, so a fault entry that names a signoff check can never fail.
     - high
     - These faults are entries whose ``command`` runs the project's checker on the rebuilt cell, with ``says`` giving its message. CI runs the checker on every built primitive.
     - the faults check of signoff run, with the guard_ring_opened and unit_off_centroid entries, and ``make check-layout`` in CI. The dummy_removed entry on bipolar_q1q2 is caught by the checker's neighbour rule while DRC and LVS stay clean.
   * - DR7
     - With Nh = 4 the hysteresis is 96 to 102 mV against 100 mV, and the comparator delay at 1 V/ms adds 3 to 5 mV to each trip.
     - medium
     - Nh = 6, about 150 mV with the switch resistance. The ramp is slow inside 2.45 to 2.9 V, where halving its rate moves each trip by less than 1 mV.
     - spec row hysteresis (pending: ``supply_monitor:spec:hysteresis``) and the recorded rate-halving run (pending: ``sasprim:bench:ramp_rate_halving``).
   * - DR8
     - With Q2 cut to 8 units the trip falls to about 2.22 V, below a ramp floor of 2.3 V, so the run would be void instead of failing on its limit. A REF_OK threshold above 0.68 of nominal would hold reset for ever.
     - medium
     - The ramp reaches 2.0 V. REF_OK's threshold stays below 0.6 of nominal at every corner.
     - the ratio-cut fault on spec row trip_fall (pending: ``sasprim:fault:ratio_cut``).

Second review of the plan
-------------------------

A second reading of the plan and the specification raised three more cases. Nothing was simulated for them, because the bandgap, the start-up and the supply monitor are not built yet. Each held for the plan as written, and its rule is now in doc/supply_monitor.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - On a 100 ms ramp the core starts near 0.8 V and its current turns the whole start-up off, while the bias generator still lacks headroom. REF_OK then rises with the comparator unbiased, and RST_N is undefined. The only start-up bench ramps in 1 ms, where coupling can start the bias generator.
     - high
     - Each start-up path is turned off by the current of its own circuit. REF_OK needs both the core and the bias generator's current. The startup bench adds a 100 ms ramp.
     - the startup_slow bench and the start-up of the bandgap and bias generator (pending: ``sasprim:bench:startup_slow``, ``sasprim:case:startup_bias_off``).
   * - R2-2
     - REF_OK senses core current, not VREF. With 100 pF on VREF and a 1 ms ramp, RST_N goes high for about 60 us at a 1.5 V rail, and with 1 nF reset stays released through the ramp.
     - high
     - Superseded by DR9. The first fix (REF_OK also waits for VREF to pass 0.9 V, at most 100 pF on the pin) fails under the ratio-cut fault, so VREF is no longer a port and carries no external capacitor.
     - DR9
   * - R2-3
     - No bench takes a running chip's rail below 2.0 V and back. In a sag to 0.8 V the gate net, Miller capacitor, VREF and start-up node keep charge, and a start-up that does not re-arm leaves RST_N high below the trip or never releases it.
     - high
     - A brownout bench dips the rail at 1 V/ms to 0.3, 0.8 and 1.2 V after the startup hold. RST_N must stay below 0.4 V under the trip and release once after each dip.
     - the brownout bench, whose window DR12 sets (pending: ``sasprim:bench:brownout``).

Review of the changed plan
--------------------------

The shared design review records a further reading of the changed parts of the plan (op-amp loop factor and load, start-up and reference ready, the new primitives, the block router and the new start-up benches), with short runs of the core on kit models and an ideal loop. Its findings DR9 to DR12 and their fixes are in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - A fixed VREF threshold of 0.9 V in REF_OK fails both ways. Under the ratio-cut fault VREF is 0.847 to 0.902 V, so REF_OK may never rise and the trip is never printed. With 100 pF on VREF and a rail that stops at 2.5 V, below the trip, RST_N is released for about 60 us.
     - high
     - VREF is not a port, so only the block's own wiring loads it and it settles within a microsecond of the core current. REF_OK needs only the core current (threshold 0.2 to 0.45 uA) and the bias current. A hold_below bench ramps the rail to 2.5 V in 50 us and holds it.
     - the reference-ready detector of the bandgap block (doc/bandgap.md): REF_OK needs the core current above 0.25 to 0.42 uA, the bias current above 65 to 68 nA (a sweep deck, not kept; the ready bench is pending: ``sasprim:bench:ready``), PGATE above an NMOS threshold and the start-up off. bandgap_start with tests/faults/ratio_cut.patch applied to a copy at ss_cold: REF_OK still rises, at 1.737 V on the 1 ms ramp, and on the 100 ms ramp after a first crossing of half the rail at 0.85 V that fell again (doc/bandgap.md, a listed miss). The hold_below bench with release_edges = 0 (pending: ``sasprim:bench:hold_below``), and the ratio-cut fault on spec row trip_fall with a printed trip (pending: ``sasprim:fault:ratio_cut``).
   * - DR10
     - A router that reads a child's ports as Metal3 straps and draws columns over the child shorts or refuses nets over a block child, such as the op-amp inside the bandgap, which has its own Metal4 and Metal5.
     - high
     - Every cell brings its ports out as Metal3 straps ending on its outline. The router draws only in the channels between rows and the margins beside them, and joins channels with Metal5 trunks in a margin. A stack of two children in one slot is routed below and above the row, never in its gap.
     - router tests in tests/test_router.py (a refused crossing with both ports named, a net over two channels with its trunk, no shape over a child, and a parent routed beside a block child with its own Metal4 and Metal5) and tests/test_stack.py (stacked children, a strap on the wrong edge refused), and LVS of the bias_generator and bandgap_opamp blocks, both with a stack, in ``signoff run``. DRC, LVS and extraction of the bandgap block in ``signoff run``, the first block with block children (bandgap_opamp and bias_generator) and whose inner nets the router labels for the benches' probes (doc/blocks.md).
   * - DR11
     - The checker held every cell to every rule. A single device with dummies off has no neighbours, a bias mirror of [1, 1, 2] cannot centre two single-unit groups within 5 nm, and cap_cmim units had no layer.
     - medium
     - The neighbour rule applies only where dummies are on, and the centroid rule only to the groups that the spec marks as matched. Matched bias outputs use even counts such as [2, 2, 4]. cap_cmim units are found on the MIM layer.
     - checker tests for a single device with dummies off, a row and a [2, 2, 4] mirror (tests/test_check.py), and ``make check-layout`` in CI on the fifteen primitives, among them the bias mirrors with unmatched groups (bias_pmirror, bias_nmirror), the single-device rows (bias_startup, bias_injector, opamp_cs) and the capacitor row opamp_cap. The cap_cmim cases are in tests/test_check_cap.py: the built row passes with its units counted on the MIM layer, a plate on no labelled net fails, an unmatched row with a unit moved passes, a matched pair off its centroid fails just past 5 nm, and a layout without MIM fails.
   * - DR12
     - Measured from the moment the rail crosses the trip, the brownout bench's reset_peak_v includes RST_N's own falling edge, so a correct design reads 1.3 to 2.6 V against 0.4 V on every dip.
     - medium
     - The dips fall and rise at 1 V/ms. reset_peak_v is measured from 20 us after the rail crosses that run's falling trip until the rail is back above the rising trip. fall_delay_us is printed separately and compared once with a hand estimate.
     - the brownout bench's project rows (pending: ``sasprim:bench:brownout``).

Findings during the build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A rail back from a 0.3 V dip within tens of microseconds lets REF_OK rise before VREF settles, so reset can be released below the falling trip.
     - medium
     - doc/supply_monitor.md claims the hold only at 1 V/ms.
     - no bench
