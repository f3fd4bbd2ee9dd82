* noise: DSB noise figure of ponquadmixer, high range, 1 MHz IF. AN ESTIMATE, not a periodic
* noise analysis: ngspice has none, and its devices are silent in transient. The estimate is
* built from small-signal runs (.noise and .ac) at 16 frozen LO phases.
*
* The deck: the IP's blocks wired as in pqm_top (coils, pqm_bias, pqm_gm, pqm_quad_core, two
* pqm_polecap, two pqm_ifamp), high range (HG = {vdd}), RF from benches/inc/rf_tone.spice
* (2 x 100 ohm, AC-coupled), outputs loaded by benches/inc/loads.spice. pqm_lo_div2 is left
* out: the four LO lines are held by DC sources (bench stand-ins, the frozen LO of the
* estimate) at phase phi_k = k x 22.5 deg, k = 0..15:
*   LOIP = lo_mid + lo_amp cos(phi), LOIN = lo_mid - lo_amp cos(phi)
*   LOQP = lo_mid + lo_amp cos(phi + 90), LOQN = lo_mid - lo_amp cos(phi + 90)  (Q leads I)
* each behind a noiseless 385 ohm (the LO buffer's load resistor: the lines' source
* impedance; the LO's own noise is left out). lo_mid, lo_amp: the LO levels of the corner
* being run (design-review F6), measured first in the same deck: pqm_lo_div2, fed by IB_LO
* and the bench clock (benches/inc/clock.spice), drives a second pqm_quad_core (its LO load:
* the switch gates, with the source nodes carrying the side current from two 2 mA bench
* sinks standing in for the Gm) for 30 ns from .ic; the high and low levels over the last
* 10 ns, averaged over the four lines, set lo_mid and lo_amp. That side circuit shares only
* the ideal supply and the bias with the noise path, so it adds nothing to the output noise.
*
* Method (noise_post.py does the arithmetic; its docstring has the equations):
* - Pass 1 (op only): each state's DC level at the four outputs, and the outputs' DC
*   resistance. Pass 2 restores, in every state, the LO-averaged DC level at each output
*   (ICIP..ICQN, noiseless DC sources drawing (V_k - mean V)/R_dc), so RL and the IF
*   amplifiers sit at their running operating point.
* - Sense: 0 V sources VSIP/VSIN between the I quad's outputs and its pole capacitor carry the
*   quad's RF output current (the 23 pF short it at 880 MHz); the CCVS pair HPA/HPB, a probe
*   only, gives v(prb) = (i(VSIP) - i(VSIN))/2, the differential RF output current.
* - RF-band sources (the 200 ohm source, the coils, pqm_gm): per phase, .noise at v(prb) at
*   n x 880 MHz (n = 1..5) gives each source's PSD of that current. The LO's conversion is
*   the Fourier coefficient over the 16 phases of the complex transfer w(phi) of a test
*   current injected at the Gm drains (XP, XN) into v(prb) (an .ac run), so each source's
*   baseband share is 2 (sidebands) x mean_phi PSD x |c_n(w)|^2 / mean_phi |w|^2, brought to
*   the output by the phase-averaged transimpedance from the quad's output (test current
*   ITST across IP/IN) to the I output at 1 MHz.
* - Baseband sources (RS, switches, RL, the IF amplifiers, pqm_bias, bench parts): per
*   phase, .noise at the I output at 1 MHz; white parts: the mean of the 16 powers. The
*   switches' flicker is slow beside the LO, so it adds coherently over a period: the mean
*   of its signed amplitudes, the sign of each switch's frozen transfer from an .ac run with
*   a test current across that switch (ISWI1..ISWQ4). The post also prints nf_dsb_bound_db,
*   with that flicker taken as a mean of powers (an upper bound).
* - F_DSB = total output noise / the source's share at n = 1 (both sidebands), the source
*   taken at 290 K. Cross-checks printed: the conversion gain from the same runs, and the
*   source's share against 2 x 4kT x 200 ohm x gain^2; the post fails if they disagree.
* Left out: LO noise (amplitude and phase); flicker folded by the switching other than the
*   frozen-state share above; the RF-band sources' harmonics above 5 x f_LO and their
*   baseband (c0) path, zero without mismatch; mismatch; the switching dynamics that the
*   frozen states miss (this deck's conversion gain reads about 0.9 dB above the chain
*   transient at tt, so the figure may read up to about that much low); the Q output.
* Writes: noise_bb_K.raw, noise_rf_K.raw (.noise densities, K = 0..15), and the complex .ac
* transfers phase by phase: noise_ac_w.txt (w), noise_ac_s.txt (signal), noise_ac_z.txt (Z_T),
* noise_ac_sw.txt (each switch to the I output). Prints nf_lo_high_v, nf_lo_low_v (the LO
* levels used, from this corner's divider run).
.include spice/pqm_ifamp.spice
* frozen LO: phase index and levels
.param lo_k = 0
.param lo_mid = 1.29
.param lo_amp = 0.37
.param lo_phi = {lo_k*3.14159265358979/8}
* no tone: the RF source is used for its 200 ohm, its noise and its AC drive
.param vemf = 0
.param frf = 880e6
Vdd vdd 0 {vdd}
.include benches/inc/rf_tone.spice
* range pin: high range
Vhg hg 0 {vdd}

* ---- the IP's blocks, wired as in pqm_top ----
XLGP rfp gp pqm_coil L=22n
XLGN rfn gn pqm_coil L=22n
XLSP sp st pqm_coil L=5.4n
XLSN sn st pqm_coil L=5.4n
XBIAS vdd 0 ib_gm ib_lo ib_ifi ib_ifq pqm_bias
XGM vdd 0 gp gn sp sn st xp xn ib_gm pqm_gm
XCORE vdd 0 xp xn loip loin loqp loqn ip in qp qn pqm_quad_core
* sense: the I quad's output current into its pole capacitor
VSIP ip ipc 0
VSIN in inc 0
XPCI ipc inc 0 pqm_polecap
XPCQ qp qn 0 pqm_polecap
XIFI vdd 0 ip in ioutp ioutn hg ib_ifi pqm_ifamp
XIFQ vdd 0 qp qn qoutp qoutn hg ib_ifq pqm_ifamp
.include benches/inc/loads.spice

* ---- bench stand-ins ----
* the corner's LO levels: the divider from the bench clock into a copy of the core (F6)
.include benches/inc/clock.spice
XLO vdd 0 ckp ckn cloip cloin cloqp cloqn ib_lo pqm_lo_div2
XCLO vdd 0 cxp cxn cloip cloin cloqp cloqn cip cin cqp cqn pqm_quad_core
ICXP cxp 0 dc 2m
ICXN cxn 0 dc 2m
.ic v(xlo.lqn)=0.9
* frozen LO lines: DC sources behind the LO buffer's 385 ohm, noiseless (LO noise left out)
Vloip loip_s 0 dc {lo_mid + lo_amp*cos(lo_phi)}
Vloin loin_s 0 dc {lo_mid - lo_amp*cos(lo_phi)}
Vloqp loqp_s 0 dc {lo_mid + lo_amp*cos(lo_phi + 3.14159265358979/2)}
Vloqn loqn_s 0 dc {lo_mid - lo_amp*cos(lo_phi + 3.14159265358979/2)}
Rloip loip_s loip 385 noisy=0
Rloin loin_s loin 385 noisy=0
Rloqp loqp_s loqp 385 noisy=0
Rloqn loqn_s loqn 385 noisy=0
* probe: v(prb) = (i(VSIP) - i(VSIN))/2, the differential RF output current of the I quad
HPA prb_a 0 VSIP 0.5
HPB prb prb_a VSIN -0.5
* AC test currents (zero except in their own .ac run): into the Gm drains (XP in, XN out),
* and into the I quad's output (IP in, IN out)
IXINJ xn xp dc 0 ac 0
ITST in ip dc 0 ac 0
* DC restoring currents (bench stand-ins, noiseless, no AC load): in each frozen state they
* draw from each output what brings it to its level averaged over the states (about the
* time average of the quads' drain current less this state's), so that RL, the pole caps
* and the IF amplifiers sit at their running (LO-averaged) operating point; a frozen state alone would put them at the extremes of the 2 f_LO common-mode swing
* (at ss_cold it pushed the IF amplifier's input out of range at some phases)
ICIP ip 0 dc 0
ICIN in 0 dc 0
ICQP qp 0 dc 0
ICQN qn 0 dc 0
* AC test currents across each switch, drain to source as its channel noise flows: the sign
* of each switch's frozen transfer to the I output, for its flicker noise (see the post)
ISWI1 ip xcore.sip dc 0 ac 0
ISWI2 in xcore.sip dc 0 ac 0
ISWI3 in xcore.sin dc 0 ac 0
ISWI4 ip xcore.sin dc 0 ac 0
ISWQ1 qp xcore.sqp dc 0 ac 0
ISWQ2 qn xcore.sqp dc 0 ac 0
ISWQ3 qn xcore.sqn dc 0 ac 0
ISWQ4 qp xcore.sqn dc 0 ac 0

.control
set num_threads=1
* .noise needs the default sparse solver (signoff-notes: KLU breaks .noise)
option sparse
set filetype=ascii
set appendwrite
* the corner's LO levels at the quad gates (F6): the divider's run into the copy core
tran 20p 30n 0 10p
meas tran h1 max v(cloip) from=20n to=30n
meas tran l1 min v(cloip) from=20n to=30n
meas tran h2 max v(cloin) from=20n to=30n
meas tran l2 min v(cloin) from=20n to=30n
meas tran h3 max v(cloqp) from=20n to=30n
meas tran l3 min v(cloqp) from=20n to=30n
meas tran h4 max v(cloqn) from=20n to=30n
meas tran l4 min v(cloqn) from=20n to=30n
let lo_top = (h1 + h2 + h3 + h4)/4
let lo_bot = (l1 + l2 + l3 + l4)/4
let lo_mid_v = (lo_top + lo_bot)/2
let lo_amp_v = (lo_top - lo_bot)/2
print lo_mid_v lo_amp_v
alterparam lo_mid = $&lo_mid_v
alterparam lo_amp = $&lo_amp_v
reset
* back to the constant plot: the vectors below must outlive each analysis's own plot
setplot const
* pass 1: each frozen state's DC level at the four outputs, uncorrected; their mean over the
* 16 states is the LO-averaged level that the restoring currents hold in pass 2. The outputs'
* DC resistance (RL with the IF amplifier's input) comes from a 10 uA step in state 0.
* (By node voltages, not device currents: the extracted core's devices have no schematic
* names.)
let vip = vector(16)
let vin = vector(16)
let vqp = vector(16)
let vqn = vector(16)
let zip = vector(1)
let zin = vector(1)
let zqp = vector(1)
let zqn = vector(1)
let k = 0
while k < 16
  alterparam lo_k = $&k
  reset
  op
  let vip[k] = v(ip)
  let vin[k] = v(in)
  let vqp[k] = v(qp)
  let vqn[k] = v(qn)
  let k = k + 1
end
alterparam lo_k = 0
reset
alter icip dc = 10u
alter icin dc = 10u
alter icqp dc = 10u
alter icqn dc = 10u
op
let zip[0] = (vip[0] - v(ip))/10u
let zin[0] = (vin[0] - v(in))/10u
let zqp[0] = (vqp[0] - v(qp))/10u
let zqn[0] = (vqn[0] - v(qn))/10u
print zip zin zqp zqn
* fresh files: the .ac tables are appended phase by phase
shell rm -f noise_ac_w.txt noise_ac_s.txt noise_ac_z.txt noise_ac_sw.txt
let k = 0
while k < 16
  alterparam lo_k = $&k
  reset
  * draw from each output what lifts (or lowers) it from this state's level to the mean
  let cor = (vip[k] - mean(vip))/zip
  alter icip dc = $&cor
  let cor = (vin[k] - mean(vin))/zin
  alter icin dc = $&cor
  let cor = (vqp[k] - mean(vqp))/zqp
  alter icqp dc = $&cor
  let cor = (vqn[k] - mean(vqn))/zqn
  alter icqn dc = $&cor
  if k = 0
    * the frozen LO's levels as used (phase 0: LOIP at its top, LOIN at its bottom)
    op
    let nf_lo_high_v = v(loip)
    let nf_lo_low_v = v(loin)
    print nf_lo_high_v nf_lo_low_v
  end
  * baseband sources: output noise density at the I output, 1, 2 and 3 MHz
  noise v(ioutp,ioutn) vrfp lin 3 1e6 3e6 1
  setplot previous
  write noise_bb_{$&k}.raw
  * RF-band sources: density of the quad's differential RF output current, n x 880 MHz
  noise v(prb) vrfp lin 5 880e6 4400e6 1
  setplot previous
  write noise_rf_{$&k}.raw
  * LO weighting: test current at the Gm drains to the quad's output current
  alter vrfp acmag = 0
  alter vrfn acmag = 0
  alter itst acmag = 0
  alter ixinj acmag = 1
  ac lin 5 880e6 4400e6
  let wx = v(prb)
  wrdata noise_ac_w.txt wx
  * signal: 1 V differential EMF to the quad's output current
  alter ixinj acmag = 0
  alter vrfp acmag = 0.5
  alter vrfn acmag = 0.5
  ac lin 1 880e6 880e6
  let hs = v(prb)
  wrdata noise_ac_s.txt hs
  * transimpedance: quad output current to the I output, 1, 2 and 3 MHz
  alter vrfp acmag = 0
  alter vrfn acmag = 0
  alter itst acmag = 1
  ac lin 3 1e6 3e6
  let zt = v(ioutp) - v(ioutn)
  wrdata noise_ac_z.txt zt
  alter itst acmag = 0
  * each switch's transfer to the I output, 1 MHz
  foreach sw iswi1 iswi2 iswi3 iswi4 iswq1 iswq2 iswq3 iswq4
    alter $sw acmag = 1
    ac lin 1 1e6 1e6
    let gsw = v(ioutp) - v(ioutn)
    wrdata noise_ac_sw.txt gsw
    alter $sw acmag = 0
  end
  let k = k + 1
end
.endc
.end
