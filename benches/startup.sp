* startup: pqm_bias alone from a supply ramp, 1 us and 100 us, two copies in one transient
* Each copy has its own supply: an ideal PWL ramp from 0 to {vdd} behind 1 ohm (source
* impedance). Loads: each output into a copy of its receiver (pqm_gm's gate lift, high_po
* w 5.73 l 17.7, over its tail's reference diode, nfet_01v8 W=280 L=0.5; pqm_lo_div2's diode
* W=16 L=0.5; each pqm_ota's W=4 L=0.5). Zero-volt
* sources read each output's current and the supply current.
* Writes (wrdata, in the run folder): startup_fast.txt and startup_slow.txt, each with the
* IB_IFI current (25 uA designed), the supply current and the sum of the four output
* currents, all in A.
* benches/startup_post.py reads them and prints settle_us, idd_bias_ua and ib_ua.
.param tr_fast = 1u
.param tr_slow = 100u
* --- copy 1: 1 us ramp
Vs1 vs1 0 PWL(0 0 {tr_fast} {vdd})
Rs1 vs1 vdd1 1
Vm1 vdd1 vdd1b 0
Xb1 vdd1b 0 gm1 lo1 ifi1 ifq1 pqm_bias
Va1 gm1 dgm1 0
Vb1 lo1 dlo1 0
Vc1 ifi1 difi1 0
Vd1 ifq1 difq1 0
XRa1 dgm1 tgm1 0 sky130_fd_pr__res_high_po w=5.73 l=17.7
XLa1 tgm1 tgm1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=280 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7
XLb1 dlo1 dlo1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XLc1 difi1 difi1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLd1 difq1 difq1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- copy 2: 100 us ramp
Vs2 vs2 0 PWL(0 0 {tr_slow} {vdd})
Rs2 vs2 vdd2 1
Vm2 vdd2 vdd2b 0
Xb2 vdd2b 0 gm2 lo2 ifi2 ifq2 pqm_bias
Va2 gm2 dgm2 0
Vb2 lo2 dlo2 0
Vc2 ifi2 difi2 0
Vd2 ifq2 difq2 0
XRa2 dgm2 tgm2 0 sky130_fd_pr__res_high_po w=5.73 l=17.7
XLa2 tgm2 tgm2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=280 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7
XLb2 dlo2 dlo2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XLc2 difi2 difi2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLd2 difq2 difq2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.save i(va1) i(vb1) i(vc1) i(vd1) i(vm1) i(va2) i(vb2) i(vc2) i(vd2) i(vm2)
.control
set num_threads=1
* both copies start from zero volts everywhere (uic): a dead reference stays dead
* 150 us: the slow ramp ends at 100 us and has 50 us to settle; max step 20 ns
tran 5n 150u 0 20n uic
let iout1 = i(va1) + i(vb1) + i(vc1) + i(vd1)
let iout2 = i(va2) + i(vb2) + i(vc2) + i(vd2)
wrdata startup_fast.txt i(vc1) i(vm1) iout1
wrdata startup_slow.txt i(vc2) i(vm2) iout2
.endc
.end
