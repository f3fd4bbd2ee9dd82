* pqm_iffb: feedback network of one IF amplifier, both sides, with its range switch.
* Each side is an inverting stage: mixer node -> R1 -> VG (an OTA input) -> R2 -> output.
*   High range (HG = VDD): R2 alone, gain (R2 + Rsw) / R1 = 6.31 (+16 dB).
*   Low range (HG = 0): R2b = R2 / 5.31 switched across R2 at the VG end, so the feedback
*   is R1 again (0 dB). R1 stays fixed, so the mixer load and its pole do not move.
* Every branch reaches VG through a transmission gate sized in proportion to its
* conductance: the always-on gate in series with R2 matches the one that switches R2b, so
* the switch resistance (about 2% of each branch) scales with the branch and the step is
* the resistor ratio alone. The gates sit at VG (0.95..1.6 V): the pfet does most of the
* work, the nfet helps at low VG. Resistors: res_high_po w=5.73 (325 ohm/sq + 59 ohm head): the heads are 2.4 % of R1
* and 0.4 % of R2, so their own corner and mismatch move the ratio little (doc/failures.rst);
* body areas of 245 to 1560 um^2 give 0.13 % and less (1 sigma) per resistor.
* Ports: VDD VSS INP INN VGP VGN OUTP OUTN HG. VGP is the VG of the INP side (its R2 goes
* to OUTP), so in pqm_ifamp VGP drives the OTA's INN and VGN its INP (negative feedback).
.subckt pqm_iffb VDD VSS INP INN VGP VGN OUTP OUTN HG

* ---- range logic: HG high = high range; the switched gates are on when HG = 0 ----
XMIP HGB HG VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum: drives gate capacitance only
XMIN HGB HG VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter, minimum

* ---- P side ----
XR1P INP VGP VSS sky130_fd_pr__res_high_po w=5.73 l=42.79 $ R1 = 2.5 kohm: mixer load, feedback DC 0.1 mA a side in the low range
XSAP SAP VSS VGP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ always-on pfet (gate at VSS), about 300 ohm: matches XSBP's switch per unit conductance
XSANP SAP VDD VGP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ always-on nfet (gate at VDD) of the same gate
XR2P SAP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=271.64 $ R2 = 15.48 kohm: with the 0.3 kohm gate, 6.31 R1 (+16 dB)
XSBP SBP HG VGP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=63 nf=21 ad=9.57 as=9.57 pd=72.38 ps=72.38 $ range pfet, 21 fingers of 3 um against XSAP's 4: conductance in the R2b : R2 ratio
XSBNP SBP HGB VGP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=11 ad=2.61 as=2.61 pd=21.48 ps=21.48 $ range nfet, 11 fingers of 1.5 um against 2
XR2BP SBP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=50.02 $ R2b = 2.91 kohm: (R2 + Rsw) / 5.31 less its gate's share

* ---- N side, matched to the P side, each resistor its own instance ----
XR1N INN VGN VSS sky130_fd_pr__res_high_po w=5.73 l=42.79 $ matched to XR1P
XSAN SAN VSS VGN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matched to XSAP
XSANN SAN VDD VGN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matched to XSANP
XR2N SAN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=271.64 $ matched to XR2P
XSBN SBN HG VGN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=63 nf=21 ad=9.57 as=9.57 pd=72.38 ps=72.38 $ matched to XSBP
XSBNN SBN HGB VGN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=11 ad=2.61 as=2.61 pd=21.48 ps=21.48 $ matched to XSBNP
XR2BN SBN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=50.02 $ matched to XR2BP
.ends pqm_iffb
