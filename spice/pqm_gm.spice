* ---------------------------------------------------------------
* pqm_gm: the Bixer's transconductor, a degenerated differential pair
* ---------------------------------------------------------------
* Ports: VDD VSS GP GN SP SN ST XP XN IB. Inductively degenerated nfet pair: the gate coils
* (Lg) reach GP and GN, the degeneration coils (Ls) run from SP and SN to ST, the tail's
* node (pqm_coil instances in pqm_top). Each drain (XP, XN) feeds both quads through the
* splitting resistors of pqm_quad_core. Input match: Re{Z_in} = omega_T,eff Ls + coil R =
* 100 ohm a side, the reactance tuned out by Lg + Ls. IB: 392 uA into the tail's reference
* diode; the pair's gates sit a level-shift resistor above it, so that ST keeps the tail out
* of triode. The tail's output resistance, not the pair's 1/(2 gm), meets the pair's
* low-frequency common-mode current (its IM2), so little of it reaches the quads.
.subckt pqm_gm VDD VSS GP GN SP SN ST XP XN IB

* pair
XM1 XP GP SP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 2.6 mA at tt, 22 uA/um: gm/ID 11 row of nfet_01v8 L0.15 (f_T near 30 GHz), gm about 28 mS; 5 um fingers keep the gate resistance low
XM2 XN GN SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ matched to XM1

* tail and its reference
XMT ST TB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4000 nf=400 ad=580 as=582.9 pd=4116 ps=4136.58 $ 5.0 mA at tt, 1.25 uA/um: gm/ID 18 row of nfet_01v8 L0.5, V_DSAT about 0.09 V; L 0.5 so that its current holds at 0.2 V of V_DS against its diode's 0.65 V
XMTD TB TB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=280 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7 $ tail's reference diode, 392 uA (IB): 28 of its 10 um fingers to the tail's 400, 5.0 mA in the running chain at tt
XRLS IB TB VSS sky130_fd_pr__res_high_po w=5.73 l=17.7 $ gate lift, about 1.05 kohm x 392 uA = 0.41 V: ST = V(TB) + lift - V_GS(pair), which splits the drains' room between the pair and the tail (each 60 mV or more over V_DSAT at every corner)

* gate bias
XRBP IB GP VSS sky130_fd_pr__res_high_po w=0.69 l=44 $ 21 kohm, far above the gate's resonant impedance (about 64 ohm), so little noise
XRBN IB GN VSS sky130_fd_pr__res_high_po w=0.69 l=44 $ matched to XRBP

* gate-source capacitors
XCP GP SP sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF beside C_gs (about 0.25 pF), top plate on the gate: with Lg 22 nH and Ls 5.4 nH, S11 under -20 dB at tt
XCN GN SN sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matched to XCP

* wire load, estimate
CWXP XP VSS 20f $ drain route from the Gm to the drawn core's XP pin, outside the core
CWXN XN VSS 20f $ as CWXP
.ends pqm_gm
