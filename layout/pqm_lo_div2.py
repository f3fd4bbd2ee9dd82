"""pqm_lo_div2: the drawn LO path (sky130A), one gdstk script, flat.

    python3 layout/pqm_lo_div2.py build/gds/pqm_lo_div2.gds

Floorplan (x east, y north, the axis y = 0 between the I half and the Q half):
  west        the duty corrector's phase detector by the LO pins: XNOR cell A north of the LO
              bundle, cell B south of it, B being A turned half a turn; in each, the coupling
              MIMs of the Q lines west and of the I lines east, the cell's transistors between,
              its gate bus and its row of 41 kohm bias resistors; O2, TOP and O1 cross the bundle
              between the MIMs and run to the clock buffer on met4 over the south VDD rail
  north half  XBI (LO buffer) | latch bus | XLI (latch)   each as rows: pair(s), tail rows around a
  south half  XBQ             |           | XLQ           VSS rail, load row, VDD rail at the edge
  axis        the LO bundle leaves west (core's order, grounded lines between), the clock lines
              CKBN/CKBP come from the clock buffer east of the latches
  east        clock buffer (XCK: pair, XMIB in its tail rows, loads turned along x, level shift
              south), the corrector's crossed gate MIMs and correction pair on the axis, its
              integrator (pfet mirror north, integrating MIM and detector loads south), the
              low-pass resistors and coupling MIMs, CKP and CKN leaving east
The south half is the north half mirrored about the axis, its nets mapped so that every
mirrored device is the Q twin of the I one (the latch and buffer pairs drawn with their P and N
sides exchanged). The phase detector is drawn apart from the halves (see detector()). The four
latch nets run on one bus of equal met4 lines spanning both halves.
Layers and rules from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech and the KLayout deck
sky130A_mr.drc. All coordinates are integers in nm (on the 5 nm grid).
"""
import math
import os
import sys

import gdstk

DIFF, TAP, NSDM, PSDM, LVTN, NWELL = (65, 20), (65, 44), (93, 44), (94, 20), (125, 44), (64, 20)
POLY, POLYRES, RPM, NPC, CAPM = (66, 20), (66, 13), (86, 20), (95, 20), (89, 44)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
M = {0: (67, 20), 1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20)}      # li, met1..met4
CUT = {1: ((67, 44), 170, 190, 60),    # mcon: size, space, metal enclosure
       2: ((68, 44), 150, 170, 85),    # via1
       3: ((69, 44), 200, 200, 85),    # via2
       4: ((70, 44), 200, 200, 90)}    # via3
VIA1, VIA2, VIA3 = CUT[2][0], CUT[3][0], CUT[4][0]

cell = gdstk.Cell("pqm_lo_div2")
SY = 1          # 1: north half as written; -1: the same code mirrored into the south half
FX = None       # with SY = -1, x turned about FX / 2 as well: the code drawn half a turn round


def box(layer, x0, y0, x1, y1):
    if FX is not None:
        x0, x1 = FX - x0, FX - x1
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((SY * y0, SY * y1))
    assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def fill(n0, n1, size, space):
    """Start coordinates of as many cuts as fit in [n0, n1], centred on the 5 nm grid."""
    n = (n1 - n0 - size) // (size + space) + 1
    if n < 1:
        return []
    start = n0 + 5 * math.ceil((n1 - n0 - (n * size + (n - 1) * space)) / 10)
    return [start + i * (size + space) for i in range(n)]


