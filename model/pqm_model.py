"""ponquadmixer's model: conversion gain, I/Q imbalance, IM2 from mismatch and noise.

The model's equations; the parameters come from block runs of the same corner and sample
(model/blockruns.py). Symbols and conventions:

  v_gs      the Gm's differential gate-source voltage (V)
  H         v_gs per volt of half the source's differential EMF, at the tone (V/V)
  g1        i_XP = -i_XN = g1 v_gs                      (A/V)
  b2        i_XP + i_XN = 2 b2 v_gs^2                   (A/V^2)
  c2        i_XP - i_XN = 2 c2 v_gs^2                   (A/V^2)
  T_conv    differential output (V) per differential drain current at f_LO + f_IF (ohm)
  T_cd      differential output per common-mode drain current at the IM2 frequency (ohm)
  T_dd      differential output per differential drain current at the IM2 frequency (ohm)
  T_a, T_b  T_conv at the two tones' outputs (12.5 and 7.5 MHz; their product at 5 MHz)
  Y_a, Y_b  an output's tones (V, phasors) at F_A = 12.5 and F_B = 7.5 MHz, for two RF tones
            at f_LO + F_A and f_LO + F_B
  P_fe      the front end's difference product at that output (V, phasor, at F_A - F_B)
  k_if      the IF amplifier's own difference product at its output per pair of output
            tones: P = k_if Y_a conj(Y_b), with Y_a, Y_b, P the phasors of the tones and of
            the product at the output (1/V, complex), the amplifier driven as in the chain

Every current is per drain, drawn from the node as the drain current is; a differential
test draws +i from XP and -i from XN, a common-mode one +i from both; every transfer is per
that per-drain current. Each output (I, Q) and each range (high, low) has its own T.

Gain: the tone's output over half the EMF is H g1 T_conv.
IM2, as run: two tones of P_tone available each, at f_LO + F_A and f_LO + F_B, make at each
output the tones Y_a, Y_b (at F_A and F_B) and a difference product (at F_A - F_B) of two
parts: the front end's own, P_fe (the Gm at RF behind its input network, the core and the
LO, from the front end's two-tone run: its outputs' Norton currents carried through M), and
the IF amplifier's, k_if Y_a conj(Y_b). Both carry the tones' phase difference, so they add
as phasors:
  P = P_fe + k_if Y_a conj(Y_b),   IIP2 = P_tone + 20 log10(sqrt(|Y_a| |Y_b|) / |P|),
the product and the geometric mean of the tones meeting at that input power (each second
order in the input). k_fe = P_fe / (Y_a conj(Y_b)) puts the front end's part in the same
form as k_if.
The quasi-static form of the front end's product, from the Gm's DC sweep: two tones of v_gs
amplitude A make a difference product of per-drain current b2 A^2 (common mode) and c2 A^2
(differential), so that the output holds |T_cd b2 + T_dd c2| A^2 against the tone's
g1 |T_conv| A, and A_IIP2 = g1 |T_conv| / |T_cd b2 + T_dd c2 + k_if g1^2 T_a conj(T_b)|, an
EMF of 2 A_IIP2 / |H|, an available power of (2 A_IIP2 / |H|)^2 / (8 x 200 ohm). In
mismatch samples at ss_cold it read the front end's product 5 to 15 dB smaller than the
two-tone run and the chain (doc/failures.rst): the DC sweep holds no RF, so it misses how
the RF tones' own second-order current divides between the outputs. The figures below use
the two-tone form.
I/Q: g = |T_conv,Q| / |T_conv,I|, phase = arg T_conv,I - arg T_conv,Q; sideband
suppression from g and the phase less 90 degrees (pqm/measure.py, ssb_db).
Noise: F = (N_source + sum of the others) / N_source, each an output density (V^2/Hz).
Left out, and so not in any figure here: (noise) the switches' noise and the LO's. In the
front end's two-tone run the mixer outputs swing on the pole capacitors and a linear
stand-in of the IF amplifiers' inputs, so the core's response to that swing is in P_fe (in
the Bixer each quad's common-mode current carries the other channel's baseband, and the
core turns common-mode times differential swing into a product of its own); so are the
switches' own IM2 and self-mixing. The low range's P_fe takes the high range's Norton
currents through the low range's M: the stand-in's common mode is the high range's.
"""

import cmath
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from pqm import measure  # noqa: E402

R_SOURCE_OHM = 200.0


class ModelError(Exception):
    """Parameters that can't give a figure."""


def _positive(name, value):
    if not (value > 0) or not math.isfinite(value):
        raise ModelError(f"{name} = {value}: not a positive number")


def gain_db(h, g1_a_per_v, t_conv_ohm):
    """Conversion gain (dB): 20 log10(|H| g1 |T_conv|)."""
    _positive("|H|", abs(h))
    _positive("g1", g1_a_per_v)
    _positive("|T_conv|", abs(t_conv_ohm))
    return 20 * math.log10(abs(h) * g1_a_per_v * abs(t_conv_ohm))


