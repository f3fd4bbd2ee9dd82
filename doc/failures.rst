Design failures met, with their cause and fix
=============================================

Each entry is a design that failed a check, the cause found, and what was changed. Figures
are schematic simulations (ngspice through ``signoff sim``) unless an entry says otherwise.

1. Input match and front-end gain of the first Gm
-------------------------------------------------
:Seen: first cut of ``pqm_gm`` with a 1.56 pF gate-source MIM (C_t about 1.5 pF as planned),
  Lg 15 nH, Ls 6 nH: Z_in = 198 - j91 ohm at 880 MHz (S11 -13 dB); after retuning the coils
  the front end gave 5.1 dB, 2.3 dB under the plan's 7.4 dB (ideal-LO development deck).
:Cause: the effective gate capacitance seen at the input (C_gs with the Miller part of C_gd
  and the degeneration) is not the plain sum of C_gs and C_ex, so the plan's coil values
  did not resonate; and the front-end gain at match is about omega_T / (2 omega R_s), so a
  larger C_t costs gain directly.
:Fix: C_ex 1.25 pF (25 x 25 um), Lg 22 nH, Ls 5.4 nH from an input-match sweep: S11 -27 dB
  and 6.8 dB front end at tt (``make sim``).

2. Constant-gm reference outside the start-up band
--------------------------------------------------
:Seen: a plain beta multiplier (two nfet_01v8 of equal threshold, K = 8, generic poly)
  delivered 0.74 times its tt current at ss_cold and 1.34 times at ff_hot.
:Cause: the corners move the poly resistor and the mobility together; the spread (1.8) is
  wider than the 1.67 that the start-up check's +-25 % window around the designed 25 uA
  allows (design-review R8), however the tt value is centred.
:Fix: the same loop with the second device an nfet_01v8_lvt: the resistor then carries
  about the threshold step over R, nearly flat in temperature; 0.80 to 1.22 times over the
  corners (``signoff sim ... startup``). The reference is no longer constant-gm; the
  architecture's "constant-gm" is replaced by this threshold-difference reference.

3. I/Q gain error from the LO buffers' own level shifts and narrow IF resistors
-------------------------------------------------------------------------------
:Seen: the first whole chain gave an I/Q gain error of 0.40 dB (1 sigma) over 4 mismatch
  samples at 1.62 V, and a worst sideband suppression of 29.4 dB (``signoff sim ... ssb
  --samples 4``): 30 samples would not all hold 28 dB.
:Cause: (a) each LO buffer hung its loads from its own level-shift resistor (generic poly
  2 x 3 um, about 5 % mismatch), so the high level V_H of the I lines and of the Q lines
  differed by several mV; in the Bixer the I/Q split of each Gm side's current follows
  V_H(I) - V_H(Q) at about 4.7 % per 10 mV (RS plus 1/gm of a switch is about 107 ohm).
  (b) The IF feedback resistors were 1 um wide, with heads 12 % of R1, giving about 1 %
  mismatch each (a front-end-only run with an ideal IF stand-in showed (a) alone).
:Fix: one level-shift resistor in ``pqm_lo_div2`` feeds both buffers, so the I and Q lines
  share one high level; R1, R2 and R2b are 5.73 um wide (heads 2.4 % of R1). After: 0.10 dB
  (1 sigma) and a worst of 37.1 dB over 6 samples.

4. IF amplifier input pair in triode at ss_cold
-----------------------------------------------
:Seen: with an lvt input pair the high-range gain step read 12.1 dB at ss_cold.
:Cause: the pfet loads' V_SG (about 1.07 V at L 0.35) leaves the stage-1 drains near
  0.94 V while the pair's sources follow VG up to 1.6 V: the low-threshold pair ran out of
  V_DS.
:Fix: nfet_01v8 input pair (higher threshold, sources lower), pfet loads at L 0.18.

5. IF amplifier could latch at power-up in the low range
--------------------------------------------------------
:Seen: the case raised by the second review (doc/design_review.rst, case S1): at ss_cold,
  1.62 V and HG low, with the outputs starting at 0 V, a CMFB that acts through the input
  stage sees its pair off and the feedback turns positive.
:Cause: the common-mode loop's sign depends on the input pair conducting.
:Fix: the CMFB acts on the output stage's sinks alone: with the outputs low the sense side
  is off, the sinks carry nothing, and the feedback resistors pull the outputs up. The
  ``ifamp`` block bench and the ``lo_leak`` bench (supply ramp, HG low, every node from
  0 V) fail unless both IF outputs reach their common mode.

6. IF gain step moved with the corner
-------------------------------------
:Seen: 15.67 dB at tt against 15.09 dB at ss_cold in the first IF amplifier.
:Cause: the 1 um wide resistors' heads were 12 % of R1 and a smaller share of R2; heads and
  bodies move differently over the corners, so the ratio moved.
:Fix: the 5.73 um resistors of entry 3 (heads 2.4 % and 0.4 %); the whole chain now gives
  15.19 dB at ss_cold and 15.75 dB at tt. The rest of the ss_cold shift is the
  transmission gates' resistance and the OTA's loop gain.

7. P1dB staircase that never compressed at ff_hot
-------------------------------------------------
:Seen: the first whole sign-off run gave no P1dB at ff_hot: the gain at the top level of the
  staircase (-12 dBm) was still within 0.3 dB of its -40 dBm value, so the post refused to
  give a figure (a check that can't decide fails).
:Cause: the bench, not the circuit: the mixer and IF amplifier stay linear further at
  ff_hot (1.98 V) than the staircase reached.
:Fix: the levels are -40, -24, -20, -16, -12 and -8 dBm; P1dB now reads -14.7 to -11.0 dBm
  over the corners (signoff run), and the post still fails a staircase that never
  compresses (tests/test_measure.py).

8. IF amplifier's input pair out of V_DS at slow nfet, fast pfet and cold (F1)
------------------------------------------------------------------------------
:Seen: the first review's case F1: at sf, 1.62 V, -20 C the input pair kept 3 mV of
  V_DS - V_DSAT in the chain (85 mV at ss_cold), the high range lost 1.2 dB and the gain step
  read 14.02 dB (limit 14.5). With RL at 320 ohm (entry 9) the ifamp block bench still read
  108 mV at sf_cold, 1.62 V, high range (``signoff sim ... ifamp --corner sf_cold --at
  vdd=1.62``).
:Cause: the stage-1 drains sit at VDD - V_SG of the pfet loads, about 0.61 V at 1.62 V and
  -20 C with pfet_01v8 (threshold magnitude near 1 V cold), while the pair's sources follow the high
  range's VG (1.2 V) down to 0.44 V: 0.18 V of V_DS was left. The CMFB's error pair also ran
  into triode there and left the output common mode 63 mV low.
:Fix: stage-1 loads (and the stage-2 pfets they mirror into) are pfet_01v8_lvt at L 0.5
  (V_SG 0.55 V at tt, 0.77 V at sf_cold), which lifts the drains by about 0.25 V; a wider
  input pair (W 200) for a lower V_GS and less flicker; the tail at half the current density
  for its own headroom at the low range's VG near 1.05 V; a larger cross-coupled pair to win
  back the stage-1 gain the lvt loads' conductance costs; lvt CMFB diodes and mirror with a
  wider error pair; Miller 4.6 pF with a 0.96 kohm nulling resistor. The ifamp bench then
  reads at least 216 mV for the pair and the tail at every corner, both supply ends and both
  ranges, pm_dm 67 deg and pm_cm 96 deg or more.

9. Range switches nearly off at the low range's VG (found while fixing F1)
--------------------------------------------------------------------------
:Seen: with RL at 320 ohm the low range's VG fell to about 1.06 V at 1.62 V, -20 C; the
  always-on gate in series with R2 (pfet_01v8) read 7 kohm there in the low range, and the
  gain step fell to 13.35 dB at sf_cold (ifamp block bench).
:Cause: pfet_01v8's threshold magnitude is about 1.06 V cold, so a gate at VSS with its source at VG near
  1.06 V has no overdrive; the nfet half of the gate is at its weakest at 1.62 V too.
:Fix: the four range-switch pfets are pfet_01v8_lvt at L 0.35 (W 24 and 126, the same 4 : 21
  conductance ratio as before), 0.21 to 0.51 kohm over the corners.

10. Conversion gain 1 dB over its limit at fast, hot and 1.62 V (F2)
--------------------------------------------------------------------
:Seen: the first review's case F2: ff, 85 C, 1.62 V gave 20.98 dB of high-range gain (the
  chain at that supply end, schematic), and the locked limits now run the gain rows at both
  supply ends of every corner.
