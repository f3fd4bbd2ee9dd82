* The IP's blocks for the model's block runs, instantiated in pqm_top's order (coils, bias,
* Gm, LO path, core, pole capacitors; the two IF amplifiers follow in the run that holds
* them). ngspice draws each device's mismatch in this order, so a run that stops before the
* IF amplifiers gives every earlier device the same draw as the run that holds them
* (model/blockruns.py checks it on each sample: the LO levels and the Gm currents of both
* runs' operating points must agree).
* Bench parts: the RF source (benches/inc/rf_tone.spice with no EMF: 2 x 100 ohm, AC-coupled,
* AC 1 V differential for the input network's transfer; or, in the front end's two-tone run,
* two tones of the test level behind the same 2 x 100 ohm and 100 pF), the bench clock
* (benches/inc/clock.spice), and 0 V ammeters VMXP/VMXN between the Gm's drains and the
* core: i(vmxp) is the current drawn from the node XP by the Gm's P drain; and VCIP..VCQN
* between the core's outputs and the mixer output nodes.
.param vemf = 0
.param frf = 885e6
Vdd vdd 0 {vdd}
@@rf_source@@
.include @@root@@/benches/inc/clock.spice
XLGP rfp gp pqm_coil L=22n
XLGN rfn gn pqm_coil L=22n
XLSP sp st pqm_coil L=5.4n
XLSN sn st pqm_coil L=5.4n
XBIAS vdd 0 ib_gm ib_lo ib_ifi ib_ifq pqm_bias
XGM vdd 0 gp gn sp sn st gxp gxn ib_gm pqm_gm
VMXP xp gxp 0
VMXN xn gxn 0
XLO vdd 0 ckp ckn loip loin loqp loqn ib_lo pqm_lo_div2
XCORE vdd 0 xp xn loip loin loqp loqn cip cin cqp cqn pqm_quad_core
* 0 V ammeters between the core's outputs and the mixer output nodes: i(vcip) is the current
* that the core (its loads less its switches) gives the node IP
VCIP cip ip 0
VCIN cin in 0
VCQP cqp qp 0
VCQN cqn qn 0
XPCI ip in 0 pqm_polecap
XPCQ qp qn 0 pqm_polecap
