* ---------------------------------------------------------------
* pqm_top: ponquadmixer, the whole IP
* ---------------------------------------------------------------
* Ports: VDD VSS RFP RFN CKP CKN HG IOUTP IOUTN QOUTP QOUTN. 200 ohm differential RF in (RFP,
* RFN), the 1.76 GHz clock in (CKP, CKN), the range pin HG (high: +16 dB IF gain), I and Q
* baseband out. Included by the decks; its leaf blocks are listed in
* signoff/ponquadmixer.toml.
*
*  RFP -Lg- pqm_gm -XP,XN-> pqm_quad_core (Bixer: RS to both quads) -IP,IN-> pqm_polecap -> pqm_ifamp -> IOUTP/IOUTN
*  RFN -Lg-  (Ls to ST)                                             -QP,QN-> pqm_polecap -> pqm_ifamp -> QOUTP/QOUTN
*  CKP/CKN -> pqm_lo_div2 -> LOIP/LOIN, LOQP/LOQN;  pqm_bias -> IB_GM, IB_LO, IB_IFI, IB_IFQ
.subckt pqm_top VDD VSS RFP RFN CKP CKN HG IOUTP IOUTN QOUTP QOUTN

* input coils, lumped, Q = 10 at 880 MHz
XLGP RFP GP pqm_coil L=22n $ Lg + Ls resonate the gate's 1.25 pF MIM and C_gs at 880 MHz
XLGN RFN GN pqm_coil L=22n $ as XLGP
XLSP SP ST pqm_coil L=5.4n $ omega_T,eff Ls + the coils' R = 100 ohm a side; to the tail's node ST
XLSN SN ST pqm_coil L=5.4n $ as XLSP

* blocks
XBIAS VDD VSS IB_GM IB_LO IB_IFI IB_IFQ pqm_bias
XGM VDD VSS GP GN SP SN ST XP XN IB_GM pqm_gm
XLO VDD VSS CKP CKN LOIP LOIN LOQP LOQN IB_LO pqm_lo_div2
XCORE VDD VSS XP XN LOIP LOIN LOQP LOQN IP IN QP QN pqm_quad_core
XPCI IP IN VSS pqm_polecap
XPCQ QP QN VSS pqm_polecap
XIFI VDD VSS IP IN IOUTP IOUTN HG IB_IFI pqm_ifamp
XIFQ VDD VSS QP QN QOUTP QOUTN HG IB_IFQ pqm_ifamp
.ends pqm_top
