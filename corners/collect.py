#!/usr/bin/env python3
"""Collect the crossed corners' figures into one table (make crossed).

Reads the runs that `signoff sim corners/crossed.toml ...` left under build/signoff/crossed.*
(each run folder: spec/BENCH/CORNER/run.log, and post.log where the bench has a post),
takes the 'name = number' lines that the decks and posts print, and writes one markdown
table: a line a crossing, a column a key figure. A run that printed no figure shows
'void' (ngspice error, a failed meas, a post that refused: the bench's own check). signoff's
own verdicts on the configuration's rows (spec/table.md of each run folder) follow it.

Usage: python3 corners/collect.py [OUT.md]   (default build/crossed/figures.md, and stdout)
"""
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff")
# corner order as in corners/crossed.toml
CORNERS = ["ss_c198_h", "ss_c162_l", "ss_h162_l", "ff_h162_l", "ff_h162_h", "ff_c162_l",
           "ff_c198_l", "ff_c162_h", "fs_h162_h", "fs_h162_l", "fs_c162_h", "fs_c162_l"]
# (bench, figure, column heading, format)
COLUMNS = [
    ("chain", "gain_high_db", "gain_high dB", "{:.2f}"),
    ("chain", "gain_step_db", "step dB", "{:.2f}"),
    ("chain", "iq_phase_deg", "iq_phase deg", "{:.2f}"),
    ("chain", "ssb_db", "ssb dB", "{:.1f}"),
    ("chain", "steer_pct", "steer %", "{:.1f}"),
    ("chain", "lo_swing_v", "LO chain V", "{:.3f}"),
    ("chain", "headroom_gm_mv", "hr Gm mV", "{:.0f}"),
    ("chain", "vds_sw_min_mv", "Vds sw mV", "{:.0f}"),
    ("chain", "headroom_if_mv", "hr IF mV", "{:.0f}"),
    ("chain", "s11_db", "S11 dB", "{:.1f}"),
    ("lo_div2", "lo_swing_v", "LO blk V", "{:.3f}"),
    ("lo_div2", "lo_vhigh_v", "LO high V", "{:.3f}"),
    ("lo_div2", "lo_quad_err_deg", "LO quad deg", "{:.3f}"),
    ("lo_div2", "lo_freq_mhz", "f_LO MHz", "{:.0f}"),
    ("ifamp", "step_db", "IF step dB", "{:.2f}"),
    ("ifamp", "headroom_if_mv", "IF hr mV", "{:.0f}"),
    ("ifamp", "vocm_v", "IF vocm V", "{:.3f}"),
    ("ifamp", "startup_ok", "IF start", "{:.0f}"),
    ("stab", "pm_dm_deg", "PM dm deg", "{:.1f}"),
    ("stab", "pm_cm_deg", "PM cm deg", "{:.1f}"),
    ("startup", "settle_us", "settle us", "{:.2f}"),
    ("startup", "ib_ua", "IB_IF uA", "{:.1f}"),
    ("gmbias", "igm_ma", "I_Gm mA", "{:.2f}"),
    ("pole", "pole_mhz", "pole MHz", "{:.1f}"),
    ("pole", "bw_mhz", "BW MHz", "{:.1f}"),
    ("supply", "idd_ma", "IDD mA", "{:.2f}"),
]
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    """The 'name = number' lines of one run (deck, then post), as a dict."""
    found = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = LINE.match(line)
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return found


def collect():
    """{(bench, corner): figures} from every crossed run folder (the newest wins)."""
    runs = {}
    folders = sorted(glob.glob(os.path.join(RUNS, "crossed*", "spec", "*", "*")),
                     key=os.path.getmtime)
    for folder in folders:
        if not os.path.isdir(folder):
            continue
        corner = os.path.basename(folder)
        bench = os.path.basename(os.path.dirname(folder))
        runs[(bench, corner)] = figures(folder)
    return runs


def table(runs):
    head = ["crossing"] + [c[2] for c in COLUMNS]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner in CORNERS:
        cells = [corner]
        for bench, name, _, fmt in COLUMNS:
            if (bench, corner) not in runs:
                cells.append("not run")
            elif name not in runs[(bench, corner)]:
                cells.append("void")
            else:
                cells.append(fmt.format(runs[(bench, corner)][name]))
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def verdicts():
    out = []
    for path in sorted(glob.glob(os.path.join(RUNS, "crossed*", "spec", "table.md"))):
        out.append(f"From {os.path.relpath(path, ROOT)} (signoff's verdicts on the rows):\n")
        with open(path) as handle:
            out.append(handle.read().strip() + "\n")
    return "\n".join(out)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "crossed", "figures.md")
    text = ("# Crossed corners: figures (corners/crossed.toml)\n\n" + table(collect()) + "\n\n"
            + verdicts())
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    print(text)


if __name__ == "__main__":
    main()
