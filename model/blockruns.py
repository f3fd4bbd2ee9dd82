"""Block runs that feed the model (model/pqm_model.py), one sample at one corner.

Up to four ngspice runs of the same deck of blocks (benches/model/blocks.spice, pqm_top's order),
through $SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the leaf cells; the
drawn core extracted):

1. The averaged run (benches/model/avg.sp): the whole IP, the LO lines held at their mean
   levels (the LO-averaged operating point). It gives H (the Gm's differential v_gs per volt
   of half the source's EMF, at the tone), the Gm's DC sweep (g1, b2, c2) with its drains
   loaded by the core, and M: the I and Q outputs per unit current pushed into each mixer
   output (IP, IN, QP, QN), in both ranges, at 5, 7.5, 10 and 12.5 MHz.
2. The switching run (benches/model/core_tran.sp): the LO running, the mixer outputs held at
   the averaged run's levels, the IF amplifiers left out (they are pqm_top's last
   instances, so every other device keeps its draw: both runs print the bias diodes'
   voltages, and they must agree). Test currents at the Gm's drains, one at a time, each at
   the frequency where the model uses it; the current that the core drives into each held
   output is its short-circuit output current J.

3. The front end's two-tone run (benches/model/core_tran.sp again, no test currents): the LO
   running, two RF tones of the test level from the 200 ohm source, at f_LO + F_A and
   f_LO + F_B, and the mixer outputs free on the pole capacitors and a linear stand-in of
   each IF amplifier's input (R1 into a virtual ground held differentially, its common mode
   through R2 at the output's level; the high range), so that they swing as in the chain:
   in the Bixer each quad's common-mode current carries the other channel's baseband, and
   the core turns that common-mode swing times the differential swing into a product of
   its own (doc/failures.rst 37). Each output's voltage at F_A, F_B and F_A - F_B, V_p,
   gives the front end's Norton currents J = Z^-1 V, with Z the load network's impedances
   from the averaged run (M's state, high range): pushed into that network they give the
   run's voltages, and through M the tones Y_a, Y_b and the front end's own difference
   product P_fe at each output in each range. (Held outputs, as the switching run has them,
   read that product 14 dB too small with a 4 mV offset on one switch, doc/failures.rst.)
4. The IF amplifiers' run (benches/model/avg.sp again, its transient part): the averaged
   run's deck in M's state (the switches off, their DC in the sinks, the bench clock held
   still), with the two baseband tones that the front end's run found, J_p at F_A and F_B,
   pushed into the four mixer outputs, its sinks first set so that each mixer output takes,
   at its mean level in the front end's run, what the running core gave it there (the DC
   offset that the switches leave at the IF amplifiers' inputs). The source impedance that the IF amplifiers see is
   the chain's (RL, R1, the pole capacitors). High range, then low; each output's tones
   Y_a, Y_b and difference product P (at F_A - F_B) over one window give
   k_if = P / (Y_a conj(Y_b)) (1/V), the IF amplifier's own second-order product per pair of
   output tones, with its phase.

The IF amplifiers' part is then M (an .ac at the LO-averaged operating point): a test's
output is sum_p M[p] J[p]. The model bench holds this against a chain transient (the row
model_agreement) and iip2_check against a two-tone chain transient.

Conventions: a current "at a drain" is drawn from that node, as the
Gm's drain current is (i(VMXP) > 0 draws from XP). A differential test draws +i from XP and
-i from XN; a common-mode test draws +i from both. Every transfer is per that per-drain
current. g1: i_XP = -i_XN = g1 v_gs; b2: i_XP + i_XN = 2 b2 v_gs^2; c2: i_XP - i_XN =
2 c2 v_gs^2, v_gs the differential gate-source voltage. The sweep's currents are the drain
currents with the drains on the core, as the chain has them (the v_gs x v_ds term counts);
the switching run's test currents divide with the Gm's output impedance at the tone, where
Ls degenerates it. Taking the sweep's currents as short-circuit currents
instead (less the DC g_ds times the drain's move) counted the DC output conductance a
second time: the gain read 0.45 to 1.09 dB higher, 1.23 dB over the chain at ff_hot
(doc/failures.rst, 22).
"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model"

F_LO = 880e6
F_IF = 5e6            # the tone's baseband frequency and the IM2 frequency
F_M = (5e6, 7.5e6, 10e6, 12.5e6)   # the .ac points of M (ac lin 4 5e6 12.5e6)
PORTS = ("ip", "in", "qp", "qn")
RANGES = ("high", "low")
WINDOW = 200e-9       # one f_IF period: a whole number of LO periods and of each sideband
                      # (tests read at 7.5 or 12.5 MHz take two: window_for)
SLOT_GAP = 10e-9      # the core's short-circuit current settles in a few ns
FIRST_SETTLE = 30e-9  # the divider's start from .ic and the Gm's gate bias
SWEEP_A = 1.2e-6      # gate sweep current: 42 kohm between the gates, about +-50 mV of v_gs
SWEEP_STEP = 0.1e-6
TIMEOUT_S = 900
# IM2 (the front end's two-tone run and the IF amplifiers' run): two tones at the rows' level
F_A, F_B = 12.5e6, 7.5e6   # the tones' outputs (f_LO + 12.5 and f_LO + 7.5 MHz at the input);
                           # their difference product at F_A - F_B = 5 MHz. All three are in F_M.
                           # Their third-order products fall at 2.5 and 17.5 MHz, off the product.
                           # Tones at 10 and 15 MHz (a 200 ns period) would put 2 F_B - F_A on
                           # it: in samples 1, 2 and 25 at ss_cold the front end's third-order
                           # product there is 9 to 23 dB above its mismatch IM2
P_TONE_DBM = -35.0         # each tone's available power at the input: the test level of the rows
R_SOURCE_OHM = 200.0       # the RF source, differential
RF2_SETTLE = 150e-9        # the front end's run from its operating point: the divider's start
                           # from .ic, the input network and the outputs' 15 MHz pole, which the
                           # tones' start rings (at tt with the check's 4 mV offset the product read
                           # 15.4, 40.0 and 55.6 dBm after 30, 60 and 100 ns, and within 0.06 dB of
                           # 400 ns after 150 ns)
IM2_STEP = 0.5e-9          # no RF in this run, 25 MHz at most: at tt without mismatch (products
                           # 100 dB under the tones) 0.25 ns read k_if within 2 %, 1 ns 13 % off
IM2_SETTLE = 200e-9        # from the operating point: the 15 MHz pole and the amplifiers' loops
                           # (in samples 1, 2 and 25 at ss_cold 100 ns read the products up to
                           # 20 dB off, 200 ns within 0.1 dB of 300 ns in every output and range)
IM2_WINDOW = 400e-9        # one period of 2.5 MHz: whole periods of 5, 7.5 and 12.5 MHz and of
                           # every product of the two tones up to the third order
IM2_TONE_TOL = 0.1         # the IF run's output tones against the front end's run's (the drive's check): 0.8 dB


class BlockRunError(Exception):
    """A block run that failed, or whose output can't give a parameter."""


