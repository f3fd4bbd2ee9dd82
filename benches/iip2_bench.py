"""iip2: input IP2 from mismatch, from the model fed by block runs of one sample.

A command bench (signoff runs it once for each corner and sample, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR). model/blockruns.py makes the sample's four block runs
from one deck of every block (every device its own draw): the averaged run (M, H, the Gm's
sweep), the front end's two-tone run at the row's test level (two tones of -35 dBm at
f_LO + 7.5 and 12.5 MHz: each output's tones and the front end's own difference product)
and the IF amplifiers' run (each IF amplifier's own product, k_if, driven by those tones);
the switching run's tests are not needed here. model/pqm_model.py turns them into IIP2. Prints iip2_dbm, the lowest of the I and Q outputs in both gain ranges
(the range switches' and the feedback resistors' mismatch are in the low range's
transfers), and beside it each output's and range's figure (iip2_<out>_<range>_dbm), the
front end's alone (iip2_fe_<out>_<range>_dbm), |k_fe| and |k_if| (1/V), and the high range's
gain at the two tones (the weaker of I and Q, from half the EMF: iip2_gain_high_db). Exits
non-zero when a run or a fit fails.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import blockruns, pqm_model  # noqa: E402


def main():
    header, netlist, folder = blockruns.signoff_env()
    params = blockruns.run_sample(folder, header, netlist, tests=[], p_tone_dbm=blockruns.P_TONE_DBM)
    fig = pqm_model.figures(params)
    for rng in ("high", "low"):
        for out in ("i", "q"):
            print(f"iip2_{out}_{rng}_dbm = {fig[f'iip2_{out}_{rng}_dbm']:.2f}")
            print(f"iip2_fe_{out}_{rng}_dbm = {fig[f'iip2_fe_{out}_{rng}_dbm']:.2f}")
            print(f"k_fe_{out}_{rng}_per_v = {fig[f'k_fe_{out}_{rng}_per_v']:.4g}")
            print(f"k_if_{out}_{rng}_per_v = {fig[f'k_if_{out}_{rng}_per_v']:.4g}")
    fe = params["im2"]["fe"]
    half_emf = pqm_model.vgs_amplitude_v(blockruns.P_TONE_DBM, 1.0)
    gains = [20 * math.log10(math.sqrt(abs(fe["y_a"]["high"][n]) * abs(fe["y_b"]["high"][n])) / half_emf)
             for n in range(2)]
    print(f"iip2_gain_high_db = {min(gains):.3f}")
    print(f"iip2_dbm = {fig['iip2_dbm']:.2f}")


if __name__ == "__main__":
    blockruns.run_command("iip2", main)
