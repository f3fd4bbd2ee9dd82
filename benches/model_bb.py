"""model_bb: the model's conversion gain against the baseband frequency, one corner.

A command bench for the record (make bb-gain; no row reads it). The block runs of
model/blockruns.py with the conversion test alone at f_LO + 5 MHz and the transfer M from a
differential current into the I mixer outputs swept over 0.1 to 100 MHz in both ranges:
gain(f) = 20 log10(|H| g1 |M_dm(f)| |J_dm|), with J_dm the core's differential short-circuit
output current per unit drain current, taken at 5 MHz and held over the band (the core is
wideband at baseband; the pole and the IF amplifier are in M). Writes bb_gain.csv in its
run folder; prints the gain at 1, 5 and 15 MHz and the -3 dB frequency in both ranges.
"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import blockruns, pqm_model  # noqa: E402


def main():
    header, netlist, folder = blockruns.signoff_env()
    params = blockruns.run_sample(folder, header, netlist,
                                  tests=[("conv", blockruns.F_LO + blockruns.F_IF, 20e-6)], m_sweep=True)
    j = params["t"][("conv", "j")]
    j_dm = abs(j[0] - j[1]) / 2
    lines = ["# made by benches/model_bb.py: the model's I gain (dB) against baseband frequency",
             "f_hz,gain_high_db,gain_low_db"]
    gains = {}
    for rng in blockruns.RANGES:
        f, m_dm = params["bb"][rng]
        gains[rng] = np.array([pqm_model.gain_db(params["h"], params["g1"], abs(m) * j_dm) for m in m_dm])
    f = params["bb"]["high"][0]
    for k in range(f.size):
        lines.append(f"{f[k]:.6g},{gains['high'][k]:.4f},{gains['low'][k]:.4f}")
    (pathlib.Path(folder) / "bb_gain.csv").write_text("\n".join(lines) + "\n")
    for rng in blockruns.RANGES:
        g = gains[rng]
        for f_mhz in (1, 5, 15):
            print(f"bb_{rng}_{f_mhz}mhz_db = {np.interp(math.log10(f_mhz * 1e6), np.log10(f), g):.3f}")
        low = g[0]
        below = np.nonzero(g < low - 3.0)[0]
        if below.size == 0:
            raise blockruns.BlockRunError(f"{rng} range: the gain never falls 3 dB below 0.1 MHz's")
        k = below[0]
        x = np.interp(low - 3.0, [g[k], g[k - 1]], [math.log10(f[k]), math.log10(f[k - 1])])
        print(f"bb_{rng}_f3db_mhz = {10 ** x / 1e6:.2f}")


if __name__ == "__main__":
    blockruns.run_command("model_bb", main)
