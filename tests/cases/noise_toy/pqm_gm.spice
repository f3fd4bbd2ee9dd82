* toy transconductor: a noisy 200 ohm termination across the gates (it adds exactly the
* source's noise) and two noiseless VCCS, gm = 20 mS differential: i_x = (iXP - iXN)/2 = 0.01 v(GP,GN)
.subckt pqm_gm VDD VSS GP GN SP SN ST XP XN IB
RIN GP GN 200
RBP GP VSS 1G noisy=0
RBN GN VSS 1G noisy=0
* the coils' common end to ground (the real block's tail holds it)
RST ST VSS 1m noisy=0
GXP VSS XP GP GN 0.01
GXN XN VSS GP GN 0.01
.ends pqm_gm
