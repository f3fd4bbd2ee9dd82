"""iip2: input IP2 from mismatch, from the model fed by block runs of one sample.

A command bench (signoff runs it once for each corner and sample, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR). model/blockruns.py makes the sample's two block runs
from one deck of every block (design-review S3: every device its own draw); model/pqm_model.py
turns them into IIP2. Prints iip2_dbm, the lowest of the I and Q outputs in both gain
ranges (S2: the range switches' and the feedback resistors' mismatch are in the low range's
transfers), and the four values beside it. Exits non-zero when a run or a fit fails.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import blockruns, pqm_model  # noqa: E402


def main():
    header, netlist, folder = blockruns.signoff_env()
    params = blockruns.run_sample(folder, header, netlist)
    fig = pqm_model.figures(params)
    for key in ("iip2_i_high_dbm", "iip2_q_high_dbm", "iip2_i_low_dbm", "iip2_q_low_dbm"):
        print(f"{key} = {fig[key]:.2f}")
    print(f"iip2_gain_high_db = {fig['gain_high_db']:.3f}")
    print(f"iip2_dbm = {fig['iip2_dbm']:.2f}")


if __name__ == "__main__":
    blockruns.run_command("iip2", main)
