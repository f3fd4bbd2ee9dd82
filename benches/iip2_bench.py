"""iip2: input IP2 from mismatch, from the model fed by block runs of one sample.

A command bench (signoff runs it once for each corner and sample, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR). model/blockruns.py makes the sample's three block runs
from one deck of every block (every device its own draw), the third giving each IF
amplifier's own second-order product (k_if) at the row's test level, two tones of -35 dBm;
model/pqm_model.py turns them into IIP2. Prints iip2_dbm, the lowest of the I and Q outputs
in both gain ranges with the IF amplifiers' product (the range switches' and the feedback
resistors' mismatch are in the low range's transfers), and beside it each output's and
range's figure with that product (iip2_<out>_<range>_dbm) and without it
(iip2_fe_<out>_<range>_dbm, the front end's alone), and |k_if| (1/V). Exits non-zero when a
run or a fit fails.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import blockruns, pqm_model  # noqa: E402


def main():
    header, netlist, folder = blockruns.signoff_env()
    params = blockruns.run_sample(folder, header, netlist)
    fig = pqm_model.figures(params)
    for rng in ("high", "low"):
        for out in ("i", "q"):
            print(f"iip2_{out}_{rng}_dbm = {fig[f'iip2_{out}_{rng}_dbm']:.2f}")
            print(f"iip2_fe_{out}_{rng}_dbm = {fig[f'iip2_fe_{out}_{rng}_dbm']:.2f}")
            print(f"k_if_{out}_{rng}_per_v = {fig[f'k_if_{out}_{rng}_per_v']:.4g}")
    print(f"iip2_gain_high_db = {fig['gain_high_db']:.3f}")
    print(f"iip2_dbm = {fig['iip2_dbm']:.2f}")


if __name__ == "__main__":
    blockruns.run_command("iip2", main)
