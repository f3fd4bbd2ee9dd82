* ---------------------------------------------------------------
* pqm_ota: two-stage fully differential OTA of the IF amplifier
* ---------------------------------------------------------------
* Ports: VDD VSS INP INN OUTP OUTN SNP SNN HG IB. OUTP moves with INP. HG high: high range
* (feedback factor 0.131), the switched Miller branch open; HG low: low range (0.5), both
* branches in. SNP/SNN: the CMFB's sense inputs. IB: 25 uA into MB0. About 1.2..1.4 mA.
.subckt pqm_ota VDD VSS INP INN OUTP OUTN SNP SNN HG IB

* bias
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 25 uA diode, 3.1 uA/um, gm/ID 15 row of nfet_01v8 L0.5: the unit of every tail
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=112 nf=28 ad=16.24 as=17.4 pd=120.1 ps=128.7 $ stage-1 tail, 14 units, 350 uA; with XMTQ 470 uA, V_DSAT 0.105 V
XMTQ TAIL TQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ tail's other 5 units, 120 uA, gm 1.8 mS: XCQ1/2 drive its gate with the stage-1 drains' CM, so from 2 MHz up the tail holds that CM near 1 kohm
XRQ IB TQ VSS sky130_fd_pr__res_high_po w=0.35 l=215 $ about 200 kohm: XMTQ's DC gate at IB's, the CM coupling's corner near 1.5 MHz
XMTF CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ CMFB tail, fixed half, 10 uA from IB
XMTC CTAIL NR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ CMFB tail, tracking half, 12 uA: XMRD's mirror, gm/ID 18 row of nfet_01v8 L1

* stage 1
XM1 D1 INP S1 VSS sky130_fd_pr__nfet_01v8 L=0.35 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ input pair, 235 uA, gm/ID 21 row of nfet_01v8 L0.35: gate area for flicker noise
XM2 D2 INN S2 VSS sky130_fd_pr__nfet_01v8 L=0.35 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ matched to XM1
XRD1 S1 TAIL VSS sky130_fd_pr__res_high_po w=20 l=4.61 $ degeneration, 96 ohm (gm R 0.47): flattens the pair where the loads' offset pushes it; w 20: 0.3 ohm of mismatch (1 sigma) against 1.6 ohm at w 5.73
XRD2 S2 TAIL VSS sky130_fd_pr__res_high_po w=20 l=4.61 $ matched to XRD1
XM3F D1 PL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1120 nf=112 ad=162.4 as=165.3 pd=1152 ps=1173 $ load, fixed part, 206 uA, gm/ID 12.5 (rows 12..13 of pfet_01v8_lvt L1 at W/L 640): 2560 um^2 a side keeps the loads' offset near 1 uA (1 sigma)
XM4F D2 PL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1120 nf=112 ad=162.4 as=165.3 pd=1152 ps=1173 $ matched to XM3F
XM3 D1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ load, fast part, 29 uA at the same density; lvt: VSG 0.57 V at tt, 0.78 V at sf_cold keeps the pair's V_DS
XM4 D2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ matched to XM3
XRF PG PL VSS sky130_fd_pr__res_high_po w=1 l=171 $ 56 kohm lag: the fixed parts' 22 pF of gate follow PG below 130 kHz, so only the fast parts' 3 pF are in the CM loop above it
XRC1 D1 PG VSS sky130_fd_pr__res_high_po w=1 l=60.8 $ 20 kohm: stage-1 CM sense, the loads' gate at the midpoint (diode for CM, current source for DM)
XRC2 D2 PG VSS sky130_fd_pr__res_high_po w=1 l=60.8 $ matched to XRC1
XCQ1 D1 TQ sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF: the drains' CM onto XMTQ's gate (0.1 pF); DM cancels at TQ
XCQ2 D2 TQ sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to XCQ1

