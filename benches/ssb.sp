* ssb: sideband suppression from one short transient, high range
*
* The signoff row runs this deck at 1.62 V in 30 fixed-seed mismatch samples; each sample is
* one draw of every device in the whole IP (core, divider, buffers and both IF amplifiers in
* one deck, so no two blocks share a draw). A -40 dBm tone at f_LO + 5 MHz, 100 ns to
* settle from the operating point, one 200 ns window. The post computes the suppression from
* the I/Q gain ratio and phase (architecture.md, Frequency plan and figures).
.include spice/pqm_top.spice
.include spice/pqm_lo_div2.spice
.include spice/pqm_ifamp.spice
.param vemf = 0.0126491
.param frf = 885e6
Vdd vdd 0 {vdd}
.include benches/inc/rf_tone.spice
.include benches/inc/clock.spice
Xdut vdd 0 rfp rfn ckp ckn vdd ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
.ic v(xdut.xlo.lqn)=0.9
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.control
set num_threads=1
tran 50p 300n 0 10p
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
linearize vi vq
wrdata ssb_out.txt vi vq
.endc
.end