# ---------------------------------------------------------------- decks and runs


def fill(template, values):
    """The template's text with each @@key@@ replaced; a key left unfilled is an error."""
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"@@{key}@@", str(value))
    left = re.findall(r"@@(\w+)@@", text)
    if left:
        raise BlockRunError(f"{template.name}: no value for {sorted(set(left))}")
    return text


def deck(title, header, netlist, body):
    """A whole run deck: models and corner, the leaf cells, the parents, the body."""
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/pqm_ifamp.spice",
        body,
    ])


def bench_deck(path, header, netlist):
    """A project bench deck (benches/NAME.sp) made runnable in a command's folder: its title
    kept, the header and the leaf cells included first, its relative includes made absolute."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise BlockRunError(f"{path} is empty")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            target = ROOT / words[1]
            if not target.exists():
                raise BlockRunError(f"{path}: no file {words[1]}")
            line = f".include {target}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body])


def run_ngspice(path, folder, marks=True):
    """Run one deck in batch mode; return its 'mb key value' lines as a dict (marks=True) or
    its output text. A non-zero exit, an ngspice error line, a time-out or (with marks) a
    missing 'mb done' fails."""
    log = pathlib.Path(folder) / (pathlib.Path(path).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BlockRunError(f"{path}: ngspice ran past {TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BlockRunError(f"{path}: ngspice exited {done.returncode} (log {log})")
    text = done.stdout + done.stderr
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low or "singular matrix" in low:
            raise BlockRunError(f"{path}: {line.strip()} (log {log})")
    return parse_marks(text, path) if marks else text


def parse_marks(text, where):
    """The 'mb key value' lines of a run's output; each value must be a finite number."""
    marks = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "mb":
            try:
                value = float(words[2])
            except ValueError:
                raise BlockRunError(f"{where}: '{line.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise BlockRunError(f"{where}: '{line.strip()}' is not finite")
            marks[words[1]] = value
    if marks.get("done") != 1:
        raise BlockRunError(f"{where}: the run did not reach its end")
    return marks


def read_columns(path, vectors, complex_values=False):
    """A wrdata file: (scale, [vector, ...]); complex vectors are written as real, imag."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockRunError(f"can't read {path}: {error}") from None
    width = vectors * (3 if complex_values else 2)
    data = []
    for number, words in enumerate(rows, 1):
        if len(words) != width:
            raise BlockRunError(f"{path}, line {number}: {len(words)} columns, not {width}")
        try:
            data.append([float(w) for w in words])
        except ValueError:
            raise BlockRunError(f"{path}, line {number}: a value that is not a number") from None
    if not data:
        raise BlockRunError(f"{path} is empty")
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path}: a value that is not finite")
    scale = data[:, 0]
    if complex_values:
        return scale, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    return scale, [data[:, 2 * k + 1] for k in range(vectors)]


# ---------------------------------------------------------------- the switching run's tests


def m_runs(prefix):
    """Control lines of the averaged run for M: each mixer output's test current alone,
    high range then low range (HG at 0), the I and Q outputs written at F_M, and beside them
    the four mixer outputs' voltages (Z: the load network's impedances, per unit current)."""
    lines = []
    for r, _ in enumerate(RANGES):
        if r == 1:
            lines.append("alter vhg dc = 0")
        for port in PORTS:
            lines += [f"alter ip{port} acmag = 1",
                      f"ac lin {len(F_M)} {F_M[0]:.6g} {F_M[-1]:.6g}",
                      "let yi = v(ioutp) - v(ioutn)",
                      "let yq = v(qoutp) - v(qoutn)",
                      f"wrdata {prefix}_m_r{r}_{port}.txt yi yq v(ip) v(in) v(qp) v(qn)",
                      f"alter ip{port} acmag = 0"]
    return "\n".join(lines)


NOISE_RF = """* the front end's noise: the Gm's differential drain current at f_LO + 1 MHz, per volt of
* differential EMF (.ac) and its density from every source (.noise), LO switched state
ac lin 1 881e6 881e6
let s_fe = v(ndm)
let fe_s2 = mag(s_fe)*mag(s_fe)
echo "mb fe_s2 $&fe_s2"
noise v(ndm) vrfp lin 1 881e6 881e6
let fe_n2 = onoise_spectrum*onoise_spectrum
echo "mb fe_n2 $&fe_n2"
"""

M_SWEEP = """* the I output per differential current into IP and IN, 0.1 to 100 MHz, low then high range
alter ipip acmag = 1
alter ipin acmag = 1
alter ipin acphase = 180
ac dec 20 1e5 1e8
let yb = v(ioutp) - v(ioutn)
wrdata avg_bb_low.txt yb
op
let vdd_now = v(vdd)
alter vhg dc = $&vdd_now
ac dec 20 1e5 1e8
let yb = v(ioutp) - v(ioutn)
wrdata avg_bb_high.txt yb
alter ipip acmag = 0
alter ipin acmag = 0
alter ipin acphase = 0
"""

NOISE_BB = """* the loads' and IF amplifiers' noise at the I output, 1 MHz, high range, switches off
op
let vdd_now = v(vdd)
alter vhg dc = $&vdd_now
alter ipip acmag = 1
alter ipin acmag = 1
alter ipin acphase = 180
ac lin 5 1e6 5e6
let yb = mag(v(ioutp) - v(ioutn))
let m_ratio = yb[0]/yb[4]
echo "mb bb_m_ratio $&m_ratio"
alter ipip acmag = 0
alter ipin acmag = 0
noise v(ioutp,ioutn) vrfp lin 1 1e6 1e6
let bb_n2 = onoise_spectrum*onoise_spectrum
echo "mb bb_n2 $&bb_n2"
"""


RF_ONE_TONE = "{root}/benches/inc/rf_tone.spice"


def rf_source(p_tone_dbm=None):
    """The deck's RF source: the chain benches' one (no EMF: AC only) by default; with a
    level, two tones of that available power each at f_LO + F_A and f_LO + F_B behind the
    same 2 x 100 ohm and 100 pF (each side EMF/2 in antiphase, as benches/inc/rf_tone.spice)."""
    if p_tone_dbm is None:
        return f".include {RF_ONE_TONE.format(root=ROOT)}"
    emf = math.sqrt(8 * R_SOURCE_OHM * 1e-3 * 10 ** (p_tone_dbm / 10))
    half = f"{emf / 2:.9g}"
    fa, fb = f"{F_LO + F_A:.9g}", f"{F_LO + F_B:.9g}"
    return "\n".join([
        f"* two RF tones of {p_tone_dbm:g} dBm available each (the front end's two-tone run)",
        f"Vrfp srp srpb dc 0 sin(0 {half} {fa} 0 0 0)",
        f"Vrfpb srpb 0 dc 0 sin(0 {half} {fb} 0 0 0)",
        f"Vrfn srn srnb dc 0 sin(0 {half} {fa} 0 0 180)",
        f"Vrfnb srnb 0 dc 0 sin(0 {half} {fb} 0 0 180)",
        "Rsp srp rp1 100", "Rsn srn rn1 100", "Cap rp1 rfp 100p", "Can rn1 rfn 100p"])


def blocks_text(p_tone_dbm=None):
    """benches/model/blocks.spice filled, with the RF source of rf_source()."""
    return fill(BENCH / "blocks.spice", {"root": ROOT, "rf_source": rf_source(p_tone_dbm)})


def output_frequency(name, freq):
    """The frequency at which a test's output current is read: the conversion tests' baseband
    (f - f_LO), the baseband tests' own."""
    return abs(freq - F_LO) if name.startswith("conv") else freq


