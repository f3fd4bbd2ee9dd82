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

Every row of the locked limits (`signoff/ponquadmixer.limits.toml`), from the run
**"signoff run, 37b2cc3"**: `make signoff` (`signoff run` on `signoff/ponquadmixer.toml`
and `signoff/pqm_quad_core.toml`) on the tree of commit 37b2cc3, 2026-12-19, 8 cores; its
figures are in `build/signoff/ponquadmixer/spec/values.csv`. The run was made on that
tree before two block benches that no row reads (`pole.sp`, `lo_div2.sp`) had their bias
stand-ins corrected; the later commits change documents and how `make extract` calls
Magic (the same netlist). The clean-clone CI run of commit 1163dbb gave the same
figures, every one (its values.csv compared line by line). **Extracted** means: the
drawn core's extracted netlist (Magic, wiring capacitance, its fingers merged: `make
extract`) with every other block as its schematic (hand-written netlists; the Gm-to-core
route keeps an estimated 20 fF a side). signoff's own table labels these rows "schematic",
since most blocks are; the run folders' netlists hold the extracted core. Corners: tt (1.8 V,
27 C), ss_cold (1.62 V, -20 C, res/cap high), ss_hot (1.62 V, 85 C, high), ff_hot (1.98 V,
85 C, low), sf_cold (slow nfet, fast pfet, 1.62 V, -20 C, high). Where a row runs at both
supply ends, a cell gives the value at 1.62 V / 1.98 V.

| row | limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | from |
|---|---|---|---|---|---|---|---|
| conversion_gain_high (dB) | >= 20 | 24.28 / 24.86 | 24.69 / 25.26 | 23.51 / 24.14 | **22.75** / 23.65 | 24.67 / 25.35 | extracted |
| gain_step (dB) | 14.5 to 17.5 | 16.15 / 16.21 | 16.05 / 16.13 | **15.77** / 15.88 | 16.17 / 16.22 | 16.03 / 16.13 | extracted |
| input_p1db_high (dBm) | >= -22 | -15.25 | -16.08 | -15.93 | -14.33 | **-16.09** | extracted |
| sideband_suppression (dB), 30 samples at 1.62 V | >= 28 in every sample | | worst **34.48** (sample 3), mean 43.5, sd 4.7 | | | worst 34.58 (sample 3), mean 43.6, sd 4.6 | extracted |
| lo_leakage (dBm) | <= -60 | -133.6 | -140.4 | -142.9 | **-130.3** | -137.3 | extracted, no mismatch; see below |
| iip2 (dBm), 30 samples at 1.62 V | >= 40 | | not built | | | not built | model (not built yet; pending) |
| supply_current (mA) | <= 16 at tt | 13.02 (the larger range) | | | | | extracted |
| noise_figure_dsb (dB), stretch | <= 12 | 11.96 | 11.19 | 13.54 unmet | **14.01 unmet** | 11.28 | extracted, an estimate from .noise at frozen LO phases |
| function_tt (deg) | 85 to 95 at tt, 1.8 V | 90.09 | | | | | extracted |
| function (deg) | 85 to 95 | 90.09 / 90.09 | 90.09 / 90.09 | 90.10 / 90.10 | 90.08 / 90.08 | 90.09 / 90.09 | extracted |
| ifamp_stability (deg) | >= 60 | 70.95 | 71.41 | 75.34 | **67.15** | 72.81 | schematic (the IF amplifier alone) |
| ifamp_cmfb_stability (deg) | >= 45 | 104.5 | 102.2 | 107.1 | 106.3 | **101.1** | schematic |
| bias_startup (us) | <= 5 | 0.33 | **0.52** | 0.51 | 0.10 | 0.51 | schematic (pqm_bias alone) |
| model_agreement (dB) | -1 to 1 | not built | | | | | model (not built yet; pending) |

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
| I/Q gain error (dB): range, sigma | -0.194 to 0.114, 0.084 | -0.192 to 0.114, 0.084 |
| I/Q phase (deg): range, sigma | 87.89 to 91.52, 0.83 | 87.92 to 91.54, 0.81 |
| high-range gain (dB): range, sigma (design-review F3) | 24.39 to 24.84, 0.13 | 24.38 to 24.81, 0.12 |
| LO swing at the quad gates (V pk-pk a side): range, sigma (F7) | 0.663 to 0.740, 0.020 | 0.695 to 0.770, 0.020 |

The Gm's DC current spreads 4.1 % at ss_cold and 3.8 % at sf_cold (1 sigma, 30 samples,
`make gm-mc`, schematic pqm_bias and pqm_gm).

Extra figures of the chain bench (same run, extracted core; targets from the plan, not
rows), at 1.62 V / 1.98 V:

| figure | target | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| gain_low_db (dB): the front end, IF at 0 dB | about 7 | 8.13 / 8.65 | 8.64 / 9.13 | 7.74 / 8.26 | 6.59 / 7.43 | 8.63 / 9.23 |
| steer_pct (%): current in a quad at its own crossing | < 20 | 9.8 / 9.4 | 8.8 / 8.3 | 12.6 / 11.9 | 13.2 / 13.0 | 6.5 / 6.3 |
| lo_swing_v (V pk-pk a side at the quad gates) | >= 0.6 | 0.714 / 0.777 | 0.717 / 0.778 | 0.648 / 0.712 | 0.635 / 0.712 | 0.749 / 0.811 |
| headroom_gm_mv (mV): Gm pair's least V_DS - V_DSAT | > 0 | 390 / 675 | 360 / 645 | 366 / 655 | 399 / 676 | 421 / 704 |
| headroom_if_mv (mV): IF input pair and tail (F1) | >= 150 | 257 / 427 | 276 / 453 | 279 / 461 | 236 / 391 | 276 / 398 |
| vds_sw_min_mv (mV): the switches' least V_DS | > V_DSAT (0.11 to 0.2 V) | 627 / 593 | 683 / 663 | 647 / 632 | 612 / 550 | 607 / 566 |
| s11_db (dB) | | -21.0 / -34.3 | -16.5 / -20.6 | -13.7 / -16.0 | -18.2 / -22.4 | -15.8 / -20.7 |

At tt and 1.8 V: gain_low_db 8.42, steer_pct 9.5, S11 -25.7 dB. The switches' V_DSAT can't
be read from the extracted core (its devices have no schematic names), so the chain prints
their least V_DS instead. The pole bench (`signoff sim signoff/ponquadmixer.toml pole`, on
commit 37b2cc3's tree with its bias stand-in corrected, extracted core) gives the mixer pole
at 16.8 MHz at tt (12.5 at ss_hot to 22.2 MHz at ff_hot) and the baseband bandwidth at
11.3 MHz at tt (7.6 to 14.3 MHz).

Notes on what these figures are:
- **LO leakage**: on the extracted core with no mismatch, the leak comes from the drawing's
  own asymmetry: -142.9 to -130.3 dBm. `make leak-mc` (`signoff sim
  signoff/ponquadmixer.toml lo_leak --corner ss_cold --samples 8`, extracted core, 37b2cc3)
  gave -141.1 to -134.1 dBm (differential, sigma 2.1 dB) and -103.9 to -97.8 dBm common mode
  over 8 samples at ss_cold: more than 70 dB inside the limit.
- **Noise figure** is an estimate from `.noise` at 16 frozen LO phases with the corner's own
  LO levels (`benches/noise.sp` says how), not a periodic noise analysis, which ngspice
  lacks. It is a stretch row: printed, gating nothing. It meets 12 dB at tt, ss_cold and
  sf_cold and misses at ss_hot and ff_hot after three recorded attempts
  (doc/failures.rst, 15); the best figures stand on `signoff/pending`.
- **IIP2 and the model's agreement** need the Python model, which is not built yet. Both
  rows are on `signoff/pending`.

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
of the drawn core, and `make tables` remakes the sizing tables.

## Sign-off

The project needs the sign-off command `signoff`, which this kind of machine provides. The
project writes the circuits, the layout script, benches, posts and measurement code;
`signoff` runs the benches at every corner, supply end and mismatch sample, checks the
drawn core (DRC, LVS, extraction), and judges each figure against the locked limits. Its
last line is the verdict. **Only SIGNOFF PASS is signed off.** Today the verdict on
`signoff/ponquadmixer.toml` is SIGNOFF OPEN: all that fails is listed on `signoff/pending`
with its reason (the model and its two rows, the second circuit fault that comes with the
model, and the datasheet); the same list also holds the unmet stretch noise row. The drawn
core's configuration, `signoff/pqm_quad_core.toml`, ends SIGNOFF PASS.

Planted faults, each a patch under `tests/faults/` whose first lines say it is a
deliberate test bug:
- `swap_q_lo.patch` swaps the Q quad's LO pair at the top; function_tt catches it (one tt
  chain run reads iq_phase_deg near -90).
- `rl_order_typo.patch` types one load unit of the RL bank's second row as QP instead of
  QN in the layout script's common-centroid table; the rebuilt core fails LVS.

## Plots

Made by `make plots`: `doc/plots.py` runs `benches/bixer_plot.sp` at tt on the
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

## Simulation time (design-review R9)

Each bench's run time in the sign-off run above: the wall time of each ngspice run, one
thread each, eight runs at once on 8 cores; the figures come from the run folders' time
stamps. This machine runs the first circuit's tree about 1.8 times slower than the one
that timed it (its supply bench: 85 s here, 48 s then).

| bench | runs | seconds a run | seconds in all |
|---|---|---|---|
| chain (0.6 us of the whole IP) | 11 (5 corners x 2 supply ends, and tt at 1.8 V) | 132 to 161 | 1683 |
| p1db (1.05 us, four levels) | 5 | 243 to 248 | 1225 |
| ssb (0.3 us) | 60 samples | 61 to 75 | 4134 |
| lo_leak (0.35 us from a supply ramp) | 5 | 60 to 67 | 318 |
| supply (0.4 us) | 1 | 94 | 94 |
| noise (an LO run, then .noise at 16 phases) | 5 | 130 to 139 | 672 |
| stab (.ac) | 5 | under 1 | 4 |
| startup (150 us, pqm_bias alone) | 5 | 3 | 15 |
| the planted circuit fault (chain at tt, patched copy) | 1 | | 120 |
| the drawn core: DRC, LVS, extraction, core_iq (3 corners), layout fault | | | 29 |

The whole IP simulates at about 4 CPU minutes a simulated microsecond here (chain: about
145 s for 0.6 us); the extracted core's merged netlist runs as fast as the schematic
(supply bench, 92 s against 90 s, doc/failures.rst 14). The whole sign-off run took about
20 minutes of wall time (17.6 min for the rows, 2 min for the fault, 0.5 min for the drawn
core) and about 138 CPU minutes (136 for the rows) on 8 cores. p1db was cut from six
levels to four to hold CI's time. The whole CI, `bash .ci/run` on a clean clone of commit
1163dbb with an empty HOME and only `shared/` beside it, took 23 min 40 s on 8 cores (pip,
31 tests, the drawn core's build and extraction, both sign-off runs with their faults):
SIGNOFF OPEN on the IP with the figures above, SIGNOFF PASS on the core.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file, as hand-written subcircuits; the reason for each size beside the device |
| `layout/` | `pqm_quad_core.py` (the gdstk script that draws the core), `merge_fingers.py` (merges the extracted fingers for simulation), `plot_core.py` (the picture) |
| `benches/` | plain ngspice decks, one per figure group, with Python posts where a figure needs one; `benches/inc/` the shared sources and loads |
| `pqm/measure.py` | the measurement module (tone fits, gain, I/Q, SSB, P1dB, power, IIP2, settling) |
| `sizing/` | `gmid.py` and `cml_table.py`, which sweep the kit's devices in ngspice and write `sizing/tables/` (generated) |
| `signoff/` | the sign-off configurations (the IP, kind models; the drawn core, kind analog), the locked limits (copy) and `pending` |
| `tests/` | pytest tests of the measurement code, posts and finger merging; `tests/cases/` test inputs written here (synthetic records generated by `make_cases.py`, the noise toy blocks, a small extracted netlist); `tests/faults/` planted faults |
| `doc/` | `design_review.rst` (findings and their coverage), `failures.rst` (design failures, causes and fixes), the plots and their script |

The technique and the figures that this IP is set against come from "A CDMA2000 Zero-IF
Receiver With Low-Leakage Integrated Front-End" (IEEE Journal of Solid-State Circuits,
2004): section IV (the mixer and its Bixer current splitting), section VI (the LO path)
and Table II (mixer and baseband results). The paper is not in the repository.