:Cause: low poly (RL), the lowest supply and the weakest LO together; the front end had
  only the plan's 3.4 dB for corners, the 5 MHz tone and extraction.
:Fix: RL 320 ohm (RL par R1 from 227 to 284 ohm, +1.9 dB, pole capacitors scaled to
  18.7 pF), and the feedback ratio R2/R1 from 6.31 to 6.63, which centres the gain step
  (entry 12). The Gm current was also set where the input match was tuned (entry 11).

11. Gm current set by a narrow replica, and its spread (F3)
-----------------------------------------------------------
:Seen: the first review's case F3: the Gm's replica diode (W 1.5, L 0.15, 25 uA) was
  copied 80 times into each side; the Gm current varied about 20 % between samples. A
  gmbias bench (pqm_bias into pqm_gm, drains held at 1.2 V) then showed the first circuit's
  Gm at 5.4 mA at tt, not the 4 mA the ratio gives: the single narrow finger reads strong.
  A replica at the ratio's density (W 24 at 392 uA) gave 3.8 mA, and the input match fell to
  -17 dB (it had been tuned at 5.4 mA) and the gain by about 1 dB.
:Cause: a small, narrow replica: its area sets the spread, and its narrow-width threshold
  shift set the current away from the designed ratio.
:Fix: pqm_bias gives 392 uA to IB_GM, into a replica of four of the main devices' 5 um
  fingers (each side copies it 6 times at the same finger current): 5.15 mA at tt, S11
  -25.7 dB at tt. pqm_bias's core went from L 1 to L 2 at the same W/L (its own spread 4.6 %
  to 2.2 %). The Gm current now spreads 4.1 % (ss_cold) and 3.8 % (sf_cold), 1 sigma over 30
  samples (gmbias bench); 12 um at 196 uA had given 5.6 %.

12. IF gain step 0.2 to 0.5 dB under its 16 dB target
-----------------------------------------------------
:Seen: with the lvt OTA (entry 8) the step read 15.49 to 15.81 dB over the corners and
  supply ends (the chain, extracted core).
:Cause: the larger Miller capacitor that the low range's phase margin needed lowers the
  OTA's loop gain at 5 MHz, and the feedback ratio R2/R1 = 6.31 gave exactly 16 dB only
  with an ideal amplifier.
:Fix: R2 = 6.63 R1 (+16.4 dB by the ratio), R2b recomputed so that R2 par R2b is R1 again;
  the step is then centred near 16 dB and the high range gains 0.4 dB of margin.

13. The noise estimate used typical LO levels at every corner (F6)
------------------------------------------------------------------
:Seen: the first review's case F6: the noise bench held the LO at 0.92 to 1.66 V at every
  corner (nf_lo_high_v 1.66 V at 1.62 V).
:Cause: the frozen LO levels were deck defaults from a tt run.
:Fix: the deck first runs pqm_lo_div2 from the bench clock into a copy of the core for
  30 ns and sets the frozen levels from it; it prints them (nf_lo_high_v, nf_lo_low_v) at
  every corner.

14. The extracted core simulated 1.7 times slower
-------------------------------------------------
:Seen: with the drawn core in the benches, the supply bench at tt took 155 s against 91 s
  on the schematic (two runs side by side).
:Cause: Magic extracts each gate finger as its own transistor (64 switch fingers) and keeps
  the shorted dummies: 100 devices where the schematic has 28.
:Fix: ``make extract`` merges the fingers of each transistor into one multi-finger device
  and drops the shorted dummies (layout/merge_fingers.py, tested in
  tests/test_merge_fingers.py); the configurations name that netlist as the core's
  extraction, and signoff checks that it matches the schematic and holds Magic's
  capacitance (642.6 fF).

15. The stretch noise row misses 12 dB at the hot corners: three recorded attempts
----------------------------------------------------------------------------------
The DSB noise figure is a stretch row (printed, gating nothing), an estimate from .noise at
16 frozen LO phases (benches/noise.sp). The first circuit read 13.4 to 16.3 dB over its four
corners, about 70 % of it from the IF amplifier. Each attempt below was run with the noise
bench on the extracted core (``signoff sim signoff/ponquadmixer.toml noise``).

:Attempt 1: RL 320 ohm (entry 10) and the lvt-loaded OTA with a 200 um input pair (entry 8):
  12.53 dB at tt; 11.75 to 14.5 dB over the five corners (the sign-off run before entry 12's
  ratio change). At tt the IF amplifier was 58 % of the output noise, the switches' flicker
  27 %.
:Attempt 2: the OTA's input pair widened to 400 um (half its flicker power), nothing else:
  11.96 dB at tt, but the differential loop's phase margin fell to 59.5 deg at ff_hot and
  58.5 deg at ff, 85 C, 1.62 V (stab bench), under the 60 deg of ifamp_stability. Not kept.
:Attempt 3: the 400 um pair with the Miller capacitors raised from 4.6 to 5.6 pF: phase
  margin 67.2 deg or more at every corner (66.0 deg at ff, 85 C, 1.62 V), the gain step
  15.8 to 16.2 dB, and 11.96 dB at tt, 11.19 (ss_cold), 11.28 (sf_cold), 13.54 (ss_hot) and
  14.01 dB (ff_hot). Kept.
:Cause of what is left: at the hot corners the switches' flicker rises to 40 % of the output
  noise (ff_hot) and the IF amplifier stays near half of it; the front end's gain is lowest
  there (low poly, fast devices). The levers left are a quieter IF input stage (about ten
  times the gate area for 3 nV/rtHz) and larger switches, both beyond the noise row's worth
  as a stretch.
:Status: unmet at ss_hot and ff_hot; the best figures stand on signoff/pending.

16. make extract failed in the first clean-clone CI run
-------------------------------------------------------
:Seen: ``bash .ci/run`` on a clean clone of the first commit with the drawn core stopped at
  ``make extract``: "extracted of pqm_quad_core: there is no file
  build/extracted/pqm_quad_core_merged.spice". The working tree had passed, because that
  file was already there.
:Cause: the core's configuration named the merged netlist as its extraction, and
  ``signoff extract`` refuses a configuration whose extraction is missing, though the
  merged file is made from that very extraction.
