* ifamp_im2: the IF amplifier's own second-order difference product, and its output noise.
* One pqm_ifamp at its real source and load, as benches/ifamp.sp: the mixer node is RL =
* 320 ohm a side from VDD (four res_high_po stripes w=5.73 l=21.5), 1 mA DC sinks standing in
* for the quad, the pole capacitor pqm_polecap; load 20 kohm differential, 2 pF a side.
* Two differential baseband tone currents at 7.5 and 12.5 MHz, itone pk a side in antiphase,
* the same current at every corner: 59 uA gives 31 mV pk differential at 7.5 MHz at the
* mixer node at tt (two -35 dBm RF tones through the front end: half the EMF, 11.25 mV,
* times 8.9 dB); the mixer's pole leaves 27 mV at 12.5 MHz, as in the chain. Each range (HG = {vdd}: high, then 0: low) runs 300 ns to settle, then one
* 400 ns window (a whole period of 2.5 MHz) is fitted at 7.5 and 12.5 MHz (the tones) and
* 5 MHz (their difference product). Printed for each range (_high, _low): the output tones'
* amplitudes (mV pk differential), the product's (uV pk) and
*   iip2_eq_dbm = -35 + 20 log10(A_tone / A_im2), A_tone the geometric mean of the tones,
* the equivalent IIP2 referred to the chain's input; vmix_tone1_mv, vmix_tone2_mv: the mixer
* node's tones.
* Noise: .noise of the same deck, high range, output density at 1 MHz across the outputs.
.include spice/pqm_ifamp.spice
.include spice/pqm_polecap.spice

.param itone=59u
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
* quad stand-in: 1 mA DC a side (ISP, ac 0: the noise run's nominal input), the two tones in antiphase
ISP mp 0 dc 1m ac 0
ISN mn 0 dc 1m ac 0
IT1P mp 0 dc 0 sin(0 {itone} 7.5e6 0 0 0)
IT1N mn 0 dc 0 sin(0 {itone} 7.5e6 0 0 180)
IT2P mp 0 dc 0 sin(0 {itone} 12.5e6 0 0 0)
IT2N mn 0 dc 0 sin(0 {itone} 12.5e6 0 0 180)
XPC mp mn 0 pqm_polecap
X1 vdd 0 mp mn op on hg ib pqm_ifamp
RLD op on 20k
CLP op 0 2p
CLN on 0 2p

.control
set num_threads=1
* output noise, high range, at the operating point (the tones have no DC)
noise v(op,on) ISP dec 10 1e5 1e7
setplot noise1
let onoise_1mhz_nv = 1e9*onoise_spectrum[10]
let fnoise_hz = frequency[10]
print fnoise_hz onoise_1mhz_nv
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
let vmix_tone1_mv = 1e3*am
let vmix_tone2_mv = 1e3*am2
let tone1_high_mv = 1e3*a1
let tone2_high_mv = 1e3*a2
let im2_high_uv = 1e6*ad
let iip2_eq_high_dbm = -35 + 20*log10(sqrt(a1*a2)/ad)
let iip2_eq_dbm = iip2_eq_high_dbm
print vmix_tone1_mv vmix_tone2_mv tone1_high_mv tone2_high_mv im2_high_uv iip2_eq_high_dbm iip2_eq_dbm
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
let tone1_low_mv = 1e3*a1
let tone2_low_mv = 1e3*a2
let im2_low_uv = 1e6*ad
let iip2_eq_low_dbm = -35 + 20*log10(sqrt(a1*a2)/ad)
print tone1_low_mv tone2_low_mv im2_low_uv iip2_eq_low_dbm
.endc
.end
