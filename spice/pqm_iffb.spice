* pqm_iffb: feedback network of one IF amplifier, both sides, with its range switch.
* Each side is an inverting stage: mixer node -> R1 -> VG (an OTA input) -> R2 -> output.
*   High range (HG = VDD): R2 alone, gain (R2 + Rsw) / R1 = 6.31 (+16.0 dB).
*   Low range (HG = 0): R2b = R2 / 5.31 switched across R2 at the VG end, so the feedback
*   is R1 again (0 dB). R1 stays fixed, so the mixer load and its pole do not move.
* Every branch reaches VG through a transmission gate sized in proportion to its
* conductance: the always-on gate in series with R2 matches the one that switches R2b, so
* the switch resistance (about 2% of each branch) scales with the branch and the step is
* the resistor ratio alone, as long as the gate's resistance is the same in both ranges.
* The gates sit at VG (1.05..1.6 V): the pfet does most of the work, the nfet helps at high
* supply. The pfets are pfet_01v8_lvt: with pfet_01v8 (|Vth| 1.06 V at -20 C) and VG at 1.06 V
* (low range, 1.62 V, RL 320 ohm) the always-on gate read 7 kohm in the low range at
* sf_cold, far more than in the high range (VG 1.20 V), and the step fell to 13.35 dB there
* (benches/ifamp.sp).
* The lvt gate reads 0.21/0.27 kohm (high/low range) at tt and 0.31/0.46 kohm at ss_cold,
* 1.62 V: about 0.1 dB of step. Resistors: res_high_po w=5.73 (325 ohm/sq + 59 ohm head): the heads are 2.4 % of R1
* and 0.4 % of R2, so their own corner and mismatch move the ratio little (doc/failures.rst);
* body areas of 245 to 1565 um^2 give 0.13 % and less (1 sigma) per resistor.
* Ports: VDD VSS INP INN VGP VGN OUTP OUTN HG. VGP is the VG of the INP side (its R2 goes
* to OUTP), so in pqm_ifamp VGP drives the OTA's INN and VGN its INP (negative feedback).
.subckt pqm_iffb VDD VSS INP INN VGP VGN OUTP OUTN HG

* ---- range logic: HG high = high range; the switched gates are on when HG = 0 ----
XMIP HGB HG VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum: drives gate capacitance only
XMIN HGB HG VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter, minimum

* ---- P side ----
XR1P INP VGP VSS sky130_fd_pr__res_high_po w=5.73 l=42.79 $ R1 = 2.5 kohm: mixer load, feedback DC 0.1 mA a side in the low range
XSAP SAP VSS VGP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ always-on pfet (gate at VSS), 0.21..0.51 kohm: matches XSBP's switch per unit conductance; lvt (L 0.35, its shortest), so that VG of 1.05 V (low range, 1.62 V, cold) still leaves it 0.4 V of overdrive
XSANP SAP VDD VGP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ always-on nfet (gate at VDD) of the same gate
XR2P SAP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=273.13 $ R2 = 15.57 kohm: with the 0.2 kohm gate, 6.31 R1 (+16.0 dB), the step's centre; no higher, as the output's swing sets P1dB at the cold corners
XSBP SBP HG VGP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=126 nf=42 ad=18.27 as=19.14 pd=138.2 ps=144.8 $ range pfet, 42 fingers of 3 um against XSAP's 8: conductance in the R2b : R2 ratio
XSBNP SBP HGB VGP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=11 ad=2.61 as=2.61 pd=21.48 ps=21.48 $ range nfet, 11 fingers of 1.5 um against 2
XR2BP SBP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=49.97 $ R2b = 2.91 kohm: (R2 + Rsw) / 5.31 less its gate's share, so R2 par R2b is R1 again (0 dB)

* ---- N side, matched to the P side, each resistor its own instance ----
XR1N INN VGN VSS sky130_fd_pr__res_high_po w=5.73 l=42.79 $ matched to XR1P
XSAN SAN VSS VGN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ matched to XSAP
XSANN SAN VDD VGN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matched to XSANP
XR2N SAN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=273.13 $ matched to XR2P
XSBN SBN HG VGN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=126 nf=42 ad=18.27 as=19.14 pd=138.2 ps=144.8 $ matched to XSBP
XSBNN SBN HGB VGN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=11 ad=2.61 as=2.61 pd=21.48 ps=21.48 $ matched to XSBNP
XR2BN SBN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=49.97 $ matched to XR2BP
.ends pqm_iffb