def cuts(layer, size, space, x0, y0, x1, y1):
    (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
    for x in fill(x0, x1, size, space):
        for y in fill(y0, y1, size, space):
            box(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, lo, hi):
    """Metal lo..hi on one rectangle with via arrays between (0 = li, 4 = met4)."""
    for level in range(lo, hi + 1):
        box(M[level], x0, y0, x1, y1)
    (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
    for level in range(lo + 1, hi + 1):
        layer, size, space, enc = CUT[level]
        cuts(layer, size, space, x0 + enc, y0 + enc, x1 - enc, y1 - enc)


def pin(text, level, x0, y0, x1, y1):
    box((M[level][0], 16), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, ((x0 + x1) / 2000, SY * (y0 + y1) / 2000), layer=M[level][0], texttype=16))


# ---------------------------------------------------------------------------------------------
# Transistors: one diffusion island a call, fingers of width w and length l at the pitch of
# l + 0.33 um (a licon strip with 0.08 um to each gate). Gates of consecutive fingers on one net
# share a poly bar beyond the diffusion (below, or above for nets in `up`), with li stubs down to
# that net's met1 gate line at gl[net]. A '-' finger is a dummy: its bar is tied by li to its
# outer strip, which carries the island's end net, so the dummy is shorted (LVS drops it).
# Strips go up to met1; via1s join them to the met2 tracks over the diffusion (local y).
def pair(pattern, s, a, b):
    """Strip and gate nets of a row of finger pairs ('A' or 'B': two fingers around one drain
    strip, a and b = (drain, gate)), sources s between, one dummy finger at each end."""
    strips, gates = [s, s], ["-"]
    for c in pattern:
        d, g = a if c == "A" else b
        strips += [d, s]
        gates += [g, g]
    return strips + [s], gates + ["-"]


def mos(x0, y0, w, l, nets, tracks, gl, up=(), rail=None, diode=(), lvt=False, pch=False):
    strips, gates = nets
    p, e = l + 330, 155 if pch else 130            # e: bar off the diffusion (licon.9 for p+)
    xs = [x0 + 145 + k * p for k in range(len(strips))]
    x1 = xs[-1] + 145
    box(DIFF, x0, y0, x1, y0 + w)
    box(PSDM if pch else NSDM, x0 - 125, y0 - 125, x1 + 125, y0 + w + 125)
    if lvt:
        box(LVTN, x0 - 180, y0 - 310, x1 + 180, y0 + w + 310)
    for x, net in zip(xs, strips):
        cuts(LICON, 170, 170, x - 85, y0 + 140, x + 85, y0 + w - 140)
        box(LI, x - 85, y0 + 60, x + 85, y0 + w - 60)
        cuts(MCON, 170, 190, x - 85, y0 + 120, x + 85, y0 + w - 120)
        box(M[1], x - 130, y0, x + 130, y0 + w)
        if net in tracks:
            t0, t1 = tracks[net]
            cuts(VIA1, 150, 170, x - 75, y0 + t0 + 85, x + 75, y0 + t1 - 85)
        if rail and net == rail[0]:                      # sources out to the VSS rail
            box(M[1], x - 130, y0 + w // 2, x + 130, rail[1])
        if net in diode:                                 # drain to its own gate line
            box(M[1], x - 130, y0 + w // 2, x + 130, gl[net])
    for net, (t0, t1) in tracks.items():
        box(M[2], x0, y0 + t0, x1, y0 + t1)
    runs = []
    for k, g in enumerate(gates):
        if runs and runs[-1][2] == g != "-":
            runs[-1][1] = k
        else:
            runs.append([k, k, g])
    bars, lines = {}, {}
    for i, j, g in runs:
        top = (g if g != "-" else gates[1 if i == 0 else -2]) in up      # a dummy's bar beside its neighbours'
        for k in range(i, j + 1):
            box(POLY, xs[k] + 165, y0 - e, xs[k] + 165 + l, y0 + w + e)
        a, b = xs[i] + 165, xs[j] + 165 + l
        if g == "-":
            xo = xs[0] if i == 0 else xs[-1]
            a, b = min(a, xo - 145), max(b, xo + 145)
        ya, yb = (y0 + w + e, y0 + w + e + 330) if top else (y0 - e - 330, y0 - e)
        box(POLY, a, ya, b, yb)
        box(LI, a, ya, b, yb)
        bars.setdefault(top, []).append((a, b, ya, yb))
        if g == "-":
            box(LICON, xo - 85, ya + 80, xo + 85, yb - 80)
            box(LI, xo - 85, min(ya, y0 + 60), xo + 85, max(yb, y0 + w - 60))
            continue
        cuts(LICON, 170, 170, a + 50, ya + 80, b - 50, yb - 80)
        yl = gl[g]
        for x in [xs[k] for k in range(i + 1, j + 1, 2)] or [xs[i] + 165 + l // 2]:   # a lone finger: its middle
            box(LI, x - 85, min(yl - 165, ya), x + 85, max(yl + 165, yb))
            box(MCON, x - 85, yl - 85, x + 85, yl + 85)
            lo, hi = lines.get(g, (x, x))
            lines[g] = (min(lo, x), max(hi, x))
    for side in bars.values():
        box(NPC, min(s[0] for s in side) - 60, side[0][2] - 20, max(s[1] for s in side) + 60, side[0][3] + 20)
    for g, (lo, hi) in lines.items():
        box(M[1], lo - 200, gl[g] - 200, hi + 200, gl[g] + 200)
    return xs, x1


# ---------------------------------------------------------------------------------------------
# Resistors, drawn in (a, b): a across the body, b along it; turn=True lays b along x.
def rbox(turn, layer, a0, b0, a1, b1):
    if turn:
        box(layer, b0, a0, b1, a1)
    else:
        box(layer, a0, b0, a1, b1)


def hpo_row(a0, b0, w, l, n, turn=False):
    """n res_high_po units side by side, as the kit's PCell draws one: POLYRES body from b0 to
    b0 + l (Magic extracts l as drawn), heads of slot licons 0.19 x 2.0 beyond each end, NPC a
    unit, RPM and PSDM over the row. Returns each unit's met1 heads (low end, high end)."""
    heads = []
    for i in range(n):
        u0 = a0 + i * (w + 480)
        u1, b1 = u0 + w, b0 + l
        rbox(turn, POLY, u0, b0 - 2080, u1, b1 + 2080)
        rbox(turn, POLYRES, u0, b0, u1, b1)
        rbox(turn, NPC, u0 - 95, b0 - 2175, u1 + 95, b1 + 2175)
        slots = fill(u0 + 80, u1 - 80, 190, 520) if w < 1000 else fill(u0 + 285, u1 - 285, 190, 520)
        unit = []
        for c0, c1, m0, m1 in ((b0 - 2000, b0, b0 - 2020, b0 + 25), (b1, b1 + 2000, b1 - 25, b1 + 2020)):
            for s in slots:
                rbox(turn, LICON, s, c0, s + 190, c1)
            rbox(turn, LI, u0, c0 - 80, u1, c1 + 80)
            rbox(turn, M[1], u0 + 20, m0, u1 - 20, m1)
            for s in fill(u0 + 80, u1 - 80, 170, 190):
                for t in fill(m0 + 60, m1 - 60, 170, 190):
                    rbox(turn, MCON, s, t, s + 170, t + 170)
            unit.append((m0, m1))
        heads.append(unit)
    a1 = a0 + n * (w + 480) - 480
    rbox(turn, RPM, a0 - 200, b0 - 2280, a1 + 200, b0 + l + 2280)
    rbox(turn, PSDM, a0 - 110, b0 - 2190, a1 + 110, b0 + l + 2190)
    return heads


def gpo(a0, b0, w, l, turn=False):
    """res_generic_po: POLYRES body from b0 to b0 + l, two licon rows in each head under NPC.
    Returns the met1 heads' b spans (low end, high end)."""
    a1, b1 = a0 + w, b0 + l
    rbox(turn, POLY, a0, b0 - 790, a1, b1 + 790)
    rbox(turn, POLYRES, a0, b0, a1, b1)
    heads = []
    for c in (b0 - 710, b1 + 200):
        for cc in (c, c + 340):
            for s in fill(a0 + 100, a1 - 100, 170, 170):
                rbox(turn, LICON, s, cc, s + 170, cc + 170)
        rbox(turn, NPC, a0, c - 100, a1, c + 610)
        rbox(turn, LI, a0 + 75, c - 80, a1 - 75, c + 590)
        rbox(turn, M[1], a0 + 75, c - 80, a1 - 75, c + 590)
        for s in fill(a0 + 135, a1 - 135, 170, 190):
            for t in fill(c - 20, c + 530, 170, 190):
                rbox(turn, MCON, s, t, s + 170, t + 170)
        heads.append((c - 80, c + 590))
    return heads


def mim(x0, y0, w, l, m=500):
    """sky130_fd_pr__cap_mim_m3_1: CAPM w x l on a met3 bottom plate (m beyond it), via3s to the
    met4 top plate. Bottom plates stay 1.2 um apart and from other met3 (capm.2b)."""
    box(CAPM, x0, y0, x0 + w, y0 + l)
    box(M[3], x0 - m, y0 - m, x0 + w + m, y0 + l + m)
    cuts(VIA3, 200, 600, x0 + 200, y0 + 200, x0 + w - 200, y0 + l - 200)
    box(M[4], x0, y0, x0 + w, y0 + l)


# ---------------------------------------------------------------------------------------------
# Shared rows (north half; the south half mirrors them): tails as two rows of W 4 um L 0.5 um
# fingers (the reference unit) around a tapped VSS rail, gates out to the IB lines, a met2 T plate
# over both rows and the rail.
YTA, YTB = 15300, 21800                # tail rows (4 um each); VSS rail between
RAIL = (19600, 21600)
YIB = (14050, 27050)                   # IB gate lines of the two rows
YR = 29600                             # load resistor bodies start
VDD_Y = (36800, 39000)                 # VDD rail, met1..met3
BUS_X = {"LIP": 44200, "LQP": 45400, "LIN": 46600, "LQN": 47800}   # met4 latch bus, 0.6 um lines
BUS_W0, BUS_W1, BUS_Y = 44200, 48400, 13450
XB0, XL0, XC0 = 0, 50000, 68000        # LO buffer, latch and clock buffer columns
XW, XE = -61000, XC0 + 74500           # west edge (LO pins); ring's inner east edge
RING = (-58500, -39600, XE, 39600)     # inner edge of the p-tap guard ring, 1 um wide
SPINE = (-2600, -600)                  # met4 VSS spine: tail rails to the ring and the VSS pin
LO_Y = {"ON": 1000, "OP": 2000}        # LO lines (met3, 0.5 um); VSS lines at 0 and 3000
CLK_Y = 1500                           # clock lines (met3, 0.5 um): CKBN north, CKBP south
S1, S2, S3 = XL0 + 8300, XL0 + 9300, XL0 + 10300    # clock taps: near line, far line (N, S half)
LONG = {"TOP": -36000, "O1": -37500, "O2": -38300}  # met4 lines by and over the south VDD rail
DC = -30300                            # phase detector's turning centre: O2, TOP, O1 cross the bundle here
XO = {"O1": (DC + 550, XC0 + 17000), "O2": (DC - 1050, XC0 + 17800)}   # their risers, west and east
XTOP = -28900                          # TOP's met4 line ends here, east of the O1 riser; met3 on to DC


def tail(x0, pattern, t):
    """Two tail rows of the pattern (A: a T finger pair, B: an IB diode pair) and their T plate."""
    nets = pair(pattern, "VSS", (t, "IB"), ("IB", "IB"))
    mos(x0, YTA, 4000, 500, nets, {t: (300, 3700)}, {"IB": YIB[0]}, rail=("VSS", RAIL[0]), diode=("IB",))
    _, x1 = mos(x0, YTB, 4000, 500, nets, {t: (300, 3700)}, {"IB": YIB[1]}, up=("IB",), rail=("VSS", RAIL[1]),
                diode=("IB",))
    box(M[2], x0, YTA + 300, x1, YTB + 3700)
    return x1


def bus_via(net, y, level):
    """Via stack from a stub (met1 or met2, 0.4 um at y) up to its own met4 line of the bus."""
    stack(BUS_X[net], y - 200, BUS_X[net] + 600, y + 200, level, 4)


# The duty corrector's phase detector, west of the LO buffer. Cell A (lower gates I, upper gates Q)
# lies north of the LO bundle; cell B (lower Q, upper I) is cell A turned half a turn about
# (DC, 0), so that each of B's nodes is drawn as its twin in A with I+ standing for Q+: IL1 <-> QL1,
# QU1 <-> IU1, AL <-> BL, TA <-> TB. The loop nulls the sum of the two cells' readings, and what a
# cell's wiring adds to its reading (each gate node's parasitic sets the phase lead of its 41 kohm
# coupling), its twin adds with the opposite sign. Only the via3s onto the LO lines differ: the
# turn takes the north lines onto the south ones in the order LOIP -> LOQN, LOIN -> LOQP, so every
# riser spans both lines of its pair (or all four) and takes its via on the line its net needs.
# Within a cell the P and N sides are mirror images about each pair of MIMs and share the bus
# lines' spacing. The Q coupling MIMs of both cells sit west, the I ones east: no Q node is drawn
# next to an I node but through the cells' own transistors, and a line that crosses a pair
# crosses both of its lines.
DQ, DI = -50000, -21000                # cell A: centres of the upper (Q) and lower (I) MIM pairs
GB = {"GS": 11600, "P": 12400, "N": 13200, "GN": 14000}     # cell A's gate bus: met1 0.4 um, VSS outside
YX = 15000                             # cell A's transistor row (W 2 um)
YRB = 20000                            # cell A's bias resistor row: d, QU1, QU2, d, IL1, IL2, d
YTOP = 26500                           # cell A's TOP line (met4)
VIA_A = {"Pc": -1000, "Nc": -2000, "Ps": 2000, "Ns": 1000}  # riser via3 y, cell A: LOQP, LOQN, LOIP, LOIN
VIA_B = {"Pc": -2000, "Nc": -1000, "Ps": 1000, "Ns": 2000}  # cell B before the turn: LOIP, LOIN, LOQP, LOQN
XQ, XP, XT = -38000, -28200, -23690    # upper quad, lower pair, tail (x0 of each island)


def det_cell(via):
    """One XNOR cell of the phase detector as cell A (north of the bundle): its coupling MIMs,
    their risers onto the LO lines, the gate bus, the quad, lower pair and tail, their p-taps and
    the 41 kohm bias row. via: the y of each riser's via3 (P/N, crossing or short)."""
    # coupling MIMs: upper 5 x 5 on the Q lines west, lower 4 x 4 on the I lines east (P west of N)
    for x0, s, tab, ry0, pk in ((DQ - 5900, 5000, DQ - 3700, -2400, "Pc"), (DQ + 900, 5000, DQ + 3100, -2400, "Nc"),
                                (DI - 4900, 4000, DI - 3200, 600, "Ps"), (DI + 900, 4000, DI + 2600, 600, "Ns")):
        mim(x0, 4800, s, s, 300)
        rx = x0 + 2400 if pk[0] == "P" else x0 + s - 3400      # riser 1 um wide, mirrored within the pair
        box(M[4], rx, ry0, rx + 1000, 5300)                      # over both lines of a pair, or all four
        cuts(VIA3, 200, 200, rx + 90, via[pk] - 160, rx + 910, via[pk] + 160)
        box(M[3], tab, 4800 + s, tab + 600, 11000)               # bottom plate out north to the bus
        stack(tab, 10400, tab + 600, 11000, 2, 3)
        y = GB["P"] if pk[0] == "P" else GB["N"]
        box(M[2], tab + 100, 10400, tab + 500, GB["N"] + 200)    # both stubs up to the far line
        cuts(VIA1, 150, 170, tab + 100, y - 200, tab + 500, y + 200)
    # gate bus: Q lines from the west heads to the quad, I lines from the east heads to the lower
    # pair, each pair between two VSS lines; a VSS bar between the ends, down to the bundle's line
    for y in (GB["GS"], GB["GN"]):
        box(M[1], -57200, y - 200, -13400, y + 200)
    for y in (GB["P"], GB["N"]):
        box(M[1], -57000, y - 200, XQ + 4080, y + 200)
        box(M[1], XP + 1190, y - 200, -13600, y + 200)
    box(M[1], DC - 200, GB["GS"] - 200, DC + 200, GB["GN"] + 200)
    box(M[2], DC - 200, 2750, DC + 200, GB["GN"] + 200)
    stack(DC - 200, 2750, DC + 200, 3250, 2, 3)
    for y in (GB["GS"], GB["GN"]):
        cuts(VIA1, 150, 170, DC - 200, y - 200, DC + 200, y + 200)
    # upper quad (O1 | QU1 AL1 | QU2 O2 | QU1 AL2 | QU2 | O1), lower pair, tail with the IB line north
    band = {"O1": (40, 390), "A1": (530, 880), "A2": (1020, 1370), "O2": (1510, 1860), "T": (1510, 1860)}
    mos(XQ, YX, 2000, 500, (["O1", "O1", "A1", "O2", "A2", "O1", "O1"], ["-", "X1", "X2", "X1", "X2", "-"]),
        {k: band[k] for k in ("O1", "A1", "A2", "O2")}, {"X1": GB["P"], "X2": GB["N"]})
    xs, xp1 = mos(XP, YX, 2000, 500, (["A1", "A1", "T", "A2", "A2"], ["-", "L1", "L2", "-"]),
                  {k: band[k] for k in ("A1", "A2", "T")}, {"L1": GB["P"], "L2": GB["N"]})
    box(M[2], XP, YX + 40, xp1, YX + 390)                        # T on both sides, so AL1 and AL2 see it alike
    cuts(VIA1, 150, 170, xs[2] - 75, YX + 125, xs[2] + 75, YX + 305)
    xs, _ = mos(XT, YX, 2000, 500, pair("A", "VSS", ("T", "IB"), None), {"T": band["T"]}, {"IB": 18400}, up=("IB",))
    for k in (0, 1, 3, 4):                                       # the tail's sources down to the VSS line
        box(M[1], xs[k] - 130, GB["GN"], xs[k] + 130, YX)
    for key, x0, x1 in (("A1", XQ + 5270, XP), ("A2", XQ + 5270, XP), ("T", xp1, XT)):
        box(M[2], x0, YX + band[key][0], x1, YX + band[key][1])
    for x in (XQ - 1000, XT + 4090):                             # p-taps beside the row, on the VSS line
        for layer in (TAP, LI):
            box(layer, x, YX, x + 500, YX + 2000)
        box(PSDM, x - 125, YX - 125, x + 625, YX + 2125)
        cuts(LICON, 170, 170, x + 120, YX + 120, x + 380, YX + 1880)
        cuts(MCON, 170, 190, x + 120, YX + 120, x + 380, YX + 1880)
        box(M[1], x, GB["GN"], x + 500, YX + 2000)
    # bias: QU gate heads west, IL gate heads east; QU and dummies to VDD east, IL to TOP west
    heads = hpo_row(YRB, -55220, 350, 40000, 7, turn=True)
    for i, key in enumerate(("d", "QU1", "QU2", "d", "IL1", "IL2", "d")):
        a = YRB + i * 830
        if key == "d":
            box(M[1], heads[i][0][0], a + 20, heads[i][1][1], a + 330)
        if key in ("d", "QU1", "QU2"):                           # east head to the VDD strap
            box(M[1], -13400, a - 50, -12500, a + 400)
            cuts(VIA1, 150, 170, -12915, a + 35, -12585, a + 315)
        if key in ("QU1", "QU2", "IL1", "IL2"):                  # gate head: a stub down to its line
            x = {"QU1": -57000, "QU2": -56200, "IL1": -15000, "IL2": -14200}[key]
            y = GB["P"] if key[-1] == "1" else GB["N"]
            box(M[1], x, a - 50, x + 400, a + 400)
            cuts(VIA1, 150, 170, x, a - 50, x + 400, a + 400)
            box(M[2], x, GB["P"] - 200, x + 400, a + 400)
            cuts(VIA1, 150, 170, x, y - 200, x + 400, y + 200)
        if key in ("IL1", "IL2"):                                # TOP head
            box(M[1], -57000, a - 50, -56400, a + 400)
            cuts(VIA1, 150, 170, -57000, a - 50, -56400, a + 400)
    box(M[2], -13000, YRB - 50, -12500, VDD_Y[0] + 500)
    box(M[2], -16300, YRB - 50, -15800, YRB + 6 * 830 + 400)    # its image west of the IL stubs, on the
    box(M[1], -16300, YRB + 6 * 830 - 50, -15800, YRB + 6 * 830 + 400)   # top dummy (VDD)
    cuts(VIA1, 150, 170, -16215, YRB + 6 * 830 + 35, -15885, YRB + 6 * 830 + 315)
    box(M[2], -57000, YRB + 4 * 830 - 50, -56400, YTOP + 250)
    stack(-57000, YTOP - 250, -56400, YTOP + 250, 2, 4)


def detector():
    """Both XNOR cells, their outputs and TOP on the risers at DC, and IB from the LO buffers' lines."""
    global SY, FX
    det_cell(VIA_A)
    SY, FX = -1, 2 * DC
    det_cell(VIA_B)
    SY, FX = 1, None
    # O2, TOP, O1 risers across the bundle at DC; each quad's O1 band out on the bus side, O2 on the
    # far side, both 0.64 um off the AL connectors; cell A's to the east, cell B's to the west
    for sy, xq in ((1, XQ + 5270), (-1, 2 * DC - XQ - 5270)):   # each quad's edge nearest DC
        xj = xq if sy == 1 else xq - 400                         # the jogs, just outside the quad
        box(M[2], xj, sy * (YX - 460), xj + 400, sy * (YX + 390))        # O1: band 40..390, run 640 under AL1
        box(M[2], xj, sy * (YX + 1510), xj + 400, sy * (YX + 2360))      # O2: band 1510..1860, run 640 over AL2
        box(M[2], xq, sy * (YX - 460), DC + 1050 if sy == 1 else DC + 550, sy * (YX - 110))
        box(M[2], xq, sy * (YX + 2010), DC - 1050 if sy == -1 else DC - 550, sy * (YX + 2360))
        stack(DC + 550, sy * (YX - 960), DC + 1050, sy * (YX - 110), 2, 4)
        stack(DC - 1050, sy * (YX + 2010), DC - 550, sy * (YX + 2860), 2, 4)
    box(M[4], DC + 550, LONG["O1"] - 250, DC + 1050, YX - 110)
    box(M[4], DC - 1050, LONG["O2"] - 250, DC - 550, YX + 2860)
    for x in (DC - 1850, DC + 1350):                             # VSS shields: the O risers see no MIM plate
        box(M[4], x, -12000, x + 500, 12000)
        for y in (-3000, 0, 3000):
            cuts(VIA3, 200, 200, x + 90, y - 160, x + 410, y + 160)
    box(M[4], DC - 250, LONG["TOP"] - 250, DC + 250, YTOP + 250)
    box(M[4], -57000, YTOP - 250, DC + 250, YTOP + 250)          # cell A's TOP line west
    box(M[3], DC - 250, LONG["TOP"] - 250, XTOP + 500, LONG["TOP"] + 250)   # TOP under the O1 riser
    stack(DC - 250, LONG["TOP"] - 250, DC + 250, LONG["TOP"] + 250, 3, 4)
    stack(XTOP, LONG["TOP"] - 250, XTOP + 500, LONG["TOP"] + 250, 3, 4)
    xb = 2 * DC + 56400                                          # cell B's TOP strap down to the TOP line
    box(M[2], xb, LONG["TOP"] - 250, xb + 600, -YTOP - 250)
    stack(xb, LONG["TOP"] - 250, xb + 600, LONG["TOP"] + 250, 2, 4)
    # IB: from each tail's gate line east on met3 to the LO buffer's tail line of its half
    for sy in (1, -1):
        xi = XT + 1605 if sy == 1 else 2 * DC - XT - 2005         # the tail's IB stub, 0.2 um west
        box(M[1], xi, sy * 18200, xi + 400, sy * 19100)
        stack(xi, sy * 18700, xi + 400, sy * 19100, 1, 3)
        box(M[3], xi, sy * 18700, -1800, sy * 19100)
        box(M[3], -2200, sy * 13850, -1800, sy * 19100)
        stack(-2200, sy * 13850, -1800, sy * 14250, 1, 3)
        box(M[1], -2200, sy * (YIB[0] - 200), XB0 + 500, sy * (YIB[0] + 200))


def half(n):
    """One half: the LO buffer and latch columns and their stubs across the bus (n: the nets)."""
    s = n["sfx"]
    # LO buffer: pair of 24 fingers of 8 um (ABBA x 3), tail 2 x 50 fingers, loads, output risers
    xp = XB0 + 15340
    xs, xp1 = mos(xp, 5600, 8000, 150, pair("ABBAABBAABBA", "TB" + s, (n["ON"], n["IP"]), (n["OP"], n["IN"])),
                  {n["ON"]: (300, 2500), n["OP"]: (2800, 5000), "TB" + s: (5300, 7700)},
                  {n["IP"]: 4350, n["IN"]: 3750})
    for g, y in ((n["IP"], 4350), (n["IN"], 3750)):          # inputs east across the whole bus
        box(M[1], xs[0], y - 200, BUS_W1, y + 200)
        bus_via(g, y, 1)
    tail(XB0, "A" * 25, "TB" + s)
    box(M[2], xp, 10900, xp1, YTA + 300)                     # pair sources up to the tail plate
    heads = hpo_row(XB0 + 13005, YR, 4000, 4360, 4)          # dummy, RL1, RL2, dummy
    for i, (lo, hi) in enumerate(heads):
        u0 = XB0 + 13005 + i * 4480
        box(M[1], u0 + 20, hi[1], u0 + 3980, VDD_Y[0])      # VDD heads up to the rail
        if i in (0, 3):                                      # dummies: both heads on VDD
            box(M[1], u0 + 1500, lo[0], u0 + 2500, hi[1])
            continue
        key = "OP" if i == 1 else "ON"
        rx, yl = u0 + 1000, LO_Y[key]
        yt = (8400, 10600) if key == "OP" else (5900, 8100)
        box(M[4], rx, yl - 250, rx + 2000, lo[1])            # met4 riser: LO line, drains, load
        stack(rx, lo[0], rx + 2000, lo[1], 1, 4)
        stack(rx, yt[0], rx + 2000, yt[1], 2, 4)
        cuts(VIA3, 200, 200, rx + 90, yl - 160, rx + 1910, yl + 160)
    for key, y in LO_Y.items():                              # LO bundle: one length for all four
        box(M[3], XW, y - 250, XB0 + 24965, y + 250)
        pin(n[key], 3, XW, y - 250, XW + 500, y + 250)
    for y in (0, 3000):                                      # grounded lines, tied to the ring
        box(M[3], RING[0] - 1000, y - 250, XC0, y + 250)
        stack(RING[0] - 1000, y - 250, RING[0], y + 250, 1, 3)

    # latch: clock pair (W 4), data and hold pairs (lvt, W 3), tail 2 x 16, loads and level shift
    xc, yc, yd = XL0 + 2680, 4200, 10600
    xs, xc1 = mos(xc, yc, 4000, 150, pair("ABBA", "TL" + s, ("SD" + s, n["CK"]), ("SR" + s, n["CKB"])),
                  {"TL" + s: (150, 1150), "SD" + s: (1500, 2500), "SR" + s: (2850, 3850)},
                  {n["CK"]: 2950, n["CKB"]: 2350})
    for y in (2950, 2350):
        box(M[1], xs[2], y - 200, S3 + 400, y + 200)
    stack(S1, 2750, S1 + 400, 3150, 1, 2)                    # near tap: CK to its own half's line
    box(M[2], S1, CLK_Y - 250, S1 + 400, 3150)
    stack(S1, CLK_Y - 250, S1 + 400, CLK_Y + 250, 2, 3)
    sf = S2 if SY == 1 else S3                               # far tap: CKB across the axis
    stack(sf, 2150, sf + 400, 2550, 1, 2)
    box(M[2], sf, -CLK_Y - 250, sf + 400, 2550)
    stack(sf, -CLK_Y - 250, sf + 400, -CLK_Y + 250, 2, 3)
    box(M[2], xc1, yc + 150, XL0 + 12800, yc + 1150)        # tail current in, from the T riser
    box(M[2], XL0 + 11300, yc + 150, XL0 + 12800, YTA + 300)
    trk = {"SD" + s: (150, 850), n["Q"]: (1100, 1900), n["QB"]: (2150, 2850)}
    xs, xd1 = mos(XL0, yd, 3000, 150, pair("ABBA", "SD" + s, (n["QB"], n["D"]), (n["Q"], n["DB"])),
                  trk, {n["D"]: 9350, n["DB"]: 8750}, lvt=True)
    trk["SR" + s] = trk.pop("SD" + s)
    mos(xd1 + 700, yd, 3000, 150, pair("ABBA", "SR" + s, (n["Q"], n["QB"]), (n["QB"], n["Q"])),
        trk, {n["QB"]: 9350, n["Q"]: 8750}, lvt=True)
    box(LVTN, xd1, yd - 310, xd1 + 700, yd + 3310)
    for key in ("Q", "QB"):                                  # output tracks run on over both pairs
        box(M[2], xd1, yd + trk[n[key]][0], xd1 + 700, yd + trk[n[key]][1])
    for x, y0 in ((XL0 + 4200, yc + 1500), (XL0 + 5500, yc + 2850)):       # SD, SR down to the clock pair
        stack(x, y0, x + 600, y0 + 1000, 2, 3)
        stack(x, yd + 150, x + 600, yd + 850, 2, 3)
        box(M[3], x, y0, x + 600, yd + 850)
    for net, y, x in ((n["Q"], 8750, XL0 + 7800), (n["QB"], 9350, XL0 + 9000)):   # hold pair's gates
        t0, t1 = trk[net]
        stack(x, y - 200, x + 500, y + 200, 1, 3)
        stack(x, yd + t0, x + 500, yd + t1, 2, 3)
        box(M[3], x, y - 200, x + 500, yd + t1)
    for key, y, level in (("D", 9350, 1), ("DB", 8750, 1), ("Q", yd + 1500, 2), ("QB", yd + 2500, 2)):
        box(M[level], BUS_W0, y - 200, XL0 + 2000, y + 200)  # west across the whole bus
        bus_via(n[key], y, level)
    tail(XL0, "A" * 8, "TL" + s)
    heads = hpo_row(XL0 - 3500, YR, 4000, 4900, 4)           # dummy, RL1, RL2, dummy
    for i, (lo, hi) in enumerate(heads):
        u0 = XL0 - 3500 + i * 4480
        if i < 3:
            box(M[1], u0 + 3980, hi[0], u0 + 4500, hi[1])   # TOP heads joined, dummies on TOP
        if i in (0, 3):
            box(M[1], u0 + 1500, lo[0], u0 + 2500, hi[1])
            continue
        rx, t = u0 + 1000, trk[n["Q"] if i == 1 else n["QB"]]
        px = rx + 300 if i == 1 else rx + 40
        box(M[4], rx, yd + t[0], rx + 2000, lo[1])            # met4 riser: output track to load
        stack(rx, lo[0], rx + 2000, lo[1], 1, 4)
        stack(px, yd + t[0], px + 800, yd + t[1], 2, 4)
    lo, hi = gpo(XL0 + 14500, 28310, 2000, 7700)             # RSH: VDD head at the rail, TOP below
    xt = XL0 + 12000                                         # TOP: the east dummy's head to RSH
    stack(xt, 34700, xt + 1500, 36300, 1, 2)
    box(M[2], xt, lo[0], xt + 1500, 36300)
    box(M[2], xt, lo[0], XL0 + 16425, lo[1])
    stack(XL0 + 14575, lo[0], XL0 + 16425, lo[1], 1, 2)

    # rails: VSS between the tail rows (tapped, met3 strap tied where no T plate covers it), VDD
    x0 = SPINE[0] + 600
    box(M[1], x0, RAIL[0], XC0 + 17800, RAIL[1])
    box(TAP, x0, RAIL[0] + 100, XC0 + 17800, RAIL[1] - 100)
    box(PSDM, x0 - 125, RAIL[0] - 25, XC0 + 17925, RAIL[1] + 25)
    box(LI, x0, RAIL[0] + 100, XC0 + 17800, RAIL[1] - 100)
    cuts(LICON, 170, 170, x0 + 120, RAIL[0] + 220, XC0 + 17680, RAIL[1] - 220)
    cuts(MCON, 170, 190, x0 + 120, RAIL[0] + 220, XC0 + 17680, RAIL[1] - 220)
    box(M[3], x0, RAIL[0] + 100, XC0 + 17800, RAIL[1] - 100)
    stack(x0, RAIL[0] + 100, SPINE[1], RAIL[1] - 100, 1, 4)
    for x0, x1 in ((44000, 49500), (XL0 + 15510, XL0 + 15960), (XC0 + 17170, XC0 + 17800)):
        stack(x0, RAIL[0] + 100, x1, RAIL[1] - 100, 1, 3)
    stack(RING[0] + 500, VDD_Y[0], XC0 + 73700, VDD_Y[1], 1, 3)
    for y in YIB:                                            # IB lines: all tails of this half
        box(M[1], XB0 + 500, y - 200, XC0 + 16700 if SY == 1 else XL0 + 16700, y + 200)
        cuts(VIA1, 150, 170, XL0 + 16185, y - 115, XL0 + 16615, y + 115)


def ck_side(g, c, ck):
    """North (SY = 1: GP, CP, CKP) or south (SY = -1: GN, CN, CKN) of the clock buffer: the gate
    line's strip to the low-pass resistor RF and the coupling MIM, whose top plate leaves east."""
    stack(XC0 + 1000, 3050, XC0 + 4000, 3450, 1, 3)          # gate line up to its met3 strip
    box(M[3], XC0 + 1000, 3050, XC0 + 49900, 3650)
    box(M[3], XC0 + 7600, 3050, XC0 + 8600, 11680)          # to RB's gate end
    stack(XC0 + 7600, 10680, XC0 + 8600, 11680, 1, 3)
    (lo, hi), = hpo_row(2850, XC0 + 50080, 1000, 1500, 1, turn=True)   # RF: gate west, MIM east
    stack(XC0 + 48200, 3050, XC0 + 49900, 3650, 1, 3)
    stack(XC0 + 51700, 2870, XC0 + 53500, 3830, 1, 3)
    box(M[3], XC0 + 51700, 2870, XC0 + 54500, 4200)
    mim(XC0 + 54500, 4500, 16000, 16000)
    box(M[4], XC0 + 70500, 10500, XE + 1000, 14500)
    pin(ck, 4, XE, 10500, XE + 1000, 14500)


def ckbuf():
    """Clock buffer on the axis: pair (CKBN drains north, CKBP south, GP gates contacted north,
    GN south), its tail with XMIB in the north tail rows, the loads turned along x beside it; then
    the duty corrector's crossed gate MIMs, its correction pair with tails and RD, the low-pass
    RFs and the coupling MIMs; the integrator north (mirror, pair, tail) and south (its MIM, the
    detector's loads RO)."""
    _, x1 = mos(XC0, -2000, 4000, 150, pair("ABBA", "TC", ("CKBN", "GP"), ("CKBP", "GN")),
                {"CKBP": (150, 1150), "TC": (1500, 2500), "CKBN": (2850, 3850)}, {"GP": 3250, "GN": -3250},
                up=("GP",))
    for y in (CLK_Y, -CLK_Y):                                # clock lines: latches <- pair -> loads
        box(M[3], S1, y - 250, XC0 + 9000, y + 250)
        cuts(VIA2, 200, 200, XC0 + 100, y - 165, x1 - 100, y + 165)
        stack(XC0 + 7300, y - 250, XC0 + 9000, y + 250, 1, 3)
    box(M[2], x1, -500, XC0 + 6400, 500)                     # tail current, up to the tail rows
    box(M[2], XC0 + 5400, -500, XC0 + 6400, YTA + 300)
    tail(XC0, "AAAABAAAA", "TC")
    # loads RL1 (south, CKBP), RL2 (north, CKBN) side by side with dummies; RB1 north, RB2 south
    rl = hpo_row(-8720, XC0 + 9080, 4000, 4900, 4, turn=True)
    rbn = hpo_row(9200, XC0 + 9480, 1000, 4500, 3, turn=True)
    rbs = hpo_row(-13160, XC0 + 9480, 1000, 4500, 3, turn=True)
    box(RPM, XC0 + 6800, -13360, XC0 + 16260, 13360)
    box(PSDM, XC0 + 6890, -13270, XC0 + 16170, 13270)
    box(M[1], XC0 + 13955, -13140, XC0 + 16000, 13140)      # TOP: every east head
    for a0, w, units, dummies in ((-8720, 4000, rl, (0, 3)), (9200, 1000, rbn, (0, 2)), (-13160, 1000, rbs, (0, 2))):
        for i in dummies:                                    # dummies on TOP
            u0 = a0 + i * (w + 480)
            box(M[1], units[i][0][0], u0 + 20, units[i][1][1], u0 + w - 20)
    lo, hi = gpo(-24000, XC0 + 1800, 2000, 13300, turn=True)  # RSH south: VDD west, TOP east
    stack(XC0 + 14000, -13140, XC0 + 15900, -12500, 1, 2)
    box(M[2], XC0 + 14000, -23925, XC0 + 15900, -12500)
    stack(hi[0], -23925, hi[1], -22075, 1, 4)
    box(M[4], XC0 + 15200, LONG["TOP"] - 250, XC0 + 15900, -22075)   # TOP from the detector's bias
    stack(lo[0], -23925, lo[1], -22075, 1, 2)
    box(M[2], lo[0], -VDD_Y[0], lo[1], -22075)
    # crossed gate MIMs CF1 (top GP, bottom GN) and CF2 (top GN, bottom GP) on the axis
    mim(XC0 + 19000, -1500, 3000, 3000, 140)
    mim(XC0 + 23500, -1500, 3000, 3000, 140)
    for x, sg in ((XC0 + 19500, 1), (XC0 + 24000, -1)):      # top plate to one strip, bottom to the other
        box(M[4], x, 0, x + 2000, sg * 3650)
        cuts(VIA3, 200, 200, x + 90, min(sg * 3140, sg * 3560), x + 1910, max(sg * 3140, sg * 3560))
        box(M[3], x, 0, x + 2000, -sg * 3650)
    # correction pair MC1 (GP, INT, SC1) and MC2 (GN, REF, SC2), side by side, RD between, each
    # with its tail (one IB unit) on its outer side and a p-tap beyond
    for x in (XC0 + 26700, XC0 + 46200):
        for layer in (TAP, LI, M[1]):
            box(layer, x, -2000, x + 500, 2000)
        box(PSDM, x - 125, -2125, x + 625, 2125)
        cuts(LICON, 170, 170, x + 120, -1880, x + 380, 1880)
        cuts(MCON, 170, 190, x + 120, -1880, x + 380, 1880)
        stack(x, -1500, x + 500, 1500, 1, 2)
        box(M[2], x, -20600, x + 500, 1500)
        stack(x, -RAIL[1] + 100, x + 500, -RAIL[0] - 100, 1, 2)
    mos(XC0 + 27700, -2000, 4000, 500, (["VSS", "VSS", "SC1", "SC1"], ["-", "IB", "-"]),
        {"SC1": (150, 1150), "VSS": (2850, 3850)}, {"IB": -5500})
    mos(XC0 + 31800, -2000, 4000, 500, (["SC1", "SC1", "GP", "SC1", "SC1"], ["-", "INT", "INT", "-"]),
        {"SC1": (150, 1150), "GP": (2850, 3850)}, {"INT": -4500}, lvt=True)
    hpo_row(XC0 + 36200, -500, 1000, 1000, 1)
    mos(XC0 + 38000, -2000, 4000, 500, (["SC2", "SC2", "GN", "SC2", "SC2"], ["-", "REF", "REF", "-"]),
        {"GN": (150, 1150), "SC2": (2850, 3850)}, {"REF": 4500}, up=("REF",), lvt=True)
    mos(XC0 + 42100, -2000, 4000, 500, (["SC2", "SC2", "VSS", "VSS"], ["-", "IB", "-"]),
        {"SC2": (2850, 3850), "VSS": (150, 1150)}, {"IB": -5500})
    for x0, x1 in ((XC0 + 31310, XC0 + 31800), (XC0 + 41610, XC0 + 42100)):
        box(NSDM, x0, -2125, x1, 2125)                       # one n+ implant over the row
    box(M[2], XC0 + 26700, 850, XC0 + 27700, 1850)          # tails' sources to the taps
    box(M[2], XC0 + 44880, -1850, XC0 + 46700, -850)
    box(M[2], XC0 + 30480, -1850, XC0 + 37180, -850)        # SC1: tail, MC1, RD's south end
    cuts(VIA1, 150, 170, XC0 + 36305, -1765, XC0 + 37095, -935)
    box(M[2], XC0 + 36220, 850, XC0 + 42100, 1850)          # SC2: RD's north end, MC2, tail
    cuts(VIA1, 150, 170, XC0 + 36305, 935, XC0 + 37095, 1765)
    for x, sg in ((XC0 + 32600, 1), (XC0 + 38200, -1)):        # drains up to GP, down to GN
        stack(x, min(sg * 850, sg * 1850), x + 2600, max(sg * 850, sg * 1850), 2, 3)
        box(M[3], x, min(sg * 850, sg * 3650), x + 2600, max(sg * 850, sg * 3650))
    box(M[1], XC0 + 16300, -5700, XC0 + 45710, -5300)       # IB: tails' gate line, down from the north
    stack(XC0 + 16300, -5700, XC0 + 16700, -5300, 1, 2)
    box(M[2], XC0 + 16300, -5700, XC0 + 16700, YIB[0] + 200)
    stack(XC0 + 16300, YIB[0] - 200, XC0 + 16700, YIB[0] + 200, 1, 2)
    box(M[1], XC0 + 16700, YIB[0] - 200, XC0 + 36590, YIB[0] + 200)
    # integrator: pair MS (O1, O2 in; REF, INT out), its tail MTS, the lvt pfet mirror MP above
    mos(XC0 + 18800, 7500, 4000, 2000, pair("AB", "TS", ("REF", "O1"), ("INT", "O2")),
        {"TS": (150, 1150), "INT": (1500, 2500), "REF": (2850, 3850)}, {"O1": 6250, "O2": 5650})
    mos(XC0 + 35000, 7500, 4000, 500, (["VSS", "VSS", "TS", "TS"], ["-", "IB", "-"]),
        {"TS": (150, 1150), "VSS": (1500, 2500)}, {"IB": 12750}, up=("IB",))
    box(M[1], XC0 + 36190, 12550, XC0 + 36590, YIB[0] + 200)
    box(M[2], XC0 + 33070, 7650, XC0 + 35000, 8650)         # TS
    box(M[2], XC0 + 33070, 9000, XC0 + 34300, 10000)        # INT and REF out east to their risers
    box(M[2], XC0 + 33070, 10350, XC0 + 39000, 11350)
    box(M[2], XC0 + 37780, 9000, XC0 + 40000, 10000)        # the tail's VSS up to the north rail
    box(M[2], XC0 + 39500, 9000, XC0 + 40000, RAIL[1])
    stack(XC0 + 39500, RAIL[0] + 100, XC0 + 40000, RAIL[1] - 100, 1, 2)
    for key, y, x, x1 in (("O1", 6250, XO["O1"][1], XC0 + 24000), ("O2", 5650, XO["O2"][1], XC0 + 28500)):
        box(M[1], x, y - 200, x1, y + 200)
        stack(x, y - 250, x + 500, y + 250, 1, 4)
    mos(XC0 + 18800, 23500, 8000, 4000, pair("ABBA", "VDD", ("REF", "REF"), ("INT", "REF")),
        {"REF": (300, 3500), "INT": (4500, 7700)}, {"REF": 22250}, rail=("VDD", 32000), diode=("REF",),
        lvt=True, pch=True)
    x1 = XC0 + 18800 + 290 + 10 * 4330
    for layer in (TAP, LI):                                  # n-tap and the mirror's VDD
        box(layer, XC0 + 18800, 32000, x1, 32800)
    box(NSDM, XC0 + 18675, 31875, x1 + 125, 32925)
    cuts(LICON, 170, 170, XC0 + 18920, 32120, x1 - 120, 32680)
    cuts(MCON, 170, 190, XC0 + 18920, 32120, x1 - 120, 32680)
    box(M[1], XC0 + 18800, 32000, x1, VDD_Y[0])
    box(NWELL, XC0 + 18300, 23100, x1 + 500, 33200)
    for x, y0, y1 in ((XC0 + 33300, -4700, 31200), (XC0 + 38000, 4300, 27000)):   # INT, REF risers
        box(M[4], x, y0, x + 1000, y1)
        stack(x, y0, x + 1000, y0 + 400, 1, 4)
    box(M[4], XC0 + 33300, -30100, XC0 + 34300, -4700)
    box(M[1], XC0 + 33300, -4700, XC0 + 34300, -4300)
    box(M[1], XC0 + 38000, 4300, XC0 + 40005, 4700)
    for x, y0, y1 in ((XC0 + 33300, 9000, 10000), (XC0 + 38000, 10350, 11350), (XC0 + 33300, 28000, 31200),
                      (XC0 + 38000, 23800, 27000)):
        stack(x, y0, x + 1000, y1, 2, 4)
    mim(XC0 + 21000, -30100, 24000, 24000)                   # CI: INT on top, VSS below
    stack(XC0 + 20550, -RAIL[1] + 100, XC0 + 20950, -RAIL[0] - 100, 1, 3)
    for y0, y1 in ((RAIL[0], RAIL[1]), (-RAIL[1], -RAIL[0])):   # the tail rails run on east
        box(M[1], XC0 + 17800, y0, XC0 + 46700, y1)
        box(TAP, XC0 + 17800, y0 + 100, XC0 + 40500, y1 - 100)
        box(PSDM, XC0 + 17675, y0 - 25, XC0 + 40625, y1 + 25)
        box(LI, XC0 + 17800, y0 + 100, XC0 + 40500, y1 - 100)
        cuts(LICON, 170, 170, XC0 + 17920, y0 + 220, XC0 + 40380, y1 - 220)
        cuts(MCON, 170, 190, XC0 + 17920, y0 + 220, XC0 + 40380, y1 - 220)
    # the detector's loads RO1 (O1), RO2 (O2) with dummies, along the south rail
    ro = hpo_row(-35700, XC0 + 20880, 1000, 45000, 4, turn=True)
    for i, ((lo, hi), key) in enumerate(zip(ro, ("d", "O1", "O2", "d"))):
        a = -35700 + i * 1480
        if key == "d":
            box(M[1], lo[0], a + 20, hi[1], a + 980)
        else:
            x = XO[key][1]
            stack(x, a, x + 500, a + 1000, 2, 4)
            box(M[2], x, a + 200, XC0 + 20000, a + 800)
            stack(XC0 + 19000, a + 20, XC0 + 20000, a + 980, 1, 2)
    box(M[1], XC0 + 66000, -VDD_Y[0], XC0 + 67900, -30280)  # VDD ends
    box(M[3], XC0 + 72200, -VDD_Y[1], XC0 + 73700, VDD_Y[1])  # VDD strap: both rails
    ck_side("GP", "CP", "CKP")


TOPN = dict(sfx="i", Q="LIP", QB="LIN", D="LQP", DB="LQN", CK="CKBN", CKB="CKBP", OP="LOIP", ON="LOIN",
            IP="LIP", IN="LIN")
BOTN = dict(sfx="q", Q="LQN", QB="LQP", D="LIP", DB="LIN", CK="CKBP", CKB="CKBN", OP="LOQN", ON="LOQP",
            IP="LQN", IN="LQP")

half(TOPN)
ckbuf()
SY = -1
half(BOTN)
ck_side("GN", "CN", "CKN")
SY = 1
detector()

# the latch bus: four met4 lines of one length spanning both halves
for net, x in BUS_X.items():
    box(M[4], x, -BUS_Y, x + 600, BUS_Y)
# IB: one met2 strap joining the four IB lines, up to its pin on the north edge
box(M[2], XL0 + 16100, -YIB[1] - 200, XL0 + 16700, YIB[1] + 200)
stack(XL0 + 16100, YIB[1] - 200, XL0 + 16700, YIB[1] + 200, 2, 4)
box(M[4], XL0 + 16100, YIB[1] - 200, XL0 + 16700, RING[3] + 1000)
pin("IB", 4, XL0 + 16100, RING[3], XL0 + 16700, RING[3] + 1000)
pin("VDD", 3, RING[0] + 500, VDD_Y[0], RING[0] + 2500, VDD_Y[1])
# the detector's outputs and TOP on met4 over the south VDD rail, between the detector's risers
# and the clock buffer's integrator (O1, O2) and level shift (TOP)
for key, y in LONG.items():
    x0, x1 = (XTOP, XC0 + 15900) if key == "TOP" else (XO[key][0], XO[key][1] + 500)
    box(M[4], x0, y - 250, x1, y + 250)
box(M[4], XO["O1"][1], LONG["O1"] - 250, XO["O1"][1] + 500, 6450)
box(M[4], XO["O2"][1], LONG["O2"] - 250, XO["O2"][1] + 500, 5850)
# VSS spine (met4): the tail rails, the axis's grounded line, the ring; the VSS pin on the north edge
box(M[4], SPINE[0], -RAIL[1], SPINE[1], RING[3] + 1000)
stack(SPINE[0], RING[3], SPINE[1], RING[3] + 1000, 1, 4)
cuts(VIA3, 200, 200, SPINE[0] + 90, -160, SPINE[1] - 90, 160)
pin("VSS", 4, SPINE[0], RING[3], SPINE[1], RING[3] + 1000)

# p-taps under the axis's grounded line and beside the clock buffer's pair, tied to that line:
# every n-diffusion within 15 um of a tap (LU.2)
for x0, y0, x1, y1 in ((RING[0], -250, XC0 - 1000, 250), (XC0 - 1000, -2000, XC0 - 500, 2000)):
    for layer in (TAP, LI, M[1]):
        box(layer, x0, y0, x1, y1)
    box(PSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    cuts(LICON, 170, 170, x0 + 120, y0 + 120, x1 - 120, y1 - 120)
    cuts(MCON, 170, 190, x0 + 120, y0 + 120, x1 - 120, y1 - 120)
for x in (RING[0] + 200, 30000, XL0 + 3000):
    stack(x, -250, x + 600, 250, 1, 3)
stack(XC0 - 1000, -250, XC0 - 500, 250, 1, 3)

# p-tap guard ring to VSS around everything: VSS is the one ground tapping the substrate
rx0, ry0, rx1, ry1 = RING
for (a, b, c, d) in ((rx0 - 1000, ry0 - 1000, rx1 + 1000, ry0), (rx0 - 1000, ry1, rx1 + 1000, ry1 + 1000),
                     (rx0 - 1000, ry0, rx0, ry1), (rx1, ry0, rx1 + 1000, ry1)):
    for layer in (TAP, LI, M[1]):
        box(layer, a, b, c, d)
    box(PSDM, a - 125, b - 125, c + 125, d + 125)
    cuts(LICON, 170, 170, a + 120, b + 120, c - 120, d - 120)
    cuts(MCON, 170, 190, a + 120, b + 120, c - 120, d - 120)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pqm_lo_div2.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib = gdstk.Library("pqm_lo_div2", unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"pqm_lo_div2: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um^2 -> {out}")
