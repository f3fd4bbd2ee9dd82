* chain: the whole of ponquadmixer at one corner, one transient with the range switched mid-run
*
* Sources and loads:
* - RF: a -40 dBm tone at 885 MHz (f_LO + 5 MHz) from two 100 ohm sources in antiphase,
*   AC-coupled by 100 pF a side (1.8 ohm at 880 MHz).
* - Clock: 1.76 GHz, 0.6 V pk-pk a side, 40 ps edges, through 50 ohm a side.
* - Outputs: the next stage, 20 kohm differential and 2 pF a side, on I and on Q.
* - HG: high (high range) until 260 ns, then low.
* The run starts from the operating point with the divider started by .ic; 60 ns settle (5
* time constants of the mixer's 15 MHz pole), high-range window 60 to 260 ns, 60 ns
* discarded after the range switch (design-review R11), low-range window 320 to 520 ns. Each
* window is one 5 MHz period, fitted with DC.
* Prints (ngspice): s11_db, lo_swing_v, steer_pct, headroom_mv, vds_sw_min_mv; (chain_post.py): gain_high_db,
* gain_low_db, gain_step_db, iq_phase_deg, ssb_db.
.include spice/pqm_top.spice
.include spice/pqm_lo_div2.spice
.include spice/pqm_ifamp.spice
.param vemf = 0.0126491
.param frf = 885e6
Vdd vdd 0 {vdd}
.include benches/inc/rf_tone.spice
.include benches/inc/clock.spice
* range pin: high range, then low range from 260 ns (100 ps edge)
Vhg hg 0 pwl(0 {vdd} 260n {vdd} 260.1n 0)
Xdut vdd 0 rfp rfn ckp ckn hg ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
* start the divider: one latch output held low through the operating point
.ic v(xdut.xlo.lqn)=0.9
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.save v(xdut.xp) v(xdut.xn) v(xdut.sp) v(rp1) v(rn1) v(srp) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.save v(xdut.xcore.sip) v(xdut.xcore.sin) v(xdut.xcore.sqp) v(xdut.xcore.sqn)
.save @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifi.xota.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifi.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifi.xota.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifi.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifi.xota.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifi.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifq.xota.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifq.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifq.xota.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifq.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifq.xota.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifq.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
* input match at the operating point
op
ac lin 1 880e6 880e6
let zin = v(rp1,rn1)/((v(srp)-v(rp1))/100)
let s11 = (zin-200)/(zin+200)
let s11_db = db(mag(s11))
print s11_db
tran 50p 520n 0 25p
* LO swing at the quad gates, smallest pk-pk of the four lines, one side
meas tran hip max v(xdut.loip) from=210n to=260n
meas tran lip min v(xdut.loip) from=210n to=260n
meas tran hin max v(xdut.loin) from=210n to=260n
meas tran lin min v(xdut.loin) from=210n to=260n
meas tran hqp max v(xdut.loqp) from=210n to=260n
meas tran lqp min v(xdut.loqp) from=210n to=260n
meas tran hqn max v(xdut.loqn) from=210n to=260n
meas tran lqn min v(xdut.loqn) from=210n to=260n
let pp = vector(4)
let pp[0] = hip - lip
let pp[1] = hin - lin
let pp[2] = hqp - lqp
let pp[3] = hqn - lqn
let lo_swing_v = minimum(pp)
print lo_swing_v
* Bixer steering: the I quad's share of the P side's current at its own crossings (both I
* gates equal), from the drops across the splitting resistors (V_S - V_X = I RS); the mean
* of four crossings
let dvi = v(xdut.xcore.sip) - v(xdut.xp)
let dvq = v(xdut.xcore.sqp) - v(xdut.xp)
let dlo = v(xdut.loip) - v(xdut.loin)
meas tran tc1 when dlo=0 cross=1 from=210n
meas tran tc2 when dlo=0 cross=2 from=210n
meas tran tc3 when dlo=0 cross=3 from=210n
meas tran tc4 when dlo=0 cross=4 from=210n
meas tran vi1 find dvi at=$&tc1
meas tran vq1 find dvq at=$&tc1
meas tran vi2 find dvi at=$&tc2
meas tran vq2 find dvq at=$&tc2
meas tran vi3 find dvi at=$&tc3
meas tran vq3 find dvq at=$&tc3
meas tran vi4 find dvi at=$&tc4
meas tran vq4 find dvq at=$&tc4
let steer_pct = 25*(vi1/(vi1+vq1) + vi2/(vi2+vq2) + vi3/(vi3+vq3) + vi4/(vi4+vq4))
print steer_pct
* Headroom: the least V_DS - V_DSAT over 60 to 520 ns of the
* Gm pair and of each IF amplifier's input pair and tail, in mV; for the switches, their
* least V_DS (below)
let headroom_mv = 1e6
let headroom_gm_mv = 1e6
let h_xgm_xm1 = @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hm_xgm_xm1 min h_xgm_xm1 from=60n to=520n
if 1000*hm_xgm_xm1 lt headroom_gm_mv
  let headroom_gm_mv = 1000*hm_xgm_xm1
end
let h_xgm_xm2 = @m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hm_xgm_xm2 min h_xgm_xm2 from=60n to=520n
if 1000*hm_xgm_xm2 lt headroom_gm_mv
  let headroom_gm_mv = 1000*hm_xgm_xm2
end
if headroom_gm_mv lt headroom_mv
  let headroom_mv = headroom_gm_mv
end
* the switches: the extracted core's devices have no schematic names, so their V_DSAT can't
* be read; the least V_DS of the eight (drain less source node) stands in, printed as
* vds_sw_min_mv, to be set against the switches' V_DSAT of 0.11 to 0.2 V (gmid nfet_01v8
* L0.15 rows gm/ID=10 to 14, the full side current and the even split)
let vds_sw_min_mv = 1e6
let vds_sw0 = v(xdut.ip) - v(xdut.xcore.sip)
meas tran vm_sw0 min vds_sw0 from=60n to=520n
if 1000*vm_sw0 lt vds_sw_min_mv
  let vds_sw_min_mv = 1000*vm_sw0
