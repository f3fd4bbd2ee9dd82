"""iip2_check: the model's IIP2 against the transistors', for a stated test imbalance, and
the gate on mismatch samples.

Default (the project's row iip2_check, at one corner): both sides see the same circuit, the
whole IP with a stated test imbalance applied by the bench, never in the product: an offset
of 4 mV on the gate of the I quad's switch from SIP to IP (gate LOIP), its threshold
lowered by the same through its delvto before the first analysis, the switch found by its
nets in the netlist that runs (XMI1 in the schematic, a numbered instance in the extracted
core); high range, I output. A switch's offset acts on the RF current and on what is left
of the Gm's common-mode product, as mismatch does; its product stands well over the
circuit's own floor at tt. A convention slip in the model (IM2 halved or doubled) reads
6 dB.
- Transistors: benches/iip2_check.sp, two tones of -30 dBm each at f_LO + 7.5 and
  f_LO + 12.5 MHz; IIP2 = P + 20 log10(A_tone / A_IM2) (pqm/measure.py, iip2_dbm), with
  A_tone the geometric mean of the two tones' outputs (7.5 and 12.5 MHz) and A_IM2 the
  difference product's (5 MHz).
- Model: the block runs of model/blockruns.py with the same offset: the front end's two-tone
  run at the same tone plan and level (its outputs' Norton currents through M: each output's
  tones and the front end's own product) and the IF amplifiers' run driven by those tones
  (k_if); IIP2 from model/pqm_model.py's two-tone form, the tones' geometric mean against
  the sum of the two products, so that both sides read the same definition. (The model's
  switching run, whose tests gave the quasi-static form of the front end's product for the
  record, is not run here: that form read 5 to 15 dB off the chain, and its run cost a
  third of each sample's time.)
Prints iip2_tr_dbm, iip2_model_dbm and iip2_diff_db (model less transistors; the row holds
it within 2 dB), the tones' and the product's output amplitudes, the model's figure without
the IF amplifier's product (iip2_model_fe_dbm) and the low range's (iip2_model_low_dbm),
for the record.

With --gate (the bench iip2_gate: mismatch samples, no bench imbalance): the same
comparison on the sample's own mismatch, both ranges (the high range's window 200 to
600 ns, HG low from 600 ns, the low range's window 800 to 1200 ns: 200 ns to settle each,
for the outputs' pole and the IF amplifiers' loops), tones of -35 dBm, I and Q. Prints each output's and range's two figures
(gate_<out>_<range>_tr_dbm, gate_<out>_<range>_model_dbm, and the model's without the IF
amplifier's product, gate_<out>_<range>_model_fe_dbm), and iip2_gate_tr_dbm (the
transistors' lowest over I, Q and both ranges), iip2_gate_model_dbm (the model's lowest) and
iip2_gate_diff_db (the model's lowest less the transistors' lowest).

Exits non-zero when a run or a fit fails.
"""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import blockruns, pqm_model  # noqa: E402
from pqm import measure  # noqa: E402

DECK = blockruns.ROOT / "benches" / "iip2_check.sp"
F1, F2 = blockruns.F_B, blockruns.F_A   # the tones' outputs, 7.5 and 12.5 MHz; the product at 5 MHz
WINDOW_S = blockruns.IM2_WINDOW         # 400 ns: a whole period of 2.5 MHz
# the gate's chain transient: the high range from the operating point, HG falls at the high
# window's end, then the low range. On this circuit's 8 samples at ss_cold (make iip2-check)
# the high range's figures after 200 ns of settling read within -0.15 to +0.03 dB of those
# after 300 ns (150 ns: up to 0.5 dB off); in the low range, after the switch, 150 ns read
# within 0.07 dB of 200 ns in every output that sets a sample's lowest
GATE_SETTLE_HIGH = 200e-9
GATE_SETTLE_LOW = 200e-9
GATE_SWITCH = GATE_SETTLE_HIGH + WINDOW_S
GATE_END = GATE_SWITCH + GATE_SETTLE_LOW + WINDOW_S
GATE_WINDOWS = {"high": (GATE_SETTLE_HIGH, GATE_SWITCH),
                "low": (GATE_SWITCH + GATE_SETTLE_LOW, GATE_END)}


def ns(t):
    return f"{t * 1e9:.6g}n"


# the gate's changes to the deck: no bench imbalance, -35 dBm tones, both ranges
GATE_EDITS = {
    ".param vemf = 0.0400000": ".param vemf = 0.0224937",
    "Xdut vdd 0 rfp rfn ckp ckn vdd ioutp ioutn qoutp qoutn pqm_top":
        f"Vhg hg 0 pwl(0 {{vdd}} {ns(GATE_SWITCH)} {{vdd}} {ns(GATE_SWITCH + 0.1e-9)} 0)\n"
        "Xdut vdd 0 rfp rfn ckp ckn hg ioutp ioutn qoutp qoutn pqm_top",
    "tran 50p 550n 0 25p": f"tran 50p {ns(GATE_END)} 0 25p",
}
GATE_P_TONE_DBM = blockruns.P_TONE_DBM     # -35 dBm, as the IF amplifiers' run
SWITCH_OFFSET_V = 0.004        # the stated test imbalance: the I quad's switch from SIP to IP
P_TONE_DBM = -30.0
WINDOW = (150e-9, 550e-9)       # the deck's: 150 ns to settle (the outputs' pole, which the tones'
                                # start rings: 100 ns read the product 0.8 dB off), then a whole
                                # period of 2.5 MHz


