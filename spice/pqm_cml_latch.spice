* pqm_cml_latch: CML D latch, transparent while CK > CKB, holding while CK < CKB.
* Three levels: tail mirror, clock pair, then the data pair (track) and the cross-coupled
* pair (hold). Tail 0.8 mA (32 x the 4 um finger of the IB diode, same L and density). Loads: 500 ohm a side to a
* common node TOP, itself 190 ohm below VDD, so the output high level sits
* VDD - 0.8 mA x 190 ohm = VDD - 0.15 V and the low level about 0.4 V under it (R6: the
* LO buffer's pair and the next latch's data pair see inputs below VDD).
* IB is a bias voltage: the gate of the IB diode (nfet_01v8 fingers W=4 L=0.5 at 24.5 uA) in pqm_lo_div2.
.subckt pqm_cml_latch VDD VSS D DB CK CKB Q QB IB
* loads: 500 ohm a side gives 0.8 mA x 500 = 0.4 V pk-pk a side; w=4 for matching (one
* pair of unit resistors, 0.0206/sqrt(w l) about 0.5% sigma)
XRL1 TOP Q VSS sky130_fd_pr__res_high_po w=4 l=4.9
XRL2 TOP QB VSS sky130_fd_pr__res_high_po w=4 l=4.9
* level shift: 0.8 mA x 190 ohm = 0.15 V, the drop d that keeps the next gates below VDD
XRSH VDD TOP sky130_fd_pr__res_generic_po w=2 l=7.7
* data pair (track), lvt: third level of the stack; lvt saves about 0.07 V of V_GS at
* ss_cold so the clock pair under it keeps V_DS; 12 um, 33 uA/um a side at balance
* (gmid nfet_01v8_lvt L0.15 row gm/ID=10), 67 uA/um switched (row gm/ID=6)
XMD1 QB D SD VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMD2 Q DB SD VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* cross-coupled pair (hold), lvt, same size as the data pair: loop gain gm R about 2 at
* the balanced point (0.4 mA a side, gm about 4 mS, 500 ohm; gmid nfet_01v8_lvt L0.15 row
* gm/ID=10)
XMR1 Q QB SR VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMR2 QB Q SR VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* clock pair: a current switch; 16 um, 25 uA/um a side at the crossing (gmid nfet_01v8
* L0.15 row gm/ID=10, V_ov 0.13 V) steers the full 0.8 mA with the 0.4 V clock swing
XMC1 SD CK T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMC2 SR CKB T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* tail: 32 fingers of the IB diode's unit (W=4 L=0.5 at 24.5 uA), 0.8 mA; 6.25 uA/um (gmid nfet_01v8
* L0.5 row gm/ID=12, V_ov 0.13 V): saturated from V_DS about 0.2 V
XMT T IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
.ends pqm_cml_latch
