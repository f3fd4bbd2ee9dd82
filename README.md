# ponquadmixer

ponquadmixer is the 880 MHz quadrature downconversion front end of the sub-GHz radio in a
wearable health monitor, in SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It takes a
200 ohm differential RF input to differential I and Q baseband outputs, with two gain ranges
chosen by one pin (HG). Its mark is the Bixer: one inductively degenerated MOS
transconductor, a differential pair on a tail, feeds both switching quads through splitting
resistors, which steer each side's current away from the quad that is in transition. A CML
divide-by-two makes the quadrature LO from a 1.76 GHz clock, with a duty corrector that
reads the I/Q spacing on the LO lines and sets the clock buffer's input offset, so that the
quadrature holds over the clock's duty range; resistive loads with capacitors set a pole
near 15 MHz, a two-stage fully differential IF amplifier switches between 0 and +16 dB, and
a self-biased reference with its start-up feeds every block. Every block is a hand-written
SPICE subcircuit on the kit's devices (`spice/`), simulated in ngspice. The switching core
(the eight switches with their splitting and load resistors) and the LO path (the clock
buffer with its duty corrector, the two latches and the two LO buffers) are each drawn by
one gdstk script (`layout/pqm_quad_core.py`, `layout/pqm_lo_div2.py`), checked with KLayout,
Magic and netgen, and simulated from their extracted netlists in every bench that holds
them.

```
RFP o-Lg-+ pqm_gm      XP,XN   pqm_quad_core (drawn)             pqm_polecap  pqm_ifamp x2
RFN o-Lg-+ CS pair  ---------> RS -> I quad -> IP,IN (RL to VDD) ---||-----> IOUTP/IOUTN
           Ls to ST, tail      RS -> Q quad -> QP,QN (RL to VDD) ---||-----> QOUTP/QOUTN
CKP/CKN 1.76 GHz -> pqm_lo_div2 (drawn): pqm_ckbuf (duty corrector reading the LO lines)
                   -> 2 pqm_cml_latch (/2) -> 2 pqm_lobuf -> LOIP/LOIN, LOQP/LOQN
pqm_bias (threshold-difference beta multiplier, start-up) -> IB_GM IB_LO IB_IFI IB_IFQ
HG (range pin) -> pqm_iffb (R1 fixed; R2, or R2 par R2b through a transmission gate)
```

## Results

Every row of the locked limits (`signoff/ponquadmixer.limits.toml`) and the project's own
rows, from the run **"CI, cfd998d"**: `time bash .ci/run` (pip, the tests, `make check`: both
drawn blocks built and extracted, `signoff run` on `signoff/ponquadmixer.toml`,
`signoff/pqm_lo_div2.toml` and `signoff/pqm_quad_core.toml`) on a clean clone of commit
cfd998d, 2026-12-21, with an empty HOME, 8 cores, with no `shared/` beside it (so its lock
check had no lock to compare and read not applicable); its figures are in that clone's
`build/signoff/*/spec/values.csv`. Every locked row and every row of the project's own was
met, the iip2 row in all 60 samples; both planted circuit faults and the core's layout fault
were caught; all three configurations ended **SIGNOFF PASS**; exit 0 (52 min 35 s and 275
CPU minutes, over CI's budget: Simulation time, below). **Extracted** means: the drawn
core's and the drawn LO path's extracted netlists (Magic, wiring capacitance, their fingers
merged: `make extract`) with every other block as its schematic (hand-written netlists; the
Gm-to-core route keeps an estimated 20 fF a side). signoff's own table labels these rows
"schematic", since most blocks are; the run folders' netlists hold the extracted blocks.
**Model** means model/pqm_model.py fed by block runs (both drawn blocks extracted in them).
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, res/cap high), ss_hot (1.62 V, 85 C,
high), ff_hot (1.98 V, 85 C, low), sf_cold (slow nfet, fast pfet, 1.62 V, -20 C, high). Where
a row runs at both supply ends, a cell gives the value at 1.62 V / 1.98 V.

