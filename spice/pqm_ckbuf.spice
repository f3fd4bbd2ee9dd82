* pqm_ckbuf: AC-coupled, self-biased CML clock buffer. The 1.76 GHz clock (0.3 to 1 V pk-pk
* a side) comes through kit MIM capacitors; the pair's gates are biased from the buffer's
* own load node TOP (the output high level) through poly resistors, so the input DC, the
* output levels and the latch clock pairs all move together with VDD and the corner.
* Tail 0.8 mA (32 x the 4 um unit of the IB diode). Outputs OP/ON drive the two latch clock pairs.
.subckt pqm_ckbuf VDD VSS CKP CKN OP ON IB
* coupling: 16 x 16 um MIM, about 0.5 pF, against about 30 fF of gate: < 0.6 dB loss
XCC1 CKP GP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCC2 CKN GN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* gate bias: 5.4 kohm to TOP; high pass at 1/(2 pi 5.4k 0.5p) about 60 MHz
XRB1 GP TOP VSS sky130_fd_pr__res_high_po w=0.35 l=4.5
XRB2 GN TOP VSS sky130_fd_pr__res_high_po w=0.35 l=4.5
* loads: 500 ohm, 0.4 V pk-pk a side at 0.8 mA
XRL1 TOP OP VSS sky130_fd_pr__res_high_po w=4 l=4.9
XRL2 TOP ON VSS sky130_fd_pr__res_high_po w=4 l=4.9
* level shift: 0.8 mA x 400 ohm = 0.32 V: the clock high level VDD - 0.32 V puts the latch
* clock pairs' sources (and this pair's) at about 0.3 V at ss_cold, the tails' headroom
XRSH VDD TOP sky130_fd_pr__res_generic_po w=2 l=16.1
* input pair: 16 um, 25 uA/um a side at the crossing (gmid nfet_01v8 L0.15 row gm/ID=10);
* steers the 0.8 mA fully with 0.3 V pk-pk a side
XM1 ON GP T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2 OP GN T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* tail: 32 fingers of the IB diode's 4 um unit, 0.8 mA (gmid nfet_01v8 L0.5 row gm/ID=12)
XMT T IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
.ends pqm_ckbuf
