ponquadmixer: datasheet
=======================

ponquadmixer is an 880 MHz quadrature downconversion front end in SKY130 at 1.8 V, for the
sub-GHz radio of a wearable health monitor. It takes a 200 ohm differential RF input to
differential I and Q baseband outputs, with two gain ranges set by one pin. One inductively
degenerated transconductor feeds both switching quads through splitting resistors (the
Bixer), which steer each side's current away from the quad in transition; a CML
divide-by-two makes the quadrature LO from a 1.76 GHz clock; resistive loads with
capacitors set a pole near 15 MHz; a two-stage fully differential IF amplifier switches
between 0 and +16 dB; a self-biased reference with its start-up feeds every block. The
switching core is drawn (layout/pqm_quad_core.py) and simulated from its extraction.

How to read the figures: each names its run and its source.

- **extracted**: the drawn core's extracted netlist (Magic, wiring capacitance, its fingers
  merged; ``make extract``) with every other block as its hand-written schematic.
- **schematic**: the blocks' schematics alone (a bench that holds no core, or a run made
  with ``--schematic``).
- **model**: model/pqm_model.py fed by block runs of the same corner and sample
  (model/blockruns.py; the drawn core extracted in them).

Corners (locked): tt (1.8 V, 27 C); ss_cold (1.62 V, -20 C, poly and MIM high); ss_hot
(1.62 V, 85 C, high); ff_hot (1.98 V, 85 C, low); sf_cold (slow nfet, fast pfet, 1.62 V,
-20 C, high). The gain rows also run at 1.62 and 1.98 V at every corner.

Unless a figure names another, it comes from the run **CI, bdee15e**: ``bash .ci/run`` on a
clean clone of commit bdee15e (2026-12-20, 8 cores), which ran ``signoff run`` on both
configurations (SIGNOFF PASS on both); its figures are in that clone's
``build/signoff/ponquadmixer/spec/values.csv`` and the run folders beside it.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level and load
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V; 13.58 mA at tt (the larger range, LO running, no RF)
   * - RFP, RFN
     - input
     - 200 ohm differential at 880 MHz (S11 -12.3 to -26.0 dB over the corners and supply ends); the
       pins sit at the Gm's gate bias (about 0.8 V, through the gate coils), so the source
       is AC-coupled (the benches use 100 pF a side)
   * - CKP, CKN
     - input
     - 1.76 GHz differential clock, AC-coupled inside (pqm_ckbuf, self-biased): 0.3 to 1 V
       pk-pk a side, from 50 ohm a side; duty 50 % (the I/Q phase moves 0.9 deg a percent
       of duty, below)
   * - HG
     - input
     - range: at VDD the high range (+16 dB of IF gain), at VSS the low range (0 dB); a
       CMOS level into an inverter and the range switches' gates, no DC current
   * - IOUTP, IOUTN, QOUTP, QOUTN
     - output
     - differential I and Q baseband, common mode about 5/9 VDD (the IF amplifier's
       common-mode feedback); rated load 20 kohm differential and 2 pF a side (the next
       stage)

Operating conditions
--------------------

Supply 1.62 to 1.98 V; temperature -20 to 85 C; RF at 880 MHz +- the channel (the
figures use a tone at f_LO + 5 MHz, 885 MHz); clock 1.76 GHz (f_LO = f_CK / 2), 0.3 to
1 V pk-pk a side, 45 to 55 % duty (at 45 and 55 % the SSB is down to 28.0 to 28.3 dB
without mismatch, below, so mismatch needs the duty nearer 50 %). Input power up to the 1 dB point (-17.35 to -14.51 dBm over the corners in the high
range).

Characteristics
---------------

Every row of the specification (signoff/ponquadmixer.limits.toml) and the project's own
row, over the five corners, both supply ends where the row runs them, and the mismatch
samples where it has them. Min and max are over all of these; typ is tt at 1.8 V (or the
median of the samples).

