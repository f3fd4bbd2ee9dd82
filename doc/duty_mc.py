"""Sideband suppression with the clock at 45 % and at 55 % duty, mismatch samples (make duty-mc).

Runs the ssb bench (benches/ssb.sp: the whole IP in one deck a sample, the drawn blocks
extracted, a -40 dBm tone at f_LO + 5 MHz, high range) through `signoff sim` at ss_cold
(1.62 V, -20 C, res/cap high) in 16 fixed-seed samples at each duty: the clock's duty set by
`--at duty=0.45,0.55` (benches/inc/clock.spice). Each sample is one draw of every device, the
duty corrector's own among them. Writes build/duty_mc/ssb.csv (a row a sample and duty:
sideband suppression, I/Q phase, I/Q gain) and prints, for each duty, the worst sample and
how many samples reach the specification's 28 dB. `--from-runs` remakes the table from the
last runs; `--samples N` runs another number (the record is 16).
"""

import csv
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import records  # noqa: E402

OUT = ROOT / "build" / "duty_mc"
CORNER = "ss_cold"
DUTIES = (0.45, 0.55)
LIMIT_DB = 28.0
KEYS = ("ssb_db", "iq_phase_deg", "iq_gain_db")
RUN = re.compile(r"^ss_cold_duty_([0-9.]+)_vdd_1\.62_sample_(\d+)$")


def simulate(samples, cores):
    duties = ",".join(f"{d:g}" for d in DUTIES)
    records.signoff_sim("ssb", "--corner", CORNER, "--samples", str(samples), "--at", f"duty={duties}",
                        "-j", str(cores), "--out", str(OUT / "runs"), row_may_miss=True)


def collect(runs):
    """{(duty, sample): {key: value}} from each sample's post.log under runs/spec/ssb; the runs
    without mismatch (no sample in the name) are left out. A sample without its figures, a
    duty that was not asked for, or a gap in the samples fails."""
    rows = {}
    for log in sorted(pathlib.Path(runs).glob("*_sample_*/post.log")):
        match = RUN.match(log.parent.name)
        if not match:
            raise SystemExit(f"{log.parent}: not a sample of {CORNER} at 1.62 V")
        duty = float(match.group(1))
        if duty not in DUTIES:
            raise SystemExit(f"{log.parent}: duty {duty} is not one of {DUTIES}")
        found = records.figures(log)
        missing = [k for k in KEYS if k not in found]
        if missing:
            raise SystemExit(f"{log.parent}: no {', '.join(missing)}")
        rows[(duty, int(match.group(2)))] = found
    if not rows:
        raise SystemExit("no sample ran: run without --from-runs first")
    for duty in DUTIES:
        samples = sorted(s for d, s in rows if d == duty)
        if samples != list(range(1, len(samples) + 1)) or not samples:
            raise SystemExit(f"duty {duty}: samples {samples[:5]}... are not 1 to N")
    return rows


def worst(rows, duty):
    """(sample, ssb_db) of the lowest sideband suppression at one duty."""
    at_duty = {s: v["ssb_db"] for (d, s), v in rows.items() if d == duty}
    if not at_duty:
        raise SystemExit(f"no sample at duty {duty}")
    sample = min(at_duty, key=at_duty.get)
    return sample, at_duty[sample]


def main():
    args = sys.argv[1:]
    samples = int(args[args.index("--samples") + 1]) if "--samples" in args else 16
    if "--from-runs" not in args:
        simulate(samples, 8)
    rows = collect(OUT / "runs" / "spec" / "ssb")
    with open(OUT / "ssb.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow([f"# made by doc/duty_mc.py: ssb at {CORNER}, 1.62 V, one row a sample and duty"])
        out.writerow(["duty", "sample", *KEYS])
        for duty, sample in sorted(rows):
            out.writerow([duty, sample, *(f"{rows[(duty, sample)][k]:.4f}" for k in KEYS)])
    for duty in DUTIES:
        values = [v["ssb_db"] for (d, _), v in rows.items() if d == duty]
        sample, low = worst(rows, duty)
        passed = sum(1 for v in values if v >= LIMIT_DB)
        print(f"duty {duty:.2f}: {passed} of {len(values)} samples at {LIMIT_DB:.0f} dB or more; "
              f"worst {low:.2f} dB (sample {sample})")


if __name__ == "__main__":
    main()
