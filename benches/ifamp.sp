* ifamp: one IF amplifier (pqm_ifamp) at its real source and load, and its start-up.
* Tone runs: the mixer node is RL = 320 ohm a side from VDD (the core's load: four stripes
* of res_high_po w=5.73 l=21.5 in parallel, so the res corner moves it), carrying 1 mA DC
* from a sink standing in for the switching quad, plus a 5 MHz signal current of 20 uA pk
* a side in antiphase; the IP's pole capacitor pqm_polecap (18.7 pF across the pair, kit
* MIM, 1 pF a side to VSS). So V_mix = VDD - (1 mA + I_fb) RL, as in the chain. Load:
* 20 kohm differential, 2 pF a side. Gain from the mixer node to the output, fitted over one
* 200 ns tone period after 400 ns of settling, in each range (HG = {vdd}: high; HG = 0:
* low). idd_ma: the block's VDD pin, the larger range.
* Headroom (design-review F1): the least V_DS - V_DSAT of the OTA's input pair (XM1, XM2)
* and its tail (XMT) over the tone window, in mV: headroom_if_high_mv, headroom_if_low_mv,
* and headroom_if_mv the lesser (the plan asks 150 mV at every corner and supply).
* Start-up (a second copy, same deck): HG = 0, supply ramped 0 -> {vdd} in 50 ns, the quad
* stand-in ramping with it, outputs held at 0 V by .ic. A CMFB that waits for the input pair
* would leave the outputs latched low (VG near V_mix/2). The bench fails unless both outputs
* end within 0.1 V of the target 5/9 VDD (the meas of vocm_start_v then looks past the end).
.include spice/pqm_ifamp.spice
.include spice/pqm_polecap.spice

.param ftone=5e6 isig=20u
* (the .control section repeats ftone as 5e6)
VDD vdd 0 {vdd}
VIDD vdd vdda 0
IB vdd ib 25u
VHG hg 0 {vdd}
* mixer load RL, as in pqm_quad_core: 4 x 1.28 kohm stripes a side
XRLP1 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLP2 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLP3 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLP4 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN1 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN2 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN3 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN4 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
ISP mp 0 dc 1m sin(1m {isig} {ftone} 0 0 0)
ISN mn 0 dc 1m sin(1m {isig} {ftone} 0 0 180)
XPC mp mn 0 pqm_polecap
X1 vdda 0 mp mn op on hg ib pqm_ifamp
RLD op on 20k
CLP op 0 2p
CLN on 0 2p

* start-up copy
VDDR vddr 0 pwl(0 0 10n 0 60n {vdd})
IBR vddr ibr pwl(0 0 10n 0 60n 25u)
XRLPR1 vddr mpr 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLPR2 vddr mpr 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLPR3 vddr mpr 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLPR4 vddr mpr 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLNR1 vddr mnr 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLNR2 vddr mnr 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLNR3 vddr mnr 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLNR4 vddr mnr 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
BSPR mpr 0 i = 1m*max(v(vddr),0)/{vdd}
BSNR mnr 0 i = 1m*max(v(vddr),0)/{vdd}
XPCR mpr mnr 0 pqm_polecap
X2 vddr 0 mpr mnr orp orn 0 ibr pqm_ifamp
RLDR orp orn 20k
CLPR orp 0 2p
CLNR orn 0 2p
.ic v(orp)=0 v(orn)=0

* the input pair's and tail's V_DS and V_DSAT (headroom) and what the figures read
.save v(op) v(on) v(mp) v(mn) i(VIDD) v(vdd) v(orp) v(orn) v(vddr)
.save @m.x1.xota.xm1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xota.xm2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xota.xmt.msky130_fd_pr__nfet_01v8[vds] @m.x1.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
* high range
tran 0.25n 600n 400n
let h1 = @m.x1.xota.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let h2 = @m.x1.xota.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let ht = @m.x1.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hpair = 1000*min(vecmin(h1), vecmin(h2))
let htail = 1000*vecmin(ht)
set s_hph = $&hpair
set s_hth = $&htail
linearize v(op) v(on) v(mp) v(mn) i(VIDD) v(vdd)
let vo = v(op) - v(on)
let vm = v(mp) - v(mn)
let ca = cos(2*pi*5e6*time)
let sa = sin(2*pi*5e6*time)
let ohi = 2*mean(vo*ca)
let ohq = 2*mean(vo*sa)
let mhi = 2*mean(vm*ca)
let mhq = 2*mean(vm*sa)
let ah = sqrt(ohi^2 + ohq^2)/sqrt(mhi^2 + mhq^2)
let vocm_h = mean((v(op) + v(on))/2)
let idd_h = mean(i(VIDD))
set s_ah = $&ah
set s_vocm = $&vocm_h
set s_iddh = $&idd_h
* low range
alter VHG dc = 0
tran 0.25n 600n 400n
let h1 = @m.x1.xota.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let h2 = @m.x1.xota.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let ht = @m.x1.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hpair = 1000*min(vecmin(h1), vecmin(h2))
let htail = 1000*vecmin(ht)
set s_hpl = $&hpair
set s_htl = $&htail
linearize v(op) v(on) v(mp) v(mn) i(VIDD)
let vo = v(op) - v(on)
let vm = v(mp) - v(mn)
let ca = cos(2*pi*5e6*time)
let sa = sin(2*pi*5e6*time)
let oli = 2*mean(vo*ca)
let olq = 2*mean(vo*sa)
let mli = 2*mean(vm*ca)
let mlq = 2*mean(vm*sa)
let al = sqrt(oli^2 + olq^2)/sqrt(mli^2 + mlq^2)
let vocm_low_v = mean((v(op) + v(on))/2)
let idd_l = mean(i(VIDD))
let gain_high_db = 20*log10($s_ah)
let gain_low_db = 20*log10(al)
let step_db = gain_high_db - gain_low_db
let vocm_v = $s_vocm
let idd_ma = 1e3*max($s_iddh, idd_l)
print gain_high_db gain_low_db step_db vocm_v vocm_low_v idd_ma
let headroom_pair_high_mv = $s_hph
let headroom_tail_high_mv = $s_hth
let headroom_pair_low_mv = $s_hpl
let headroom_tail_low_mv = $s_htl
let headroom_if_high_mv = min(headroom_pair_high_mv, headroom_tail_high_mv)
let headroom_if_low_mv = min(headroom_pair_low_mv, headroom_tail_low_mv)
let headroom_if_mv = min(headroom_if_high_mv, headroom_if_low_mv)
print headroom_pair_high_mv headroom_tail_high_mv headroom_pair_low_mv headroom_tail_low_mv
print headroom_if_high_mv headroom_if_low_mv headroom_if_mv
* start-up of the second copy (it ran in this transient too, from 0 V)
tran 0.25n 1u
meas tran vsp avg v(orp) from=900n to=1u
meas tran vsn avg v(orn) from=900n to=1u
let tgt = 5/9*mean(v(vdd))
let okp = abs(vsp - tgt) lt 0.1
let okn = abs(vsn - tgt) lt 0.1
let tchk = 1e-6 - 1e-9 + 1e-5*(1 - okp*okn)
let vcmr = (v(orp) + v(orn))/2
meas tran vocm_start_v find vcmr at=$&tchk
meas tran vstart_min_v min vcmr from=60n to=1u
* uses the start-up meas, so a latched start voids the run
let startup_ok = vocm_start_v - vocm_start_v + 1
print startup_ok
.endc
.end