def window_for(f_out):
    """The shortest whole number of WINDOWs (each a whole number of LO periods) that holds a
    whole number of periods of f_out: 200 ns at 5 MHz, 400 ns at 7.5 and 12.5 MHz. A window
    of a fraction of a period would let the outputs' DC current, about a thousand times the
    test's, into the phasor."""
    for n in range(1, 9):
        cycles = f_out * n * WINDOW
        if abs(cycles - round(cycles)) < 1e-6 and round(cycles) > 0:
            return n * WINDOW
    raise BlockRunError(f"no window of up to 8 x {WINDOW:.3g} s holds whole periods of {f_out:.6g} Hz")


def slots(tests):
    """Start, window and end times of each test, in order: [(name, f, amp, t0, w0, t1), ...]."""
    out, t = [], 0.0
    for k, (name, freq, amp) in enumerate(tests):
        settle = FIRST_SETTLE if k == 0 else SLOT_GAP
        w0 = t + settle
        t1 = w0 + window_for(output_frequency(name, freq))
        out.append((name, freq, amp, t, w0, t1))
        t = t1
    return out


def test_sources(plan):
    """B-source lines drawing each test current from XP and XN during its own slot.

    A test is amp sin(2 pi f (time - t1)) between t0 and t1: it ends at zero at t1. Its
    phasor (y = Re(c e^{j w t})) is amp exp(-j (w t1 + pi/2))."""
    terms = {"xp": [], "xn": []}
    for name, freq, amp, t0, _, t1 in plan:
        kinds = [k for k in ("conv", "dd", "cd") if name.startswith(k)]
        if len(kinds) != 1:
            raise BlockRunError(f"test {name}: its name must begin with conv, dd or cd")
        sign_n = {"conv": -1, "dd": -1, "cd": 1}[kinds[0]]
        wave = f"sin(2*pi*{freq:.9g}*(time-{t1:.9g}))*u(time-{t0:.9g})*u({t1:.9g}-time)"
        terms["xp"].append(f"{amp:.6g}*{wave}")
        terms["xn"].append(f"{sign_n * amp:.6g}*{wave}")
    lines = ["* test currents, drawn from the node (one slot each)"]
    for node in ("xp", "xn"):
        lines.append(f"BT{node.upper()} {node} 0 i = " + " + ".join(terms[node]))
    return "\n".join(lines)


