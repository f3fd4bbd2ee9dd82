"""IIP2 over 200 mismatch samples at one cold corner, from the model (make iip2-mc).

Runs the iip2 bench (benches/iip2_bench.py: the model fed by the block runs of each sample,
one deck of every block a sample, the drawn core extracted) through `signoff sim` at
`--corner` (ss_cold by default, or sf_cold; 1.62 V, -20 C, res/cap high) in 200 fixed-seed
samples, the row's first 30 among them. Each sample's figure is the lowest over I, Q and
both ranges, the IF amplifiers' own product included. Writes build/iip2_mc/CORNER/iip2.csv
(a row a sample: the lowest and the four values), doc/iip2_hist_CORNER.png (generated) and
prints the yield against the 40 dBm limit and the worst sample. `--from-runs` remakes the
table and the plot from the last runs; `--samples N` runs another number (the record is
200).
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
OUT_ROOT = ROOT / "build" / "iip2_mc"
CORNERS = ("ss_cold", "sf_cold")
LIMIT_DBM = 40.0
KEYS = ("iip2_dbm", "iip2_i_high_dbm", "iip2_q_high_dbm", "iip2_i_low_dbm", "iip2_q_low_dbm")
SAMPLE = re.compile(r"_sample_(\d+)$")


def simulate(corner, out, samples, cores):
    records.signoff_sim("iip2", "--corner", corner, "--samples", str(samples), "-j", str(cores),
                        "--out", str(out / "runs"), row_may_miss=True)


def collect(corner, out):
    """{sample: {key: value}} from each sample's command.log; a sample without a figure fails."""
    rows = {}
    for log in sorted((out / "runs" / "spec" / "iip2").glob(f"{corner}*/command.log")):
        match = SAMPLE.search(log.parent.name)
        if not match:
            raise SystemExit(f"{log.parent}: not a sample's folder")
        found = records.figures(log)
        missing = [k for k in KEYS if k not in found]
        if missing:
            raise SystemExit(f"{log.parent}: no {', '.join(missing)}")
        rows[int(match.group(1))] = found
    if not rows:
        raise SystemExit("no sample ran: run without --from-runs first")
    if sorted(rows) != list(range(1, len(rows) + 1)):
        raise SystemExit(f"samples missing: found {sorted(rows)[:5]}... of {len(rows)}")
    return rows


def main():
    args = sys.argv[1:]
    samples = int(args[args.index("--samples") + 1]) if "--samples" in args else 200
    corner = args[args.index("--corner") + 1] if "--corner" in args else "ss_cold"
    if corner not in CORNERS:
        raise SystemExit(f"--corner {corner}: the record runs at one of {', '.join(CORNERS)}")
    out_dir = OUT_ROOT / corner
    if "--from-runs" not in args:
        simulate(corner, out_dir, samples, 8)
    rows = collect(corner, out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with open(out_dir / "iip2.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow([f"# made by doc/iip2_mc.py: the model's IIP2 (dBm) at {corner}, one row a sample"])
        out.writerow(["sample", *KEYS])
        for sample in sorted(rows):
            out.writerow([sample, *(f"{rows[sample][k]:.2f}" for k in KEYS)])
    lowest = np.array([rows[s]["iip2_dbm"] for s in sorted(rows)])
    worst = min(rows, key=lambda s: rows[s]["iip2_dbm"])
    passed = int(np.sum(lowest >= LIMIT_DBM))
    print(f"samples = {lowest.size}")
    print(f"yield_pct = {100.0 * passed / lowest.size:.1f}")
    print(f"worst_dbm = {lowest.min():.2f} (sample {worst})")
    print(f"median_dbm = {np.median(lowest):.2f}")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.hist(lowest, bins=np.arange(np.floor(lowest.min()) - 1, np.ceil(lowest.max()) + 2, 1.0),
            color="tab:blue", edgecolor="white")
    ax.axvline(LIMIT_DBM, color="tab:red", linestyle="--", label=f"limit {LIMIT_DBM:.0f} dBm")
    ax.set_xlabel("IIP2, lowest of I, Q and both ranges (dBm)")
    ax.set_ylabel("samples")
    ax.set_title(f"IIP2 over {lowest.size} mismatch samples, {corner}, 1.62 V (model)\n"
                 f"worst {lowest.min():.1f} dBm, {passed} of {lowest.size} at 40 dBm or more", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / f"iip2_hist_{corner}.png")


if __name__ == "__main__":
    main()
