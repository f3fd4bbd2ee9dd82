* The LO path's measures (benches/lo_div2.sp, benches/lo_path.sp): the deck names its LO
* lines loip, loin, loqp, loqn and its supply ammeter vm. The duty corrector settles inside
* the first 100 ns; everything is read over 100 to 150 ns.
.control
set num_threads=1
tran 5p 150n
let vi = v(loip) - v(loin)
let vq = v(loqp) - v(loqn)
* first rising and falling crossings of each after 100 ns, and the period from 10 cycles
meas tran tqr when vq=0 rise=1 from=100n
meas tran tir when vi=0 rise=1 from=100n
meas tran tqf when vq=0 fall=1 from=100n
meas tran tif when vi=0 fall=1 from=100n
meas tran tq11 when vq=0 rise=11 from=100n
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
* cycle by cycle: the I rising crossing that follows each Q rising crossing
let qmin = 1e3
let qmax = -1e3
let k = 1
let bad = 0
while k <= 20
  * a failed meas keeps its old value: start each from one that no crossing can have
  let tqk = 0
  let tik = 0
  meas tran tqk when vq=0 rise=$&k from=100n
  meas tran tik when vi=0 rise=1 from=$&tqk
  if tqk < 100n
    let bad = 1
  end
  if tik < tqk
    let bad = 1
  end
  let qk = 360*(tik - tqk)/tlo - 90
  if qk < qmin
    let qmin = qk
  end
  if qk > qmax
    let qmax = qk
  end
  let k = k + 1
end
let lo_quad_ripple_deg = qmax - qmin
meas tran hip max v(loip) from=100n to=150n
meas tran lip min v(loip) from=100n to=150n
meas tran hin max v(loin) from=100n to=150n
meas tran lin min v(loin) from=100n to=150n
meas tran hqp max v(loqp) from=100n to=150n
meas tran lqp min v(loqp) from=100n to=150n
meas tran hqn max v(loqn) from=100n to=150n
meas tran lqn min v(loqn) from=100n to=150n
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
meas tran iavg avg i(vm) from=100n to=150n
let idd_lo_ma = 1000*iavg
echo "lo_swing_v = $&lo_swing_v"
echo "lo_vhigh_v = $&lo_vhigh_v"
echo "lo_vlow_v = $&lo_vlow_v"
echo "lo_quad_err_deg = $&lo_quad_err_deg"
* a cycle that could not be measured leaves the figure out, so that the bench fails
if bad = 0
  echo "lo_quad_ripple_deg = $&lo_quad_ripple_deg"
end
echo "lo_freq_mhz = $&lo_freq_mhz"
echo "idd_lo_ma = $&idd_lo_ma"
rusage all
.endc
