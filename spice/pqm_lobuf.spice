* pqm_lobuf: CML LO driver, 2.94 mA, into about 0.55 pF a line (two mixer switch gates of
* W 160 um and wire). The loads hang from the VDD pin, which pqm_lo_div2 ties to one rail
* shared by the I and Q buffers, about 0.09 V under the supply: the high level V_H (d below
* VDD) is then the same node for I and Q. In the Bixer the I/Q split of each side's current
* follows V_H of the I lines against that of the Q lines (about 4.7 % per 10 mV), so a
* level-shift resistor of each buffer's own would put its mismatch straight into the I/Q
* gain error. The 455 ohm x 0.55 pF (about 250 ps) pole rounds the edges to a near-sine LO.
* The swing is set for IIP2: a switch's threshold offset moves its pair's crossing by about
* delta_Vt over the LO's slope, and that sets how unevenly the Gm's common-mode IM2 current
* divides between the outputs. At 1.62 V the low level is set by the pair's on side near
* triode over the tail node, the high level by the off side's leftover current and the pole;
* the chain bench prints the swing at the gates (lo_swing_v).
.subckt pqm_lobuf VDD VSS INP INN OUTP OUTN IB
* loads: 455 ohm (l 4.36), 2.94 mA x 455 = 1.34 V pk-pk a side if fully steered; the 0.55 pF
* line then reaches about 0.9 V pk-pk within a half period at 880 MHz (more R slows it, less
* lowers the swing at the slow corner); w=4 for matching
XRL1 VDD OUTP VSS sky130_fd_pr__res_high_po w=4 l=4.36
XRL2 VDD OUTN VSS sky130_fd_pr__res_high_po w=4 l=4.36
* pair: 96 um in 12 fingers, 15 uA/um at 1.47 mA a side (gmid nfet_01v8 L0.15 row gm/ID=13,
* V_ov 0.07 V); wide so that the on side needs little V_GS near triode, which keeps the tail
* node high enough for the latch's 0.35 V pk-pk a side to turn the off side off
XM1 OUTN INP T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
XM2 OUTP INN T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
* tail: 120 fingers of the IB diode's 4 um unit, 2.94 mA (gmid nfet_01v8 L0.5 row gm/ID=12)
XMT T IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=480 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38
.ends pqm_lobuf