def test_phasor(freq, amp, t1):
    return amp * np.exp(-1j * (2 * np.pi * freq * t1 + np.pi / 2))


def phasor(t, y, freq, t0, t1):
    """c with y = dc + Re(c e^{j 2 pi f t}) over [t0, t1], a whole number of periods:
    c = (2/T) integral y e^{-j w t} dt, by the trapezoid on the simulator's own points (the
    window's ends interpolated), so that the LO's harmonics and their sidebands, whole
    periods in the window, drop out."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 2 or t[0] > t0 + 1e-15 or t[-1] < t1 - 1e-15:
        raise BlockRunError(f"the window {t0:.4g} to {t1:.4g} s lies outside the run")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    yw = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    kernel = yw * np.exp(-2j * np.pi * freq * tw)
    return 2.0 / (t1 - t0) * np.sum(0.5 * (kernel[1:] + kernel[:-1]) * np.diff(tw))


# ---------------------------------------------------------------- the Gm's sweep


def gm_coefficients(igd, sweep):
    """(g1, b2, c2) in A/V, A/V^2, A/V^2 from the DC sweep of the Gm with its drains on the core.

    igd: the sweep's gate current; sweep: v_gs, i_XP, i_XN at each point (the drain
    currents as the sweep records them, the drains moving as in the chain). The operating
    point is the point with no gate current."""
    vgs, ixp, ixn = (np.asarray(a, float) for a in sweep[:3])
    if vgs.size < 9:
        raise BlockRunError("the Gm's sweep has fewer than 9 points")
    k0 = int(np.argmin(np.abs(igd)))
    if abs(igd[k0]) > 1e-12:
        raise BlockRunError("the Gm's sweep has no point at zero gate current")
    u = vgs - vgs[k0]
    if np.any(np.diff(u) <= 0):
        raise BlockRunError("the Gm's sweep: v_gs does not rise with the gate current")
    total = np.polyfit(u, ixp + ixn, 4)
    diff = np.polyfit(u, ixp - ixn, 4)
    for name, fit, data in (("sum", total, ixp + ixn), ("difference", diff, ixp - ixn)):
        residual = np.max(np.abs(np.polyval(fit, u) - data))
        if residual > 1e-3 * np.max(np.abs(data - data[k0])) + 1e-9:
            raise BlockRunError(f"the Gm's sweep: the {name} of the currents fits poorly ({residual:.3g} A)")
    g1 = diff[-2] / 2.0
    b2 = total[-3] / 2.0
    c2 = diff[-3] / 2.0
    if not g1 > 0:
        raise BlockRunError(f"the Gm's sweep gave g1 = {g1:.4g} A/V")
    return g1, b2, c2


# ---------------------------------------------------------------- the IF amplifiers' own IM2


def im2_sources():
    """The third run's tone sources: two a mixer output (tones a and b), silent (amplitude 0)
    until the run's control lines set them, so that every operating point before its
    transient is the averaged run's."""
    lines = []
    for port in PORTS:
        for tone, freq in (("a", F_A), ("b", F_B)):
            lines.append(f"IIM{port.upper()}{tone.upper()} 0 {port} dc 0 sin(0 0 {freq:.6g} 0 0 0)")
    return "\n".join(lines)


def im2_control(currents, prefix, held_dc=None, hold_v=None):
    """The third run's transients. currents: {(port, tone): phasor (A)} pushed into each mixer
    output (i = Re(c e^{j w t})). A SIN source of amplitude |c| and phase arg c + 90 degrees
    is |c| sin(w t + arg c + pi/2) = Re(c e^{j w t}).

    held_dc, hold_v: {port: A} and {port: V}, the mean current that the running core gave each
    mixer output in the front end's run and that output's mean level there. With them the
    sinks are set so that each mixer output takes, at that level, what the running core
    gives it: an operating point with the outputs held at hold_v reads what the core's loads
    give each node (its switches off), i(vcxx), and each sink draws that less held_dc. The DC offset
    that the switches' offsets leave at the IF amplifiers' inputs with the LO running is then
    in this run, where M's sinks (half a side's current each) would leave it out."""
    tstop = IM2_SETTLE + IM2_WINDOW
    lines = ["* the IF amplifiers' own IM2: M's state (switches off, DC in the sinks), the bench",
             "* clock held at its level of time zero (no edges: the time step is the tones' own),",
             "* two tones pushed into the mixer outputs; high range, then low, each transient from",
             "* its own operating point",
             "alter @vckp[pulse] = [ 0.6 0.6 0 40p 40p 1 2 ]",
             "alter @vckn[pulse] = [ 0.6 0.6 0 40p 40p 1 2 ]"]
    if (held_dc is None) != (hold_v is None):
        raise BlockRunError("the IF amplifiers' run needs both the held currents and the holds' levels")
    if held_dc is not None:
        lines.append("* the sinks: what the loads give each output at the holds' level less what the running core gave it")
        for port in PORTS:
            lines += [f"alter vmh{port} dc = {hold_v[port]:.9g}", f"alter rmh{port} = 1e-3"]
        lines.append("op")
        for port in PORTS:
            lines += [f"let sink_{port} = i(vc{port}) - ({held_dc[port]:.9g})",
                      f"echo \"mb if_sink_{port} $&sink_{port}\""]
        for port in PORTS:
            lines += [f"alter is{port} dc = $&sink_{port}", f"alter rmh{port} = 1e12"]
    for port in PORTS:
        for tone, freq in (("a", F_A), ("b", F_B)):
            c = complex(currents[(port, tone)])
            phase = math.degrees(math.atan2(c.imag, c.real)) + 90.0
            lines.append(f"alter @iim{port}{tone}[sin] = [ 0 {abs(c):.9g} {freq:.9g} 0 0 {phase:.9g} ]")
    for r, _ in enumerate(RANGES):
        if r == 1:
            lines.append("alter vhg dc = 0")
        lines += [f"tran {IM2_STEP:.6g} {tstop:.9g} 0 {IM2_STEP:.6g}",
                  "let yi = v(ioutp) - v(ioutn)",
                  "let yq = v(qoutp) - v(qoutn)",
                  "linearize yi yq",
                  f"wrdata {prefix}_r{r}.txt yi yq"]
    return "\n".join(lines)


