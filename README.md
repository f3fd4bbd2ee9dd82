# ponquadmixer

ponquadmixer is the 880 MHz quadrature downconversion front end of the sub-GHz radio in a
wearable health monitor, in SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It takes a
200 ohm differential RF input to differential I and Q baseband outputs, with two gain ranges
chosen by one pin (HG). Its mark is the Bixer: one inductively degenerated MOS
transconductor feeds both switching quads through splitting resistors, which steer each
side's current away from the quad that is in transition. A CML divide-by-two makes the
quadrature LO from a 1.76 GHz clock, resistive loads with capacitors set a pole near 15 MHz,
a two-stage fully differential IF amplifier switches between 0 and +16 dB, and a
self-biased reference with its start-up feeds every block. Every block is a hand-written
SPICE subcircuit on the kit's devices (`spice/`), simulated in ngspice. The switching core
(the eight switches with their splitting and load resistors) is drawn by one gdstk script
(`layout/pqm_quad_core.py`), checked with KLayout, Magic and netgen, and simulated from its
extracted netlist in every bench that holds it.

```
RFP o-Lg-+ pqm_gm      XP,XN   pqm_quad_core (drawn)             pqm_polecap  pqm_ifamp x2
RFN o-Lg-+ CS pair  ---------> RS -> I quad -> IP,IN (RL to VDD) ---||-----> IOUTP/IOUTN
           Ls to VSS           RS -> Q quad -> QP,QN (RL to VDD) ---||-----> QOUTP/QOUTN
CKP/CKN 1.76 GHz -> pqm_ckbuf -> 2 pqm_cml_latch (/2) -> 2 pqm_lobuf -> LOIP/LOIN, LOQP/LOQN
pqm_bias (threshold-difference beta multiplier, start-up) -> IB_GM IB_LO IB_IFI IB_IFQ
HG (range pin) -> pqm_iffb (R1 fixed; R2, or R2 par R2b through a transmission gate)
```

## Results

Every row of the locked limits (`signoff/ponquadmixer.limits.toml`) and the project's own
row, from the run **"CI, bdee15e"**: `bash .ci/run` (pip, the tests, `make check`: the drawn
core built and extracted, `signoff run` on `signoff/ponquadmixer.toml` and
`signoff/pqm_quad_core.toml`) on a clean clone of commit bdee15e, 2026-12-20, with an empty
HOME and only `shared/` beside it, 8 cores; its figures are in that clone's
`build/signoff/ponquadmixer/spec/values.csv`. Both configurations ended **SIGNOFF PASS**.
**Extracted** means: the drawn core's extracted netlist (Magic, wiring capacitance, its
fingers merged: `make extract`) with every other block as its schematic (hand-written
netlists; the Gm-to-core route keeps an estimated 20 fF a side). signoff's own table labels
these rows "schematic", since most blocks are; the run folders' netlists hold the extracted
core. **Model** means model/pqm_model.py fed by block runs (the drawn core extracted in
them). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, res/cap high), ss_hot (1.62 V,
85 C, high), ff_hot (1.98 V, 85 C, low), sf_cold (slow nfet, fast pfet, 1.62 V, -20 C,
high). Where a row runs at both supply ends, a cell gives the value at 1.62 V / 1.98 V.

