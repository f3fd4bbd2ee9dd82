Design review: findings and where each is covered
=================================================

The plan (architecture.md in the steering notes) was reviewed before design work, by
reviewers who had only the specification and the plan; findings R1 to R11 came from that
round. A second reading of the plan raised cases S1 to S3. For each: the failing case, its
severity, the fix (or the reason for none), the test or run that covers it, and its result
now. Results are schematic simulations (``signoff run signoff/ponquadmixer.toml`` at the
four corners, or ``signoff sim`` where the row says so); "not built yet" parts stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result now
   * - R1
     - The front end at the plan's first values gave 13 to 15 dB, so -22 dBm needed more
       output swing than 1.62 V allows (P1dB near -26 dBm).
     - serious
     - Front end near 7 dB (effective gate reactance about 150 ohm, RL 250 ohm, R1
       2.5 kohm); chain about 22.5 dB in the high range.
     - p1db row at every corner; chain prints gain_low_db (the front end, IF at 0 dB).
     - P1dB -13.1 dBm at tt, -14.7 (ss_cold) to -11.0 dBm (ff_hot); gain_low_db 5.97 to
       7.53 dB over the corners.
   * - R2
     - A switched branch across R1 could only add gain and moved the pole; an nfet switch
       at VG stays off from 1.62 V.
     - serious
     - R1 fixed; R2 = 6.31 R1; for 0 dB a branch R2/5.31 across R2 through a transmission
       gate at the VG end, a matched always-on gate in series with R2 (pqm_iffb).
     - gain_step row at every corner.
     - 15.19 (ss_cold) to 15.86 dB (ff_hot), limit 14.5 to 17.5.
   * - R3
     - The Bixer's RS drop was written backwards; at RS 100 ohm the off quad's margin and
       the Gm's V_DS at ss_cold were both lost.
     - serious
     - RS 40 ohm (I RS 0.08 V), V_sw/2 above 0.3 V, V_H = VDD - 0.15 V from one shared
       LO rail; equations corrected in pqm_quad_core.
     - chain prints steer_pct and headroom_mv at every corner; function row.
     - steer_pct 8.6 (tt) to 12.0 % (ff_hot), target under 20 %; Gm headroom 345 mV and
       switch headroom 505 mV at their worst corners.
   * - R4
     - With square LO one I and one Q gate are high between crossings, so the window
       coefficient is about 0.78, not 0.9.
     - serious
     - Budget a1 from the core's run; the description corrected.
     - README plot of the four branch currents (doc/bixer_currents.png);
       model_agreement row.
     - Plot made (``make plots``); the model is not built yet (pending).
   * - R5
     - The IF feedback DC through RL dropped the switches' V_DS at ff_hot and VG below
       1.0 V at ss corners, and broke the current budget.
     - serious
     - R1 2.5 kohm (about 0.1 mA a side in the low range); output common mode 5/9 VDD;
       an nfet input pair that works at high VG.
     - supply row (both ranges); chain headroom_mv at every corner.
     - 12.87 mA at tt (limit 16); least headroom 85 mV (IF input pair, ss_cold, high
       range), positive at every corner.
   * - R6
     - The LO buffer's input from a latch high at VDD left too little swing; the quad gates
       load a line with 0.25 to 0.7 pF.
     - serious
     - Latch loads shifted under VDD; switches at V_ov up to 0.2 V; near-sine LO of
       0.7 V or more into the real gates, about 2 mA a buffer.
     - chain prints lo_swing_v at every corner; lo_leak fails under 0.4 V pk-pk.
     - lo_swing_v 0.698 (ss_hot) to 0.765 V (tt, ff_hot).
   * - R7
     - With the CMFB inside the OTA and the probe outside it, the CM loop stayed closed:
       pm_cm_deg had no crossing.
     - serious
     - pqm_ota senses at SNP/SNN, tied to the outputs in pqm_ifamp; the stab bench breaks
       both loops with Tian's probe, DM and CM, in both ranges; a loop with no unity
       crossing fails its measure.
     - ifamp_stability and ifamp_cmfb_stability rows at every corner.
     - pm_dm 73.5 to 80.6 deg (limit 60); pm_cm 95.0 to 97.8 deg (limit 45).
   * - R8
     - A dead reference at leakage "settles" to the wrong value and passed a 5 % band; the
       chain starts from .op and may land in either state.
     - serious
     - settle_us fails unless the final current lies within 25 % of the designed 25 uA;
       lo_leak starts the whole IP from a supply ramp (every node at 0 V) at every corner
       and fails unless the LO runs and both IF outputs reach their common mode.
     - bias_startup row; tests/test_measure.py::test_settle_time_fails_a_dead_trace and
       tests/test_posts.py::test_startup_post_fails_a_dead_reference; lo_leakage row.
     - 0 to 0.032 us over the corners (limit 5); the dead-trace tests pass (fail as they
       should); lo_leak runs at every corner.
   * - R9
     - Long windows, an 8-level staircase and a fault rerun at every corner pushed CI past
       its limit.
     - serious
     - 5 MHz tone, 200 ns windows, runs from .op, a 6-level staircase; the fault aimed at
       function_tt (one tt run); the simulator's rate measured first.
     - CI wall time and each bench's CPU time, in the README.
     - About 2 CPU minutes a simulated microsecond for the whole IP; the whole sign-off
       run in 6 min 7 s on 8 cores, 38 CPU minutes (README, with each bench's time).
   * - R10
     - Pole capacitors of 20 pF an I/Q pair against the real RL par R1 put the pole near
       57 MHz.
     - moderate
     - 23.4 pF across each pair (two halves with opposite plates), 1 pF to VSS a side.
     - pole bench (``signoff sim signoff/ponquadmixer.toml pole``).
     - Mixer pole 16.1 MHz, baseband bandwidth 12.9 MHz at tt (target near 15 MHz).
   * - R11
     - A fit that starts at the HG edge reads the new range 0.4 to 0.5 dB off.
     - moderate
     - 100 ns discarded after the HG edge.
     - gain_step row (chain: windows 100 to 300 and 400 to 600 ns, HG edge at 300 ns).
     - As R2.
   * - S1
     - At ss_cold, 1.62 V, HG low, the IF outputs starting at 0 V leave VG near V_mix/2
       and the input pair off; a CMFB that needs the pair turns positive and latches the
       outputs low. Every row still passed.
     - serious
     - The CMFB acts on the output sinks alone, so it raises the outputs with the input
       pair off (pqm_ota); the lo_leak ramp runs with HG low and fails unless both IF
       output common modes reach 5/9 VDD within 0.15 V.
     - lo_leakage row (its start check) at every corner; benches/ifamp.sp start-up check
       at ss_cold and tt.
     - The outputs reach their common mode at every corner (fixed).
   * - S2
     - IIP2 had no stated gain range; the low range is the worse one (R2/R1 mismatch
       converts common-mode IM2 with weight m/(1+k)).
     - serious
     - iip2_dbm is to be the lowest over I and Q and over both gain ranges, with the range
       switches' mismatch included.
     - iip2 row (model bench).
     - Not built yet: the rule is in the iip2 row's pending reason.
   * - S3
     - Block runs in separate decks with one seed repeat the same deviates, so RL and R1
       errors can cancel falsely, and I and Q get identical IF mismatch.
     - serious
     - Each sample's mismatch parameters come from one deck holding the core and both IF
       amplifiers (the ssb bench already draws every device of the IP in one deck).
     - iip2 row (model bench); ssb row.
     - Not built yet for iip2 (pending, with the rule); the ssb bench draws from one deck.
