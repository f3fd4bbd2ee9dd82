"""Known-answer tests of the model's equations (model/pqm_model.py) and of the block runs'
measurement code (model/blockruns.py): each would catch a factor of 2 or a swapped sign, a
lowest picked the wrong way, and a missing or garbled block-run output."""

import cmath
import math

import numpy as np
import pytest

from model import blockruns as br
from model import pqm_model as pm

K = 1.380649e-23


def test_iip2_from_a_known_im2_coefficient():
    # g1 = 10 mS, |T_conv| = 1000 ohm, b2 = 20 mA/V^2, T_cd = 0.5 ohm, no c2, H = 1:
    # A_IIP2 = 0.01 x 1000 / (0.5 x 0.02) = 1000 V of v_gs; EMF 2000 V;
    # P = 2000^2 / 1600 = 2500 W = 63.98 dBm.
    p = pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0)
    assert p == pytest.approx(10 * math.log10(2500 / 1e-3), abs=0.1)
    # b2 taken per the sum (twice as large) would read 6 dB lower: the test sees it
    assert pm.iip2_dbm(1.0, 0.01, 1000.0, 0.04, 0.5, 0.0, 0.0) == pytest.approx(p - 6.02, abs=0.1)
    # H enters as the EMF: |H| = 2 halves the EMF for the same v_gs, 6 dB lower
    assert pm.iip2_dbm(2.0j, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0) == pytest.approx(p - 6.02, abs=0.1)


def test_iip2_adds_the_two_paths_as_phasors():
    # T_cd b2 = 0.01 and T_dd c2 = -0.01 cancel: no IM2, which can't give a figure
    with pytest.raises(pm.ModelError):
        pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.02, -0.5)
    # in phase they add: twice the product, 6 dB lower than either alone
    alone = pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0)
    both = pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.02, 0.5)
    assert both == pytest.approx(alone - 6.02, abs=0.1)
    # in quadrature: sqrt 2, 3 dB
    quad = pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.02, 0.5j)
    assert quad == pytest.approx(alone - 3.01, abs=0.1)


def rl_mismatch_case(delta):
    """The first circuit with an RL mismatch delta, worked by hand (architecture.md, Model):
    RL 250 ohm, R1 2.5 kohm to an ideal virtual ground, R2 = 6.31 R1, a square LO, RS equal.
    Per-drain differential current i: each quad side carries i/2, the commutation's
    fundamental (4/pi)/2 puts i/pi on IP and -i/pi on IN, so
      |T_conv| = (2/pi) (RL par R1) (R2/R1).
    Per-drain common-mode current i: each output carries i/2 whatever the LO; with
    RL_P,N = RL (1 +- delta/2), (RL_P par R1) - (RL_N par R1) = delta (RL par R1) R1/(RL+R1), so
      |T_cd| = (R2/R1) (delta/2) (RL par R1) R1/(RL+R1).
    Gm: g1 = 15 mS (gm 30 mS, 2.7 mA a side at gm/ID 11), a2/gm = 2.6 /V, so
    b2 = a2/4 = 19.5 mA/V^2; H = 1.25.
      A_IIP2 = (g1/b2) (4/pi) (RL+R1)/(R1 delta)
    At delta = 0.3 %: (0.015/0.0195)(1.2732)(1.1/0.003) = 359.1 V; EMF 2 x 359.1/1.25 =
    574.6 V; P = 574.6^2/1600 = 206.3 W = 53.1 dBm. At 1.4 %: 13.4 dB lower, 39.8 dBm."""
    rl, r1 = 250.0, 2500.0
    r2 = 6.31 * r1
    par = rl * r1 / (rl + r1)
    t_conv = (2 / math.pi) * par * (r2 / r1)
    t_cd = (r2 / r1) * (delta / 2) * par * r1 / (rl + r1)
    return pm.iip2_dbm(1.25, 0.015, t_conv, 0.0195, t_cd, 0.0, 0.0)


def test_rl_mismatch_hand_case():
    assert rl_mismatch_case(0.003) == pytest.approx(53.14, abs=0.1)
    assert rl_mismatch_case(0.014) == pytest.approx(53.14 - 20 * math.log10(0.014 / 0.003), abs=0.1)
    assert rl_mismatch_case(0.014) == pytest.approx(39.76, abs=0.1)


