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
rows, from the run **"CI, dcd093e"**: `bash .ci/run` (pip, the tests, `make check`: the
drawn core built and extracted, `signoff run` on `signoff/ponquadmixer.toml` and
`signoff/pqm_quad_core.toml`) on a clean clone of commit dcd093e, 2026-12-20, with an empty
HOME, 8 cores, with no `shared/` beside it (so its lock check had no lock to compare and
read not applicable; a `signoff run` of the same design in the working tree, beside
`shared/`, passed the lock and gave the same figures to the last digit); its figures are in
that clone's `build/signoff/ponquadmixer/spec/values.csv`.
`signoff/ponquadmixer.toml` ended **SIGNOFF OPEN**: every row met but iip2, which misses in
4 of its 60 samples and stands on `signoff/pending` (below); both planted circuit faults
caught. `signoff/pqm_quad_core.toml` ended **SIGNOFF PASS**. **Extracted** means: the drawn
core's extracted netlist (Magic, wiring capacitance, its fingers merged: `make extract`) with
every other block as its schematic (hand-written netlists; the Gm-to-core route keeps an
estimated 20 fF a side). signoff's own table labels these rows "schematic", since most
blocks are; the run folders' netlists hold the extracted core. **Model** means
model/pqm_model.py fed by block runs (the drawn core extracted in them). Corners: tt
(1.8 V, 27 C), ss_cold (1.62 V, -20 C, res/cap high), ss_hot (1.62 V, 85 C, high), ff_hot
(1.98 V, 85 C, low), sf_cold (slow nfet, fast pfet, 1.62 V, -20 C, high). Where a row runs
at both supply ends, a cell gives the value at 1.62 V / 1.98 V.

| row | limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | from |
|---|---|---|---|---|---|---|---|
| conversion_gain_high (dB) | >= 20 | 25.44 / 26.17 | 25.89 / 26.61 | 24.78 / 25.55 | **23.66** / 24.74 | 25.79 / 26.66 | extracted |
| gain_step (dB) | 14.5 to 17.5 | 16.41 / 16.44 | 16.46 / 16.48 | 16.45 / 16.47 | **16.34** / 16.38 | **16.48** / 16.47 | extracted |
| input_p1db_high (dBm) | >= -22 | -15.58 | **-16.66** | -15.58 | -14.73 | -16.59 | extracted |
| sideband_suppression (dB), 30 samples at 1.62 V | >= 28 in every sample | | worst 36.19 (sample 1), mean 44.8, sd 6.5 | | | worst **34.49** (sample 1), mean 43.3, sd 6.9 | extracted |
| lo_leakage (dBm) | <= -60 | -140.1 | -146.8 | -149.6 | **-136.9** | -143.7 | extracted, no mismatch |
| iip2 (dBm), 30 samples at 1.62 V | >= 40 in every sample | | **36.32 unmet** (sample 25), then 39.50 and 39.94; mean 44.6, sd 3.7 | | | 37.78 unmet (sample 25); mean 45.0, sd 3.2 | model |
| supply_current (mA) | <= 16 at tt | 15.19 (the larger range) | | | | | extracted |
| noise_figure_dsb (dB), stretch | <= 12 | 10.90 | 10.34 | **12.76 unmet** | 12.42 unmet | 10.57 | extracted, an estimate from .noise at frozen LO phases |
| function_tt (deg) | 85 to 95 at tt, 1.8 V | 90.05 | | | | | extracted |
| function (deg) | 85 to 95 | 90.05 / 90.05 | 90.05 / 90.05 | 90.07 / 90.06 | 90.06 / 90.06 | 90.05 / 90.05 | extracted |
| ifamp_stability (deg) | >= 60 | 67.44 | 68.32 | 72.05 | 67.19 | **66.56** | schematic (the IF amplifier alone) |
| ifamp_cmfb_stability (deg) | >= 45 | 59.05 | 63.23 | 63.22 | **52.83** | 62.19 | schematic |
| bias_startup (us) | <= 5 | 0.33 | **0.52** | 0.51 | 0.10 | 0.51 | schematic (pqm_bias alone) |
| model_agreement (dB): model less chain | -1 to 1 | -0.20 | -0.25 | -0.21 | -0.03 | **-0.33** | model against extracted |
| iip2_check (dB), the project's own: model less transistors, RL at IP shunted 2 % | -2 to 2 | -0.52 | | | | | model against extracted |
| iip2_gate_transistors (dBm), the project's own: the chain's own lowest IIP2, 4 samples at 1.62 V | >= 40 in every sample | | **40.97** (sample 1) to 49.86 | | | | extracted (transistors) |
| iip2_gate_model (dB), the project's own: the model's lowest less the transistors', the same samples | -3 to 3 | | **-1.99** (sample 2) to +0.66 | | | | model against extracted |

