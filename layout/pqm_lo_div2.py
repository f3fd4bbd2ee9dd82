"""pqm_lo_div2: the drawn LO path (sky130A), one gdstk script, flat.

    python3 layout/pqm_lo_div2.py build/gds/pqm_lo_div2.gds

Floorplan (x east, y north, the axis y = 0 between the I half and the Q half):
  north half  XBI (LO buffer) | latch bus | XLI (latch)   each as rows: pair(s), tail rows around a
  south half  XBQ             |           | XLQ           VSS rail, load row, VDD rail at the edge
  axis        the LO bundle leaves west (core's order, grounded lines between), the clock lines
              CKBN/CKBP come from the clock buffer east of the latches
  east        clock buffer (XCK, XMIB in its tail rows, MIMs north and south), then 60 x 50 um kept
              free for the duty corrector
The south half is the north half mirrored about the axis, its nets mapped so that every
mirrored device is the Q twin of the I one (the latch and buffer pairs drawn with their P and N
sides exchanged). The four latch nets run on one bus of equal met4 lines spanning both halves.
Layers and rules from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech and the KLayout deck
sky130A_mr.drc. All coordinates are integers in nm (on the 5 nm grid).
"""
import math
import os
import sys

import gdstk

DIFF, TAP, NSDM, PSDM, LVTN = (65, 20), (65, 44), (93, 44), (94, 20), (125, 44)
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


def box(layer, x0, y0, x1, y1):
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
    for x in fill(x0, x1, size, space):
        for y in fill(y0, y1, size, space):
            box(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, lo, hi):
    """Metal lo..hi on one rectangle with via arrays between (0 = li, 4 = met4)."""
    for level in range(lo, hi + 1):
        box(M[level], x0, y0, x1, y1)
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


def mos(x0, y0, w, l, nets, tracks, gl, up=(), rail=None, diode=(), lvt=False):
    strips, gates = nets
    p = l + 330
    xs = [x0 + 145 + k * p for k in range(len(strips))]
    x1 = xs[-1] + 145
    box(DIFF, x0, y0, x1, y0 + w)
    box(NSDM, x0 - 125, y0 - 125, x1 + 125, y0 + w + 125)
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
            box(POLY, xs[k] + 165, y0 - 130, xs[k] + 165 + l, y0 + w + 130)
        a, b = xs[i] + 165, xs[j] + 165 + l
        if g == "-":
            xo = xs[0] if i == 0 else xs[-1]
            a, b = min(a, xo - 145), max(b, xo + 145)
        ya, yb = (y0 + w + 130, y0 + w + 460) if top else (y0 - 460, y0 - 130)
        box(POLY, a, ya, b, yb)
        box(LI, a, ya, b, yb)
        bars.setdefault(top, []).append((a, b, ya, yb))
        if g == "-":
            box(LICON, xo - 85, ya + 80, xo + 85, yb - 80)
            box(LI, xo - 85, min(ya, y0 + 60), xo + 85, max(yb, y0 + w - 60))
            continue
        cuts(LICON, 170, 170, a + 50, ya + 80, b - 50, yb - 80)
        yl = gl[g]
        for k in range(i + 1, j + 1, 2):
            box(LI, xs[k] - 85, min(yl - 165, ya), xs[k] + 85, max(yl + 165, yb))
            box(MCON, xs[k] - 85, yl - 85, xs[k] + 85, yl + 85)
            lo, hi = lines.get(g, (xs[k], xs[k]))
            lines[g] = (min(lo, xs[k]), max(hi, xs[k]))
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


def mim(x0, y0, w, l):
    """sky130_fd_pr__cap_mim_m3_1: CAPM w x l on a met3 bottom plate, via3s to the met4 top plate."""
    box(CAPM, x0, y0, x0 + w, y0 + l)
    box(M[3], x0 - 500, y0 - 500, x0 + w + 500, y0 + l + 500)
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
XW, XE = -4500, 169000                 # west edge (LO pins); ring's inner east edge, 60 um past the
                                       # clock buffer's VDD strap: the duty corrector's room
RING = (-2000, -39600, XE, 39600)      # inner edge of the p-tap guard ring, 1 um wide
LO_Y = {"ON": 1000, "OP": 2000}        # LO lines (met3, 0.5 um); VSS lines at 0 and 3000
CLK_Y = 1500                           # clock lines (met3, 0.5 um): CKBN north, CKBP south
S1, S2, S3 = XL0 + 8300, XL0 + 9300, XL0 + 10300    # clock taps: near line, far line (N, S half)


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
    box(M[1], RING[0], RAIL[0], XC0 + 17800, RAIL[1])
    box(TAP, RING[0], RAIL[0] + 100, XC0 + 17800, RAIL[1] - 100)
    box(PSDM, RING[0] - 125, RAIL[0] - 25, XC0 + 17925, RAIL[1] + 25)
    box(LI, RING[0], RAIL[0] + 100, XC0 + 17800, RAIL[1] - 100)
    cuts(LICON, 170, 170, RING[0] + 120, RAIL[0] + 220, XC0 + 17680, RAIL[1] - 220)
    cuts(MCON, 170, 190, RING[0] + 120, RAIL[0] + 220, XC0 + 17680, RAIL[1] - 220)
    box(M[3], RING[0], RAIL[0] + 100, XC0 + 17800, RAIL[1] - 100)
    for x0, x1 in ((RING[0] + 100, -400), (44000, 49500), (XL0 + 15510, XL0 + 15960), (XC0 + 17170, XC0 + 17800)):
        stack(x0, RAIL[0] + 100, x1, RAIL[1] - 100, 1, 3)
    stack(RING[0] + 500, VDD_Y[0], XC0 + 39000, VDD_Y[1], 1, 3)
    for y in YIB:                                            # IB lines: all tails of this half
        box(M[1], XB0 + 500, y - 200, XC0 + 16500 if SY == 1 else XL0 + 16700, y + 200)
        cuts(VIA1, 150, 170, XL0 + 16185, y - 115, XL0 + 16615, y + 115)


