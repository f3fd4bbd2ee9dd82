* p1db: input 1 dB compression, high range, three input levels in one transient
*
* The RF EMF steps through three levels of available power (200 ohm): -40 dBm (the gain's
* reference), then -16 dBm, then a third placed by the second's gain: -12 dBm when both
* outputs' gain at -16 dBm is less than 1 dB under its -40 dBm value (P1dB above -16 dBm),
* else -20 dBm (P1dB below it). P1dB reads -14.7 to -16.7 dBm over the corners, so the
* -16 dBm level and the third bracket it, and the post interpolates between the same two
* levels as a staircase of -40, -20, -16 and -12 dBm would. Each level is held 250 ns
* (300 ns for the first): 50 ns to settle after each 1 ns step (100 ns from the operating
* point for the first), then one 200 ns window (a whole 5 MHz period). The transient stops
* at the end of the second window; the control section reads both outputs' tones over the
* first two windows (the 5 MHz Fourier integral on the simulator's points), sets the third
* level and resumes. Sources and loads as in chain; HG high. The EMF that ran is written
* beside the outputs, so the post reads each window's level from it. The deck prints the Gm
* pair's and tail's least V_DS - V_DSAT at -16 dBm (headroom_gm_p1db_mv, headroom_tail_p1db_mv).
.include spice/pqm_top.spice
.include spice/pqm_ifamp.spice
.param frf = 885e6
.param pi = 3.14159265358979
Vdd vdd 0 {vdd}
* EMF envelope (V peak differential): -40 dBm, then -16 dBm from 300 ns
Vfix efix 0 pwl(0 0.0126491 300n 0.0126491 301n 0.200475)
Rfix efix 0 1meg
* the third level's step from -16 dBm, set by the control section at 550 ns (0 until then)
Vlv3 lv3 0 dc 0
Rlv3 lv3 0 1meg
Benv env 0 v = v(efix) + v(lv3)*min(max((time - 550.1n)/1n, 0), 1)
Renv env 0 1meg
* two 100 ohm sources in antiphase, AC-coupled (as benches/inc/rf_tone.spice)
Bp srp 0 v = 0.5*v(env)*sin(2*pi*frf*time)
Bn srn 0 v = -0.5*v(env)*sin(2*pi*frf*time)
Rsp srp rp1 100
Rsn srn rn1 100
Cap rp1 rfp 100p
Can rn1 rfn 100p
.include benches/inc/clock.spice
Xdut vdd 0 rfp rfn ckp ckn vdd ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
.ic v(xdut.xlo.lqn)=0.9
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(env)
.save @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
stop when time > 550n
tran 50p 800n 0 25p
* each output's 5 MHz tone over the first two windows, by the trapezoid on the points so far
* (the LO's harmonics, whole periods in a window, drop out); the larger gain drop at -16 dBm
let n = length(time)
let tl = time[0,n-2]
let th = time[1,n-1]
let dt = th - tl
let w = 2*pi*5e6
let in1 = (tl ge 100n)*(th le 300n)
let in2 = (tl ge 350n)*(th le 550n)
let y = v(ioutp) - v(ioutn)
let yl = y[0,n-2]
let yh = y[1,n-1]
let kc = 0.5*dt*(yl*cos(w*tl) + yh*cos(w*th))
let ks = 0.5*dt*(yl*sin(w*tl) + yh*sin(w*th))
let a1 = 2*sqrt(mean(in1*kc)^2 + mean(in1*ks)^2)/mean(in1*dt)
let a2 = 2*sqrt(mean(in2*kc)^2 + mean(in2*ks)^2)/mean(in2*dt)
let drop_i = 20*log10((a1/0.0126491)/(a2/0.200475))
let y = v(qoutp) - v(qoutn)
let yl = y[0,n-2]
let yh = y[1,n-1]
let kc = 0.5*dt*(yl*cos(w*tl) + yh*cos(w*th))
let ks = 0.5*dt*(yl*sin(w*tl) + yh*sin(w*th))
let a1 = 2*sqrt(mean(in1*kc)^2 + mean(in1*ks)^2)/mean(in1*dt)
let a2 = 2*sqrt(mean(in2*kc)^2 + mean(in2*ks)^2)/mean(in2*dt)
let drop_q = 20*log10((a1/0.0126491)/(a2/0.200475))
echo "gain drop at -16 dBm (dB), I and Q: $&drop_i $&drop_q"
* the third level's step: to -12 dBm (0.317731 V) or to -20 dBm (0.126491 V)
if (drop_i lt 1) & (drop_q lt 1)
  alter vlv3 dc = 0.117256
else
  alter vlv3 dc = -0.073984
end
delete all
resume
* the Gm's room at the -16 dBm level (within 2 dB of P1dB at every corner), 350 to 550 ns: the
* least V_DS - V_DSAT of its pair and of its tail, mV (a measure that fails reads -1000 mV)
let headroom_gm_p1db_mv = 1e6
foreach dev xgm.xm1 xgm.xm2
  let hdev = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let hmin = -1
  meas tran hmin min hdev from=350n to=550n
  if 1000*hmin lt headroom_gm_p1db_mv
    let headroom_gm_p1db_mv = 1000*hmin
  end
end
let htail = @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hmin = -1
meas tran hmin min htail from=350n to=550n
let headroom_tail_p1db_mv = 1000*hmin
print headroom_gm_p1db_mv headroom_tail_p1db_mv
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
let emf = v(env)
linearize vi vq emf
wrdata p1db_out.txt vi vq emf
.endc
.end
