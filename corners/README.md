# Crossed corners (corners/crossed.toml, make crossed)

The locked corners (signoff/ponquadmixer.limits.toml) are left as they are. This
configuration adds twelve crossings that the specification's ranges allow (process ss, ff,
fs; 1.62 or 1.98 V; -20 or 85 C; the kit's res/cap low or high, the two together) and runs
each block's bench and the whole chain once at each, on the extracted core, no mismatch,
seed 1. The figures below were made on the tree before the LO buffers were changed for
IIP2 (pqm_lobuf then 385 ohm and 2 mA, now 455 ohm and 2.4 mA: doc/failures.rst 20); they
were not run again since. It is not under signoff/, so make check does not run it. Names: process, h (85 C)
or c (-20 C), supply, res/cap l or h.

| crossing | process | vdd V | temp C | res/cap |
|---|---|---|---|---|
| ss_c198_h | ss | 1.98 | -20 | high |
| ss_c162_l | ss | 1.62 | -20 | low |
| ss_h162_l | ss | 1.62 | 85 | low |
| ff_h162_l | ff | 1.62 | 85 | low (the same settings as the locked ff_hot row run at 1.62 V) |
| ff_h162_h | ff | 1.62 | 85 | high |
| ff_c162_l | ff | 1.62 | -20 | low |
| ff_c198_l | ff | 1.98 | -20 | low |
| ff_c162_h | ff | 1.62 | -20 | high |
| fs_h162_h | fs | 1.62 | 85 | high |
| fs_h162_l | fs | 1.62 | 85 | low |
| fs_c162_h | fs | 1.62 | -20 | high |
| fs_c162_l | fs | 1.62 | -20 | low |

## What was run

    signoff sim corners/crossed.toml lo_div2 gmbias pole stab -j 2 --out build/signoff/crossed.blocks1
    signoff sim corners/crossed.toml ifamp startup supply -j 2 --out build/signoff/crossed.blocks2
    signoff sim corners/crossed.toml chain -j 2 --out build/signoff/crossed.chain
    python3 corners/collect.py build/crossed/figures.md

(the same as `make crossed`, which first runs `make extract`; here the core's netlist already
built in build/extracted/ was used). Wall time: 0.7, 10.4 and 15.0 minutes, two ngspice
runs at a time. For reference, gmbias, lo_div2 and supply were also run at the locked tt,
ss_cold, ss_hot and ff_hot (signoff/ponquadmixer.toml, --out build/signoff/reference.locked).

Not run at the crossings: p1db, lo_leak, noise, ssb and iip2 (no mismatch samples), the
model bench (not built), sf at the crossings, and tt or fs at 1.98 V.

## Figures (this run)