Bold: the worst value of the row. The stability rows run at each corner's own supply; the
stab bench at both supply ends of every corner (`signoff sim signoff/ponquadmixer.toml stab
--at vdd=1.62,1.98`, this tree) reads 66.56 deg differential (sf_cold, 1.62 V) and 51.24 deg
common mode (ss_hot, 1.98 V) at worst. The drawn core's own configuration
(`signoff/pqm_quad_core.toml`, same run) ended **SIGNOFF PASS**: DRC clean in KLayout's deck
and Magic's full rules, LVS matched (28 devices, 12 ports), 850 fF of wiring capacitance,
and its row core_iq_gain_balance (the I/Q gain imbalance that the drawing adds, the core
alone from bench sources, limit 0.05 dB) read 0.0020 (tt), 0.0021 (ss_cold) and 0.0018 dB
(ff_hot), extracted. Its planted layout fault was caught. The core's area is
**10409 um^2** (136.24 x 76.40 um; `pqm_quad_core.area_um2`).

**IIP2, the unmet row.** The model now holds the IF amplifiers' own second-order product
and takes the front end's from a two-tone run of its blocks (section The model); with it, 4
of the iip2 row's 60 samples read under 40 dBm, the worst 36.32 dBm (ss_cold, sample 25, the
Q output; the same sample reads 37.78 dBm at sf_cold). The chain's own two-tone transient on
that sample reads 36.19 dBm against the model's 36.32 (doc/failures.rst 29): the circuit
misses there, not the model. The earlier figures for this row (41.62 dBm at worst) came
from a model that left the IF amplifier's product out and took the front end's from the Gm's
DC sweep, 5 to 15 dB too small (doc/failures.rst 21, 27). What sets the worst samples is the
front end's own product on one side (the switches' second-order response to the RF current,
and the Gm's common-mode product that the switches' offsets turn differential); the IF
amplifier's product, which set the chain's IIP2 at 22.5 to 46.4 dBm before, is now a small
part of it (doc/failures.rst 23, 24). The row stands on `signoff/pending` with its best
figure; the records over 200 samples are in the datasheet.

Mismatch spread in the sideband_suppression samples (the ssb bench, 30 samples at each of
ss_cold and sf_cold, 1.62 V, extracted core, same run):

| figure | ss_cold | sf_cold |
|---|---|---|
| I/Q gain error (dB): range, sigma | -0.210 to 0.268, 0.141 | -0.254 to 0.326, 0.171 |
| I/Q phase (deg): range, sigma | 89.67 to 90.44, 0.18 | 89.63 to 90.36, 0.17 |
| high-range gain (dB): range, sigma | 25.50 to 26.04, 0.15 | 25.42 to 25.91, 0.13 |
| LO swing at the quad gates (V pk-pk a side): range, sigma | 0.908 to 0.966, 0.016 | 0.893 to 0.942, 0.012 |

