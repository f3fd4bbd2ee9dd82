* lo_div2: the LO path alone (pqm_lo_div2) from .op, divider started by .ic
* Stimulus: 1.76 GHz clock, 0.6 V pk-pk a side, 40 ps edges, ideal PULSE sources behind
* 50 ohm a side. IB: 98 uA (IB_LO) from an ideal source standing in for pqm_bias (fed from its own
* supply node so idd_lo_ma is the LO path's current alone). Loads: 0.25 pF on each LO line,
* an estimate of two mixer switch gates plus wire.
* Prints: lo_swing_v (smallest pk-pk of the four lines, one side), lo_vhigh_v (highest
* maximum), lo_vlow_v (lowest minimum), lo_quad_err_deg (lead of Q over I less 90, the
* mean of rising and falling zero crossings of LOIP-LOIN and LOQP-LOQN), lo_freq_mhz,
* idd_lo_ma (mean current into the VDD pin). Settle 25 ns, measure 25 to 45 ns.
.include spice/pqm_lo_div2.spice
* clock frequency
.param fck = 1.76e9
.param tck = {1/fck}
* clock amplitude, pk-pk a side (the buffer takes 0.3 to 1 V)
.param ckpp = 0.6
Vdd vdd 0 {vdd}
Vm vdd vdd_lo 0
Vb vddb 0 {vdd}
Ib vddb ib 98u
* clock: both sides start low, so the coupling capacitors see no differential step at t=0
Vcp ckp_s 0 PULSE(0.6 {0.6+ckpp} 0 40p 40p {tck/2-40p} {tck})
Vcn ckn_s 0 PULSE(0.6 {0.6+ckpp} {tck/2} 40p 40p {tck/2-40p} {tck})
Rsp ckp_s ckp 50
Rsn ckn_s ckn 50
Xdut vdd_lo 0 ckp ckn loip loin loqp loqn ib pqm_lo_div2
* mixer switch gates plus wire, estimate
Cl1 loip 0 0.25p
Cl2 loin 0 0.25p
Cl3 loqp 0 0.25p
Cl4 loqn 0 0.25p
* break the divider's symmetry: one latch output held low through the operating point
.ic v(xdut.lqn)=0.9
.save v(loip) v(loin) v(loqp) v(loqn) i(vm)
.control
set num_threads=1
tran 5p 45n
let vi = v(loip) - v(loin)
let vq = v(loqp) - v(loqn)
* first rising and falling crossings of each after 25 ns, and the period from 10 cycles
meas tran tqr when vq=0 rise=1 from=25n
meas tran tir when vi=0 rise=1 from=25n
meas tran tqf when vq=0 fall=1 from=25n
meas tran tif when vi=0 fall=1 from=25n
meas tran tq11 when vq=0 rise=11 from=25n
let tlo = (tq11 - tqr)/10
let dr = tir - tqr
let df = tif - tqf
if dr < 0
  let dr = dr + tlo
end
if df < 0
  let df = df + tlo
end
let lo_quad_err_deg = 360*(dr + df)/2/tlo - 90
let lo_freq_mhz = 1e-6/tlo
meas tran hip max v(loip) from=25n to=45n
meas tran lip min v(loip) from=25n to=45n
meas tran hin max v(loin) from=25n to=45n
meas tran lin min v(loin) from=25n to=45n
meas tran hqp max v(loqp) from=25n to=45n
meas tran lqp min v(loqp) from=25n to=45n
meas tran hqn max v(loqn) from=25n to=45n
meas tran lqn min v(loqn) from=25n to=45n
let pp = vector(4)
let pp[0] = hip - lip
let pp[1] = hin - lin
let pp[2] = hqp - lqp
let pp[3] = hqn - lqn
let lo_swing_v = minimum(pp)
let hh = vector(4)
let hh[0] = hip
let hh[1] = hin
let hh[2] = hqp
let hh[3] = hqn
let lo_vhigh_v = maximum(hh)
let ll = vector(4)
let ll[0] = lip
let ll[1] = lin
let ll[2] = lqp
let ll[3] = lqn
let lo_vlow_v = minimum(ll)
meas tran iavg avg i(vm) from=25n to=45n
let idd_lo_ma = 1000*iavg
echo "lo_swing_v = $&lo_swing_v"
echo "lo_vhigh_v = $&lo_vhigh_v"
echo "lo_vlow_v = $&lo_vlow_v"
echo "lo_quad_err_deg = $&lo_quad_err_deg"
echo "lo_freq_mhz = $&lo_freq_mhz"
echo "idd_lo_ma = $&idd_lo_ma"
rusage all
.endc
.end