The configuration's rows carry the locked bars (conversion gain >= 20 dB, step 14.5 to 17.5
dB, I/Q phase 85 to 95 deg, PM 60 and 45 deg, start-up <= 5 us); the plan's targets
(the plan's) are stretch rows. Every locked bar held at every crossing. The startup
post and the ifamp start-up check voided no run.

| crossing | gain_high dB | step dB | iq_phase deg | ssb dB | steer % | LO chain V | hr Gm mV | Vds sw mV | hr IF mV | S11 dB | LO blk V | LO high V | LO quad deg | f_LO MHz | IF step dB | IF hr mV | IF vocm V | IF start | PM dm deg | PM cm deg | settle us | IB_IF uA | I_Gm mA | pole MHz | BW MHz | IDD mA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_c198_h | 25.26 | 16.13 | 90.09 | 60.6 | 8.3 | 0.778 | 645 | 663 | 453 | -20.6 | 0.841 | 1.814 | -0.000 | 880 | 16.05 | 472 | 1.079 | 1 | 69.8 | 100.0 | 0.33 | 21.9 | 4.44 | 13.2 | 9.3 | 12.06 |
| ss_c162_l | 24.54 | 16.24 | 90.08 | 62.2 | 10.2 | 0.703 | 335 | 693 | 255 | -20.7 | 0.601 | 1.492 | -0.000 | 880 | 16.12 | 281 | 0.887 | 1 | 65.4 | 101.9 | 0.41 | 28.0 | 5.48 | 22.1 | 15.9 | 14.10 |
| ss_h162_l | 23.87 | 16.16 | 90.08 | 62.2 | 14.7 | 0.612 | 330 | 667 | 253 | -23.1 | 0.577 | 1.453 | -0.000 | 880 | 16.03 | 301 | 0.883 | 1 | 64.2 | 104.3 | 0.35 | 25.3 | 5.00 | 21.1 | 13.5 | 13.17 |
| ff_h162_l | 22.75 | 16.17 | 90.08 | 62.5 | 13.2 | 0.635 | 399 | 612 | 236 | -18.2 | 0.541 | 1.433 | -0.000 | 880 | 15.99 | 335 | 0.886 | 1 | 66.0 | 106.4 | 0.10 | 27.2 | 6.48 | 21.8 | 13.8 | 13.88 |
| ff_h162_h | 22.40 | 15.78 | 90.09 | 61.4 | 10.5 | 0.674 | 433 | 584 | 261 | -10.8 | 0.788 | 1.420 | -0.002 | 880 | 15.75 | 291 | 0.881 | 1 | 76.9 | 107.4 | 0.38 | 20.5 | 5.12 | 13.0 | 7.9 | 10.64 |
| ff_c162_l | 24.53 | 16.29 | 90.07 | 62.8 | 6.1 | 0.751 | 453 | 603 | 239 | -21.5 | 0.604 | 1.491 | 0.001 | 880 | 16.15 | 314 | 0.890 | 1 | 66.0 | 103.2 | 0.29 | 29.9 | 7.00 | 22.9 | 16.4 | 14.81 |
| ff_c198_l | 25.26 | 16.33 | 90.07 | 63.2 | 6.2 | 0.816 | 728 | 531 | 389 | -16.3 | 0.636 | 1.849 | -0.000 | 880 | 16.20 | 547 | 1.087 | 1 | 67.1 | 102.3 | 0.15 | 31.0 | 7.20 | 23.3 | 16.9 | 17.29 |
| ff_c162_h | 24.76 | 16.11 | 90.08 | 61.3 | 4.7 | 0.760 | 468 | 591 | 259 | -13.3 | 0.800 | 1.458 | -0.000 | 880 | 16.00 | 273 | 0.886 | 1 | 71.8 | 102.9 | 0.39 | 22.6 | 5.55 | 13.6 | 9.3 | 11.32 |
| fs_h162_h | 22.79 | 15.68 | 90.10 | 61.3 | 12.4 | 0.660 | 381 | 646 | 227 | -12.6 | 0.810 | 1.429 | -0.000 | 880 | 15.71 | 250 | 0.883 | 1 | 76.7 | 107.5 | 0.41 | 19.5 | 4.21 | 12.7 | 7.6 | 10.22 |
| fs_h162_l | 23.29 | 16.11 | 90.08 | 62.2 | 14.6 | 0.629 | 346 | 664 | 200 | -22.6 | 0.575 | 1.450 | -0.000 | 880 | 15.96 | 294 | 0.888 | 1 | 65.3 | 107.2 | 0.10 | 25.9 | 5.37 | 21.3 | 13.4 | 13.39 |
| fs_c162_h | 24.39 | 16.10 | 90.09 | 60.7 | 8.1 | 0.733 | 380 | 687 | 223 | -14.7 | 0.805 | 1.458 | -0.000 | 880 | 16.02 | 233 | 0.888 | 1 | 70.5 | 104.0 | 0.43 | 21.6 | 4.63 | 13.3 | 9.2 | 10.85 |
| fs_c162_l | 24.32 | 16.29 | 90.08 | 62.3 | 9.3 | 0.722 | 358 | 694 | 201 | -22.3 | 0.603 | 1.491 | 0.001 | 880 | 16.17 | 273 | 0.892 | 1 | 64.2 | 104.2 | 0.33 | 28.7 | 5.88 | 22.4 | 16.2 | 14.24 |

Locked corners, the same block benches (reference): LO block swing 0.737 (tt), 0.803
(ss_cold), 0.812 (ss_hot), 0.589 V (ff_hot); I_Gm 5.15, 4.29, 3.90, 6.65 mA; IDD 13.02, 10.74,
10.04, 16.04 mA.

## Where a figure misses or comes close

- **LO path alone, swing (plan target 0.6 V pk-pk a side, stretch)**: 0.541 V at
  ff_h162_l, 0.575 at fs_h162_l, 0.577 at ss_h162_l (and 0.589 at the locked ff_hot). The
  swing is I_tail x 385 ohm of res_high_po: with low poly and hot the load is smallest, and
  the bench's IB_LO is an ideal 98 uA that does not follow the poly corner as pqm_bias does.
  In the chain (pqm_bias feeding the tails) the same crossings read 0.635, 0.629 and 0.612 V,
  the least at ss_h162_l; the divider divides (880 MHz) and quadrature holds (under 0.002
  deg) everywhere. Smallest fix, if the 0.6 V should hold in the block bench: feed its tails
  from pqm_bias as in the chain; in the circuit, 430 ohm loads (l 3.5 to 3.9 um) would give about 0.60 V
  at ff_h162_l with the ideal source (swing taken as proportional to the load, not simulated),
  at the cost of a low level about 0.09 V lower at high poly.
- **Supply current (16 mA, a locked row at tt only; here stretch)**: 17.29 mA at ff_c198_l
  (1.3 mA over), 16.04 at the locked ff_hot. The reference's currents rise as low poly
  lowers its resistor (IB_IF 31.0 uA, 1.24 x), and the Gm copies it at 14.5 x its replica
  (7.20 mA, against 5.15 at tt). Fix, only if 16 mA is meant at every corner: IB_GM 392 to
  about 320 uA (XMO1 128 to 105 fingers) takes 1.3 mA off at ff_c198_l and leaves the Gm
  4.2 mA at tt, about 1 dB of gain (worst crossing 22.4 to about 21.4 dB; an estimate from
  gm growing as I^0.6, not simulated, and the input match moves with the Gm's f_T).
- **Reference current window**: IB_IF spans 19.5 uA (fs_h162_h, 0.78 x) to 31.0 uA
  (ff_c198_l, 1.24 x). The startup post's 25 % window (18.75 to 31.25 uA) holds, with
  0.74 and 0.29 uA to spare; the plan's 0.8 x lower end is missed at fs_h162_h.
- **IF amplifier PM (>= 60 deg)**: 64.2 deg at ss_h162_l and fs_c162_l, 65.3 to 67.1 at the
  other low res/cap crossings (locked worst 67.15), always the low range; the high res/cap
  twin of each reads 6 to 11 deg more (fs_c162_h 70.5 against fs_c162_l 64.2). Held, with
  4 deg to spare. Which low element (the Miller capacitor, the pole capacitor or R1/R2)
  moves the second pole was not separated in this run.
- **Conversion gain (>= 20 dB)**: worst 22.40 dB at ff_h162_h, below the locked worst 22.75
  (ff_hot at 1.62 V; ff_h162_l has the same settings and reads 22.75). There the reference
  gives the Gm less current (5.12 mA against 6.48 at ff_h162_l), and the input match is
  poorer: S11 -10.8 to -14.7 dB at the ff and fs crossings with high res/cap, -16 to -23 dB
  at the others (no row bounds S11). The plan's 2 dB over 20 still holds.
- Baseband pole 12.7 to 23.3 MHz (bandwidth to the output 7.6 to 16.9 MHz) over res/cap,
  as at the locked corners (12.5 to 22.2 MHz); no row reads it.
