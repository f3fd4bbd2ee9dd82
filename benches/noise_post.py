"""Post of the noise bench: ponquadmixer's DSB noise figure, high range, 1 MHz IF.

THIS IS AN ESTIMATE from .noise and .ac runs at 16 frozen LO phases: ngspice has no periodic
noise analysis, and its devices are silent in transient.

Inputs, written by benches/noise.sp in $SIGNOFF_DIR; phase k = 0..15, phi_k = k pi / 8:
  noise_bb_K.raw  .noise densities (V/rtHz) at the I output, 1, 2 and 3 MHz, for every device
  noise_rf_K.raw  .noise densities of the I quad's differential RF output current i_d
                  (A/rtHz, read through a 1 ohm probe), at n x 880 MHz, n = 1..5
  noise_ac_w.txt  w_k(n): i_d per unit test current into the Gm drains, at n x 880 MHz
  noise_ac_s.txt  s_k: i_d per volt of the source's differential EMF, at 880 MHz
  noise_ac_z.txt  Z_k: the I output (V) per unit test current into the quad's output,
                  1, 2 and 3 MHz
  noise_ac_sw.txt g_sk: the I output (V) per unit test current across switch s (drain to
                  source), 1 MHz, switches in the order MI1..MI4, MQ1..MQ4

Method. The input network and the Gm are time-invariant; the quad weighs the Gm's drain
current by w(phi) on its way to its output. A source d in the RF band (the 200 ohm source,
the coils, pqm_gm) reaches i_d as w(phi) G_d, so its frozen-phase density of i_d is
P_dk = |w_k|^2 |G_d|^2 S_d. Over an LO period i_d(t) = w(w_LO t) i_X(t), and a component of
i_X at n f_LO +- f_IF lands at f_IF with the Fourier coefficient
    c_n = (1/16) sum_k w_k exp(+j n phi_k)
(the same weight for both sidebands). Its density at the output is then
    N_d = sum_n 2 |c_n|^2 / mean_k |w_k|^2  x  mean_k P_dk(n)  x  |Z|^2,  Z = mean_k Z_k(1 MHz).
Baseband sources (RS, switches, RL, the IF amplifiers, pqm_bias, the bench's parts): their
white parts, under the time-varying gain, give the time average of the frozen densities,
N_d = mean_k P_dk(1 MHz at the output). The switches' flicker part is slow beside the LO, so
over one period it adds coherently: N = |mean_k sqrt(F_sk) g_sk / |g_sk||^2, F_sk the frozen
flicker density of switch s and g_sk its signed transfer to the output
(noise_ac_sw.txt). nf_dsb_bound_db takes that flicker as a mean of powers instead, an upper
bound (mean of squares >= square of mean). The other blocks are nearly time-invariant (the
deck holds the outputs at the LO-averaged DC current), so both ways agree for them.
    F_DSB = total / N_source(n = 1), the source taken at 290 K:
    F = (N_added + N_s1 x 290/T) / (N_s1 x 290/T),
N_s1 the source's share through the fundamental (both sidebands), T the run's temperature.
The split (nf_part_*_pct) is each block's share of that total, in percent.

Checks, each of which fails the bench: every file present and complete; the device densities
sum to ngspice's total; the conversion gain from the same runs gives back the source's share
(src_check = N_s1 / (2 x 4kT x 200 ohm x A^2), within 20%); the load resistors RL make the
thermal noise of about 320 ohm a side (rl_check within a factor of 2: poly resistors do
make noise in .noise).

Known answer: the same deck on toy blocks (a noisy 200 ohm termination, an ideal Gm of
20 mS, an ideal weight w = cos(phi), RL = 250 ohm, a 1 kohm noise current weighted by w,
an ideal IF amplifier) must read F = 1 + 2 T/290 (4.87 dB at 27 C): 1 from the termination,
0.8 from RL and 0.2 from the weighted 1 kohm, against the source's 1.

Left out: LO noise (the lines are noiseless DC sources); flicker folded by the switching
other than the frozen-state share above; the RF-band sources' harmonics above 5 f_LO and
their baseband path through c_0 (zero without mismatch); mismatch; the switching dynamics
that frozen states miss (the conversion gain read here, nf_gain_est_db, sits about 0.9 dB
above the chain transient's at tt, so nf_dsb_db may read up to about that much low); the
Q output.
"""

