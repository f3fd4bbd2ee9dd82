"""Makes the README's plots from one run of benches/bixer_plot.sp at tt (make plots).

doc/bixer_currents.png: the four switch currents of the Gm's P side over the last two LO
periods, with the LO lines (the Bixer at work: a quad carries almost nothing at its own
crossing). doc/iq_outputs.png: the I and Q differential outputs over one 5 MHz period.
The figures are schematic simulations (signoff sim, tt); the PNGs are generated files.
"""

import os
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pqm import measure as m  # noqa: E402

OUT = ROOT / "build" / "plots"


def run():
    command = ["signoff", "sim", "signoff/ponquadmixer.toml", "bixer_plot", "--corner", "tt", "--schematic", "-j", "1", "--out", str(OUT)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout)
    if done.returncode != 0:
        raise SystemExit(f"bixer_plot failed:\n{done.stdout}\n{done.stderr}")
    return OUT / "spec" / "bixer_plot" / "tt" / "bixer_all.txt"


def main():
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else run()
    t, (ii1, ii2, iq1, iq2, loi, loq, vi, vq) = m.read_wrdata(path, 8)
    stamp = "schematic, tt, signoff sim of benches/bixer_plot.sp"
    keep = t >= t[-1] - 2.3e-9
    ts = (t[keep] - t[keep][0]) * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    for y, label in ((ii1, "I quad, to IP"), (ii2, "I quad, to IN"), (iq1, "Q quad, to QP"), (iq2, "Q quad, to QN")):
        top.plot(ts, y[keep] * 1e3, label=label)
    top.set_ylabel("switch current (mA)")
    top.legend(fontsize=7, ncol=2)
    top.set_title("Bixer: the four branch currents of the Gm's P side", fontsize=9)
    bottom.plot(ts, loi[keep], label="LOI (diff.)")
    bottom.plot(ts, loq[keep], label="LOQ (diff.)")
    bottom.set_ylabel("LO (V)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    fig.text(0.01, 0.005, stamp, fontsize=6)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "bixer_currents.png")
    plt.close(fig)
    window = (t >= 100e-9) & (t <= 300e-9)
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(t[window] * 1e9, vi[window] * 1e3, label="I out (diff.)")
    ax.plot(t[window] * 1e9, vq[window] * 1e3, label="Q out (diff.)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("mV")
    ax.set_title("I and Q outputs, -40 dBm at f_LO + 5 MHz, high range", fontsize=9)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.005, stamp, fontsize=6)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "iq_outputs.png")
    plt.close(fig)


if __name__ == "__main__":
    main()
