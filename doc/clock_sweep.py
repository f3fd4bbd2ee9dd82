"""I/Q accuracy against the clock (make clock-sweep): doc/iq_vs_clock.png and its table.

Runs benches/clock_sweep.sp at tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V,
85 C), the drawn blocks extracted, no mismatch, through `signoff sim`, eight runs at a time:
the clock's duty over 45 to 55 % at 0.6 V pk-pk a side, and its swing over 0.3 to 1.0 V pk-pk
a side at 50 % (the 50 %, 0.6 V point is run once, in the duty sweep, and serves both). Each run is the chain bench's high range: a -40 dBm tone at
f_LO + 5 MHz, 100 ns settle, one 200 ns window. From each run it takes the post's
iq_phase_err_deg (iq_phase_deg - 90) and iq_gain_db (20 log10(A_Q / A_I)), with ssb_db,
gain_high_db and the deck's lo_swing_v, and checks the clock that the deck read back from
its sources against the one asked for.

Writes build/clock_sweep/iq_vs_clock.csv and doc/iq_vs_clock.png (generated files).
`python3 doc/clock_sweep.py --from-runs` remakes both from the last runs without simulating.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import records as logs  # noqa: E402
OUT = ROOT / "build" / "clock_sweep"
CORNERS = ["tt", "ss_cold", "ff_hot"]
DUTIES = [0.45, 0.475, 0.5, 0.525, 0.55]   # at CKPP_NOMINAL
SWINGS = [0.3, 0.45, 0.6, 0.8, 1.0]        # V pk-pk a side, at 50 %
DUTY_NOMINAL = 0.5
CKPP_NOMINAL = 0.6
STAMP = ("made by doc/clock_sweep.py: signoff sim of benches/clock_sweep.sp at tt, ss_cold and ff_hot, "
         "the drawn core and LO path extracted, no mismatch")


def sweeps():
    """The two signoff sim runs: (folder, --at argument)."""
    duty = ",".join(f"{d:g}" for d in DUTIES)
    swing = ",".join(f"{a:g}" for a in SWINGS if a != CKPP_NOMINAL)
    return [(OUT / "duty", f"duty={duty}"), (OUT / "ckpp", f"ckpp={swing}")]


def simulate():
    for folder, at in sweeps():
        logs.signoff_sim("clock_sweep", "--corner", ",".join(CORNERS), "--at", at, "-j", "8", "--out", str(folder))


def collect():
    """One record a run, keyed by (corner, duty, swing) of the clock asked for; the read-back
    clock must match it, and every corner must have every point."""
    records = {}
    for folder, _ in sweeps():
        runs = sorted((folder / "spec" / "clock_sweep").glob("*/post.log"))
        if not runs:
            raise SystemExit(f"no runs under {folder}: run without --from-runs first")
        for post in runs:
            values = {**logs.figures(post.parent / "run.log"), **logs.figures(post)}
            needed = ("ck_duty", "ck_pp_v", "lo_swing_v", "iq_phase_err_deg", "iq_gain_db", "ssb_db", "gain_high_db")
            missing = [name for name in needed if name not in values]
            if missing:
                raise SystemExit(f"{post.parent}: no {', '.join(missing)}")
            duty = min(DUTIES, key=lambda d: abs(d - values["ck_duty"]))
            ckpp = min(SWINGS, key=lambda a: abs(a - values["ck_pp_v"]))
            if abs(duty - values["ck_duty"]) > 0.002 or abs(ckpp - values["ck_pp_v"]) > 0.002:
                raise SystemExit(f"{post.parent}: the clock ran at {values['ck_duty']:.4f} duty and "
                                 f"{values['ck_pp_v']:.4f} V pk-pk, which no sweep point asks for")
            corner = next((c for c in CORNERS if post.parent.name.startswith(c + "_")), None)
            if corner is None:
                raise SystemExit(f"{post.parent}: not a run of {', '.join(CORNERS)}")
            records[(corner, duty, ckpp)] = values
    points = {(d, CKPP_NOMINAL) for d in DUTIES} | {(DUTY_NOMINAL, a) for a in SWINGS}
    wanted = {(c, *p) for c in CORNERS for p in points}
    if set(records) != wanted:
        raise SystemExit(f"runs found for {sorted(records)}, wanted {sorted(wanted)}")
    return records


def write_csv(records, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [("duty", (d, CKPP_NOMINAL)) for d in DUTIES] + [("swing", (DUTY_NOMINAL, a)) for a in SWINGS]
    with open(path, "w", newline="") as handle:
        handle.write(f"# {STAMP}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "sweep", "duty_pct", "ckpp_v", "iq_phase_err_deg", "iq_gain_db", "ssb_db",
                         "gain_high_db", "lo_swing_v"])
        for corner in CORNERS:
            for sweep, key in rows:
                v = records[(corner, *key)]
                writer.writerow([corner, sweep, f"{100 * key[0]:g}", f"{key[1]:g}", f"{v['iq_phase_err_deg']:.3f}",
                                 f"{v['iq_gain_db']:.4f}", f"{v['ssb_db']:.2f}", f"{v['gain_high_db']:.3f}",
                                 f"{v['lo_swing_v']:.4f}"])


def plot(records, path):
    """Top: I/Q phase error; bottom: I/Q gain error; left against duty, right against swing; a
    line a corner, one scale a row so that a flat curve reads flat."""
    fig, axes = plt.subplots(2, 2, figsize=(6.4, 4.6), dpi=100, sharex="col")
    sweeps = [([100 * d for d in DUTIES], [(d, CKPP_NOMINAL) for d in DUTIES], "clock duty (%), 0.6 V pk-pk a side"),
              (SWINGS, [(DUTY_NOMINAL, a) for a in SWINGS], "clock swing (V pk-pk a side), 50 %")]
    rows = [("iq_phase_err_deg", "I/Q phase error (deg)"), ("iq_gain_db", "I/Q gain, Q less I (dB)")]
    for r, (name, label) in enumerate(rows):
        values = [v[name] for v in records.values()]
        span = max(max(values) - min(values), 1e-3)
        for c, (x, keys, xlabel) in enumerate(sweeps):
            ax = axes[r][c]
            for k, corner in enumerate(CORNERS):
                ax.plot(x, [records[(corner, *key)][name] for key in keys], ["o-", "s--", "^-."][k],
                        color=f"C{k}", label=corner, ms=4)
            ax.axhline(0, color="0.7", lw=0.8)
            ax.set_ylim(min(values) - 0.1 * span, max(values) + 0.1 * span)
            ax.grid(alpha=0.3)
            ax.tick_params(labelsize=7)
            if c == 0:
                ax.set_ylabel(label, fontsize=8)
            if r == 1:
                ax.set_xlabel(xlabel, fontsize=8)
    axes[0][0].legend(fontsize=7)
    fig.suptitle("I/Q accuracy against the clock, duty corrector running: high range, "
                 "-40 dBm at f_LO + 5 MHz", fontsize=9)
    fig.text(0.01, 0.005, STAMP, fontsize=5.5)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def main():
    if "--from-runs" not in sys.argv[1:]:
        simulate()
    records = collect()
    write_csv(records, OUT / "iq_vs_clock.csv")
    plot(records, ROOT / "doc" / "iq_vs_clock.png")
    print((OUT / "iq_vs_clock.csv").read_text())


if __name__ == "__main__":
    main()
