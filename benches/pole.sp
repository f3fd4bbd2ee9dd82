* pole: the mixer's output pole and the baseband bandwidth (design-review R10)
*
* The Gm, the core, the pole capacitors and the IF amplifiers at their operating point, the
* LO lines held static (I quad: LOIP high, LOIN low; Q quad the same; levels of the running
* LO's high and low, vdd - 0.15 and vdd - 0.9 V): a bench stand-in for a frozen LO. An AC
* current across IP/IN probes the mixer node. Prints pole_mhz (-3 dB of v(ip,in), the load
* RL par R1 with the pole capacitors) and bw_mhz (-3 dB of the I output, the IF amplifier's
* closed loop included), both in the high range.
.include spice/pqm_ifamp.spice
Vdd vdd 0 {vdd}
Vlh loh 0 {vdd-0.15}
Vll lol 0 {vdd-0.9}
XLSP sp st pqm_coil L=5.4n
XLSN sn st pqm_coil L=5.4n
XBIAS vdd 0 ibgm iblo ibifi ibifq pqm_bias
* the LO path is not in this deck: its bias output ends in a copy of the divider's diode
XMIB iblo iblo 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XGM vdd 0 gp gn sp sn st xp xn ibgm pqm_gm
XCORE vdd 0 xp xn loh lol loh lol ip in qp qn pqm_quad_core
XPCI ip in 0 pqm_polecap
XPCQ qp qn 0 pqm_polecap
XIFI vdd 0 ip in ioutp ioutn vdd ibifi pqm_ifamp
XIFQ vdd 0 qp qn qoutp qoutn vdd ibifq pqm_ifamp
.include benches/inc/loads.spice
Iinj ip in dc 0 ac 1
.control
set num_threads=1
op
ac dec 40 100k 1g
let zm = db(mag(v(ip,in)))
let zo = db(mag(v(ioutp,ioutn)))
let zm3 = zm[0] - 3
let zo3 = zo[0] - 3
meas ac fpm when zm=$&zm3 fall=1
meas ac fbw when zo=$&zo3 fall=1
let pole_mhz = fpm/1e6
let bw_mhz = fbw/1e6
print pole_mhz bw_mhz
.endc
.end