import math
import os
import sys

import numpy as np

N_PHASE = 16
N_HARM = 5            # RF points n x 880 MHz, n = 1..5
F_LO = 880e6
F_IF = (1e6, 2e6, 3e6)  # baseband points; the figure is at the first
R_SOURCE = 200.0      # differential source resistance, ohm
R_LOAD_SIDE = 320.0   # RL a side, nominal (four 1.28 kohm stripes)
T0 = 290.0            # the noise figure's reference temperature, K
K_B = 1.380649e-23

# blocks by instance path (device name after its type letter); first match wins
RF_BLOCKS = (("source", ("rsp", "rsn")),
             ("coils", ("xlgp.", "xlgn.", "xlsp.", "xlsn.")),
             ("gm", ("xgm.",)))
# the switches, in the order of the deck's test currents ISWI1..ISWQ4
SWITCHES = ["mi1", "mi2", "mi3", "mi4", "mq1", "mq2", "mq3", "mq4"]
# the core's devices are told apart by core_map (by name or by nets), not by prefix
BB_BLOCKS = (("ifamp", ("xifi.", "xifq.")),
             ("bias", ("xbias.",)))


class NoiseError(Exception):
    """A missing, garbled or implausible input: the bench fails."""


def read_raw(path):
    """Read an ngspice ASCII raw file: (names, array [points, variables])."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ivals = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file") from error
    if not any(l.startswith("Plotname: Noise Spectral Density") for l in lines):
        raise NoiseError(f"{path}: not a noise density plot")
    names = [lines[iv + 1 + i].split()[1] for i in range(nvar)]
    tokens = " ".join(lines[ivals + 1:]).split()
    if len(tokens) != npts * (nvar + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers, expected {npts * (nvar + 1)}")
    data = np.array(tokens, dtype=float).reshape(npts, nvar + 1)
    if not np.all(data[:, 0] == np.arange(npts)):
        raise NoiseError(f"{path}: garbled point index")
    if not np.all(np.isfinite(data[:, 1:])):
        raise NoiseError(f"{path}: a density is not finite")
    return names, data[:, 1:]


def device_densities(names, data, freqs, path):
    """Per-device output power densities {device: array over freqs}.

    A device's total is the name that no other name extends (its parts are NAME.id,
    NAME_thermal, ...); the totals must add up to ngspice's onoise_spectrum.
    """
    fi = names.index("frequency") if "frequency" in names else None
    if fi is None or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum")
    if not np.allclose(data[:, fi], freqs, rtol=1e-9):
        raise NoiseError(f"{path}: frequencies {data[:, fi]} are not {freqs}")
    per = [n for n in names if n.startswith("onoise") and n != "onoise_spectrum"]
    totals = [n for n in per
              if not any(m != n and (n.startswith(m + ".") or n.startswith(m + "_")) for m in per)]
    dev, flick = {}, {}
    for n in totals:
        key = n[len("onoise"):].lstrip("._").lower()
        dev[key] = data[:, names.index(n)] ** 2
        parts = [m for m in (n + ".1overf", n + "_1overf") if m in names]
        flick[key] = data[:, names.index(parts[0])] ** 2 if parts else np.zeros(len(freqs))
        if np.any(flick[key] > dev[key] * (1 + 1e-6)):
            raise NoiseError(f"{path}: {n}: flicker part above the device's total")
    total = data[:, names.index("onoise_spectrum")] ** 2
    summed = sum(dev.values())
    if not dev or np.any(np.abs(summed - total) > 1e-9 * total):
        raise NoiseError(f"{path}: device densities do not add up to the total")
    return dev, flick


def block_of(device, table):
    """The block of a device, or None: 'm.xgm.xm1.msky130...' -> 'gm', 'rsp' -> 'source'.

    Inside a subcircuit ngspice names a device TYPE.PATH; a top-level one by its name.
    """
    path = device[2:] if len(device) > 2 and device[1] == "." else device
    for block, prefixes in table:
        for p in prefixes:
            if path == p or (p.endswith(".") and path.startswith(p)) or \
                    (p.startswith("xcore.x") and path.startswith(p)):
                return block
    return None


# the core's switches by their output (drain) and gate nets, as in spice/pqm_quad_core.spice
SWITCH_NETS = {("ip", "loip"): "mi1", ("in", "loin"): "mi2", ("in", "loip"): "mi3", ("ip", "loin"): "mi4",
               ("qp", "loqp"): "mq1", ("qn", "loqn"): "mq2", ("qn", "loqp"): "mq3", ("qp", "loqn"): "mq4"}
OUTPUTS = ("ip", "in", "qp", "qn")


def core_map(folder):
    """{instance: (block, switch or None)} for the core's devices, from the run's netlist.

    The schematic names its devices (XMI1, XRSIP, XRLIP1, ...), and so does the toy; the
    extracted core's devices are numbered (X0, X1, ...), so they are told apart by model and,
    for the switches, by their output and gate nets. Dummies (every pin on one net) and
    anything else in the core go to 'core'. Reads cells.spice, else run.sp, in FOLDER.
    """
    text = None
    for name in ("cells.spice", "run.sp"):
        try:
            with open(os.path.join(folder, name)) as f:
                text = f.read().lower()
            if ".subckt pqm_quad_core" in text:
                break
        except OSError:
            continue
    if text is None or ".subckt pqm_quad_core" not in text:
        raise NoiseError(f"{folder}: no netlist with pqm_quad_core (cells.spice or run.sp)")
    body = text[text.index(".subckt pqm_quad_core"):]
    body = body[:body.index(".ends")]
    lines = body.replace("\n+", " ").splitlines()[1:]
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        inst = words[0]
        model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), "")
        if inst.startswith("xmi") or inst.startswith("xmq"):
            found[inst] = ("core_sw", inst[1:])
        elif inst.startswith("xrs"):
            found[inst] = ("core_rs", None)
        elif inst.startswith("xrl"):
            found[inst] = ("core_rl", None)
        elif not inst.startswith("x"):
            found[inst] = ("core", None)
        elif model.startswith("sky130_fd_pr__res_generic_po"):
            found[inst] = ("core_rs", None)
        elif model.startswith("sky130_fd_pr__res_high_po"):
            found[inst] = ("core_rl", None)
        elif model.startswith("sky130_fd_pr__nfet"):
            d, g, src = words[1], words[2], words[3]
            out = [n for n in (d, src) if n in OUTPUTS]
            sw = SWITCH_NETS.get((out[0], g)) if len(out) == 1 else None
            found[inst] = ("core_sw", sw) if sw else ("core", None)
        else:
            found[inst] = ("core", None)
    if not any(b == "core_sw" for b, _ in found.values()):
        raise NoiseError(f"{folder}: no switch found in pqm_quad_core")
    return found


def core_block(device, cmap):
    """(block, switch) of a device inside the core ('m.xcore.x3.msky130...' -> ('core_sw',
    'mi1')), or None for a device elsewhere."""
    path = device[2:] if len(device) > 2 and device[1] == "." else device
    parts = path.split(".")
    if len(parts) < 2 or parts[0] != "xcore":
        return None
    if parts[1] not in cmap:
        raise NoiseError(f"{device}: not a device of the core's netlist")
    return cmap[parts[1]]


def read_ac_rows(path, ncols, freq):
    """A wrdata table of one complex value per row, NCOLS rows a phase: array [phase, col]."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if rows.shape != (N_PHASE * ncols, 3) or not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: shape {rows.shape}, expected {(N_PHASE * ncols, 3)}")
    if not np.allclose(rows[:, 0], freq, rtol=1e-9):
        raise NoiseError(f"{path}: not all at {freq} Hz")
    return (rows[:, 1] + 1j * rows[:, 2]).reshape(N_PHASE, ncols)


