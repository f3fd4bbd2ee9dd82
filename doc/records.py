"""What the record scripts of doc/ share: running `signoff sim` and reading its logs."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def signoff_sim(bench, *options, row_may_miss=False):
    """Run `signoff sim` of one bench from the project's root; a failed run stops the record.

    row_may_miss: a record of a spread (the IIP2 over 200 samples) may hold samples under a
    row's limit, which `signoff sim` reports with a non-zero exit; that alone is accepted,
    and the record's reader then checks that every run gave its figures. A run that gave
    no value, or a command that exited with an error, still stops the record."""
    command = ["signoff", "sim", "signoff/ponquadmixer.toml", bench, *options]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-3000:])
    if done.returncode != 0:
        only_missed = ("missed" in done.stdout and "not measured" not in done.stdout
                       and "exited with" not in done.stdout)
        if not (row_may_miss and only_missed):
            raise SystemExit(f"{bench} failed:\n{done.stdout[-4000:]}\n{done.stderr[-2000:]}")


def figures(path):
    """'name = number' lines of a log, as a dict (the last value of each name)."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
