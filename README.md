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
wire loads; the core is not drawn yet) in the run **"signoff run, RUN_ID"**: `signoff run
signoff/ponquadmixer.toml` on this commit's tree, its figures in
`build/signoff/ponquadmixer/spec/values.csv`. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V,
-20 C, res/cap high), ss_hot (1.62 V, 85 C, high), ff_hot (1.98 V, 85 C, low).

RESULTS_TABLE

Extra figures of the chain bench (same run; targets from the plan, not rows):

EXTRA_TABLE

Notes on what these figures are:
- **Sideband suppression, conversion gain and LO leakage** are rows that the specification
  judges on the extracted core. The core is not drawn yet, so they stand here on the
  schematic, and the drawn core is on `signoff/pending`.
- **LO leakage**: the schematic is exactly symmetric, so its differential LO leak is at the
  simulator's numerical floor (about -300 dBm), which says nothing about a real chip. The
  leak that matters comes from mismatch and layout. LEAK_MC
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

## Sign-off

The project needs the sign-off command `signoff`, which this kind of machine provides. The
project writes the circuits, benches, posts and measurement code; `signoff` runs the
benches at every corner and mismatch sample and judges each figure against the locked
limits. Its last line is the verdict. **Only SIGNOFF PASS is signed off.** Today the verdict
is SIGNOFF OPEN: everything that fails is listed on `signoff/pending` with its reason
(the model and its two rows, the drawn core, two planted faults that come with those
parts, and the datasheet).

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

CPU_TABLE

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