def k_if(t, y, t0, t1):
    """(k_if, Y_a, Y_b, P) of one output over [t0, t1]: the tones' phasors Y_a (F_A) and Y_b
    (F_B), the difference product's P (F_A - F_B), and k_if = P / (Y_a conj(Y_b)) in 1/V.
    A memoryless y = x + a2 x^2 gives k_if = a2: x^2 holds Xa Xb cos((w_a - w_b) t + phi_a -
    phi_b) for tones Xa cos(w_a t + phi_a) and Xb cos(w_b t + phi_b)."""
    ya = phasor(t, y, F_A, t0, t1)
    yb = phasor(t, y, F_B, t0, t1)
    p = phasor(t, y, F_A - F_B, t0, t1)
    if not (abs(ya) > 0 and abs(yb) > 0):
        raise BlockRunError("the IF amplifiers' run: an output without its tones")
    return complex(p / (ya * np.conj(yb))), complex(ya), complex(yb), complex(p)


def to_outputs(m, j, f):
    """{range: (Y_I, Y_Q)}: the outputs of the currents j (one phasor a mixer output, pushed
    into it) at the frequency f, sum_p M[p](f) j[p]."""
    k = int(np.argmin(np.abs(np.array(F_M) - f)))
    if abs(F_M[k] - f) > 1.0:
        raise BlockRunError(f"M has no point at {f:.4g} Hz")
    return {rng: tuple(complex(sum(m[(rng, p)][o][k] * j[n] for n, p in enumerate(PORTS)))
                       for o in range(2)) for rng in RANGES}


def z_matrix(z, f, rng="high"):
    """Z (ohm, 4 x 4) of the load network at f: Z[i][k], mixer output i's voltage per unit
    current pushed into mixer output k (M's state, from the averaged run)."""
    k = int(np.argmin(np.abs(np.array(F_M) - f)))
    if abs(F_M[k] - f) > 1.0:
        raise BlockRunError(f"Z has no point at {f:.4g} Hz")
    return np.array([[z[(rng, p)][i][k] for p in PORTS] for i in range(len(PORTS))])


def front_end_products(t, volts, currents, m, z, t0, t1):
    """The front end's two-tone run read: {"v": {f: [V_p]}, "j": {f: [J_p]}, "dc": [mean
    i(VCp)], "hold_v": [mean V_p], "y_a", "y_b", "p_fe": {range: (I, Q)}}.

    volts: the four mixer outputs' voltages; currents: what the core gives each, i(VCxx).
    V_p, each output's phasor at F_A, F_B and F_A - F_B over [t0, t1]; J = Z^-1 V, the
    currents that, pushed into the load network of M's state (high range), give the run's
    voltages: the front end's Norton currents, which carry its product and its tones, the
    outputs' own swing and what the core makes of it included, through M to the outputs of
    either range. dc and hold_v: each output's mean current and level over the window (half
    the phasor at zero frequency), the IF amplifiers' run's operating point."""
    v = {f: np.array([phasor(t, x, f, t0, t1) for x in volts]) for f in (F_A, F_B, F_A - F_B)}
    for f in (F_A, F_B):
        largest = max(abs(x) for x in v[f])
        if not largest > 0 or min(abs(x) for x in v[f]) < 0.01 * largest:
            raise BlockRunError(f"the front end's run: a mixer output without its tone at {f:.4g} Hz")
    j = {f: [complex(x) for x in np.linalg.solve(z_matrix(z, f), v[f])] for f in v}
    dc = [float(phasor(t, c, 0.0, t0, t1).real) / 2 for c in currents]
    hold_v = [float(phasor(t, x, 0.0, t0, t1).real) / 2 for x in volts]
    return {"v": {f: [complex(x) for x in v[f]] for f in v}, "j": j, "dc": dc, "hold_v": hold_v,
            "y_a": to_outputs(m, j[F_A], F_A), "y_b": to_outputs(m, j[F_B], F_B),
            "p_fe": to_outputs(m, j[F_A - F_B], F_A - F_B)}


