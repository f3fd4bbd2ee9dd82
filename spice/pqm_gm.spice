* pqm_gm: the Bixer's single transconductor. A pseudo-differential pair of inductively
* degenerated common-source nfets; each drain (XP, XN) feeds both switching quads through
* the splitting resistors of pqm_quad_core. The gate coils (Lg) and the degeneration coils
* (Ls, from SP and SN to VSS) are pqm_coil instances in pqm_top.
*
* Input match (architecture.md, Budgets; design-review R1): Re{Z_in} = omega_T,eff Ls + coil R
* = 100 ohm a side (200 ohm differential), the reactance tuned out by Lg + Ls. The plan's
* C_t of 1.5 pF gave a front end 2.3 dB under its 7.4 dB (doc/failures.rst, 1): C_ex is
* 1.25 pF, the effective gate reactance about 150 ohm, Lg 22 nH and Ls 5.4 nH (pqm_top).
* Gate bias: the diode MB carries IB (25 uA from pqm_bias) at the main devices' current
* density; its gate voltage reaches GP and GN through poly resistors RBP and RBN.
.subckt pqm_gm VDD VSS GP GN SP SN XP XN IB
* Main devices: 2 mA a side in 120 um, 16.7 uA/um: gmid nfet_01v8 L0.15 row gm/ID=12
* (18 uA/um, VGS 0.80 V, f_T 28 GHz), gm about 23 mS. L minimum for f_T; 24 fingers of
* 5 um keep the gate resistance low.
XM1 XP GP SP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XM2 XN GN SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* Replica diode: 25 uA at the same 16.7 uA/um (W = 120 um x 25 uA / 2 mA = 1.5 um), same
* L, so VGS matches the main devices' (gmid nfet_01v8 L0.15 row gm/ID=12). Its small area
* makes the Gm current vary about 20 % between mismatch samples (a gain spread, not an I/Q
* error: both quads share the Gm).
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Gate bias resistors: 21 kohm each (high_po 0.69 um wide, 325 ohm/sq: L 44 um), far above
* the gate's resonant impedance (about Q^2 R_s = 0.8^2 x 100 ohm) so they add little noise.
XRBP IB GP VSS sky130_fd_pr__res_high_po w=0.69 l=44
XRBN IB GN VSS sky130_fd_pr__res_high_po w=0.69 l=44
* Gate-source MIM: 1.25 pF (25 x 25 um at 2 fF/um^2) beside C_gs (about 0.25 pF); top plate
* on the gate. Set with Lg and Ls by the input-match sweep (S11 -27 dB at tt).
XCP GP SP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN GN SN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* wire load, estimate: drain route to the quad core, 20 fF a side
CWXP XP VSS 20f
CWXN XN VSS 20f
.ends pqm_gm
