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

The circuit of this page has the duty corrector and the drawn LO path; the run **CI,
cfd998d** (``bash .ci/run`` on a clean clone of cfd998d, 2026-12-21, 8 cores, all three
configurations SIGNOFF PASS) read it: conversion gain 23.81 to 26.71 dB, step 15.97 to
16.11 dB, P1dB -17.61 to -14.50 dBm, sideband suppression 34.80 dB at worst (60 samples),
IIP2 40.80 dBm at worst (model, 60 samples), LO leakage -122.8 dBm at worst (no mismatch),
supply 15.48 mA, the I/Q phase with 45 and 55 % duty 89.94 to 90.19 deg, the DSB noise
estimate 10.53 to 13.07 dB. The tables below that name no run are still those of the run
before, on the circuit before the corrector:

Unless a figure names another, it comes from the run **CI, 69c7437**: ``bash .ci/run`` on a
clean clone of commit 69c7437 (2026-12-21, 8 cores), which ran ``signoff run`` on both
configurations, each ending SIGNOFF PASS; its figures are in that clone's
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
     - 1.62 to 1.98 V; 15.38 mA at tt (the larger range, LO running, no RF)
   * - RFP, RFN
     - input
     - 200 ohm differential at 880 MHz (S11 -18.1 to -29.2 dB over the corners and supply ends, in
       the LO's switched state); the
       pins sit at the Gm's gate bias (about 0.8 V, through the gate coils), so the source
       is AC-coupled (the benches use 100 pF a side)
   * - CKP, CKN
     - input
     - 1.76 GHz differential clock, AC-coupled inside (pqm_ckbuf, self-biased, with its
       duty corrector), from 50 ohm a side: 0.3 to 1 V pk-pk a side at 50 % duty, and 45 to
       55 % duty at 0.6 V pk-pk a side, each run with mismatch (Curves, below)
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
figures use a tone at f_LO + 5 MHz, 885 MHz); clock 1.76 GHz (f_LO = f_CK / 2): 0.3 to 1 V
pk-pk a side at 50 % duty, and 45 to 55 % duty at 0.6 V pk-pk a side. These are the clock
conditions that were run with mismatch (Curves, below); without mismatch the drawn LO path
alone (the lo_div2 bench, 0.25 pF a line) held its I/Q spacing within -0.13 to +0.17 degree
with 45 and 55 % duty at 0.6 V pk-pk, at every corner and both supply ends (``signoff sim
signoff/ponquadmixer.toml lo_div2 --at duty=0.45,0.55 --at vdd=1.62,1.98``, the tree of
cfd998d). Input power up to the 1 dB point (-17.61 to -14.50 dBm over the corners in the high range).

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
     - 23.83 (ff_hot, 1.62 V)
     - 25.90 (tt, 1.8 V)
     - 26.65 (sf_cold, 1.98 V)
     - 5 corners x 2 supply ends (tt at 1.8 V from the chain's function_tt run); CI, 69c7437;
       extracted
   * - gain_step (dB)
     - 14.5 to 17.5
     - 15.97 (ff_hot, 1.62 V)
     - 16.05
     - 16.11 (ss_cold, 1.98 V)
     - the same runs; extracted
   * - input_p1db_high (dBm)
     - >= -22
     - -17.48 (sf_cold)
     - -15.66
     - -14.47 (ff_hot)
     - 5 corners; CI, 69c7437; extracted
   * - sideband_suppression (dB)
     - >= 28, every sample
     - 36.29 (sf_cold, sample 3)
     - 47.2 / 47.4 (means at ss_cold / sf_cold)
     - 59.18
     - 30 samples at each of ss_cold and sf_cold, 1.62 V; CI, 69c7437; extracted
   * - lo_leakage (dBm)
     - <= -60
     - -157.6 (ss_hot)
     - -135.5
     - -123.6 (ff_hot)
     - 5 corners, no mismatch, the Gm running; CI, 69c7437; extracted
   * - iip2 (dBm)
     - >= 40, every sample
     - 41.86 (sf_cold, sample 1)
     - 53.3 / 52.4 (means)
     - 63.81
     - 30 samples at each of ss_cold and sf_cold, 1.62 V, the lowest of I, Q and both ranges;
       CI, 69c7437; model, with the IF amplifiers' product and the front end's from a
       two-tone run (see IIP2 below, and the transistors' own figures beside it)
   * - supply_current (mA)
     - <= 16 at tt
     - 
     - 15.38 (the larger range)
     - 
     - tt; CI, 69c7437; extracted
   * - noise_figure_dsb (dB), stretch
     - <= 12
     - 10.10 (ss_cold)
     - 10.83
     - 12.69 (ff_hot)
     - 5 corners; CI, 69c7437; extracted, an estimate (below); unmet at ff_hot and ss_hot
       (12.27)
   * - function_tt, function (deg)
     - 85 to 95
     - 90.04 (ff_hot)
     - 90.06
     - 90.15 (ss_hot)
     - 5 corners x 2 supply ends and tt at 1.8 V; CI, 69c7437; extracted
   * - ifamp_stability (deg)
     - >= 60
     - 65.78 (tt)
     - 65.78
     - 70.26 (ss_hot)
     - 5 corners, the worse range; CI, 69c7437; schematic (the IF amplifier alone, an
       ideal 25 uA bias); at both supply ends 64.19 at worst (ss_cold, 1.98 V; ``signoff
       sim ... stab --at vdd=1.62,1.98`` on the tree of 2e42b53); with the ratio of 6.63,
       66.56 (CI, dcd093e)
   * - ifamp_cmfb_stability (deg)
     - >= 45
     - 52.97 (ff_hot)
     - 59.16
     - 63.32 (ss_hot)
     - the same; schematic (the IF amplifier alone, an ideal 25 uA bias); at both supply
       ends 51.34 at worst (ss_hot, 1.98 V; the same run of the tree of 2e42b53); with the
       ratio of 6.63, 51.24 (CI, dcd093e). With the IP's own reference the margin at ff_hot
       is lower than this and nearer 45 deg.
   * - bias_startup (us)
     - <= 5
     - 0.09 (ff_hot)
     - 0.34
     - 0.56 (ss_cold)
     - 5 corners, the worse of a 1 us and a 100 us ramp; CI, 69c7437; schematic (pqm_bias
       with its receivers)
   * - model_agreement (dB)
     - -1 to 1
     - -0.29 (ss_hot)
     - -0.07
     - 0.18 (ff_hot)
     - 5 corners; CI, 69c7437; model against extracted
   * - iip2_check (dB), the project's own
     - -2 to 2
     - 
     - 0.10
     - 
     - tt; CI, 69c7437; model (55.90 dBm) against extracted (55.80 dBm), a 4 mV offset on the
       gate of the I quad's switch from SIP to IP set by the bench
   * - iip2_gate_transistors (dBm), the project's own
     - >= 40, every sample
     - 42.41 (sample 1)
     - 48.9 (mean)
     - 56.95
     - 4 samples at ss_cold, 1.62 V, the lowest of I, Q and both ranges; CI, 69c7437;
       extracted (the chain's own two-tone transient)
   * - iip2_gate_model (dB), the project's own
     - -3 to 3
     - -0.02
     - +0.10 (mean)
     - +0.15
     - the same samples; CI, 69c7437; model against extracted
   * - core_iq_gain_balance (dB), the drawn core's own
     - <= 0.05
     - 0.0064 (ff_hot)
     - 0.0073
     - 0.0080 (ss_cold)
     - tt, ss_cold, ff_hot; CI, 69c7437; extracted (the core alone)

The model's other figures (model bench, CI, 69c7437, no mismatch): gain in the high range
24.58 to 26.09 dB and in the low range 8.60 to 10.00 dB, SSB 62.1 to 64.6 dB; DSB noise
figure 9.41 to 11.72 dB (an estimate, the switches' and the LO's noise left out).

Curves
------

The pin sweep, the baseband gain and the clock sweep below were recorded on the tree of
bdee15e, before this round's changes to the IF amplifier, the switching core and the LO
buffers, and were not run again; their figures are that tree's.

Gain against input power (high range, tt, 1.8 V, extracted core; ``make pin-sweep``,
doc/pin_sweep.py, benches/pin_sweep.sp, one run a level, tree of bdee15e): 25.10 dB at
-40 dBm, -0.12 dB at -20 dBm, -1.24 dB at -15 dBm; P1dB -15.63 dBm (the weaker output, Q;
I -15.61), against -15.56 dBm from the p1db bench's four-level staircase at tt (CI,
bdee15e).

.. image:: gain_vs_pin.png

The I and Q outputs over one 5 MHz period, and the Bixer's four branch currents of the Gm's
P side over two LO periods, with the LO lines: each switch conducts for about a quarter of
the LO period, and a quad carries almost nothing around its own crossing (tt, ``make plots``
on the tree of 69c7437, benches/bixer_plot.sp, schematic).

.. image:: iq_outputs.png
.. image:: bixer_currents.png

The drawn core (132.00 x 76.40 um, 10085 um^2; layout/plot_core.py, the GDS built from
commit 69c7437's script):

.. image:: pqm_quad_core_layout.png

Baseband gain against frequency (model, no mismatch; ``make bb-gain``, doc/bb_gain.py,
benches/model_bb.py): the high range's -3 dB frequency is 10.91 MHz at tt (8.77 at ss_cold,
13.64 at ff_hot), the low range's 13.93 MHz (11.03 to 18.17); the tree of bdee15e.

.. image:: bb_gain.png

I/Q phase and gain against the clock, the duty corrector running (``make clock-sweep``,
doc/clock_sweep.py, benches/clock_sweep.sp, transistor runs at tt, ss_cold and ff_hot, the
drawn core and LO path extracted, no mismatch, the tree of cfd998d). The I/Q phase error, degrees, against
duty (0.6 V pk-pk a side):

=========================  =======  =======  =======  =======  =======
duty (%)                   45       47.5     50       52.5     55
tt                         0.007    0.034    0.062    0.089    0.114
ss_cold                    0.021    0.041    0.061    0.081    0.097
ff_hot                     -0.043   0.008    0.060    0.114    0.167
=========================  =======  =======  =======  =======  =======

Without the corrector the divider's Q latch moves on one clock edge and its I latch on the
other, so the clock's high time set the I-to-Q spacing: -4.39 and +4.56 degrees at 45 and
55 % (tt, the tree of bdee15e). The corrector reads that spacing on the LO lines and moves
the clock buffer's crossings until it is a quarter period. Against the clock's swing (0.3,
0.45, 0.6, 0.8 and 1 V pk-pk a side at 50 %) the phase error stays within 0.058 to 0.069 degree and the I/Q gain within 0.008 to 0.014 dB at the three corners, and the LO at the quad gates 0.80 to 0.95 V pk-pk; the SSB over both sweeps is 56.5 to 65.0 dB.

With mismatch (the clock conditions of the pins table): ``make duty-mc`` (doc/duty_mc.py,
16 samples at each of 45 and 55 % duty, 0.6 V pk-pk, ss_cold, 1.62 V) read 16 of 16 samples at 28 dB or more at each duty: worst 34.67 dB at 45 % and 34.98 dB at 55 % (sample 13 at both), medians 43.0 and 42.8 dB, the I/Q phase error -1.44 to +0.76 degree (the tree of cfd998d); and at 50 %
with 0.3 V pk-pk a side, 8 samples at ss_cold (the ssb bench, ``signoff sim
signoff/ponquadmixer.toml ssb --corner ss_cold --samples 8 --at ckpp=0.3``, the tree of
cfd998d): 37.2 to 58.1 dB; with 1 V pk-pk the same samples read 38.4 to 52.1 dB on the tree
of 6649be2 (the corrector's range not yet halved, doc/failures.rst 44).

.. image:: iq_vs_clock.png

IIP2
----

IIP2 is the model's (the specification's definition), per sample, at the rows' test level:
two tones of -35 dBm at f_LO + 7.5 and 12.5 MHz, their outputs at 7.5 and 12.5 MHz and
their difference product at 5 MHz, the lowest over the I and Q outputs and both ranges.
The model takes the front end's product from a two-tone run of its blocks (the Gm at RF
behind its input network, the switches and the LO, the mixer outputs free on the pole
capacitors and a linear stand-in of the IF amplifiers' inputs, so that they swing as in the
chain) and adds the IF amplifiers' own, from a run of the IF amplifiers driven by the same
tones through the chain's source impedance (benches/iip2_bench.py, model/blockruns.py,
model/pqm_model.py). The block runs of each sample come from one deck of every block, so
that every device has its own draw.