| row | limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | from |
|---|---|---|---|---|---|---|---|
| conversion_gain_high (dB) | >= 20 | 25.73 / 26.10 | 26.22 / 26.64 | 25.12 / 25.61 | **23.81** / 24.43 | 26.35 / 26.71 | extracted |
| gain_step (dB) | 14.5 to 17.5 | 16.04 / 16.06 | 16.09 / 16.11 | 16.09 / 16.11 | **15.97** / 16.00 | 16.11 / 16.10 | extracted |
| input_p1db_high (dBm) | >= -22 | -15.70 | -17.47 | -15.91 | -14.50 | **-17.61** | extracted |
| sideband_suppression (dB), 30 samples at 1.62 V | >= 28 in every sample | | worst **34.80** (sample 13), mean 43.3, sd 5.8 | | | worst 35.06 (sample 13), mean 44.6, sd 7.9 | extracted |
| lo_leakage (dBm) | <= -60 | -134.6 | -146.8 | -158.2 | **-122.8** | -139.2 | extracted, no mismatch |
| iip2 (dBm), 30 samples at 1.62 V | >= 40 in every sample | | worst **40.80** (sample 13), mean 52.5, sd 5.0 | | | worst 40.87 (sample 13), mean 52.1, sd 4.3 | model |
| supply_current (mA) | <= 16 at tt | 15.48 (the larger range) | | | | | extracted |
| noise_figure_dsb (dB), stretch | <= 12 | 11.18 | 10.53 | 12.86 unmet | **13.07 unmet** | 10.71 | extracted, an estimate from .noise at frozen LO phases |
| function_tt (deg) | 85 to 95 at tt, 1.8 V | 90.05 | | | | | extracted |
| function (deg) | 85 to 95 | 90.06 / 90.05 | 89.98 / **89.97** | 90.04 / 89.99 | 90.07 / 90.06 | 89.98 / 89.98 | extracted |
| ifamp_stability (deg) | >= 60 | **65.78** | 66.10 | 70.26 | 66.11 | 66.51 | schematic (the IF amplifier alone, an ideal 25 uA bias) |
| ifamp_cmfb_stability (deg) | >= 45 | 59.16 | 63.25 | 63.32 | **52.97** | 62.21 | schematic (the IF amplifier alone, an ideal 25 uA bias) |
| bias_startup (us) | <= 5 | 0.34 | **0.56** | 0.53 | 0.09 | 0.49 | schematic (pqm_bias with its receivers) |
| model_agreement (dB): model less chain | -1 to 1 | -0.10 | -0.23 | -0.26 | 0.17 | **-0.27** | model against extracted |
| model_agreement_tt (dB), the project's own: the same at tt alone, where the model fault is aimed | -1 to 1 | -0.10 | | | | | model against extracted |
| iip2_check (dB), the project's own: model less transistors, 4 mV on one switch's gate | -2 to 2 | 0.37 | | | | | model against extracted |
| iip2_gate_transistors (dBm), the project's own: the chain's own lowest IIP2, 4 samples at 1.62 V | >= 40 in every sample | | **49.86** (sample 3) to 53.75 | | | | extracted (transistors) |
| iip2_gate_model (dB), the project's own: the model's lowest less the transistors', the same samples | -3 to 3 | | -1.15 to +0.46 (**-1.15**, sample 2) | | | | model against extracted |
| iq_phase_duty (deg), the project's own: the I/Q phase with the clock at 45 % / 55 % duty, high range | 89 to 91 | | 90.02 / 90.09 | | **89.94** / **90.19** | | extracted |
| lo_path_iq_phase (deg), the project's own (signoff/pqm_lo_div2.toml): the drawn LO path alone into the drawn core's gates, 50 % | -0.3 to 0.3 | -0.019 | -0.003 | | -0.013 | | extracted |

The stability rows feed the OTA an ideal 25 uA bias. pqm_bias delivers more at ff_hot, so
there the IP's common-mode margin is lower than the table's figure and nearer its limit.