| row | limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | from |
|---|---|---|---|---|---|---|---|
| conversion_gain_high (dB) | >= 20 | 24.71 / 25.39 | 25.19 / 25.86 | 23.94 / 24.67 | **22.79** / 23.83 | 25.12 / 25.92 | extracted |
| gain_step (dB) | 14.5 to 17.5 | 16.15 / 16.21 | 16.05 / 16.13 | **15.77** / 15.88 | 16.17 / 16.22 | 16.04 / 16.13 | extracted |
| input_p1db_high (dBm) | >= -22 | -15.56 | **-17.35** | -16.69 | -14.51 | -17.23 | extracted |
| sideband_suppression (dB), 30 samples at 1.62 V | >= 28 in every sample | | worst 34.28 (sample 3), mean 42.4, sd 5.7 | | | worst **33.82** (sample 2), mean 41.3, sd 5.0 | extracted |
| lo_leakage (dBm) | <= -60 | -133.8 | -140.4 | -142.8 | **-131.1** | -137.4 | extracted, no mismatch; see below |
| iip2 (dBm), 30 samples at 1.62 V | >= 40 in every sample | | worst **41.62** (sample 28), mean 48.9, sd 3.5 | | | worst 42.46 (sample 28), mean 49.7, sd 3.8 | model |
| supply_current (mA) | <= 16 at tt | 13.58 (the larger range) | | | | | extracted |
| noise_figure_dsb (dB), stretch | <= 12 | 11.24 | 10.46 | 12.81 unmet | **13.35 unmet** | 10.71 | extracted, an estimate from .noise at frozen LO phases |
| function_tt (deg) | 85 to 95 at tt, 1.8 V | 90.08 | | | | | extracted |
| function (deg) | 85 to 95 | 90.08 / 90.08 | 90.08 / 90.08 | 90.09 / 90.09 | 90.08 / 90.08 | 90.08 / 90.08 | extracted |
| ifamp_stability (deg) | >= 60 | 70.95 | 71.41 | 75.34 | **67.15** | 72.81 | schematic (the IF amplifier alone) |
| ifamp_cmfb_stability (deg) | >= 45 | 104.5 | 102.2 | 107.1 | 106.3 | **101.1** | schematic |
| bias_startup (us) | <= 5 | 0.33 | **0.52** | 0.51 | 0.10 | 0.51 | schematic (pqm_bias alone) |
| model_agreement (dB): model less chain | -1 to 1 | -0.23 | -0.36 | -0.36 | -0.07 | **-0.38** | model against extracted |
| iip2_check (dB), the project's own: model less transistors, RL at IP shunted 2 % | -2 to 2 | -0.55 (model 34.63, transistors 35.19 dBm) | | | | | model against extracted |

Bold: the worst value of the row. The drawn core's own configuration
(`signoff/pqm_quad_core.toml`, same run) ended **SIGNOFF PASS**: DRC clean in KLayout's deck
and Magic's full rules, LVS matched (28 devices, 12 ports), 642.6 fF of wiring capacitance,
and its row core_iq_gain_balance (the I/Q gain imbalance that the drawing adds, the core
alone from bench sources, limit 0.05 dB) read 0.0058 (tt), 0.0061 (ss_cold) and 0.0052 dB
(ff_hot), extracted. Its planted layout fault was caught. The core's area is
**9235 um^2** (120.88 x 76.40 um; `pqm_quad_core.area_um2`).

Mismatch spread in the sideband_suppression samples (the ssb bench, 30 samples at each of
ss_cold and sf_cold, 1.62 V, extracted core):

| figure | ss_cold | sf_cold |
|---|---|---|
| I/Q gain error (dB): range, sigma | -0.258 to 0.201, 0.122 | -0.298 to 0.251, 0.150 |
| I/Q phase (deg): range, sigma | 87.92 to 91.51, 0.82 | 87.94 to 91.43, 0.80 |
| high-range gain (dB): range, sigma (design-review F3) | 24.85 to 25.34, 0.14 | 24.78 to 25.24, 0.13 |
| LO swing at the quad gates (V pk-pk a side): range, sigma (F7) | 0.878 to 0.948, 0.018 | 0.887 to 0.944, 0.015 |

The Gm's DC current spreads 4.1 % at ss_cold and 3.8 % at sf_cold (1 sigma, 30 samples,
`make gm-mc`, schematic pqm_bias and pqm_gm, commit 37b2cc3's tree; those blocks are
unchanged since).

Extra figures of the chain bench (same run, extracted core; targets from the plan, not
rows), at 1.62 V / 1.98 V:

| figure | target | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| gain_low_db (dB): the front end, IF at 0 dB | about 7 | 8.56 / 9.18 | 9.14 / 9.73 | 8.16 / 8.78 | 6.62 / 7.61 | 9.08 / 9.79 |
| steer_pct (%): current in a quad at its own crossing | < 20 | 4.1 / 3.4 | 2.3 / 2.1 | 6.0 / 4.9 | 8.4 / 8.6 | 0.7 / 0.5 |
| lo_swing_v (V pk-pk a side at the quad gates) | >= 0.6 | 0.883 / 0.956 | 0.927 / 1.01 | 0.818 / 0.897 | 0.724 / 0.801 | 0.925 / 0.995 |
| headroom_gm_mv (mV): Gm pair's least V_DS - V_DSAT | > 0 | 321 / 599 | 303 / 584 | 297 / 581 | 304 / 568 | 355 / 631 |
| headroom_if_mv (mV): IF input pair and tail (F1) | >= 150 | 263 / 434 | 280 / 454 | 283 / 465 | 249 / 405 | 263 / 384 |
| vds_sw_min_mv (mV): the switches' least V_DS | > V_DSAT (0.11 to 0.2 V) | 696 / 666 | 734 / 716 | 717 / 702 | 730 / 679 | 678 / 644 |
| s11_db (dB) | | -17.3 / -26.0 | -13.8 / -18.7 | -12.3 / -15.0 | -15.0 / -21.4 | -13.5 / -18.1 |