- The row (CI, 69c7437): 30 samples at each of ss_cold and sf_cold, 1.62 V: met in all 60,
  **41.86 dBm at worst** (sf_cold, sample 1), 42.56 dBm at ss_cold (sample 1); means 53.3
  and 52.4 dBm, sigma 5.8 and 5.2 dB. The front end alone reads 57.95 dBm at worst at
  ss_cold and 56.87 dBm at sf_cold (medians 63.8 and 62.7): the IF amplifiers' own product
  sets every low sample.
- The records over 200 samples (``make iip2-mc``, the tree of bdc56f8: the circuit and the
  iip2 bench of CI, 69c7437 but for the averaged run's Gm sweep, which no IIP2 figure
  reads): 200 of 200 at 40 dBm or more at ss_cold (worst 42.56 dBm, sample 1; median 52.16)
  and at sf_cold (worst 41.86 dBm, sample 1; median 51.89). Before the tail (the tree of
  dcd093e) 169 and 178 of 200. The histograms (doc/iip2_mc.py):

.. image:: iip2_hist_ss_cold.png
.. image:: iip2_hist_sf_cold.png

Against the transistors (the chain's own two-tone transient, extracted core, each sample's
own mismatch, no bench imbalance, the same tones; the high range's window 200 to 600 ns,
the low range's 800 to 1200 ns after the range switch at 600 ns):

- Gating (rows iip2_gate_transistors and iip2_gate_model, 4 samples at ss_cold; CI,
  69c7437), transistors / model, dBm:

  ======  ======  ===================  ===================
  sample  output  high range           low range
  ======  ======  ===================  ===================
  1       I       48.47 / 48.66        54.51 / 54.70
  1       Q       42.41 / 42.56        44.72 / 44.79
  2       I       69.66 / 69.35        60.42 / 60.05
  2       Q       44.21 / 44.35        45.83 / 45.93
  3       I       58.13 / 59.29        65.93 / 69.03
  3       Q       56.95 / 56.93        60.01 / 60.16
  4       I       52.04 / 52.20        58.51 / 58.48
  4       Q       54.23 / 54.36        54.41 / 54.39
  ======  ======  ===================  ===================

  The transistors' lowest: 42.41, 44.21, 56.95, 52.04 dBm, all at 40 dBm or more; the model's lowest less
  the transistors': +0.15, +0.14, -0.02, +0.15 dB, within 3 dB in every sample.
- ``make iip2-check`` (8 samples at ss_cold, the tree of bdc56f8, whose gate then settled
  300 ns in the high range): the transistors' lowest 42.40, 44.21, 56.96, 52.03, 53.31,
  48.93, 47.22 and 46.59 dBm, all at 40 dBm or more; the model's lowest less the
  transistors' +0.16, +0.14, -0.03, +0.16, +0.45, +0.28, +0.34 and +0.24 dB.
- Gating at tt (row iip2_check): the whole chain with a 4 mV offset on the gate of the I
  quad's switch from SIP to IP, set by the bench, against the model with the same offset,
  -30 dBm tones: 55.80 dBm against 55.90 dBm, 0.10 dB (CI, 69c7437). Without the offset the
  chain reads 78.14 dBm and the model 77.90 dBm (runs of the two decks while working, before
  the feedback ratio went to 6.31, where the offset read 55.58 and 55.69 dBm): the offset's
  product stands 22.6 dB over the chain's own floor. With its outputs held, as before, the
  model read this case 13.97 dB over the chain (doc/failures.rst 37 and 39).

Before the tail (the tree of dcd093e) the row missed in 4 of 60 samples (36.32 dBm at worst)
and the chain's own transient confirmed it (36.19 dBm): the switches' offsets acting on the
RF current and on the pseudo-differential Gm's common-mode product (doc/failures.rst 29).
The tail, RS halved and the switches at W 80 took the front end alone from 36.3 dBm to the
figures above (doc/failures.rst 30); the IF amplifier's second pass, better on its own bench,
was not taken (36).

LO leakage and its spread
-------------------------

Power at 880 MHz in the 200 ohm source at the RF pins with no EMF, the whole IP started from
a supply ramp, the bench's RF sources at the Gm gates' DC level so that the Gm runs (lo_leak
bench, extracted core): -157.6 to -123.6 dBm over the corners without mismatch; the
1.76 GHz line -111.5 to -101.2 dBm and the common mode -94.6 to -80.3 dBm (CI, 69c7437). The drawing's own asymmetry sets these. Over 8 mismatch samples at ss_cold
(``make leak-mc``, extracted core, the tree of bdc56f8): -101.4 to -86.0 dBm differential
(sigma 5.5 dB), -107.9 to -84.8 dBm at 1.76 GHz and -93.3 to -73.8 dBm common mode, against
-60 dBm. On earlier trees the run ended with the Gm's pair still off (doc/failures.rst 33),
so the earlier record (the tree of dcd093e: -143.9 to -137.9 dBm) was read without it.

With a source AC-coupled by 100 pF a side, the Gm's gates reach their bias through 21 kohm
with a 2.1 us time constant after the supply comes up.

Noise figure (an estimate)
--------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every
noise figure here is an estimate, and is labelled so.

- The noise bench (benches/noise.sp, extracted core): DSB at a 1 MHz offset, high range,
  from .noise at 16 frozen LO phases with the corner's own LO levels: 10.83 dB at tt,
  10.10 (ss_cold), 10.29 (sf_cold), 12.27 (ss_hot) and 12.69 dB (ff_hot) (CI, 69c7437)
  (stretch row, 12 dB; unmet at ss_hot and ff_hot after three recorded attempts,
  doc/failures.rst 15). On the tree of dcd093e, before the tail: 10.90, 10.34, 10.57, 12.76
  and 12.42 dB.
- The model (model bench): the front end's noise at the Gm's drains (.noise with the LO
  frozen in a switched state) times its conversion, plus the loads' and IF amplifiers'
  noise at the output (.noise at 1 MHz with the switches off); the switches' and the LO's
  noise are left out, so it reads lower: 9.41 to 11.72 dB over the corners (CI, 69c7437).

Crossed corners
---------------

On an earlier tree (corners/README.md names it), before this round's changes to the IF
amplifier, the core and the LO buffers, and not run again since: each block's bench and the
whole chain ran once at twelve crossings beyond the locked
corners (``make crossed``, corners/crossed.toml, corners/README.md; extracted core, no
mismatch): ss at 1.98 V and at low poly; ff and fs at 1.62 V, hot and cold, with poly
high and low. Every locked limit held at every crossing (gain 22.40 dB at worst, at ff,
85 C, 1.62 V, poly high; step 15.68 to 16.33 dB; phase margins 64.2 deg differential and
100 deg common mode at least; start-up 0.43 us at most). Plan targets missed there, none a
row: the supply current 17.29 mA at ff, -20 C, 1.98 V, poly low (the specification bounds
it at tt alone, 13.02 mA); the LO path's swing on its block bench (ideal bias) 0.54 to
0.58 V at three hot low-poly crossings, 0.61 V or more in the chain; the reference at 0.78
times its design value at fs, 85 C, poly high (its start-up check allows 0.75).
