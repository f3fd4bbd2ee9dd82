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

Unless a figure names another, it comes from the run **CI, dcd093e**: ``bash .ci/run`` on a
clean clone of commit dcd093e (2026-12-20, 8 cores), which ran ``signoff run`` on both
configurations (SIGNOFF OPEN on the IP, its iip2 row unmet and on signoff/pending;
SIGNOFF PASS on the drawn core); its figures are in that clone's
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
     - 1.62 to 1.98 V; 15.19 mA at tt (the larger range, LO running, no RF)
   * - RFP, RFN
     - input
     - 200 ohm differential at 880 MHz (S11 -12.4 to -26.2 dB over the corners and supply ends); the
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
without mismatch, below, so mismatch needs the duty nearer 50 %). Input power up to the 1 dB point (-16.66 to -14.73 dBm over the corners in the high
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
     - 23.66 (ff_hot, 1.62 V)
     - 25.84 (tt, 1.8 V)
     - 26.66 (sf_cold, 1.98 V)
     - 5 corners x 2 supply ends (tt at 1.8 V from the chain's function_tt run); CI, dcd093e;
       extracted
   * - gain_step (dB)
     - 14.5 to 17.5
     - 16.34 (ff_hot, 1.62 V)
     - 16.43
     - 16.48 (sf_cold, 1.62 V)
     - the same runs; extracted
   * - input_p1db_high (dBm)
     - >= -22
     - -16.66 (ss_cold)
     - -15.58
     - -14.73 (ff_hot)
     - 5 corners; CI, dcd093e; extracted
   * - sideband_suppression (dB)
     - >= 28, every sample
     - 34.49 (sf_cold, sample 1)
     - 44.8 / 43.3 (means at ss_cold / sf_cold)
     - 62.53
     - 30 samples at each of ss_cold and sf_cold, 1.62 V; CI, dcd093e; extracted
   * - lo_leakage (dBm)
     - <= -60
     - -149.6 (ss_hot)
     - -140.1
     - -136.9 (ff_hot)
     - 5 corners, no mismatch; CI, dcd093e; extracted (mismatch spread below)
   * - iip2 (dBm)
     - >= 40, every sample
     - **36.32, unmet** (ss_cold, sample 25; 4 of 60 samples under 40)
     - 44.6 / 45.0 (means)
     - 53.26
     - 30 samples at each of ss_cold and sf_cold, 1.62 V, the lowest of I, Q and both ranges;
       CI, dcd093e; model, with the IF amplifiers' product and the front end's from a
       two-tone run (see IIP2 below, and the transistors' own figures beside it)
   * - supply_current (mA)
     - <= 16 at tt
     - 
     - 15.19 (the larger range)
     - 
     - tt; CI, dcd093e; extracted
   * - noise_figure_dsb (dB), stretch
     - <= 12
     - 10.34 (ss_cold)
     - 10.90
     - 12.76 (ss_hot)
     - 5 corners; CI, dcd093e; extracted, an estimate (below); unmet at ss_hot and ff_hot
       (12.42)
   * - function_tt, function (deg)
     - 85 to 95
     - 90.05
     - 90.05
     - 90.07 (ss_hot, 1.62 V)
     - 5 corners x 2 supply ends and tt at 1.8 V; CI, dcd093e; extracted
   * - ifamp_stability (deg)
     - >= 60
     - 66.56 (sf_cold)
     - 67.44
     - 72.05 (ss_hot)
     - 5 corners, the worse range; CI, dcd093e; schematic (the IF amplifier alone); 66.56
       at worst at both supply ends too
   * - ifamp_cmfb_stability (deg)
     - >= 45
     - 52.83 (ff_hot)
     - 59.05
     - 63.23 (ss_cold)
     - the same; schematic; 51.24 at worst at both supply ends (ss_hot, 1.98 V)
   * - bias_startup (us)
     - <= 5
     - 0.10 (ff_hot)
     - 0.33
     - 0.52 (ss_cold)
     - 5 corners, the worse of a 1 us and a 100 us ramp; CI, dcd093e; schematic (pqm_bias)
   * - model_agreement (dB)
     - -1 to 1
     - -0.33 (sf_cold)
     - -0.20
     - -0.03 (ff_hot)
     - 5 corners; CI, dcd093e; model against extracted
   * - iip2_check (dB), the project's own
     - -2 to 2
     - -0.52
     - -0.52
     - -0.52
     - tt; CI, dcd093e; model (35.15 dBm) against extracted (35.66 dBm), RL at IP shunted 2 %
       by a bench resistor
   * - iip2_gate_transistors (dBm), the project's own
     - >= 40, every sample
     - 40.97 (sample 1)
     - 46.49 (mean)
     - 49.86
     - 4 samples at ss_cold, 1.62 V, the lowest of I, Q and both ranges; CI, dcd093e;
       extracted (the chain's own two-tone transient)
   * - iip2_gate_model (dB), the project's own
     - -3 to 3
     - -1.99 (sample 2)
     - -0.96 (mean)
     - +0.66
     - the same samples; CI, dcd093e; model against extracted
   * - core_iq_gain_balance (dB), the drawn core's own
     - <= 0.05
     - 0.0018 (ff_hot)
     - 0.0020
     - 0.0021 (ss_cold)
     - tt, ss_cold, ff_hot; CI, dcd093e; extracted (the core alone)

The model's other figures (model bench, CI, dcd093e, no mismatch): gain in the high range
24.57 to 25.65 dB and in the low range 8.12 to 9.23 dB, step 16.36 to 16.47 dB, SSB 61.6 to
63.9 dB (I/Q gain 0.005 to 0.009 dB, phase 90.06 to 90.08 deg); DSB noise figure 10.05 to
12.39 dB (an estimate, the switches' and the LO's noise left out).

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
on the tree of dcd093e, benches/bixer_plot.sp, schematic).

.. image:: iq_outputs.png
.. image:: bixer_currents.png

The drawn core (136.24 x 76.40 um, 10409 um^2; ``make plots``, layout/plot_core.py, the GDS
built from commit dcd093e's script):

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

IIP2 is the model's (the specification's definition), per sample, at the rows' test level:
two tones of -35 dBm at f_LO + 7.5 and 12.5 MHz, their outputs at 7.5 and 12.5 MHz and
their difference product at 5 MHz, the lowest over the I and Q outputs and both ranges.
The model takes the front end's product from a two-tone run of its blocks (the Gm at RF
behind its input network, the switches and the LO, the mixer outputs held) and adds the IF
amplifiers' own, from a run of the IF amplifiers driven by the same tones through the
chain's source impedance (benches/iip2_bench.py, model/blockruns.py, model/pqm_model.py).
The block runs of each sample come from one deck of every block, so that every device has
its own draw.

- The row (CI, dcd093e): 30 samples at each of ss_cold and sf_cold, 1.62 V: **unmet**, 4 of
  60 under 40 dBm: 36.32 dBm at worst (ss_cold, sample 25, the Q output in both ranges),
  39.50 and 39.94 dBm at ss_cold, 37.78 dBm at sf_cold (sample 25); means 44.6 and
  45.0 dBm. It stands on signoff/pending (doc/failures.rst 29).
- The records over 200 samples (``make iip2-mc``, doc/iip2_mc.py, this tree, the row's 30
  among them with the same figures): **169 of 200 at 40 dBm or more at ss_cold (84.5 %)**,
  the worst 35.79 dBm (sample 41, the I output), median 43.95 dBm, sigma 4.06 dB; **178 of
  200 at sf_cold (89.0 %)**, the worst 36.50 dBm (sample 41), median 44.52 dBm. The low
  range's outputs are the lowest in 22 of the 31 samples under 40 dBm at ss_cold.

.. image:: iip2_hist_ss_cold.png
.. image:: iip2_hist_sf_cold.png

Against the transistors (the chain's own two-tone transient, extracted core, each sample's
own mismatch, no bench imbalance, the same tones; the high range's window 300 to 700 ns,
the low range's 900 to 1300 ns after the range switch at 700 ns):

- Gating (rows iip2_gate_transistors and iip2_gate_model, 4 samples at ss_cold; CI,
  dcd093e): the transistors' lowest 40.97 to 49.86 dBm, the model's lowest within -1.99 to
  +0.66 dB of it.
- ``make iip2-check`` (the same bench, 8 samples at ss_cold, this tree), transistors /
  model (dBm):

  ======  ======  ===================  ===================
  sample  output  high range           low range
  ======  ======  ===================  ===================
  1       I       45.13 / 43.38        40.97 / 40.22
  1       Q       45.61 / 44.54        44.84 / 43.25
  2       I       49.06 / 46.88        57.19 / 49.88
  2       Q       60.53 / 51.93        48.87 / 53.06
  3       I       46.62 / 46.94        46.28 / 47.69
  3       Q       58.78 / 61.57        61.55 / 58.35
  4       I       60.20 / 51.42        51.23 / 48.11
  4       Q       49.86 / 54.10        58.66 / 59.52
  5       I       45.59 / 45.80        52.43 / 54.01
  5       Q       61.58 / 55.53        60.43 / 52.58
  6       I       50.96 / 47.12        52.66 / 48.46
  6       Q       57.86 / 60.29        65.76 / 58.79
  7       I       45.43 / 44.76        44.99 / 44.77
  7       Q       66.80 / 50.75        56.35 / 52.71
  8       I       47.62 / 45.02        45.30 / 43.36
  8       Q       55.74 / 55.67        56.14 / 54.34
  ======  ======  ===================  ===================

  The transistors' lowest of each sample: 40.97, 48.87, 46.28, 49.86, 45.59, 50.96, 44.99
  and 45.30 dBm, all at 40 dBm or more; the model's lowest less the transistors': -0.75,
  -1.99, +0.66, -1.75, +0.21, **-3.84**, -0.23 and -1.94 dB: within 3 dB in 7 of 8 samples,
  the model lower (on the safe side) in sample 6 by 3.84 dB. The quasi-static form of the
  front end (the DC sweep) reads the front end alone 48.77 to 56.68 dBm at its lowest in
  these samples, 5 to 15 dB over the chain.

- Sample 25 of the row, run apart on its own draw at ss_cold: the chain reads 36.19 dBm
  (Q, high range) and 36.89 dBm (Q, low range) against the model's 36.32 and 36.48 dBm, and
  over 60 dBm on the I output on both sides: the row's worst sample misses on the
  transistors too.
- Gating at tt (row iip2_check): the whole chain with RL at IP shunted 2 % by a bench
  resistor, against the model with the same shunt: 35.66 dBm against 35.15 dBm, -0.52 dB
  (CI, dcd093e).

Before this round (the tree of bdee15e) the model left out the IF amplifier's own product
and took the front end's from the Gm's DC sweep; the row then read 41.62 dBm at worst and
the record 199 of 200, while the chain's own two-tone record read the high range at 22.5
to 46.4 dBm. The IF amplifier's product was found and cut (doc/failures.rst 23, 24), and
the front end's product from the DC sweep turned out 5 to 15 dB too small against the
chain (27). What sets the worst samples now is the front end's own product on one side:
the switches' second-order response to the RF current and the Gm's common-mode product
that their offsets turn differential (29).

LO leakage and its spread
-------------------------

Power at 880 MHz in the 200 ohm source at the RF pins with no EMF, the whole IP started from
a supply ramp (lo_leak bench, extracted core): -149.6 to -136.9 dBm (CI, dcd093e) over the corners without mismatch.
The drawing's own asymmetry sets these. Over 8 mismatch samples at ss_cold (``make
leak-mc``, extracted core, this tree): -143.9 to -137.9 dBm differential (sigma 2.1 dB),
-162.1 to -145.6 dBm at 1.76 GHz, and -103.9 to -97.3 dBm common mode, against -60 dBm.

Noise figure (an estimate)
--------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every
noise figure here is an estimate, and is labelled so.

- The noise bench (benches/noise.sp, extracted core): DSB at a 1 MHz offset, high range,
  from .noise at 16 frozen LO phases with the corner's own LO levels: 10.90 dB at tt,
  10.34 (ss_cold), 10.57 (sf_cold), 12.76 (ss_hot) and 12.42 dB (ff_hot) (CI, dcd093e)
  (stretch row, 12 dB; unmet at ss_hot and ff_hot after three recorded attempts,
  doc/failures.rst 15). On the tree of bdee15e, before this round's changes to the IF
  amplifier, the core and the LO buffers: 11.24, 10.46, 10.71, 12.81 and 13.35 dB.
- The model (model bench): the front end's noise at the Gm's drains (.noise with the LO
  frozen in a switched state) times its conversion, plus the loads' and IF amplifiers'
  noise at the output (.noise at 1 MHz with the switches off); the switches' and the LO's
  noise are left out, so it reads lower: 10.40 dB at tt, 10.05 to 12.39 dB over the corners
  (CI, dcd093e).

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
