* ---------------------------------------------------------------
* pqm_ota: two-stage fully differential OTA of the IF amplifier
* ---------------------------------------------------------------
* Ports: VDD VSS INP INN OUTP OUTN SNP SNN HG IB. OUTP moves with INP. HG high: high range
* (feedback factor 0.131), the switched Miller branch open; HG low: low range (0.5), both
* branches in. SNP/SNN: the CMFB's sense inputs. IB: 25 uA into MB0. About 1.1..1.36 mA.
.subckt pqm_ota VDD VSS INP INN OUTP OUTN SNP SNN HG IB

* bias
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 25 uA diode, 3.1 uA/um, gm/ID 15 row of nfet_01v8 L0.5: the unit of every tail
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=152 nf=38 ad=22.04 as=23.2 pd=163 ps=171.6 $ stage-1 tail, 19 units, 470 uA; V_DSAT 0.105 V, its V_DS is VG - VGS(pair) - 23 mV
XMTC CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ CMFB tail, 1 unit, 25 uA

* stage 1
XM1 D1 INP S1 VSS sky130_fd_pr__nfet_01v8 L=0.35 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ input pair, 235 uA, gm/ID 21 row of nfet_01v8 L0.35: gate area for flicker noise
XM2 D2 INN S2 VSS sky130_fd_pr__nfet_01v8 L=0.35 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ matched to XM1
XRD1 S1 TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ degeneration, about 96 ohm (gm R 0.47): flattens the pair where the loads' offset pushes it (IM2)
XRD2 S2 TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ matched to XRD1
XM3 D1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ load, 220 uA, gm/ID 10 row of pfet_01v8_lvt L0.5; lvt: VSG 0.55 V at tt, 0.77 V at sf_cold keeps the pair's V_DS
XM4 D2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ matched to XM3
XMX1 D1 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ cross-coupled, 14 uA, gm 0.14 mS: cancels two thirds of the stage-1 drain conductance; kept under that sum, or stage 1 latches
XMX2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to XMX1
XRC1 D1 PG VSS sky130_fd_pr__res_high_po w=1 l=91.2 $ 30 kohm: stage-1 CM sense, the loads' gate at the midpoint (diode for CM, current source for DM)
XRC2 D2 PG VSS sky130_fd_pr__res_high_po w=1 l=91.2 $ matched to XRC1

* stage 2
XM5 OUTP D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=240 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5 $ 1.5 times the load (same lvt L 0.5 fingers, a mirror): about 350 uA at tt, gm 3.6 mS, sets the second pole
XM6 OUTN D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=240 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5 $ matched to XM5
XM7 OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=36 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ sink, 9 units of XMND: XM5's current plus the feedback DC, gm/ID 11 row of nfet_01v8 L0.35
XM8 OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=36 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ matched to XM7

* Miller compensation, always in: sized for the high range
XCC1 OUTP ZP sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.2 pF: the high range crosses at 46 to 66 MHz with 67 deg or more
XCC2 OUTN ZN sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ matched to XCC1
XRZ1 ZP D1 VSS sky130_fd_pr__res_high_po w=1 l=9 $ nulling resistor, about 3.3 kohm against 1/gm5 = 0.28 kohm: a left-half-plane zero near 45 MHz
XRZ2 ZN D2 VSS sky130_fd_pr__res_high_po w=1 l=9 $ matched to XRZ1

* Miller compensation, switched in for the low range (HG low)
XCS1 OUTP ZSP sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ about 3.5 pF: with XCC1, 4.7 pF for the low range's feedback factor
XCS2 OUTN ZSN sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ matched to XCS1
XRZS1 ZSP YSP VSS sky130_fd_pr__res_high_po w=1 l=3.5 $ the branch's nulling resistor, about 1.5 kohm, with the switch's resistance in series
XRZS2 ZSN YSN VSS sky130_fd_pr__res_high_po w=1 l=3.5 $ matched to XRZS1
XSW1 YSP HG D1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ range switch at the D1 end, on in the low range: 0.21 kohm at tt, 1.0 kohm at sf_cold, 1.62 V
XSW2 YSN HG D2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to XSW1
XPK1 YSP HG OUTP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the open branch on OUTP in the high range: YSP can't float to XSW1's well diode and rectify
XPK2 YSN HG OUTN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XPK1

* CMFB
XRS1 SNP VCS VSS sky130_fd_pr__res_high_po w=1 l=122 $ 40 kohm sense: 80 kohm across the outputs, small beside the 20 kohm load
XRS2 SNN VCS VSS sky130_fd_pr__res_high_po w=1 l=122 $ matched to XRS1
XRT1 VDD RT1 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ reference divider, 4 units of 20 kohm over 5: VREF = 5/9 VDD, 10 uA at 1.8 V
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRT4 RT3 VREF VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB1 VREF RB1 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB5 RB4 VSS VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XMC1 CA VCS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ error pair, sense side, 8..16 uA, gm/ID 20 row of nfet_01v8_lvt L0.5: the most CM gain for the current; lvt for the 0.9 V input at ss_cold
XMC2 CB VREF CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ reference side, matched to XMC1
XMPA CA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the sense-side current, gm/ID 8 row of pfet_01v8_lvt L0.5; lvt keeps the error pair out of triode at sf_cold
XMPB CB CB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched diode, keeps the pair's drains equal
XMPC NB CA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ mirror x4 of the sense-side current into the sink diode, about 34..65 uA
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sink diode, 2 um fingers as the sinks' (9 of these): an error pair in balance gives the middle of what the two ranges need
.ends pqm_ota
