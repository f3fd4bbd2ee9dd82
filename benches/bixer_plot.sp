* bixer_plot: the data of the README's two plots (doc/plots.py runs it at tt, on the
* schematic: it reads the switch currents by device name, and the extracted core renumbers
* its devices)
*
* The chain's sources and loads, high range, -40 dBm at f_LO + 5 MHz. Writes, in the run
* folder: bixer_currents.txt, the drain currents of the four switches that the P side of the
* Gm feeds (I quad: XMI1 to IP, XMI2 to IN; Q quad: XMQ1 to QP, XMQ2 to QN) with the LO
* lines, over the last 2 ns; iq_out.txt, the I and Q differential outputs over 100 to 300 ns.
* Prints the mean of each branch current (A) over the last 2 ns (one LO period is 1.136 ns).
.include spice/pqm_top.spice
.include spice/pqm_ifamp.spice
.param vemf = 0.0126491
.param frf = 885e6
Vdd vdd 0 {vdd}
.include benches/inc/rf_tone.spice
.include benches/inc/clock.spice
Xdut vdd 0 rfp rfn ckp ckn vdd ioutp ioutn qoutp qoutn pqm_top
.include benches/inc/loads.spice
.ic v(xdut.xlo.lqn)=0.9
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.save @m.xdut.xcore.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmi2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xmq1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmq2.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
tran 5p 300n 0 5p
let ii1 = @m.xdut.xcore.xmi1.msky130_fd_pr__nfet_01v8[id]
let ii2 = @m.xdut.xcore.xmi2.msky130_fd_pr__nfet_01v8[id]
let iq1 = @m.xdut.xcore.xmq1.msky130_fd_pr__nfet_01v8[id]
let iq2 = @m.xdut.xcore.xmq2.msky130_fd_pr__nfet_01v8[id]
meas tran i_mi1_a avg ii1 from=298n to=300n
meas tran i_mi2_a avg ii2 from=298n to=300n
meas tran i_mq1_a avg iq1 from=298n to=300n
meas tran i_mq2_a avg iq2 from=298n to=300n
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
let loi = v(xdut.loip) - v(xdut.loin)
let loq = v(xdut.loqp) - v(xdut.loqn)
linearize ii1 ii2 iq1 iq2 loi loq vi vq
wrdata bixer_all.txt ii1 ii2 iq1 iq2 loi loq vi vq
.endc
.end
