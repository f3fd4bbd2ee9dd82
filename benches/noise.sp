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
* impedance; the LO's own noise is left out). lo_mid, lo_amp: the measured LO levels
* (defaults: tt, 0.92 to 1.66 V at the quad gates); a corner may set them as params.
* IB_LO, which feeds the divider in pqm_top, ends in a copy of the divider's bias diode.
*
* Method (noise_post.py does the arithmetic; its docstring has the equations):
* - Pass 1 (op only): each state's DC drain current of the quads into the four outputs.
*   Pass 2 restores, in every state, the LO-averaged DC current at each output (ICIP..ICQN,
*   noiseless DC sources), so RL and the IF amplifiers sit at their running operating point.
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
* noise_ac_sw.txt (each switch to the I output). Prints nf_lo_high_v, nf_lo_low_v (LO used).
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
XLSP sp 0 pqm_coil L=5.4n
XLSN sn 0 pqm_coil L=5.4n
XBIAS vdd 0 ib_gm ib_lo ib_ifi ib_ifq pqm_bias
XGM vdd 0 gp gn sp sn xp xn ib_gm pqm_gm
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
* the divider's 25 uA bias diode (as in pqm_lo_div2): pqm_bias's IB_LO output sees its load
XMIB ib_lo ib_lo 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* draw from each output the time average of the quads' drain current less this state's, so
* that RL, the pole caps and the IF amplifiers sit at their running (LO-averaged) operating
* point; a frozen state alone would put them at the extremes of the 2 f_LO common-mode swing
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
* pass 1: each frozen state's DC current drawn by the quads from the four outputs (drains)
let iip = vector(16)
let iin = vector(16)
let iqp = vector(16)
let iqn = vector(16)
let k = 0
while k < 16
  alterparam lo_k = $&k
  reset
  op
  let iip[k] = @m.xcore.xmi1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmi4.msky130_fd_pr__nfet_01v8[id]
  let iin[k] = @m.xcore.xmi2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmi3.msky130_fd_pr__nfet_01v8[id]
  let iqp[k] = @m.xcore.xmq1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmq4.msky130_fd_pr__nfet_01v8[id]
  let iqn[k] = @m.xcore.xmq2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmq3.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end
* fresh files: the .ac tables are appended phase by phase
shell rm -f noise_ac_w.txt noise_ac_s.txt noise_ac_z.txt noise_ac_sw.txt
let k = 0
while k < 16
  alterparam lo_k = $&k
  reset
  let cor = mean(iip) - iip[k]
  alter icip dc = $&cor
  let cor = mean(iin) - iin[k]
  alter icin dc = $&cor
  let cor = mean(iqp) - iqp[k]
  alter icqp dc = $&cor
  let cor = mean(iqn) - iqn[k]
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
