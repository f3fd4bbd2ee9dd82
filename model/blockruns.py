"""Block runs that feed the model (model/pqm_model.py), one sample at one corner.

Two ngspice runs of the same deck of blocks (benches/model/blocks.spice, pqm_top's order),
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

The IF amplifiers' part is then M (an .ac at the LO-averaged operating point): a test's
output is sum_p M[p] J[p]. The model bench holds this against a chain transient (the row
model_agreement) and iip2_check against a two-tone chain transient.

Conventions (architecture.md, Model): a current "at a drain" is drawn from that node, as the
Gm's drain current is (i(VMXP) > 0 draws from XP). A differential test draws +i from XP and
-i from XN; a common-mode test draws +i from both. Every transfer is per that per-drain
current. g1: i_XP = -i_XN = g1 v_gs; b2: i_XP + i_XN = 2 b2 v_gs^2; c2: i_XP - i_XN =
2 c2 v_gs^2, v_gs the differential gate-source voltage. The sweep's currents are the drain
currents with the drains on the core, as the chain has them (the v_gs x v_ds term counts);
the switching run's test currents divide with the Gm's output impedance at the tone, where
Ls degenerates it (design-review M2). Taking the sweep's currents as short-circuit currents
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
SLOT_GAP = 10e-9      # the core's short-circuit current settles in a few ns
FIRST_SETTLE = 30e-9  # the divider's start from .ic and the Gm's gate bias
SWEEP_A = 1.2e-6      # gate sweep current: 42 kohm between the gates, about +-50 mV of v_gs
SWEEP_STEP = 0.1e-6
TIMEOUT_S = 900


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
        f".include {ROOT}/spice/pqm_lo_div2.spice",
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
    high range then low range (HG at 0), the I and Q outputs written at F_M."""
    lines = []
    for r, _ in enumerate(RANGES):
        if r == 1:
            lines.append("alter vhg dc = 0")
        for port in PORTS:
            lines += [f"alter ip{port} acmag = 1",
                      f"ac lin {len(F_M)} {F_M[0]:.6g} {F_M[-1]:.6g}",
                      "let yi = v(ioutp) - v(ioutn)",
                      "let yq = v(qoutp) - v(qoutn)",
                      f"wrdata {prefix}_m_r{r}_{port}.txt yi yq",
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


def slots(tests):
    """Start, window and end times of each test, in order: [(name, f, amp, t0, w0, t1), ...]."""
    out, t = [], 0.0
    for k, (name, freq, amp) in enumerate(tests):
        settle = FIRST_SETTLE if k == 0 else SLOT_GAP
        w0 = t + settle
        t1 = w0 + WINDOW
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


# ---------------------------------------------------------------- one sample


def run_sample(folder, header, netlist, tests=None, extra="", noise=False, m_sweep=False):
    """Both runs of one sample in `folder`; returns the block parameters as a dict.

    tests: [(name, freq, amplitude), ...] for the switching run, names beginning with conv,
    dd or cd; by default the tone at f_LO + f_IF and the IM2 tests at f_IF. extra: lines
    added to both decks (a bench's stated imbalance). noise: also the noise runs of the
    model bench (NOISE_RF, NOISE_BB). m_sweep: also M across 0.1 to 100 MHz (M_SWEEP), in
    params["bb"] = {range: (f, M_dm)}."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if tests is None:
        tests = [("conv", F_LO + F_IF, 20e-6), ("dd", F_IF, 50e-6), ("cd", F_IF, 100e-6)]
    blocks = fill(BENCH / "blocks.spice", {"root": ROOT})
    avg_path = folder / "model_avg.sp"
    avg_path.write_text(deck("model: averaged run", header, netlist, fill(BENCH / "avg.sp", {
        "root": ROOT, "blocks": blocks, "prefix": "avg", "extra": extra,
        "noise_rf": NOISE_RF if noise else "", "noise_bb": NOISE_BB if noise else "",
        "m_runs": m_runs("avg"), "m_sweep": M_SWEEP if m_sweep else "",
        "isweep_a": -SWEEP_A, "isweep_b": SWEEP_A, "isweep_step": SWEEP_STEP})))
    avg = run_ngspice(avg_path, folder)

    plan = slots(tests)
    tran_path = folder / "model_tran.sp"
    tran_path.write_text(deck("model: switching run", header, netlist, fill(BENCH / "core_tran.sp", {
        "root": ROOT, "blocks": blocks, "prefix": "tran", "extra": extra, "tests": test_sources(plan),
        "tstop": f"{plan[-1][5]:.9g}",
        **{f"v_{p}": f"{avg['v_' + p]:.9g}" for p in PORTS},
        "v_ib_ifi": f"{avg['v_ib_ifi']:.9g}", "v_ib_ifq": f"{avg['v_ib_ifq']:.9g}"})))
    tran = run_ngspice(tran_path, folder)
    for key in ("ib_gm", "ib_lo"):
        a, b = avg[f"static_{key}"], tran[f"static_{key}"]
        if abs(a - b) > 1e-6:
            raise BlockRunError(f"the two runs drew differently: v({key}) {a:.7g} against {b:.7g} V")

    params = {"marks": avg}
    params["h"] = complex(avg["h_re"], avg["h_im"]) / 0.5
    igd, sweep = read_columns(folder / "avg_sweep.txt", 5)
    params["g1"], params["b2"], params["c2"] = gm_coefficients(igd, sweep)
    m = {}
    for r, name in enumerate(RANGES):
        for port in PORTS:
            freq, (yi, yq) = read_columns(folder / f"avg_m_r{r}_{port}.txt", 2, complex_values=True)
            if freq.size != len(F_M) or np.max(np.abs(freq - np.array(F_M))) > 1.0:
                raise BlockRunError(f"avg_m_r{r}_{port}.txt: frequencies {freq}, not {F_M}")
            m[(name, port)] = (yi, yq)
    params["m"] = m

    t, currents = read_columns(folder / "tran_tran.txt", 4)
    transfers = {}
    for name, freq, amp, _, w0, t1 in plan:
        f_out = abs(freq - F_LO) if name.startswith("conv") else freq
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
    params["t"] = transfers
    if m_sweep:
        params["bb"] = {}
        for rng in RANGES:
            f, (y,) = read_columns(folder / f"avg_bb_{rng}.txt", 1, complex_values=True)
            params["bb"][rng] = (f, y)
    params["lo"] = {k: avg[k] for k in ("lo_i_hi", "lo_i_lo", "lo_q_hi", "lo_q_lo")}
    return params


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
