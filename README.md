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
SPICE subcircuit on the kit's devices (`spice/`), simulated in ngspice.

```
RFP o-Lg-+ pqm_gm      XP,XN   pqm_quad_core                     pqm_polecap  pqm_ifamp x2
RFN o-Lg-+ CS pair  ---------> RS -> I quad -> IP,IN (RL to VDD) ---||-----> IOUTP/IOUTN
           Ls to VSS           RS -> Q quad -> QP,QN (RL to VDD) ---||-----> QOUTP/QOUTN
CKP/CKN 1.76 GHz -> pqm_ckbuf -> 2 pqm_cml_latch (/2) -> 2 pqm_lobuf -> LOIP/LOIN, LOQP/LOQN
pqm_bias (threshold-difference beta multiplier, start-up) -> IB_GM IB_LO IB_IFI IB_IFQ
HG (range pin) -> pqm_iffb (R1 fixed; R2, or R2 par R2b through a transmission gate)
```

## Results

Every row of the locked limits (`signoff/ponquadmixer.limits.toml`). Unless a cell says
otherwise, each figure comes from the **schematic** (hand-written netlists with estimated
wire loads; the core is not drawn yet) in the run **"signoff run, 5ce9aad"**: `signoff run
signoff/ponquadmixer.toml` on this commit's tree, its figures in
`build/signoff/ponquadmixer/spec/values.csv` (commit 5ce9aad, 2026-12-19, 8 cores; later
commits of this issue changed only documents, tests and the posts' error handling, and the
clean-clone CI run of the final commit gave the same figures). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V,
-20 C, res/cap high), ss_hot (1.62 V, 85 C, high), ff_hot (1.98 V, 85 C, low).

| row | limit | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|---|
| conversion_gain_high (dB) | >= 20 | 22.53 | 22.72 | 21.76 | 21.83 | schematic (spec: extracted; core not drawn yet) |
| gain_step (dB) | 14.5 to 17.5 | 15.75 | 15.19 | 15.59 | 15.86 | schematic |
| input_p1db_high (dBm) | >= -22 | -13.08 | -14.69 | -13.54 | -11.02 | schematic |
| sideband_suppression (dB), 30 samples at 1.62 V, tt | >= 28 in every sample | worst 36.33 (sample 10); next 37.13, 37.78 | | | | schematic (spec: extracted; core not drawn yet) |
| lo_leakage (dBm) | <= -60 | -324.4 | -323.5 | -328.1 | -313.8 | schematic; numerical floor, see below |
| iip2 (dBm), 30 samples | >= 40 | not built | | | | model (not built yet; pending) |
| supply_current (mA) | <= 16 at tt | 12.87 (low range; high 12.64) | | | | schematic |
| noise_figure_dsb (dB), stretch | <= 12 | 14.44 unmet | 13.39 unmet | 15.28 unmet | 16.34 unmet | schematic, an estimate from .noise at frozen LO phases |
| function_tt (deg) | 85 to 95 at tt | 90.00 | | | | schematic |
| function (deg) | 85 to 95 | 90.00 | 90.00 | 90.00 | 90.00 | schematic |
| ifamp_stability (deg) | >= 60 | 76.8 | 80.6 | 80.2 | 73.5 | schematic |
| ifamp_cmfb_stability (deg) | >= 45 | 95.4 | 96.6 | 97.8 | 95.0 | schematic |
| bias_startup (us) | <= 5 | 0.0 | 0.032 | 0.0 | 0.0 | schematic |
| model_agreement (dB) | -1 to 1 | not built | | | | model (not built yet; pending) |

A start-up time of 0.0 us means that the reference current was already within 5 % of its
final value when the supply reached 90 %. The bench fails any run whose final current lies
more than 25 % from the designed 25 uA (design-review R8).

Extra figures of the chain bench (same run; targets from the plan, not rows):

| figure (chain unless named) | target | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| gain_low_db (dB): the front end, IF at 0 dB | about 7 | 6.78 | 7.53 | 6.17 | 5.97 |
| steer_pct (%): current in a quad at its own crossing | < 20 | 8.6 | 8.8 | 10.9 | 12.0 |
| lo_swing_v (V pk-pk a side at the quad gates) | >= 0.6 | 0.765 | 0.711 | 0.698 | 0.765 |
| headroom_mv (mV): least V_DS - V_DSAT | > 0 | 203 | 85 | 198 | 370 |
| of which Gm pair / switches / IF input pair and tail | | 518 / 586 / 203 | 345 / 640 / 85 | 355 / 597 / 198 | 633 / 505 / 370 |
| s11_db (dB) | | -27.1 | -17.7 | -13.6 | -21.6 |
| pole bench: pole_mhz / bw_mhz (R10) | near 15 | 16.1 / 12.9 | 12.7 / 10.2 | 12.1 / 9.3 | 21.3 / 16.8 |

The pole bench ran as `signoff sim signoff/ponquadmixer.toml pole` on the same tree. The
least headroom, 85 mV, is the IF input pair's in the high range at ss_cold, where VG is
highest. The input match is worst at ss_hot (-13.6 dB), because the Gm's f_T falls there.

Notes on what these figures are:
- **Sideband suppression, conversion gain and LO leakage** are rows that the specification
  judges on the extracted core. The core is not drawn yet, so they stand here on the
  schematic, and the drawn core is on `signoff/pending`.