# ---------------------------------------------------------------- one sample


def avg_deck(blocks, extra, prefix, alters="", **parts):
    """benches/model/avg.sp filled; parts: the optional sections (noise_rf, noise_bb, m_runs,
    m_sweep, im2_sources, if_im2), each empty unless given, and gm_sweep (True unless given).
    alters: control lines run before the first analysis (a bench's stand-in on a device)."""
    values = {"root": ROOT, "blocks": blocks, "prefix": prefix, "extra": extra, "alters": alters,
              "isweep_a": -SWEEP_A, "isweep_b": SWEEP_A, "isweep_step": SWEEP_STEP,
              "gm_sweep": 1 if parts.pop("gm_sweep", True) else 0}
    for key in ("noise_rf", "noise_bb", "m_runs", "m_sweep", "im2_sources", "if_im2"):
        values[key] = parts.pop(key, "")
    if parts:
        raise BlockRunError(f"avg.sp has no section {sorted(parts)}")
    return fill(BENCH / "avg.sp", values)


def same_draw(first, second, what, keys=("static_ib_gm", "static_ib_lo"), tol_v=1e-6):
    """Two runs of the deck must draw alike: the levels they both print (by default the bias
    diodes' voltages at the first operating point, within 1 uV) agree."""
    for key in keys:
        a, b = first[key], second[key]
        if abs(a - b) > tol_v:
            raise BlockRunError(f"{what} drew differently: {key} {a:.7g} against {b:.7g} V")


def held_outputs(avg, prefix):
    """core_tran.sp's parts for the switching run: the mixer outputs held at the averaged
    run's levels, the IF amplifiers' bias outputs too; each hold's current written."""
    holds = [f"VH{p.upper()} {p} 0 dc {avg['v_' + p]:.9g}" for p in PORTS]
    holds += [f"VBII ib_ifi 0 dc {avg['v_ib_ifi']:.9g}", f"VBIQ ib_ifq 0 dc {avg['v_ib_ifq']:.9g}"]
    record = [f"let j{p} = i(vh{p})" for p in PORTS]
    record.append(f"wrdata {prefix}_tran.txt " + " ".join(f"j{p}" for p in PORTS))
    return {"outputs": "\n".join(holds), "save": " ".join(f"i(vh{p})" for p in PORTS),
            "record": "\n".join(record)}


# the IF amplifier's input as the front end's run sees it (pqm_iffb, high range): R1 into a
# virtual ground that holds differentially (the OTA's loop), and in common mode R2 with its
# always-on gate to the output's common mode (the CMFB's)
R1_W, R1_L = 5.73, 42.79       # pqm_iffb's XR1P and XR1N
R2_CM_OHM = 15.8e3             # pqm_iffb's R2 (15.57 kohm at tt) and its gate (0.21 kohm)


def free_outputs(prefix, avg):
    """core_tran.sp's parts for the front end's two-tone run: the mixer outputs free on the
    pole capacitors and a linear stand-in of each IF amplifier's input, high range: R1 (the
    kit's resistor at R1's size) into a virtual ground held differentially by a 0 V source,
    whose common mode R2 ties to the amplifier's output level in the averaged run. Each
    output's voltage and the current that the core gives it written."""
    lines = ["* the IF amplifiers' inputs, linear stand-ins (high range): R1 into a virtual ground",
             "* held differentially, its common mode through R2 at the output's level"]
    for pair, (p, n) in (("i", ("ip", "in")), ("q", ("qp", "qn"))):
        lines += [f"XR1S{p.upper()} {p} vgs{p} 0 sky130_fd_pr__res_high_po w={R1_W} l={R1_L}",
                  f"XR1S{n.upper()} {n} vgs{n} 0 sky130_fd_pr__res_high_po w={R1_W} l={R1_L}",
                  f"VVG{pair.upper()} vgs{p} vgs{n} 0",
                  f"R2S{p.upper()} vgs{p} ocm{pair} {R2_CM_OHM:g} noisy=0",
                  f"R2S{n.upper()} vgs{n} ocm{pair} {R2_CM_OHM:g} noisy=0",
                  f"VOCM{pair.upper()} ocm{pair} 0 dc {avg['v_ocm_' + pair]:.9g}"]
    lines += [f"VBII ib_ifi 0 dc {avg['v_ib_ifi']:.9g}", f"VBIQ ib_ifq 0 dc {avg['v_ib_ifq']:.9g}"]
    record = [f"let v{p} = v({p})" for p in PORTS] + [f"let j{p} = i(vc{p})" for p in PORTS]
    record.append(f"wrdata {prefix}_tran.txt " + " ".join(f"v{p}" for p in PORTS) + " "
                  + " ".join(f"j{p}" for p in PORTS))
    save = " ".join([f"v({p})" for p in PORTS] + [f"i(vc{p})" for p in PORTS])
    return {"outputs": "\n".join(lines), "save": save, "record": "\n".join(record)}


