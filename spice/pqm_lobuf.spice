* ---------------------------------------------------------------
* pqm_lobuf: CML LO driver into two switch gates
* ---------------------------------------------------------------
* Ports: VDD VSS INP INN OUTP OUTN IB. Drives one LO pair of lines, each about 0.34 pF (two
* switch gates of W 80 um, their wire, and 26 fF of the duty corrector's detector), with a
* near-sine LO: the 455 ohm loads with the line make a pole near 1 GHz that rounds the edges.
* pqm_lo_div2 hangs the loads from VDD, so the I and Q lines share one high level, VDD less
* the off side's leftover drop: in the Bixer the I/Q split of each side's current follows
* that level (about 4.7 % per 10 mV), so no buffer has a level shift of its own. The swing and
* its slope set how far a switch's threshold offset moves its pair's crossing (IIP2); the
* chain prints the swing at the gates (lo_swing_v). IB: the LO path's 4 um reference unit
* (pqm_lo_div2).
.subckt pqm_lobuf VDD VSS INP INN OUTP OUTN IB

* loads
XRL1 VDD OUTP VSS sky130_fd_pr__res_high_po w=4 l=4.36 $ 455 ohm: 2.45 mA x 455 = 1.11 V pk-pk a side if fully steered, about 0.9 V at the gates within a half LO period; w 4 for matching
XRL2 VDD OUTN VSS sky130_fd_pr__res_high_po w=4 l=4.36 $ matched to XRL1

* pair
XM1 OUTN INP T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ 1.2 mA a side at the crossing, 13 uA/um: gm/ID 14 row of nfet_01v8 L0.15; wide so that the on side needs little V_GS near triode and the latch's 0.35 V pk-pk a side turns the off side off at 1.62 V
XM2 OUTP INN T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ matched to XM1

* tail
XMT T IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=100 ad=58 as=59.16 pd=429 ps=437.58 $ 100 of the reference's 4 um units, 2.45 mA: gm/ID 12 row of nfet_01v8 L0.5; the current sets the LO's slope at the crossings
.ends pqm_lobuf
