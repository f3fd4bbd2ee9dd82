"""The noise bench's arithmetic (benches/noise_post.py) on toy blocks with a known answer.

tests/cases/noise_toy/ holds stand-in blocks written for this test (ideal transconductor,
ideal weight w = cos(phi) in the quad, noisy 200 ohm termination, noisy 250 ohm loads, a
1 kohm noise current weighted by w, an ideal IF amplifier). By hand, at 27 C, with the
source referred to 290 K: F = 1 + (termination + loads + weighted source) / source,
which the blocks make 1 + 2 T / 290 = 3.070, or 4.871 dB. The real deck benches/noise.sp
runs on them through signoff sim (ngspice), then the post; a damaged output must fail.
"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def toy_run(tmp_path_factory):
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("signoff and ngspice are needed for this test, and one is missing")
    out = tmp_path_factory.mktemp("noise_toy")
    done = subprocess.run(["signoff", "sim", "tests/cases/noise_toy/toy.toml", "noise", "--corner", "tt", "-j", "1",
                           "--out", str(out / "sim")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    return done, out / "sim" / "spec" / "noise" / "tt"


def post(folder, temp="27"):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temp}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")], cwd=ROOT, capture_output=True,
                          text=True, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            figures[key.strip()] = float(value)
    return done.returncode, figures


def test_toy_known_answer(toy_run):
    done, folder = toy_run
    assert done.returncode == 0, done.stdout + done.stderr
    code, figures = post(folder)
    assert code == 0
    assert figures["nf_dsb_db"] == pytest.approx(4.871, abs=0.05)


def test_damaged_output_fails(toy_run, tmp_path):
    _, folder = toy_run
    broken = tmp_path / "broken"
    shutil.copytree(folder, broken)
    victim = sorted(broken.glob("noise_ac_*.txt"))[0]
    victim.write_text(victim.read_text()[: len(victim.read_text()) // 2] + "\ngarbled line\n")
    code, figures = post(broken)
    assert code != 0 and "nf_dsb_db" not in figures
    missing = tmp_path / "missing"
    shutil.copytree(folder, missing)
    sorted(missing.glob("noise_bb_*.raw"))[0].unlink()
    code, figures = post(missing)
    assert code != 0 and "nf_dsb_db" not in figures