def test_gain_known_answer():
    # |H| g1 |T_conv| = 1.25 x 0.012 x 1000 = 15: 23.52 dB
    assert pm.gain_db(1.25j, 0.012, 1000.0) == pytest.approx(23.522, abs=0.01)
    with pytest.raises(pm.ModelError):
        pm.gain_db(1.25, 0.0, 1000.0)


def test_ssb_from_a_known_gain_and_phase_error():
    # Q 0.5 dB above I and lagging it by 88 deg: g = 1.0593, p = -2 deg;
    # (1 + 2g cos p + g^2)/(1 - 2g cos p + g^2) = 4.2392/0.004802 -> 29.46 dB
    t_i = 1000.0
    t_q = 1000.0 * 10 ** (0.5 / 20) * cmath.exp(-1j * math.radians(88.0))
    g, phase = pm.iq_imbalance(t_i, t_q)
    assert 20 * math.log10(g) == pytest.approx(0.5, abs=1e-6)
    assert phase == pytest.approx(88.0, abs=1e-6)
    assert pm.ssb_db(t_i, t_q) == pytest.approx(29.46, abs=0.05)
    # Q leading instead (a swapped LO pair): the image wins, the figure turns negative
    assert pm.iq_imbalance(t_i, t_q.conjugate())[1] == pytest.approx(-88.0, abs=1e-6)
    assert pm.ssb_db(t_i, t_q.conjugate()) == pytest.approx(-29.46, abs=0.05)


def test_noise_sources_add_to_a_known_figure():
    # two equal densities: 3.01 dB; source plus twice the source: 4.77 dB
    assert pm.noise_figure_db(1e-16, [1e-16]) == pytest.approx(3.0103, abs=1e-3)
    assert pm.noise_figure_db(1e-16, [1e-16, 1e-16]) == pytest.approx(4.7712, abs=1e-3)
    # DSB: N_src = 2 x 4 k T0 200 (G/2)^2; with F_fe = 2 and a baseband density equal to
    # N_src the figure is 10 log10(3) = 4.77 dB
    g = 10.0
    n_src = 2 * 4 * K * 290.0 * 200.0 * (g / 2) ** 2
    assert pm.nf_dsb_db(g, 2.0, n_src) == pytest.approx(4.7712, abs=1e-3)
    assert pm.nf_dsb_db(g, 1.0, 0.0) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(pm.ModelError):
        pm.noise_figure_db(1e-16, [-1e-17])


def test_front_end_factor_known_answer():
    # at 290 K, a total of twice the source's share is F = 2 (3 dB)
    s2 = 1e-4
    src = 4 * K * 290.0 * 200.0 * s2
    assert pm.front_end_factor(s2, 2 * src, 290.0 - 273.15) == pytest.approx(2.0, rel=1e-9)
    # at -20 C the simulated source is colder: the same excess over a T0 source reads less
    cold = 4 * K * 253.15 * 200.0 * s2
    assert pm.front_end_factor(s2, cold + src, -20.0) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(pm.ModelError):
        pm.front_end_factor(s2, 0.5 * src, 16.85)


def test_lowest_in_both_orders():
    assert pm.lowest({"iip2_i_high_dbm": 48.0, "iip2_q_low_dbm": 41.0}) == ("iip2_q_low_dbm", 41.0)
    assert pm.lowest({"iip2_q_low_dbm": 41.0, "iip2_i_high_dbm": 48.0}) == ("iip2_q_low_dbm", 41.0)
    with pytest.raises(pm.ModelError):
        pm.lowest({})