.. list-table::
   :header-rows: 1

   * - row (unit)
     - limit
     - min
     - typ
     - max
     - over; run; source
   * - conversion_gain_high (dB)
     - >= 20
     - 22.79 (ff_hot, 1.62 V)
     - 25.09 (tt, 1.8 V)
     - 25.92 (sf_cold, 1.98 V)
     - 5 corners x 2 supply ends (tt at 1.8 V from the chain's function_tt run); CI, bdee15e;
       extracted
   * - gain_step (dB)
     - 14.5 to 17.5
     - 15.77 (ss_hot, 1.62 V)
     - 16.18
     - 16.22 (ff_hot, 1.98 V)
     - the same runs; extracted
   * - input_p1db_high (dBm)
     - >= -22
     - -17.35 (ss_cold)
     - -15.56
     - -14.51 (ff_hot)
     - 5 corners; CI, bdee15e; extracted
   * - sideband_suppression (dB)
     - >= 28, every sample
     - 33.82 (sf_cold, sample 2)
     - 42.4 / 41.3 (means at ss_cold / sf_cold)
     - 64.17
     - 30 samples at each of ss_cold and sf_cold, 1.62 V; CI, bdee15e; extracted
   * - lo_leakage (dBm)
     - <= -60
     - -142.8 (ss_hot)
     - -133.8
     - -131.1 (ff_hot)
     - 5 corners, no mismatch; CI, bdee15e; extracted (mismatch spread below)
   * - iip2 (dBm)
     - >= 40, every sample
     - 41.62 (ss_cold, sample 28)
     - 48.9 / 49.7 (means)
     - 58.99
     - 30 samples at each of ss_cold and sf_cold, 1.62 V, the lowest of I, Q and both ranges;
       CI, bdee15e; model (see IIP2 below for the transistors' record)
   * - supply_current (mA)
     - <= 16 at tt
     - 13.35 (high range)
     - 13.58 (low range, the larger)
     - 
     - tt; CI, bdee15e; extracted
   * - noise_figure_dsb (dB), stretch
     - <= 12
     - 10.46 (ss_cold)
     - 11.24
     - 13.35 (ff_hot)
     - 5 corners; CI, bdee15e; extracted, an estimate (below); unmet at ss_hot and ff_hot
   * - function_tt, function (deg)
     - 85 to 95
     - 90.08
     - 90.08
     - 90.09 (ss_hot)
     - 5 corners x 2 supply ends and tt at 1.8 V; CI, bdee15e; extracted
   * - ifamp_stability (deg)
     - >= 60
     - 67.15 (ff_hot)
     - 70.95
     - 75.34 (ss_hot)
     - 5 corners, the worse range; CI, bdee15e; schematic (the IF amplifier alone)
   * - ifamp_cmfb_stability (deg)
     - >= 45
     - 101.1 (sf_cold)
     - 104.5
     - 107.1 (ss_hot)
     - the same; schematic
   * - bias_startup (us)
     - <= 5
     - 0.10 (ff_hot)
     - 0.33
     - 0.52 (ss_cold)
     - 5 corners, the worse of a 1 us and a 100 us ramp; CI, bdee15e; schematic (pqm_bias)
   * - model_agreement (dB)
     - -1 to 1
     - -0.38 (sf_cold)
     - -0.23
     - -0.07 (ff_hot)
     - 5 corners; CI, bdee15e; model against extracted
   * - iip2_check (dB), the project's own
     - -2 to 2
     - -0.55
     - -0.55
     - -0.55
     - tt; CI, bdee15e; model against extracted, RL at IP shunted 2 % by a bench resistor
   * - core_iq_gain_balance (dB), the drawn core's own
     - <= 0.05
     - 0.0052 (ff_hot)
     - 0.0058
     - 0.0061 (ss_cold)
     - tt, ss_cold, ff_hot; CI, bdee15e; extracted (the core alone)

The model's other figures (model bench, CI, bdee15e, no mismatch): gain in the high range
23.57 to 24.86 dB and in the low range 7.54 to 8.77 dB, step 15.78 to 16.22 dB, SSB 59.6 to
61.4 dB (I/Q gain 0.006 to 0.011 dB, phase 90.09 to 90.10 deg), IIP2 without mismatch 77.7
to 84.8 dBm (the drawing's own asymmetry).

Curves
------

Gain against input power (high range, tt, 1.8 V, extracted core; ``make pin-sweep``,
doc/pin_sweep.py, benches/pin_sweep.sp, one run a level, tree of bdee15e): 25.10 dB at
-40 dBm, -0.12 dB at -20 dBm, -1.24 dB at -15 dBm; P1dB -15.63 dBm (the weaker output, Q;
I -15.61), against -15.56 dBm from the p1db bench's four-level staircase at tt (CI,
bdee15e).

.. image:: gain_vs_pin.png

The I and Q outputs over one 5 MHz period, and the Bixer's four branch currents of the Gm's
P side over two LO periods, with the LO lines: a quad carries almost nothing at its own
crossing (tt, ``make plots`` on the tree of bdee15e, benches/bixer_plot.sp, schematic).

.. image:: iq_outputs.png
.. image:: bixer_currents.png

The drawn core (120.88 x 76.40 um, 9235 um^2; ``make plots``, layout/plot_core.py, the GDS
built from commit bdee15e's script):

.. image:: pqm_quad_core_layout.png

Baseband gain against frequency (model, no mismatch; ``make bb-gain``, doc/bb_gain.py,
benches/model_bb.py): the high range's -3 dB frequency is 10.91 MHz at tt (8.77 at ss_cold,
13.64 at ff_hot), the low range's 13.93 MHz (11.03 to 18.17); the tree of bdee15e.

.. image:: bb_gain.png

I/Q phase and gain against the clock (``make clock-sweep``, doc/clock_sweep.py,
benches/clock_sweep.sp, transistor runs at tt, extracted core, no mismatch, tree of
bdee15e). Against duty (0.6 V pk-pk a side):

===========================  =======  =======  =======  =======  =======
duty (%)                     45       47.5     50       52.5     55
I/Q phase error (deg)        -4.39    -2.15    0.08     2.32     4.56
I/Q gain, Q less I (dB)      0.031    0.020    0.007    -0.005   -0.016
SSB (dB)                     28.3     34.5     61.7     33.9     28.0
===========================  =======  =======  =======  =======  =======

The phase error follows the duty at about 0.9 deg a percent: the divider's Q latch moves on
one clock edge and its I latch on the other, so the clock's high time sets the I-to-Q
spacing. Before the LO buffers' change (385 ohm, 2 mA) it was 1.17 deg a percent and the SSB
fell to 25.7 dB at 55 %; now it holds 28 dB over 45 to 55 % without mismatch. Against
amplitude (0.3, 0.45, 0.6, 0.8 and 1.0 V pk-pk a side, 50 % duty) the phase error stays at
0.08 deg and the gain error at 0.007 dB, and the LO at the quad gates at 0.916 to 0.924 V
pk-pk: the clock buffer steers fully from 0.3 V. These runs have no
mismatch, so they cannot show how the buffer's offsets turn a small clock into skew; that
was not run.

.. image:: iq_vs_clock.png

IIP2
----

IIP2 is the model's (the specification's definition), per sample: two tones whose
difference falls at 5 MHz, the tone's output read at 5 MHz (f_LO + 5 MHz), the lowest over
the I and Q outputs and both ranges. The block runs of each sample come from one deck of
every block, so that every device has its own draw (benches/iip2_bench.py,
model/blockruns.py).

- The row (CI, bdee15e): 30 samples at each of ss_cold and sf_cold, 1.62 V, all at 40 dBm or
  more: 41.62 dBm at worst at ss_cold and 42.46 dBm at sf_cold (sample 28 at both; the Q
  output, low range), means 48.9 and 49.7 dBm.
- The record over 200 samples at ss_cold (``make iip2-mc``, doc/iip2_mc.py, the tree of
  bdee15e, the row's 30 among them with the same figures): **199 of 200 at 40 dBm or more
  (99.5 %)**; the worst 39.03 dBm (sample 115, the I output, high range), the next 41.13
  dBm; median 49.8 dBm, mean 50.1, sigma 4.6 dB; six samples under 42 dBm. Most of it is the
  switches' offsets, which move the common-mode IM2 current's share between the outputs
  (doc/failures.rst 20): the margin is thin, and the switches' area in the drawn core is
  the lever that would widen it.

.. image:: iip2_hist.png

Against the transistors:

- Gating (row iip2_check, tt): the whole chain in a two-tone transient with RL at IP
  shunted 2 % by a bench resistor, against the model with the same shunt: the model reads 34.63 dBm and the transistors 35.19 dBm (a 0.28 V tone output, a
  0.155 mV difference product): -0.55 dB, within the row's 2 dB (CI, bdee15e).
- Recorded before the model held the IF amplifiers' product (``make iip2-check`` as it then
  was, 4 samples at ss_cold, extracted core, the sample's own mismatch and no bench
  imbalance, tones of -35 dBm each at f_LO + 7.5 and 12.5 MHz, both ranges):

  ======  ======  ==========================  ==========================
  sample  output  high range: transistors /   low range: transistors /
                  model (dBm)                 model (dBm)
  ======  ======  ==========================  ==========================
  1       I       23.12 / 43.53               39.09 / 43.12
  1       Q       46.41 / 69.50               69.15 / 65.34
  2       I       32.99 / 50.37               60.12 / 58.40
  2       Q       32.09 / 75.93               50.36 / 64.74
  3       I       29.81 / 46.01               43.77 / 48.48
  3       Q       31.08 / 48.81               48.62 / 55.71
  4       I       22.48 / 57.10               45.68 / 56.15
  4       Q       22.75 / 47.80               54.90 / 47.65
  ======  ======  ==========================  ==========================

  (``make iip2-check`` on the tree of bdee15e, 2026-12-20; each pair is the same sample's
  transistors and model, with the tones' outputs read at 7.5 and 12.5 MHz on both sides.)

  In the low range the two sides are within -7 to +14 dB of each other, on difference
  products of 0.2 to 5 uV; in the high range the transistors read 16 to 44 dB under the
  model, on products of 13 to 200 uV. The mixer outputs carry the same signals in both
  ranges, and the high range's product follows the IF amplifier's output swing: it is the
  IF amplifier's own second-order product of its 7.5 and 12.5 MHz outputs, made by its
  mismatch, which the model leaves out (model/pqm_model.py: the switches' and the IF
  amplifiers' own IM2). A fit with a drift term reads the same products, so it is not the
  window's settling. A first record, before the LO buffers' change and with tones of
  -25 dBm, read the high range 3 to 4 dB lower still (19.6 to 40.2 dBm): part of the product
  rises faster than second order near the output's swing. The specification's IIP2 is the
  model's, and is met; the chain's own high-range figure is this record's, 22.5 to
  46.4 dBm, and is open on signoff/pending (doc/failures.rst 21).

- With the IF amplifiers' product in the model (the gate bench iip2_gate, benches/iip2_check.py
  --gate, the same tone plan; its rows iip2_gate_transistors and iip2_gate_model run it on
  4 samples at ss_cold, ``make iip2-check`` on 8), samples 1 and 2, transistors / model
  (dBm):

  ======  ======  ==========================  ==========================
  sample  output  high range                  low range
  ======  ======  ==========================  ==========================
  1       I       23.12 / 23.25               39.09 / 40.60
  1       Q       46.41 / 44.54               69.15 / 45.51
  2       I       32.99 / 32.95               60.12 / 52.82
  2       Q       32.09 / 33.33               50.36 / 43.16
  ======  ======  ==========================  ==========================

  The lowest of each sample, 23.12 / 23.25 and 32.09 / 32.95 dBm: 0.13 and 0.86 dB apart
  (iip2_gate_model, within 3 dB). The low range's Q output, on chain products under 1.4 uV,
  still parts by 7 to 24 dB, far above the limit on both sides.

LO leakage and its spread
-------------------------

Power at 880 MHz in the 200 ohm source at the RF pins with no EMF, the whole IP started from
a supply ramp (lo_leak bench, extracted core): -142.8 to -131.1 dBm (CI, bdee15e) over the corners without mismatch.
The drawing's own asymmetry sets these. Over 8 mismatch samples at ss_cold (``make
leak-mc``, extracted core, tree of bdee15e): -144.5 to -135.9 dBm differential (sigma
3.3 dB), -164.1 to -148.7 dBm at 1.76 GHz, and -103.2 to -97.3 dBm common mode, against
-60 dBm.

Noise figure (an estimate)
--------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every
noise figure here is an estimate, and is labelled so.

- The noise bench (benches/noise.sp, extracted core): DSB at a 1 MHz offset, high range,
  from .noise at 16 frozen LO phases with the corner's own LO levels: 11.24 dB at tt, 10.46 (ss_cold), 10.71 (sf_cold), 12.81 (ss_hot) and 13.35 dB (ff_hot)
  (CI, bdee15e) (stretch row,
  12 dB; unmet at ss_hot and ff_hot after three recorded attempts, doc/failures.rst 15).
- The model (model bench): the front end's noise at the Gm's drains (.noise with the LO
  frozen in a switched state) times its conversion, plus the loads' and IF amplifiers'
  noise at the output (.noise at 1 MHz with the switches off); the switches' and the LO's
  noise are left out, so it reads lower: 10.62 dB at tt, 10.17 to 12.47 dB over the corners (CI, bdee15e).

Crossed corners
---------------

Each block's bench and the whole chain ran once at twelve crossings beyond the locked
corners (``make crossed``, corners/crossed.toml, corners/README.md; extracted core, no
mismatch): ss at 1.98 V and at low poly; ff and fs at 1.62 V, hot and cold, with poly
high and low. Every locked limit held at every crossing (gain 22.40 dB at worst, at ff,
85 C, 1.62 V, poly high; step 15.68 to 16.33 dB; phase margins 64.2 deg differential and
100 deg common mode at least; start-up 0.43 us at most). Plan targets missed there, none a
row: the supply current 17.29 mA at ff, -20 C, 1.98 V, poly low (the specification bounds
it at tt alone, 13.02 mA); the LO path's swing on its block bench (ideal bias) 0.54 to
0.58 V at three hot low-poly crossings, 0.61 V or more in the chain; the reference at 0.78
times its design value at fs, 85 C, poly high (its start-up check allows 0.75).
