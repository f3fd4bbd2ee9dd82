* lo_leak: LO power at the RF input, the whole IP started from a 50 ns supply ramp, no RF
*
* Every node starts at 0 V (uic): the supply ramps from 0 to {vdd} in 50 ns, so the run also
* shows that the reference, the Gm's tail, the divider and both IF amplifiers start at each
* corner. HG is low during the ramp (the low range, the harder start for the IF amplifier,
* whose outputs start at 0 V). The RF sources have zero EMF: the 200 ohm source is two 100
* ohm resistors, AC-coupled as in the other benches, each sitting at its Gm gate's DC level
* (read from an operating point of the same deck at the full supply first), as a DC-coupled
* driver would: the coupling capacitors then hold no charge to gain, which through the Gm's
* 21 kohm gate resistors would take microseconds (a 2.1 us time constant with 100 pF) and
* leave the Gm off through the run. The post fits 880 MHz, 1.76 GHz and the common mode
* over 150 to 350 ns (176 LO periods) and prints lo_leak_dbm = |V_diff|pk^2 / (2 x 200 ohm).
* It fails (prints no figure) unless the LO at the quad gates is at least 0.4 V pk-pk on
* every line, both IF outputs sit within 0.15 V of their common-mode target and the Gm's tail
* carries at least 3 mA (the reference and the tail started together).
.include spice/pqm_top.spice
.include spice/pqm_ifamp.spice
.param vemf = 0
.param frf = 885e6
Vdd vdd 0 dc {vdd} pwl(0 0 50n {vdd})
.include benches/inc/rf_tone.spice
.include benches/inc/clock.spice
Vhg hg 0 0
Xdut vdd 0 rfp rfn ckp ckn hg ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
* a small imbalance in the divider at t = 0 stands in for the noise that starts it
.ic v(xdut.xlo.lqn)=0.01
.save @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[id]
.save v(xdut.gp) v(xdut.gn) v(vdd) v(rp1) v(rn1) v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.control
set num_threads=1
* the gates' DC level at the full supply (the operating point takes the supply's dc value)
op
let vgp = v(xdut.gp)
let vgn = v(xdut.gn)
alter @vrfp[sin] = [ $&vgp 0 885e6 0 0 0 ]
alter @vrfn[sin] = [ $&vgn 0 885e6 0 0 180 ]
tran 10p 350n 0 10p uic
meas tran hip max v(xdut.loip) from=250n to=350n
meas tran lip min v(xdut.loip) from=250n to=350n
meas tran hin max v(xdut.loin) from=250n to=350n
meas tran lin min v(xdut.loin) from=250n to=350n
meas tran hqp max v(xdut.loqp) from=250n to=350n
meas tran lqp min v(xdut.loqp) from=250n to=350n
meas tran hqn max v(xdut.loqn) from=250n to=350n
meas tran lqn min v(xdut.loqn) from=250n to=350n
meas tran cmi avg v(ioutp) from=250n to=350n
meas tran cmin avg v(ioutn) from=250n to=350n
meas tran cmq avg v(qoutp) from=250n to=350n
meas tran cmqn avg v(qoutn) from=250n to=350n
let lo_pp_ip = hip - lip
let lo_pp_in = hin - lin
let lo_pp_qp = hqp - lqp
let lo_pp_qn = hqn - lqn
meas tran vdd_final avg v(vdd) from=300n to=350n
meas tran gm_tail avg @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[id] from=250n to=350n
echo "lo_pp $&lo_pp_ip $&lo_pp_in $&lo_pp_qp $&lo_pp_qn" > lo_leak_checks.txt
echo "if_out $&cmi $&cmin $&cmq $&cmqn" >> lo_leak_checks.txt
echo "vdd $&vdd_final" >> lo_leak_checks.txt
echo "gm_tail $&gm_tail" >> lo_leak_checks.txt
let vd = v(rp1) - v(rn1)
let vc = (v(rp1) + v(rn1))/2
linearize vd vc
wrdata lo_leak_out.txt vd vc
.endc
.end
