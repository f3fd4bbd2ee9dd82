* ssb: sideband suppression from one short transient, high range
*
* The signoff row runs this deck at 1.62 V in 30 fixed-seed mismatch samples; each sample is
* one draw of every device in the whole IP (core, divider, buffers and both IF amplifiers in
* one deck, so no two blocks share a draw). A -40 dBm tone at f_LO + 5 MHz, 100 ns to
* settle from the operating point, one 150 ns window (three quarters of a 5 MHz period,
* 132 LO periods; the post fits the tone with DC by least squares). Over the row's 30 samples
* at ss_cold this window read the suppression within +0.19/-0.35 dB of a whole 200 ns
* period's; 80 ns to settle read it up to 1.2 dB high. The post computes the suppression
* from the I/Q gain ratio and phase, and the sample's high-range gain; the deck prints the
* sample's LO swing at the quad gates over the window's last 50 ns (lo_swing_v, the
* smallest pk-pk of the four lines, one side: design-review F7).
.include spice/pqm_top.spice
.include spice/pqm_ifamp.spice
.param vemf = 0.0126491
.param frf = 885e6
Vdd vdd 0 {vdd}
.include benches/inc/rf_tone.spice
.include benches/inc/clock.spice
Xdut vdd 0 rfp rfn ckp ckn vdd ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
.ic v(xdut.xlo.lqn)=0.9
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.control
set num_threads=1
tran 50p 250n 0 25p
meas tran hip max v(xdut.loip) from=200n to=250n
meas tran lip min v(xdut.loip) from=200n to=250n
meas tran hin max v(xdut.loin) from=200n to=250n
meas tran lin min v(xdut.loin) from=200n to=250n
meas tran hqp max v(xdut.loqp) from=200n to=250n
meas tran lqp min v(xdut.loqp) from=200n to=250n
meas tran hqn max v(xdut.loqn) from=200n to=250n
meas tran lqn min v(xdut.loqn) from=200n to=250n
let pp = vector(4)
let pp[0] = hip - lip
let pp[1] = hin - lin
let pp[2] = hqp - lqp
let pp[3] = hqn - lqn
let lo_swing_v = minimum(pp)
print lo_swing_v
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
linearize vi vq
wrdata ssb_out.txt vi vq
.endc
.end
