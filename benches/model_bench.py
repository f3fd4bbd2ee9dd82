"""model: the model's high-range gain against the transistors' at one corner.

A command bench (signoff runs it once for each corner). model/blockruns.py makes the block
runs of the corner (with the model's noise runs); model/pqm_model.py gives its figures. The
chain transient is benches/ssb.sp, the whole IP with a -40 dBm tone at f_LO + 5 MHz in the
high range, run here as it is (its gain: the weaker of I and Q, as the chain bench).
Prints gain_err_db (the model's high-range gain less the chain's; row model_agreement), and
beside it the model's gain in both ranges, its SSB and I/Q errors, its DSB noise figure at
1 MHz (an estimate: the switches' and the LO's noise left out) and the chain's gain.
Exits non-zero when a run or a fit fails.
"""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import blockruns, pqm_model  # noqa: E402
from pqm import measure  # noqa: E402

CHAIN_DECK = blockruns.ROOT / "benches" / "ssb.sp"
V_EMF = 0.0126491            # -40 dBm available, as benches/ssb.sp
WINDOW = (100e-9, 250e-9)    # as benches/ssb.sp's post


def chain_gain_db(folder, header, netlist):
    path = pathlib.Path(folder) / "model_chain.sp"
    path.write_text(blockruns.bench_deck(CHAIN_DECK, header, netlist))
    blockruns.run_ngspice(path, folder, marks=False)
    t, (vi, vq) = measure.read_wrdata(os.path.join(folder, "ssb_out.txt"), 2)
    a_i, a_q, _ = measure.iq(t, vi, vq, blockruns.F_IF, *WINDOW)
    return measure.weakest([measure.gain_db(a_i, V_EMF), measure.gain_db(a_q, V_EMF)])[1]


def main():
    header, netlist, folder = blockruns.signoff_env()
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp_c):
        raise blockruns.BlockRunError("SIGNOFF_TEMP is not set")
    params = blockruns.run_sample(folder, header, netlist, noise=True)
    fig = pqm_model.figures(params)
    marks = params["marks"]
    f_fe = pqm_model.front_end_factor(marks["fe_s2"], marks["fe_n2"], temp_c)
    gain_1mhz = 10 ** (fig["gain_high_i_db"] / 20) * marks["bb_m_ratio"]
    nf = pqm_model.nf_dsb_db(gain_1mhz, f_fe, marks["bb_n2"])
    chain = chain_gain_db(folder, header, netlist)
    print(f"model_gain_high_db = {fig['gain_high_db']:.3f}")
    print(f"model_gain_low_db = {fig['gain_low_db']:.3f}")
    print(f"model_gain_step_db = {fig['gain_high_db'] - fig['gain_low_db']:.3f}")
    print(f"model_ssb_db = {fig['ssb_high_db']:.2f}")
    print(f"model_iq_gain_db = {fig['iq_gain_high_db']:.4f}")
    print(f"model_iq_phase_deg = {fig['iq_phase_high_deg']:.3f}")
    print(f"model_nf_dsb_db = {nf:.2f}")
    print(f"model_nf_front_end_db = {10 * math.log10(f_fe):.2f}")
    print(f"chain_gain_high_db = {chain:.3f}")
    print(f"gain_err_db = {fig['gain_high_db'] - chain:.3f}")


if __name__ == "__main__":
    blockruns.run_command("model", main)