def im2_per_v(g1_a_per_v, b2_a_per_v2, t_cd_ohm, c2_a_per_v2, t_dd_ohm,
              k_if_per_v=0.0, t_a_ohm=0.0, t_b_ohm=0.0):
    """The output's difference product per squared v_gs tone amplitude (1/V, complex):
    T_cd b2 + T_dd c2 + k_if g1^2 T_a conj(T_b)."""
    return (t_cd_ohm * b2_a_per_v2 + t_dd_ohm * c2_a_per_v2
            + k_if_per_v * g1_a_per_v ** 2 * t_a_ohm * complex(t_b_ohm).conjugate())


def iip2_vgs_v(g1_a_per_v, t_conv_ohm, b2_a_per_v2, t_cd_ohm, c2_a_per_v2, t_dd_ohm,
               k_if_per_v=0.0, t_a_ohm=0.0, t_b_ohm=0.0):
    """A_IIP2 (V of v_gs per tone) = g1 |T_conv| / |T_cd b2 + T_dd c2 + k_if g1^2 T_a conj(T_b)|;
    without k_if (0), the front end's product alone."""
    _positive("g1", g1_a_per_v)
    _positive("|T_conv|", abs(t_conv_ohm))
    im2 = abs(im2_per_v(g1_a_per_v, b2_a_per_v2, t_cd_ohm, c2_a_per_v2, t_dd_ohm,
                        k_if_per_v, t_a_ohm, t_b_ohm))
    if not im2 > 0 or not math.isfinite(im2):
        raise ModelError(f"|T_cd b2 + T_dd c2 + k_if g1^2 T_a conj(T_b)| = {im2}: no IM2 to meet")
    return g1_a_per_v * abs(t_conv_ohm) / im2


def available_dbm(vgs_amplitude_v, h):
    """Available power (dBm) of the tone that makes v_gs of this amplitude: EMF 2 A / |H|."""
    _positive("|H|", abs(h))
    emf_v = 2 * vgs_amplitude_v / abs(h)
    return measure.pin_dbm(emf_v, R_SOURCE_OHM)


def vgs_amplitude_v(p_dbm, h):
    """A (V): the v_gs amplitude of a tone of available power P: |H| EMF / 2, with the EMF's
    peak sqrt(8 x 200 ohm x P)."""
    _positive("|H|", abs(h))
    return abs(h) * math.sqrt(8 * R_SOURCE_OHM * 1e-3 * 10 ** (p_dbm / 10)) / 2


def iip2_dbm(h, g1_a_per_v, t_conv_ohm, b2_a_per_v2, t_cd_ohm, c2_a_per_v2, t_dd_ohm,
             k_if_per_v=0.0, t_a_ohm=0.0, t_b_ohm=0.0):
    """Input IP2 (dBm, available) of one output in one range."""
    return available_dbm(iip2_vgs_v(g1_a_per_v, t_conv_ohm, b2_a_per_v2, t_cd_ohm,
                                     c2_a_per_v2, t_dd_ohm, k_if_per_v, t_a_ohm, t_b_ohm), h)


def iip2_two_tone_dbm(p_tone_dbm, y_a, y_b, p_fe, k_if_per_v=0.0):
    """IIP2 (dBm, available) from a two-tone run at P_tone a tone: the output's tones Y_a, Y_b,
    the front end's product P_fe and the IF amplifier's k_if, which add as phasors:
    P_tone + 20 log10(sqrt(|Y_a| |Y_b|) / |P_fe + k_if Y_a conj(Y_b)|)."""
    _positive("|Y_a|", abs(y_a))
    _positive("|Y_b|", abs(y_b))
    tone = math.sqrt(abs(y_a) * abs(y_b))
    product = abs(p_fe + k_if_per_v * y_a * complex(y_b).conjugate())
    if not product > 1e-12 * tone or not math.isfinite(product):
        raise ModelError(f"|P_fe + k_if Y_a conj(Y_b)| = {product}: no IM2 to meet")
    return p_tone_dbm + 20 * math.log10(tone / product)


def iq_imbalance(t_conv_i_ohm, t_conv_q_ohm):
    """(g, iq_phase_deg): g = |T_Q| / |T_I|, phase(I) - phase(Q) wrapped to (-180, 180]."""
    _positive("|T_conv,I|", abs(t_conv_i_ohm))
    _positive("|T_conv,Q|", abs(t_conv_q_ohm))
    phase = math.degrees(cmath.phase(t_conv_i_ohm) - cmath.phase(t_conv_q_ohm))
    return abs(t_conv_q_ohm) / abs(t_conv_i_ohm), measure.wrap_deg(phase)


def ssb_db(t_conv_i_ohm, t_conv_q_ohm):
    """Sideband suppression (dB) from the I and Q conversion transfers."""
    g, phase = iq_imbalance(t_conv_i_ohm, t_conv_q_ohm)
    return measure.ssb_db(g, phase)