def read_ac(path, npts):
    """A wrdata table of one complex vector, appended phase by phase: (freqs, values)."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if rows.shape != (N_PHASE * npts, 3):
        raise NoiseError(f"{path}: shape {rows.shape}, expected {(N_PHASE * npts, 3)}")
    if not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: not finite")
    freqs = rows[:, 0].reshape(N_PHASE, npts)
    if not np.allclose(freqs, freqs[0], rtol=1e-9):
        raise NoiseError(f"{path}: the phases' frequencies differ")
    return freqs[0], (rows[:, 1] + 1j * rows[:, 2]).reshape(N_PHASE, npts)


def fourier(values, n):
    """c_n = mean_k values_k exp(+j n phi_k), phi_k = 2 pi k / N_PHASE."""
    phi = 2 * np.pi * np.arange(N_PHASE) / N_PHASE
    return np.mean(values * np.exp(1j * n * phi))


def estimate(folder, temp_c):
    """All the figures, as a dict; raises NoiseError on any bad input."""
    t_k = temp_c + 273.15
    rf_f = F_LO * np.arange(1, N_HARM + 1)
    bb_f = np.array(F_IF)

    fw, w = read_ac(os.path.join(folder, "noise_ac_w.txt"), N_HARM)
    fs, s = read_ac(os.path.join(folder, "noise_ac_s.txt"), 1)
    fz, z = read_ac(os.path.join(folder, "noise_ac_z.txt"), len(F_IF))
    g_sw = read_ac_rows(os.path.join(folder, "noise_ac_sw.txt"), len(SWITCHES), F_IF[0])
    if not (np.allclose(fw, rf_f) and np.allclose(fs, rf_f[:1]) and np.allclose(fz, bb_f)):
        raise NoiseError("the .ac frequencies are not the expected ones")

    # effective transimpedance from the quad's output current to the I output, 1 MHz
    z_eff = np.mean(z[:, 0])
    z2 = abs(z_eff) ** 2
    # conversion per harmonic: |c_n|^2 / mean |w|^2, both sidebands
    conv = np.empty(N_HARM)
    for i in range(N_HARM):
        mw2 = np.mean(np.abs(w[:, i]) ** 2)
        if not mw2 > 0:
            raise NoiseError(f"no LO weighting at harmonic {i + 1}")
        conv[i] = 2 * abs(fourier(w[:, i], i + 1)) ** 2 / mw2
    # the same for the other sign of the coefficient (a check of the envelope's symmetry)
    conv_m = np.array([2 * abs(fourier(w[:, i], -(i + 1))) ** 2 / np.mean(np.abs(w[:, i]) ** 2)
                       for i in range(N_HARM)])

    cmap = core_map(folder)
    parts = {}
    src1 = 0.0
    rl_sim = 0.0
    sw_flicker = {}            # switch device -> sum over phases of its signed flicker amplitude
    sw_seen = set()            # the switches (mi1 .. mq4) those devices belong to
    sw_flicker_power = 0.0     # the same flicker taken as a mean of powers (the bound)
    for k in range(N_PHASE):
        path = os.path.join(folder, f"noise_rf_{k}.raw")
        dev, _ = device_densities(*read_raw(path), rf_f, path)
        for d, p in dev.items():
            block = block_of(d, RF_BLOCKS)
            if block is None:
                continue
            contrib = p * conv / N_PHASE * z2          # this phase's share of the mean
            parts[block] = parts.get(block, 0.0) + contrib.sum()
            if block == "source":
                src1 += contrib[0]
                parts["source_harm"] = parts.get("source_harm", 0.0) + contrib[1:].sum()
            else:
                parts["rf_harm"] = parts.get("rf_harm", 0.0) + contrib[1:].sum()
        path = os.path.join(folder, f"noise_bb_{k}.raw")
        dev, flick = device_densities(*read_raw(path), bb_f, path)
        for d, p in dev.items():
            if block_of(d, RF_BLOCKS) is not None:
                continue                                # counted through the LO above
            in_core = core_block(d, cmap)
            block, sw = in_core if in_core else (block_of(d, BB_BLOCKS) or "bench", None)
            if block == "core_sw":
                # white parts: mean of powers; flicker: each device's signed amplitude,
                # summed coherently over the phases (an extracted switch is several finger
                # devices, each its own noise source: their powers add afterwards)
                fl = flick[d][0]
                parts[block] = parts.get(block, 0.0) + (p[0] - fl) / N_PHASE
                g = g_sw[k, SWITCHES.index(sw)]
                sign = g / abs(g) if abs(g) > 0 else 1.0
                sw_flicker[d] = sw_flicker.get(d, 0.0) + math.sqrt(fl) * sign / N_PHASE
                sw_seen.add(sw)
                sw_flicker_power += fl / N_PHASE
            else:
                parts[block] = parts.get(block, 0.0) + p[0] / N_PHASE
            if block == "core_rl":
                rl_sim += p[0] / N_PHASE
    if sorted(sw_seen) != sorted(SWITCHES):
        raise NoiseError(f"switches found: {sorted(sw_seen)}, expected {SWITCHES}")
    sw_flicker_coherent = sum(abs(a) ** 2 for a in sw_flicker.values())
    parts["core_sw"] = parts.get("core_sw", 0.0) + sw_flicker_coherent
    for needed in ("source", "coils", "gm", "core_rs", "core_sw", "core_rl", "ifamp"):
        if not parts.get(needed, 0.0) > 0:
            raise NoiseError(f"no noise from block {needed}: a device class is silent")

    # the source at 290 K; every other part at the run's temperature
    scale = T0 / t_k
    source = parts["source"] * scale
    src1_ref = src1 * scale
    added = {b: v for b, v in parts.items()
             if b not in ("source", "source_harm", "rf_harm")}
    total = source + sum(added.values())
    f_dsb = total / src1_ref
    f_bound = (total - sw_flicker_coherent + sw_flicker_power) / src1_ref

    # cross-checks from the same runs
    a_conv = abs(fourier(s[:, 0], 1)) * abs(z_eff)           # output V per V of EMF
    gain_db = 20 * math.log10(2 * a_conv)                      # re half the EMF, as chain
    src_check = src1 / (2 * 4 * K_B * t_k * R_SOURCE * a_conv ** 2)
    rl_expect = np.mean(np.abs(z[:, 0]) ** 2) * 2 * K_B * t_k / R_LOAD_SIDE
    rl_check = rl_sim / rl_expect
    if not 0.8 < src_check < 1.25:
        raise NoiseError(f"src_check {src_check:.3f}: the source's share disagrees with the gain")
    if not 0.5 < rl_check < 2.0:
        raise NoiseError(f"rl_check {rl_check:.3f}: RL's noise is not that of ~{R_LOAD_SIDE:.0f} ohm")

    fig = {"nf_dsb_db": 10 * math.log10(f_dsb)}
    pct = lambda v: 100.0 * v / total                              # noqa: E731
    fig["nf_part_source_pct"] = pct(source)
    fig["nf_part_coils_pct"] = pct(added["coils"])
    fig["nf_part_gm_pct"] = pct(added["gm"])
    fig["nf_part_core_pct"] = pct(added["core_rs"] + added["core_sw"] + added["core_rl"]
                                  + added.get("core", 0.0))
    fig["nf_part_ifamp_pct"] = pct(added["ifamp"])
    fig["nf_part_bias_pct"] = pct(added.get("bias", 0.0))
    fig["nf_part_bench_pct"] = pct(added.get("bench", 0.0))
    fig["nf_core_rs_pct"] = pct(added["core_rs"])
    fig["nf_core_sw_pct"] = pct(added["core_sw"])
    fig["nf_core_rl_pct"] = pct(added["core_rl"])
    fig["nf_rf_harm_pct"] = pct(parts.get("rf_harm", 0.0) + parts.get("source_harm", 0.0) * scale)
    fig["nf_core_sw_flicker_pct"] = pct(sw_flicker_coherent)
    fig["nf_dsb_bound_db"] = 10 * math.log10(f_bound)
    fig["nf_gain_est_db"] = gain_db
    fig["nf_lo_conv_db"] = 10 * math.log10(conv[0] / 2)
    fig["nf_lo_conv_sym_db"] = 10 * math.log10(conv_m[0] / conv[0])
    fig["nf_src_check"] = src_check
    fig["nf_rl_check"] = rl_check
    fig["nf_zt_spread_pct"] = 100 * (np.max(np.abs(z[:, 0])) / np.min(np.abs(z[:, 0])) - 1)
    fig["nf_out_nv_rthz"] = 1e9 * math.sqrt(total)
    return fig


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise NoiseError("SIGNOFF_TEMP is not set: the run's temperature is needed")
    fig = estimate(folder, float(temp))
    for name, value in fig.items():
        if not math.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    print("noise: DSB NF, high range, 1 MHz IF: an ESTIMATE from .noise at 16 frozen LO phases")
    for name, value in fig.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except NoiseError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
