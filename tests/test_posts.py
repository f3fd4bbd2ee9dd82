"""The benches' posts on synthetic records with known answers, and on broken ones, which
must fail (non-zero exit, no figure)."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pqm import measure as m  # noqa: E402


def run_post(name, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / name)], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            key, value = line.split("=", 1)
            figures[key.strip()] = float(value)
    return done.returncode, figures


def write(path, t, *ys):
    path.write_text("\n".join(" ".join(f"{v:.10e}" for pair in zip([tt] * len(ys), row) for v in pair)
                              for tt, row in zip(t, zip(*ys))) + "\n")


def tone(t, amplitude, phase_deg, f=5e6):
    return amplitude * np.cos(2 * np.pi * f * t + math.radians(phase_deg))


V_EMF = 0.0126491


def chain_record(tmp_path, q_sign=1.0, gain_high=22.5, gain_low=6.5, q_gain_db=0.0):
    # the deck's plan: 420 ns, HG falls at 210 ns
    t = np.arange(0, 420.01e-9, 50e-12)
    a_high = V_EMF / 2 * 10 ** (gain_high / 20)
    a_low = V_EMF / 2 * 10 ** (gain_low / 20)
    a = np.where(t < 210e-9, a_high, a_low)
    vi = a * np.cos(2 * np.pi * 5e6 * t)
    vq = q_sign * a * 10 ** (q_gain_db / 20) * np.cos(2 * np.pi * 5e6 * t - math.pi / 2)
    write(tmp_path / "chain_out.txt", t, vi, vq)


def test_chain_post_known_gains_and_phase(tmp_path):
    chain_record(tmp_path, q_gain_db=-0.2)
    code, figures = run_post("chain_post.py", tmp_path)
    assert code == 0
    assert figures["gain_high_db"] == pytest.approx(22.3, abs=0.01)  # Q, the weaker
    assert figures["gain_low_db"] == pytest.approx(6.3, abs=0.01)
    assert figures["gain_step_db"] == pytest.approx(16.0, abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.05)


def test_chain_post_swapped_q_reads_minus_90(tmp_path):
    chain_record(tmp_path, q_sign=-1.0)
    code, figures = run_post("chain_post.py", tmp_path)
    assert code == 0
    assert figures["iq_phase_deg"] == pytest.approx(-90.0, abs=0.05)
    assert figures["ssb_db"] < -30


def test_chain_post_fails_without_its_record(tmp_path):
    code, figures = run_post("chain_post.py", tmp_path)
    assert code != 0 and not figures
    (tmp_path / "chain_out.txt").write_text("0 1 0 2\n1e-9 oops 1e-9 3\n")
    code, figures = run_post("chain_post.py", tmp_path)
    assert code != 0 and not figures


SSB_F = 5e6      # the ssb deck's tone less the LO; its record ends at 250 ns


def test_ssb_post_known_imbalance(tmp_path):
    t = np.arange(0, 250.01e-9, 50e-12)
    g = 10 ** (0.3 / 20)
    write(tmp_path / "ssb_out.txt", t, tone(t, 0.1, 0, SSB_F), tone(t, 0.1 * g, -87.0, SSB_F))
    code, figures = run_post("ssb_post.py", tmp_path)
    assert code == 0
    assert figures["ssb_db"] == pytest.approx(m.ssb_db(g, 87.0), abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx(87.0, abs=0.02)
    assert figures["iq_gain_db"] == pytest.approx(0.3, abs=0.001)
    # the weaker output is I at 0.1 V: 20 log10(0.1 / (0.0126491 / 2)) = 23.979 dB
    assert figures["gain_high_db"] == pytest.approx(23.979, abs=0.01)
    # Q leading I instead (a swapped LO pair): the image wins, the figure turns negative
    write(tmp_path / "ssb_out.txt", t, tone(t, 0.1, 0, SSB_F), tone(t, 0.1 * g, 87.0, SSB_F))
    code, figures = run_post("ssb_post.py", tmp_path)
    assert code == 0
    assert figures["iq_phase_deg"] == pytest.approx(-87.0, abs=0.02)
    assert figures["ssb_db"] == pytest.approx(-m.ssb_db(g, 87.0), abs=0.01)


def test_ssb_post_reads_its_own_tone_and_window(tmp_path):
    # the LO's ripple (132 periods in the window), a DC level and a settling step before the
    # window's start at 100 ns leave the figures, read over three quarters of a period:
    # 0.05 V against 0.1 V is -6.021 dB
    t = np.arange(0, 250.01e-9, 50e-12)
    extra = 0.4 + 2e-3 * np.cos(2 * np.pi * 880e6 * t) + np.where(t < 99e-9, 0.3, 0.0)
    write(tmp_path / "ssb_out.txt", t, tone(t, 0.1, 0, SSB_F) + extra, tone(t, 0.05, -90.0, SSB_F) + extra)
    code, figures = run_post("ssb_post.py", tmp_path)
    assert code == 0
    assert figures["gain_high_db"] == pytest.approx(17.959, abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx(-6.021, abs=0.001)


def test_ssb_post_fails_on_missing_short_or_garbled_record(tmp_path):
    code, figures = run_post("ssb_post.py", tmp_path)
    assert code != 0 and not figures
    (tmp_path / "ssb_out.txt").write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    code, figures = run_post("ssb_post.py", tmp_path)
    assert code != 0 and not figures
    # a record that stops before the window's end
    t = np.arange(0, 240e-9, 50e-12)
    write(tmp_path / "ssb_out.txt", t, tone(t, 0.1, 0, SSB_F), tone(t, 0.1, -90, SSB_F))
    code, figures = run_post("ssb_post.py", tmp_path)
    assert code != 0 and not figures


def test_ssb_post_gain_is_the_weaker_in_both_orders(tmp_path):
    t = np.arange(0, 250.01e-9, 50e-12)
    for a_i, a_q in ((0.1, 0.05), (0.05, 0.1)):
        write(tmp_path / "ssb_out.txt", t, tone(t, a_i, 0, SSB_F), tone(t, a_q, -90.0, SSB_F))
        code, figures = run_post("ssb_post.py", tmp_path)
        assert code == 0
        # 0.05 V against half of 0.0126491 V: 17.959 dB, whichever output is weaker
        assert figures["gain_high_db"] == pytest.approx(17.959, abs=0.01)


def p1db_record(tmp_path, levels, gains_i, gains_q, emf_scale=1.0):
    """The deck's record: three levels held from 0, 300 and 550 ns, each output's gain per
    level, and the EMF that ran (emf_scale: a deck whose EMF is not the level it claims)."""
    t = np.arange(0, 800.01e-9, 50e-12)
    starts = [0, 300e-9, 550e-9, 1e9]
    a_i, a_q, emf = (np.zeros_like(t) for _ in range(3))
    for k, level in enumerate(levels):
        inside = (t >= starts[k]) & (t < starts[k + 1])
        v = m.emf_for_dbm(level)
        emf[inside] = v * emf_scale
        a_i[inside] = v / 2 * 10 ** (gains_i[k] / 20)
        a_q[inside] = v / 2 * 10 ** (gains_q[k] / 20)
    c = np.cos(2 * np.pi * 5e6 * t)
    write(tmp_path / "p1db_out.txt", t, a_i * c, -a_q * np.sin(2 * np.pi * 5e6 * t), emf)


def test_p1db_post_known_compression_above_16_dbm(tmp_path):
    # -40, -16, -12 dBm: I 0.4 dB down at -16 and 1.4 at -12 (1 dB at -13.6 dBm); Q 0.5 and
    # 2.5 dB down (1 dB at -15.0 dBm), the lower
    p1db_record(tmp_path, [-40, -16, -12], [22.5, 22.1, 21.1], [22.6, 22.1, 20.1])
    code, figures = run_post("p1db_post.py", tmp_path)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(-16 + 4 * 0.5 / 2.0, abs=0.02)
    assert figures["gain_at_12dbm_db"] == pytest.approx(20.1, abs=0.01)


def test_p1db_post_known_compression_below_16_dbm(tmp_path):
    # -40, -16, then -20 dBm: I 1.6 dB down at -16 and 0.4 at -20 (1 dB at -18 dBm); Q only
    # 0.8 dB down at -16 (its point above -16 dBm): the figure is I's
    p1db_record(tmp_path, [-40, -16, -20], [22.5, 20.9, 22.1], [22.5, 21.7, 22.3])
    code, figures = run_post("p1db_post.py", tmp_path)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(-18.0, abs=0.02)
    assert figures["gain_at_20dbm_db"] == pytest.approx(22.1, abs=0.01)
    # a staircase to -12 dBm on which neither output comes 1 dB down has no figure
    p1db_record(tmp_path, [-40, -16, -12], [22.5, 22.1, 21.7], [22.5, 22.3, 21.8])
    code, figures = run_post("p1db_post.py", tmp_path)
    assert code != 0 and not figures


def test_p1db_post_fails_on_a_wrong_level_or_a_missing_record(tmp_path):
    code, figures = run_post("p1db_post.py", tmp_path)
    assert code != 0 and not figures
    # an EMF twice the level's (6 dB off), a plan whose second level is not -16 dBm
    p1db_record(tmp_path, [-40, -16, -12], [22.5, 22.1, 21.1], [22.6, 22.1, 20.1], emf_scale=2.0)
    code, figures = run_post("p1db_post.py", tmp_path)
    assert code != 0 and not figures
    p1db_record(tmp_path, [-40, -20, -12], [22.5, 22.1, 21.1], [22.6, 22.1, 20.1])
    code, figures = run_post("p1db_post.py", tmp_path)
    assert code != 0 and not figures
    # the old four-level record's layout (two traces, no EMF)
    t = np.arange(0, 800.01e-9, 50e-12)
    write(tmp_path / "p1db_out.txt", t, np.cos(t), np.sin(t))
    code, figures = run_post("p1db_post.py", tmp_path)
    assert code != 0 and not figures


def test_lo_leak_post_known_power_and_its_checks(tmp_path):
    t = np.arange(0, 350.001e-9, 10e-12)
    vd = 0.01 * np.cos(2 * np.pi * 880e6 * t) + 0.002 * np.cos(2 * np.pi * 1.76e9 * t)
    vc = 0.001 * np.cos(2 * np.pi * 880e6 * t)
    write(tmp_path / "lo_leak_out.txt", t, vd, vc)
    good = "lo_pp 0.7 0.7 0.71 0.69\nif_out 1.0 1.0 1.01 0.99\nvdd 1.8\ngm_tail 0.0052\n"
    (tmp_path / "lo_leak_checks.txt").write_text(good)
    code, figures = run_post("lo_leak_post.py", tmp_path)
    assert code == 0
    assert figures["lo_leak_dbm"] == pytest.approx(10 * math.log10(0.01 ** 2 / 400 / 1e-3), abs=0.01)
    assert figures["lo2_leak_dbm"] == pytest.approx(10 * math.log10(0.002 ** 2 / 400 / 1e-3), abs=0.05)
    # a dead LO line, an IF output stuck low, a garbled line, a dead tail, no tail line: no figure
    for bad in (good.replace("0.69", "0.35"), good.replace("0.99", "0.05"), good.replace("vdd 1.8", "vdd x"),
                good.replace("0.0052", "0.0001"), good.replace("gm_tail 0.0052\n", "")):
        (tmp_path / "lo_leak_checks.txt").write_text(bad)
        code, figures = run_post("lo_leak_post.py", tmp_path)
        assert code != 0 and not figures


def startup_record(tmp_path, name, final, tau=0.2e-6, start=1e-6):
    t = np.linspace(0, 150e-6, 30001)
    i_ifi = final * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    write(tmp_path / f"startup_{name}.txt", t, i_ifi, 5 * i_ifi, 4 * i_ifi)


def test_startup_post_known_settling_in_both_orders(tmp_path):
    # the fast ramp settles 0.5 us after its 90 % point, the slow one at once: the worse wins
    startup_record(tmp_path, "fast", 25e-6, tau=0.5e-6 / math.log(20), start=0.9e-6)
    startup_record(tmp_path, "slow", 25e-6, tau=1e-9, start=0.0)
    code, figures = run_post("startup_post.py", tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.5, abs=0.02)
    startup_record(tmp_path, "fast", 25e-6, tau=1e-9, start=0.0)
    startup_record(tmp_path, "slow", 25e-6, tau=0.5e-6 / math.log(20), start=90e-6)
    code, figures = run_post("startup_post.py", tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.5, abs=0.02)


def test_startup_post_fails_a_dead_reference(tmp_path):
    startup_record(tmp_path, "fast", 25e-6)
    startup_record(tmp_path, "slow", 2e-9)   # stuck at leakage
    code, figures = run_post("startup_post.py", tmp_path)
    assert code != 0 and "settle_us" not in figures


def test_core_iq_post_known_imbalance_in_both_signs(tmp_path):
    t = np.arange(0, 300.01e-9, 20e-12)
    # Q 0.3 dB above I and 87 deg behind, then Q 0.3 dB below and 93 deg behind: the same
    # magnitudes either way
    for g_db, lag in ((0.3, 87.0), (-0.3, 93.0)):
        g = 10 ** (g_db / 20)
        write(tmp_path / "core_iq_out.txt", t, tone(t, 0.02, 0), tone(t, 0.02 * g, -lag))
        code, figures = run_post("core_iq_post.py", tmp_path)
        assert code == 0
        assert figures["iq_gain_err_db"] == pytest.approx(0.3, abs=0.001)
        assert figures["iq_phase_err_deg"] == pytest.approx(3.0, abs=0.02)
        assert figures["ssb_db"] == pytest.approx(m.ssb_db(g, lag), abs=0.01)


def test_core_iq_post_fails_on_missing_or_garbled_record(tmp_path):
    code, figures = run_post("core_iq_post.py", tmp_path)
    assert code != 0 and not figures
    (tmp_path / "core_iq_out.txt").write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    code, figures = run_post("core_iq_post.py", tmp_path)
    assert code != 0 and not figures


def test_clock_sweep_post_known_errors_in_both_signs(tmp_path):
    t = np.arange(0, 300.01e-9, 50e-12)
    # Q 0.4 dB above I and 84 deg behind (phase error -6), then 0.4 dB below and 96 deg behind
    for g_db, lag in ((0.4, 84.0), (-0.4, 96.0)):
        write(tmp_path / "clock_sweep_out.txt", t, tone(t, 0.1, 0), tone(t, 0.1 * 10 ** (g_db / 20), -lag))
        code, figures = run_post("clock_sweep_post.py", tmp_path)
        assert code == 0
        assert figures["iq_phase_err_deg"] == pytest.approx(lag - 90.0, abs=0.02)
        assert figures["iq_gain_db"] == pytest.approx(g_db, abs=0.001)
        assert figures["ssb_db"] == pytest.approx(m.ssb_db(10 ** (g_db / 20), lag), abs=0.01)


def test_clock_sweep_post_fails_on_missing_or_garbled_record(tmp_path):
    code, figures = run_post("clock_sweep_post.py", tmp_path)
    assert code != 0 and not figures
    (tmp_path / "clock_sweep_out.txt").write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    code, figures = run_post("clock_sweep_post.py", tmp_path)
    assert code != 0 and not figures
    # a record that stops before the window's end
    t = np.arange(0, 200e-9, 50e-12)
    write(tmp_path / "clock_sweep_out.txt", t, tone(t, 0.1, 0), tone(t, 0.1, -90))
    code, figures = run_post("clock_sweep_post.py", tmp_path)
    assert code != 0 and not figures


def pin_record(tmp_path, p_dbm, gain_i, gain_q, p_deck=None):
    t = np.arange(0, 300.01e-9, 50e-12)
    v_emf = m.emf_for_dbm(p_dbm)
    level = np.full_like(t, p_dbm if p_deck is None else p_deck)
    write(tmp_path / "pin_sweep_out.txt", t, tone(t, v_emf / 2 * 10 ** (gain_i / 20), 0),
          tone(t, v_emf / 2 * 10 ** (gain_q / 20), -90), np.full_like(t, v_emf), level)


def test_pin_sweep_post_known_gain_and_level(tmp_path):
    pin_record(tmp_path, -17.5, 23.0, 22.4)
    code, figures = run_post("pin_sweep_post.py", tmp_path)
    assert code == 0
    assert figures["pin_dbm"] == pytest.approx(-17.5, abs=0.001)
    assert figures["gain_high_db"] == pytest.approx(22.4, abs=0.01)   # Q, the weaker
    assert figures["gain_i_db"] == pytest.approx(23.0, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(22.4, abs=0.01)


def test_pin_sweep_post_fails_on_a_wrong_level_or_a_missing_record(tmp_path):
    code, figures = run_post("pin_sweep_post.py", tmp_path)
    assert code != 0 and not figures
    # the deck's pin_dbm and its EMF disagree (a factor of 2 in the EMF is 6 dB)
    pin_record(tmp_path, -20.0, 23.0, 23.0, p_deck=-26.0206)
    code, figures = run_post("pin_sweep_post.py", tmp_path)
    assert code != 0 and not figures
    # three traces, not four
    t = np.arange(0, 300.01e-9, 50e-12)
    write(tmp_path / "pin_sweep_out.txt", t, tone(t, 0.1, 0), tone(t, 0.1, -90), np.full_like(t, 0.1))
    code, figures = run_post("pin_sweep_post.py", tmp_path)
    assert code != 0 and not figures


def load_bench_module(name):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def deck_values(name):
    """The ssb deck's tone (.param frf) and its transient's stop time (s)."""
    text = (ROOT / "benches" / name).read_text()
    frf = next(float(line.split("=")[1]) for line in text.splitlines() if line.startswith(".param frf"))
    tran = next(line.split() for line in text.splitlines() if line.startswith("tran "))
    return frf, float(tran[2].rstrip("n")) * 1e-9


def test_ssb_plan_is_one_plan_in_the_deck_its_post_and_the_model_bench():
    # the deck's tone at f_LO + 5 MHz and its run to the window's end; the post reads that
    # tone over that window; the model bench reads the same chain run the same way, and its
    # conversion test sits at the same frequency
    from model import blockruns
    post = load_bench_module("ssb_post")
    model_bench = load_bench_module("model_bench")
    frf, t_stop = deck_values("ssb.sp")
    assert frf - blockruns.F_LO == pytest.approx(post.F_IF) == pytest.approx(blockruns.F_IF)
    assert post.WINDOW == pytest.approx(model_bench.WINDOW)
    assert post.WINDOW[1] == pytest.approx(t_stop)
    # 100 ns to settle, then a whole number of LO periods (132)
    assert post.WINDOW[0] == pytest.approx(100e-9)
    assert (post.WINDOW[1] - post.WINDOW[0]) * blockruns.F_LO == pytest.approx(132.0)
