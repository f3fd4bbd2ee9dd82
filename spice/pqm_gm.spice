* pqm_gm: the Bixer's single transconductor. A pseudo-differential pair of inductively
* degenerated common-source nfets; each drain (XP, XN) feeds both switching quads through
* the splitting resistors of pqm_quad_core. The gate coils (Lg) and the degeneration coils
* (Ls, from SP and SN to VSS) are pqm_coil instances in pqm_top.
*
* Input match: Re{Z_in} = omega_T,eff Ls + coil R
* = 100 ohm a side (200 ohm differential), the reactance tuned out by Lg + Ls. The plan's
* C_t of 1.5 pF gave a front end 2.3 dB under its 7.4 dB (doc/failures.rst, 1): C_ex is
* 1.25 pF, the effective gate reactance about 150 ohm, Lg 22 nH and Ls 5.4 nH (pqm_top).
* Gate bias: the diode MB carries IB (392 uA from pqm_bias) at the main devices' current
* density; its gate voltage reaches GP and GN through poly resistors RBP and RBN.
.subckt pqm_gm VDD VSS GP GN SP SN XP XN IB
* Main devices: 2.6 mA a side at tt in 120 um (24 fingers of 5 um), 21 uA/um: gmid
* nfet_01v8 L0.15 row gm/ID=11 (VGS about 0.82 V, f_T near 30 GHz), gm about 28 mS. The
* plan's 2 mA a side: the first circuit ran 2.7 mA a side (its 1.5 um replica read narrow),
* and the input match and gain were tuned there (S11 -27 dB at tt), so the replica keeps
* that current. L minimum for f_T; 5 um fingers keep the gate resistance low.
XM1 XP GP SP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XM2 XN GN SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* Replica diode: 392 uA (IB_GM) in 4 fingers of the main devices' 5 um finger, same L, so
* each side copies it 24/4 = 6 times at the same finger current (2.35 mA a side by the ratio;
* 2.6 mA read at tt, gmbias bench, the main sources sitting on Ls's few ohms). Its area
* (3 um^2, 13 x the first circuit's 1.5 um diode at 25 uA) and the reference's own spread
* set the Gm current's spread between mismatch samples: 4.1 % at ss_cold and 3.8 % at
* sf_cold (1 sigma, 30 samples each, gmbias bench), under the 5 % of design-review F3; the
* ssb bench prints each sample's high-range gain. A gain spread, not an I/Q error: both
* quads share the Gm.
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
* Gate bias resistors: 21 kohm each (high_po 0.69 um wide, 325 ohm/sq: L 44 um), far above
* the gate's resonant impedance (about Q^2 R_s = 0.8^2 x 100 ohm) so they add little noise.
XRBP IB GP VSS sky130_fd_pr__res_high_po w=0.69 l=44
XRBN IB GN VSS sky130_fd_pr__res_high_po w=0.69 l=44
* Gate-source MIM: 1.25 pF (25 x 25 um at 2 fF/um^2) beside C_gs (about 0.25 pF); top plate
* on the gate. Set with Lg and Ls by the input-match sweep (S11 -27 dB at tt).
XCP GP SP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN GN SN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* wire load, estimate: drain route from the Gm to the drawn core's XP/XN pins (outside the
* core, not extracted), 20 fF a side
CWXP XP VSS 20f
CWXN XN VSS 20f
.ends pqm_gm
