#!/usr/bin/env python3
"""Delay and swing tables for the LO path's CML stages, at tt, 27 C, 1.8 V.

Two ngspice runs (batch, one thread, one after the other) on the project's own cells:

  latch   spice/pqm_cml_latch.spice: clock-to-output delay. The latch holds Q low with D
          already high; the clock pair then switches it to track and Q flips.
              delay_ps = t(CK - CKB crosses 0) -> t(Q - QB crosses 0)
  buffer  spice/pqm_lobuf.spice: input-to-output delay of one CML stage.
              delay_ps = t(INP - INN crosses 0) -> t(OUTP - OUTN crosses 0)

For both, per point of a grid of tail current and load capacitance (on each output):

    trise_ps = 20% to 80% of the settled single-ended swing on the rising output
    swing_v  = settled single-ended swing, high level less low level (about I_tail R_L)

The tail is the cell's own mirror; the bench's diode (nfet_01v8 W=4 L=0.5, as in
pqm_lo_div2) gets I_tail / ratio (32 for the latch, 80 for the buffer). Inputs come from
ideal sources with 30 ps edges at the levels the cells see in pqm_lo_div2: data at
VDD - 0.15 V high and 0.4 V below, clock at VDD - 0.32 V high and 0.4 V below.

Writes sizing/tables/cml_delay.csv. Run from anywhere: python3 sizing/cml_table.py
"""
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "sizing", "tables", "cml_delay.csv")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
VDD = 1.8

# grid: tail current (mA) and load capacitance per output (fF)
GRID = {
    "latch": {"ratio": 32, "itail_ma": [0.4, 0.6, 0.8, 1.0, 1.2],
              "cload_ff": [10, 25, 50, 100]},
    "buffer": {"ratio": 80, "itail_ma": [1.0, 1.5, 2.0, 2.5, 3.0],
               "cload_ff": [50, 100, 250, 400]},
}

HEADER = f"""* models: tt, nominal resistors and capacitors (the kit's tt section, file by file)
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/corners/tt.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
.temp 27
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

# data levels (a latch output) and clock levels (the clock buffer's output)
DH, DL = VDD - 0.15, VDD - 0.55
CH, CL = VDD - 0.32, VDD - 0.72

LATCH_DUT = f"""
.include {ROOT}/spice/pqm_cml_latch.spice
Vdd vdd 0 {VDD}
Ib vdd ib 25u
XMIB ib ib 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* D high, DB low throughout; the clock goes from hold to track at 1 ns
Vd d 0 {DH}
Vdb db 0 {DL}
Vck ck 0 PWL(0 {CL} 1n {CL} 1.03n {CH})
Vckb ckb 0 PWL(0 {CH} 1n {CH} 1.03n {CL})
Xdut vdd 0 d db ck ckb q qb ib pqm_cml_latch
Cq q 0 10f
Cqb qb 0 10f
* hold state: Q low, set through the operating point
.ic v(q)={DL} v(qb)={DH}
"""

BUFFER_DUT = f"""
.include {ROOT}/spice/pqm_lobuf.spice
Vdd vdd 0 {VDD}
Ib vdd ib 25u
XMIB ib ib 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input: a latch-level step at 1 ns
Vp inp 0 PWL(0 {DL} 1n {DL} 1.03n {DH})
Vn inn 0 PWL(0 {DH} 1n {DH} 1.03n {DL})
Xdut vdd 0 inp inn q qb ib pqm_lobuf
Cq q 0 50f
Cqb qb 0 50f
"""


def control(cell, grid):
    """The .control block: a loop over the grid, one echo line a point."""
    i_list = " ".join(f"{i * 1e-3 / grid['ratio']:.6e}" for i in grid["itail_ma"])
    c_list = " ".join(f"{c * 1e-15:.4e}" for c in grid["cload_ff"])
    trig = "v(ck)-v(ckb)" if cell == "latch" else "v(inp)-v(inn)"
    return f"""
.control
set num_threads=1
foreach ib {i_list}
  foreach cl {c_list}
    alter ib dc = $ib
    alter cq $cl
    alter cqb $cl
    tran 1p 4n
    let vd = v(q) - v(qb)
    let vt = {trig}
    meas tran t0 when vt=0 cross=1
    meas tran t1 when vd=0 cross=1
    meas tran vqh avg v(q) from=3.5n to=4n
    meas tran vql avg v(qb) from=3.5n to=4n
    let sw = vqh - vql
    let v20 = vql + 0.2*sw
    let v80 = vql + 0.8*sw
    meas tran t20 when v(q)=$&v20 rise=1
    meas tran t80 when v(q)=$&v80 rise=1
    let dly = t1 - t0
    let tr = t80 - t20
    echo "POINT $ib $cl $&dly $&tr $&sw"
    destroy all
  end
end
.endc
.end
"""


def run(cell, grid, tmp):
    dut = LATCH_DUT if cell == "latch" else BUFFER_DUT
    deck = os.path.join(tmp, f"{cell}.sp")
    with open(deck, "w") as f:
        f.write(f"* cml_table: {cell}\n" + HEADER + dut + control(cell, grid))
    res = subprocess.run(["ngspice", "-b", deck], cwd=tmp, capture_output=True, text=True)
    rows = []
    for line in res.stdout.splitlines():
        if line.startswith("POINT"):
            ib, cl, dly, tr, sw = (float(x) for x in line.split()[1:])
            rows.append((cell, ib * grid["ratio"] * 1e3, cl * 1e15, dly * 1e12, tr * 1e12, sw))
    want = len(grid["itail_ma"]) * len(grid["cload_ff"])
    if res.returncode != 0 or len(rows) != want:
        sys.stderr.write(res.stdout[-3000:] + res.stderr[-3000:])
        raise SystemExit(f"cml_table: {cell} run gave {len(rows)} of {want} points")
    return rows


def main():
    rows = []
    with tempfile.TemporaryDirectory() as tmp:
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        for cell, grid in GRID.items():
            rows += run(cell, grid, tmp)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    with open(OUT, "w") as f:
        f.write("# generated by sizing/cml_table.py, do not edit: pqm_cml_latch clock-to-Q and "
                "pqm_lobuf input-to-output delay (differential zero crossings), 20-80% rise, "
                "single-ended swing; tt, 27 C, 1.8 V; cload on each output\n")
        f.write("cell,itail_ma,cload_ff,delay_ps,trise_ps,swing_v\n")
        for r in rows:
            f.write("%s,%.3g,%.4g,%.2f,%.2f,%.4f\n" % r)
    d = np.array([r[3] for r in rows])
    print(f"cml_table: {len(rows)} points, delay {d.min():.1f} to {d.max():.1f} ps -> {OUT}")


if __name__ == "__main__":
    main()
