"""Post of the p1db bench: the gain at each of the three levels, and P1dB.

Reads p1db_out.txt (t, I, t, Q, t, EMF: the differential outputs and the source's peak
differential EMF) from $SIGNOFF_DIR. Each window's level is the available power of the EMF
that ran in it (one of -40, -20, -16 and -12 dBm, steady over the window; the deck places the
third level by the second's gain). Prints p1db_dbm, the lower of the I and Q outputs'
compression points, interpolated between the levels around it, and the weaker output's gain
at each level that ran.
When the third level is -20 dBm (the deck saw an output 1 dB down at -16 dBm), an output that
is not 1 dB down at -16 dBm has its point above -16 dBm, above the other's: the lower is the
other's.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pqm import measure as m  # noqa: E402

F_IF = 5e6
LEVELS_DBM = (-40, -20, -16, -12)       # the levels that the deck may run
WINDOWS = [(100e-9, 300e-9), (350e-9, 550e-9), (600e-9, 800e-9)]
LEVEL_TOL_DB = 0.01


def window_level(t, emf, t0, t1):
    """The level (dBm) of the EMF over [t0, t1): steady, and one of LEVELS_DBM."""
    inside = (t >= t0) & (t < t1)
    if not np.any(inside):
        raise m.MeasureError(f"no EMF record in the window {t0:.4g} to {t1:.4g} s")
    v = emf[inside]
    if not (np.min(v) > 0) or np.ptp(v) > 1e-4 * np.max(v):
        raise m.MeasureError(f"the EMF is not one positive level over {t0:.4g} to {t1:.4g} s")
    p = m.pin_dbm(float(np.median(v)))
    level = min(LEVELS_DBM, key=lambda x: abs(x - p))
    if abs(level - p) > LEVEL_TOL_DB:
        raise m.MeasureError(f"the EMF over {t0:.4g} to {t1:.4g} s is {p:.3f} dBm, not a level of the plan")
    return level


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    t, (vi, vq, emf) = m.read_wrdata(os.path.join(folder, "p1db_out.txt"), 3)
    levels = [window_level(t, emf, t0, t1) for t0, t1 in WINDOWS]
    if levels[:2] != [-40, -16] or levels[2] not in (-20, -12):
        raise m.MeasureError(f"the levels that ran, {levels} dBm, are not the plan's")
    gains = {"i": {}, "q": {}}
    for level, (t0, t1) in zip(levels, WINDOWS):
        v_emf = m.emf_for_dbm(level)
        for name, y in (("i", vi), ("q", vq)):
            amplitude, _, _ = m.tone_fit(t, y, F_IF, t0, t1)
            gains[name][level] = m.gain_db(amplitude, v_emf)
    order = sorted(levels)
    points = []
    for name in ("i", "q"):
        try:
            points.append(m.p1db(order, [gains[name][level] for level in order]))
        except m.MeasureError:
            # under the -20 dBm plan an output not 1 dB down by -16 dBm is the higher one
            if levels[2] != -20:
                raise
    if not points:
        raise m.MeasureError("neither output is 1 dB down at the levels that ran")
    print(f"p1db_dbm = {m.weakest(points)[1]:.4f}")
    for level in order:
        print(f"gain_at_{abs(level)}dbm_db = {min(gains['i'][level], gains['q'][level]):.4f}")


if __name__ == "__main__":
    m.run_post("p1db_post", main)
