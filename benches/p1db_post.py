"""Post of the p1db bench: the gain at each of the four levels, and P1dB.

Reads p1db_out.txt (t, I, t, Q) from $SIGNOFF_DIR. Prints p1db_dbm, the lower of the I and Q
outputs' compression points, and the weaker output's gain at each level.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pqm import measure as m  # noqa: E402

F_IF = 5e6
LEVELS_DBM = [-40, -20, -16, -12]
WINDOWS = [(100e-9, 300e-9), (350e-9, 550e-9), (600e-9, 800e-9), (850e-9, 1050e-9)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    t, (vi, vq) = m.read_wrdata(os.path.join(folder, "p1db_out.txt"), 2)
    gains = {"i": [], "q": []}
    for level, (t0, t1) in zip(LEVELS_DBM, WINDOWS):
        v_emf = m.emf_for_dbm(level)
        for name, y in (("i", vi), ("q", vq)):
            amplitude, _, _ = m.tone_fit(t, y, F_IF, t0, t1)
            gains[name].append(m.gain_db(amplitude, v_emf))
    points = [m.p1db(LEVELS_DBM, gains[name]) for name in ("i", "q")]
    print(f"p1db_dbm = {m.weakest(points)[1]:.4f}")
    for level, gi, gq in zip(LEVELS_DBM, gains["i"], gains["q"]):
        print(f"gain_at_{abs(level)}dbm_db = {min(gi, gq):.4f}")


if __name__ == "__main__":
    m.run_post("p1db_post", main)
