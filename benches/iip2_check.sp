* iip2_check: the chain's IIP2 from a two-tone transient, with a stated test imbalance
*
* The whole IP (pqm_top) at one corner, high range, as the chain bench, with one change that
* is the bench's, never the product's: benches/iip2_check.py puts a 4 mV offset on the gate
* of the I quad's switch from SIP to IP (its threshold lowered through delvto in the control
* section, before the first analysis).
* Two tones, each -30 dBm available from the 200 ohm source, at f_LO + 7.5 MHz and
* f_LO + 12.5 MHz: the I output holds them at 7.5 and 12.5 MHz and their difference product
* at 5 MHz (the third-order products fall at 2.5 and 17.5 MHz). 150 ns to settle from the
* operating point, then one 400 ns window (a whole period of each). benches/iip2_check.py runs
* this deck beside the model's block runs with the same offset and prints both IIP2s.
.include spice/pqm_top.spice
.include spice/pqm_ifamp.spice
.param vemf = 0.0400000
.param f1 = 887.5e6
.param f2 = 892.5e6
Vdd vdd 0 {vdd}
* two tones from two 100 ohm sources in antiphase, AC-coupled (as benches/inc/rf_tone.spice)
Vrfp1 srp srp2 dc 0 sin(0 {vemf/2} {f1} 0 0 0)
Vrfp2 srp2 0 dc 0 sin(0 {vemf/2} {f2} 0 0 0)
Vrfn1 srn srn2 dc 0 sin(0 {vemf/2} {f1} 0 0 180)
Vrfn2 srn2 0 dc 0 sin(0 {vemf/2} {f2} 0 0 180)
Rsp srp rp1 100
Rsn srn rn1 100
Cap rp1 rfp 100p
Can rn1 rfn 100p
.include benches/inc/clock.spice
Xdut vdd 0 rfp rfn ckp ckn vdd ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
.ic v(xdut.xlo.lqn)=0.9
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.control
set num_threads=1
tran 50p 550n 0 25p
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
linearize vi vq
wrdata iip2_check_out.txt vi vq
.endc
.end
