* ---------------------------------------------------------------
* pqm_lo_div2: the LO path, a CML divide-by-two quadrature generator
* ---------------------------------------------------------------
* Ports: VDD VSS CKP CKN LOIP LOIN LOQP LOQN IB. The 1.76 GHz clock -> pqm_ckbuf -> two
* pqm_cml_latch in a divide-by-two loop -> two pqm_lobuf -> LOIP/LOIN, LOQP/LOQN at 880 MHz.
* pqm_ckbuf holds the duty corrector, which reads the I/Q spacing on the LO lines and sets
* the clock buffer's input offset so that the spacing stays a quarter LO period whatever the
* clock's duty.
* IB: 98 uA from pqm_bias into the reference diode; the children mirror its gate voltage at
* the same L. LOQ leads LOI by 90 degrees: XLQ is transparent while CKBP is high and copies
* the inverse of the I latch (D = LIN); XLI is transparent while CKBN is high and copies the
* Q latch (D = LQP). So Q changes on one clock edge and I copies it half a clock period (a
* quarter LO period) later, v(LOIP,LOIN)(t) = v(LOQP,LOQN)(t - T_LO/4), from the loop's
* wiring alone, whatever the initial state or the clock's polarity. The core multiplies I by
* LOI and Q by LOQ, so iq_phase_deg reads +90 for a tone above the LO.
.include pqm_ckbuf.spice $ the blocks drawn inside this one: the clock buffer with its duty corrector
.include pqm_cml_latch.spice $ the divider's latch
.include pqm_lobuf.spice $ the LO buffer
.subckt pqm_lo_div2 VDD VSS CKP CKN LOIP LOIN LOQP LOQN IB

* reference
XMIB IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 98 uA, 6.1 uA/um: gm/ID 12 row of nfet_01v8 L0.5; its 4 um finger (24.5 uA) is the unit of every tail, four of them so the LO buffers' 120 units copy four times the area

* clock buffer and divider
XCK VDD VSS CKP CKN CKBP CKBN LOIP LOIN LOQP LOQN IB pqm_ckbuf
XLQ VDD VSS LIN LIP CKBP CKBN LQP LQN IB pqm_cml_latch
XLI VDD VSS LQP LQN CKBN CKBP LIP LIN IB pqm_cml_latch

* LO buffers: loads from VDD itself, so the I and Q lines share one high level and the quads'
* source nodes sit as high as the LO can put them (the room that the Gm's pair and tail share)
XBI VDD VSS LIP LIN LOIP LOIN IB pqm_lobuf
XBQ VDD VSS LQP LQN LOQP LOQN IB pqm_lobuf

.ends pqm_lo_div2
