* pin_sweep: high-range conversion gain at one input level, for gain against input power
*
* The whole IP at one corner, as the chain bench's high-range half, with the tone's level
* a parameter: pin_dbm, the available power of the 200 ohm source in dBm (-40 by default),
* set per run by signoff's --at (make pin-sweep runs -40 to -10 dBm through
* doc/pin_sweep.py). The peak differential EMF is sqrt(8 x 200 ohm x 1 mW x 10^(pin/10)):
* 12.6 mV at -40 dBm, 0.4 V at -10 dBm. RF at 885 MHz (f_LO + 5 MHz) from 2 x 100 ohm,
* AC-coupled (benches/inc/rf_tone.spice); the bench clock (benches/inc/clock.spice);
* outputs loaded by the next stage (benches/inc/loads.spice); HG high.
* Each level is its own run from the operating point (divider started by .ic): 100 ns
* settle, then one 200 ns window (one 5 MHz period), fitted with DC by the post.
* Writes the outputs, the EMF and pin_dbm (as DC nodes) to pin_sweep_out.txt.
* Prints (pin_sweep_post.py): pin_dbm (from the EMF that ran), gain_high_db (the weaker
* of I and Q), gain_i_db, gain_q_db. No row reads this bench.
.include spice/pqm_top.spice
.include spice/pqm_ifamp.spice
.param pin_dbm = -40
.param vemf = {sqrt(8*200*1e-3*pow(10, pin_dbm/10))}
.param frf = 885e6
Vdd vdd 0 {vdd}
.include benches/inc/rf_tone.spice
.include benches/inc/clock.spice
Xdut vdd 0 rfp rfn ckp ckn vdd ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
* the level that ran, as two DC nodes for the post: the tone's peak differential EMF
* (level, V) and the parameter (pin, dBm); the post checks that they agree
Vlevel level 0 {vemf}
Rlevel level 0 1meg
Vpin pin 0 {pin_dbm}
Rpin pin 0 1meg
* start the divider: one latch output held low through the operating point
.ic v(xdut.xlo.lqn)=0.9
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(level) v(pin)
.control
set num_threads=1
tran 50p 300n 0 10p
* baseband outputs on a uniform 50 ps grid for the post's tone fits, with the level
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
let emf = v(level)
let pin_lvl = v(pin)
linearize vi vq emf pin_lvl
wrdata pin_sweep_out.txt vi vq emf pin_lvl
.endc
.end