def front_end_run(folder, header, netlist, extra, avg, m, z, p_tone_dbm, alters=""):
    """The front end's two-tone run (the third): front_end_products() of its window."""
    path = pathlib.Path(folder) / "model_rf2.sp"
    path.write_text(deck("model: the front end's two-tone run", header, netlist, fill(BENCH / "core_tran.sp", {
        "root": ROOT, "blocks": blocks_text(p_tone_dbm), "prefix": "rf2", "extra": extra,
        "alters": alters,
        "tests": "* no test currents: the two RF tones drive the Gm from the source",
        "tstop": f"{RF2_SETTLE + IM2_WINDOW:.9g}", **free_outputs("rf2", avg)})))
    marks = run_ngspice(path, folder)
    # this run's first operating point starts the divider from .ic with the outputs free, the
    # averaged run's from its latches' balance: the duty corrector's loop settles differently
    # in each and moves the bias diodes by up to 0.7 mV (60 samples at ss_cold and sf_cold);
    # the draws are the same (same devices, same order), so the two agree within 1 mV
    same_draw(avg, marks, "the averaged run and the front end's two-tone run", tol_v=1e-3)
    t, columns = read_columns(pathlib.Path(folder) / "rf2_tran.txt", 8)
    return front_end_products(t, columns[:4], columns[4:], m, z, RF2_SETTLE, RF2_SETTLE + IM2_WINDOW)


def if_im2_run(folder, header, netlist, blocks, extra, avg, fe, alters=""):
    """The IF amplifiers' run (the fourth): {range: (k_I, k_Q)} and the run's phasors. The
    mixer outputs take the currents that the core drove into them in the front end's run
    (fe, from front_end_run), J_p at F_A and F_B; the outputs' tones must come within
    IM2_TONE_TOL of that run's Y_a and Y_b."""
    currents = {}
    for n, port in enumerate(PORTS):
        currents[(port, "a")] = fe["j"][F_A][n]
        currents[(port, "b")] = fe["j"][F_B][n]
    path = pathlib.Path(folder) / "model_im2.sp"
    path.write_text(deck("model: the IF amplifiers' run", header, netlist, avg_deck(
        blocks, extra, "im2", alters, gm_sweep=False, im2_sources=im2_sources(),
        if_im2=im2_control(currents, "im2", {p: fe["dc"][n] for n, p in enumerate(PORTS)},
                           {p: fe["hold_v"][n] for n, p in enumerate(PORTS)}))))
    marks = run_ngspice(path, folder)
    same_draw(avg, marks, "the averaged run and the IF amplifiers' run")
    # the IF amplifiers' draw shows in M's operating point: the mixer outputs sit on R1 into
    # the amplifiers' inputs, and the amplifiers' bias comes from pqm_bias; this operating
    # point follows other analyses than the averaged run's, so within 0.1 mV
    same_draw(avg, marks, "the averaged run and the IF amplifiers' run",
              ("v_ib_ifi", "v_ib_ifq", "m_v_ip", "m_v_in", "m_v_qp", "m_v_qn"), tol_v=1e-4)
    k, run = {}, {}
    t0, t1 = IM2_SETTLE, IM2_SETTLE + IM2_WINDOW
    for r, rng in enumerate(RANGES):
        t, outputs = read_columns(pathlib.Path(folder) / f"im2_r{r}.txt", 2)
        found = [k_if(t, y, t0, t1) for y in outputs]
        for o, (_, ya, yb, _) in zip(range(2), found):
            for name, y in (("y_a", ya), ("y_b", yb)):
                expected = fe[name][rng][o]
                if abs(abs(y) / abs(expected) - 1) > IM2_TONE_TOL:
                    raise BlockRunError(
                        f"the IF amplifiers' run, {rng} range, {'IQ'[o]} output: a tone of "
                        f"{abs(y):.4g} V against {abs(expected):.4g} V in the front end's run")
        k[rng] = tuple(f[0] for f in found)
        run[rng] = found
    return k, run


