* pqm_gm: the Bixer's single transconductor. A pseudo-differential pair of inductively
* degenerated common-source nfets; each drain (XP, XN) feeds both switching quads through
* the splitting resistors of pqm_quad_core. The gate coils (Lg) and the degeneration coils
* (Ls, from SP and SN to VSS) are pqm_coil instances in pqm_top.
*
* Input match (architecture.md, Budgets; design-review R1): C_t = C_gs + C_ex about 1.5 pF,
* X = 1 / (omega C_t) about 120 ohm at 880 MHz, Lg + Ls about 22 nH,
* Re{Z_in} = omega_T,eff Ls + coil R = 100 ohm a side (200 ohm differential).
* Gate bias: the diode MB carries IB (25 uA from pqm_bias) at the main devices' current
* density; its gate voltage reaches GP and GN through poly resistors RBP and RBN.
.subckt pqm_gm VDD VSS GP GN SP SN XP XN IB
* Main devices: 2 mA a side at gm/ID 11.3, gm 22.5 mS, VGS 0.80 V at tt (sizing/gmid.py
* table nfet_01v8 L0.15, 16.7 uA/um; checked in the chain's .op). L minimum for f_T;
* 24 fingers of 5 um keep the gate resistance low.
XM1 XP GP SP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XM2 XN GN SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* Replica diode: 25 uA at the same 16.7 uA/um (W = 120 um x 25 uA / 2 mA = 1.5 um).
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Gate bias resistors: 21 kohm each (high_po 0.69 um wide, 325 ohm/sq: L 44 um), far above
* the gate's resonant impedance (about Q^2 R_s = 0.8^2 x 100 ohm) so they add little noise.
XRBP IB GP VSS sky130_fd_pr__res_high_po w=0.69 l=44
XRBN IB GN VSS sky130_fd_pr__res_high_po w=0.69 l=44
* Gate-source MIM: C_gs of a 120 x 0.15 um device is about 0.25 pF; 1.25 pF more makes
* C_t about 1.5 pF (X about 120 ohm), 25 x 25 um at 2 fF/um^2. Top plate on the gate.
XCP GP SP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN GN SN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* wire load, estimate: drain route to the quad core, 20 fF a side
CWXP XP VSS 20f
CWXN XN VSS 20f
.ends pqm_gm
