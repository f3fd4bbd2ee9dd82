"""Post of the pin_sweep bench: the high-range gain at the one input level of the run.

Reads pin_sweep_out.txt (t, I, t, Q, t, EMF, t, P: the differential outputs, the source's
peak differential EMF and the deck's pin_dbm, both as DC traces) from $SIGNOFF_DIR. The
EMF's available power must agree with pin_dbm within 0.01 dB (the deck's conversion, checked).
Prints pin_dbm (the available power of the EMF that ran), gain_high_db (the weaker of I and Q, as the chain bench), gain_i_db and
gain_q_db. The 1 dB point needs several runs: doc/pin_sweep.py finds it from these figures.
Any failure to measure exits non-zero and prints no figure.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pqm import measure as m  # noqa: E402

F_IF = 5e6          # 885 MHz tone less the 880 MHz LO
WINDOW = (100e-9, 300e-9)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    t, (vi, vq, emf, level) = m.read_wrdata(os.path.join(folder, "pin_sweep_out.txt"), 4)
    v_emf = float(np.median(emf))
    if not (v_emf > 0) or np.ptp(emf) > 1e-6 * v_emf:
        raise m.MeasureError(f"the EMF trace is not one positive level ({np.min(emf):.4g} to {np.max(emf):.4g} V)")
    p_in = m.pin_dbm(v_emf)
    if np.ptp(level) > 1e-6 or abs(p_in - float(np.median(level))) > 0.01:
        raise m.MeasureError(f"the EMF's {p_in:.3f} dBm is not the deck's pin_dbm of {np.median(level):.3f}")
    a_i, _, _ = m.tone_fit(t, vi, F_IF, *WINDOW)
    a_q, _, _ = m.tone_fit(t, vq, F_IF, *WINDOW)
    gains = [m.gain_db(a_i, v_emf), m.gain_db(a_q, v_emf)]
    print(f"pin_dbm = {p_in:.4f}")
    print(f"gain_high_db = {m.weakest(gains)[1]:.4f}")
    print(f"gain_i_db = {gains[0]:.4f}")
    print(f"gain_q_db = {gains[1]:.4f}")


if __name__ == "__main__":
    m.run_post("pin_sweep_post", main)