:Fix: the configuration names the merged netlist through a variable (``extracted =
  "$merged"``), and ``make extract`` runs Magic's extraction with ``-D merged=``, which takes
  the key away. The next clean-clone CI run passed (README, Simulation time).

17. Two block benches kept the old bias stand-ins
-------------------------------------------------
:Seen: after IB_LO went from 25 to 98 uA (design-review F7), the lo_div2 block bench read an
  LO swing of 5 mV at tt: its ideal 25 uA stand-in starved the divider's new 16 um diode. The
  pole bench ended IB_LO in a 30 kohm resistor, which the new current drove to 2.9 V.
:Cause: both benches stand in for pqm_bias with values written for the first circuit's
  currents; no row reads either bench, so the sign-off run did not show it.
:Fix: lo_div2 feeds 98 uA, and the pole bench ends IB_LO in a copy of the divider's diode;
  lo_div2 then reads 0.737 V of LO swing and 0.0002 deg of quadrature error at tt.

18. The model's first LO-averaged operating point starved the Gm
----------------------------------------------------------------
:Seen: the model's first block runs held the four LO lines at the mean of their levels
  (every switch half on), as an LO-averaged operating point. At tt the Gm's drains sat at
  0.50 V and it ran 1.75 mA a side; g1 read 10.8 mS and the model's gain 22.9 dB against the
  chain's 24.6 dB.
:Cause: with both switches of a pair half on, each carries a quarter of the side current at
  the LO's mean gate level, about 0.37 V under the high level; the source nodes, and with
  them the Gm's drains, sit about 0.25 V lower than between the LO's crossings, where the
  chain's drains spend most of the period, and the Gm leaves saturation.
:Fix: the averaged run freezes the LO in one of its switched states (the divider's latch
  outputs held 0.4 V apart about their own common mode, benches/model/avg.sp). A Gilbert
  quad then carries each side's current to one output, so the outputs carry their LO-average
  and the drains sit at their level between crossings (0.75 V, 2.06 mA a side at tt). The
  model bench then read the gain 0.54 dB above the chain at tt.

19. A frozen switched state coupled the Q outputs into the I output
-------------------------------------------------------------------
:Seen: in the switched state of entry 18, the transfer from a current into QP to the I
  output was 7.7 % of that from IP; the model's I and Q gains differed by 0.38 dB, where the
  chain's differ by 0.006 dB.
:Cause: a current into a Q output reaches the X nodes through the conducting Q switch and
  comes out of the I output through the conducting I switch, a static path. With the LO
  running, the two commutations are in quadrature and the path averages out.
:Fix: the load network's transfers (M) are taken with the four LO lines pulled low (every
  switch off) and the switches' DC replaced by ideal sinks of the same current at each
  output, so the IF amplifiers keep their operating point (the outputs read the switched
  state's 1.45964 V to the last digit at tt). The coupling fell to 0.02 %, the I and Q gains
  to 0.008 dB apart. What this leaves out, the core's output conductance against the
  outputs' swing (about 3 % of RL's conductance, some 0.3 dB), is named in the model.

20. IIP2 met its limit with little margin, then missed it by one sample
-----------------------------------------------------------------------
:Seen: the iip2 bench over the row's 60 samples: 40.20 dBm at worst at ss_cold (sample 28,
  the Q output, low range) and 41.28 dBm at sf_cold (sample 28 again), against 40 dBm. Once
  the Gm's sweep was mended (entry 22), the same sample read 39.84 dBm at ss_cold: the row
  missed in one sample of 60.
:Cause: the block runs put most of it on the switches: for the common-mode test, the
  core's short-circuit output currents at IP and IN differ by 0.2 to 0.5 % (for the
  differential part, 2 to 4 times what RL's 0.12 % mismatch gives through the loads). A
  switch's threshold offset shifts its pair's crossing in time, so the common-mode current's
  share between the two outputs moves from one half by about delta_Vt / (pi A_LO), A_LO the
  LO's differential amplitude: 2 mV against 0.74 V gives about 0.1 % a pair. The low range
  adds the feedback resistors' conversion (S2), about 1 dB in the worst samples.
:Attempt 1: the LO buffers' loads from 385 to 455 ohm (about 18 % more swing), at ss_cold on
  the row's first 12 samples: every sample 0.4 to 0.7 dB higher.
:Attempt 2: their tails from 2 to 2.4 mA, the same samples: 0.4 to 0.7 dB higher.
:Attempt 3: R1 and R2b of pqm_iffb at twice the width and length (four times the area, the
  same values), for the low range's conversion: the row's first 28 samples at ss_cold, worst
  40.47 dBm (sample 28), 0.6 dB up. Not kept: it gains less than attempts 1 and 2, and the
  feedback network's new parasitics at the OTA's inputs would need the stability rows again.
:Fix: attempts 1 and 2 together (pqm_lobuf: 455 ohm loads, 2.4 mA tails, 0.8 mA more from
  the supply): the same 28 samples at ss_cold read 41.62 dBm at worst (sample 28), 1.8 dB
  up; in the CI run of bdee15e the row's 60 samples read 41.62 dBm at worst at ss_cold and
  42.46 dBm at sf_cold (sample 28 at both). The lever with more weight is the
  switches' area in the drawn core (twice the gate area, about 3 dB), which means redrawing
  and re-extracting the core. ``make iip2-mc`` (200 samples at ss_cold, the tree of
  bdee15e): 199 of 200 at 40 dBm or more, the worst 39.03 dBm (sample 115, outside the row's
  30), median 49.8 dBm.
:Since: the model gained the IF amplifiers' product and took the front end's from a two-tone
  run (entries 25, 27), and with it the row misses in 4 of 60 samples; entry 29.

21. The chain's own IIP2 in the high range is set by a product the model leaves out
-----------------------------------------------------------------------------------
:Seen: ``make iip2-check`` (benches/iip2_check.py --record: 4 mismatch samples at ss_cold,
  extracted core, no bench imbalance, two tones of -35 dBm at f_LO + 7.5 and 12.5 MHz, tree
  of bdee15e): the transistors read the high range's IIP2 at 22.5 to 46.4 dBm, 16 to 44 dB
  under the model's figure for the same sample; in the low range the two sides are within
  -7 to +14 dB, on products of 0.2 to 5 uV. A first record, before the LO buffers' change
  (entry 20), read the high range at 23.3 to 44.9 dBm with -35 dBm tones and 19.6 to
  40.2 dBm with -25 dBm tones, and the low range's I output within 3 dB of the model.
:Cause: the mixer outputs carry the same signals in both ranges (R1 to the IF amplifier's
  virtual ground), and the high range's product follows the IF amplifier's output swing
  (0.15 V a tone at -35 dBm, 0.47 V at -25 dBm): the IF amplifier's own second-order product
  of its two baseband tones, made by its mismatch, which the model leaves out
  (model/pqm_model.py). It rose by 6 to 11 dB for 10 dB of input, not 20, so part of it is of
  higher order near the output's swing. A fit with a drift term reads the same products, so
  it is not the window's settling. The iip2 row is the model's figure, as the specification
  defines it, and is met.
:Fix: the IF amplifier's product found and cut (entry 23), the model given its term (entry 25)
  and the front end's product from a two-tone run (entry 27); the gate bench (iip2_gate,
  benches/iip2_check.py --gate) holds the chain's own IIP2 on each sample's mismatch
  beside the model's.