At tt and 1.8 V: gain_high_db 25.09, gain_low_db 8.91, steer_pct 3.8, LO swing 0.923 V,
S11 -21.2 dB. The LO buffers' larger swing (pqm_lobuf, for IIP2: doc/failures.rst 20)
raised the gain by about 0.45 dB and sharpened the steering, and lowered the LO's low level
by about 0.25 V; the switches' V_DS and the IF pair's headroom held. The switches' V_DSAT
can't be read from the extracted core (its devices have no schematic names), so the chain
prints their least V_DS instead. The pole bench (`signoff sim signoff/ponquadmixer.toml
pole`, commit 37b2cc3's tree, extracted core; the loads and IF amplifiers are unchanged
since) gives the mixer pole at 16.8 MHz at tt (12.5 at ss_hot to 22.2 MHz at ff_hot) and
the baseband bandwidth at 11.3 MHz at tt (7.6 to 14.3 MHz).

Notes on what these figures are:
- **LO leakage**: on the extracted core with no mismatch, the leak comes from the drawing's
  own asymmetry: -142.8 to -131.1 dBm. `make leak-mc` (`signoff sim
  signoff/ponquadmixer.toml lo_leak --corner ss_cold --samples 8`, extracted core) gives its
  mismatch spread: -144.5 to -135.9 dBm differential (sigma 3.3 dB) and -103.2 to -97.3 dBm
  common mode over 8 samples at ss_cold (tree of bdee15e, 2026-12-20): more than 70 dB inside
  the limit.
- **Noise figure** is an estimate from `.noise` at 16 frozen LO phases with the corner's own
  LO levels (`benches/noise.sp` says how), not a periodic noise analysis, which ngspice
  lacks. It is a stretch row: printed, gating nothing. It meets 12 dB at tt, ss_cold and
  sf_cold and misses at ss_hot and ff_hot after three recorded attempts
  (doc/failures.rst, 15; the LO buffers' larger swing since took 0.7 dB off at each
  corner); the best figures stand on `signoff/pending`.
- **IIP2** is the model's, as the specification defines it (the iip2 bench, below): in
  each sample, the lowest of the I and Q outputs in both ranges. The table's figures are
  from before the model held the IF amplifiers' own second-order product; with it, the
  first two samples at ss_cold read 26.05 and 35.80 dBm, and the gate (iip2_gate, the
  two-tone chain on each sample's own mismatch) reads the transistors' lowest at 23.12 and
  32.09 dBm against the model's 23.25 and 32.95 dBm (doc/failures.rst 21, open on
  `signoff/pending`). iip2_check then reads -0.26 dB at tt (model 34.93, transistors
  35.19 dBm).
- **model_agreement and iip2_check** hold the model against transistor runs: the first on
  the high-range gain at every corner, the second on IIP2 with a stated 2 % imbalance of one
  load (a bench resistor), at tt.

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
  used: a differential current at f_LO + 5 MHz (T_conv, the gain), and for the record a
  differential and a common-mode current at 5 MHz (T_dd, T_cd). Each output current is
  read over whole periods of its frequency and carried to the outputs through M. The IF
  amplifiers, pqm_top's last instances, are left out of this run, so every other device
  keeps its draw; the runs print the bias diodes' voltages, and a sample whose runs differ
  fails.
- **front end's two-tone run** (`benches/model/core_tran.sp` again, no test currents): the
  switching run's state with two RF tones of the rows' test level (-35 dBm each at
  f_LO + 7.5 and 12.5 MHz) from the 200 ohm source. The held outputs' currents at 12.5, 7.5
  and 5 MHz, carried through M, give each output's tones Y_a, Y_b and the front end's own
  difference product P_fe: the Gm at RF behind its input network, the switches' own
  second-order response and the LO, as the chain has them.
- **IF amplifiers' run** (`benches/model/avg.sp` again, in M's state: switches off, their DC
  in the sinks, the bench clock held still): the currents that the core drove into the
  mixer outputs in the two-tone run, pushed in at 12.5 and 7.5 MHz. The IF amplifiers see
  the chain's source impedance (RL, R1, the pole capacitors). High range, then low, each
  over one 400 ns window after 300 ns: each output's tones and 5 MHz product give
  k_if = P / (Y_a conj(Y_b)), the IF amplifier's own second-order product with its phase.
  With no RF in it the run takes a 0.5 ns step; its operating point must match the averaged
  run's (the mixer outputs, the IF amplifiers' bias) or the sample fails.