Bold: the worst value of the row. The stability rows run at each corner's own supply (the IF
amplifier's OTA is the one of the CI run of dcd093e; its feedback ratio is now 6.31, doc/failures.rst 40). The drawn core's own
configuration (`signoff/pqm_quad_core.toml`, same run) ended **SIGNOFF PASS**: DRC clean in
KLayout's deck and Magic's full rules, LVS matched (28 devices, 12 ports), and its row
core_iq_gain_balance (the I/Q gain imbalance that the drawing adds, the core alone from bench
sources, limit 0.05 dB) read 0.0073 (tt), 0.0080 (ss_cold) and 0.0064 dB (ff_hot),
extracted (CI, cfd998d, its clone's `build/signoff/pqm_quad_core`). Its planted layout fault
was caught. The core's area is **10085 um^2** (132.00 x 76.40 um; `pqm_quad_core.area_um2`).
The drawn LO path's configuration (`signoff/pqm_lo_div2.toml`, same run) ended **SIGNOFF
PASS**: DRC clean in both decks, LVS matched (88 devices, 9 ports), its row
lo_path_iq_phase in the table; its area is **16667 um^2** (204.62 x 81.45 um).

**The duty corrector and the LO path drawn.** The divider's I and Q latches move on opposite
clock edges, so the I/Q spacing followed the clock's high time: -4.4 and +4.6 degrees at 45
and 55 % duty (tt, the tree of bdee15e), and 3 of 10 mismatch samples under 28 dB at 45 %
(design-review G3). pqm_ckbuf now holds a duty corrector: two Gilbert XNOR cells read the
I/Q spacing on the LO lines (I below Q and Q below I, each line AC-coupled into one lower and
one upper gate, so I and Q are loaded alike and the cell's own delay cancels), a 5-transistor
integrator, and a correction pair that sets an offset between the clock buffer's gates, whose
input is low-passed (0.87 kohm and the gates' 0.1 pF) so that an offset can move the edges;
0.12 mA in all. Sensing the clock's duty instead (as planned) left 0.5 to 3 degrees, since
the latches and LO buffers follow the shape of each edge (doc/failures.rst 42). At the
operating point the LO lines are still and the cells' gates sit at their bias, so the loop
starts balanced; its range, 0.09 V between the gates, is half the smallest clock there, so an
offset that drives it to one end cannot stop the clock (doc/failures.rst 44). The LO path is
drawn whole by `layout/pqm_lo_div2.py` (picture and wiring below) and checked by
`signoff/pqm_lo_div2.toml`; in `signoff/ponquadmixer.toml` pqm_lo_div2 is now the listed cell
with its extraction, so every row that holds the LO path runs it extracted, with the core.

**The front end, redesigned for IIP2.** The Gm is now a differential pair on a tail (the
degeneration coils to the tail's node ST, an L 0.5 tail of W 4000 mirrored from IB_GM at
5.0 mA, the gates lifted about 0.41 V over its reference), RS is halved at twice the area
(20 ohm), the switches are back at W 80 and the core is redrawn, and the LO buffers' loads
hang from VDD with 2.45 mA tails. The front end's stand-in bench (`fe_im2_sus`, schematic
core, ss_cold, no mismatch) reproduced the table that set the work on the tree before
(doc/failures.rst 30), with the mixer outputs then held. With the outputs free on their
loads, as the model's front-end run now has them (doc/failures.rst 39), it reads on the tree
of 1e00d75 (`signoff sim ... fe_im2_sus --corner ss_cold --schematic`, each stand-in's own
product, the affected output, high range): 2 mV on one switch's gate 69.96 dBm, 4 mV 61.83
dBm, RL 0.2 % 78.21 dBm, 2 mV on one Gm gate 67.58 dBm, RS 2 % 73.89 dBm, 10 mV on an LO
line 92.14 dBm (Q); its floor 84.58 / 93.59 dBm (I / Q). On the tree before, with the
outputs held: 47.2, 53.7, 57.0 and 73.1 dBm for the switch's 2 mV, RL, the Gm gate and RS.
In the iip2 row's samples (CI, 69c7437) the front end alone reads 57.95 dBm at worst at
ss_cold and 56.87 dBm at sf_cold (medians 63.8 and 62.7): what is left is the IF
amplifiers' own product, which sets every low sample.

**The model's front-end run.** It now frees the mixer outputs on the pole capacitors and a
linear stand-in of the IF amplifiers' inputs, so that they swing as in the chain, and reads
them after 150 ns (doc/failures.rst 39). With its outputs held it had read iip2_check's
4 mV case 13.97 dB over the chain (entry 37); now 0.10 dB (CI, 69c7437, model against
extracted). The chain's own floor at tt
without the offset, read after 150 ns as well, is 78.14 dBm against the offset's 55.58 dBm
(22.6 dB; runs of iip2_check's two decks while working, extracted core, before the feedback ratio went to
6.31); after 100 ns it had read 70.92 dBm, the pole's ring (entry 39).

**Records** (each names its tree; the README's Datasheet section lists them): `make duty-mc`
and `make clock-sweep` on the tree of cfd998d, `make leak-mc` on 6649be2 (both blocks drawn),
and, on the tree of bdc56f8 (the LO path a schematic, before the corrector), `make iip2-mc`:
IIP2 in 200 of 200 samples at 40 dBm or more at ss_cold (worst 42.56 dBm) and sf_cold (worst
41.86 dBm), and `make iip2-check`: the transistors' lowest 42.40 to 56.96 dBm, the model
within -0.03 to +0.45 dB of it. These two were not run again with the corrector; the iip2
row's own 60 samples read 40.80 dBm at worst now (sample 13 at ss_cold, 41.86 before).

**What is open.** (1) CI's time: 275 CPU minutes, over the 180 allowed (Simulation time,
below). (2) The IF amplifier's second pass was made and not taken (doc/failures.rst 36;
signoff/pending). (3) The noise estimate's stretch row misses 12 dB at the hot corners (12.86
and 13.07 dB; 12.27 and 12.69 before the corrector, whose detector loads the LO lines). (4)
The iip2 row's worst sample fell from 41.86 to 40.80 dBm with the corrector and the drawn LO
path; `make iip2-mc` was not run again. (5) The datasheet's tables still hold the run before
the corrector where they name no other run.

Headroom, the Gm's pair and tail, the LO swing and the match (the chain bench, the run CI, 69c7437, before the corrector,
extracted core; targets from the plan, not rows), at 1.62 V / 1.98 V:

| figure | target | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| gain_low_db (dB): the front end, IF at 0 dB | about 7 | 9.69 / 9.97 | 10.17 / 10.49 | 9.21 / 9.57 | 7.86 / 8.40 | 10.24 / 10.55 |
| steer_pct (%): current in a quad at its own crossing | < 20 | 0.0 / -0.5 | -1.3 / -1.7 | 1.1 / 0.2 | 3.2 / 2.2 | -2.2 / -2.4 |
| lo_swing_v (V pk-pk a side at the quad gates) | >= 0.6 | 0.981 / 1.063 | 0.999 / 1.082 | 0.878 / 0.970 | 0.891 / 0.977 | 1.013 / 1.092 |
| headroom_gm_mv (mV): the Gm pair's least V_DS - V_DSAT | >= 100 | 216 / 517 | 201 / 498 | 232 / 535 | 207 / 510 | 220 / 519 |
| headroom_tail_mv (mV): the Gm tail's | >= 60 | 111 / 138 | 119 / 142 | 65 / 85 | 85 / 125 | 155 / 184 |
| headroom_if_mv (mV): IF input pair and tail | >= 150 | 188 / 376 | 211 / 401 | 224 / 416 | 161 / 345 | 243 / 434 |
| vds_sw_min_mv (mV): the switches' least V_DS | > V_DSAT (0.11 to 0.2 V) | 445 / 435 | 505 / 502 | 521 / 514 | 426 / 408 | 419 / 414 |
| s11_db (dB), in the LO's switched state | <= -10 | -29.2 / -24.6 | -24.9 / -25.8 | -18.1 / -19.2 | -20.9 / -18.5 | -25.7 / -25.5 |

