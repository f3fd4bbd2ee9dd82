* Block runs at the LO-averaged operating point, the whole IP in one deck (every device its
* own draw): the input network's transfer H, the Gm's DC sweep (g1, b2, c2), the
* transfers from each mixer output to the IF outputs in both ranges (M), and, for the model
* bench, the noise of the front end and of the loads and IF amplifiers. A second run of
* this deck (the IF amplifiers' run, model/blockruns.py) leaves out the sweep, M and the
* noise and, in M's state, pushes two baseband tones into the mixer outputs in a transient:
* each IF amplifier's own second-order product, driven through the chain's source
* impedance (RL, R1, the pole capacitors), in both ranges.
* The LO is frozen in one of its switched states: the divider's latch outputs are held
* 0.4 V apart about their own common mode (VHxx/RHxx, through 1 mohm; open, 1 Tohm, for a
* first operating point that reads that common mode), so the LO buffers drive their real high
* and low levels and one switch of each pair is on. A Gilbert quad then carries each side's
* current to one output, so each output carries what it carries on average over an LO
* period: RL, the pole capacitors and the IF amplifiers sit at their running operating
* point, and the Gm's drains at their level between the LO's crossings. (With the LO lines
* held at their mean instead, every switch half on, the drains sat 0.3 V low and the Gm
* ran 1.75 mA a side against 2.6 at tt: doc/failures.rst.)
@@blocks@@
XIFI vdd 0 ip in ioutp ioutn hg ib_ifi pqm_ifamp
XIFQ vdd 0 qp qn qoutp qoutn hg ib_ifq pqm_ifamp
.include @@root@@/benches/inc/loads.spice
@@extra@@
Vhg hg 0 dc {vdd}
* latch holds (bench stand-ins): open until the first operating point is read
VHLIP hlip 0 dc 0
VHLIN hlin 0 dc 0
VHLQP hlqp 0 dc 0
VHLQN hlqn 0 dc 0
RHLIP hlip xlo.lip 1e12 noisy=0
RHLIN hlin xlo.lin 1e12 noisy=0
RHLQP hlqp xlo.lqp 1e12 noisy=0
RHLQN hlqn xlo.lqn 1e12 noisy=0
* the Gm's DC sweep: a current pushed out of GN into GP through the gate bias resistors
IGD gn gp dc 0
* LO lines held low for M (VLxx/RLxx, open until then): every switch off
VLIP lip0 0 dc 0
VLIN lin0 0 dc 0
VLQP lqp0 0 dc 0
VLQN lqn0 0 dc 0
RLIP lip0 loip 1e12 noisy=0
RLIN lin0 loin 1e12 noisy=0
RLQP lqp0 loqp 1e12 noisy=0
RLQN lqn0 loqn 1e12 noisy=0
* DC sinks for M (bench stand-ins, no AC load): each draws from its mixer output the current
* that the switches draw from it in the switched state (half a side's current)
ISIP ip 0 dc 0
ISIN in 0 dc 0
ISQP qp 0 dc 0
ISQN qn 0 dc 0
* mixer output holds for the IF amplifiers' run (open until used): each output held at the
* level of the front end's two-tone run's holds, to read what the loads give it there
VMHIP mhip 0 dc 0
VMHIN mhin 0 dc 0
VMHQP mhqp 0 dc 0
VMHQN mhqn 0 dc 0
RMHIP mhip ip 1e12 noisy=0
RMHIN mhin in 1e12 noisy=0
RMHQP mhqp qp 1e12 noisy=0
RMHQN mhqn qn 1e12 noisy=0
* test currents into each mixer output (M), one at a time, AC only
IPIP 0 ip dc 0 ac 0
IPIN 0 in dc 0 ac 0
IPQP 0 qp dc 0 ac 0
IPQN 0 qn dc 0 ac 0
* the Gm's differential drain current for the front end's noise: v(ndm) = (i_XP - i_XN)/2
HDA nda 0 vmxp 0.5
HDM ndm nda vmxn -0.5
* the IF amplifiers' two baseband tones (the third run only; none in the others): each tone's
* current pushed into each mixer output as the core drives it at the test level
@@im2_sources@@
.control
set num_threads=1
@@alters@@
option sparse
set filetype=ascii
op
let sib_gm = v(ib_gm)
let sib_lo = v(ib_lo)
echo "mb static_ib_gm $&sib_gm"
echo "mb static_ib_lo $&sib_lo"
let cmi = (v(xlo.lip) + v(xlo.lin))/2
let cmq = (v(xlo.lqp) + v(xlo.lqn))/2
let hip = cmi + 0.2
let hin = cmi - 0.2
let hqp = cmq + 0.2
let hqn = cmq - 0.2
alter vhlip dc = $&hip
alter vhlin dc = $&hin
alter vhlqp dc = $&hqp
alter vhlqn dc = $&hqn
alter rhlip = 1e-3
alter rhlin = 1e-3
alter rhlqp = 1e-3
alter rhlqn = 1e-3
op
let lo_i_hi = max(v(loip), v(loin))
let lo_i_lo = min(v(loip), v(loin))
let lo_q_hi = max(v(loqp), v(loqn))
let lo_q_lo = min(v(loqp), v(loqn))
echo "mb lo_i_hi $&lo_i_hi"
echo "mb lo_i_lo $&lo_i_lo"
echo "mb lo_q_hi $&lo_q_hi"
echo "mb lo_q_lo $&lo_q_lo"
echo "mb v_ip $&v(ip)"
echo "mb v_in $&v(in)"
echo "mb v_qp $&v(qp)"
echo "mb v_qn $&v(qn)"
let ocm_i = (v(ioutp) + v(ioutn))/2
let ocm_q = (v(qoutp) + v(qoutn))/2
echo "mb v_ocm_i $&ocm_i"
echo "mb v_ocm_q $&ocm_q"
echo "mb v_xp $&v(xp)"
echo "mb v_xn $&v(xn)"
echo "mb v_ib_ifi $&v(ib_ifi)"
echo "mb v_ib_ifq $&v(ib_ifq)"
let i_xp = i(vmxp)
let i_xn = i(vmxn)
echo "mb i_xp $&i_xp"
echo "mb i_xn $&i_xn"
let sink_p = i_xp/2
let sink_n = i_xn/2
set sinkp = $&sink_p
set sinkn = $&sink_n
let gdsp = @m.xgm.xm1.msky130_fd_pr__nfet_01v8[gds]
let gdsn = @m.xgm.xm2.msky130_fd_pr__nfet_01v8[gds]
echo "mb gds_p $&gdsp"
echo "mb gds_n $&gdsn"
* H: the Gm's differential gate-source voltage per volt of differential EMF, at the tone
ac lin 1 885e6 885e6
let vgs = v(gp) - v(sp) - v(gn) + v(sn)
let h_re = real(vgs)
let h_im = imag(vgs)
echo "mb h_re $&h_re"
echo "mb h_im $&h_im"
@@noise_rf@@
alter vrfp acmag = 0
alter vrfn acmag = 0
* g1, b2, c2: the differential gate voltage swept with the drains loaded by the core (not in
* the IF amplifiers' run, which takes them from this one)
if @@gm_sweep@@
dc igd @@isweep_a@@ @@isweep_b@@ @@isweep_step@@
let vgsd = v(gp) - v(sp) - v(gn) + v(sn)
let ixp = i(vmxp)
let ixn = i(vmxn)
let vxp = v(xp)
let vxn = v(xn)
wrdata @@prefix@@_sweep.txt vgsd ixp ixn vxp vxn
end
* M: each mixer output's test current to the I and Q outputs, both ranges
* M: the load network alone (RL, the pole capacitors, the IF amplifiers at their running
* operating point). The switches are turned off and their DC replaced by the sinks, so that
* no test current finds a static path back through the core: a frozen switched state
* would carry a Q output's current into the I output at full strength, where the running
* LO, I and Q in quadrature, averages that path out.
alter isip dc = $sinkp
alter isqp dc = $sinkp
alter isin dc = $sinkn
alter isqn dc = $sinkn
alter rlip = 1e-3
alter rlin = 1e-3
alter rlqp = 1e-3
alter rlqn = 1e-3
op
echo "mb m_v_ip $&v(ip)"
echo "mb m_v_in $&v(in)"
echo "mb m_v_qp $&v(qp)"
echo "mb m_v_qn $&v(qn)"
@@m_runs@@
@@if_im2@@
@@m_sweep@@
@@noise_bb@@
echo "mb done 1"
.endc
.end
