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
    """The first circuit with an RL mismatch delta, worked by hand:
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


# ---------------------------------------------------------------- the IF amplifier's own IM2


def test_iip2_with_a_known_if_amplifier_coefficient():
    # The front end's product alone: g1 = 10 mS, |T_conv| = 1000 ohm, b2 = 20 mA/V^2,
    # T_cd = 0.5 ohm, no c2, H = 1: A_IIP2 = 1000 V, 63.98 dBm (as above).
    # The IF amplifier's alone: k_if = 1e-4 /V, T_a = T_b = 1000 ohm:
    #   k_if g1^2 T_a conj(T_b) = 1e-4 x 1e-4 x 1e6 = 0.01 /V, as T_cd b2 = 0.01 /V: also 63.98 dBm.
    # A k_if of 1e-3 /V: 0.1 /V, A_IIP2 = 10 / 0.1 = 100 V; EMF 200 V; P = 200^2 / 1600 =
    # 25 W = 43.98 dBm.
    alone = pm.iip2_dbm(1.0, 0.01, 1000.0, 0.0, 0.0, 0.0, 0.0, 1e-3, 1000.0, 1000.0)
    assert alone == pytest.approx(10 * math.log10(25 / 1e-3), abs=0.1)
    assert alone == pytest.approx(43.98, abs=0.1)
    # the term is the product of the output tones, g1 T_a and g1 T_b: g1 doubled with T_conv,
    # T_a and T_b halved leaves every output tone, so the figure stays; g1 doubled with T_a
    # and T_b kept makes the term 4 times larger: A_IIP2 / 4, 12.04 dB lower
    assert pm.iip2_dbm(1.0, 0.02, 500.0, 0.0, 0.0, 0.0, 0.0, 1e-3, 500.0, 500.0) == \
        pytest.approx(alone, abs=0.01)
    assert pm.iip2_dbm(1.0, 0.02, 500.0, 0.0, 0.0, 0.0, 0.0, 1e-3, 1000.0, 1000.0) == \
        pytest.approx(alone - 12.04, abs=0.1)
    # without k_if the call is the front end's alone, and with neither there is no figure
    fe = pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0)
    assert pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0, 0.0, 1000.0, 1000.0) == fe
    with pytest.raises(pm.ModelError):
        pm.iip2_dbm(1.0, 0.01, 1000.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1000.0, 1000.0)


def test_if_term_adds_in_phase_and_cancels_in_antiphase():
    # front end 0.01 /V (T_cd b2 = 0.5 x 0.02); IF term 0.01 /V when k_if = 1e-4 and
    # T_a = T_b = 1000 ohm: in phase they add (twice the product, 6.02 dB lower than the front
    # end's alone); k_if = -1e-4 cancels it (no IM2 left: no figure); half the antiphase
    # (-0.5e-4) leaves half the product: 6.02 dB higher.
    fe = pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0)
    add = pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0, 1e-4, 1000.0, 1000.0)
    assert add == pytest.approx(fe - 6.02, abs=0.1)
    with pytest.raises(pm.ModelError):
        pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0, -1e-4, 1000.0, 1000.0)
    half = pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0, -0.5e-4, 1000.0, 1000.0)
    assert half == pytest.approx(fe + 6.02, abs=0.1)
    # the phase of T_a conj(T_b) counts: T_b's phase turns the term; T_a = 1000 j and
    # T_b = 1000 j give T_a conj(T_b) = 1e6 (in phase, adds), while a conjugate slip
    # (T_a T_b = -1e6) would cancel it
    assert pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0, 1e-4, 1000j, 1000j) == \
        pytest.approx(fe - 6.02, abs=0.1)
    # in quadrature (k_if = 1e-4 j): sqrt 2, 3.01 dB lower
    assert pm.iip2_dbm(1.0, 0.01, 1000.0, 0.02, 0.5, 0.0, 0.0, 1e-4j, 1000.0, 1000.0) == \
        pytest.approx(fe - 3.01, abs=0.1)


def test_vgs_amplitude_of_a_test_tone():
    # -35 dBm: EMF pk = sqrt(1600 x 10^-6.5) = 22.49 mV; with |H| = 2, A = 2 x 22.49 / 2
    assert pm.vgs_amplitude_v(-35.0, 2.0j) == pytest.approx(0.0224937, rel=1e-5)
    # and back: the tone of that amplitude is -35 dBm available
    assert pm.available_dbm(pm.vgs_amplitude_v(-35.0, 2.0j), 2.0j) == pytest.approx(-35.0, abs=1e-9)


def if_waveform(k, ya, yb, t):
    """Two output tones and their product as the model defines it:
    y = Re(Ya e^{j w_a t}) + Re(Yb e^{j w_b t}) + Re(k Ya conj(Yb) e^{j (w_a - w_b) t})."""
    wa, wb = 2 * np.pi * br.F_A, 2 * np.pi * br.F_B
    return (np.real(ya * np.exp(1j * wa * t)) + np.real(yb * np.exp(1j * wb * t))
            + np.real(k * ya * np.conj(yb) * np.exp(1j * (wa - wb) * t)))


def test_k_if_from_a_synthetic_waveform():
    # a product 80 dB under the tones, on a uniform grid as the run writes it (linearize),
    # with an offset: k recovered to 1 %, phase to 0.01 rad
    t = np.arange(0, br.IM2_SETTLE + br.IM2_WINDOW + 1e-15, br.IM2_STEP)
    k = 2e-4 * np.exp(0.9j)
    ya, yb = 0.15 * np.exp(0.3j), 0.12 * np.exp(-1.1j)
    y = 0.02 + if_waveform(k, ya, yb, t)
    found, fya, fyb, p = br.k_if(t, y, br.IM2_SETTLE, br.IM2_SETTLE + br.IM2_WINDOW)
    assert abs(found) == pytest.approx(abs(k), rel=0.01)
    assert cmath.phase(found) == pytest.approx(0.9, abs=0.01)
    assert fya == pytest.approx(ya, rel=1e-6) and fyb == pytest.approx(yb, rel=1e-6)
    # a factor of 2, a swapped sign or a conjugate slip each reads far off
    for wrong in (2 * k, -k, np.conj(k)):
        other = br.k_if(t, 0.02 + if_waveform(wrong, ya, yb, t), br.IM2_SETTLE,
                        br.IM2_SETTLE + br.IM2_WINDOW)[0]
        assert abs(other - k) > 0.5 * abs(k)
    # a memoryless square law y = x + a2 x^2 gives k_if = a2 (tones of any phase)
    wa, wb = 2 * np.pi * br.F_A, 2 * np.pi * br.F_B
    x = 0.1 * np.cos(wa * t + 0.4) + 0.08 * np.cos(wb * t - 2.0)
    a2 = -3e-3
    sq = br.k_if(t, x + a2 * x ** 2, br.IM2_SETTLE, br.IM2_SETTLE + br.IM2_WINDOW)[0]
    assert sq == pytest.approx(a2, abs=1e-3 * abs(a2))
    # an output without its tones can't give k_if
    with pytest.raises(br.BlockRunError):
        br.k_if(t, np.zeros_like(t), br.IM2_SETTLE, br.IM2_SETTLE + br.IM2_WINDOW)


def test_im2_control_drives_the_phasors_it_is_given():
    # each source's SIN line is Re(c e^{j w t}): |c| sin(w t + arg c + 90 deg)
    currents = {(p, tone): (1e-4 * (n + 1)) * cmath.exp(1j * 0.5 * n) * (1 if tone == "a" else 1j)
                for n, p in enumerate(br.PORTS) for tone in "ab"}
    text = br.im2_control(currents, "im2")
    for (port, tone), c in currents.items():
        line = next(x for x in text.splitlines() if x.startswith(f"alter @iim{port}{tone}[sin]"))
        words = line.split("[", 2)[2].strip(" ]").split()
        amp, freq, phase = float(words[1]), float(words[2]), math.radians(float(words[5]))
        t = np.linspace(0, 1e-7, 11)
        assert freq == (br.F_A if tone == "a" else br.F_B)
        assert np.allclose(amp * np.sin(2 * np.pi * freq * t + phase),
                           np.real(c * np.exp(2j * np.pi * freq * t)), atol=1e-12)
    # both ranges: high (as the deck starts), then HG low
    assert text.count("tran ") == 2 and text.index("alter vhg dc = 0") > text.index("tran ")


def test_to_outputs_take_m_at_the_tones():
    # M of 1 on IP and -1 on IN at every frequency but 12.5 MHz (2) and 7.5 MHz (3), Q zero:
    # the I output is 2 (J_ip - J_in) at 12.5 MHz and 3 (J_ip - J_in) at 7.5 MHz
    m = unit_m()
    j = [0.3, -0.3, 0.3j, -0.3j]
    assert br.to_outputs(m, j, br.F_A)["high"][0] == pytest.approx(2 * 0.6)
    assert br.to_outputs(m, j, br.F_B)["low"][0] == pytest.approx(3 * 0.6)
    assert br.to_outputs(m, j, br.F_A)["high"][1] == 0
    with pytest.raises(br.BlockRunError):
        br.to_outputs(m, j, 6e6)


def unit_m():
    ones = np.ones(len(br.F_M), complex)
    scale = ones.copy()
    scale[br.F_M.index(br.F_A)] = 2
    scale[br.F_M.index(br.F_B)] = 3
    m = {}
    for rng in br.RANGES:
        m[(rng, "ip")] = (scale, 0 * ones)
        m[(rng, "in")] = (-scale, 0 * ones)
        m[(rng, "qp")] = (0 * ones, 0 * ones)
        m[(rng, "qn")] = (0 * ones, 0 * ones)
    return m


def test_iip2_two_tone_known_answer():
    # tones of 0.1 V at the output, a product of 1 uV, -35 dBm a tone:
    # IIP2 = -35 + 20 log10(0.1 / 1e-6) = 65 dBm
    assert pm.iip2_two_tone_dbm(-35.0, 0.1, 0.1, 1e-6) == pytest.approx(65.0, abs=0.01)
    # unequal tones: their geometric mean (0.2 and 0.05: 0.1)
    assert pm.iip2_two_tone_dbm(-35.0, 0.2, 0.05, 1e-6) == pytest.approx(65.0, abs=0.01)
    # a product twice as large reads 6.02 dB lower (a factor of 2 is caught)
    assert pm.iip2_two_tone_dbm(-35.0, 0.1, 0.1, 2e-6) == pytest.approx(65.0 - 6.02, abs=0.01)
    # the IF amplifier's term k_if Y_a conj(Y_b): 1e-4 x 0.01 = 1 uV, in phase with P_fe: the
    # products add (6.02 dB lower); in antiphase they cancel (no figure); half in antiphase
    # leaves half (6.02 dB higher); in quadrature sqrt 2 (3.01 dB lower)
    assert pm.iip2_two_tone_dbm(-35.0, 0.1, 0.1, 1e-6, 1e-4) == pytest.approx(65.0 - 6.02, abs=0.01)
    with pytest.raises(pm.ModelError):
        pm.iip2_two_tone_dbm(-35.0, 0.1, 0.1, 1e-6, -1e-4)
    assert pm.iip2_two_tone_dbm(-35.0, 0.1, 0.1, 1e-6, -0.5e-4) == pytest.approx(65.0 + 6.02, abs=0.01)
    assert pm.iip2_two_tone_dbm(-35.0, 0.1, 0.1, 1e-6, 1e-4j) == pytest.approx(65.0 - 3.01, abs=0.01)
    # the tones' phases: Y_a = Y_b = 0.1 j gives Y_a conj(Y_b) = 0.01 (adds); a conjugate slip
    # (Y_a Y_b = -0.01) would cancel
    assert pm.iip2_two_tone_dbm(-35.0, 0.1j, 0.1j, 1e-6, 1e-4) == pytest.approx(65.0 - 6.02, abs=0.01)
    # an output without a tone has no figure
    with pytest.raises(pm.ModelError):
        pm.iip2_two_tone_dbm(-35.0, 0.0, 0.1, 1e-6)


def test_rf_source_of_two_tones_of_a_known_level():
    # -35 dBm available from 200 ohm: EMF pk = sqrt(1600 x 10^-6.5) = 22.49 mV, 11.25 mV a side
    text = br.rf_source(-35.0)
    sides = [line.split() for line in text.splitlines() if line.startswith("Vrf")]
    assert len(sides) == 4
    for words in sides:
        amp = float(words[6])
        assert amp == pytest.approx(0.0112468, rel=1e-4)
    freqs = sorted({float(words[7]) for words in sides})
    assert freqs == pytest.approx([br.F_LO + br.F_B, br.F_LO + br.F_A])
    # the N side in antiphase
    assert all(words[-1].rstrip(")") == ("180" if words[0].startswith("Vrfn") else "0") for words in sides)
    assert br.rf_source().startswith(".include ") and br.rf_source().endswith("rf_tone.spice")


def unit_z(r_ohm=100.0):
    """Z of a load network of r on each mixer output, no coupling, at every frequency."""
    ones = np.ones(len(br.F_M), complex)
    return {(rng, p): tuple((r_ohm if i == k else 0.0) * ones for i in range(4))
            for rng in br.RANGES for k, p in enumerate(br.PORTS)}


def test_front_end_products_from_a_known_run():
    # the mixer outputs' voltages on a load of 100 ohm each (unit_z): IP and IN carry +-1 mV at
    # 12.5 MHz, +-2 mV at 7.5 MHz and a product of +-10 uV at 5 MHz (phase 0.7), so the
    # Norton currents are +-10 uA, +-20 uA and +-0.1 uA; through unit_m (2, 3 and 1 on
    # IP - IN) the I output holds Y_a = 2 x 20 uA, Y_b = 3 x 40 uA, P_fe = 1 x 0.2 uA per A
    t = np.arange(0, br.RF2_SETTLE + br.IM2_WINDOW + 1e-15, 0.1e-9)
    def wave(amp, f, ph=0.0):
        return amp * np.cos(2 * np.pi * f * t + ph)
    ip = 1.39 + wave(1e-3, br.F_A) + wave(2e-3, br.F_B) + wave(10e-6, br.F_A - br.F_B, 0.7)
    inn = 1.38 - wave(1e-3, br.F_A) - wave(2e-3, br.F_B) - wave(10e-6, br.F_A - br.F_B, 0.7)
    q = 1.37 + wave(1e-3, br.F_A, 1.57) + wave(2e-3, br.F_B)
    cur = [0 * t + 1e-4, 0 * t - 2e-4, 0 * t, 0 * t]
    w = (br.RF2_SETTLE, br.RF2_SETTLE + br.IM2_WINDOW)
    fe = br.front_end_products(t, [ip, inn, q, q], cur, unit_m(), unit_z(), *w)
    assert fe["y_a"]["high"][0] == pytest.approx(2 * 20e-6, rel=1e-3)
    assert fe["y_b"]["high"][0] == pytest.approx(3 * 40e-6, rel=1e-3)
    assert fe["p_fe"]["low"][0] == pytest.approx(0.2e-6 * cmath.exp(0.7j), rel=1e-3)
    assert fe["j"][br.F_A][1] == pytest.approx(-10e-6, rel=1e-3)
    # the IF amplifiers' run's operating point: each output's mean level and current
    assert fe["hold_v"] == pytest.approx([1.39, 1.38, 1.37, 1.37], abs=1e-6)
    assert fe["dc"] == pytest.approx([1e-4, -2e-4, 0.0, 0.0], abs=1e-9)
    # a load twice as large gives half the Norton currents (a factor of 2 is caught)
    half = br.front_end_products(t, [ip, inn, q, q], cur, unit_m(), unit_z(200.0), *w)
    assert half["p_fe"]["high"][0] == pytest.approx(0.1e-6 * cmath.exp(0.7j), rel=1e-3)
    # a mixer output without its tone can't give a figure
    with pytest.raises(br.BlockRunError):
        br.front_end_products(t, [ip, inn, 0 * t + 1.37, q], cur, unit_m(), unit_z(), *w)


def test_norton_currents_take_z_the_right_way_round():
    # Z with coupling that is not symmetric: Z[i][k] is output i's voltage per current pushed
    # into output k (column k from the run that pushes into k). V = Z J for a known J; the
    # run's voltages give back that J, not Z transposed's answer
    zm = np.array([[300, 40, 0, 0], [10, 280, 0, 0], [0, 0, 310, 25], [0, 0, 5, 290]], complex)
    ones = np.ones(len(br.F_M), complex)
    z = {(rng, p): tuple(zm[i, k] * ones for i in range(4)) for rng in br.RANGES for k, p in enumerate(br.PORTS)}
    assert np.allclose(br.z_matrix(z, br.F_A), zm)
    j_true = np.array([1e-6, -2e-6, 3e-6j, 0.5e-6])
    v = zm @ j_true
    t = np.arange(0, 400e-9 + 1e-15, 0.1e-9)
    volts = [1.4 + np.real(x * np.exp(2j * np.pi * br.F_A * t)) + 1e-3 * np.cos(2 * np.pi * br.F_B * t)
             for x in v]
    fe = br.front_end_products(t, volts, [0 * t] * 4, unit_m(), z, 0.0, 400e-9)
    assert np.allclose(fe["j"][br.F_A], j_true, rtol=1e-3, atol=1e-12)
    assert not np.allclose(np.linalg.solve(zm.T, v), j_true, rtol=1e-2)
    with pytest.raises(br.BlockRunError):
        br.z_matrix(z, 6e6)


def test_iip2_figures_need_the_two_tone_runs_and_a_whole_window():
    # the IIP2 figures need the two-tone runs: without them the figures hold none; with them
    # the lowest is picked over both outputs and ranges
    params = {"h": 1.0, "g1": 0.01, "b2": 0.02, "c2": 0.0,
              "t": {(kind, rng): (1000.0, 1000.0) for kind in ("conv", "cd", "dd") for rng in br.RANGES}}
    assert "iip2_dbm" not in pm.figures(params)
    y = {rng: (0.1, 0.1) for rng in br.RANGES}
    params["im2"] = {"p_tone_dbm": -35.0, "k_if": {rng: (1e-4, 0.0) for rng in br.RANGES},
                     "fe": {"y_a": y, "y_b": y, "p_fe": {rng: (1e-6, 1e-6) for rng in br.RANGES}}}
    fig = pm.figures(params)
    assert fig["iip2_dbm"] == pytest.approx(65.0 - 6.02, abs=0.01)
    assert fig["iip2_q_high_dbm"] == fig["iip2_fe_q_high_dbm"] == pytest.approx(65.0, abs=0.01)
    # a missing or garbled run file fails in read_columns, as every run's does
    # (test_block_run_output_missing_or_garbled_fails); a run that stopped before its
    # window fails too: the phasor's window lies outside it
    t = np.arange(0, 300e-9, br.IM2_STEP)
    with pytest.raises(br.BlockRunError):
        br.k_if(t, np.cos(2 * np.pi * br.F_A * t), br.IM2_SETTLE, br.IM2_SETTLE + br.IM2_WINDOW)


def test_each_test_window_holds_whole_periods_of_its_output():
    # 5 MHz: one 200 ns window; 7.5 and 12.5 MHz (the two-tone tests): 400 ns, 3 and 5 periods
    plan = br.slots([("conv1", br.F_LO + 7.5e6, 2e-5), ("conv", br.F_LO + 5e6, 2e-5),
                     ("conv2", br.F_LO + 12.5e6, 2e-5), ("cd", 5e6, 1e-4)])
    windows = {name: t1 - w0 for name, _, _, _, w0, t1 in plan}
    assert windows == pytest.approx({"conv1": 400e-9, "conv": 200e-9, "conv2": 400e-9, "cd": 200e-9})
    # a DC current a thousand times the test's is rejected by such a window
    t = np.linspace(0, 400e-9, 8001)
    y = 1e-3 + 1e-6 * np.cos(2 * np.pi * 7.5e6 * t)
    assert abs(br.phasor(t, y, 7.5e6, 0, 400e-9)) == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(br.BlockRunError):
        br.window_for(7.3e6)


def test_the_tone_plan():
    # two tones at 12.5 and 7.5 MHz, their product at 5 MHz, the conversion test at 5 MHz
    # (the ssb bench's tone): each is a point of M
    assert (br.F_A, br.F_B, br.F_IF) == (12.5e6, 7.5e6, 5e6)
    assert br.F_A - br.F_B == br.F_IF
    for f in (br.F_A, br.F_B, br.F_A - br.F_B, br.F_IF):
        assert min(abs(x - f) for x in br.F_M) < 1.0
    assert "ac lin 4 5e+06 1.25e+07" in br.m_runs("avg")
    # the two-tone runs' window holds whole periods of the tones, of every product up to the
    # third order and of the LO (352 periods)
    products = [br.F_A, br.F_B, br.F_A - br.F_B, br.F_A + br.F_B, 2 * br.F_A, 2 * br.F_B,
                2 * br.F_A - br.F_B, 2 * br.F_B - br.F_A, br.F_LO, br.F_LO + br.F_A]
    for f in products:
        cycles = f * br.IM2_WINDOW
        assert cycles == pytest.approx(round(cycles), abs=1e-6) and round(cycles) > 0
    # no third-order product on the difference product or on a tone (tones at 10 and 15 MHz
    # would put 2 x 10 - 15 = 5 MHz on the product)
    for f3 in (abs(2 * br.F_B - br.F_A), abs(2 * br.F_A - br.F_B)):
        assert min(abs(f3 - f) for f in (br.F_A - br.F_B, br.F_A, br.F_B)) > 1e6
    # the IF amplifiers' run: both ranges, each settle and window long (test_k_if reads its
    # synthetic product over the same window)
    text = br.im2_control({(p, t): 1e-6 for p in br.PORTS for t in "ab"}, "im2")
    assert text.count(f"tran {br.IM2_STEP:.6g} {br.IM2_SETTLE + br.IM2_WINDOW:.9g} ") == 2
    assert br.IM2_SETTLE == pytest.approx(200e-9)


def test_the_gate_plan_fits_its_deck():
    # the gate's edits each find their line in benches/iip2_check.sp once; the high window
    # ends where HG falls, the low window starts a settle later and ends with the run; each
    # window is the two-tone runs' 400 ns (whole periods of the tones and the product)
    import importlib.util
    spec = importlib.util.spec_from_file_location("iip2_check", br.ROOT / "benches" / "iip2_check.py")
    check = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(check)
    text = check.edited(check.DECK.read_text(), check.GATE_EDITS)
    (h0, h1), (l0, l1) = check.GATE_WINDOWS["high"], check.GATE_WINDOWS["low"]
    assert h1 - h0 == pytest.approx(br.IM2_WINDOW) and l1 - l0 == pytest.approx(br.IM2_WINDOW)
    assert h0 == pytest.approx(check.GATE_SETTLE_HIGH) and l0 - h1 == pytest.approx(check.GATE_SETTLE_LOW)
    assert f"pwl(0 {{vdd}} {h1 * 1e9:.6g}n {{vdd}}" in text
    assert f"tran 50p {l1 * 1e9:.6g}n 0 25p" in text
    assert "alter @m" not in text    # the gate has no bench imbalance
    # the deck's tones are the model's: f_LO + F_B and f_LO + F_A
    assert f".param f1 = {(br.F_LO + br.F_B) / 1e6:g}e6" in text
    assert f".param f2 = {(br.F_LO + br.F_A) / 1e6:g}e6" in text
    # an edit whose line is missing fails
    with pytest.raises(br.BlockRunError):
        check.edited(text, check.GATE_EDITS)


def test_the_check_finds_its_switch_by_its_nets(tmp_path):
    # the stated offset goes on the switch from SIP to IP with its gate on LOIP: XMI1 in the
    # schematic, a numbered instance in an extracted core whose drain and source may be
    # written either way round; none or two such switches, or no file, fail
    assert br.core_device(br.ROOT / "spice" / "pqm_quad_core.spice", "ip", "loip", "sip") == "xmi1"
    assert br.core_device(br.ROOT / "spice" / "pqm_quad_core.spice", "in", "loin", "sip") == "xmi2"
    core = (".subckt pqm_quad_core VDD VSS XP XN LOIP LOIN LOQP LOQN IP IN QP QN\n"
            "X7 sip LOIP IP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8\n"
            "X8 IN LOIP sin VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8\n"
            "X9 XP sip sky130_fd_pr__res_generic_po w=20 l=7.3\n.ends pqm_quad_core\n")
    (tmp_path / "one.spice").write_text(core)
    assert br.core_device(tmp_path / "one.spice", "ip", "loip", "sip") == "x7"
    (tmp_path / "two.spice").write_text(core.replace("X8 IN LOIP sin", "X8 IP LOIP sip"))
    (tmp_path / "outside.spice").write_text(core.replace(".subckt pqm_quad_core", ".subckt other"))
    for bad in ("two.spice", "outside.spice", "missing.spice"):
        with pytest.raises(br.BlockRunError):
            br.core_device(tmp_path / bad, "ip", "loip", "sip")
    # the offset lowers the threshold: delvto less the offset, before the first analysis
    lines = br.delvto_shift("xcore.x7", 0.004).splitlines()
    assert lines[0] == "let vos_was = @m.xcore.x7.msky130_fd_pr__nfet_01v8[delvto]"
    assert lines[1] == "let vos_now = vos_was - (0.004)"
    assert lines[2] == "alter @m.xcore.x7.msky130_fd_pr__nfet_01v8[delvto] = $&vos_now"


def test_the_if_run_takes_the_running_cores_dc():
    # with the front end's held currents and the holds' levels, the IF amplifiers' run first
    # reads what the loads give each output at that level and sets each sink to that less the
    # held current (sign: a larger held current, a smaller sink); one without the other fails
    cur = {(p, t): 1e-6 for p in br.PORTS for t in "ab"}
    held = {"ip": 1.5e-4, "in": -2.5e-4, "qp": 0.0, "qn": 1e-5}
    hold = {"ip": 1.31, "in": 1.32, "qp": 1.33, "qn": 1.34}
    text = br.im2_control(cur, "im2", held, hold)
    assert "alter vmhip dc = 1.31" in text and "alter vmhqn dc = 1.34" in text
    assert "let sink_ip = i(vcip) - (0.00015)" in text
    assert "let sink_in = i(vcin) - (-0.00025)" in text
    assert text.index("alter isip dc = $&sink_ip") < text.index("tran ")
    assert text.index("alter rmhip = 1e-3") < text.index("\nop\n") < text.index("alter rmhip = 1e12")
    plain = br.im2_control(cur, "im2")
    assert "sink_" not in plain and "vmh" not in plain
    with pytest.raises(br.BlockRunError):
        br.im2_control(cur, "im2", held, None)
    # the front end's run gives the mean current that the core gives each output over its window
    t = np.linspace(0, 400e-9, 4001)
    ys = [3e-4 + 1e-6 * np.cos(2 * np.pi * br.F_A * t) + 1e-6 * np.cos(2 * np.pi * br.F_B * t)
          - k * 1e-4 for k in range(4)]
    m = {(rng, p): (np.ones(len(br.F_M)), np.ones(len(br.F_M))) for rng in br.RANGES for p in br.PORTS}
    volts = [1.39 + 1e-3 * np.cos(2 * np.pi * br.F_A * t) + 1e-3 * np.cos(2 * np.pi * br.F_B * t)] * 4
    fe = br.front_end_products(t, volts, ys, m, unit_z(), 0.0, 400e-9)
    assert fe["dc"] == pytest.approx([3e-4, 2e-4, 1e-4, 0.0], abs=1e-9)