def edited(text, edits):
    """The deck's text with each edit made once; an edit whose line is missing fails."""
    for old, new in edits.items():
        if text.count(old) != 1:
            raise blockruns.BlockRunError(f"{DECK.name}: '{old}' is not in the deck once")
        text = text.replace(old, new)
    return text


def switch_offset(netlist, where):
    """Control lines that put the stated offset on the I quad's switch from SIP to IP, its
    instance found in the netlist; where: the core's path ("xcore." in the block runs,
    "xdut.xcore." in the chain)."""
    device = blockruns.core_device(netlist, "ip", "loip", "sip")
    return blockruns.delvto_shift(f"{where}{device}", SWITCH_OFFSET_V)


def transistor_iip2(folder, header, netlist, gate=False):
    """{(output, range): (IIP2 dBm, tone amplitude, IM2 amplitude)} from the two-tone chain:
    the gate's plan, or the check's with its stated offset."""
    path = pathlib.Path(folder) / "iip2_check_chain.sp"
    text = blockruns.bench_deck(DECK, header, netlist)
    if gate:
        text = edited(text, GATE_EDITS)
    else:
        text = edited(text, {"set num_threads=1": "set num_threads=1\n"
                             + switch_offset(netlist, "xdut.xcore.")})
    path.write_text(text)
    blockruns.run_ngspice(path, folder, marks=False)
    t, outputs = measure.read_wrdata(os.path.join(folder, "iip2_check_out.txt"), 2)
    windows = GATE_WINDOWS if gate else {"high": WINDOW}
    p_tone = GATE_P_TONE_DBM if gate else P_TONE_DBM
    found = {}
    for rng, window in windows.items():
        for name, y in zip("iq", outputs):
            _, tones = measure.tones_fit(t, y, [F1, F2, F2 - F1, 2 * F1 - F2, 2 * F2 - F1], *window)
            tone = math.sqrt(tones[0][0] * tones[1][0])
            found[(name, rng)] = (measure.iip2_dbm(p_tone, tone, tones[2][0]), tone, tones[2][0])
    return found


def model_iip2(folder, header, netlist, alters, p_tone_dbm):
    """{(output, range): (IIP2 dBm, the front end's alone)} from the block runs at the check's
    tone plan and level: the model's two-tone form (the front end's two-tone run and the IF
    amplifiers' run)."""
    params = blockruns.run_sample(pathlib.Path(folder) / "model", header, netlist,
                                  tests=[], alters=alters, p_tone_dbm=p_tone_dbm)
    fig = pqm_model.figures(params)
    return {(name, rng): (fig[f"iip2_{name}_{rng}_dbm"], fig[f"iip2_fe_{name}_{rng}_dbm"])
            for rng in ("high", "low") for name in "iq"}


def gate(header, netlist, folder):
    model = model_iip2(folder, header, netlist, "", GATE_P_TONE_DBM)
    tr = transistor_iip2(folder, header, netlist, gate=True)
    for (name, rng), (p, _, im2) in sorted(tr.items()):
        print(f"gate_{name}_{rng}_im2_out_v = {im2:.4e}")
        print(f"gate_{name}_{rng}_tr_dbm = {p:.2f}")
        print(f"gate_{name}_{rng}_model_dbm = {model[(name, rng)][0]:.2f}")
        print(f"gate_{name}_{rng}_model_fe_dbm = {model[(name, rng)][1]:.2f}")
    _, tr_low = pqm_model.lowest({key: v[0] for key, v in tr.items()})
    _, model_low = pqm_model.lowest({key: v[0] for key, v in model.items()})
    print(f"iip2_gate_tr_dbm = {tr_low:.2f}")
    print(f"iip2_gate_model_dbm = {model_low:.2f}")
    print(f"iip2_gate_diff_db = {model_low - tr_low:.2f}")


def main():
    header, netlist, folder = blockruns.signoff_env()
    if sys.argv[1:] == ["--gate"]:
        gate(header, netlist, folder)
        return
    if sys.argv[1:]:
        raise blockruns.BlockRunError(f"unknown arguments {sys.argv[1:]}")
    model = {rng: v for (name, rng), v in model_iip2(
        folder, header, netlist, switch_offset(netlist, "xcore."), P_TONE_DBM).items() if name == "i"}
    tr, a_tone, a_im2 = transistor_iip2(folder, header, netlist)[("i", "high")]
    print(f"iip2_tone_out_v = {a_tone:.5f}")
    print(f"iip2_im2_out_v = {a_im2:.4e}")
    print(f"iip2_tr_dbm = {tr:.2f}")
    print(f"iip2_model_dbm = {model['high'][0]:.2f}")
    print(f"iip2_model_fe_dbm = {model['high'][1]:.2f}")
    print(f"iip2_model_low_dbm = {model['low'][0]:.2f}")
    print(f"iip2_diff_db = {model['high'][0] - tr:.2f}")


if __name__ == "__main__":
    blockruns.run_command("iip2_check", main)
