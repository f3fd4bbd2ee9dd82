"""The model's conversion gain against baseband frequency (make bb-gain): doc/bb_gain.png.

Runs the model_bb bench (benches/model_bb.py: the model's block runs with the transfer of the
load network swept over 0.1 to 100 MHz) through `signoff sim` at tt, ss_cold and ff_hot, and
plots the I output's gain in both ranges. Writes build/bb_gain/bb_gain_CORNER.csv (copied
from each run) and doc/bb_gain.png (generated). `--from-runs` replots the last runs.
"""

import csv
import pathlib
import shutil
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import records  # noqa: E402
OUT = ROOT / "build" / "bb_gain"
CORNERS = ("tt", "ss_cold", "ff_hot")


def simulate():
    records.signoff_sim("model_bb", "--corner", ",".join(CORNERS), "-j", "3", "--out", str(OUT / "runs"))
    for corner in CORNERS:
        source = OUT / "runs" / "spec" / "model_bb" / corner / "bb_gain.csv"
        if not source.exists():
            raise SystemExit(f"no {source}")
        shutil.copy(source, OUT / f"bb_gain_{corner}.csv")


def read(corner):
    rows = [r for r in csv.reader(open(OUT / f"bb_gain_{corner}.csv")) if r and not r[0].startswith("#")]
    if rows[0] != ["f_hz", "gain_high_db", "gain_low_db"] or len(rows) < 10:
        raise SystemExit(f"bb_gain_{corner}.csv: not a gain table")
    data = [[float(x) for x in r] for r in rows[1:]]
    return [d[0] for d in data], [d[1] for d in data], [d[2] for d in data]


def main():
    if "--from-runs" not in sys.argv[1:]:
        simulate()
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for corner in CORNERS:
        f, high, low = read(corner)
        ax.semilogx([x / 1e6 for x in f], high, "tab:blue", linestyle=styles[corner], label=f"high, {corner}")
        ax.semilogx([x / 1e6 for x in f], low, "tab:orange", linestyle=styles[corner], label=f"low, {corner}")
    ax.set_xlabel("baseband frequency (MHz)")
    ax.set_ylabel("conversion gain, I (dB)")
    ax.set_title("Gain against baseband frequency (model, block runs; no mismatch)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "bb_gain.png")


if __name__ == "__main__":
    main()
