* core_iq: the drawn switching core alone (pqm_quad_core, extracted in its own sign-off
* configuration), driven from bench sources through real source impedances, for the I/Q
* balance that the drawing itself adds (its wiring capacitance is all that differs between
* I and Q here).
*
* Sources:
* - Gm stand-in on XP and XN: 2 mA DC a side (the Gm's bias) plus an 885 MHz signal current
*   of 50 uA pk a side in antiphase, each behind the Gm's own output impedance, 800 ohm
*   (AC-coupled by 20 pF, so it carries no DC) and 0.2 pF of drain capacitance.
* - LO: four sines at 880 MHz, I and Q in quadrature (Q leads I, as pqm_lo_div2), high level
*   VDD - 0.15 V and 0.75 V pk-pk a side, each behind 385 ohm, the LO buffer's load.
* - Loads: each output pair as its next stage loads it: the pole capacitor (18.7 pF across
*   the pair, 1 pF a side to VSS, pqm_polecap) and the IF amplifier's R1 (2.5 kohm a side to
*   its virtual ground: 5 kohm across the pair).
* 100 ns to settle from the operating point, one 200 ns window (the 5 MHz IF period).
* The post (core_iq_post.py) prints iq_gain_err_db (|Q less I| gain, dB), iq_phase_err_deg
* (|phase(I) - phase(Q) - 90|) and ssb_db.
.param flo = 880e6
.param frf = 885e6
.param vh = {vdd - 0.15}
.param vsw = 0.375
Vdd vdd 0 {vdd}
* Gm stand-in
Ibxp xp 0 dc 2m sin(2m 50u {frf} 0 0 0)
Ibxn xn 0 dc 2m sin(2m 50u {frf} 0 0 180)
Rop xp rop 800
Con rop 0 20p
Ron xn ron 800
Cop ron 0 20p
Cdp xp 0 0.2p
Cdn xn 0 0.2p
* LO: LOI lags LOQ by a quarter period
Vloip sip_lo 0 sin({vh - vsw} {vsw} {flo} 0 0 0)
Vloin sin_lo 0 sin({vh - vsw} {vsw} {flo} 0 0 180)
Vloqp sqp_lo 0 sin({vh - vsw} {vsw} {flo} 0 0 90)
Vloqn sqn_lo 0 sin({vh - vsw} {vsw} {flo} 0 0 270)
Rloip sip_lo loip 385
Rloin sin_lo loin 385
Rloqp sqp_lo loqp 385
Rloqn sqn_lo loqn 385
Xdut vdd 0 xp xn loip loin loqp loqn ip in qp qn pqm_quad_core
* next stage
Cpi ip in 18.7p
Cpq qp qn 18.7p
Cip ip 0 1p
Cin in 0 1p
Cqp qp 0 1p
Cqn qn 0 1p
Rfi ip in 5k
Rfq qp qn 5k
.save v(ip) v(in) v(qp) v(qn)
.control
set num_threads=1
tran 20p 300n 0 10p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
linearize vi vq
wrdata core_iq_out.txt vi vq
.endc
.end
