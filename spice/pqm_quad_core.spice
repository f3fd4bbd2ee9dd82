* pqm_quad_core: the drawn core of the Bixer. Each Gm drain (XP, XN) feeds the I quad's and
* the Q quad's source node through its own splitting resistor RS; the current flows from
* each source node S through RS into X, so V_X = V_S - I RS. While a quad is at its crossing
* (both gates at V_H - V_sw/2) its switches cut off once V_ov,on + I_side RS < V_sw/2, and
* the whole side current steers into the other quad.
* Loads RL to VDD; the pole capacitors (pqm_polecap) sit across IP/IN and QP/QN outside.
*
* Switch wiring (Gilbert): LOxP high connects SxP to xP and SxN to xN; LOxN high crosses them.
.subckt pqm_quad_core VDD VSS XP XN LOIP LOIN LOQP LOQN IP IN QP QN
* Splitting resistors RS: 40 ohm in silicon, heads counted. Body: generic poly, 48 ohm/sq,
* w 10 um, l 7.3 um = 35 ohm. Heads: two rows of 29 licons each end (58 in parallel, 145 ohm
* each at tt, up to 243 ohm at res high): 2.5 to 4.2 ohm a head, 5 to 8.4 ohm for both. The
* kit's res_generic_po model has no head resistance and no mismatch draw, so the simulations
* see the 35 ohm body alone: RS reads up to 13 ohm low there, which only widens the steering
* margin (I RS 0.07 V in simulation, 0.08 to 0.09 V in silicon, inside the 0.1 V that the
* margin allows). Unmodelled mismatch, budgeted by hand: 73 um^2 of body, about 1.3 %
* (1 sigma) with the heads; 1 % of RS moves the I/Q split about 0.4 %, 0.03 dB, so 1.3 %
* costs 0.05 dB of the 0.2 dB three-sigma I/Q gain budget.
XRSIP XP SIP sky130_fd_pr__res_generic_po w=10 l=7.3
XRSQP XP SQP sky130_fd_pr__res_generic_po w=10 l=7.3
XRSIN XN SIN sky130_fd_pr__res_generic_po w=10 l=7.3
XRSQN XN SQN sky130_fd_pr__res_generic_po w=10 l=7.3
* Switches: nfet_01v8 L 0.15, W 160 um in 16 fingers: 12.5 uA/um at the full 2 mA, gmid
* nfet_01v8 L0.15 row gm/ID=13 (14 uA/um, V_ov 0.07 V), so V_ov,on + I RS = 0.14 V < V_sw/2
* = 0.3 V (the Bixer's steering margin); 1 mA (the even split) is row gm/ID=16. The gate
* area (24 um^2) sets the threshold offset, which moves a pair's crossing by about
* delta_Vt / (pi A_LO) and so sets IIP2. Gate about 0.26 pF, so each LO line (two gates)
* sees about 0.55 pF with its wire. Each switch is its own instance (matching); junctions
* from the fingers as drawn (8 drain strips of 0.33 um, half of 9 shared source strips).
XMI1 IP LOIP SIP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=16 ad=26.4 as=29.3 pd=165.28 ps=185.86
XMI2 IN LOIN SIP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=16 ad=26.4 as=29.3 pd=165.28 ps=185.86
XMI3 IN LOIP SIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=16 ad=26.4 as=29.3 pd=165.28 ps=185.86
XMI4 IP LOIN SIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=16 ad=26.4 as=29.3 pd=165.28 ps=185.86
XMQ1 QP LOQP SQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=16 ad=26.4 as=29.3 pd=165.28 ps=185.86
XMQ2 QN LOQN SQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=16 ad=26.4 as=29.3 pd=165.28 ps=185.86
XMQ3 QN LOQP SQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=16 ad=26.4 as=29.3 pd=165.28 ps=185.86
XMQ4 QP LOQN SQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=16 ad=26.4 as=29.3 pd=165.28 ps=185.86
* Loads: RL 320 ohm a side, 1 mA each: RL par R1 = 284 ohm sets the high-range gain (at least
* 2 dB over the limit at ff, 85 C, 1.62 V), and the 0.32 V drop leaves the switches above
* 0.5 V of V_DS at ff_hot and the IF amplifier's VG inside its input pair's headroom. Four
* 1.28 kohm stripes of high_po 5.73 um wide (325 ohm/sq, L 21.5 um, 59 ohm of heads) in
* parallel: body area 490 um^2 and four heads give about 0.12 % (1 sigma) mismatch, against
* the 0.4 % that IIP2 allows at ss_cold.
XRLIP1 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLIP2 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLIP3 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLIP4 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLIN1 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLIN2 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLIN3 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLIN4 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLQP1 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLQP2 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLQP3 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLQP4 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLQN1 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLQN2 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLQN3 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLQN4 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5
.ends pqm_quad_core
