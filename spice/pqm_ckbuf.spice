* ---------------------------------------------------------------
* pqm_ckbuf: clock buffer with its duty corrector
* ---------------------------------------------------------------
* Ports: VDD VSS CKP CKN OP ON LOIP LOIN LOQP LOQN IB. An AC-coupled CML buffer takes the
* 1.76 GHz clock (0.3 to 1 V pk-pk a side) to the two latches (OP, ON). The divider's I and Q
* latches move on opposite clock edges, so the I-to-Q spacing is the clock's high time. The
* duty corrector reads that spacing where it matters, on the LO lines (LOIP..LOQN), with two
* Gilbert XNOR cells, integrates it, and sets an offset between the buffer's two gates: a
* clock low-passed at its input has edges slow enough for an offset to move its crossings.
* At the operating point the LO lines are still, the cells' AC-coupled gates sit at their
* bias, and the offset is zero. IB: the LO path's 4 um reference unit (24.5 uA at W 4, L 0.5).
.subckt pqm_ckbuf VDD VSS CKP CKN OP ON LOIP LOIN LOQP LOQN IB

* input coupling and low-pass
XCC1 CKP CP sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF against the gate's 40 fF and the low-pass's 0.1 pF
XCC2 CKN CN sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matched to XCC1
XRF1 CP GP VSS sky130_fd_pr__res_high_po w=1 l=1.5 $ 0.87 kohm: with XCF1, XCF2 and the gate, a pole near 2 GHz; edges slow enough that 0.1 V between the gates moves the I/Q spacing by 4 to 35 degrees (1 V to 0.3 V pk-pk of clock)
XRF2 CN GN VSS sky130_fd_pr__res_high_po w=1 l=1.5 $ matched to XRF1
XCF1 GP GN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF across the gates, two crossed so that each gate sees one top and one bottom plate
XCF2 GN GP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCF1, the other way round
XRB1 TOP GP VSS sky130_fd_pr__res_high_po w=1 l=4.5 $ gate bias, 1.84 kohm: the correction pair's 24.5 uA a side sits 45 mV under TOP, and its 49 uA steered gives up to 0.09 V between the gates; with the 0.6 pF on each gate, a pole of the duty loop near 140 MHz
XRB2 TOP GN VSS sky130_fd_pr__res_high_po w=1 l=4.5 $ matched to XRB1

* buffer
XRSH VDD TOP sky130_fd_pr__res_generic_po w=2 l=13.3 $ level shift, 0.33 kohm: the buffer's 0.8 mA and the correction pair's 49 uA put TOP 0.28 V under VDD, the clock high level, so the latch clock pairs' sources sit near 0.3 V at ss_cold
XRL1 TOP OP VSS sky130_fd_pr__res_high_po w=4 l=4.9 $ 500 ohm: 0.4 V pk-pk a side at 0.8 mA; w 4 for matching
XRL2 TOP ON VSS sky130_fd_pr__res_high_po w=4 l=4.9 $ matched to XRL1
XM1 ON GP T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 25 uA/um a side at the crossing: gm/ID 10 row of nfet_01v8 L0.15; steers the 0.8 mA fully with 0.2 V between the gates
XM2 OP GN T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to XM1
XMT T IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ 32 units, 0.8 mA: gm/ID 12 row of nfet_01v8 L0.5

* phase detector: AC coupling from the LO lines (lower gates biased at TOP, upper at VDD)
XKIL1 LOIP IL1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF into one lower gate: two thirds of the LO swing, 9 fF on the line
XKIL2 LOIN IL2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XKIL1
XKQL1 LOQP QL1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XKIL1
XKQL2 LOQN QL2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XKIL1
XKIU1 LOIP IU1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF into two upper gates: two thirds of the swing, 17 fF on the line; each LO line carries one lower and one upper node, so I and Q are loaded alike
XKIU2 LOIN IU2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XKIU1
XKQU1 LOQP QU1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XKIU1
XKQU2 LOQN QU2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XKIU1
XRIL1 TOP IL1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm bias: corner 100 MHz with the coupling, far under 880 MHz; no DC current, so no offset
XRIL2 TOP IL2 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ as XRIL1
XRQL1 TOP QL1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ as XRIL1
XRQL2 TOP QL2 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ as XRIL1
XRIU1 VDD IU1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ as XRIL1, to VDD: the upper pairs' sources sit above the lower pairs' sources by TOP's 0.3 V
XRIU2 VDD IU2 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ as XRIU1
XRQU1 VDD QU1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ as XRIU1
XRQU2 VDD QU2 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ as XRIU1

* phase detector: XNOR cell A, I below Q
XA1 AL1 IL1 TA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches 24.5 uA with the coupled LO's 0.35 V a side; L 0.5 for matching: 1 mV of pair offset moves a crossing about 0.3 ps, 0.1 degree
XA2 AL2 IL2 TA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XA1
XA3 O1 QU1 AL1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I and Q of one sign: into O1
XA4 O2 QU2 AL1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ of opposite signs: into O2
XA5 O2 QU1 AL2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ of opposite signs: into O2
XA6 O1 QU2 AL2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ of one sign: into O1
XAT TA IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 24.5 uA

* phase detector: XNOR cell B, Q below I (cancels the cell's own lower-to-upper delay)
XB1 BL1 QL1 TB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XA1
XB2 BL2 QL2 TB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XA1
XB3 O1 IU1 BL1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XA3
XB4 O2 IU2 BL1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XA4
XB5 O2 IU1 BL2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XA5
XB6 O1 IU2 BL2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XA6
XBT TB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 24.5 uA

* phase detector: loads
XRO1 VDD O1 VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm: 49 uA swings 0.74 V, 8 mV a degree of I/Q phase in the mean; with the integrator's gates a 90 MHz pole; w 1, l 45 for matching (0.3 %, 0.2 degree)
XRO2 VDD O2 VSS sky130_fd_pr__res_high_po w=1 l=45 $ matched to XRO1

* integrator
XMS1 REF O1 TS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 12 uA a side; 16 um2 for 1.2 mV of pair offset, 0.15 degree
XMS2 INT O2 TS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to XMS1
XMP1 REF REF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ mirror, 12 uA; lvt and wide so that REF stays 0.3 V over the pair's sources at ss_cold and 1.62 V
XMP2 INT REF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matched to XMP1
XMTS TS IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 24.5 uA
XCI INT VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF: stable at 0.3 V pk-pk of clock, where the loop's gain is highest, and settled inside 100 ns at 0.6 V

* correction pair
XMC1 GP INT SC1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt: INT and REF sit near 0.8 V at ss_cold; the sign: a long I-to-Q spacing raises INT and lowers GP
XMC2 GN REF SC2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to XMC1
XRD SC1 SC2 VSS sky130_fd_pr__res_high_po w=1 l=1 $ 0.7 kohm between the sources: steers the 49 uA over about 0.05 V of INT
XMTC1 SC1 IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 24.5 uA: the range, 49 uA x 1.84 kohm, 0.09 V, is about half the smallest clock at the gates (0.17 V, 0.3 V pk-pk at ss_cold), so that a correction held at its end by an offset at the operating point cannot stop the clock
XMTC2 SC2 IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMTC1
.ends pqm_ckbuf
