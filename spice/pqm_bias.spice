* pqm_bias: self-biased beta-multiplier current reference with start-up.
* Delivers, from PMOS mirror outputs (tt): 392 uA into IB_GM, 98 uA into IB_LO, 25 uA into
* each of IB_IFI and IB_IFQ; each receiver sinks its current in its own diode-connected
* nfet_01v8. IB_GM and IB_LO are larger than the
* plan's 25 uA so that the receivers' diodes can be large (design-review F3: the Gm's
* replica at 392 uA; F7: the LO tails' reference at 100 uA).
*
* Core: MN1 (nfet_01v8, diode) and MN2 (nfet_01v8_lvt, same W/L) carry the same current,
* set by the PMOS mirror MP1/MP2; the gate voltage difference falls across R:
*   I_core R = VGS(MN1) - VGS(MN2) = dVth(rvt - lvt) + n Ut ln(J1/J2)  (~0.15 V at tt)
* A plain constant-gm core (two equal-Vt devices, K = 8) moves from 0.74x (ss_cold) to 1.34x
* (ff_hot) of its tt current, a spread the start-up check's 25% window cannot hold; the
* rvt/lvt step is nearly flat in temperature, so the PTAT swing shrinks to 0.80x .. 1.22x.
* Outputs: 32, 8, 2 and 2 x the core current. Core 12.3 uA a branch, start-up ~1 uA.
*
* Start-up: MSP (weak, always on) pulls ST high while the core is dead (N1 at 0), and MSI
* then pulls the PMOS gate N2 low, which forces current into MN1. Once N1 rises, MSN pulls
* ST to a few mV and MSI is off: it carries no current in the running state.
.subckt pqm_bias VDD VSS IB_GM IB_LO IB_IFI IB_IFQ
* core NMOS: equal W/L so the current densities match; L=2, W=24 (W/L 12, as the first
* circuit's L=1 W=12) for four times the area: the reference's spread between mismatch
* samples fell from 4.6 % to 2.2 % (1 sigma, ss_cold, gmbias bench), which every block's
* current inherits (design-review F3). 12.3 uA / 24 um = 0.5 uA/um, weak-moderate inversion
* (gmid nfet_01v8 L1 row gm/ID=16 at the same W/L)
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* lvt partner, same W/L and L: lower Vth by ~0.11 V sets most of the voltage across R
XMN2 N2 N1 NS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* the reference resistor: ~7.6 kohm high_po (22.5 squares + head); I = ~0.15 V / R
XR NS VSS VSS sky130_fd_pr__res_high_po w=1 l=22.5
* core PMOS mirror: 0.5 uA/um at L=2 (W/L 12, VSG ~1.15 V); the long L keeps gds/ID low so
* the VDS difference between MP1 and MP2 moves the ratio < 1%
XMP1 N1 N2 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMP2 N2 N2 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* outputs: fingers of MP2's 6 um at the same L and density, each its own instance;
* VSD = VDD - VGS(receiver diode, 0.8 to 0.9 V) >= 0.6 V at 1.62 V, above VSDsat ~0.15 V.
* IB_GM: 128 fingers, 392 uA, for the Gm's 24 um replica at the main devices' density (F3)
XMO1 IB_GM N2 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=768 nf=128 ad=55.68 as=56.55 pd=396.96 ps=403.92
* IB_LO: 32 fingers, 98 uA, for the divider's 16 um reference diode (F7)
XMO2 IB_LO N2 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=192 nf=32 ad=13.92 as=14.79 pd=99.48 ps=106.44
* IB_IFI, IB_IFQ: 8 fingers, 24.5 uA each
XMO3 IB_IFI N2 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=48 nf=8 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMO4 IB_IFQ N2 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=48 nf=8 ad=3.48 as=5.22 pd=25.16 ps=37.74
* start-up pull-up: min width, L=20 keeps its standing current near 1 uA (gate at VSS)
XMSP ST VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up sense: 12/2 at MN1's density sinks ~6 uA, >> MSP's 1 uA, so ST sits at mV once running
XMSN ST N1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=12 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* start-up kick: small (1/1), strong enough at VGS=VDD to pull N2 down; off (VGS ~mV) once running
XMSI N2 ST VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pqm_bias
