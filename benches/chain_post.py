"""Post of the chain bench: gains in both ranges, the range step, I/Q phase and SSB.

Reads chain_out.txt (wrdata of t, I, t, Q: the differential outputs on a uniform grid) from
$SIGNOFF_DIR and prints 'name = number' lines. Any failure to measure exits non-zero.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pqm import measure as m  # noqa: E402

F_IF = 5e6          # 885 MHz tone less the 880 MHz LO
V_EMF = 0.0126491   # -40 dBm available from 200 ohm, as in the deck
HIGH = (60e-9, 210e-9)    # after the deck's 60 ns settle from the operating point
LOW = (270e-9, 420e-9)    # HG falls at 210 ns; 60 ns settle


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    t, (vi, vq) = m.read_wrdata(os.path.join(folder, "chain_out.txt"), 2)
    ai_h, aq_h, phase_h = m.iq(t, vi, vq, F_IF, *HIGH)
    ai_l, aq_l, _ = m.iq(t, vi, vq, F_IF, *LOW)
    high = [m.gain_db(ai_h, V_EMF), m.gain_db(aq_h, V_EMF)]
    low = [m.gain_db(ai_l, V_EMF), m.gain_db(aq_l, V_EMF)]
    steps = [h - l for h, l in zip(high, low)]
    # the step farthest from its 16 dB target is the worse one
    _, step = m.farthest(steps, 16.0)
    print(f"gain_high_db = {m.weakest(high)[1]:.4f}")
    print(f"gain_low_db = {m.weakest(low)[1]:.4f}")
    print(f"gain_step_db = {step:.4f}")
    print(f"iq_phase_deg = {phase_h:.4f}")
    print(f"ssb_db = {m.ssb_db(aq_h / ai_h, phase_h):.4f}")
    print(f"gain_i_high_db = {high[0]:.4f}")
    print(f"gain_q_high_db = {high[1]:.4f}")


if __name__ == "__main__":
    m.run_post("chain_post", main)
