"""Gain against input power, with the 1 dB point (make pin-sweep): doc/gain_vs_pin.png.

Runs benches/pin_sweep.sp at tt (1.8 V, 27 C, the drawn core extracted, no mismatch) through
`signoff sim`, two runs at a time, one run a level: the high-range gain of a tone at
f_LO + 5 MHz, 100 ns settle from the operating point, one 200 ns window, at eight levels of
available power from -40 to -10 dBm. The gain is the weaker of I and Q at each level (the
post's gain_high_db); the 1 dB point is the lower of I's and Q's, each where its gain
falls 1 dB below its own -40 dBm gain, interpolated linearly between levels (pqm.measure.p1db,
as benches/p1db_post.py), so it is no better than the levels' spacing near it (2.5 dB).

Writes build/pin_sweep/gain_vs_pin.csv (a row a level), build/pin_sweep/p1db.csv and
doc/gain_vs_pin.png (generated files). `python3 doc/pin_sweep.py --from-runs` remakes them
from the last runs without simulating.
"""

import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import records  # noqa: E402
sys.path.insert(0, str(ROOT))
from pqm import measure as m  # noqa: E402

OUT = ROOT / "build" / "pin_sweep"
LEVELS_DBM = [-40, -30, -25, -20, -17.5, -15, -12.5, -10]
STAMP = "made by doc/pin_sweep.py: signoff sim of benches/pin_sweep.sp, tt, 1.8 V, 27 C, extracted core"


def simulate():
    at = "pin_dbm=" + ",".join(f"{level:g}" for level in LEVELS_DBM)
    records.signoff_sim("pin_sweep", "--corner", "tt", "--at", at, "-j", "2", "--out", str(OUT / "runs"))


def collect():
    """Rows (pin_dbm, gain_high_db, gain_i_db, gain_q_db) in rising level, one a level asked for."""
    rows = {}
    for post in sorted((OUT / "runs" / "spec" / "pin_sweep").glob("*/post.log")):
        values = records.figures(post)
        missing = [name for name in ("pin_dbm", "gain_high_db", "gain_i_db", "gain_q_db") if name not in values]
        if missing:
            raise SystemExit(f"{post.parent}: no {', '.join(missing)}")
        level = min(LEVELS_DBM, key=lambda p: abs(p - values["pin_dbm"]))
        if abs(level - values["pin_dbm"]) > 0.01:
            raise SystemExit(f"{post.parent}: a run at {values['pin_dbm']} dBm, which no level asks for")
        rows[level] = (values["pin_dbm"], values["gain_high_db"], values["gain_i_db"], values["gain_q_db"])
    if sorted(rows) != sorted(LEVELS_DBM):
        raise SystemExit(f"runs found at {sorted(rows)} dBm, wanted {LEVELS_DBM}: run without --from-runs first")
    return [rows[level] for level in sorted(rows)]


def main():
    if "--from-runs" not in sys.argv[1:]:
        simulate()
    rows = collect()
    pin = [row[0] for row in rows]
    gain, gain_i, gain_q = ([row[k] for row in rows] for k in (1, 2, 3))
    p1db_i, p1db_q = m.p1db(pin, gain_i), m.p1db(pin, gain_q)
    worse, p1db = m.weakest([p1db_i, p1db_q])
    small = (gain_i, gain_q)[worse][0]
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "gain_vs_pin.csv", "w", newline="") as handle:
        handle.write(f"# {STAMP}\n")
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "gain_high_db", "gain_i_db", "gain_q_db", "drop_db"])
        for p, g, gi, gq in rows:
            writer.writerow([f"{p:g}", f"{g:.3f}", f"{gi:.3f}", f"{gq:.3f}", f"{g - gain[0]:.3f}"])
    with open(OUT / "p1db.csv", "w", newline="") as handle:
        handle.write(f"# {STAMP}\n")
        writer = csv.writer(handle)
        writer.writerow(["p1db_dbm", "p1db_i_dbm", "p1db_q_dbm", "gain_at_-40dbm_db", "output"])
        writer.writerow([f"{p1db:.2f}", f"{p1db_i:.2f}", f"{p1db_q:.2f}", f"{small:.3f}", "IQ"[worse]])

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(pin, gain, "o-", color="C0", label="gain, the weaker of I and Q")
    ax.axhline(small, color="0.6", lw=0.8, ls=":")
    ax.axhline(small - 1, color="C3", lw=0.8, ls="--", label=f"1 dB below the -40 dBm gain ({'IQ'[worse]})")
    ax.plot([p1db], [small - 1], "D", color="C3", ms=7)
    ax.axvline(p1db, color="C3", lw=0.8, ls="--")
    ax.annotate(f"P1dB {p1db:.1f} dBm", (p1db, small - 1), xytext=(-95, -40), textcoords="offset points",
                fontsize=8, color="C3", arrowprops={"arrowstyle": "->", "color": "C3", "lw": 0.8})
    ax.set_xlabel("input power, available (dBm)")
    ax.set_ylabel("conversion gain, high range (dB)")
    ax.set_title("Gain against input power: high range, tone at f_LO + 5 MHz", fontsize=9)
    ax.set_xticks(np.arange(-40, -9, 5))
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.text(0.01, 0.005, STAMP, fontsize=5.5)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(ROOT / "doc" / "gain_vs_pin.png")
    plt.close(fig)
    print((OUT / "gain_vs_pin.csv").read_text())
    print((OUT / "p1db.csv").read_text())


if __name__ == "__main__":
    main()