def ck_side(g, ck):
    """North (SY = 1: GP, CKP) or south (SY = -1: GN, CKN) of the clock buffer: the gate line's
    net to its bias resistor and its coupling MIM, whose top plate leaves to the edge as the pin."""
    stack(XC0 + 1000, 3050, XC0 + 4000, 3450, 1, 3)
    box(M[3], XC0 + 1000, 3050, XC0 + 18700, 3650)
    box(M[3], XC0 + 7600, 3050, XC0 + 8600, 10430)
    stack(XC0 + 7600, 9980, XC0 + 8600, 10430, 1, 3)
    mim(XC0 + 19200, 3000, 16000, 16000)
    box(M[4], XC0 + 26200, 19000, XC0 + 28200, RING[3] + 1000)
    pin(ck, 4, XC0 + 26200, RING[3], XC0 + 28200, RING[3] + 1000)


def ckbuf():
    """Clock buffer on the axis: pair (CKBN drains north, CKBP south, GP gates contacted north,
    GN south), its tail with XMIB in the north tail rows, the loads turned along x beside it."""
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
    rbn = hpo_row(9200, XC0 + 9480, 350, 4500, 3, turn=True)
    rbs = hpo_row(-11210, XC0 + 9480, 350, 4500, 3, turn=True)
    box(RPM, XC0 + 6800, -11410, XC0 + 16260, 11410)
    box(PSDM, XC0 + 6890, -11320, XC0 + 16170, 11320)
    box(M[1], XC0 + 13955, -11190, XC0 + 16000, 11190)      # TOP: every east head
    for a0, w, units in ((-8720, 4000, rl), (9200, 350, rbn), (-11210, 350, rbs)):
        for i, (lo, hi) in enumerate(units):
            if (w, i) in ((4000, 0), (4000, 3), (350, 0), (350, 2)):    # dummies on TOP
                u0 = a0 + i * (w + 480)
                box(M[1], lo[0], u0 + 20, hi[1], u0 + w - 20)
    lo, hi = gpo(-1000, XC0 + 17390, 2000, 16100, turn=True)  # RSH: TOP west, VDD east
    box(M[1], XC0 + 16000, -925, lo[1], 925)
    stack(hi[0], -925, hi[1], 925, 1, 3)
    box(M[3], hi[0], -925, XC0 + 39000, 925)
    box(M[3], XC0 + 37000, -VDD_Y[1], XC0 + 39000, VDD_Y[1])  # VDD strap: both rails
    ck_side("GP", "CKP")


TOPN = dict(sfx="i", Q="LIP", QB="LIN", D="LQP", DB="LQN", CK="CKBN", CKB="CKBP", OP="LOIP", ON="LOIN",
            IP="LIP", IN="LIN")
BOTN = dict(sfx="q", Q="LQN", QB="LQP", D="LIP", DB="LIN", CK="CKBP", CKB="CKBN", OP="LOQN", ON="LOQP",
            IP="LQN", IN="LQP")

half(TOPN)
ckbuf()
SY = -1
half(BOTN)
ck_side("GN", "CKN")
SY = 1

# the latch bus: four met4 lines of one length spanning both halves
for net, x in BUS_X.items():
    box(M[4], x, -BUS_Y, x + 600, BUS_Y)
# IB: one met2 strap joining the four IB lines, up to its pin on the north edge
box(M[2], XL0 + 16100, -YIB[1] - 200, XL0 + 16700, YIB[1] + 200)
stack(XL0 + 16100, YIB[1] - 200, XL0 + 16700, YIB[1] + 200, 2, 4)
box(M[4], XL0 + 16100, YIB[1] - 200, XL0 + 16700, RING[3] + 1000)
pin("IB", 4, XL0 + 16100, RING[3], XL0 + 16700, RING[3] + 1000)
pin("VDD", 3, RING[0] + 500, VDD_Y[0], RING[0] + 2500, VDD_Y[1])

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
pin("VSS", 1, rx0 - 1000, ry1, rx0 + 2000, ry1 + 1000)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pqm_lo_div2.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib = gdstk.Library("pqm_lo_div2", unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"pqm_lo_div2: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um^2 -> {out}")
