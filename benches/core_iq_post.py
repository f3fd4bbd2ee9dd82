"""Post of the core_iq bench: the I/Q balance of the switching core alone.

Reads core_iq_out.txt (t, I, t, Q: the differential outputs on a uniform grid) from
$SIGNOFF_DIR and prints iq_gain_err_db (the magnitude of the Q less I gain, dB),
iq_phase_err_deg (the magnitude of phase(I) - phase(Q) - 90, deg) and ssb_db (from both,
as the chain bench). Any failure to measure exits non-zero.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pqm import measure as m  # noqa: E402

F_IF = 5e6                   # 885 MHz signal less the 880 MHz LO
WINDOW = (100e-9, 300e-9)    # one IF period after 100 ns of settling


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    t, (vi, vq) = m.read_wrdata(os.path.join(folder, "core_iq_out.txt"), 2)
    a_i, a_q, phase = m.iq(t, vi, vq, F_IF, *WINDOW)
    print(f"iq_gain_err_db = {abs(20 * math.log10(a_q / a_i)):.5f}")
    print(f"iq_phase_err_deg = {abs(phase - 90.0):.4f}")
    print(f"ssb_db = {m.ssb_db(a_q / a_i, phase):.3f}")


if __name__ == "__main__":
    m.run_post("core_iq_post", main)
