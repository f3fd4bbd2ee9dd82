* pqm_lo_div2: the LO path. 1.76 GHz clock -> pqm_ckbuf -> two pqm_cml_latch in a
* divide-by-two loop -> two pqm_lobuf -> LOIP/LOIN, LOQP/LOQN at 880 MHz in quadrature.
* IB is the diode that receives 98 uA from pqm_bias (nfet_01v8 W=16 L=0.5); the children
* mirror its gate voltage with the same L.
*
* Which LO leads: LOQ LEADS LOI BY 90 DEGREES.
* Latch XLQ is transparent while CKBP is high and copies the inverse of the I latch
* (D = LIN); latch XLI is transparent while CKBN is high and copies the Q latch (D = LQP).
* So Q changes on one clock edge and I copies it half a clock period (a quarter LO period)
* later: v(LOIP,LOIN)(t) = v(LOQP,LOQN)(t - T_LO/4). The sign comes from the loop's wiring
* alone, not from the initial state or the clock polarity. By the architecture's naming
* (iq_phase_deg = +90 for a tone above the LO) the core multiplies I by LOI and Q by LOQ.
.subckt pqm_lo_div2 VDD VSS CKP CKN LOIP LOIN LOQP LOQN IB
* bias diode: receives 98 uA; W=16 L=0.5 in 4 fingers at 6.1 uA/um (gmid nfet_01v8 L0.5 row gm/ID=12,
* V_GS about 0.76 V at tt); its 4 um finger at 24.5 uA is the unit of every tail in the
* children. Four fingers: the LO-buffer tails copy 4 times the area of one, so the LO low
* level's spread between samples is half that of a one-finger diode.
XMIB IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XCK VDD VSS CKP CKN CKBP CKBN IB pqm_ckbuf
XLQ VDD VSS LIN LIP CKBP CKBN LQP LQN IB pqm_cml_latch
XLI VDD VSS LQP LQN CKBN CKBP LIP LIN IB pqm_cml_latch
* shared LO-buffer rail: d = 5.9 mA x 15.5 ohm = 0.09 V under VDD for both buffers, so the
* I and Q lines share one high level (pqm_lobuf); small, so the high level at 1.62 V leaves
* the LO swing room. Generic poly w 20 um (0.29 mA/um), l 6.4.
XRSH VDD TOPLO sky130_fd_pr__res_generic_po w=20 l=6.4
XBI TOPLO VSS LIP LIN LOIP LOIN IB pqm_lobuf
XBQ TOPLO VSS LQP LQN LOQP LOQN IB pqm_lobuf
* wire load, estimate: about 100 um of routing on each internal line
CW1 CKBP VSS 8f
CW2 CKBN VSS 8f
CW3 LIP VSS 8f
CW4 LIN VSS 8f
CW5 LQP VSS 8f
CW6 LQN VSS 8f
.ends pqm_lo_div2
