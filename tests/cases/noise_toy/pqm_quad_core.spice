* toy quad: the X currents end in noiseless 100 ohm to VSS through 0 V senses; a B source
* puts w i_x into IP (out of IN), w = (LOIP - LOIN)/(2 lo_amp) = cos(phi), linear at the
* operating point (i_x is 0 at DC). RL: 250 ohm a side, noisy. RNZ: a 1 kohm noise current
* put into IP/IN with the weight w (a time-varying baseband source: mean cos^2 = 1/2).
* The "switches" are kit nfets held off (gate on source) and "RS" 1 Gohm noisy resistors
* (both negligible) carrying the real names.
.subckt pqm_quad_core VDD VSS XP XN LOIP LOIN LOQP LOQN IP IN QP QN
VXP XP XPS 0
VXN XN XNS 0
RXP XPS VSS 100 noisy=0
RXN XNS VSS 100 noisy=0
BI IN IP I = (v(LOIP)-v(LOIN))/(2*lo_amp) * (i(VXP)-i(VXN))/2
VNZ NZ VSS 0
RNZ NZ VSS 1k
BNZ IN IP I = (v(LOIP)-v(LOIN))/(2*lo_amp) * i(VNZ)
XRLIP1 VDD IP toy_r R=250
XRLIN1 VDD IN toy_r R=250
XRLQP1 VDD QP toy_r R=250
XRLQN1 VDD QN toy_r R=250
XRSIP SIP VSS toy_r R=1G
XRSIN SIN VSS toy_r R=1G
XRSQP SQP VSS toy_r R=1G
XRSQN SQN VSS toy_r R=1G
XMI1 IP SIP SIP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 IN SIP SIP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 IN SIN SIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 IP SIN SIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ1 QP SQP SQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2 QN SQP SQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3 QN SQN SQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ4 QP SQN SQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pqm_quad_core
.subckt toy_r A B R=1k
R1 A B {R}
.ends toy_r
.subckt toy_sw D G S B
R1 D S 1G
.ends toy_sw
