* pqm_quad_core: the drawn core of the Bixer. Each Gm drain (XP, XN) feeds the I quad's and
* the Q quad's source node through its own splitting resistor RS; the current flows from
* each source node S through RS into X, so V_X = V_S - I RS (design-review R3). While a quad
* is at its crossing (both gates at V_H - V_sw/2) its switches cut off once
* V_ov,on + I_side RS < V_sw/2, and the whole side current steers into the other quad.
* Loads RL to VDD; the pole capacitors (pqm_polecap) sit across IP/IN and QP/QN outside.
*
* Switch wiring (Gilbert): LOxP high connects SxP to xP and SxN to xN; LOxN high crosses them.
.subckt pqm_quad_core VDD VSS XP XN LOIP LOIN LOQP LOQN IP IN QP QN
* Splitting resistors: 40 ohm (generic poly, 48 ohm/sq, w 10 um, l 8.3 um), I RS = 0.08 V
* at the full 2 mA, inside the 0.1 V that the steering margin allows (architecture, Bixer);
* area 83 um^2 for about 1.3 % (1 sigma) mismatch, a small share of the I/Q gain budget.
XRSIP XP SIP sky130_fd_pr__res_generic_po w=10 l=8.3
XRSQP XP SQP sky130_fd_pr__res_generic_po w=10 l=8.3
XRSIN XN SIN sky130_fd_pr__res_generic_po w=10 l=8.3
XRSQN XN SQN sky130_fd_pr__res_generic_po w=10 l=8.3
* Switches: nfet_01v8 L 0.15, W 80 um in 8 fingers: 25 uA/um at the full 2 mA, gmid
* nfet_01v8 L0.15 row gm/ID=10 (28 uA/um, V_ov 0.13 V), so V_ov,on + I RS = 0.21 V < V_sw/2
* = 0.3 V (the Bixer's steering margin); 1 mA (the even split) is row gm/ID=14. Gate about
* 0.13 pF, so each LO line (two gates) sees about 0.26 pF with its wire. Each switch is
* its own instance (matching).
XMI1 IP LOIP SIP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMI2 IN LOIN SIP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMI3 IN LOIP SIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMI4 IP LOIN SIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMQ1 QP LOQP SQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMQ2 QN LOQN SQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMQ3 QN LOQP SQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMQ4 QP LOQN SQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* Loads: RL about 250 ohm a side, 1 mA each; four 1 kohm stripes of high_po 5.73 um wide
* (325 ohm/sq, L 16.6 um) in parallel: body area 380 um^2 and four heads give about 0.13 %
* (1 sigma) mismatch, against the 0.4 % that IIP2 allows at ss_cold (architecture, IIP2).
XRLIP1 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLIP2 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLIP3 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLIP4 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLIN1 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLIN2 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLIN3 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLIN4 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLQP1 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLQP2 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLQP3 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLQP4 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLQN1 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLQN2 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLQN3 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
XRLQN4 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=16.6
* wire loads, estimate (removed once the core is drawn and extracted): source nodes 15 fF,
* outputs 30 fF
CWSIP SIP VSS 15f
CWSIN SIN VSS 15f
CWSQP SQP VSS 15f
CWSQN SQN VSS 15f
CWIP IP VSS 30f
CWIN IN VSS 30f
CWQP QP VSS 30f
CWQN QN VSS 30f
.ends pqm_quad_core