- **LO leakage**: the schematic is exactly symmetric, so its differential LO leak is at the
  simulator's numerical floor (about -300 dBm), which says nothing about a real chip. The
  leak that matters comes from mismatch and layout. `make leak-mc` (`signoff sim signoff/ponquadmixer.toml lo_leak --samples 6`, tt,
1.8 V, schematic) gave -132.2 to -122.2 dBm over six mismatch samples. That is more than
60 dB inside the limit. The extracted core will add its layout asymmetry to this.
- **Noise figure** is an estimate from `.noise` at 16 frozen LO phases (`benches/noise.sp`
  says how), not a periodic noise analysis, which ngspice lacks. It is a stretch row: it is
  printed and gates nothing. It misses 12 dB. Most of the noise is the IF amplifier's: its
  input pair's flicker noise at 1 MHz, and R1's voltage noise referred straight to the
  mixer node.
- **IIP2 and the model's agreement** need the Python model, which is not built yet. Both
  rows are on `signoff/pending`.

## The two commands

On a fresh machine of this kind (the kit in `$PDK_ROOT`, ngspice, and `signoff` on the
PATH):

```
make setup sim        # the main job: the whole chain at typical, its figures printed
bash .ci/run          # installs what the project uses, then runs the tests: make check
```

`make check` installs nothing. It runs the measurement tests (`pytest`) and
`signoff run` on every configuration in `signoff/`, then prints `signoff/pending`.
Other targets: `make blocks` runs the block benches at tt (LO path, IF amplifier, pole),
`make corners` runs the chain at every corner, `make leak-mc` runs the LO leakage in
mismatch samples, `make plots` remakes the plots, and `make tables` remakes the sizing
tables.

## Sign-off

The project needs the sign-off command `signoff`, which this kind of machine provides. The
project writes the circuits, benches, posts and measurement code; `signoff` runs the
benches at every corner and mismatch sample and judges each figure against the locked
limits. Its last line is the verdict. **Only SIGNOFF PASS is signed off.** Today the verdict
is SIGNOFF OPEN: everything that fails is listed on `signoff/pending` with its reason
(the model and its two rows, the drawn core, two planted faults that come with those
parts, and the datasheet). The same list also holds the unmet stretch noise row and three
finds in the plan that the design works around.

One fault is planted now, as signoff's `[[fault]]`: `tests/faults/swap_q_lo.patch` swaps
the Q quad's LO pair. In the run above, function_tt caught it (iq_phase_deg near -90).

## Plots

Made by `make plots` (`doc/plots.py`, which runs `benches/bixer_plot.sp` at tt; schematic).

![Bixer branch currents](doc/bixer_currents.png)

The four switch currents of the Gm's P side over two LO periods. Between crossings, one I
switch and one Q switch share the side's 2 mA. As a quad nears its own crossing, its
current falls to almost nothing and the other quad's switch carries nearly all 2 mA. This
is the splitting at work (steer_pct above).

![I and Q outputs](doc/iq_outputs.png)

The I and Q differential outputs for a -40 dBm tone 5 MHz above the LO, high range: Q lags
I by 90 degrees (iq_phase_deg = phase(I) - phase(Q) = +90).

## Simulation time (design-review R9)

Each bench's run time in the sign-off run above: the wall time of each ngspice run,
one thread each, eight runs at once on 8 cores. These runs had the machine to themselves,
so wall time is CPU time. The figures come from the run folders' time stamps.

| bench | runs | seconds a run | seconds in all |
|---|---|---|---|
| chain (0.6 us of the whole IP) | 4 corners | 68 to 75 | 285 |
| p1db (1.55 us) | 4 | 164 to 171 | 670 |
| ssb (0.3 us) | 30 samples | 28 to 37 | 969 |
| lo_leak (0.35 us from a supply ramp) | 4 | 34 to 38 | 145 |
| supply (0.4 us) | 1 | 48 | 48 |
| noise (.noise at 16 phases) | 4 | 33 to 38 | 145 |
| stab (.ac) | 4 | under 1 | 2 |
| startup (150 us, pqm_bias alone) | 4 | 2 | 8 |
| the planted fault (chain at tt, patched copy) | 1 | 63 | 63 |

The simulator runs the whole IP at about 2 CPU minutes a simulated microsecond (chain: 70 s
for 0.6 us). The whole sign-off run took 6 min 7 s of wall time and 38 CPU minutes on
8 cores. The whole CI, `bash .ci/run` on a clean clone of commit cada66c with an empty HOME
and nothing beside it, took 6 min 45 s on 8 cores (pip check, 25 tests, the sign-off run
with its planted fault). It ended SIGNOFF OPEN with the same figures as the run above.
The commits after it changed only comments, documents and the pending list.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file, as hand-written subcircuits; the reason for each size beside the device |
| `benches/` | plain ngspice decks, one per figure group, with Python posts where a figure needs one; `benches/inc/` the shared sources and loads |
| `pqm/measure.py` | the measurement module (tone fits, gain, I/Q, SSB, P1dB, power, IIP2, settling) |
| `sizing/` | `gmid.py` and `cml_table.py`, which sweep the kit's devices in ngspice and write `sizing/tables/` (generated) |
| `signoff/` | the sign-off configuration, the locked limits (copy) and `pending` |
| `tests/` | pytest tests of the measurement code and posts; `tests/cases/` synthetic records (generated by `make_cases.py`); `tests/faults/` planted faults |
| `doc/` | `design_review.rst` (findings and their coverage), `failures.rst` (design failures, causes and fixes), the plots and their script |

The technique and the figures that this IP is set against come from "A CDMA2000 Zero-IF
Receiver With Low-Leakage Integrated Front-End" (IEEE Journal of Solid-State Circuits,
2004): section IV (the mixer and its Bixer current splitting), section VI (the LO path)
and Table II (mixer and baseband results). The paper is not in the repository.
