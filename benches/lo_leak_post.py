"""Post of the lo_leak bench: LO power delivered to the 200 ohm source at the RF input.

Reads lo_leak_out.txt (t, V_diff, t, V_cm at the source's terminals) and lo_leak_checks.txt
(the LO's pk-pk on each line, the four IF output levels, the final supply, the Gm's tail
current) from $SIGNOFF_DIR.
Prints lo_leak_dbm (880 MHz, differential), lo2_leak_dbm (1.76 GHz, differential) and
lo_cm_dbm (880 MHz common mode, as the power it would put in 200 ohm). Exits non-zero,
printing no figure, when the LO is under 0.4 V pk-pk on any line, an IF output has not
reached its common mode or the Gm's tail carries under 3 mA: the leak of a dead LO or a
dead transconductor is no figure.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pqm import measure as m  # noqa: E402

F_LO = 880e6
WINDOW = (150e-9, 350e-9)   # 176 LO periods
LO_MIN_PP = 0.4
CM_TOLERANCE = 0.15
GM_TAIL_MIN_A = 3e-3        # the tail's 4.2 to 5.8 mA over the corners, far from a dead 0


def read_checks(path):
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if words:
                    found[words[0]] = [float(word) for word in words[1:]]
    except (OSError, ValueError) as error:
        raise m.MeasureError(f"can't read {path}: {error}") from None
    for key, count in (("lo_pp", 4), ("if_out", 4), ("vdd", 1), ("gm_tail", 1)):
        if len(found.get(key, [])) != count:
            raise m.MeasureError(f"{path}: no line '{key}' with {count} values")
    return found


def check_start(checks):
    """The LO runs on every line, both IF amplifiers reached their output common mode and the
    Gm's tail carries its current."""
    if min(checks["lo_pp"]) < LO_MIN_PP:
        raise m.MeasureError(f"the LO at the quad gates is {min(checks['lo_pp']):.3f} V pk-pk, under {LO_MIN_PP} V")
    target = checks["vdd"][0] / 2 + 0.1
    for level in checks["if_out"]:
        if abs(level - target) > CM_TOLERANCE:
            raise m.MeasureError(f"an IF output sits at {level:.3f} V, not within {CM_TOLERANCE} V of {target:.3f} V")
    if checks["gm_tail"][0] < GM_TAIL_MIN_A:
        raise m.MeasureError(f"the Gm's tail carries {1e3 * checks['gm_tail'][0]:.3f} mA, under {1e3 * GM_TAIL_MIN_A:g} mA")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    check_start(read_checks(os.path.join(folder, "lo_leak_checks.txt")))
    t, (vd, vc) = m.read_wrdata(os.path.join(folder, "lo_leak_out.txt"), 2)
    _, [(a1, _), (a2, _)] = m.tones_fit(t, vd, [F_LO, 2 * F_LO], *WINDOW)
    _, [(c1, _)] = m.tones_fit(t, vc, [F_LO], *WINDOW)
    print(f"lo_leak_dbm = {m.power_dbm(a1):.3f}")
    print(f"lo2_leak_dbm = {m.power_dbm(a2):.3f}")
    print(f"lo_cm_dbm = {m.power_dbm(c1):.3f}")


if __name__ == "__main__":
    m.run_post("lo_leak_post", main)