def test_phasor_of_a_known_tone_under_lo_ripple():
    # 0.3 V at 5 MHz, phase 0.7 rad, on a large 880 MHz square-ish ripple and its sidebands,
    # sampled unevenly as a simulator would: the window of one 5 MHz period rejects them
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate([np.linspace(0, 250e-9, 20001), rng.uniform(0, 250e-9, 3000)]))
    lo = np.tanh(5 * np.cos(2 * np.pi * 880e6 * t))
    y = 1.2 + 0.3 * np.cos(2 * np.pi * 5e6 * t + 0.7) + 2e-3 * lo + 1e-3 * np.cos(2 * np.pi * 885e6 * t)
    c = br.phasor(t, y, 5e6, 30e-9, 230e-9)
    assert abs(c) == pytest.approx(0.3, rel=2e-3)
    assert cmath.phase(c) == pytest.approx(0.7, abs=2e-3)
    with pytest.raises(br.BlockRunError):
        br.phasor(t, y, 5e6, 100e-9, 300e-9)


def test_test_phasor_matches_the_source_it_describes():
    # amp sin(2 pi f (t - t1)) equals Re(c e^{j 2 pi f t}) with c = test_phasor(f, amp, t1)
    f, amp, t1 = 5e6, 1e-4, 440e-9
    t = np.linspace(250e-9, 440e-9, 7)
    wave = amp * np.sin(2 * np.pi * f * (t - t1))
    c = br.test_phasor(f, amp, t1)
    assert np.allclose(np.real(c * np.exp(2j * np.pi * f * t)), wave, atol=1e-12)


def test_gm_coefficients_from_a_known_sweep():
    # i_XP = I0 + g1 u + (b2 + c2) u^2 + e u^3, i_XN = I0 - g1 u + (b2 - c2) u^2 - e u^3 about
    # an operating point at u = 0.001 V of v_gs; a third-order term must not leak into b2
    g1, b2, c2, i0, e = 0.012, 0.017, 0.0004, 2e-3, 0.05
    u = np.linspace(-0.05, 0.05, 25)
    ip = i0 + g1 * u + (b2 + c2) * u ** 2 + e * u ** 3
    i_n = i0 - g1 * u + (b2 - c2) * u ** 2 - e * u ** 3
    igd = np.linspace(-1.2e-6, 1.2e-6, 25)
    found = br.gm_coefficients(igd, (u + 0.001, ip, i_n))
    assert found[0] == pytest.approx(g1, rel=1e-6)
    assert found[1] == pytest.approx(b2, rel=1e-6)
    assert found[2] == pytest.approx(c2, rel=1e-4)
    # the two drains swapped: g1 turns negative, which fails; b2 stays, c2 turns over
    with pytest.raises(br.BlockRunError):
        br.gm_coefficients(igd, (u, i_n, ip))
    with pytest.raises(br.BlockRunError):
        br.gm_coefficients(igd[:5], (u[:5], ip[:5], i_n[:5]))
    with pytest.raises(br.BlockRunError):
        br.gm_coefficients(igd + 0.5e-7, (u, ip, i_n))   # no point at zero


def test_block_run_output_missing_or_garbled_fails(tmp_path):
    assert br.parse_marks("mb h_re 0.5\nmb done 1\n", "x") == {"h_re": 0.5, "done": 1.0}
    with pytest.raises(br.BlockRunError):
        br.parse_marks("mb h_re 0.5\n", "x")                 # the run did not end
    with pytest.raises(br.BlockRunError):
        br.parse_marks("mb h_re nan\nmb done 1\n", "x")       # not finite
    with pytest.raises(br.BlockRunError):
        br.parse_marks("mb h_re 0.5x\nmb done 1\n", "x")      # not a number
    with pytest.raises(br.BlockRunError):
        br.read_columns(tmp_path / "absent.txt", 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\n")
    with pytest.raises(br.BlockRunError):
        br.read_columns(bad, 2)
    bad.write_text("1 2 1 x\n")
    with pytest.raises(br.BlockRunError):
        br.read_columns(bad, 2)
    good = tmp_path / "good.txt"
    good.write_text("5e6 1 2 5e6 3 4\n")
    f, (a, b) = br.read_columns(good, 2, complex_values=True)
    assert a[0] == 1 + 2j and b[0] == 3 + 4j


def test_fill_fails_on_a_placeholder_left_open(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("R1 a b @@r@@\nC1 a b @@c@@\n")
    assert br.fill(template, {"r": "1k", "c": "1p"}) == "R1 a b 1k\nC1 a b 1p\n"
    with pytest.raises(br.BlockRunError):
        br.fill(template, {"r": "1k"})
