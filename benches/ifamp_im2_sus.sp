* ifamp_im2_sus: benches/ifamp_im2.sp with pqm_ota and pqm_iffb instanced apart (as
* benches/stab.sp), and a bench-side stand-in for each suspect mismatch, all zero unless set
* (--at NAME=VALUE), so that each source of the difference product can be isolated without
* mismatch samples:
*   vos: a DC source in series with the OTA's INP (the input pair's offset), V
*   id1: a DC current into the stage-1 drain xota.d1 (the loads' offset), A
*   iop: a DC current into OUTP (the output stage's offset), A
*   vsn: a DC offset between the sense pins, SNP = OUTP + vsn (the CMFB's), V
* Same source, load, tones, window and fit as ifamp_im2; vo_dc_high_mv and vo_dc_low_mv: the
* mean differential output in the window (the offset that the stand-in leaves).
.include spice/pqm_ota.spice
.include spice/pqm_iffb.spice
.include spice/pqm_polecap.spice

.param itone=59u vos=0 id1=0 iop=0 vsn=0
* (the control section repeats the frequencies: 7.5, 12.5 and 5 MHz)
VDD vdd 0 {vdd}
IB vdd ib 25u
VHG hg 0 {vdd}
XRLP1 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLP2 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLP3 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLP4 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN1 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN2 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN3 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN4 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
* quad stand-in: 1 mA DC a side, the two tones in antiphase
ISP mp 0 dc 1m ac 0
ISN mn 0 dc 1m ac 0
IT1P mp 0 dc 0 sin(0 {itone} 7.5e6 0 0 0)
IT1N mn 0 dc 0 sin(0 {itone} 7.5e6 0 0 180)
IT2P mp 0 dc 0 sin(0 {itone} 12.5e6 0 0 0)
IT2N mn 0 dc 0 sin(0 {itone} 12.5e6 0 0 180)
XPC mp mn 0 pqm_polecap
* the IF amplifier: the OTA's INP takes VGN through the offset source, its SNP OUTP through
* the sense offset
VOS vgnos vgn dc {vos}
VSN snp op dc {vsn}
XOTA vdd 0 vgnos vgp op on snp on hg ib pqm_ota
XFB vdd 0 mp mn vgp vgn op on hg pqm_iffb
ID1 0 xota.d1 dc {id1}
IOP 0 op dc {iop}
RLD op on 20k
CLP op 0 2p
CLN on 0 2p

.control
set num_threads=1
save v(op) v(on) v(mp) v(mn)
* high range: 300 ns to settle, then the 400 ns window, 4000 points (its end left out, so
* that a whole number of periods is summed and the tones do not leak into the product)
tran 0.1n 699.9n 300n 0.1n
linearize v(op) v(on) v(mp) v(mn)
let vo = v(op) - v(on)
let vm = v(mp) - v(mn)
let a1 = 2*sqrt(mean(vo*cos(2*pi*7.5e6*time))^2 + mean(vo*sin(2*pi*7.5e6*time))^2)
let a2 = 2*sqrt(mean(vo*cos(2*pi*12.5e6*time))^2 + mean(vo*sin(2*pi*12.5e6*time))^2)
let ad = 2*sqrt(mean(vo*cos(2*pi*5e6*time))^2 + mean(vo*sin(2*pi*5e6*time))^2)
let am = 2*sqrt(mean(vm*cos(2*pi*7.5e6*time))^2 + mean(vm*sin(2*pi*7.5e6*time))^2)
let am2 = 2*sqrt(mean(vm*cos(2*pi*12.5e6*time))^2 + mean(vm*sin(2*pi*12.5e6*time))^2)
let vo_dc_high_mv = 1e3*mean(vo)
let vmix_tone1_mv = 1e3*am
let vmix_tone2_mv = 1e3*am2
let tone1_high_mv = 1e3*a1
let tone2_high_mv = 1e3*a2
let im2_high_uv = 1e6*ad
let iip2_eq_high_dbm = -35 + 20*log10(sqrt(a1*a2)/ad)
let iip2_eq_dbm = iip2_eq_high_dbm
print vo_dc_high_mv vmix_tone1_mv vmix_tone2_mv tone1_high_mv tone2_high_mv im2_high_uv iip2_eq_high_dbm iip2_eq_dbm
* low range
alter VHG dc = 0
tran 0.1n 699.9n 300n 0.1n
linearize v(op) v(on) v(mp) v(mn)
let vo = v(op) - v(on)
let vm = v(mp) - v(mn)
let a1 = 2*sqrt(mean(vo*cos(2*pi*7.5e6*time))^2 + mean(vo*sin(2*pi*7.5e6*time))^2)
let a2 = 2*sqrt(mean(vo*cos(2*pi*12.5e6*time))^2 + mean(vo*sin(2*pi*12.5e6*time))^2)
let ad = 2*sqrt(mean(vo*cos(2*pi*5e6*time))^2 + mean(vo*sin(2*pi*5e6*time))^2)
let am = 2*sqrt(mean(vm*cos(2*pi*7.5e6*time))^2 + mean(vm*sin(2*pi*7.5e6*time))^2)
let am2 = 2*sqrt(mean(vm*cos(2*pi*12.5e6*time))^2 + mean(vm*sin(2*pi*12.5e6*time))^2)
let vo_dc_low_mv = 1e3*mean(vo)
let tone1_low_mv = 1e3*a1
let tone2_low_mv = 1e3*a2
let im2_low_uv = 1e6*ad
let iip2_eq_low_dbm = -35 + 20*log10(sqrt(a1*a2)/ad)
print vo_dc_low_mv tone1_low_mv tone2_low_mv im2_low_uv iip2_eq_low_dbm
.endc
.end
