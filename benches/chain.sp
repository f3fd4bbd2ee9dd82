* chain: the whole of ponquadmixer at one corner, one transient with the range switched mid-run
*
* Sources and loads:
* - RF: a -40 dBm tone at 885 MHz (f_LO + 5 MHz) from two 100 ohm sources in antiphase,
*   AC-coupled by 100 pF a side (1.8 ohm at 880 MHz).
* - Clock: 1.76 GHz, 0.6 V pk-pk a side, 40 ps edges, through 50 ohm a side.
* - Outputs: the next stage, 20 kohm differential and 2 pF a side, on I and on Q.
* - HG: high (high range) until 210 ns, then low.
* The run starts from the operating point with the divider started by .ic; 60 ns settle (5
* time constants of the mixer's 15 MHz pole), high-range window 60 to 210 ns, 60 ns
* discarded after the range switch, low-range window 270 to 420 ns. Each window is three
* quarters of a 5 MHz period, fitted with DC by least squares (against whole periods, in the
* eleven runs of CI, 4e11dec: the gains within 0.012 dB, the I/Q phase within 0.12 deg).
* Prints (ngspice): s11_db (in the LO's switched state), lo_swing_v, steer_pct, headroom_gm_mv,
* headroom_tail_mv, vds_sw_min_mv, headroom_if_mv, headroom_mv; (chain_post.py): gain_high_db,
* gain_low_db, gain_step_db, iq_phase_deg, ssb_db.
.include spice/pqm_top.spice
.include spice/pqm_ifamp.spice
.param vemf = 0.0126491
.param frf = 885e6
Vdd vdd 0 {vdd}
.include benches/inc/rf_tone.spice
.include benches/inc/clock.spice
* range pin: high range, then low range from 210 ns (100 ps edge)
Vhg hg 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)
Xdut vdd 0 rfp rfn ckp ckn hg ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
* start the divider: one latch output held low through the operating point
.ic v(xdut.xlo.lqn)=0.9
* latch holds for the input match (bench only, open through 1 Tohm otherwise): the divider's
* latch outputs held 0.4 V apart about their own common mode, so that the LO buffers drive
* their real levels and one switch of each pair is on, the Gm's drains at their level between
* the LO's crossings (the switched state, as the model's averaged run)
VHLIP hlip 0 dc 0
VHLIN hlin 0 dc 0
VHLQP hlqp 0 dc 0
VHLQN hlqn 0 dc 0
RHLIP hlip xdut.xlo.lip 1e12 noisy=0
RHLIN hlin xdut.xlo.lin 1e12 noisy=0
RHLQP hlqp xdut.xlo.lqp 1e12 noisy=0
RHLQN hlqn xdut.xlo.lqn 1e12 noisy=0
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.save v(xdut.xlo.lip) v(xdut.xlo.lin) v(xdut.xlo.lqp) v(xdut.xlo.lqn)
.save v(xdut.xp) v(xdut.xn) v(xdut.sp) v(rp1) v(rn1) v(srp) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.save v(xdut.xcore.sip) v(xdut.xcore.sin) v(xdut.xcore.sqp) v(xdut.xcore.sqn)
.save @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifi.xota.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifi.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifi.xota.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifi.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifi.xota.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifi.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifq.xota.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifq.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifq.xota.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifq.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifq.xota.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifq.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
* input match in the LO's switched state: the latch outputs' common mode read with the holds
* open, then the holds closed about it, .ac at 880 MHz, and the holds opened again
op
let cmi = (v(xdut.xlo.lip) + v(xdut.xlo.lin))/2
let cmq = (v(xdut.xlo.lqp) + v(xdut.xlo.lqn))/2
let hip = cmi + 0.2
let hin = cmi - 0.2
let hqp = cmq + 0.2
let hqn = cmq - 0.2
alter vhlip dc = $&hip
alter vhlin dc = $&hin
alter vhlqp dc = $&hqp
alter vhlqn dc = $&hqn
foreach hold rhlip rhlin rhlqp rhlqn
  alter $hold = 1e-3
