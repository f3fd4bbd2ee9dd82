Design review: findings and where each is covered
=================================================

The plan (kept in the steering notes, outside this repository) was reviewed before design work, by
reviewers who had only the specification and the plan; findings R1 to R11 came from that
round. A second reading of the plan raised cases S1 to S3. A review of the first circuit
raised F1 to F8, a review of the revised plan (corners, layout, model) M1 to M5, a review
of the signed-off circuit G1 to G5, one of the third round's plan T1 to T5 and lesser
cases, one of the completed model's miss H1 to H4, and one of the fourth round's plan V1 to
V5. For
each: the failing case, its severity, the fix (or the reason for none), the test or run
that covers it, and its result now. Unless a row says otherwise, results come from the
sign-off run of this tree (``make signoff``: ``signoff run`` on signoff/ponquadmixer.toml
and signoff/pqm_quad_core.toml; the README names it), with the drawn core's extracted
netlist (Magic, capacitance) in every bench that holds the core and every other block as
its schematic, at the five locked corners and at 1.62 and 1.98 V where a row runs both.
"Not built yet" parts stand in signoff/pending.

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
     - P1dB -15.2 dBm at tt, -16.1 (sf_cold) to -14.3 dBm (ff_hot), limit -22; gain_low_db
       6.59 to 9.23 dB over the corners and supply ends (RL now 320 ohm, F2).
   * - R2
     - A switched branch across R1 could only add gain and moved the pole; an nfet switch
       at VG stays off from 1.62 V.
     - serious
     - R1 fixed; R2 = 6.31 R1 (6.63 for a while to centre the step, doc/failures.rst 12,
       and back when the tail's front end gave more gain, entry 40); for 0 dB a branch
       R2/5.31 across R2 through a transmission gate at the VG end, a matched always-on
       gate in series with R2 (pqm_iffb).
     - gain_step row at every corner and both supply ends.
     - 15.77 (ss_hot, 1.62 V) to 16.22 dB (ff_hot, 1.98 V), limit 14.5 to 17.5.
   * - R3
     - The Bixer's RS drop was written backwards; at RS 100 ohm the off quad's margin and
       the Gm's V_DS at ss_cold were both lost.
     - serious
     - RS 40 ohm (I RS 0.08 V), V_sw/2 above 0.3 V, V_H = VDD - 0.15 V from one shared
       LO rail; equations corrected in pqm_quad_core.
     - chain prints steer_pct and headroom_mv at every corner; function row.
     - steer_pct 6.3 (sf_cold) to 13.2 % (ff_hot, 1.62 V), target under 20 %; Gm headroom
       360 mV at worst (ss_cold, 1.62 V); the switches' least V_DS 550 mV (ff_hot, 1.98 V;
       their V_DSAT is 0.11 to 0.2 V).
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
     - 13.02 mA at tt (limit 16); the IF input pair and tail keep 236 mV or more at every
       corner and supply end (F1).
   * - R6
     - The LO buffer's input from a latch high at VDD left too little swing; the quad gates
       load a line with 0.25 to 0.7 pF.
     - serious
     - Latch loads shifted under VDD; switches at V_ov up to 0.2 V; near-sine LO of
       0.7 V or more into the real gates, about 2 mA a buffer.
     - chain prints lo_swing_v at every corner; lo_leak fails under 0.4 V pk-pk.
     - lo_swing_v 0.635 (ff_hot, 1.62 V) to 0.811 V (sf_cold, 1.98 V); 0.663 V or more in
       every ssb sample at 1.62 V.
   * - R7
     - With the CMFB inside the OTA and the probe outside it, the CM loop stayed closed:
       pm_cm_deg had no crossing.
     - serious
     - pqm_ota senses at SNP/SNN, tied to the outputs in pqm_ifamp; the stab bench breaks
       both loops with Tian's probe, DM and CM, in both ranges; a loop with no unity
       crossing fails its measure.
     - ifamp_stability and ifamp_cmfb_stability rows at every corner.
     - pm_dm 67.2 (ff_hot) to 75.3 deg (limit 60); pm_cm 101.1 to 107.1 deg (limit 45).
   * - R8
     - A dead reference at leakage "settles" to the wrong value and passed a 5 % band; the
       chain starts from .op and may land in either state.
     - serious
     - settle_us fails unless the final current lies within 25 % of the designed 25 uA;
       lo_leak starts the whole IP from a supply ramp (every node at 0 V) at every corner
       and fails unless the LO runs and both IF outputs reach their common mode.
     - bias_startup row; tests/test_measure.py::test_settle_time_fails_a_dead_trace and
       tests/test_posts.py::test_startup_post_fails_a_dead_reference; lo_leakage row.
     - 0.10 to 0.52 us over the corners (limit 5); the dead-trace tests pass (fail as they
       should); lo_leak runs at every corner.
   * - R9
     - Long windows, an 8-level staircase and a fault rerun at every corner pushed CI past
       its limit.
     - serious
     - 5 MHz tone, 200 ns windows, runs from .op, a 6-level staircase; the fault aimed at
       function_tt (one tt run); the simulator's rate measured first.
     - CI wall time and each bench's CPU time, in the README.
     - About 4 CPU minutes a simulated microsecond for the whole IP on this machine (the
       first circuit's tree runs at the same rate here); the sign-off runs in about 20 min
       on 8 cores, p1db cut to four levels to hold it (README, with each bench's time).
   * - R10
     - Pole capacitors of 20 pF an I/Q pair against the real RL par R1 put the pole near
       57 MHz.
     - moderate
     - Sized from RL par R1 (now 284 ohm): 18.7 pF across each pair (two halves with
       opposite plates), 1 pF to VSS a side.
     - pole bench (``signoff sim signoff/ponquadmixer.toml pole``).
     - Mixer pole 16.8 MHz at tt, 12.5 (ss_hot) to 22.2 MHz (ff_hot); baseband bandwidth
       11.3 MHz at tt (target near 15 MHz).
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
     - iip2_dbm is the lowest over I and Q and over both gain ranges; the low range's
       transfers come from the same sample's IF amplifiers with their range switches
       (model/blockruns.py, the load network's .ac in both ranges).
     - iip2 row (model bench, 30 samples at each of ss_cold and sf_cold).
     - Met: 41.62 dBm at worst at ss_cold and 42.46 dBm at sf_cold (sample 28 at both; CI run
       of bdee15e; limit 40); the low range is the lower one in the worst samples, by about
       1 dB (doc/failures.rst 20).
   * - S3
     - Block runs in separate decks with one seed repeat the same deviates, so RL and R1
       errors can cancel falsely, and I and Q get identical IF mismatch.
     - serious
     - Each sample's parameters come from one deck of every block in pqm_top's order; its
       switching run stops before the IF amplifiers, pqm_top's last instances, so every
       other device keeps its draw, and each sample checks that both runs read the same
       bias diodes (benches/model/blocks.spice, model/blockruns.py).
     - iip2 row; ssb row.
     - Both runs of every sample agreed on the diodes (a sample that does not fails its
       run); I and Q read different IIP2 in every sample (iip2 bench's four figures).
   * - F1
     - sf (slow nfet, fast pfet), 1.62 V, -20 C: the IF input pair kept 3 mV of
       V_DS - V_DSAT; the step read 14.02 dB and the I/Q gain spread doubled.
     - serious
     - lvt stage-1 and stage-2 pfets in pqm_ota (drains about 0.25 V higher), a 400 um
       input pair, the tail at half the density, lvt range switches in pqm_iffb
       (doc/failures.rst 8, 9, 15).
     - chain's headroom_if_mv and gain_step at every corner and supply end; ssb at sf_cold.
     - Least headroom of the IF input pair and tail 236 mV (ff_hot, 1.62 V), 276 mV at
       sf_cold, 1.62 V; step 16.03 dB at sf_cold, 1.62 V; sideband suppression 34.58 dB
       worst of 30 samples at sf_cold.
   * - F2
     - ff, 85 C, 1.62 V: conversion gain 20.98 dB, 1 dB over the limit before extraction.
     - serious
     - RL 320 ohm, R2/R1 6.63 (6.31 again since the tail: doc/failures.rst 40), the Gm
       current where the match was tuned (doc/failures.rst 10 to 12).
     - conversion_gain_high and gain_step at both supply ends of every corner; p1db row.
     - 22.75 dB at worst (ff_hot, 1.62 V; extracted core), 2.75 dB over the limit; 25.35 dB
       at best; P1dB -16.1 dBm at worst (limit -22, at least -19 asked).
   * - F3
     - The Gm's 1.5 um replica, copied 80 times: about 20 % Gm-current spread, about 1 dB of
       gain per sigma, seen by no row.
     - moderate
     - pqm_bias gives 392 uA to a replica of four of the main devices' 5 um fingers; the
       bias core at L 2 (doc/failures.rst 11).
     - gmbias bench in 30 samples (``make gm-mc``, schematic pqm_bias and pqm_gm); ssb
       prints each sample's gain_high_db (extracted core).
     - Gm current 4.1 % (ss_cold) and 3.8 % (sf_cold), 1 sigma; gain_high_db over the 60
       ssb samples: 24.38 to 24.84 dB, sigma 0.13 dB (ss_cold) and 0.12 dB (sf_cold).
   * - F4
     - The mismatch rows ran at tt; the spread is widest cold.
     - moderate
     - Locked: sideband_suppression (and iip2) run 30 samples at each of ss_cold and
       sf_cold.
     - sideband_suppression row.
     - Worst 34.48 dB (ss_cold, sample 3) and 34.58 dB (sf_cold, sample 3) of 60, limit 28;
       I/Q gain sigma 0.084 dB and phase sigma 0.81 to 0.83 deg at both.
   * - F5
     - lo_leak read the simulator's floor on the symmetric schematic.
     - moderate
     - The extracted core in lo_leak; ``make leak-mc`` at ss_cold on it.
     - lo_leakage row at every corner; ``make leak-mc`` (8 samples, ss_cold).
     - -142.9 to -130.3 dBm over the corners (extracted core, no mismatch); -141.1 to
       -134.1 dBm differential and -103.9 to -97.8 dBm common mode over 8 samples at
       ss_cold (limit -60).
   * - F6
     - The noise bench held tt's LO levels at every corner.
     - moderate
     - The deck runs pqm_lo_div2 into a copy of the core first and freezes the corner's own
       levels (doc/failures.rst 13).
     - noise bench prints nf_lo_high_v and nf_lo_low_v.
     - 1.475 / 0.823 V (ss_hot) to 1.809 / 1.078 V (ff_hot); 1.667 / 0.905 V at tt.
   * - F7
     - The LO buffers' low level spread 38 mV (1 sigma) at ss_cold: each 2 mA tail copied
       one 4 um diode.
     - minor
     - The divider's reference diode is four 4 um fingers at 98 uA (IB_LO); the tails copy
       four times the area.
     - ssb prints each sample's lo_swing_v; ``make leak-mc`` prints each line's levels.
     - lo_swing_v sigma 20 mV over 30 samples at each cold corner (0.663 V least); the low
       levels' sigma 4.8 to 6.6 mV in the 8 leak-mc samples at ss_cold.
   * - F8
     - pqm_bias cited a conventions file the project does not have; the plan's three errors
       stood as pending rows.
     - minor
     - pqm_bias states its facts without citing the plan's file; the plan is corrected and the three plan_* rows are
       off signoff/pending.
     - Review of spice/pqm_bias.spice and signoff/pending.
     - Done.
   * - M1
     - res_generic_po has no mismatch draw and no head resistance in the kit's model: RS
       hides its mismatch, and RS without its licons is off by its heads.
     - serious
     - RL, R1, R2 stay high_po; RS counts its heads (35 ohm body and two rows of 29 licons
       a head: 40 ohm at tt, up to 43 ohm at res high) and budgets its unmodelled mismatch
       by hand, 1.3 % (1 sigma), 0.05 dB of I/Q gain (spice/pqm_quad_core.spice).
     - LVS sizes (signoff/pqm_quad_core.toml); the core's row core_iq_gain_balance.
     - LVS matches 28 devices and 12 ports; core_iq_gain_balance 0.005 to 0.006 dB at tt,
       ss_cold and ff_hot (limit 0.05, extracted core, ideal quadrature LO).
   * - M2
     - A model that takes g1 with the drains held and T_conv from test currents without the
       Gm sees none of the Gm's output impedance: its gain reads 0.8 to 1.7 dB high.
     - serious
     - The switching run keeps pqm_gm biased on XP/XN, its gates quiet behind the input
       network, so every test current divides with the Gm's output impedance at the tone;
       the Gm's DC sweep runs with the drains on the core, its drain currents taken as they
       are (model/blockruns.py). Taking them as short-circuit currents counted the DC
       output conductance twice and failed the row at ff_hot (doc/failures.rst 22).
     - model_agreement at every corner (model bench against benches/ssb.sp's chain transient).
     - gain_err_db -0.38 to -0.07 dB over the five corners (CI run of bdee15e). The first
       version, with the sweep's currents taken as short-circuit currents, read 0.10 to
       1.23 dB and failed at ff_hot (doc/failures.rst 22).
   * - M3
     - Per-drain b2 with a per-sum T_cd (or the reverse) halves the IM2: a 35 dBm sample
       prints 41 and passes.
     - serious
     - Conventions stated in model/pqm_model.py and model/blockruns.py; hand-number tests
       (tests/test_model.py: a known IM2 coefficient, a b2 taken per the sum reads 6 dB
       low, the RL-mismatch case of the first circuit worked by hand, 53.1 dBm at 0.3 % and
       39.8 dBm at 1.4 %); the gating two-tone run with RL at IP shunted 2 % by a bench
       resistor (benches/iip2_check.py).
     - the model's tests; the project's own row iip2_check (tt, within 2 dB).
     - iip2_check -0.55 dB at tt (model 34.63, transistors 35.19 dBm; CI run of bdee15e);
       the model's 13 tests pass.
   * - M4
     - Three test tones at once on a 5 MHz grid put T_cd and T_dd at 10 to 20 MHz, past the
       15 MHz pole: 1.1 to 4 dB optimistic for IM2 at 5 MHz.
     - moderate
     - The switching run applies each test current alone in its own slot, at the frequency
       where the model uses it (the tone at f_LO + 5 MHz, T_cd and T_dd at the IM2's 5 MHz;
       iip2_check's tones at f_LO + 7.5 and 12.5 MHz), and reads each over a whole period of
       its frequency; the load network's .ac is taken at the same frequencies.
     - model tests (tests/test_model.py: the window's rejection of the LO and its
       sidebands, the test phasor); iip2_check.
     - iip2_check within 2 dB (above); both ranges and outputs in the record
       (``make iip2-check``, doc/datasheet.rst).
   * - M5
     - The plan had one circuit fault; the specification asks for two, one moving a figure
       of the model.
     - serious
     - tests/faults/gm_cap_to_drain.patch: pqm_gm (schematic) with its gate-source
       capacitors tied to the drains, a one-letter slip on each line. By hand (the patch's
       comment) about 5 dB of gain is lost, which takes the worst corner's 22.75 dB under the
       20 dB limit; the model's transconductor has no gate-to-drain path, so its gain and the
       chain's part.
     - signoff's faults check: model_agreement must fail.
     - Caught (CI run of bdee15e: faults 2 of 2 on the IP): with the slip the chain read
       18.81 to 20.35 dB over the corners, under 20 dB at ss_cold, ss_hot and sf_cold, and
       the model parted from it by -7.9 to -9.7 dB.

Review of the signed-off circuit and of the third round's plan
--------------------------------------------------------------

A review of the signed-off circuit (every row met, the core drawn) raised G1 to G5, and a
reading of the plan for the third round T1 to T5 with lesser findings. The rows below are
those on the IIP2 of the IF amplifier and the model, the work of this round; G3 (the clock's
duty), G4 and G5 (the netlists' and the datasheet's form) and T2 to T5 (the DC-offset loop,
power-down and CI time) concern parts not built yet, which stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result now
   * - G1
     - The chain's own IIP2 in the high range read 22.5 to 46.4 dBm in 4 mismatch samples at
       ss_cold; the model, which left out the IF amplifier's own product, read 40 dBm or
       more.
     - serious
     - The product's source found by bench-side stand-ins (the stage-1 loads' current
       offset with the input pair's curvature) and cut: compensation switched with HG, the
       input pair degenerated, stage 2 at 1.5 times the current, the switched-out branch
       parked (doc/failures.rst 23, 24). The model holds the IF amplifiers' product
       (k_if) and takes the front end's from a two-tone run (25, 27).
     - benches/ifamp_im2.sp and ifamp_im2_sus.sp (the block and its suspects); the
       project's row iip2_gate_transistors (4 samples at ss_cold); ``make iip2-check``
       (8 samples); the iip2 row.
     - ifamp_im2's high range 22.98 to 44.56 dBm before, 56.4 to 70.3 dBm after (samples 1
       to 8); the chain's own lowest 40.97 to 49.86 dBm in the gate's 4 samples
       (CI, dcd093e). The iip2 row, the model's, now misses in 4 of 60 samples (36.32 dBm
       at worst), set by the front end's own product: doc/failures.rst 29, on
       signoff/pending.
   * - G2
     - The gating iip2_check row ran at tt without mismatch, where the IF amplifier's
       product is common mode, and its 2 % shunt dwarfed RL's own mismatch: it compared
       the model with itself.
     - serious
     - The gate: the two-tone chain on each sample's own mismatch, no shunt, both ranges,
       I and Q, beside the model for the same sample (benches/iip2_check.py --gate). The
       shunted tt row stays.
     - The project's rows iip2_gate_transistors (at least 40 dBm) and iip2_gate_model
       (within 3 dB), 4 samples at ss_cold; iip2_check at tt.
     - iip2_gate_transistors 40.97 to 49.86 dBm, iip2_gate_model -1.99 to +0.66 dB (4
       samples at ss_cold); iip2_check -0.52 dB at tt (CI, dcd093e). The gate's chain on
       sample 25 (the iip2 row's worst) reads 36.19 dBm against the model's 36.32.
   * - T1
     - Switched compensation alone gives 16 to 18 dB, not the 20 to 24 dB needed; more
       load area or the switch's resistance costs the low range's margin.
     - serious
     - The levers sized together on the stab bench with the switch's resistance and
       capacitance: two branches, each with its own nulling resistor (the switch at the D1
       end in the switched one), the pair degenerated, stage 2's current raised.
     - ifamp_stability and ifamp_cmfb_stability in both ranges at every corner and both
       supply ends (stab bench); ifamp_im2 in mismatch samples.
     - pm_dm 66.56 deg and pm_cm 52.83 deg at worst over the corners (CI, dcd093e), 66.56
       and 51.24 deg over both supply ends of every corner; gain_step 16.34 to 16.48 dB;
       P1dB -16.66 dBm at worst; the noise estimate 0.05 to 0.93 dB lower at every
       corner; ifamp_im2 56.4 to 70.3 dBm (high range, samples 1 to 8).
   * - T (lesser)
     - The stab bench's ideal 25 uA bias: pqm_bias delivers more at ff_hot, where the IP's
       common-mode margin is lower.
     - minor
     - None to the circuit; README and datasheet state the bias.
     - stab bench.
     - Met, nearer 45 deg at ff_hot.
   * - T (lesser)
     - The IF amplifier's term must be taken through the chain's source impedance: an
       ideal source changes its noise gain by 0.8 dB.
     - moderate
     - The IF amplifiers' run keeps RL, R1 and the pole capacitors in the deck (the
       switches off, their DC in sinks) and pushes in the currents that the core drives in
       the front end's two-tone run.
     - The gate's model row against the chain's own figure.
     - The gate's model row within -1.99 to +0.66 dB of the chain (CI, dcd093e).
   * - T (lesser)
     - The 200-sample IIP2 record already read 39.03 dBm at worst without the IF
       amplifier's term, so the switches' area must grow for the yield.
     - serious
     - The switches at twice the gate area (W 160, 16 fingers, L 0.15), the core redrawn;
       the LO buffers at 2.94 mA with a 96 um pair to hold the swing into the larger gates
       (doc/failures.rst 28).
     - signoff/pqm_quad_core.toml (DRC, LVS, extraction, core_iq_gain_balance);
       ``make iip2-mc`` at ss_cold and sf_cold, 200 samples each.
     - Not met. The core signs off (DRC, LVS, 0.0018 to 0.0021 dB of core_iq_gain_balance;
       CI, dcd093e) and the LO swing held (0.776 V pk-pk a side at worst); but with the
       completed model ``make iip2-mc`` holds 169 of 200 samples at 40 dBm or more at
       ss_cold (worst 35.79 dBm) and 178 of 200 at sf_cold (worst 36.50 dBm), this tree;
       the front end's own product sets it (doc/failures.rst 29; signoff/pending).

Review of the completed model's miss and of the fourth round's plan
-------------------------------------------------------------------

A review of the circuit whose completed model missed the iip2 row raised H1 to H4, and a
reading of the fourth round's plan V1 to V5. Results name their runs: chain, p1db, iip2,
iip2_gate and fe_im2_sus runs of this tree while working, and the CI run the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result now
   * - H1
     - The iip2 row missed in 4 of 60 samples (36.32 dBm); the switches' offsets acted on
       the RF current and on the pseudo-differential Gm's common-mode IM2, RL's mismatch on
       the latter.
     - serious
     - pqm_gm a differential pair on a tail (coils to ST, an L 0.5 tail mirrored from
       IB_GM, the gates lifted over its reference), RS halved at twice the area, the
       switches back to W 80, the core redrawn; the front end's stand-in bench
       (benches/fe_im2_sus.py) reproduced the finding's table first (doc/failures.rst 30).
       The IF amplifier's second pass was made and not taken (doc/failures.rst 36).
     - The iip2 row (60 samples); the gate rows; fe_im2_sus at ss_cold; ``make iip2-mc``.
     - fe_im2_sus on the tree before (schematic core): a switch's 2 mV 47.2 dBm (finding:
       47.0), 4 mV 5.9 dB lower (6.1), RL 0.2 % 53.7 (52.8), a Gm gate's 2 mV 57.0 / 58.9
       dBm I / Q (56 to 57), RS 2 % 73.1 / 74.8 (71 to 73), an LO line 99.9 / 76.0 (no
       product above the floor), the mixer outputs held as the model then held them; on the
       tree of 1e00d75, the outputs free on their loads, 69.96, 61.83, 78.21, 67.58, 73.89
       and 92.14 dBm (fe_im2_sus, schematic core).
       The iip2 row met in all 60 samples, 41.86 dBm at worst (CI, 69c7437, model);
       ``make iip2-mc`` 200 of 200 at 40 dBm or more at ss_cold (worst 42.56 dBm) and at
       sf_cold (41.86 dBm), the tree of bdc56f8; the gate rows met (the README's results).
   * - H2
     - CI took 38 min 36 s and 258 CPU minutes; on 2 cores that is over CI's limit.
     - serious
     - Simulated time cut where the figures held (chain settles 60 ns, ssb a 150 ns
       least-squares window, p1db three levels, the IF run's settle 200 ns); the shorter
       tone plans read higher and were not taken (doc/failures.rst 35).
     - ``time bash .ci/run`` on a clean clone with an empty HOME.
     - 24 min 13 s on 8 cores and 160 CPU minutes (CI, 69c7437), with the model's
       front-end run freed (0.55 us) and the cuts of doc/failures.rst 41; the runs of bdc56f8
       and 4e11dec took 193 and 189 CPU minutes on a slower day of the machine (the benches
       no change touched 18 to 21 % slower than in the run of e4376cb, 160 CPU minutes); the
       README's simulation time.
   * - H3
     - pqm_quad_core said the kit's res_generic_po draws no mismatch.
     - moderate
     - The netlist states the model's draw (1.0 %, 1 sigma, for RS at w 20, l 7.3).
     - Reading; the ssb samples draw it.
     - Stated in spice/pqm_quad_core.spice.
   * - H4
     - S11 read at the frozen divider's operating point, where the tail's pair sits in
       triode.
     - moderate
     - The chain reads S11 at 880 MHz in the LO's switched state (the latch outputs held
       apart about their common mode, as the model's averaged run).
     - The chain's s11_db at every corner and supply end.
     - -29.2 to -18.1 dB over the corners at 1.62 and 1.98 V (CI, 69c7437, the chain
       bench, extracted core).
   * - V1
     - The Gm's stack had too little room for the tail (72 mV in all at ff_hot, 1.62 V).
     - serious
     - Budgeted by the chain at every corner and supply end: the tail wide (W 4000, L 0.5),
       the LO's high level at VDD (the buffers' loads from VDD), the gate lift at about
       0.41 V (doc/failures.rst 31). The chain prints headroom_tail_mv beside
       headroom_gm_mv; p1db prints both at -16 dBm.
     - The chain's headroom figures at every corner and supply end; p1db's at every corner.
     - The pair 201 mV (ss_cold, 1.62 V) and the tail 65 mV (ss_hot, 1.62 V) at worst in the
       switched state, over the corners and both supply ends; at -16 dBm the pair 108 mV
       (ss_cold) and the tail 65.6 mV (ss_hot) (CI, 69c7437, the chain and p1db benches).
       The tail's current starts with the reference from a supply ramp (lo_leak fails on a
       tail under 3 mA; bias_startup).
   * - V2
     - Settles and steps could not bring CI within 180 CPU minutes.
     - serious
     - The tone plans of the finding were tried on the row's samples and read higher (the
       10 and 15 MHz tones put a third-order product on the 5 MHz one; ssb at 10 MHz read
       up to 1.54 dB higher): not taken (doc/failures.rst 35); the shorter windows that
       held were taken.
     - ``time bash .ci/run``.
     - See H2.
   * - V3
     - iip2_check's 2 % RL shunt acts only through the Gm's common-mode product, which the
       tail removes.
     - serious
     - The stated imbalance is now a 4 mV offset on one switch's gate, set by the bench
       through the switch's delvto in both the chain and the model's runs.
     - The iip2_check row at tt.
     - Met: the chain 55.58 dBm, the model 55.69 dBm (0.11 dB; iip2_check at tt, this
       tree while working, extracted core); without the offset the chain reads 78.14 dBm, so
       the offset's product stands 22.6 dB over the chain's own floor. The model's
       front-end run now frees the mixer outputs on their loads (doc/failures.rst 37 and
       39); the gate's four samples agree within -0.06 to +0.21 dB. The CI run: the
       README's results.
   * - V4
     - The IF amplifier's low range spreads as much as the front end; both ranges must
       gain.
     - moderate
     - The second pass judged in both ranges through the chain's source: its own bench
       gained 8 to 11 dB in both, but in the chain its sensitivity to the input offset that
       the front end leaves was 5.5 dB worse and the model's IF run no longer matched the
       low range; not taken (doc/failures.rst 36).
     - ifamp_im2 (16 samples); the iip2 bench (30 samples); the gate (2 samples).
     - The gate's samples 1 and 2 at ss_cold: 41.67 and 43.58 dBm on the transistors with
       the OTA kept, 44.22 and 41.81 dBm with the pass; signoff/pending
       (ifamp_second_pass).
   * - V5
     - P1dB falls with the tail.
     - minor
     - Allowed up to 1 dB.
     - The p1db row at every corner.
     - -17.48 dBm at worst (sf_cold) against -16.66 before: 0.82 dB down (p1db at
       sf_cold and ss_cold, this tree while working). The IF output's swing sets it at the
       cold corners, where the front end's gain rose 0.55 to 0.93 dB; the feedback ratio
       went back from 6.63 to 6.31, the step's centre (doc/failures.rst 40). The CI run: the
       README's results.
The clock's duty and the LO path drawn
--------------------------------------

G3 and the third round's findings on the clock path, with the LO path drawn. Results name
their runs: the CI run the README names, and the records of the README's Datasheet section.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result now
   * - G3
     - The I/Q phase moved with the clock's duty (the divider's latches move on opposite
       edges): 3 of 10 mismatch samples at ss_cold under 28 dB at 45 %, 2 of 10 at 55 %.
     - serious
     - A duty corrector in pqm_ckbuf: two Gilbert XNOR cells read the I/Q spacing on the
       LO lines, an integrator sets an offset between the clock buffer's gates, whose input
       is low-passed so that the offset moves the edges (doc/failures.rst 42, 43). The
       clock's duty as such is not the figure: the latches and LO buffers follow the shape
       of each edge, so sensing the clock left 0.5 to 3 degrees.
     - The project's rows iq_phase_duty (ssb at 45 and 55 %, ss_cold and ff_hot) and
       lo_path_iq_phase (the drawn LO path alone); ``make duty-mc`` (16 samples at each
       duty, ss_cold, 1.62 V); ``make clock-sweep`` (three corners).
     - Met. iq_phase_duty 89.94 to 90.19 deg at ss_cold and ff_hot (CI, cfd998d);
       lo_path_iq_phase -0.019 to -0.003 deg (same run); ``make duty-mc`` 16 of 16 samples
       at 28 dB or more at each duty, worst 34.67 and 34.98 dB (the tree of cfd998d);
       ``make clock-sweep`` -0.043 to +0.167 deg over 45 to 55 % and 0.3 to 1 V at tt,
       ss_cold and ff_hot (same tree), against -4.39 to +4.56 deg before.
   * - T4
     - CI time: the third round's rows and the drawn LO path add about 6,000 CPU s.
     - serious
     - The duty rows at ss_cold and ff_hot only; the mismatch runs at 45 and 55 % and the
       clock sweep are make targets (records), not CI.
     - CI's time in the README (Simulation time).
     - Not met. The duty rows run at ss_cold and ff_hot only and the mismatch records are make
       targets, but the corrector's 23 transistors run in every whole-IP and model run: CI,
       cfd998d took 52 min 35 s and 275 CPU minutes (the README's Simulation time), over
       the 180 allowed.
   * - T (lesser)
     - The duty corrector's own sensing offset is phase error at about 0.23 degree a mV.
     - moderate
     - The detector reads the LO lines' spacing directly, 8 mV a degree in its outputs'
       mean; its switches' offsets move crossings of the AC-coupled LO (about 0.1 degree a
       mV of pair offset), its loads are w 1, l 45 (0.3 %, 0.2 degree), the integrator's
       input pair 16 um2 (1.2 mV, 0.15 degree). Every device is in the ssb samples' deck.
     - ``make duty-mc``; the sideband_suppression row (60 samples at 50 %).
     - The sideband_suppression row 34.80 dB at worst over 60 samples (CI, cfd998d), the
       I/Q phase within -1.60 to +0.76 deg over the 32 samples of ``make duty-mc``.
