* supply: mean supply current with the LO running and no RF, both ranges, from a transient
*
* From the operating point (divider started by .ic): high range, 100 ns to settle, mean of
* I(VDD) over 100 to 200 ns; HG falls at 200 ns; low range, mean over 300 to 400 ns.
* Prints idd_high_ma, idd_low_ma and idd_ma, the larger of the two.
.include spice/pqm_top.spice
.include spice/pqm_ifamp.spice
.param vemf = 0
.param frf = 885e6
Vdd vdd 0 {vdd}
.include benches/inc/rf_tone.spice
.include benches/inc/clock.spice
Vhg hg 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
Xdut vdd 0 rfp rfn ckp ckn hg ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
.ic v(xdut.xlo.lqn)=0.9
.save i(vdd)
.control
set num_threads=1
tran 50p 400n 0 25p
meas tran ihigh avg i(vdd) from=100n to=200n
meas tran ilow avg i(vdd) from=300n to=400n
let idd_high_ma = -1000*ihigh
let idd_low_ma = -1000*ilow
let idd_ma = idd_high_ma
if idd_low_ma > idd_high_ma
  let idd_ma = idd_low_ma
end
print idd_high_ma idd_low_ma idd_ma
.endc
.end
