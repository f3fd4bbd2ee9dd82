* pqm_lobuf: CML LO driver, 2 mA, into about 0.25 pF a line (two mixer switch gates and
* wire). The loads hang from the VDD pin, which pqm_lo_div2 ties to one rail shared by the
* I and Q buffers, 0.15 V under the supply: the high level V_H (d below VDD, architecture
* 'Headroom') is then the same node for I and Q. In the Bixer the I/Q split of each side's
* current follows V_H of the I lines against that of the Q lines (about 4.7 % per 10 mV),
* so a level-shift resistor of each buffer's own put its mismatch straight into the I/Q
* gain error (doc/failures.rst). Low level about 0.77 V under V_H when fully steered; the
* 385 ohm x 0.27 pF (about 105 ps) pole rounds the edges to a near-sine LO.
.subckt pqm_lobuf VDD VSS INP INN OUTP OUTN IB
* loads: 385 ohm, 2 mA x 385 = 0.77 V pk-pk a side fully steered; 0.61 V is left at ff_hot
* (poly 14% low); w=4 for matching
XRL1 VDD OUTP VSS sky130_fd_pr__res_high_po w=4 l=3.5
XRL2 VDD OUTN VSS sky130_fd_pr__res_high_po w=4 l=3.5
* pair: 40 um, 25 uA/um at 1 mA a side (gmid nfet_01v8 L0.15 row gm/ID=10, V_ov 0.13 V);
* steers the 2 mA with the latch's 0.4 V pk-pk a side
XM1 OUTN INP T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 OUTP INN T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* tail: 80 fingers of the IB diode's 4 um unit, 2 mA (gmid nfet_01v8 L0.5 row gm/ID=12)
XMT T IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=320 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8
.ends pqm_lobuf
