* pqm_lobuf: CML LO driver, 2.4 mA, into about 0.25 pF a line (two mixer switch gates and
* wire). The loads hang from the VDD pin, which pqm_lo_div2 ties to one rail shared by the
* I and Q buffers, 0.15 V under the supply: the high level V_H (d below VDD, architecture
* 'Headroom') is then the same node for I and Q. In the Bixer the I/Q split of each side's
* current follows V_H of the I lines against that of the Q lines (about 4.7 % per 10 mV),
* so a level-shift resistor of each buffer's own put its mismatch straight into the I/Q
* gain error (doc/failures.rst). The 455 ohm x 0.27 pF (about 125 ps) pole rounds the edges
* to a near-sine LO. The swing is set for IIP2: a switch's threshold offset moves its pair's
* crossing by about delta_Vt over the LO's slope, and that sets how unevenly the Gm's
* common-mode IM2 current divides between the outputs (doc/failures.rst, 20): 385 ohm and
* 2 mA left the worst of the iip2 row's samples at 39.84 dBm, these 41.6 dBm (model).
.subckt pqm_lobuf VDD VSS INP INN OUTP OUTN IB
* loads: 455 ohm (l 4.36), 2.4 mA x 455 = 1.09 V pk-pk a side if fully steered; at 1.62 V the
* pair's drain reaches its source first and limits the low level, so the swing at the
* gates is what the chain bench prints (lo_swing_v); w=4 for matching
XRL1 VDD OUTP VSS sky130_fd_pr__res_high_po w=4 l=4.36
XRL2 VDD OUTN VSS sky130_fd_pr__res_high_po w=4 l=4.36
* pair: 40 um, 30 uA/um at 1.2 mA a side (gmid nfet_01v8 L0.15 row gm/ID=9, V_ov 0.15 V);
* steers the 2.4 mA with the latch's 0.4 V pk-pk a side
XM1 OUTN INP T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 OUTP INN T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* tail: 96 fingers of the IB diode's 4 um unit, 2.4 mA (gmid nfet_01v8 L0.5 row gm/ID=12)
XMT T IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=384 nf=96 ad=55.68 as=56.84 pd=411.8 ps=420.4
.ends pqm_lobuf
