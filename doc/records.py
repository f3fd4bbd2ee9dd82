"""What the record scripts of doc/ share: running `signoff sim` and reading its logs."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def signoff_sim(bench, *options):
    """Run `signoff sim` of one bench from the project's root; a failed run stops the record."""
    command = ["signoff", "sim", "signoff/ponquadmixer.toml", bench, *options]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-3000:])
    if done.returncode != 0:
        raise SystemExit(f"{bench} failed:\n{done.stdout[-4000:]}\n{done.stderr[-2000:]}")


def figures(path):
    """'name = number' lines of a log, as a dict (the last value of each name)."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
