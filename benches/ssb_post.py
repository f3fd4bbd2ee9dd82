"""Post of the ssb bench: sideband suppression from the I/Q gain ratio and phase of one window.

Reads ssb_out.txt (t, I, t, Q) from $SIGNOFF_DIR; prints ssb_db, iq_gain_db (Q less I),
iq_phase_deg, and the sample's high-range gain gain_high_db (the weaker of I and Q, as the
chain bench), whose spread over the samples shows the Gm current's (design-review F3).
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pqm import measure as m  # noqa: E402

F_IF = 5e6
V_EMF = 0.0126491   # -40 dBm available from 200 ohm, as in the deck
WINDOW = (100e-9, 250e-9)   # the deck's: 100 ns to settle, then 150 ns (3/4 of a 5 MHz period)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    t, (vi, vq) = m.read_wrdata(os.path.join(folder, "ssb_out.txt"), 2)
    a_i, a_q, phase = m.iq(t, vi, vq, F_IF, *WINDOW)
    print(f"ssb_db = {m.ssb_db(a_q / a_i, phase):.4f}")
    print(f"iq_gain_db = {20 * math.log10(a_q / a_i):.5f}")
    print(f"iq_phase_deg = {phase:.4f}")
    print(f"gain_high_db = {m.weakest([m.gain_db(a_i, V_EMF), m.gain_db(a_q, V_EMF)])[1]:.4f}")


if __name__ == "__main__":
    m.run_post("ssb_post", main)