end
ac lin 1 880e6 880e6
let zin = v(rp1,rn1)/((v(srp)-v(rp1))/100)
let s11 = (zin-200)/(zin+200)
let s11_db = db(mag(s11))
print s11_db
foreach hold rhlip rhlin rhlqp rhlqn
  alter $hold = 1e12
end
tran 50p 420n 0 25p
* LO swing at the quad gates, smallest pk-pk of the four lines, one side
meas tran hip max v(xdut.loip) from=160n to=210n
meas tran lip min v(xdut.loip) from=160n to=210n
meas tran hin max v(xdut.loin) from=160n to=210n
meas tran lin min v(xdut.loin) from=160n to=210n
meas tran hqp max v(xdut.loqp) from=160n to=210n
meas tran lqp min v(xdut.loqp) from=160n to=210n
meas tran hqn max v(xdut.loqn) from=160n to=210n
meas tran lqn min v(xdut.loqn) from=160n to=210n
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
meas tran tc1 when dlo=0 cross=1 from=160n
meas tran tc2 when dlo=0 cross=2 from=160n
meas tran tc3 when dlo=0 cross=3 from=160n
meas tran tc4 when dlo=0 cross=4 from=160n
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
* Headroom, mV, over 60 to 420 ns: the least V_DS - V_DSAT of the Gm pair (headroom_gm_mv),
* of its tail (headroom_tail_mv) and of each IF amplifier's input pair and tail
* (headroom_if_mv); headroom_mv the least of them. A measure that fails reads -1000 mV.
let headroom_gm_mv = 1e6
foreach dev xgm.xm1 xgm.xm2
  let hdev = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let hmin = -1
  meas tran hmin min hdev from=60n to=420n
  if 1000*hmin lt headroom_gm_mv
    let headroom_gm_mv = 1000*hmin
  end
end
let headroom_tail_mv = 1e6
foreach dev xgm.xmt
  let hdev = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let hmin = -1
  meas tran hmin min hdev from=60n to=420n
  if 1000*hmin lt headroom_tail_mv
    let headroom_tail_mv = 1000*hmin
  end
end
let headroom_if_mv = 1e6
foreach dev xifi.xota.xm1 xifi.xota.xm2 xifi.xota.xmt xifq.xota.xm1 xifq.xota.xm2 xifq.xota.xmt
  let hdev = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let hmin = -1
  meas tran hmin min hdev from=60n to=420n
  if 1000*hmin lt headroom_if_mv
    let headroom_if_mv = 1000*hmin
  end
end
let headroom_mv = headroom_gm_mv
if headroom_tail_mv lt headroom_mv
  let headroom_mv = headroom_tail_mv
end
if headroom_if_mv lt headroom_mv
  let headroom_mv = headroom_if_mv
end
* the switches: the extracted core's devices have no schematic names, so their V_DSAT can't
* be read; their least V_DS (drain less source node) stands in, printed as vds_sw_min_mv, to be
* set against the switches' V_DSAT of 0.11 to 0.2 V
let vds_sw_min_mv = 1e6
foreach s sip sin
  foreach d ip in
    let vsw = v(xdut.$d) - v(xdut.xcore.$s)
    let vmin = -1
    meas tran vmin min vsw from=60n to=420n
    if 1000*vmin lt vds_sw_min_mv
      let vds_sw_min_mv = 1000*vmin
    end
  end
end
foreach s sqp sqn
  foreach d qp qn
    let vsw = v(xdut.$d) - v(xdut.xcore.$s)
    let vmin = -1
    meas tran vmin min vsw from=60n to=420n
    if 1000*vmin lt vds_sw_min_mv
      let vds_sw_min_mv = 1000*vmin
    end
  end
end
print headroom_gm_mv headroom_tail_mv vds_sw_min_mv headroom_if_mv headroom_mv
* baseband outputs on a uniform 50 ps grid for the post's tone fits
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
linearize vi vq
wrdata chain_out.txt vi vq
.endc
.end
