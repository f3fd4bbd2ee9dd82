* stab: loop stability of the IF amplifier, Tian's probe (design-review R7).
* pqm_ota and pqm_iffb are instantiated apart (not pqm_ifamp) so the probe pair sits between
* the OTA outputs (a) and everything they drive (b): its own sense inputs SNP/SNN, the
* feedback network and the load. Both the differential loop and the common-mode loop (the
* CMFB senses at b) are broken there. Source: the mixer node, RL = 320 ohm to VDD a side
* (the core's four res_high_po stripes w=5.73 l=21.5 in parallel, so the res corner acts),
* 1 mA sinks standing in for the switching quad, the IP's pole capacitor pqm_polecap
* (18.7 pF across the pair, 1 pF a side to VSS). Load: 20 kohm differential, 2 pF a side.
* Both ranges, HG = {vdd} then 0.
* Tian: run 1 injects a voltage in series (va - vb = 1), run 2 a current into a; with
* v = v(a), i = the probe current from a to b, D = 2(i1 v2 - v1 i2) + v1 + i2 and
* T = D / (1 - D) (positive at low frequency for negative feedback; PM = 180 + phase(T)
* at |T| = 1). Differential: +1/-1 on the two sides, half the differences; common mode:
* +1/+1, half the sums. A loop with no unity crossing fails its meas, and the figure with it.
.include spice/pqm_ota.spice
.include spice/pqm_iffb.spice
.include spice/pqm_polecap.spice

VDD vdd 0 {vdd}
IB vdd ib 25u
VHG hg 0 {vdd}
* mixer stand-in
XRLP1 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLP2 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLP3 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLP4 vdd mp 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN1 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN2 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN3 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
XRLN4 vdd mn 0 sky130_fd_pr__res_high_po w=5.73 l=21.5
ISP mp 0 1m
ISN mn 0 1m
XPC mp mn 0 pqm_polecap

* OTA: its non-inverting input takes the N side's VG (inverting block, see pqm_ifamp)
XOTA vdd 0 vgn vgp ap an bp bn hg ib pqm_ota
XFB vdd 0 mp mn vgp vgn bp bn hg pqm_iffb

* Tian probes: series voltage a -> b, shunt current into a
VPP ap bp dc 0 ac 0
VPN an bn dc 0 ac 0
IPP 0 ap dc 0 ac 0
IPN 0 an dc 0 ac 0

* load (the next stage)
RLD bp bn 20k
CLP bp 0 2p
CLN bn 0 2p

.control
set num_threads=1
* ac1..ac4: high range (HG = vdd); ac5..ac8: low range (HG = 0).
* In each range: DM voltage, CM voltage, DM current, CM current injection.
alter VPP acmag = 1
alter VPN acmag = -1
ac dec 40 1e4 1e10
alter VPN acmag = 1
ac dec 40 1e4 1e10
alter VPP acmag = 0
alter VPN acmag = 0
alter IPP acmag = 1
alter IPN acmag = -1
ac dec 40 1e4 1e10
alter IPN acmag = 1
ac dec 40 1e4 1e10
alter VHG dc = 0
alter IPP acmag = 0
alter IPN acmag = 0
alter VPP acmag = 1
alter VPN acmag = -1
ac dec 40 1e4 1e10
alter VPN acmag = 1
ac dec 40 1e4 1e10
alter VPP acmag = 0
alter VPN acmag = 0
alter IPP acmag = 1
alter IPN acmag = -1
ac dec 40 1e4 1e10
alter IPN acmag = 1
ac dec 40 1e4 1e10
* loop gains, computed in the last plot (ac8)
let dh = 2*((ac1.i(VPP)-ac1.i(VPN))/2*(ac3.v(ap)-ac3.v(an))/2 - (ac1.v(ap)-ac1.v(an))/2*(ac3.i(VPP)-ac3.i(VPN))/2) + (ac1.v(ap)-ac1.v(an))/2 + (ac3.i(VPP)-ac3.i(VPN))/2
let ch = 2*((ac2.i(VPP)+ac2.i(VPN))/2*(ac4.v(ap)+ac4.v(an))/2 - (ac2.v(ap)+ac2.v(an))/2*(ac4.i(VPP)+ac4.i(VPN))/2) + (ac2.v(ap)+ac2.v(an))/2 + (ac4.i(VPP)+ac4.i(VPN))/2
let dl = 2*((ac5.i(VPP)-ac5.i(VPN))/2*(ac7.v(ap)-ac7.v(an))/2 - (ac5.v(ap)-ac5.v(an))/2*(ac7.i(VPP)-ac7.i(VPN))/2) + (ac5.v(ap)-ac5.v(an))/2 + (ac7.i(VPP)-ac7.i(VPN))/2
let cl = 2*((ac6.i(VPP)+ac6.i(VPN))/2*(ac8.v(ap)+ac8.v(an))/2 - (ac6.v(ap)+ac6.v(an))/2*(ac8.i(VPP)+ac8.i(VPN))/2) + (ac6.v(ap)+ac6.v(an))/2 + (ac8.i(VPP)+ac8.i(VPN))/2
let tdh = dh/(1-dh)
let tch = ch/(1-ch)
let tdl = dl/(1-dl)
let tcl = cl/(1-cl)
let mdh = mag(tdh)
let mch = mag(tch)
let mdl = mag(tdl)
let mcl = mag(tcl)
let pdh = 180/pi*cph(tdh)
let pch = 180/pi*cph(tch)
let pdl = 180/pi*cph(tdl)
let pcl = 180/pi*cph(tcl)
* unity crossings: no crossing, no figure (the meas fails and so does the bench)
meas ac phdh find pdh when mdh=1 fall=1
meas ac phch find pch when mch=1 fall=1
meas ac phdl find pdl when mdl=1 fall=1
meas ac phcl find pcl when mcl=1 fall=1
meas ac fdh when mdh=1 fall=1
meas ac fch when mch=1 fall=1
meas ac fdl when mdl=1 fall=1
meas ac fcl when mcl=1 fall=1
meas ac t0dh find mdh at=1e4
meas ac t0dl find mdl at=1e4
meas ac t0ch find mch at=1e4
meas ac t0cl find mcl at=1e4
let pm_dm_high_deg = 180 + phdh
let pm_dm_low_deg = 180 + phdl
let pm_cm_high_deg = 180 + phch
let pm_cm_low_deg = 180 + phcl
let pm_dm_deg = min(pm_dm_high_deg, pm_dm_low_deg)
let pm_cm_deg = min(pm_cm_high_deg, pm_cm_low_deg)
let ugf_dm_high_mhz = fdh/1e6
let ugf_dm_low_mhz = fdl/1e6
let ugf_cm_high_mhz = fch/1e6
let ugf_cm_low_mhz = fcl/1e6
let t0_dm_high_db = 20*log10(t0dh)
let t0_dm_low_db = 20*log10(t0dl)
let t0_cm_high_db = 20*log10(t0ch)
let t0_cm_low_db = 20*log10(t0cl)
print pm_dm_deg pm_cm_deg
print pm_dm_high_deg pm_dm_low_deg pm_cm_high_deg pm_cm_low_deg
print ugf_dm_high_mhz ugf_dm_low_mhz ugf_cm_high_mhz ugf_cm_low_mhz
print t0_dm_high_db t0_dm_low_db t0_cm_high_db t0_cm_low_db
.endc
.end
