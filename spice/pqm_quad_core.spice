* ---------------------------------------------------------------
* pqm_quad_core: the Bixer's switching core, drawn
* ---------------------------------------------------------------
* Ports: VDD VSS XP XN LOIP LOIN LOQP LOQN IP IN QP QN. Each Gm drain (XP, XN) feeds the I
* and the Q quad's source node through its own splitting resistor RS; current flows from the
* source node S through RS into X, so V_X = V_S - I RS. While a quad is at its crossing its
* switches cut off once V_ov,on + I_side RS < V_sw/2, and the side's current steers into the
* other quad. LOxP high connects SxP to xP and SxN to xN; LOxN high crosses them. RL to VDD;
* the pole capacitors (pqm_polecap) sit across IP/IN and QP/QN outside.
.subckt pqm_quad_core VDD VSS XP XN LOIP LOIN LOQP LOQN IP IN QP QN

* splitting resistors
XRSIP XP SIP sky130_fd_pr__res_generic_po w=20 l=7.3 $ RS 17.5 ohm body (48 ohm/sq), about 20 ohm with its licon heads: I RS 0.05 V keeps the steering margin wide; 146 um^2 for a 1.0 % (1 sigma) draw in the kit's model
XRSQP XP SQP sky130_fd_pr__res_generic_po w=20 l=7.3 $ matched to XRSIP
XRSIN XN SIN sky130_fd_pr__res_generic_po w=20 l=7.3 $ matched to XRSIP
XRSQN XN SQN sky130_fd_pr__res_generic_po w=20 l=7.3 $ matched to XRSIP

* switches
XMI1 IP LOIP SIP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 33 uA/um at the full 2.6 mA side (gm/ID 10 row of nfet_01v8 L0.15), V_ov,on + I RS 0.18 V < V_sw/2; 12 um^2 of gate: less of the RF current's own product per mV of offset than twice the area
XMI2 IN LOIN SIP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to XMI1
XMI3 IN LOIP SIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to XMI1
XMI4 IP LOIN SIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to XMI1
XMQ1 QP LOQP SQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to XMI1
XMQ2 QN LOQN SQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to XMI1
XMQ3 QN LOQP SQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to XMI1
XMQ4 QP LOQN SQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to XMI1

* loads: four 1.28 kohm stripes a side, RL 320 ohm
XRLIP1 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ RL par R1 284 ohm sets the high-range gain; 0.32 V of drop at 1 mA leaves the switches' V_DS and the IF amplifier's VG room; 490 um^2 a side, 0.12 % (1 sigma)
XRLIP2 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLIP3 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLIP4 VDD IP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLIN1 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLIN2 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLIN3 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLIN4 VDD IN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLQP1 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLQP2 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLQP3 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLQP4 VDD QP VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLQN1 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLQN2 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLQN3 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
XRLQN4 VDD QN VSS sky130_fd_pr__res_high_po w=5.73 l=21.5 $ matched to XRLIP1
.ends pqm_quad_core
