#!/usr/bin/env python3
"""startup post: settling of pqm_bias from a 1 us and a 100 us supply ramp.

Reads startup_fast.txt and startup_slow.txt from $SIGNOFF_DIR (written by benches/startup.sp:
the IB_IFI current, the supply current, the sum of the four output currents). For each ramp,
the settling time runs from the supply reaching 90% of its final value to the IB_IFI current
staying within 5% of its final value (pqm.measure.settle_time). The final current must lie
within 25% of the designed 25 uA, or the run fails with no figure (design-review R8: a dead
reference at leakage must never read as settled).

Prints: settle_us (the worse of the two), idd_bias_ua (the reference's own supply current,
final: supply current less the four output currents), ib_ua (final IB_IFI current).
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from pqm.measure import read_wrdata, run_post, settle_time  # noqa: E402

IB_DESIGN = 25e-6        # A, the IB_IFI output, tt
RAMPS = {"fast": 1e-6, "slow": 100e-6}   # supply ramp times in startup.sp, s
TAIL = 0.02              # share of the trace averaged for the final value (as settle_time)


def final(t, y):
    last = t >= t[-1] - TAIL * (t[-1] - t[0])
    return float(y[last].mean())


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    settles, idd, ib = [], [], []
    for name, ramp in RAMPS.items():
        t, (i_ifi, i_supply, i_out) = read_wrdata(os.path.join(run_dir, f"startup_{name}.txt"), 3)
        # i(vm) reads the current flowing from the supply into pqm_bias's VDD pin (positive)
        t90 = 0.9 * ramp
        settles.append(settle_time(t, i_ifi, t90, IB_DESIGN, band=0.05, design_tol=0.25))
        idd.append(final(t, i_supply - i_out))
        ib.append(final(t, i_ifi))
        print(f"# {name} ramp {ramp * 1e6:g} us: settles {settles[-1] * 1e6:.3f} us after 90%, "
              f"ib {ib[-1] * 1e6:.2f} uA, reference's own current {idd[-1] * 1e6:.1f} uA")
    print(f"settle_us = {max(settles) * 1e6:.4g}")
    print(f"idd_bias_ua = {max(idd) * 1e6:.4g}")
    print(f"ib_ua = {ib[-1] * 1e6:.4g}")


if __name__ == "__main__":
    run_post("startup", main)