:Status: closed by entries 23 to 27: in the gate's 4 samples at ss_cold the chain's own
  lowest reads 40.97 to 49.86 dBm, and the model's lowest is within -1.99 to +0.66 dB of it
  (``signoff sim ... iip2_gate --corner ss_cold --samples 4``, the tree of this entry).

22. The model read the gain 1.23 dB high at ff_hot
--------------------------------------------------
:Seen: the first sign-off run with the model: gain_err_db 0.55 (tt), 0.17 (ss_cold), 0.10
  (ss_hot), 1.23 (ff_hot) and 0.44 dB (sf_cold); model_agreement failed at ff_hot, and so
  the second circuit fault, planted on that row, could catch nothing.
:Cause: the Gm's DC sweep took its currents as short-circuit currents, the drain current
  less the DC g_ds times the drain's move, on the reasoning that the switching run's test
  currents already divide with the Gm's output conductance (design-review M2). That
  correction was 0.66, 0.50, 0.45, 1.09 and 0.72 dB at the five corners, each close to the
  error; at the tone the Gm's output impedance is far higher than 1/g_ds (Ls degenerates
  it), so the test currents divide much less than the DC conductance says, and the DC
  conductance was counted a second time.
:Fix: the sweep's currents are the drain currents with the drains on the core, as the
  architecture has them (model/blockruns.py, gm_coefficients); the gain then reads -0.35 to
  +0.14 dB against the chain by the same runs, and -0.38 to -0.07 dB in the CI run of
  bdee15e, with the LO buffers of entry 20.

23. The IF amplifier's own second-order product: its source, and the fix
------------------------------------------------------------------------
:Seen: the IF amplifier alone at its real source and load (benches/ifamp_im2.sp: RL, the
  pole capacitor, 1 mA sinks; two baseband tones at 7.5 and 12.5 MHz of about 31 mV at the
  mixer node, what two -35 dBm tones give), 8 mismatch samples at ss_cold: the equivalent
  IIP2 referred to the chain read 22.98 to 44.56 dBm in the high range and 47.8 to
  64.6 dBm in the low range, as the chain's own record (entry 21).
:Cause: runs at ss_cold without mismatch, each suspect's mismatch stood in for by a bench
  source (benches/ifamp_im2_sus.sp; high range): 1.4 mV in series with one input, 59.4 dBm;
  7 uA into one stage-1 drain (the loads' current offset, the same output offset), 24.5 dBm;
  5 uA into one output, 58.3 dBm; 10 mV between the sense pins, 85.2 dBm. Each product was
  linear in its offset (twice the offset, 6 dB). The stage-1 current offset forces the input
  pair's two currents apart, and the pair's curvature at that point makes the product;
  the pair's own offset is a source in series with the input, which the loop puts back at
  balance. The Miller capacitor sized for the low range left the high range a loop gain of
  1.5 to 2.5 at the tones.
:Fix: pqm_ota's Miller compensation in two branches, 1.2 pF with 3.3 kohm always, 3.5 pF with
  1.5 kohm switched in for the low range by a pfet at the D1 end (gate on HG; the high range
  crosses at 46 to 66 MHz); the input pair degenerated by about 96 ohm; stage 2 at 1.5
  times the current for the second pole. The same stand-ins then read 70.4, 50.5, 75.8
  and 102.7 dBm, and ifamp_im2 56.4 to 70.3 dBm (high) over samples 1 to 8, 49.3 dBm at
  worst over 16 samples of another draw. Phase margins: 66.5 deg differential and
  51.2 deg common mode at worst over every corner and supply end.
:Not taken: a further pass on the same bench (the stage-1 loads at L 1.5 and W 480, the
  cross-coupled pair removed, stage 2 at L 0.5 from the loads' gate voltage, the sinks at
  L 1, about 4 kohm in the CMFB error pair's sources) raised the worst of 16 samples from
  49.3 to 56.3 dBm and lowered the output noise by 0.14 dB; splitting a sample's mismatch
  device by device showed the cross-coupled pair (5 um^2) giving almost half of the loads'
  offset. It left the output common mode 53 mV under its target at ss_hot and the
  common-mode margin at 52.4 deg, and by then the front end's product set the chain's IIP2
  (entry 27), so it was not merged.
:On the way: a fit over 4001 points (both ends of the window) leaked the 0.2 V tones into
  the 5 MHz bin, a false 41 uV product (36 dBm without mismatch); the window is 4000 points.
  Both branches with the old nulling resistor left the low range 47 deg at tt; each branch
  has its own. A 22 um fixed capacitor left the high range 61.1 deg at ff_hot (24 um now); a
  longer fixed-branch resistor (l 10.5) took the common-mode margin to 41 deg at ss_hot,
  1.98 V (l 9 now); degeneration of 144 and 229 ohm cost 0.68 and 1.1 dB of output noise
  at ss_cold for no more IIP2 (96 ohm now).

24. A switched-out compensation branch floated and rectified the output's swing
-------------------------------------------------------------------------------
:Seen: with entry 23's OTA, the model's IF amplifiers' run read the Q output's product in
  the high range at 150 to 180 uV in every one of 8 samples at ss_cold (26 to 30 dBm), the
  I output's at 2 to 15 uV; without mismatch it stayed at 182 uV (I: 0.5 uV), and it
  followed the Q nets when the two amplifiers' connections were swapped.
:Cause: in the high range the switched branch's node between its resistor and the pfet
  switch (YSP, YSN) has no DC path but leakage. The run's tones start with a step (their
  phases at time zero), which left charge on that node near the switch's drain-to-well
  diode, and the diode then rectified the output's swing coupled through the 3.5 pF. The
  I tones started nearer zero and the block bench's at zero, so neither showed it; in
  silicon, junction leakage drifts the node the same way while the high range is held.
:Fix: two minimum nfets (XPK1, XPK2, gate on HG) park the node on its own output in the high
  range: the branch then carries no current and the node has a DC level. Over the same 8
  samples the Q output's k_if in the high range then read 3.6e-5 to 6.0e-4 /V (4.0e-3 to
  6.2e-3 /V before); the phase margins moved by under 0.2 deg.

25. The model's tones at 7.5 and 12.5 MHz read over a period and a half
-----------------------------------------------------------------------
:Seen: the first IIP2 gate with the IF amplifiers' term read the model 9 to 18 dB under the
  transistors.
:Cause: the conversion tests read at 7.5 and 12.5 MHz took a 200 ns window, a period and a
  half, which let the outputs' DC current into their short-circuit currents J as common mode
  (1.4 to 3.2 times the differential part); the IF amplifier turns common mode at its
  inputs into a differential product.
:Fix: each test's window holds whole periods of its output (400 ns at 7.5 and 12.5 MHz;
  tests/test_model.py checks it).

26. Products read before the IF amplifiers had settled
------------------------------------------------------
:Seen: in the IF amplifiers' run of one sample at ss_cold, windows that start at 100, 300
  and 500 ns read the low range's I product at 0.79, 0.068 and 0.067 uV, the Q at 1.91,
  0.68 and 0.68 uV.
:Cause: 100 ns from the operating point is too short for the amplifiers' loops; the tail of
  their settling falls partly into the 5 MHz bin.
:Fix: the IF amplifiers' run and the gate's chain transient settle 300 ns before the high
  range's window and 200 ns after the range switch before the low range's.