The I/Q phase's spread fell from 0.82 to 0.18 deg (1 sigma) with the switches at twice the
area and the LO buffers' wider pair. The Gm's DC current spreads 4.1 % at ss_cold and 3.8 %
at sf_cold (1 sigma, 30 samples, `make gm-mc`, schematic pqm_bias and pqm_gm, commit
37b2cc3's tree; those blocks are unchanged since).

Extra figures of the chain bench (same run, extracted core; targets from the plan, not
rows), at 1.62 V / 1.98 V:

| figure | target | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| gain_low_db (dB): the front end, IF at 0 dB | about 7 | 9.02 / 9.73 | 9.42 / 10.14 | 8.33 / 9.08 | 7.32 / 8.36 | 9.31 / 10.19 |
| steer_pct (%): current in a quad at its own crossing | < 20 | -1.8 / -1.6 | -4.5 / -4.5 | 0.2 / -0.9 | 3.3 / 4.1 | -5.7 / -4.7 |
| lo_swing_v (V pk-pk a side at the quad gates) | >= 0.6 | 0.899 / 0.971 | 0.946 / 1.03 | 0.800 / 0.889 | 0.776 / 0.840 | 0.927 / 0.995 |
| headroom_gm_mv (mV): Gm pair's least V_DS - V_DSAT | > 0 | 321 / 603 | 288 / 570 | 288 / 575 | 332 / 600 | 335 / 611 |
| headroom_if_mv (mV): IF input pair and tail | >= 150 | 242 / 411 | 261 / 436 | 263 / 443 | 224 / 377 | 264 / 384 |
| vds_sw_min_mv (mV): the switches' least V_DS | > V_DSAT (0.11 to 0.2 V) | 699 / 667 | 736 / 714 | 734 / 713 | 703 / 647 | 690 / 658 |
| s11_db (dB) | | -17.3 / -26.2 | -13.6 / -18.7 | -12.4 / -15.1 | -15.1 / -21.5 | -13.4 / -18.0 |

At tt and 1.8 V: gain_high_db 25.84, gain_low_db 9.42, steer_pct -1.9, LO swing 0.939 V,
S11 -21.3 dB. steer_pct reads slightly negative at the cold corners since the switches
doubled in width: the chain's reading of a quad's current at its own crossing, less its
zero, comes out a few percent under zero; its cause was not examined (it is a plan target,
not a row, and the Bixer's steering holds, well under 20 %). The pole bench (`signoff sim
signoff/ponquadmixer.toml pole`, commit 37b2cc3's tree, extracted core) gave the mixer pole
at 16.8 MHz at tt (12.5 at ss_hot to 22.2 MHz at ff_hot) and the baseband bandwidth at
11.3 MHz at tt (7.6 to 14.3 MHz); the core and the OTA have changed since and it was not
run again.

Notes on what these figures are:
- **LO leakage**: on the extracted core with no mismatch, the leak comes from the drawing's
  own asymmetry: -149.6 to -136.9 dBm. `make leak-mc` (`signoff sim
  signoff/ponquadmixer.toml lo_leak --corner ss_cold --samples 8`, extracted core, this
  tree) gives its mismatch spread: -143.9 to -137.9 dBm differential (sigma 2.1 dB),
  -162.1 to -145.6 dBm at 1.76 GHz and -103.9 to -97.3 dBm common mode over 8 samples at
  ss_cold: more than 70 dB inside the limit.
- **Noise figure** is an estimate from `.noise` at 16 frozen LO phases with the corner's own
  LO levels (`benches/noise.sp` says how), not a periodic noise analysis, which ngspice
  lacks. It is a stretch row: printed, gating nothing. It meets 12 dB at tt, ss_cold and
  sf_cold and misses at ss_hot and ff_hot after three recorded attempts
  (doc/failures.rst, 15); it reads 0.05 to 0.93 dB lower at every corner than on the tree
  of bdee15e.
- **IIP2** is the model's, as the specification defines it (the iip2 bench): in each
  sample, the lowest of the I and Q outputs in both ranges, at the rows' test level of two
  -35 dBm tones. The gate rows hold it against the chain's own two-tone transients in 4
  samples; `make iip2-check` runs 8 (doc/datasheet.rst).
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
last line is the verdict. **Only SIGNOFF PASS is signed off.** In the run above
`signoff/pqm_quad_core.toml` ended SIGNOFF PASS and `signoff/ponquadmixer.toml` SIGNOFF
OPEN: every row met but iip2, which stands on `signoff/pending` (4 of its 60 samples under
40 dBm, 36.32 dBm at worst; doc/failures.rst 29), and every planted fault caught. **The IP
is not signed off.** `signoff/pending` also holds the project's own open items: the stretch
noise row (unmet at the hot corners after three recorded attempts, doc/failures.rst 15),
the IIP2 yield over 200 samples, and the parts not built yet (the clock's duty corrector,
the LO path's drawing, power-down, the DC-offset loop, and the netlists not yet in their
final form).

Planted faults, each a patch under `tests/faults/` whose first lines say it is a
deliberate test bug:
- `swap_q_lo.patch` swaps the Q quad's LO pair at the top; function_tt catches it (one tt
  chain run reads iq_phase_deg near -90).
- `gm_cap_to_drain.patch` ties pqm_gm's two gate-source capacitors to the drains, a
  one-letter slip on each line. By hand (the patch's comment) it costs about 5 dB of gain,
  which takes the worst corner (ff_hot, 1.62 V) under 20 dB; the model's transconductor has
  no gate-to-drain path, so model_agreement catches it (in the CI run the chain read 20.01
  to 21.25 dB at the five corners' own supply, and the model 7.4 to 9.1 dB under it).
- `rl_order_typo.patch` types one load unit of the RL bank's second row as QP instead of
  QN in the layout script's common-centroid table; the rebuilt core fails LVS.

## Plots

Made by `make plots` on this tree (2026-12-20): `doc/plots.py` runs `benches/bixer_plot.sp`
at tt on the **schematic** (it reads the switch currents by device name, which the
extracted core renumbers), and `layout/plot_core.py` draws the built GDS.

![Bixer branch currents](doc/bixer_currents.png)

The four switch currents of the Gm's P side over two LO periods. With the switches at twice
the area the LO lines carry twice the gate load, and the LO comes out nearer a sine (0.94 V
pk-pk a side at tt): at any moment one I gate and one Q gate are high, but rarely at the
same level, and through the splitting resistors the switch whose gate is higher takes
nearly all of its side's current. Each switch then conducts for about a quarter of the LO
period, and a quad carries almost nothing around its own crossing: the splitting at work,
now close to a quarter-period steering. On the tree of bdee15e, with a squarer LO, one I
and one Q switch shared the side's current between crossings.

![I and Q outputs](doc/iq_outputs.png)

The I and Q differential outputs for a -40 dBm tone 5 MHz above the LO, high range: Q lags
I by 90 degrees (iq_phase_deg = phase(I) - phase(Q) = +90).

![The drawn core](doc/pqm_quad_core_layout.png)

The drawn core, 136.24 x 76.40 um (`make plots` on this tree). West: XP and XN enter on the
four splitting resistors (one column, dummies at both ends). Middle: the eight switches (W
160 um, L 0.15 um each) in a 2 x 4 array inside one p-tap guard ring, each switch split into
halves placed point-symmetric about the centre (row 1 SIP SQP SIN SQN, row 2 the same turned
180 degrees), the two switches of a pair sharing their source strips, dummy fingers at the
row ends, and a p-tap bar across the channel that keeps the wide rows within reach of a tap;
the LO bundle runs on metal 3 through the channel between the rows, shielded by grounded
lines, each line the same length with the same crossings (its extracted wiring capacitance
49.2 to 49.8 fF a line, each net's capacitors summed from `make extract`). East: the sixteen
RL units in two rows in common-centroid order (A B C D D C B A over its mirror, dummies at
the ends) under a metal-4 VDD plate; IP, IN, QP and QN leave east. The outputs' wiring
capacitance differs with the order of the drain tracks (IP 145, IN 161, QP 162, QN 153 fF):
at most 16 fF against the 18.7 pF pole capacitor, which core_iq_gain_balance shows costs
under 0.01 dB.

## Datasheet

`doc/datasheet.rst` holds the pins and their levels, the clock's input range, the operating
conditions, every row with its minimum, typical and maximum and the run and source of each,
and the records too long for CI, each a make target whose script is committed and whose
PNG is in `doc/`:

- `make iip2-mc`: IIP2 over 200 mismatch samples at each of ss_cold and sf_cold, from the
  model (doc/iip2_mc.py): yield and worst, `doc/iip2_hist_ss_cold.png` and
  `doc/iip2_hist_sf_cold.png`. On this tree: 169 of 200 at 40 dBm or more at ss_cold (worst
  35.79 dBm, median 43.95 dBm) and 178 of 200 at sf_cold (worst 36.50 dBm, median
  44.52 dBm), about 16 minutes a corner on 8 cores.
- `make iip2-check`: the gate bench (iip2_gate), the model against the transistors'
  two-tone chain on 8 mismatch samples at ss_cold, both ranges, I and Q
  (benches/iip2_check.py --gate; the rows run it on 4): on this tree the transistors' lowest reads 40.97 to 50.96 dBm in all 8,
  and the model's lowest within 3 dB of it in 7 (sample 6: -3.84 dB, the model lower).
- `make bb-gain`: the model's gain against baseband frequency at tt, ss_cold and ff_hot
  (doc/bb_gain.py, `doc/bb_gain.png`; the tree of bdee15e, not run again).
- `make pin-sweep`: the high-range gain against input power with its 1 dB point at tt
  (doc/pin_sweep.py, `doc/gain_vs_pin.png`; recorded on the tree of bdee15e, not run
  again).
- `make clock-sweep`: the I/Q phase and gain against the clock's duty (45 to 55 %) and
  swing (0.3 to 1 V pk-pk a side) at tt (doc/clock_sweep.py, `doc/iq_vs_clock.png`; the
  tree of bdee15e, not run again).
- `make crossed`: each block's bench and the whole chain at twelve crossed corners beyond
  the locked ones (corners/crossed.toml, corners/README.md); every locked limit held on the
  tree where it was last run (corners/README.md), not run again on this one.

## Simulation time (design-review R9)

Each bench's run time in the CI run above: the wall time of each ngspice run (or command
bench), one thread each, eight at once on 8 cores; the figures come from the run folders'
time stamps (from the first file a run writes to its last, so a few seconds short of the
whole). The transient benches take a largest time step of 25 ps.

| bench | runs | seconds a run | seconds in all |
|---|---|---|---|
| chain (0.6 us of the whole IP) | 11 (5 corners x 2 supply ends, and tt at 1.8 V) | 75 to 118 | 1146 |
| p1db (1.05 us, four levels) | 5 | 173 to 208 | 929 |
| ssb (0.3 us) | 60 samples | 39 to 61 | 3062 |
| iip2 (the model's averaged run, the front end's two-tone run of 0.43 us and the IF amplifiers' run) | 60 samples | 26 to 48 | 2226 |
| iip2_gate (the model's four block runs and a 1.3 us two-tone chain transient) | 4 samples | 275 to 291 | 1127 |
| model (block runs, noise runs and a 0.3 us chain transient) | 5 | 73 to 85 | 401 |
| iip2_check (the model's four block runs and a 0.5 us two-tone chain transient) | 1 | 189 | 189 |
| lo_leak (0.35 us from a supply ramp) | 5 | 56 to 82 | 330 |
| supply (0.4 us) | 1 | 51 | 51 |
| noise (an LO run, then .noise at 16 phases) | 5 | 106 to 126 | 573 |
| stab (.ac) | 5 | under 1 | 3 |
| startup (150 us, pqm_bias alone) | 5 | 2 to 3 | 11 |
| the two planted circuit faults (function_tt at tt; model_agreement at five corners) | 6 | | 133 of wall time |
| the drawn core: DRC, LVS, extraction, core_iq (3 corners), layout fault | | | about 26 |

The sign-off rows took 1369 s of wall time (22.8 min), the faults 133 s, the drawn core
about half a minute. The whole CI, `bash .ci/run` on the clean clone of dcd093e with an
empty HOME, took **26 min 23 s** on 8 cores (pip, 59 tests, the drawn core's build and
extraction, both sign-off runs with their faults), under the 30 minutes it aims at; no
window or step was shortened for it. The IIP2 gate's four samples (1127 CPU s) and the
model's longer runs were about paid for by the iip2 bench, which no longer needs the
switching run's tests (about 45 s a sample alone here, 26 to 48 s as the CI run packed
it).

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