* stage 2
XM5 OUTP D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ 385 uA at tt from the loads' VSG, gm/ID 9 row of pfet_01v8_lvt L0.5: gm 3.5 mS, sets the second pole
XM6 OUTN D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ matched to XM5
XM7 OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ sink, 9 units of XMND: XM5's current plus the feedback DC, gm/ID 9 row of nfet_01v8 L0.5
XM8 OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ matched to XM7

* Miller compensation, always in: sized for the high range
XCC1 OUTP ZP sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.3 pF: the high range crosses at 36 to 53 MHz with 63 deg or more
XCC2 OUTN ZN sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matched to XCC1
XRZ1 ZP D1 VSS sky130_fd_pr__res_high_po w=1 l=8 $ nulling resistor, about 3 kohm against 1/gm5 = 0.29 kohm: a left-half-plane zero near 45 MHz
XRZ2 ZN D2 VSS sky130_fd_pr__res_high_po w=1 l=8 $ matched to XRZ1

* Miller compensation, switched in for the low range (HG low)
XCS1 OUTP ZSP sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ about 3.5 pF: with XCC1, 4.8 pF for the low range's feedback factor
XCS2 OUTN ZSN sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ matched to XCS1
XRZS1 ZSP YSP VSS sky130_fd_pr__res_high_po w=1 l=2.2 $ the branch's nulling resistor, about 1.1 kohm, with the switch's in series: its zero stays above 20 MHz at sf_cold
XRZS2 ZSN YSN VSS sky130_fd_pr__res_high_po w=1 l=2.2 $ matched to XRZS1
XSW1 YSP HG D1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ range switch at the D1 end, on in the low range: 0.21 kohm at tt, 1.0 kohm at sf_cold, 1.62 V
XSW2 YSN HG D2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to XSW1
XPK1 YSP HG OUTP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the open branch on OUTP in the high range: YSP can't float to XSW1's well diode and rectify
XPK2 YSN HG OUTN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XPK1

* CMFB
XRS1 SNP VCS VSS sky130_fd_pr__res_high_po w=1 l=122 $ 40 kohm sense: 80 kohm across the outputs, small beside the 20 kohm load
XRS2 SNN VCS VSS sky130_fd_pr__res_high_po w=1 l=122 $ matched to XRS1
XCF1 SNP VCS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF across XRS1: cancels the sense node's pole (20 kohm, XMC1's gate): CM margin 54 deg or more, 37 without
XCF2 SNN VCS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched to XCF1
XRT1 VDD RT1 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ reference divider, 4 units of 20 kohm over 5: VREF = 5/9 VDD, 10 uA at 1.8 V
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRT4 RT3 VREF VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB1 VREF RB1 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XRB5 RB4 VSS VSS sky130_fd_pr__res_high_po w=1 l=60.4 $ divider unit, matched to XRT1
XMRP NR PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ replica of XM5 at 5.5/200, 12 uA: the tracking half of the CMFB tail follows stage 2's current over corners
XMRD NR NR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ the replica's diode, gm/ID 18 row of nfet_01v8 L1; L 1 for XMTC's low V_DS
XMC1 CA VCS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ error pair, sense side, 9..12 uA, gm/ID 21 row of nfet_01v8_lvt L0.5: the most CM gain for the current; lvt for the 0.9 V input at ss_cold
XMC2 CB VREF CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ reference side, matched to XMC1
XMPA CA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the sense-side current, gm/ID 6 row of pfet_01v8_lvt L1: L 1 keeps XMPC's ratio within 4 % over the supply
XMPB CB CB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched diode, keeps the pair's drains equal
XMPC NB CA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ mirror x4 of the sense-side current into the sink diode, about 45 uA
XMRT RT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ range trim, 7 uA (x9 in the sinks): the low range's extra feedback DC, about 60 uA a side
XSWT NB HG RT VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, on in the low range (HG low)
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sink diode, 2 um fingers as the sinks' (9 of these): with both tail halves in balance the outputs sit within 10 mV of VREF in both ranges
.ends pqm_ota
