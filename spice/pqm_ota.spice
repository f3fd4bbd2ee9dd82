* pqm_ota: two-stage fully differential OTA of the IF amplifier (one per I and Q).
* Stage 1: nfet_01v8 pair (VG 1.05..1.6 V over ranges, corners and supply), pfet_01v8_lvt
*   loads whose gates sit at the midpoint of two poly resistors across the stage-1 drains (a
*   diode for common mode, a current source for differential), so the stage-1 CM is set
*   locally at VDD - VSG(load). The load is lvt (design-review F1): with pfet_01v8 loads
*   (VSG 1.0 V at sf, -20 C) the drains sat at 0.61 V at 1.62 V while the pair's source
*   followed the high range's VG (1.20 V) to 0.44 V: 108 mV of V_DS - V_DSAT. With lvt loads
*   the pair and its tail keep 240 mV or more (the 400 um pair) at every corner, both supply
*   ends and both ranges (benches/ifamp.sp, headroom_if_mv).
* Stage 2: lvt pfet common source (a copy of the stage-1 load, so its current is mirrored)
*   with nfet sinks, Miller capacitors with series nulling resistors.
* CMFB: resistive sense of SNP/SNN (tied to OUTP/OUTN in pqm_ifamp) against a poly divider at
*   5/9 VDD (1.0 V at 1.8 V, 0.9 V at 1.62 V); an nfet_01v8_lvt error pair whose sense-side
*   current is mirrored (lvt diodes) into the diode that gates the output sinks. It acts on
*   the output stage alone: with the input pair off (outputs at 0 V, VG near V_mix/2) the
*   sense side is off, the sinks carry nothing and the feedback resistors pull the outputs
*   up; no latch. Output CM within -22..+11 mV of 5/9 VDD over the corners.
* IB: 25 uA from pqm_bias into the diode MB0. About 0.94..1.13 mA from VDD (ifamp idd_ma).
* Ports: VDD VSS INP INN OUTP OUTN SNP SNN IB. OUTP moves with INP.
.subckt pqm_ota VDD VSS INP INN OUTP OUTN SNP SNN IB

* ---- bias: IB diode and tails (nfet L 0.5, 3.1 uA/um per 8 um unit) ----
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 25 uA diode, 3.1 uA/um, gmid nfet_01v8 L0.5 row gm/ID=15 (3.0 uA/um): the 8 um unit of every tail below; half the old density, so V_DSAT 0.105 V at tt
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=152 nf=38 ad=22.04 as=23.2 pd=163 ps=171.6 $ stage-1 tail, 19 units = 470 uA at tt; V_DSAT 0.105 V; its V_DS is VG - VGS(pair), least at the low range's VG (1.05 V, 1.62 V): 216 mV of V_DS - V_DSAT at ss_cold with the 200 um pair, more with the 400 um pair (its VGS is lower; the least of the pair and tail is 240 mV, benches/ifamp.sp)
XMTC CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ CMFB tail, 1 unit = 25 uA

