"""Known-answer tests of pqm.measure: each would catch a factor of 2, a swapped sign or edge,
a worst picked the wrong way, and a missing or garbled input."""

import math

import numpy as np
import pytest

from pqm import measure as m

F = 5e6


def trace(amplitude, phase_deg, dc=0.0, f=F, t1=400e-9, n=4001, extra=None):
    t = np.linspace(0, t1, n)
    y = dc + amplitude * np.cos(2 * np.pi * f * t + math.radians(phase_deg))
    if extra:
        for a, ff, p in extra:
            y = y + a * np.cos(2 * np.pi * ff * t + math.radians(p))
    return t, y


def test_tone_fit_amplitude_phase_dc():
    t, y = trace(0.3, 30.0, dc=1.1)
    a, p, dc = m.tone_fit(t, y, F, 100e-9, 300e-9)
    assert a == pytest.approx(0.3, rel=1e-3)
    assert p == pytest.approx(30.0, abs=0.1)
    assert dc == pytest.approx(1.1, abs=1e-3)


def test_tone_fit_ignores_a_tone_at_the_lo_harmonic():
    # 880 MHz ripple over a whole number of its periods does not leak into the 5 MHz fit
    t, y = trace(0.2, -45.0, extra=[(0.1, 880e6, 0.0)], n=400001)
    a, p, _ = m.tone_fit(t, y, F, 100e-9, 300e-9)
    assert a == pytest.approx(0.2, rel=2e-3)
    assert p == pytest.approx(-45.0, abs=0.3)


def test_iq_phase_sign_and_gain_ratio():
    t, yi = trace(1.0, 0.0)
    _, yq = trace(0.9, -90.0)  # Q lags I: phase(I) - phase(Q) = +90
    a_i, a_q, phase = m.iq(t, yi, yq, F, 100e-9, 300e-9)
    assert phase == pytest.approx(90.0, abs=0.05)
    assert a_q / a_i == pytest.approx(0.9, rel=1e-3)
    # swapped Q pair reads -90
    _, a_q2, phase2 = m.iq(t, yi, -yq, F, 100e-9, 300e-9)
    assert phase2 == pytest.approx(-90.0, abs=0.05)


def test_wrap_deg():
    assert m.wrap_deg(270) == pytest.approx(-90)
    assert m.wrap_deg(-180) == pytest.approx(180)
    assert m.wrap_deg(180) == pytest.approx(180)
    assert m.wrap_deg(-450) == pytest.approx(-90)


def test_ssb_known_answers():
    # 1 degree and no gain error: 10 log10((1 + cos p)/(1 - cos p))... about 41.2 dB
    assert m.ssb_db(1.0, 91.0) == pytest.approx(41.18, abs=0.02)
    # 3 degrees with 0.3 dB: the architecture's budget, about 30 dB
    assert m.ssb_db(10 ** (0.3 / 20), 87.0) == pytest.approx(30.3, abs=0.3)
    # a swapped pair gives a negative suppression (the image wins)
    assert m.ssb_db(1.0, -89.0) < -30
    assert m.ssb_db(1.0, 90.0) == math.inf
    with pytest.raises(m.MeasureError):
        m.ssb_db(0.0, 90.0)


def test_gain_and_power_known_answers():
    # -40 dBm available from 200 ohm is 12.65 mV peak EMF
    v = m.emf_for_dbm(-40)
    assert v == pytest.approx(0.012649, rel=1e-4)
    assert m.pin_dbm(v) == pytest.approx(-40, abs=1e-9)
    # an output of V_emf/2 is 0 dB; twice that is +6.02 dB
    assert m.gain_db(v / 2, v) == pytest.approx(0.0, abs=1e-9)
    assert m.gain_db(v, v) == pytest.approx(6.0206, abs=1e-3)
    # 0.2 V peak across 200 ohm is 0.1 mW: -10 dBm
    assert m.power_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    with pytest.raises(m.MeasureError):
        m.gain_db(0.0, v)


def test_p1db_interpolates_and_fails_without_compression():
    pin = [-40, -30, -25, -20, -15, -10]
    gain = [23.0, 23.0, 22.8, 22.5, 21.5, 19.0]
    # 1 dB down (22.0) lies between -20 (0.5 dB down) and -15 (1.5 dB down)
    assert m.p1db(pin, gain) == pytest.approx(-17.5, abs=1e-9)
    gain2 = [23.0, 23.0, 22.9, 22.6, 22.2, 21.0]
    # falls 1 dB between -15 (0.8 dB down) and -10 (2 dB down): -15 + 5 * 0.2/1.2
    assert m.p1db(pin, gain2) == pytest.approx(-15 + 5 * 0.2 / 1.2, abs=1e-9)
    with pytest.raises(m.MeasureError):
        m.p1db(pin, [23.0] * 6)
    with pytest.raises(m.MeasureError):
        m.p1db(list(reversed(pin)), gain)
    with pytest.raises(m.MeasureError):
        m.p1db(pin, gain[:-1])