At tt and 1.8 V: gain_high_db 25.90, gain_low_db 9.85, LO swing 1.025 V, S11 -26.5 dB. At
-16 dBm (the p1db bench, each corner's own supply) the pair keeps 108 mV (ss_cold) and more
and the tail 65.6 mV (ss_hot) and more. The tail starts with the reference: lo_leak, which
starts the whole IP from a supply ramp, now fails unless the tail carries 3 mA by the end
of its run (its RF sources sit at the Gm gates' DC level, doc/failures.rst 33).

Mismatch spread in the sideband_suppression samples (the ssb bench, 30 samples at each of
ss_cold and sf_cold, 1.62 V, extracted core, same run):

| figure | ss_cold | sf_cold |
|---|---|---|
| I/Q gain error (dB): range, sigma | -0.257 to 0.126, 0.088 | -0.263 to 0.133, 0.092 |
| I/Q phase (deg): range, sigma | 89.42 to 90.54, 0.27 | 89.47 to 90.44, 0.25 |
| high-range gain (dB): range, sigma | 26.03 to 26.32, 0.075 | 26.12 to 26.42, 0.078 |
| LO swing at the quad gates (V pk-pk a side): range, sigma | 0.938 to 1.030, 0.025 | 0.959 to 1.041, 0.023 |

Notes on what these figures are:
- **LO leakage**: on the extracted core with no mismatch, and now with the Gm's pair running
  (on earlier trees the 100 pF bench coupling kept the pair off through the run:
  doc/failures.rst 33); -157.6 to -123.6 dBm, with the 1.76 GHz line at -111.5 to -101.2 dBm
  and the common mode at -94.6 to -80.3 dBm (CI, 69c7437). With mismatch (`make leak-mc`, 8 samples at ss_cold, the
  tree of bdc56f8) -101.4 to -86.0 dBm: 26 dB under the limit at worst.
- **Noise figure** is an estimate from `.noise` at 16 frozen LO phases with the corner's own
  LO levels (`benches/noise.sp` says how), not a periodic noise analysis, which ngspice
  lacks. It is a stretch row: printed, gating nothing; it misses 12 dB at ss_hot and ff_hot
  after three recorded attempts (doc/failures.rst, 15).
- **IIP2** is the model's, as the specification defines it (the iip2 bench): in each
  sample, the lowest of the I and Q outputs in both ranges, at the rows' test level of two
  -35 dBm tones. The gate rows hold it against the chain's own two-tone transients in 4
  samples; `make iip2-mc` holds it over 200 samples at each cold corner.
- **model_agreement and iip2_check** hold the model against transistor runs: the first on
  the high-range gain at every corner, the second on IIP2 with a stated 4 mV offset on one
  switch's gate (set by the bench), at tt.

## The model

`model/pqm_model.py` is the model: conversion gain, I/Q imbalance, IM2 from mismatch (the
front end's and the IF amplifiers' own) and noise, written as equations with their symbols
and units in the names. `model/blockruns.py` makes the parameters from block runs of the
same corner and sample, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, from one deck of
every block in pqm_top's order (`benches/model/blocks.spice`), in up to four ngspice runs:

- **averaged run** (`benches/model/avg.sp`): the whole IP with the LO frozen in one of its
  switched states (the divider's latch outputs held apart), so that the Gm's drains sit at
  their level between the LO's crossings and each mixer output carries its LO-averaged
  current. It gives H (the Gm's v_gs per volt of half the EMF, .ac at the tone), the Gm's
  DC sweep with its drains on the core (g1, b2, c2), and, with the switches turned off and
  their DC replaced by sinks, M: the I and Q outputs per unit current into each mixer
  output, both ranges, at 5, 7.5, 10 and 12.5 MHz (the IF amplifiers' part from .ac at the
  LO-averaged operating point).
- **switching run** (`benches/model/core_tran.sp`): the LO running, the Gm biased on XP/XN
  with its gates quiet, the mixer outputs held at the averaged run's levels; test currents
  drawn from the drains one at a time, each in its own slot at the frequency where it is
  used: by default a differential current at f_LO + 5 MHz alone (T_conv, the gain; the
  differential and common-mode currents at 5 MHz, T_dd and T_cd, feed only the quasi-static
  form, and no bench asks for them now). Each output current is read over whole periods of
  its frequency and carried to the outputs through M. The IF
  amplifiers, pqm_top's last instances, are left out of this run, so every other device
  keeps its draw; the runs print the bias diodes' voltages, and a sample whose runs differ
  fails.
- **front end's two-tone run** (`benches/model/core_tran.sp` again, no test currents): the LO
  running, two RF tones of the rows' test level (-35 dBm each at f_LO + 7.5 and 12.5 MHz)
  from the 200 ohm source, and the mixer outputs free on the pole capacitors and a linear
  stand-in of the IF amplifiers' inputs (R1 into a virtual ground held differentially, its
  common mode through R2 at the output's level), so that they swing as in the chain, with
  the common-mode swing that the Bixer puts there (each quad's common-mode current carries
  the other channel's baseband). Each mixer output's voltage at 12.5, 7.5 and 5 MHz over a
  400 ns window after 150 ns (the outputs' pole, which the tones' start rings) gives the
  Norton currents J = Z^-1 V (Z, the load network's impedances from the averaged run), and
  through M each output's tones Y_a, Y_b and the front end's own difference product P_fe:
  the Gm at RF behind its input network, the switches' own second-order response, the LO
  and the core's response to its outputs' swing, as the chain has them (doc/failures.rst 37
  and 39).
- **IF amplifiers' run** (`benches/model/avg.sp` again, in M's state: switches off, the bench
  clock held still): the currents that the core drove into the mixer outputs in the two-tone
  run, pushed in at 12.5 and 7.5 MHz. Its sinks are first set so that each mixer output takes,
  at its mean level in the two-tone run, what the running core gave it there (the mean
  current, against what the loads give the node at that level, read with the node held):
  the DC offset that the switches' offsets leave at the IF amplifiers' inputs with the LO
  running is then in this run (doc/failures.rst 34). The IF amplifiers see the chain's
  source impedance (RL, R1, the pole capacitors). High range, then low, each over one 400 ns
  window after 200 ns: each output's tones and 5 MHz product give
  k_if = P / (Y_a conj(Y_b)), the IF amplifier's own second-order product with its phase.
  With no RF in it the run takes a 0.5 ns step; its operating point before the sinks move
  must match the averaged run's (the mixer outputs, the IF amplifiers' bias) or the sample
  fails.

IIP2 is then P_tone + 20 log10(sqrt(|Y_a| |Y_b|) / |P_fe + k_if Y_a conj(Y_b)|) at each
output in each range, the lowest over I, Q and both ranges. The quasi-static form (b2 and
c2 from the DC sweep through T_cd and T_dd) read the front end's product 5 to 15 dB too
small in mismatch samples, since it holds no RF in the core (doc/failures.rst 27); the model
keeps its equation, and no bench runs it now.

Six command benches use it: `model` (gain_err_db, the model's high-range gain less a
chain transient's, `benches/ssb.sp` at the same corner; beside it the model's gain in both
ranges, SSB, I/Q errors and DSB noise figure), `iip2` (each sample's iip2_dbm and beside it
each output's and range's figure, the front end's alone, |k_fe| and |k_if|; about 45 s a
sample here), `iip2_check` (the model's IIP2 against a two-tone chain transient for a
stated test imbalance, a 4 mV offset on the gate of the I quad's switch from SIP to IP, set
by the bench through the switch's delvto, the switch found by its nets in the netlist that
runs; the project's own row iip2_check holds them within 2 dB),
`iip2_gate` (the same two-tone comparison on each sample's own mismatch, no bench offset,
both ranges, I and Q, 4 samples at ss_cold: the project's own rows iip2_gate_transistors,
the transistors' lowest at least 40 dBm, and iip2_gate_model, the model's lowest within 3 dB
of it), `fe_im2_sus` (the front end's own IIP2 at one corner without mismatch, once bare and
once with each bench-side stand-in for a mismatch: 2 and 4 mV on one switch's gate, RL of
one output 0.2 % low, 2 mV on one Gm gate, RS of one branch 2 % high, about 10 mV on one LO
line; each stand-in's own product read apart from the circuit's floor; on the schematic
core, whose devices it names) and `model_bb` (the gain against baseband frequency, for the
record). Each exits non-zero when a run or a fit fails. What the model leaves out is named
in its docstring: for noise, the switches' and the LO's noise; and the low range's front-end
product takes the high range's Norton currents (the stand-in's common mode is the high
range's). With its outputs held, as before, the front-end run read the check's 4 mV case
13.97 dB over the chain (doc/failures.rst 37).
`tests/test_model.py` holds its known-answer tests (an IIP2 from a known IM2 coefficient,
the first circuit's RL mismatch worked by hand, an IIP2 from a known two-tone run, the two
products adding in phase and cancelling in antiphase, a conjugate slip, k_if and the front
end's products from synthetic runs (a load twice as large halving the Norton currents, Z
taken the right way round), the two-tone source's level, SSB from a known gain and
phase error, noise densities that add to a known figure, the window's rejection of the LO,
the Gm sweep's fit, the tone plan clear of third-order products, the IF run's sinks from the
front end's mean currents with their sign, the check's switch found by its nets whichever way the
extraction writes it, and garbled or missing run outputs, which must fail).

## The two commands

On a fresh machine of this kind (the kit in `$PDK_ROOT`, ngspice, Magic, netgen, KLayout and
`signoff` on the PATH):

```
make setup sim        # the main job: the whole chain at typical (extracted core), its figures printed
bash .ci/run          # installs what the project uses, then runs the tests: make check
```

`make check` installs nothing. It draws and extracts the core (`make extract`), runs the
tests (`pytest`) and `signoff run` on every configuration in `signoff/`, then prints
`signoff/pending`. Other targets: `make layout` draws the core and the LO path (build/gds/,
never committed), `make extract` also extracts them, `make blocks` runs the block benches at tt (LO
path, IF amplifier, pole), `make corners` runs the chain at every corner and supply end,
`make leak-mc` runs the LO leakage in 8 mismatch samples at ss_cold, `make gm-mc` the Gm's
current in 30 samples at each cold corner, `make plots` remakes the plots and the pictures
of the drawn blocks, `make iip2-mc`, `make iip2-check`, `make bb-gain`, `make pin-sweep`,
`make clock-sweep` and `make crossed` make the datasheet's records (below), and `make
tables` remakes the sizing tables.

## Sign-off

The project needs the sign-off command `signoff`, which this kind of machine provides. The
project writes the circuits, the layout scripts, benches, posts and measurement code;
`signoff` runs the benches at every corner, supply end and mismatch sample, checks the
drawn core and the drawn LO path (DRC, LVS, extraction), and judges each figure against the
locked limits. Its last line is the verdict. **Only SIGNOFF PASS is signed off.** In the run above all three configurations ended
**SIGNOFF PASS**: every locked row and every row of the project's own was met, and every
planted fault caught.
`signoff/pending` still holds what the sign-off does not judge: the stretch noise row
(printed, gating nothing; unmet at the hot corners after three recorded attempts,
doc/failures.rst 15), the IF amplifier's second pass (not taken), and the parts not built
yet (power-down, the DC-offset loop, and the netlists not yet in their final form). The IP's
sign-off covers the circuit as it stands: the core and the LO path drawn and extracted, the
duty corrector running, and no power-down or DC-offset loop.

Planted faults, each a patch under `tests/faults/` whose first lines say it is a
deliberate test bug:
- `swap_q_lo.patch` swaps the Q quad's LO pair at the top; function_tt catches it (one tt
  chain run reads iq_phase_deg near -90).
- `gm_cap_to_drain.patch` ties pqm_gm's two gate-source capacitors to the drains, a
  one-letter slip on each line. By hand (the patch's comment) it costs about 5 dB of gain;
  the model's transconductor has no gate-to-drain path, so model_agreement_tt (the project's
  own row: model_agreement at tt alone, one run) catches it (a
  run of the model bench at tt on the tree of 5de5c5e with the patch applied read gain_err_db
  -7.65 dB, model against extracted; the CI runs since caught it, CI, 69c7437 among them).
- `rl_order_typo.patch` types one load unit of the RL bank's second row as QP instead of
  QN in the layout script's common-centroid table; the rebuilt core fails LVS.

## Plots

Made by `make plots` on the tree of 69c7437 (2026-12-21): `doc/plots.py` runs `benches/bixer_plot.sp`
at tt on the **schematic** (it reads the switch currents by device name, which the
extracted core renumbers), and `layout/plot_core.py` draws the built GDS.

![Bixer branch currents](doc/bixer_currents.png)

The four switch currents of the Gm's P side over two LO periods (2.6 mA a side at tt). At
any moment one I gate and one Q gate are high, but rarely at the same level, and through
the splitting resistors the switch whose gate is higher takes nearly all of its side's
current: each switch conducts for about a quarter of the LO period and a quad carries
almost nothing around its own crossing, a quarter-period steering.

![I and Q outputs](doc/iq_outputs.png)

The I and Q differential outputs for a -40 dBm tone 5 MHz above the LO, high range: Q lags
I by 90 degrees (iq_phase_deg = phase(I) - phase(Q) = +90).

![The drawn core](doc/pqm_quad_core_layout.png)

The drawn core, 132.00 x 76.40 um (`layout/plot_core.py` on the GDS of 69c7437's script). West: XP
and XN enter on the four splitting resistors (res_generic_po w 20, l 7.3, each head two
rows of 58 licons; one column, current along y, dummies at both ends, each pair's X heads
facing each other under one plate). Middle: the eight switches (W 80 um in 8 fingers, L
0.15 um each) in a 2 x 4 array inside one p-tap guard ring, each switch split into halves
placed point-symmetric about the centre (row 1 SIP SQP SIN SQN, row 2 the same turned 180
degrees), the two switches of a pair sharing their source strips, dummy fingers at the row
ends; every n-diffusion lies within 13.6 um of the ring. The LO bundle runs on metal 3
through the channel between the rows, shielded by grounded lines, each line the same length
with the same crossings (its extracted wiring capacitance 35.7 to 36.7 fF a line, each net's
capacitors summed from `make extract`). East: the sixteen RL units in two rows in
common-centroid order (A B C D D C B A over its mirror, dummies at the ends) under a
metal-4 VDD plate; IP, IN, QP and QN leave east. The outputs' wiring capacitance differs with
the order of the drain tracks (IP 101, IN 116, QP 117, QN 107 fF): at most 15 fF against the
18.7 pF pole capacitor.

![The drawn LO path](doc/pqm_lo_div2_layout.png)

The drawn LO path, 204.62 x 81.45 um, 16,667 um2 (`layout/plot_core.py` on the GDS of
`layout/pqm_lo_div2.py`; signoff's figure pqm_lo_div2.area_um2), one flat cell in one p-tap
guard ring. West: the four LO lines leave on metal 3 as one bundle of equal length, in the
core's order, with grounded lines between and outside, and beside them the duty corrector's
phase detector: the eight coupling capacitors (each LO line carries the same two) and the two
XNOR cells, the second drawn as the first turned half a turn so that I+ maps to Q+. Middle:
the two LO buffers and the two latches, the Q half the I half's mirror image about the
bundle, the four latch nets on four equal metal-4 lines that span both halves (a divide-by-two
loop has one inversion, so the cross wiring cannot be a mirror image; every stub crosses the
whole bus), the clock lines to both latches of equal length with one crossing each. East:
the clock buffer with its input low-pass and gate MIMs, the corrector's integrator and
correction pair; CKP and CKN enter east, IB on the north edge. Pairs are interdigitated with
dummies at the row ends and the load resistors side by side with dummies. Extracted wiring
capacitance (each net's capacitors summed from `make extract` on the tree of ff5f1dd): 57.1 to 57.3 fF on each LO
line, 34.5 to 35.9 fF on the latch nets, 15.3 and 15.6 fF on the two clock lines; 1,568 fF in
all.

## Datasheet

`doc/datasheet.rst` holds the pins and their levels, the clock's input range, the operating
conditions, every row with its minimum, typical and maximum and the run and source of each,
and the records too long for CI, each a make target whose script is committed and whose
PNG is in `doc/`:

- `make iip2-mc`: IIP2 over 200 mismatch samples at each of ss_cold and sf_cold, from the
  model (doc/iip2_mc.py): yield and worst, `doc/iip2_hist_ss_cold.png` and
  `doc/iip2_hist_sf_cold.png`. Last run on the tree of bdc56f8 (the circuit of CI,
  69c7437): 200 of 200 at 40 dBm or more at each corner, worst 42.56 dBm (ss_cold) and
  41.86 dBm (sf_cold); 56 min on 8 cores for both. On the tree of dcd093e, before the tail,
  169 and 178 of 200.
- `make iip2-check`: the gate bench (iip2_gate), the model against the transistors'
  two-tone chain on 8 mismatch samples at ss_cold, both ranges, I and Q
  (benches/iip2_check.py --gate; the rows run it on 4). Last run on the tree of bdc56f8:
  the transistors' lowest 42.40 to 56.96 dBm, the model within -0.03 to +0.45 dB of it.
- `make leak-mc`: the LO leakage in 8 mismatch samples at ss_cold, with both drawn blocks
  extracted. Last run on the tree of 6649be2 (the duty corrector's range not yet halved,
  doc/failures.rst 44): the LO line -96.1 to -82.2 dBm (sd 4.8 dB), the 1.76 GHz line
  -105.3 to -85.2 dBm, the common mode -83.9 to -72.1 dBm; without mismatch -146.8 dBm. The
  tree of bdc56f8, the LO path a schematic: -101.4 to -86.0 dBm.
- `make bb-gain`: the model's gain against baseband frequency at tt, ss_cold and ff_hot
  (doc/bb_gain.py, `doc/bb_gain.png`; the tree of bdee15e, not run again).
- `make pin-sweep`: the high-range gain against input power with its 1 dB point at tt
  (doc/pin_sweep.py, `doc/gain_vs_pin.png`; recorded on the tree of bdee15e, not run
  again).
- `make clock-sweep`: the I/Q phase and gain against the clock's duty (45 to 55 % in five
  points, 0.6 V pk-pk a side) and swing (0.3 to 1 V pk-pk a side, 50 %) at tt, ss_cold and
  ff_hot, both drawn blocks extracted, no mismatch (doc/clock_sweep.py,
  `doc/iq_vs_clock.png`): last run on the tree of cfd998d: the I/Q phase error -0.043 to +0.167 degree over 45 to 55 % (ff_hot the widest) and 0.058 to 0.069 degree over 0.3 to 1 V, the I/Q gain -0.003 to +0.022 dB, the SSB 56.5 to 65.0 dB; without the corrector -4.39 to +4.56 degrees at tt (the tree of bdee15e). 27 runs.
- `make duty-mc`: the sideband suppression with the clock at 45 % and at 55 % duty, 16
  mismatch samples each at ss_cold, 1.62 V, both drawn blocks extracted (doc/duty_mc.py,
  build/duty_mc/ssb.csv): last run on the tree of cfd998d: 16 of 16 samples at 28 dB or more at each duty, worst 34.67 dB at 45 % and 34.98 dB at 55 % (sample 13 at both), medians 43.0 and 42.8 dB; the I/Q phase error -1.44 to +0.76 degree (sd 0.62 and 0.66 degree), the I/Q gain's sd 0.13 dB.
- `make crossed`: each block's bench and the whole chain at twelve crossed corners beyond
  the locked ones (corners/crossed.toml, corners/README.md); every locked limit held on the
  tree where it was last run (corners/README.md), not run again on this one.

## Simulation time (design-review R9)

Each bench's run time in the run CI, cfd998d: the wall time of each ngspice run (or command
bench), one thread each, eight at once on 8 cores, from the run folders' time stamps. During
its first 40 minutes two records (`make duty-mc` and `make clock-sweep`, three threads) ran
on the same machine, so these times, and CI's, read longer than the circuit alone needs.

| bench | runs | seconds a run | seconds in all |
|---|---|---|---|
| iip2 (the model's averaged run, the front end's two-tone run of 0.55 us and the IF amplifiers' run) | 60 samples | 97 to 223 | 7428 |
| ssb (0.25 us: a 150 ns window after 100 ns; 60 samples and the 4 duty rows) | 64 | 60 to 126 | 5277 |
| chain (0.42 us of the whole IP) | 11 | 140 to 169 | 1722 |
| noise (an LO run, then .noise at 16 phases) | 5 | 324 to 372 | 1699 |
| iip2_gate (the model's runs and a 1.2 us two-tone chain transient) | 4 samples | 100 to 438 | 1373 |
| p1db (0.8 us, three levels) | 5 | 236 to 303 | 1328 |
| lo_leak (an operating point, then 0.35 us from a supply ramp) | 5 | 186 to 193 | 944 |
| model (block runs, noise runs and a 0.25 us chain transient) | 5 | 148 to 200 | 816 |
| iip2_check (the model's runs and a two-tone chain transient) | 1 | 266 | 266 |
| supply (0.4 us) | 1 | 156 | 156 |
| startup, stab | 10 | 1 to 5 | 28 |
| the planted circuit faults (function_tt and model_agreement_tt) | 2 | | 116 of wall time |
| the drawn LO path: DRC, LVS, extraction, lo_path (3 corners) | | | about 60 |
| the drawn core: DRC, LVS, extraction, core_iq (3 corners), layout fault | | | about 30 |

The whole CI, `time bash .ci/run` on the clean clone of cfd998d with an empty HOME, took
**52 min 35 s** on 8 cores and **275 CPU minutes** (271 min 3 s user, 3 min 28 s sys): pip,
74 tests, both drawn blocks' builds and extractions, the three sign-off runs with their
faults. **That is over CI's budget** (30 minutes and 180 CPU minutes; the run of 69c7437,
before this round, took 24 min 13 s and 160 CPU minutes). Why: the duty corrector adds 23
transistors to the LO path, whose 24 ran in every whole-IP run and in every block run of the
model, and the extraction adds its wiring. Run side by side on this machine (one thread
each, while working), the model's front-end two-tone run of one iip2 sample took 27 s with
the LO path of 69c7437, 43 s with the corrector (schematic) and 47 s extracted; one chain run
73 s and 83 s (extracted); an iip2 sample 50 s and 82 s. The iip2 row's 60 samples carry
most of it. On a 2-core machine this CI would run about 140 minutes of wall time, over CI's
120. Not done yet, and the next cut: the model's runs hold the LO path running for 0.55 us a
sample; the tone plans that would halve the windows read higher before (doc/failures.rst 35).

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file, as hand-written subcircuits; the reason for each size beside the device |
| `layout/` | `pqm_quad_core.py` (the gdstk script that draws the core), `pqm_lo_div2.py` (the one that draws the LO path), `merge_fingers.py` (merges the extracted fingers for simulation), `plot_core.py` (the pictures) |
| `benches/` | plain ngspice decks, one per figure group, with Python posts where a figure needs one; `benches/inc/` the shared sources and loads |
| `pqm/measure.py` | the measurement module (tone fits, gain, I/Q, SSB, P1dB, power, IIP2, settling) |
| `sizing/` | `gmid.py` and `cml_table.py`, which sweep the kit's devices in ngspice and write `sizing/tables/` (generated) |
| `signoff/` | the sign-off configurations (the IP, kind models; the drawn core and the drawn LO path, kind analog), the locked limits (copy) and `pending` |
| `tests/` | pytest tests of the measurement code, posts, the model and its block runs' measurement code, and finger merging; `tests/cases/` test inputs written here (synthetic records generated by `make_cases.py`, the noise toy blocks, a small extracted netlist); `tests/faults/` planted faults |
| `model/` | `pqm_model.py` (the model's equations), `blockruns.py` (the block runs that feed it); their decks in `benches/model/` |
| `corners/` | the crossed corners' configuration, its collecting script and its record (not run by CI) |
| `doc/` | `datasheet.rst`, `design_review.rst` (findings and their coverage), `failures.rst` (design failures, causes and fixes), the plots and the scripts that make them and the records (`plots.py`, `pin_sweep.py`, `clock_sweep.py`, `iip2_mc.py`, `bb_gain.py`, with `records.py`) |

The technique and the figures that this IP is set against come from "A CDMA2000 Zero-IF
Receiver With Low-Leakage Integrated Front-End" (IEEE Journal of Solid-State Circuits,
2004): section IV (the mixer and its Bixer current splitting), section VI (the LO path)
and Table II (mixer and baseband results). The paper is not in the repository.