* ---- stage 1 ----
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.35 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ input pair, 235 uA, 0.59 uA/um, gmid nfet_01v8 L0.35 row gm/ID=21 (0.66 uA/um; gm about 5 mS, weak inversion); nfet, not lvt (F1, F4): its VGS keeps TAIL low enough for the drains at the high range's VG (up to 1.6 V); W 400 (140 in the first circuit, 200 in the F1 fix): gate area for the pair's flicker noise, the largest share of the IF amplifier's (the stretch noise row, doc/failures.rst 15: 11.96 against 12.53 dB at tt), with the Miller capacitor raised for the phase margin the larger input capacitance costs
XM2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.35 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ matched to XM1, own instance
XM3 D1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ load, 220 uA, 1.4 uA/um, gmid pfet_01v8_lvt L0.5 row gm/ID=10 (1.43 uA/um); lvt (F1): VSG 0.55 V at tt, 0.77 V at sf_cold against 1.0 V for pfet_01v8, so the pair's drains sit 0.25 V higher; L 0.5: gds/ID 0.5 /V (L 0.35 gave 1.0 /V, half the stage-1 gain)
XM4 D2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ matched to XM3
XMX1 D1 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ cross-coupled, 14 uA, gm 0.14 mS: cancels two thirds of the stage-1 drain conductance (load 0.11 mS, pair 0.06, XRC 0.03), stage-1 gain about 70; keep its gm below that sum, or stage 1 latches
XMX2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to XMX1
XRC1 D1 PG VSS sky130_fd_pr__res_high_po w=1 l=91.2 $ 30 kohm: stage-1 CM sense (loads' gate at the midpoint: diode for CM, current source for DM)
XRC2 D2 PG VSS sky130_fd_pr__res_high_po w=1 l=91.2 $ matched to XRC1

* ---- stage 2 ----
XM5 OUTP D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ a 1:1 copy of the load (a mirror, same lvt L 0.5): 250 uA at tt (the longer V_DS adds 13 %), gm 2.5 mS; drives OUTP in phase with INP
XM6 OUTN D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ matched to XM5
XM7 OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ sink, 6 units of XMND: about 280 uA (250 uA + feedback DC, 25 uA high range, 90 uA low), 11.6 uA/um, gmid nfet_01v8 L0.35 row gm/ID=11 (10.3 uA/um)
XM8 OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ matched to XM7
XCC1 OUTP ZP sky130_fd_pr__cap_mim_m3_1 w=53 l=53 $ Miller, about 5.6 pF (2 fF/um^2): the low range (feedback factor 0.5) crosses at 55 to 98 MHz, the high range at 15 to 21 MHz (benches/stab.sp); 4.6 pF left 58.5 deg at ff_hot, 1.62 V with the 400 um input pair, 5.6 pF gives 66 deg or more
XCC2 OUTN ZN sky130_fd_pr__cap_mim_m3_1 w=53 l=53 $ matched to XCC1
XRZ1 ZP D1 VSS sky130_fd_pr__res_high_po w=1 l=1.8 $ nulling resistor, about 0.96 kohm at tt against 1/gm5 = 0.4 kohm: a left-half-plane zero near 60 MHz that lifts the low range's phase; l 2.4 raised its crossing and lost margin at the cold (high-poly) corners
XRZ2 ZN D2 VSS sky130_fd_pr__res_high_po w=1 l=1.8 $ matched to XRZ1

* ---- CMFB ----
XRS1 SNP VCS VSS sky130_fd_pr__res_high_po w=1 l=122 $ 40 kohm sense: 80 kohm across the outputs, small beside the 20 kohm load
XRS2 SNN VCS VSS sky130_fd_pr__res_high_po w=1 l=122 $ matched to XRS1
XRT1 VDD RT1 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ reference divider, 4 units of 20 kohm over 5: VREF = 5/9 VDD, 10 uA at 1.8 V
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, 20 kohm, matched to XRT1 (own instance)
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, 20 kohm, matched to XRT1 (own instance)
XRT4 RT3 VREF VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, 20 kohm, matched to XRT1 (own instance)
XRB1 VREF RB1 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, 20 kohm, matched to XRT1 (own instance)
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, 20 kohm, matched to XRT1 (own instance)
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, 20 kohm, matched to XRT1 (own instance)
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, 20 kohm, matched to XRT1 (own instance)
XRB5 RB4 VSS VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, 20 kohm, matched to XRT1 (own instance)
XMC1 CA VCS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ error pair, sense side, 8..16 uA, 0.5..1 uA/um, gmid nfet_01v8_lvt L0.5 row gm/ID=20 (0.91 uA/um): weak inversion, the most CM gain for the current (with W 4 the output CM sat 30 to 40 mV low); lvt for the 0.9 V input at ss_cold
XMC2 CB VREF CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ reference side, matched to XMC1
XMPA CA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the sense-side current, gmid pfet_01v8_lvt L0.5 row gm/ID=8 (2.7 uA/um); lvt (F1): the pfet_01v8 diode took VSG 1.33 V at sf_cold and pushed the error pair into triode (CM 63 mV low)
XMPB CB CB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched diode, keeps the pair's drains equal
XMPC NB CA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ mirror x4 of the sense-side current into the sink diode: about 34..65 uA
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sink diode, 2 um fingers, the output sinks are 6 of these: 12.5 uA a side of the error pair gives 300 uA, the middle of what the two ranges need (270 and 340 uA at tt)
.ends pqm_ota
