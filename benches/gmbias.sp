* gmbias: the Gm's DC current from the reference, for its spread between mismatch samples
* (design-review F3; make gm-mc). pqm_bias feeds pqm_gm's replica through IB_GM as in
* pqm_top; the gates take their DC from the level shift alone (the RF input is AC-coupled), the
* sources reach VSS through Ls (pqm_coil); the drains sit at 1.2 V, about their running level in the chain (the quads'
* source nodes less the RS drop), from a bench source that reads their current.
* Prints igm_ma (both drains, mA), ib_gm_ua (the reference's current, uA), st_v (the tail's
* node) and the tail's V_DS - V_DSAT (tail_margin_mv).
.include spice/pqm_top.spice
Vdd vdd 0 {vdd}
XLSP sp st pqm_coil L=5.4n
XLSN sn st pqm_coil L=5.4n
XBIAS vdd 0 ib_gm ib_lo ib_ifi ib_ifq pqm_bias
Vib ib_gm ib_gmr 0
XGM vdd 0 gp gn sp sn st xp xn ib_gmr pqm_gm
* the bias outputs that feed other blocks end in copies of their receivers' diodes
XDLO ib_lo ib_lo 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDIFI ib_ifi ib_ifi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDIFQ ib_ifq ib_ifq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vxp xp 0 1.2
Vxn xn 0 1.2
.control
set num_threads=1
op
let igm_ma = -1000*(i(vxp) + i(vxn))
let ib_gm_ua = 1e6*i(vib)
let st_v = v(st)
let tail_margin_mv = 1000*(@m.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat])
print igm_ma ib_gm_ua st_v tail_margin_mv
.endc
.end
