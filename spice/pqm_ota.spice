* pqm_ota: two-stage fully differential OTA of the IF amplifier (one per I and Q).
* Stage 1: nfet_01v8 pair (VG 1.1..1.6 V; its VGS keeps the source low enough for the drains at high VG), pfet loads whose gates sit at the midpoint of
*   two poly resistors across the stage-1 drains (a diode for common mode, a current source
*   for differential), so the stage-1 CM is set locally at VDD - VSG(load).
* Stage 2: pfet common source (a scaled copy of the stage-1 load, so its current is mirrored)
*   with nfet sinks, Miller capacitors with series nulling resistors.
* CMFB: resistive sense of SNP/SNN (tied to OUTP/OUTN in pqm_ifamp) against a poly divider at
*   5/9 VDD (1.0 V at 1.8 V, 0.9 V at 1.62 V); an nfet_01v8_lvt error pair whose sense-side
*   current is mirrored into the diode that gates the output sinks. It acts on the output
*   stage alone: with the input pair off (outputs at 0 V, VG near V_mix/2) the sense side is
*   off, the sinks carry nothing and the feedback resistors pull the outputs up; no latch.
* IB: 25 uA from pqm_bias into the diode MB0.
* Ports: VDD VSS INP INN OUTP OUTN SNP SNN IB. OUTP moves with INP.
.subckt pqm_ota VDD VSS INP INN OUTP OUTN SNP SNN IB

* ---- bias: IB diode and tails (nfet L 0.5, 6.25 uA/um per 4 um unit) ----
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA diode, 6.25 uA/um, gmid nfet_01v8 L0.5 row gm/ID=12 (5.8 uA/um): same unit as every tail below
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=76 nf=19 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ stage-1 tail, 19 units = 475 uA; VDS >= 0.2 V left at ss_cold, VG 0.95 V
XMTC CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB tail, 1 unit = 25 uA

* ---- stage 1 ----
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.35 W=140 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6 $ input pair, 256 uA, 1.8 uA/um, gmid nfet_01v8 L0.35 row gm/ID=18 (2.1 uA/um; gm 4.5 mS); nfet, not lvt: at high VG (1.3 V at ss_cold) the lvt source rose to the drains and the pair went triode
XM2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.35 W=140 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6 $ matched to XM1, own instance
XM3 D1 PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ load, 256 uA, 1.6 uA/um, gmid pfet_01v8 L0.18 row gm/ID=14 (1.4 uA/um); L 0.18: VSG 0.86 V at tt (L 0.25 gave 1.07 V, no headroom), gds/ID 0.65 /V
XM4 D2 PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ matched to XM3
XMX1 D1 D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ cross-coupled, about 16 uA, gm 0.22 mS: cancels half the stage-1 drain conductance (VDS of the pair is only 0.16..0.25 V), stage-1 gain x2
XMX2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to XMX1
XRC1 D1 PG VSS sky130_fd_pr__res_high_po w=1 l=91.2 $ 30 kohm: stage-1 CM sense; sets stage-1 DM gain gm1 x (30k || ro), about 60
XRC2 D2 PG VSS sky130_fd_pr__res_high_po w=1 l=91.2 $ matched to XRC1

* ---- stage 2 ----
XM5 OUTP D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=180 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201 $ 9/8 of the load (a mirror): 276 uA, gm 3.9 mS; drives OUTP in phase with INP
XM6 OUTN D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=180 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201 $ matched to XM5
XM7 OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ sink, 6 units of XMND: 267 uA + feedback DC (up to 130 uA), 12..16 uA/um, gmid nfet_01v8 L0.35 row gm/ID=11 (10.3 uA/um)
XM8 OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matched to XM7
XCC1 OUTP ZP sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Miller, about 3.3 pF: GBW = gm1 / (2 pi Cc) about 200 MHz
XCC2 OUTN ZN sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ matched to XCC1
XRZ1 ZP D1 VSS sky130_fd_pr__res_high_po w=1 l=1.2 $ nulling resistor about 1/gm5: the Miller zero to high frequency
XRZ2 ZN D2 VSS sky130_fd_pr__res_high_po w=1 l=1.2 $ matched to XRZ1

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
XMC1 CA VCS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ error pair, sense side, about 12.5 uA, 3 uA/um, gm/ID about 15; lvt for the 0.9 V input at ss_cold
XMC2 CB VREF CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference side, matched to XMC1
XMPA CA CA VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the sense-side current
XMPB CB CB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched diode, keeps the pair's drains equal
XMPC NB CA VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ mirror x4 of the sense-side current into the sink diode: about 50 uA
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink diode, the output sinks are 6 of these
.ends pqm_ota