end
let vds_sw1 = v(xdut.in) - v(xdut.xcore.sip)
meas tran vm_sw1 min vds_sw1 from=60n to=520n
if 1000*vm_sw1 lt vds_sw_min_mv
  let vds_sw_min_mv = 1000*vm_sw1
end
let vds_sw2 = v(xdut.in) - v(xdut.xcore.sin)
meas tran vm_sw2 min vds_sw2 from=60n to=520n
if 1000*vm_sw2 lt vds_sw_min_mv
  let vds_sw_min_mv = 1000*vm_sw2
end
let vds_sw3 = v(xdut.ip) - v(xdut.xcore.sin)
meas tran vm_sw3 min vds_sw3 from=60n to=520n
if 1000*vm_sw3 lt vds_sw_min_mv
  let vds_sw_min_mv = 1000*vm_sw3
end
let vds_sw4 = v(xdut.qp) - v(xdut.xcore.sqp)
meas tran vm_sw4 min vds_sw4 from=60n to=520n
if 1000*vm_sw4 lt vds_sw_min_mv
  let vds_sw_min_mv = 1000*vm_sw4
end
let vds_sw5 = v(xdut.qn) - v(xdut.xcore.sqp)
meas tran vm_sw5 min vds_sw5 from=60n to=520n
if 1000*vm_sw5 lt vds_sw_min_mv
  let vds_sw_min_mv = 1000*vm_sw5
end
let vds_sw6 = v(xdut.qn) - v(xdut.xcore.sqn)
meas tran vm_sw6 min vds_sw6 from=60n to=520n
if 1000*vm_sw6 lt vds_sw_min_mv
  let vds_sw_min_mv = 1000*vm_sw6
end
let vds_sw7 = v(xdut.qp) - v(xdut.xcore.sqn)
meas tran vm_sw7 min vds_sw7 from=60n to=520n
if 1000*vm_sw7 lt vds_sw_min_mv
  let vds_sw_min_mv = 1000*vm_sw7
end
let headroom_if_mv = 1e6
let h_xifi_xm1 = @m.xdut.xifi.xota.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifi.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hm_xifi_xm1 min h_xifi_xm1 from=60n to=520n
if 1000*hm_xifi_xm1 lt headroom_if_mv
  let headroom_if_mv = 1000*hm_xifi_xm1
end
let h_xifi_xm2 = @m.xdut.xifi.xota.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifi.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hm_xifi_xm2 min h_xifi_xm2 from=60n to=520n
if 1000*hm_xifi_xm2 lt headroom_if_mv
  let headroom_if_mv = 1000*hm_xifi_xm2
end
let h_xifi_xmt = @m.xdut.xifi.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifi.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hm_xifi_xmt min h_xifi_xmt from=60n to=520n
if 1000*hm_xifi_xmt lt headroom_if_mv
  let headroom_if_mv = 1000*hm_xifi_xmt
end
let h_xifq_xm1 = @m.xdut.xifq.xota.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifq.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hm_xifq_xm1 min h_xifq_xm1 from=60n to=520n
if 1000*hm_xifq_xm1 lt headroom_if_mv
  let headroom_if_mv = 1000*hm_xifq_xm1
end
let h_xifq_xm2 = @m.xdut.xifq.xota.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifq.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hm_xifq_xm2 min h_xifq_xm2 from=60n to=520n
if 1000*hm_xifq_xm2 lt headroom_if_mv
  let headroom_if_mv = 1000*hm_xifq_xm2
end
let h_xifq_xmt = @m.xdut.xifq.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifq.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hm_xifq_xmt min h_xifq_xmt from=60n to=520n
if 1000*hm_xifq_xmt lt headroom_if_mv
  let headroom_if_mv = 1000*hm_xifq_xmt
end
if headroom_if_mv lt headroom_mv
  let headroom_mv = headroom_if_mv
end
print headroom_gm_mv vds_sw_min_mv headroom_if_mv headroom_mv
* baseband outputs on a uniform 50 ps grid for the post's tone fits
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
linearize vi vq
wrdata chain_out.txt vi vq
.endc
.end
