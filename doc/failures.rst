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
------------------------------------------------------------------------------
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
------------------------------------------------
:Seen: the first whole sign-off run gave no P1dB at ff_hot: the gain at the top level of the
  staircase (-12 dBm) was still within 0.3 dB of its -40 dBm value, so the post refused to
  give a figure (a check that can't decide fails).
:Cause: the bench, not the circuit: the mixer and IF amplifier stay linear further at
  ff_hot (1.98 V) than the staircase reached.
:Fix: the levels are -40, -24, -20, -16, -12 and -8 dBm; P1dB now reads -14.7 to -11.0 dBm
  over the corners (signoff run), and the post still fails a staircase that never
  compresses (tests/test_measure.py).