27. The front end's product from the Gm's DC sweep was 5 to 15 dB too small
---------------------------------------------------------------------------
:Seen: once the IF amplifier's product was cut (entries 23, 24), the gate read the model's
  lowest IIP2 5.03 dB under and 6.38 dB over the transistors' in 3 of 4 samples at ss_cold.
  In sample 1 the chain read 45.13, 40.97, 45.61 and 44.84 dBm (I high, I low, Q high, Q
  low); the model's front end alone, from the DC sweep, 57.02, 48.77, 50.48 and 49.36 dBm,
  its IF amplifiers' term alone 64.1, 71.2, 63.2 and 61.1 dBm.
:Cause: the quasi-static form (b2 and c2 from the DC sweep, carried by T_cd and T_dd)
  holds no RF in the core. A run of the front end with two RF tones from the source, the
  mixer outputs held, read the core's differential product current at 6.86 nA (I), 0.37 %
  of the common-mode product current beside it, where the baseband common-mode test turns
  0.12 % of its current into a differential one; the same two tones as
  ideal currents at the Gm's drains (no Gm product) still gave 3.92 nA (I) and all of the
  2.43 nA (Q): the switches' own second-order response to the RF current, which the
  quasi-static form leaves out, is as large as the Gm's common-mode product converted.
  The held outputs' swing, stood in for by tone voltages on the holds, gave under 0.1 uV.
:Fix: the model takes the front end's product from that two-tone run (model/blockruns.py,
  front_end_run: J at 12.5, 7.5 and 5 MHz through M), and drives the IF amplifiers' run with
  the same tones; IIP2 from the tones' geometric mean against the sum of the two products.
  In sample 1 it reads 43.38, 40.22, 44.54 and 43.25 dBm against the chain's 45.13, 40.97,
  45.61 and 44.84; the gate's model row then reads -1.99 to +0.66 dB over its 4 samples. The
  quasi-static figure is still printed by the gate, for the record.
:Status: ``make iip2-check`` (8 samples at ss_cold, this tree) holds the model's lowest
  within 3 dB of the chain's in 7 samples; in sample 6 the model reads 3.84 dB lower (47.12
  against 50.96 dBm, on the safe side). Open, on signoff/pending (iip2_model_record).

28. The core redrawn at twice the switch area
---------------------------------------------
:Seen: with the switches at W 160 (16 fingers), Magic's DRC found 56 LU.2 errors (the rows,
  now 38 um wide, more than 15 um from a tap); the first LO-buffer resize (2.94 mA tails,
  371 ohm loads, the old 40 um pair) dropped the LO swing at ff_hot, 1.62 V, to 0.680 V
  against 0.724 V before; 395 ohm loads then read 0.908 V at ss_cold against 0.927 V.
:Cause: the tap ring alone is too far from the middle of the wider rows. At 1.62 V the
  buffer pair's on side sits near triode and pulls its source to about 0.44 V, so the off
  side leaks about 0.3 mA with the latch's 0.37 V swing; at ss_cold the swing is current
  times resistance and the line's settling.
:Fix: a p-tap bar across the channel, joined to the ring; the buffers' pair at 96 um, their
  tails 2.94 mA into 455 ohm, the shared rail resistor at 15.5 ohm (0.09 V under the
  supply). The LO swing then reads at or above its earlier value at every corner run.

29. IIP2 under 40 dBm in 4 of the row's 60 samples, on the transistors too
--------------------------------------------------------------------------
:Seen: the sign-off run of this tree's design with the completed model (entries 25 to 27):
  the iip2 row reads 36.32 dBm at worst (ss_cold, sample 25, the Q output), 39.50 and
  39.94 dBm in two more samples at ss_cold and 37.78 dBm at sf_cold (sample 25 again);
  53.26 dBm at best. The chain's own two-tone transient on sample 25 at ss_cold (the gate's
  deck on that sample's draw) reads 36.19 dBm in the high range and 36.89 dBm in the low
  (Q output), against the model's 36.32 and 36.48: the circuit misses, not the model.
:Cause: the front end's own product on the Q side, the same in both ranges (the magnitude of k_fe 1.45e-3
  /V in the high range, against 5e-5 to 9e-4 /V in the other samples); the IF amplifier's
  term is a twentieth of it there. In the sample examined by parts (entry 27) the switches'
  own second-order response to the RF current gave all of the Q side's differential
  product and half of the I side's, the rest the Gm's common-mode product that the
  switches' offsets turn differential.
:Attempts: the LO buffers' loads and then their tails (entry 20, attempts 1 and 2, both
  kept, +1.8 dB); R1 and R2b at four times the area (entry 20, attempt 3, +0.6 dB, not
  kept); the switches at twice the gate area with the LO buffers resized to hold the swing
  (entry 28: with the quasi-static model, the worst of 8 samples at ss_cold from 45.32 to
  50.55 dBm; kept); a steeper LO, tried on sample 25 alone (the buffers' loads at 350 ohm
  and their tails at 3.8 mA, the same swing, 1.7 mA more from the supply, in a copy of the
  front end's two-tone run): the Q output's front-end IIP2 from 36.66 to 37.74 dBm, 1.1 dB,
  over the supply budget for too little (not kept). In that sample the Q LO lines sit
  11.4 mV apart on average over the window (the I lines 6.8 mV); the LO buffers' load
  resistors at four times the area (the same run) brought it to 9.0 mV and left the Q
  output's IIP2 at 36.25 dBm, so the LO lines' offset does not set it; the Q switches'
  own offsets against the RF current are what is left, not yet shown device by device.
:Record: ``make iip2-mc`` on this tree, 200 samples at each cold corner: 169 of 200 at
  40 dBm or more at ss_cold (84.5 %; worst 35.79 dBm, sample 41; median 43.95, sigma
  4.06 dB) and 178 of 200 at sf_cold (89.0 %; worst 36.50 dBm, sample 41; median 44.52).
  The low range's outputs are the lowest in 22 of the 31 samples under 40 dBm at ss_cold.
  Every sample at 40 dBm would need the front end's product about 8 dB smaller (46 dBm at
  3 sigma: 52 dBm mean): more than any lever tried gives.
:Status: on signoff/pending with its best figure (spec:iip2 and iip2_yield).

30. The front end's own IIP2: the stand-ins, and the tail, RS and the switches
------------------------------------------------------------------------------
:Seen: the front end's stand-in bench (benches/fe_im2_sus.py: the model's front-end
  two-tone run at ss_cold without mismatch, schematic core, the IF amplifiers' product left
  out; each stand-in's own product read as its run's product less the no-stand-in run's)
  on the tree of 6d64a60: an offset of 2 mV on one switch's gate gave 47.2 dBm at the
  affected output (4 mV: 41.3 dBm, 5.9 dB lower), RL 0.2 % low 53.7 dBm, 2 mV on one Gm
  gate 57.0 and 58.9 dBm (I, Q), RS 2 % high 73.1 and 74.8 dBm, 10 mV on one LO line 99.9
  and 76.0 dBm; the circuit's own floor 68.8 (I) and 58.5 dBm (Q).
:Cause: the switches' offsets act on the RF current and on the pseudo-differential Gm's
  common-mode IM2 current, which its coils to VSS left undegenerated; RL's mismatch acts on
  the latter alone.