def noise_figure_db(source_v2_per_hz, others_v2_per_hz):
    """F = (N_source + sum N_other) / N_source, in dB; each an output density."""
    _positive("the source's noise", source_v2_per_hz)
    others = list(others_v2_per_hz)
    if any(not (n >= 0) or not math.isfinite(n) for n in others):
        raise ModelError(f"a noise density that is negative or not finite: {others}")
    return 10 * math.log10((source_v2_per_hz + sum(others)) / source_v2_per_hz)


K_BOLTZMANN = 1.380649e-23   # J/K
T0_K = 290.0                  # the noise figure's source temperature


def front_end_factor(s_v_per_v2, n_total_a2, temp_c):
    """F of the input network and Gm alone, at the Gm's drains: their density n_total (the
    source's 200 ohm at the corner's temperature among them) against the source's own share,
    the source taken at T0: 4 k T 200 |s|^2, s the drain current per volt of EMF."""
    _positive("|s|^2", s_v_per_v2)
    source_sim = 4 * K_BOLTZMANN * (temp_c + 273.15) * R_SOURCE_OHM * s_v_per_v2
    source_t0 = 4 * K_BOLTZMANN * T0_K * R_SOURCE_OHM * s_v_per_v2
    if not n_total_a2 >= source_sim * 0.999:
        raise ModelError(f"the front end's noise {n_total_a2:.4g} is below its source's {source_sim:.4g}")
    return (n_total_a2 - source_sim + source_t0) / source_t0


def nf_dsb_db(gain_v_per_v, f_front_end, n_baseband_v2):
    """DSB noise figure (dB): the source's output density at both sidebands,
    N_src = 2 x 4 k T0 200 (G/2)^2 with G the voltage gain from half the EMF, times the front
    end's F, plus the baseband sources' output density, over N_src."""
    _positive("G", gain_v_per_v)
    n_source = 2 * 4 * K_BOLTZMANN * T0_K * R_SOURCE_OHM * (gain_v_per_v / 2) ** 2
    return noise_figure_db(n_source, [(f_front_end - 1) * n_source, n_baseband_v2])


def lowest(figures):
    """(key, value) of the lowest figure of a dict: iip2 over I, Q and both ranges (S2)."""
    if not figures:
        raise ModelError("no figures to pick the lowest of")
    key = min(figures, key=lambda k: figures[k])
    return key, figures[key]


def figures(params):
    """The model's figures of one sample from its block parameters (model/blockruns.py).

    Returns a dict: with the switching run's conversion test, gain_<range>_<out>_db,
    ssb_<range>_db, iq_gain_<range>_db, iq_phase_<range>_deg and the weaker gain; with the
    two-tone runs (params["im2"]) also
    iip2_<out>_<range>_dbm (the front end's and the IF amplifier's products together),
    iip2_fe_<out>_<range>_dbm (the front end's alone), k_if_<out>_<range>_per_v and
    k_fe_<out>_<range>_per_v (magnitudes), and iip2_dbm, the lowest over I, Q and both
    ranges."""
    h, g1 = params["h"], params.get("g1")
    t = params["t"]
    out, with_if = {}, {}
    for rng in ("high", "low") if ("conv", "high") in t else ():
        conv = dict(zip("IQ", t[("conv", rng)]))
        for o in "IQ":
            out[f"gain_{rng}_{o.lower()}_db"] = gain_db(h, g1, conv[o])
        g, phase = iq_imbalance(conv["I"], conv["Q"])
        out[f"iq_gain_{rng}_db"] = 20 * math.log10(g)
        out[f"iq_phase_{rng}_deg"] = phase
        out[f"ssb_{rng}_db"] = measure.ssb_db(g, phase)
        out[f"gain_{rng}_db"] = min(out[f"gain_{rng}_i_db"], out[f"gain_{rng}_q_db"])
    im2 = params.get("im2")
    if im2 is None:
        return out
    fe, p_tone = im2["fe"], im2["p_tone_dbm"]
    for rng in ("high", "low"):
        for n, o in enumerate("iq"):
            y_a, y_b, p_fe = fe["y_a"][rng][n], fe["y_b"][rng][n], fe["p_fe"][rng][n]
            k_if = im2["k_if"][rng][n]
            with_if[f"iip2_{o}_{rng}_dbm"] = iip2_two_tone_dbm(p_tone, y_a, y_b, p_fe, k_if)
            out[f"iip2_fe_{o}_{rng}_dbm"] = iip2_two_tone_dbm(p_tone, y_a, y_b, p_fe)
            out[f"k_if_{o}_{rng}_per_v"] = abs(k_if)
            out[f"k_fe_{o}_{rng}_per_v"] = abs(p_fe / (y_a * complex(y_b).conjugate()))
    out.update(with_if)
    _, out["iip2_dbm"] = lowest(with_if)
    return out