IIP2 is then P_tone + 20 log10(sqrt(|Y_a| |Y_b|) / |P_fe + k_if Y_a conj(Y_b)|) at each
output in each range, the lowest over I, Q and both ranges. The quasi-static form (b2 and
c2 from the DC sweep through T_cd and T_dd) read the front end's product 5 to 15 dB too
small in mismatch samples, since it holds no RF in the core (doc/failures.rst 27); the gate
prints it for the record.

Five command benches use it: `model` (gain_err_db, the model's high-range gain less a
chain transient's, `benches/ssb.sp` at the same corner; beside it the model's gain in both
ranges, SSB, I/Q errors and DSB noise figure), `iip2` (each sample's iip2_dbm and beside it
each output's and range's figure, the front end's alone, |k_fe| and |k_if|; about 45 s a
sample here), `iip2_check` (the model's IIP2 against a two-tone chain transient for a
stated test imbalance, RL at IP shunted 2 % by a bench resistor; the project's own row
iip2_check holds them within 2 dB), `iip2_gate` (the same two-tone comparison on each
sample's own mismatch, no shunt, both ranges, I and Q, 4 samples at ss_cold: the project's
own rows iip2_gate_transistors, the transistors' lowest at least 40 dBm, and
iip2_gate_model, the model's lowest within 3 dB of it) and `model_bb` (the gain against
baseband frequency, for the record). Each exits non-zero when a run or a fit fails. What
the model leaves out is named in its docstring: the core's output conductance against the
outputs' swing (under a tenth of the IF amplifier's product in the sample that was run)
and, for noise, the switches' and the LO's noise. `tests/test_model.py` holds its
known-answer tests (an IIP2 from a known IM2 coefficient, the first circuit's RL mismatch
worked by hand, an IIP2 from a known two-tone run, the two products adding in phase and
cancelling in antiphase, a conjugate slip, k_if and the front end's products from synthetic
runs, the two-tone source's level, SSB from a known gain and phase error, noise densities
that add to a known figure, the window's rejection of the LO, the Gm sweep's fit, and
garbled or missing run outputs, which must fail).

## The two commands

On a fresh machine of this kind (the kit in `$PDK_ROOT`, ngspice, Magic, netgen, KLayout and
`signoff` on the PATH):

```
make setup sim        # the main job: the whole chain at typical (extracted core), its figures printed
bash .ci/run          # installs what the project uses, then runs the tests: make check
```

