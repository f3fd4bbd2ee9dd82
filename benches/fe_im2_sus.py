"""fe_im2_sus: the front end's own IIP2 with one bench-side stand-in for a mismatch at a time.

The front end's two-tone run of the model (model/blockruns.py: the averaged run for M, then
the LO running, the mixer outputs free on their loads, two RF tones of -35 dBm each at f_LO + F_A and
f_LO + F_B from the 200 ohm source), once with no stand-in (the circuit's own floor) and once
with each stand-in below, run at one corner without mismatch (no samples) on the schematic
core (--schematic: the stand-ins name devices inside the blocks). The IF amplifiers' own
product is left out (no IF run): the figures are the front end's alone, its outputs'
Norton currents carried to the outputs through M, in each range.

Stand-ins (bench only; each a copy of the deck with one change):
  sw2, sw4  the I quad's switch XMI1: its threshold 2 or 4 mV low (delvto), as an offset on
            its gate
  rl        RL at IP 0.2 % low: the body and head of its four units scaled by 0.998
  gm        the Gm's P device XM1: its threshold 2 mV low
  rs        the splitting resistor from XP to the I quad (XRSIP) 2 % high
  lo        22 uA pushed into LOIP, about 10 mV on that LO line's DC level (the buffer's
            455 ohm load)

Prints, for each (none first): <standin>_fe_<out>_<range>_dbm for out i, q and range high,
low (the front end's IIP2 with the stand-in), and <standin>_fe_dbm, the lowest of the four;
and for each stand-in, <standin>_own_<out>_<range>_dbm: the IIP2 that the stand-in's own
product gives, P_fe with it less P_fe without it (phasors, the same tones), so that a
stand-in's part is read apart from the circuit's own floor, which it may add to or cancel.
Exits non-zero when a run or fit fails.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import blockruns, pqm_model  # noqa: E402

RS = "@r.xcore.xrsip.rsky130_fd_pr__res_generic_po[resistance]"


def scale(param, factor):
    """Control lines multiplying a device's parameter by factor before the first analysis."""
    return "\n".join([f"let sus_was = {param}",
                      f"let sus_now = sus_was * {factor}",
                      f"alter {param} = $&sus_now"])


# name: (netlist lines, control lines)
STANDINS = {
    "none": ("", ""),
    "sw2": ("", blockruns.delvto_shift("xcore.xmi1", 0.002)),
    "sw4": ("", blockruns.delvto_shift("xcore.xmi1", 0.004)),
    "rl": ("", "\n".join(scale(f"@r.xcore.xrlip{k}.r{part}[resistance]", 0.998)
                          for k in range(1, 5) for part in ("body", "head"))),
    "gm": ("", blockruns.delvto_shift("xgm.xm1", 0.002)),
    "rs": ("", scale(RS, 1.02)),
    "lo": ("* stand-in: about 10 mV on LOIP's DC level\nISUS 0 loip dc 22u", ""),
}


def main():
    header, netlist, folder = blockruns.signoff_env()
    if sys.argv[1:]:
        raise blockruns.BlockRunError(f"unknown arguments {sys.argv[1:]}")
    floor = None
    for name, (extra, alters) in STANDINS.items():
        params = blockruns.run_sample(pathlib.Path(folder) / name, header, netlist, tests=[],
                                      extra=extra, alters=alters,
                                      p_tone_dbm=blockruns.P_TONE_DBM, if_run=False)
        fe = params["im2"]["fe"]
        found = {}
        for rng in ("high", "low"):
            for o, out in enumerate("iq"):
                y_a, y_b, p_fe = fe["y_a"][rng][o], fe["y_b"][rng][o], fe["p_fe"][rng][o]
                found[(out, rng)] = pqm_model.iip2_two_tone_dbm(blockruns.P_TONE_DBM, y_a, y_b, p_fe)
                print(f"{name}_fe_{out}_{rng}_dbm = {found[(out, rng)]:.2f}")
                if floor is not None:
                    own = pqm_model.iip2_two_tone_dbm(blockruns.P_TONE_DBM, y_a, y_b,
                                                      p_fe - floor["p_fe"][rng][o])
                    print(f"{name}_own_{out}_{rng}_dbm = {own:.2f}")
        print(f"{name}_fe_dbm = {pqm_model.lowest(found)[1]:.2f}")
        if floor is None:
            floor = fe


if __name__ == "__main__":
    blockruns.run_command("fe_im2_sus", main)