:Fix: pqm_gm a differential pair on a tail (the coils to ST; an L 0.5 tail mirrored from
  IB_GM, the gates lifted over its reference), RS halved at twice the area (w 20, l 7.3),
  the switches back to W 80. The same bench on the circuit of CI, e4376cb (schematic core):
  the switch's 2 mV 64.8 dBm (+17.6 dB), 4 mV 60.4 dBm, RL 0.2 % 90.5 dBm, the Gm's 2 mV
  73.7 dBm, RS 2 % 73.1 dBm, the LO line 87.4 dBm; the floor 76.3 (I) and 80.3 dBm (Q). The iip2 bench's 30 samples at
  ss_cold read the front end alone at 48.06 dBm at worst (median 56.3), against 36.3 dBm
  before.

31. No room for the tail at 1.62 V
----------------------------------
:Seen: the chain at 1.62 V, schematic core. The first tail (W 2000, L 0.5, gates lifted
  0.16 V over its reference) sat in triode at every corner (its node 0.06 to 0.10 V, the
  Gm's current 12 to 20 % low); lifted 0.33 V, the tail kept 30 and 47 mV of V_DS - V_DSAT
  at ss_hot and ff_hot, the pair 57 mV at ff_hot.
:Cause: the drains' room (the LO's high level less the switches' V_GS and I RS) is shared
  by the pair and the tail; lifting the gates only moves it between them, and the tail's
  V_DSAT (about 0.11 V) is largest at the hot corners.
:Fix: the tail at W 4000 (V_DSAT about 0.09 V), the LO buffers' loads hung from VDD (the
  LO's high level 0.09 V nearer the supply), the lift at about 0.41 V. The chain at both
  supply ends of every corner: the pair 116 mV and more, the tail 60.6 mV and more (ss_hot,
  1.62 V); at -16 dBm (the p1db bench) the pair 113 mV (ss_cold) and the tail 61 mV (ss_hot)
  and more.

32. The supply over 16 mA with the tail
---------------------------------------
:Seen: the supply bench at tt: 16.54 mA with the first tail at 5.2 mA, against 15.21 mA
  (schematic) on the tree before.
:Cause: the old Gm's mirror ran its L 0.15 pair at the drains' running level (0.62 V at tt):
  1.9 mA a side in the chain, not the 2.6 mA that the gmbias bench reads with the drains at
  1.2 V. The tail holds its current whatever the drains do.
:Fix: the tail at 5.0 mA (its reference's ratio 14.3) and the LO buffers' tails from 2.94 to
  2.45 mA with the switches' lighter gate load: 15.40 mA at tt. The high-range gain at
  ff_hot, 1.62 V, reads 24.21 dB (extracted core), 0.55 dB over the tree before.

33. lo_leak measured the leakage with the Gm off
------------------------------------------------
:Seen: with a check of the Gm's tail current added to lo_leak (the whole IP from a supply
  ramp), the tail read 0.01 to 0.02 mA at the end of the 350 ns run at every corner.
:Cause: the bench's RF sources are AC-coupled by 100 pF a side, and the Gm's gates reach
  their bias through 21 kohm: a 2.1 us time constant to charge the coupling capacitors, so
  the pair stayed off through the run, as it had on every earlier tree (the leak was read
  with the Gm's pair off).
:Fix: the bench's RF sources sit at the gates' DC level, read from an operating point of
  the same deck at the full supply first (as a DC-coupled driver would); the post fails on
  a tail under 3 mA. The datasheet states the gates' settling with an AC-coupled source.

34. The IF amplifiers' run left out the running core's DC offset
----------------------------------------------------------------
:Seen: iip2_check restated with a 4 mV offset on one switch's gate, at tt: the transistors
  54.78 dBm, the model 78.59 dBm (23.8 dB over); without the offset 70.92 against 94.37 dBm.
  The chain's I output sat 12.1 mV off at the IF output in the high range with the offset;
  the model's IF run's mixer outputs 0.35 mV apart.
:Cause: the IF amplifiers' run sits in M's state, its sinks at half a side's current each:
  the DC offset that a switch's offset leaves at the mixer outputs with the LO running is not
  there, and the IF amplifier's product depends on its input's offset.
:Fix: the IF run's sinks are set so that, at the holds' level, each mixer output takes what
  the running core gave it in the front end's run (model/blockruns.py, im2_control); its
  output then sits 7.9 mV off. The model read 63.67 dBm against the chain's 53.41 dBm
  (10.3 dB over; entry 36).

35. Shorter tone plans that read higher
---------------------------------------
:Seen: for CI's time, tones at f_LO + 10 and 15 MHz (a 200 ns period) read the iip2 row's
  samples 1, 2 and 25 at ss_cold 10 to 18 dB low; the ssb bench at f_LO + 10 MHz in a 100 ns
  window after 60 ns read samples 17 and 30 1.54 and 0.78 dB higher than at 5 MHz.
:Cause: with f2 = 1.5 f1 the third-order product 2 f1 - f2 falls on the difference
  product; at 10 MHz the settle leaves about 0.15 degree of phase, and the pole's I/Q
  mismatch weighs more.
:Fix: none taken for either: IIP2 keeps f_LO + 7.5 and 12.5 MHz in 400 ns windows (the IF
  amplifiers' settle cut from 300 to 200 ns, within 0.1 dB in three samples); ssb keeps
  5 MHz with a 150 ns least-squares window after 100 ns (no sample of the row's 30 more
  than 0.19 dB higher). A test guards the tone plan against third-order products on the
  tones or the product.
:Then: the closing CI run of the same figures took 186 CPU minutes and 30 min 20 s, against
  165 and 25 min 6 s the run before: the machine's time for the same runs moved by 15 %
  (the gate's samples 232 to 259 s, then 393 to 402 s). The gate and iip2_check dropped the
  model's switching run, whose tests only gave the quasi-static form for the record (about
  a third of each sample's time), and the planted model fault moved to a row of the
  model's agreement at tt alone (one run where it reran five).

36. The IF amplifier's second pass: better on its bench, not in the chain
-------------------------------------------------------------------------
:Seen: the pass on pqm_ota (stage-1 loads lvt at L 2, 1120 um fixed on a 56 kohm lag with
  160 um on the CM sense; the cross-coupled pair removed; stage 2 sized from the loads' gate,
  its sinks at L 0.5; half of the CMFB tail from a replica of stage 2, a range trim on HG;
  the stage-1 drains' CM coupled onto part of the tail through 0.2 pF and 200 kohm) raised
  ifamp_im2's worst of 16 samples at ss_cold from 49.4 to 60.2 dBm (high range) and from 52.4
  to 60.9 dBm (low), held the output CM within -6 to +8 mV of its target and the margins at
  63.7 deg (differential) and 54.7 deg (CM) at worst. In the chain, on the front end before
  the tail, the iip2 row's high-range k_if fell in magnitude by 0.9 dB RMS only and its largest rose;
  with the tail, the gate's transistors read 44.22 and 41.81 dBm (samples 1 and 2, the low
  range the lowest), and the model's IF run read the low range 12 to 29 dB higher than the
  chain.
:Cause: the block bench drives pure differential tones with no DC at the inputs; in the chain
  the front end leaves a DC offset there, and the pass made the product's sensitivity to an
  input offset 5.5 dB worse (1.4 mV: 64.9 against 70.4 dBm), stage 1 having lost the
  cross-coupled pair's cancellation. What the IF run misses of the low range with this OTA
  was not found; its lag (1.2 us) and CM coupling (about 0.1 us) are slower than the IF run's
  200 ns settle, which may be it (not shown).
:Fix: not taken: pqm_ota stays as before. With it and the tail the gate's samples 1 and 2
  read 41.67 and 43.58 dBm on the transistors and the model within -0.04 and +0.35 dB.

37. iip2_check restated on a switch's offset: the model 14 dB over the chain at tt
----------------------------------------------------------------------------------
:Seen: at tt, 4 mV on the gate of the I quad's switch from SIP to IP (the largest offset the
  restatement allows): the chain 54.78 dBm, the model 68.75 dBm; without the offset the chain
  70.92 dBm and the model 94.37 dBm. The offset's product stands 16 dB over the chain's own
  floor, not the 20 dB aimed at. On mismatch samples at ss_cold the gate's model agrees
  within 0.4 dB (entry 36).
:Cause: the model holds the mixer outputs for the front end's run. In the chain they swing,
  with a common-mode part: in the Bixer each quad's share of a side's current follows the
  other quad's LO, so each quad's common-mode current carries the other channel's baseband
  (the IF run's mixer nodes: 3.5 mV of common mode beside 27 mV differential a tone). Any
  even-order term at the outputs (the switches' output conductance, their threshold against
  V_DS at L 0.15) turns common mode times differential into a differential product, with no
  mismatch at all: the chain's floor. A front-end run with the holds swinging as the IF
  run's mixer nodes do read the product 40 times larger (47.1 dBm, 7 dB under the chain), so
  the held run reads it too small and a swinging one too large; neither is yet right.
:Status: fixed by entry 39.

38. The core redrawn at W 80 with RS at w 20
--------------------------------------------
:Seen: the first extraction of the redrawn core failed LVS: three res_generic_po against
  four, SIN joined to SQN. netgen, read directly, warned 'Token "$" is not a parameter'
  for each word of the netlist's inline comments.
:Cause: SIN's source stub put its via stack on its riser where SQN's metal-3 source line
  crosses that riser; netgen does not take "$" as a comment, skips those words and keeps the
  sizes before them.
:Fix: each source stub runs in a band nearer the centre than the source lines, joined to
  its head by metal 2 over the body's end; the comments keep no "=" (LVS matched, sizes
  paired). The p-tap bar across the channel went with the narrower rows (every
  n-diffusion within 13.6 um of the ring).
:On the way: ngspice's control language read ``$dev.msky130...`` as one variable name and
  compares no strings in ``if``: the chain's headroom loops write ``{$dev}`` and one loop a
  group.

39. The chain's floor read 7 dB low after a 100 ns settle; the model's outputs set free
---------------------------------------------------------------------------------------
:Seen: with the front end's run's outputs free, read after 30 ns as before, the 4 mV case
  read 15 dBm. Read over windows after 30 to 400 ns of one 0.8 us run (the model, extracted
  core, tt, -30 dBm tones), the front end's product settled only after 150 ns: 15.4, 40.0, 55.6, 56.6 and 56.70 dBm
  after 30, 60, 100, 120 and 150 ns, 56.70 after 400 ns; without the offset 69.7 dBm after
  100 ns and 77.3 after 150. The chain's iip2_check deck read after 100 ns: its own floor,
  70.92 dBm there, is 78.14 dBm after 150 ns and 78.02 to 78.18 dBm in later windows, and
  the 4 mV case 54.78 against 55.58.
:Cause: the tones start at time zero, and their baseband outputs ring the outputs' 15 MHz
  pole (10.6 ns): the ring's tail in the window is a few uV, the size of the product that a
  floor of 78 dBm makes. Held outputs have no pole to ring, and settled in 30 ns.
:Fix: the model's front-end run frees its outputs on the pole capacitors and a linear
  stand-in of the IF amplifiers' inputs (R1 into a virtual ground, R2 to the output's common
  mode) and takes the Norton currents J = Z^-1 V through M; it reads after 150 ns, and so
  does the check's chain deck. With the 4 mV offset the chain reads 55.58 dBm and the model
  55.69 (0.11 dB); without it 78.14 and 77.90 dBm, so the offset's product stands 22.6 dB
  over the chain's floor. The gate's four samples at ss_cold agree within -0.06 to +0.21 dB
  (sample 4 was -5.02 dB). The real IF amplifiers in the front-end run read the product
  0.25 dB higher than the stand-in but doubled the run's time a point.
:On the way: a front-end run with a largest step of 40 or 60 ps instead of 25 ps read the
  4 mV case 1.6 dB higher and 5.5 dB lower: the step stays.

40. P1dB down 1.25 dB with the tail
-----------------------------------
:Seen: the CI run of e4376cb read P1dB at -17.91 dBm at worst (sf_cold), against -16.66 dBm
  (ss_cold) on the tree before the tail: 1.25 dB down, more than the 1 dB allowed.
:Cause: the front end's gain rose 0.55 to 0.93 dB at 1.62 V (RS halved, the tail's pair),
  and at the cold corners the IF outputs' swing sets the 1 dB point: at -16 dBm the outputs
  would swing 1.76 V peak differential at 1.62 V.
:Fix: the feedback ratio back from 6.63 to 6.31 (R2 15.57 kohm, R2b 2.91 kohm), the step's
  centre (16.0 dB by the ratio). CI, 69c7437: P1dB -17.48 dBm at worst (sf_cold), 0.82 dB
  under the tree before the tail; the gain 23.83 dB at worst (ff_hot, 1.62 V), 0.17 dB over
  that tree's; the step 15.97 to 16.11 dB; the differential phase margin 65.78 deg at worst
  (tt), 0.78 deg under the run of e4376cb.

41. CI over its CPU budget
--------------------------
:Seen: the clean-clone run of bdc56f8 took 28 min 36 s on 8 cores and 193 CPU minutes, over
  the 180 allowed, every row met.
:Cause: mostly the machine: the benches this work left alone (chain, ssb, p1db, noise,
  model, lo_leak, supply) took 6887 s against 5767 s in the run of e4376cb, 19 % longer.
  The front end's run of 550 ns against 430 ns added about 4 % to the iip2 bench beyond that.
:Fix: the averaged run leaves out the Gm's DC sweep where no switching run follows (iip2,
  iip2_check, the gate, fe_im2_sus: only the gain reads g1; the sweep was 4.4 of its 6.6 s),
  and the gate's high range settles 200 ns, not 300 (within -0.15 to +0.03 dB of 300 ns on
  the 8 samples of make iip2-check). The run of 4e11dec with these: 28 min 32 s and 189 CPU
  minutes, the untouched benches slower still. Then the chain's windows went to three
  quarters of a period (the gains within 0.012 dB of whole periods, the I/Q phase within
  0.12 deg) and the model bench's switching run to its conversion test alone: the run of
  69c7437 took 24 min 13 s and 160 CPU minutes, with p1db, which no change touched, at
  521 s against 822 s.

