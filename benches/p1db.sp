* p1db: input 1 dB compression, high range, four input levels in one transient
*
* The RF EMF steps through -40, -20, -16 and -12 dBm available (200 ohm), each level held
* 250 ns (300 ns for the first): 50 ns to settle after each 1 ns step (100 ns
* from the operating point for the first), then one 200 ns window (a whole 5 MHz period).
* Sources and loads as in chain; HG high. The post fits each window and interpolates where
* the weaker output's gain falls 1 dB below its -40 dBm value. Four levels, not six, to hold
* CI's time: P1dB reads -14.2 to -15.8 dBm over the corners,
* so -16 and -12 dBm bracket it, and the post fails a staircase that never compresses.
.include spice/pqm_top.spice
.include spice/pqm_lo_div2.spice
.include spice/pqm_ifamp.spice
.param frf = 885e6
.param pi = 3.14159265358979
Vdd vdd 0 {vdd}
* EMF envelope (V peak differential): -40 -20 -16 -12 dBm
Venv env 0 pwl(0 0.0126491 300n 0.0126491 301n 0.126491 550n 0.126491 551n 0.200475
+ 800n 0.200475 801n 0.317731)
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
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.control
set num_threads=1
tran 50p 1050n 0 25p
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
linearize vi vq
wrdata p1db_out.txt vi vq
.endc
.end
