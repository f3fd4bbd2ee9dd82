* clock_sweep: I/Q accuracy against the bench clock's duty cycle and amplitude, high range
*
* The whole IP at one corner, as the chain bench's high-range half: a -40 dBm tone at
* 885 MHz (f_LO + 5 MHz) from 2 x 100 ohm, AC-coupled (benches/inc/rf_tone.spice); outputs
* loaded by the next stage (benches/inc/loads.spice); HG high; 100 ns settle from the
* operating point (divider started by .ic), then one 200 ns window (one 5 MHz period).
*
* The clock is the bench clock of benches/inc/clock.spice (1.76 GHz, 40 ps edges, 50 ohm a
* side, low level 0.6 V) with two parameters, set per run by signoff's --at:
* - duty: the share of the period that CKP spends above its mid level (0.5 by default).
*   CKN is CKP's complement: it rises as CKP falls, so the differential clock's crossings
*   sit where CKP's are and its duty is the same. Each pulse's flat top is the high time
*   less one edge (the mid-level crossings are half an edge into each edge).
* - ckpp: the swing, V pk-pk a side (0.6 by default). The low level stays at 0.6 V and the
*   high level is 0.6 V + ckpp: 0.9 V at 0.3, 1.05 V at 0.45, 1.2 V at 0.6, 1.4 V at 0.8,
*   1.6 V at 1.0 V pk-pk (all inside the 1.8 V supply; the clock buffer is AC-coupled, so
*   only the swing reaches it).
* Prints (this deck): ck_duty and ck_pp_v, the clock read back from its sources (the
* differential's duty, CKP's pk-pk); lo_swing_v, the least LO pk-pk a side at the quad gates
* over the last 50 ns; (clock_sweep_post.py): iq_phase_err_deg (iq_phase_deg - 90), iq_gain_db
* (20 log10(A_Q / A_I)), ssb_db, gain_high_db.
* No row reads this bench (make clock-sweep, doc/clock_sweep.py).
.include spice/pqm_top.spice
.include spice/pqm_ifamp.spice
.param vemf = 0.0126491
.param frf = 885e6
Vdd vdd 0 {vdd}
.include benches/inc/rf_tone.spice
.include benches/inc/clock.spice
Xdut vdd 0 rfp rfn ckp ckn vdd ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
* start the divider: one latch output held low through the operating point
.ic v(xdut.xlo.lqn)=0.9
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.save v(ckp_s) v(ckn_s)
.control
set num_threads=1
tran 50p 300n 0 10p
* the clock that ran, read back from its sources: the differential's duty (high time at the
* zero crossings over one period) and CKP's pk-pk
let ckd = v(ckp_s) - v(ckn_s)
meas tran tr1 when ckd=0 rise=1 from=200n
meas tran tr2 when ckd=0 rise=2 from=200n
meas tran tf1 when ckd=0 fall=1 from=$&tr1
meas tran ckhi max v(ckp_s) from=200n to=300n
meas tran cklo min v(ckp_s) from=200n to=300n
let ck_duty = (tf1 - tr1)/(tr2 - tr1)
let ck_pp_v = ckhi - cklo
print ck_duty ck_pp_v
* LO swing at the quad gates, the smallest pk-pk of the four lines, one side
meas tran hip max v(xdut.loip) from=250n to=300n
meas tran lip min v(xdut.loip) from=250n to=300n
meas tran hin max v(xdut.loin) from=250n to=300n
meas tran lin min v(xdut.loin) from=250n to=300n
meas tran hqp max v(xdut.loqp) from=250n to=300n
meas tran lqp min v(xdut.loqp) from=250n to=300n
meas tran hqn max v(xdut.loqn) from=250n to=300n
meas tran lqn min v(xdut.loqn) from=250n to=300n
let pp = vector(4)
let pp[0] = hip - lip
let pp[1] = hin - lin
let pp[2] = hqp - lqp
let pp[3] = hqn - lqn
let lo_swing_v = minimum(pp)
print lo_swing_v
* baseband outputs on a uniform 50 ps grid for the post's tone fits
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
linearize vi vq
wrdata clock_sweep_out.txt vi vq
.endc
.end