42. Duty correction sensed at the clock: up to 3 degrees left at the far corners
-------------------------------------------------------------------------------
:Seen: the LO path alone (lo_div2 deck, 45 and 55 % duty) read the I/Q spacing 7.6 degrees
  off at ss_cold without correction. First cuts sensed the clock's duty and corrected it
  with an offset between the clock buffer's gates, the input low-passed so that the offset
  could move the edges: (a) the mean of the buffer's outputs, as planned; (b) the mean of a
  small limiter on the buffer's outputs. Closed, (b) left the spacing up to 3.1 degrees off
  (over 1 degree in 20) in 60 runs of the LO path alone (schematic, 0.34 pF a line; a
  working copy of the lo_div2 deck while working, the tree of d314e9e with pqm_ckbuf's
  drafts; five corners, both supply ends, 45 and 55 %, 0.3, 0.6 and 1 V pk-pk of clock; sf_cold at 1.62 V and 1 V the worst, where its
  integrator also ran out of headroom). Open-loop runs with the offset swept put the spacing, where each sensor
  reads zero, 0.5 to 2.1 degrees off for (a) and 0.4 to 1.3 degrees for (c), the mean of the
  latches' own data-pair source nodes; even the buffer outputs' zero-crossing duty held at
  exactly 50 % left 1.8 degrees at ss_cold and 4.5 at ff_hot with 0.3 V of clock.