`make check` installs nothing. It draws and extracts the core (`make extract`), runs the
tests (`pytest`) and `signoff run` on every configuration in `signoff/`, then prints
`signoff/pending`. Other targets: `make layout` draws the core (build/gds/, never
committed), `make extract` also extracts it, `make blocks` runs the block benches at tt (LO
path, IF amplifier, pole), `make corners` runs the chain at every corner and supply end,
`make leak-mc` runs the LO leakage in 8 mismatch samples at ss_cold, `make gm-mc` the Gm's
current in 30 samples at each cold corner, `make plots` remakes the plots and the picture
of the drawn core, `make iip2-mc`, `make iip2-check`, `make bb-gain`, `make pin-sweep`,
`make clock-sweep` and `make crossed` make the datasheet's records (below), and `make
tables` remakes the sizing tables.

## Sign-off

The project needs the sign-off command `signoff`, which this kind of machine provides. The
project writes the circuits, the layout script, benches, posts and measurement code;
`signoff` runs the benches at every corner, supply end and mismatch sample, checks the
drawn core (DRC, LVS, extraction), and judges each figure against the locked limits. Its
last line is the verdict. **Only SIGNOFF PASS is signed off.** In the run above both
configurations, `signoff/ponquadmixer.toml` and `signoff/pqm_quad_core.toml`, ended SIGNOFF
PASS: every row met (the stretch noise row is printed and gates nothing), every planted
fault caught. `signoff/pending` still holds three of the project's own items: the stretch
noise row, unmet at the hot corners after three recorded attempts; the IIP2 yield, with one
sample of 200 under 40 dBm in the record (the row's 60 all meet it); and the chain's own
high-range IIP2 from the transistors' two-tone record, which the model leaves out and which
is not yet addressed (doc/failures.rst 15, 20 and 21).

Planted faults, each a patch under `tests/faults/` whose first lines say it is a
deliberate test bug:
- `swap_q_lo.patch` swaps the Q quad's LO pair at the top; function_tt catches it (one tt
  chain run reads iq_phase_deg near -90).
- `gm_cap_to_drain.patch` ties pqm_gm's two gate-source capacitors to the drains, a
  one-letter slip on each line (design-review M5). By hand (the patch's comment) it costs
  about 5 dB of gain, which takes the worst corner under 20 dB; the model's transconductor
  has no gate-to-drain path, so model_agreement catches it (in the CI run the chain read
  18.81 to 20.35 dB over the corners, and the model 7.9 to 9.7 dB under it).
- `rl_order_typo.patch` types one load unit of the RL bank's second row as QP instead of
  QN in the layout script's common-centroid table; the rebuilt core fails LVS.

## Plots

Made by `make plots` on the tree of bdee15e (2026-12-20): `doc/plots.py` runs
`benches/bixer_plot.sp` at tt on the
**schematic** (it reads the switch currents by device name, which the extracted core
renumbers), and `layout/plot_core.py` draws the built GDS.

![Bixer branch currents](doc/bixer_currents.png)

The four switch currents of the Gm's P side over two LO periods. Between crossings, one I
switch and one Q switch share the side's current. As a quad nears its own crossing, its
current falls to almost nothing and the other quad's switch carries nearly all of it. This
is the splitting at work (steer_pct above).

![I and Q outputs](doc/iq_outputs.png)

The I and Q differential outputs for a -40 dBm tone 5 MHz above the LO, high range: Q lags
I by 90 degrees (iq_phase_deg = phase(I) - phase(Q) = +90).

![The drawn core](doc/pqm_quad_core_layout.png)

The drawn core, 120.88 x 76.40 um. West: XP and XN enter on the four splitting resistors
(one column, dummies at both ends). Middle: the eight switches in a 2 x 4 array inside one
p-tap guard ring, each switch split into halves placed point-symmetric about the centre
(row 1 SIP SQP SIN SQN, row 2 the same turned 180 degrees), the two switches of a pair
sharing their source strips, dummy fingers at the row ends; the LO bundle runs on metal 3
through the channel between the rows, shielded by grounded lines, each line the same length
with the same crossings (its extracted wiring capacitance 35.7 to 36.7 fF a line). East: the
sixteen RL units in two rows in common-centroid order (A B C D D C B A over its mirror,
dummies at the ends) under a metal-4 VDD plate; IP, IN, QP and QN leave east. The
outputs' wiring capacitance differs with the order of the drain tracks (IP 101, IN 116,
QP 117, QN 107 fF, each net's capacitors summed from `make extract`): at most 16 fF against the
18.7 pF pole capacitor, which core_iq_gain_balance shows costs under 0.01 dB.

## Datasheet

`doc/datasheet.rst` holds the pins and their levels, the clock's input range, the operating
conditions, every row with its minimum, typical and maximum and the run and source of each,
and the records too long for CI, each a make target whose script is committed and whose
PNG is in `doc/`:

- `make iip2-mc`: IIP2 over 200 mismatch samples at ss_cold, from the model
  (doc/iip2_mc.py): yield and worst, `doc/iip2_hist.png`. On the tree of bdee15e: 199 of 200
  at 40 dBm or more, the worst 39.03 dBm (sample 115), median 49.8 dBm.
- `make iip2-check`: the gate bench (iip2_gate), the model against the transistors'
  two-tone chain on 8 mismatch samples at ss_cold, both ranges, I and Q
  (benches/iip2_check.py --gate; the rows run it on 4).
- `make bb-gain`: the model's gain against baseband frequency at tt, ss_cold and ff_hot
  (doc/bb_gain.py, `doc/bb_gain.png`).
- `make pin-sweep`: the high-range gain against input power with its 1 dB point at tt
  (doc/pin_sweep.py, `doc/gain_vs_pin.png`).
- `make clock-sweep`: the I/Q phase and gain against the clock's duty (45 to 55 %) and
  swing (0.3 to 1 V pk-pk a side) at tt (doc/clock_sweep.py, `doc/iq_vs_clock.png`).
- `make crossed`: each block's bench and the whole chain at twelve crossed corners beyond
  the locked ones (corners/crossed.toml, corners/README.md); every locked limit held.

## Simulation time (design-review R9)

Each bench's run time in the CI run above: the wall time of each ngspice run (or command
bench), one thread each, eight at once on 8 cores; the figures come from the run folders'
time stamps. This machine runs the first circuit's tree about 1.8 times slower than the one
that timed it (its supply bench: 85 s here, 48 s then). The transient benches take a largest
time step of 25 ps (10 ps before): the same figures to 0.01 dB at tt (ssb: 24.598 against
24.587 dB of gain, 61.54 dB of SSB both), about a quarter faster.

| bench | runs | seconds a run | seconds in all |
|---|---|---|---|
| chain (0.6 us of the whole IP) | 11 (5 corners x 2 supply ends, and tt at 1.8 V) | 94 to 122 | 1200 |
| p1db (1.05 us, four levels) | 5 | 163 to 199 | 911 |
| ssb (0.3 us) | 60 samples | 45 to 55 | 2997 |
| iip2 (the model's two block runs of a sample) | 60 samples | 41 to 53 | 2852 |
| iip2, with the IF amplifiers' run (a third block run, 4 to 7 s), measured apart: ss_cold, 2 samples at once, two tries | 2 samples | 46 to 55 | |
| iip2_gate (the model's three block runs and a 1 us two-tone chain transient), measured apart: ss_cold, 2 samples at once | 4 samples in the rows | 240 to 245 | about 980 |
| model (block runs, noise runs and a 0.3 us chain transient) | 5 | 80 to 110 | 473 |
| iip2_check (block runs and a 0.5 us two-tone chain transient) | 1 | 132 | 132 |
| iip2_check, with the IF amplifiers' run and 400 ns windows for its tests at 7.5 and 12.5 MHz, measured apart at tt beside one other run | 1 | 177 | 177 |
| lo_leak (0.35 us from a supply ramp) | 5 | 72 to 81 | 385 |
| supply (0.4 us) | 1 | 75 | 75 |
| noise (an LO run, then .noise at 16 phases) | 5 | 142 to 152 | 733 |
| stab (.ac) | 5 | under 1 | 4 |
| startup (150 us, pqm_bias alone) | 5 | 3 to 4 | 16 |
| the two planted circuit faults (function_tt at tt; model_agreement at five corners) | 6 | | 186 of wall time |
| the drawn core: DRC, LVS, extraction, core_iq (3 corners), layout fault | | | 29 |

The sign-off rows took 1304 s of wall time (21.7 min), the faults 186 s, the drawn core
about half a minute. The whole CI, `bash .ci/run` on the clean clone of bdee15e with an
empty HOME, took **26 min 14 s** on 8 cores (pip, 48 tests, the drawn core's build and
extraction, both sign-off runs with their faults), under the 30 minutes it aims at.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file, as hand-written subcircuits; the reason for each size beside the device |
| `layout/` | `pqm_quad_core.py` (the gdstk script that draws the core), `merge_fingers.py` (merges the extracted fingers for simulation), `plot_core.py` (the picture) |
| `benches/` | plain ngspice decks, one per figure group, with Python posts where a figure needs one; `benches/inc/` the shared sources and loads |
| `pqm/measure.py` | the measurement module (tone fits, gain, I/Q, SSB, P1dB, power, IIP2, settling) |
| `sizing/` | `gmid.py` and `cml_table.py`, which sweep the kit's devices in ngspice and write `sizing/tables/` (generated) |
| `signoff/` | the sign-off configurations (the IP, kind models; the drawn core, kind analog), the locked limits (copy) and `pending` |
| `tests/` | pytest tests of the measurement code, posts, the model and its block runs' measurement code, and finger merging; `tests/cases/` test inputs written here (synthetic records generated by `make_cases.py`, the noise toy blocks, a small extracted netlist); `tests/faults/` planted faults |
| `model/` | `pqm_model.py` (the model's equations), `blockruns.py` (the block runs that feed it); their decks in `benches/model/` |
| `corners/` | the crossed corners' configuration, its collecting script and its record (not run by CI) |
| `doc/` | `datasheet.rst`, `design_review.rst` (findings and their coverage), `failures.rst` (design failures, causes and fixes), the plots and the scripts that make them and the records (`plots.py`, `pin_sweep.py`, `clock_sweep.py`, `iip2_mc.py`, `bb_gain.py`, with `records.py`) |

The technique and the figures that this IP is set against come from "A CDMA2000 Zero-IF
Receiver With Low-Leakage Integrated Front-End" (IEEE Journal of Solid-State Circuits,
2004): section IV (the mixer and its Bixer current splitting), section VI (the LO path)
and Table II (mixer and baseband results). The paper is not in the repository.
