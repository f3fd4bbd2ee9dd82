"""Post of the clock_sweep bench: the I/Q phase error and gain ratio of one high-range window.

Reads clock_sweep_out.txt (t, I, t, Q: the differential outputs on a uniform grid) from
$SIGNOFF_DIR and prints iq_phase_err_deg (iq_phase_deg less 90, as the chain bench defines
iq_phase_deg), iq_gain_db (Q less I, 20 log10(A_Q / A_I)), ssb_db and gain_high_db (the
weaker of I and Q). Any failure to measure exits non-zero and prints no figure.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pqm import measure as m  # noqa: E402

F_IF = 5e6          # 885 MHz tone less the 880 MHz LO
V_EMF = 0.0126491   # -40 dBm available from 200 ohm, as in the deck
WINDOW = (100e-9, 300e-9)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    t, (vi, vq) = m.read_wrdata(os.path.join(folder, "clock_sweep_out.txt"), 2)
    a_i, a_q, phase = m.iq(t, vi, vq, F_IF, *WINDOW)
    print(f"iq_phase_err_deg = {phase - 90.0:.4f}")
    print(f"iq_gain_db = {20 * math.log10(a_q / a_i):.5f}")
    print(f"ssb_db = {m.ssb_db(a_q / a_i, phase):.4f}")
    print(f"gain_high_db = {m.weakest([m.gain_db(a_i, V_EMF), m.gain_db(a_q, V_EMF)])[1]:.4f}")


if __name__ == "__main__":
    m.run_post("clock_sweep_post", main)