:Cause: the I/Q spacing is not the clock's crossing duty alone. With an offset the two
  halves of the clock have edges of different shapes, and each latch's switching, and each
  LO buffer's, follows the shape of its own edge: at ff_hot and 55 % the latches' outputs
  gave 0.42 of the 0.87 degrees left on the LO lines. A sensor ahead of them cannot see it.
:Fix: the corrector reads the I/Q spacing itself, on the LO lines, with two Gilbert XNOR
  cells (I below Q and Q below I, AC-coupled, so each line carries the same load and the
  cell's own lower-to-upper delay cancels). Closed, the 60 runs read the spacing within
  0.49 degree at worst after 160 ns (ff_hot, 1.62 V, 0.3 V of clock), within 0.1 degree at
  0.6 V of clock after 100 ns; with 1 V of clock at ff_hot and 1.62 V it still moves after
  100 ns (0.60 degree, 0.41 at 160 ns).
:On the way: a max detector on the LO lines (source-coupled pairs) nulled within 0.2 degree
  of the LO's fundamental phase in open-loop runs, but gave 2.5 mV a degree into a low common
  mode that only a pfet-input integrator could take, about 1 degree of offset, and its
  integrator's finite gain left 1.4 to 3.9 degrees. The first XNOR cells on DC-coupled gates
  started every run with the integrator at a rail (the LO lines are still at the operating
  point), and a correction as wide as the clock stopped it at ff_hot, 1.62 V, 0.3 V (the LO
  swing fell to 10 mV): the AC-coupled gates start the loop balanced, and the correction's
  range was held near the smallest clock at the buffer's gates (0.18 V; then halved, 44).

43. The drawn detector read 0.56 to 0.85 degree off quadrature
--------------------------------------------------------------
:Seen: the first drawing of the LO path with the duty corrector passed DRC and LVS, but the
  lo_path bench (the extracted LO path into the extracted core's gates, clock at 50 %) read
  the I/Q phase -0.68 degree at tt, -0.56 at ss_cold and -0.85 at ff_hot, against -0.03 for
  the schematic; the row allows 0.3.
:Cause: the loop drives the I/Q spacing to the detector's null, so the detector's own wiring
  sets it. Its P and N gate nodes were wired unequally (7.5 against 8.8 fF on the lower
  gates, 16.3 against 18.3 fF on the upper), which moves each AC coupling's phase lead, and
  the second XNOR cell was drawn with I+ where cell A's image had Q-, so the two cells'
  asymmetries added instead of cancelling.
:Fix: cell B drawn as cell A turned half a turn, I+ drawn as Q+; each gate pair on its own
  bus between grounded lines; the LO lines tapped with the same metal for all eight coupling
  capacitors. P and N now within 0.05 to 1.5 % (9.39 / 9.40 fF lower, 12.3 / 12.1 fF upper)
  and the lo_path row reads -0.018 (tt), -0.003 (ss_cold) and -0.029 degree (ff_hot).

44. The corrector stopped a 0.3 V clock in 2 of 8 mismatch samples
------------------------------------------------------------------
:Seen: the ssb bench with the clock at 0.3 V pk-pk a side, 8 mismatch samples at ss_cold,
  1.62 V (both blocks drawn): samples 3 and 5 read 0.52 and 0.31 dB of sideband
  suppression, the LO at the quad gates 10 and 12 mV pk-pk: the divider had stopped. With
  1 V of clock the same samples read 38.4 and 39.8 dB.
:Cause: at the operating point the LO lines are still and the detector's AC-coupled gates sit
  at their bias, so only the integrator's own offset drives it, to one end; the correction's
  range, 98 uA x 1.84 kohm = 0.18 V between the buffer's gates, was as large as a 0.3 V
  clock there (0.17 V), so a sample whose offset chose the wrong end started with the clock
  buffer held still. With the LO lines still, the detector cannot pull it back.
:Fix: one unit in each of the correction pair's tails (24.5 uA): the range is 0.09 V, about
  half the smallest clock at the gates, so the clock runs whatever end the loop starts at,
  and the detector then pulls the loop in. The same 8 samples at 0.3 V read 37.2 to 58.1 dB
  (ssb, ss_cold, 1.62 V, the tree of cfd998d while working), and 45 and 55 % at 0.6 V stay
  corrected within the smaller range (the lo_div2 bench, extracted: -0.13 to +0.17 degree
  over the five corners and both supply ends, the same tree).

45. CI over its budget with the duty corrector and the drawn LO path
--------------------------------------------------------------------
:Seen: the clean-clone run of cfd998d took 52 min 35 s on 8 cores and 275 CPU minutes,
  every row met, against 24 min 13 s and 160 CPU minutes for 69c7437; the budget is 30
  minutes and 180 CPU minutes. Two records shared the machine for its first 40 minutes.
:Cause: the corrector's 23 transistors run in every whole-IP run and every block run of the
  model, on top of the LO path's 24. Side by side on this machine, the model's front-end
  two-tone run took 27 s with the LO path of 69c7437, 43 s with the corrector (schematic) and
  47 s extracted; a chain run 73 s and 83 s (extracted). Neither the detector's coupling
  network nor the extraction's small capacitors (199 under 0.3 fF dropped: no gain) set it;
  the transistors' evaluation does (matrix load 31 s against 23 s, the same 35,500 time
  points). Clock edges of 100 ps instead of 40 ps saved 6 % of the time points.
:Fix: not found yet. The tone plans that would halve the model's windows read higher before
  (35); the next levers are fewer transistors in the corrector (one tail for the correction
  pair, resistor tails) and the block runs' lengths. Recorded in the README (Simulation
  time) and in signoff/pending (ci_time).

46. The model's runs read as different draws in 11 of 60 iip2 samples
--------------------------------------------------------------------
:Seen: the clean-clone run of ecaa236 (the corrector in, the LO path extracted): the iip2
  bench gave no value in 11 of 60 samples and the gate in 1 of 4: "the averaged run and the
  front end's two-tone run drew differently", the bias diodes 10 uV to 0.67 mV apart against
  a 1 uV tolerance.
:Cause: the two runs start differently (the two-tone run's divider from .ic with its outputs
  free, the averaged run's latches from their balance), and the duty corrector's loop settles
  to a different point in each first operating point; the draws themselves are the same
  (same devices, same order).
:Fix: those two runs compared within 1 mV (model/blockruns.py). CI, cfd998d: the iip2 row in
  all 60 samples and the gate in all 4.