def test_iip2_from_case_file():
    # tests/cases/tone_pair.txt: a synthetic I/Q record, written by tests/cases/make_cases.py
    import pathlib
    case = pathlib.Path(__file__).parent / "cases" / "tone_pair.txt"
    t, (yi, yq) = m.read_wrdata(case, 2)
    f1, f2 = 5e6, 6e6  # baseband tones; the IM2 product at f2 - f1 = 1 MHz
    _, [(ai1, _), (ai2, _), (ai_im2, _)] = m.tones_fit(t, yi, [f1, f2, f2 - f1], 0.0, 1e-6)
    # the case: tones of 0.1 V, IM2 of 1 mV at the output, each tone at -30 dBm available
    assert ai1 == pytest.approx(0.1, rel=1e-3)
    assert ai_im2 == pytest.approx(1e-3, rel=1e-2)
    assert m.iip2_dbm(-30.0, ai1, ai_im2) == pytest.approx(10.0, abs=0.1)
    # I/Q imbalance of the case: Q is 0.5 dB below I and lags it by 88 degrees
    a_i, a_q, phase = m.iq(t, yi, yq, f1, 0.0, 1e-6)
    assert 20 * math.log10(a_q / a_i) == pytest.approx(-0.5, abs=0.01)
    assert phase == pytest.approx(88.0, abs=0.05)
    with pytest.raises(m.MeasureError):
        m.iip2_dbm(-30, 0.1, 0.0)


def test_settle_time_known_answer():
    t = np.linspace(0, 10e-6, 10001)
    tau = 0.5e-6
    y = 25e-6 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / tau))
    # within 5 % after tau ln 20 = 1.498 us past the start at 1 us
    assert m.settle_time(t, y, 1e-6, 25e-6) == pytest.approx(tau * math.log(20), rel=2e-3)


def test_settle_time_fails_a_dead_trace():
    t = np.linspace(0, 10e-6, 10001)
    dead = 1e-9 * t / t[-1]  # leakage proportional to the ramp: 'settles' to 1 nA
    with pytest.raises(m.MeasureError):
        m.settle_time(t, dead, 1e-6, 25e-6)


def test_settle_time_fails_a_trace_still_moving():
    t = np.linspace(0, 10e-6, 10001)
    y = 25e-6 * (1 + 0.2 * (t > 9.99e-6))
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y, 1e-6, 25e-6)


def test_worst_in_both_orders():
    assert m.weakest([21.0, 20.5]) == (1, 20.5)
    assert m.weakest([20.5, 21.0]) == (0, 20.5)
    assert m.largest([1.2, 3.4]) == (1, 3.4)
    assert m.largest([3.4, 1.2]) == (0, 3.4)
    assert m.farthest([15.2, 16.5], 16.0) == (0, 15.2)
    assert m.farthest([16.5, 15.2], 16.0) == (1, 15.2)
    assert m.farthest([17.1, 15.2], 16.0) == (0, 17.1)
    with pytest.raises(m.MeasureError):
        m.weakest([])
    with pytest.raises(m.MeasureError):
        m.weakest([1.0, float("nan")])


def test_crossing_edges():
    t = np.linspace(0, 1.5, 151)
    y = np.sin(2 * np.pi * t)
    assert m.crossing_time(t, y, 0.0, rising=False) == pytest.approx(0.5, abs=1e-3)
    # the first rising crossing after 0.1 is the one at 1.0 (the trace starts exactly at 0)
    assert m.crossing_time(t, y, 0.0, rising=True, after=0.1) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(m.MeasureError):
        m.crossing_time(t, y, 2.0)


def test_read_wrdata_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "absent.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad, 2)
    bad.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad, 1)
    bad.write_text("0 1\n1e-9 x\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad, 1)
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    t, (a, b) = m.read_wrdata(good, 2)
    assert list(a) == [1.0, 1.5] and list(b) == [2.0, 2.5]


def test_window_outside_the_trace_fails():
    t, y = trace(0.1, 0.0, t1=200e-9)
    with pytest.raises(m.MeasureError):
        m.tone_fit(t, y, F, 100e-9, 300e-9)