def run_sample(folder, header, netlist, tests=None, extra="", noise=False, m_sweep=False,
               p_tone_dbm=None, alters="", if_run=True):
    """The runs of one sample in `folder`; returns the block parameters as a dict.

    tests: [(name, freq, amplitude), ...] for the switching run, names beginning with conv,
    dd or cd; by default the tone at f_LO + f_IF alone (the gain; the dd and cd tests at f_IF
    feed only the quasi-static form of the IM2, which no bench prints); an empty list: no
    switching run and no Gm sweep (params["t"] empty and g1, b2, c2 None: no gain figures
    then). extra: lines
    added to every deck (a bench's stated imbalance). noise: also the noise runs of the
    model bench (NOISE_RF, NOISE_BB). m_sweep: also M across 0.1 to 100 MHz (M_SWEEP), in
    params["bb"] = {range: (f, M_dm)}. p_tone_dbm: the level of the two tones for IIP2 (the
    front end's two-tone run and the IF amplifiers' run), giving params["im2"] = {"fe":
    front_end_products(), "k_if": {range: (k_I, k_Q)}, "p_tone_dbm": level}; None: neither
    run (no IIP2 figures then). alters: control lines run in every deck before its first
    analysis (a bench's stand-in on a device inside a block). if_run=False leaves out the IF
    amplifiers' run (params["im2"]["k_if"] zero: the front end's figures alone)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if tests is None:
        tests = [("conv", F_LO + F_IF, 20e-6)]
    blocks = blocks_text()
    avg_path = folder / "model_avg.sp"
    # the Gm's sweep gives g1 for the gain (the switching run's conversion test); the two-tone
    # runs need neither, and the sweep is two thirds of this run's time
    avg_path.write_text(deck("model: averaged run", header, netlist, avg_deck(
        blocks, extra, "avg", alters, noise_rf=NOISE_RF if noise else "",
        noise_bb=NOISE_BB if noise else "", m_runs=m_runs("avg"),
        m_sweep=M_SWEEP if m_sweep else "", gm_sweep=bool(tests))))
    avg = run_ngspice(avg_path, folder)

    params = {"marks": avg}
    params["h"] = complex(avg["h_re"], avg["h_im"]) / 0.5
    if tests:
        igd, sweep = read_columns(folder / "avg_sweep.txt", 5)
        params["g1"], params["b2"], params["c2"] = gm_coefficients(igd, sweep)
    else:
        params["g1"] = params["b2"] = params["c2"] = None
    m, z = {}, {}
    for r, name in enumerate(RANGES):
        for port in PORTS:
            freq, (yi, yq, *zs) = read_columns(folder / f"avg_m_r{r}_{port}.txt", 6, complex_values=True)
            if freq.size != len(F_M) or np.max(np.abs(freq - np.array(F_M))) > 1.0:
                raise BlockRunError(f"avg_m_r{r}_{port}.txt: frequencies {freq}, not {F_M}")
            m[(name, port)] = (yi, yq)
            z[(name, port)] = tuple(zs)
    params["m"], params["z"] = m, z
    params["t"] = switching_run(folder, header, netlist, blocks, extra, avg, m, tests, alters) if tests else {}
    if m_sweep:
        params["bb"] = {}
        for rng in RANGES:
            f, (y,) = read_columns(folder / f"avg_bb_{rng}.txt", 1, complex_values=True)
            params["bb"][rng] = (f, y)
    params["lo"] = {k: avg[k] for k in ("lo_i_hi", "lo_i_lo", "lo_q_hi", "lo_q_lo")}
    if p_tone_dbm is not None:
        fe = front_end_run(folder, header, netlist, extra, avg, m, z, p_tone_dbm, alters)
        if if_run:
            k_if_found, run = if_im2_run(folder, header, netlist, blocks, extra, avg, fe, alters)
        else:
            k_if_found, run = {rng: (0j, 0j) for rng in RANGES}, {}
        params["im2"] = {"fe": fe, "k_if": k_if_found, "p_tone_dbm": p_tone_dbm, "if_run": run}
    return params


def switching_run(folder, header, netlist, blocks, extra, avg, m, tests, alters=""):
    """The switching run (the second): {(test, range): (T_I, T_Q), (test, "j"): [J_p]}, each
    test's transfers to the outputs through M and its short-circuit output currents, per
    unit test current."""
    plan = slots(tests)
    tran_path = folder / "model_tran.sp"
    tran_path.write_text(deck("model: switching run", header, netlist, fill(BENCH / "core_tran.sp", {
        "root": ROOT, "blocks": blocks, "prefix": "tran", "extra": extra, "alters": alters,
        "tests": test_sources(plan),
        "tstop": f"{plan[-1][5]:.9g}", **held_outputs(avg, "tran")})))
    tran = run_ngspice(tran_path, folder)
    same_draw(avg, tran, "the averaged and switching runs")
    t, currents = read_columns(folder / "tran_tran.txt", 4)
    transfers = {}
    for name, freq, amp, _, w0, t1 in plan:
        f_out = output_frequency(name, freq)
        k = int(np.argmin(np.abs(np.array(F_M) - f_out)))
        if abs(F_M[k] - f_out) > 1.0:
            raise BlockRunError(f"test {name}: no M at {f_out:.4g} Hz")
        j = [phasor(t, current, f_out, w0, t1) for current in currents]
        ref = test_phasor(freq, amp, t1)
        for rng in RANGES:
            yi = sum(m[(rng, p)][0][k] * j[n] for n, p in enumerate(PORTS)) / ref
            yq = sum(m[(rng, p)][1][k] * j[n] for n, p in enumerate(PORTS)) / ref
            transfers[(name, rng)] = (complex(yi), complex(yq))
        transfers[(name, "j")] = [complex(x / ref) for x in j]
    return transfers


def core_device(netlist, drain, gate, source, kind="nfet_01v8"):
    """The instance name, inside pqm_quad_core, of the switch with these drain, gate and source
    nets (the core's port or node names, any case; drain and source either way round, as an
    extraction may write them), read from the netlist that a bench runs (the schematic's XMI1
    or the extracted core's numbered instance alike). Exactly one must match."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise BlockRunError(f"can't read {netlist}: {error}") from None
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pqm_quad_core"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) >= 6 \
                and words[5].lower() == f"sky130_fd_pr__{kind}" \
                and words[2].lower() == gate.lower() \
                and sorted(w.lower() for w in (words[1], words[3])) == sorted((drain.lower(), source.lower())):
            found.append(head)
    if len(found) != 1:
        raise BlockRunError(f"{netlist}: {len(found)} switches of pqm_quad_core with drain {drain}, "
                            f"gate {gate} and source {source}, not one")
    return found[0]


def delvto_shift(device, delta_v):
    """Control lines that lower a device's threshold by delta_v (its delvto less delta_v) before
    the first analysis: an offset of delta_v on its gate. device: its path, as xcore.xmi1."""
    param = f"@m.{device}.msky130_fd_pr__nfet_01v8[delvto]"
    return "\n".join([f"let vos_was = {param}", f"let vos_now = vos_was - ({delta_v})",
                      f"alter {param} = $&vos_now"])


def signoff_env():
    """The header, netlist and run folder that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise BlockRunError(f"not run by signoff: {missing} is not set") from None


def run_command(name, main):
    """Run a command bench's main: a failed run, fit or figure exits non-zero, printing no figure."""
    from model import pqm_model
    from pqm import measure
    try:
        main()
    except (BlockRunError, pqm_model.ModelError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
