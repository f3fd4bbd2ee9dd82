"""pqm_quad_core: the drawn switching core of the Bixer (sky130A), one gdstk script.

    python3 layout/pqm_quad_core.py build/gds/pqm_quad_core.gds

Floorplan (x east, y north, the switch array's centre at the origin):
  west   XP, XN enter; RS column (dummy, SIP, SQP, SQN, SIN, dummy), four met4 risers SIP..SQN
  middle 2 x 4 switch array in one p-tap ring; LO bundle on met3 in the channel between the rows
  east   four met4 drain risers, RL bank (two rows of 8 + 2 dummies), IP/IN/QP/QN and LO leave east
Layers and rules from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (cifinput, extract) and
the KLayout deck sky130A_mr.drc. All coordinates are integers in nm (on the 5 nm grid).
"""
import math
import os
import sys

import gdstk

# GDS layer/datatype (sky130A.tech cifinput 'calma' lines)
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
POLY, POLYRES, RPM, NPC = (66, 20), (66, 13), (86, 20), (95, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
M = {0: (67, 20), 1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20)}      # li, met1..met4
CUT = {1: ((67, 44), 170, 190, 60),    # mcon: size, space, metal enclosure (m1.4/m1.5)
       2: ((68, 44), 150, 170, 85),    # via1 (via.4a/5a, m2.4/5)
       3: ((69, 44), 200, 200, 85),    # via2 (via2.4/5, m3.4)
       4: ((70, 44), 200, 200, 90)}    # via3 (via3.4/5, m4.3)

cell = gdstk.Cell("pqm_quad_core")


def box(layer, x0, y0, x1, y1, rot=False):
    """A rectangle in nm. rot=True turns it 180 degrees about the origin (the switch array's point
    symmetry); rot="my" mirrors it about the x axis (the second RL row)."""
    if rot == "my":
        y0, y1 = -y1, -y0
    elif rot:
        x0, y0, x1, y1 = -x1, -y1, -x0, -y0
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def fill(n0, n1, size, space):
    """Start coordinates of as many cuts as fit in [n0, n1], centred on the 5 nm grid."""
    n = (n1 - n0 - size) // (size + space) + 1
    if n < 1:
        return []
    slack = n1 - n0 - (n * size + (n - 1) * space)
    start = n0 + 5 * math.ceil(slack / 2 / 5)
    return [start + i * (size + space) for i in range(n)]


def cuts(layer, size, space, x0, y0, x1, y1, rot=False):
    for x in fill(x0, x1, size, space):
        for y in fill(y0, y1, size, space):
            box(layer, x, y, x + size, y + size, rot)


def stack(x0, y0, x1, y1, lo, hi, rot=False):
    """Metal lo..hi on one rectangle with via arrays between (0 = li, 4 = met4)."""
    for level in range(lo, hi + 1):
        box(M[level], x0, y0, x1, y1, rot)
    for level in range(lo + 1, hi + 1):
        layer, size, space, enc = CUT[level]
        cuts(layer, size, space, x0 + enc, y0 + enc, x1 - enc, y1 - enc, rot)


def label(text, level, x, y, port=True):
    """Text on the metal's pin purpose (ports) or label purpose (probed inner nets), in the top cell."""
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=M[level][0], texttype=16 if port else 5))


def pin(text, level, x0, y0, x1, y1):
    box((M[level][0], 16), x0, y0, x1, y1)
    label(text, level, (x0 + x1) // 2, (y0 + y1) // 2)


# ---------------------------------------------------------------------------------------------
# Switch array: 2 rows x 4 blocks. A block is one half of a source-sharing pair, 8 fingers of
# 10 um, interdigitated A A B B B B A A around shared source strips (S DA S DB S DB S DA S), so
# both switches of the pair have one centroid inside the block. Row 2 is row 1 turned 180 degrees
# about the origin, so each pair's two halves (SIP_a at row1 col0, SIP_b at row2 col3) and the I
# and Q quads share the array's centre.
W_F = 10000                      # finger width (W = 80 um in 8 fingers of 10 um, 4 in each half)
PITCH = 480                      # gate 150 + 2 x 80 licon-to-gate (55 min) + 170 licon: the PCell's
STRIPS = ["S", "DA", "S", "DB", "S", "DB", "S", "DA", "S"]
NF = len(STRIPS) - 1                               # fingers a block, 4 of each switch
XS = [145 + k * PITCH for k in range(NF + 1)]     # strip centres in a block
BLOCK_W = XS[-1] + 145                             # 4130: diffusion encloses licon by 60
DUMMY_W, DIFF_SP = 770, 270                        # one dummy finger on its own VSS island; difftap.3
YD = 6000                                          # row 1 diffusion from YD to YD + 10 um
ROW_W = 5 * DUMMY_W + 4 * BLOCK_W + 8 * DIFF_SP    # 22530
X0 = -ROW_W // 2                                   # rows centred on the origin
# Row 1 blocks (col 0..3): source net, A drain, B drain, A gate, B gate (the schematic's pairs)
BLOCKS = [("SIP", "IP", "IN", "LOIP", "LOIN"),     # XMI1 (A) and XMI2 (B)
          ("SQP", "QP", "QN", "LOQP", "LOQN"),     # XMQ1, XMQ2
          ("SIN", "IN", "IP", "LOIP", "LOIN"),     # XMI3, XMI4
          ("SQN", "QN", "QP", "LOQP", "LOQN")]     # XMQ3, XMQ4
# met2 tracks over each row (local y from the channel-side diffusion edge): drains then source
TRACKS = {"IP": (200, 1800), "IN": (2200, 3800), "QP": (4200, 5800), "QN": (6200, 7800), "S": (8200, 9800)}
# LO bundle on met3 in the channel, 0.5 um lines at 1 um pitch, grounded lines between I and Q
# and outside (shielding), same x span for all four (equal length)
LO_Y = {"VSS_T": 3000, "LOIP": 2000, "LOIN": 1000, "VSS_M": 0, "LOQP": -1000, "LOQN": -2000, "VSS_B": -3000}
RX = ROW_W // 2 + 2335                             # the ring's inner edge, 2.3 um off the rows' ends
RING = (-RX, -26200, RX, 26200)                    # inner edge of the p-tap guard ring
RING_W = 410
S_RISER = {n: -RX - 8400 + 2000 * i for i, n in enumerate(("SIP", "SQP", "SQN", "SIN"))}  # met4, 1.6 um
D_RISER = {n: RX + 1400 + 2000 * i for i, n in enumerate(("IP", "IN", "QP", "QN"))}      # met4, 1.6 um
N_LINE = [17800 + 2000 * c for c in range(4)]     # source lines above row 1 (staircase), 1.6 um


def finger_strip(x, y0, rot, extend_to=None):
    """Contacted diffusion strip: licons, li, mcons and a 0.26 um met1 strip (room for via1)."""
    for y in fill(y0 + 60, y0 + W_F - 60, 170, 170):
        box(LICON, x - 85, y, x + 85, y + 170, rot)
    box(LI, x - 85, y0 + 75, x + 85, y0 + W_F - 75, rot)
    for y in fill(y0 + 235 - 60, y0 + W_F - 235 + 60, 170, 190):
        box(MCON, x - 85, y, x + 85, y + 170, rot)
    box(M[1], x - 130, y0, x + 130, extend_to or y0 + W_F, rot)


def dummy(x0, rot):
    """One dummy finger on its own island, gate and both strips on VSS (shorted: LVS drops it);
    keeps the blocks' outer fingers in the same poly and diffusion surroundings as the inner ones."""
    y0 = YD
    box(DIFF, x0, y0, x0 + DUMMY_W, y0 + W_F, rot)
    for xs in (x0 + 145, x0 + 625):
        finger_strip(xs, y0, rot, extend_to=y0 + W_F + 1200)      # met1 up to the VSS rail
        box(LI, xs - 85, y0 + 75, xs + 85, y0 + W_F + 440, rot)
    box(POLY, x0 + 310, y0 - 130, x0 + 460, y0 + W_F + 110, rot)
    box(POLY, x0 + 220, y0 + W_F + 110, x0 + 550, y0 + W_F + 440, rot)   # gate contact pad
    box(LICON, x0 + 300, y0 + W_F + 190, x0 + 470, y0 + W_F + 360, rot)
    box(NPC, x0 + 200, y0 + W_F + 90, x0 + 570, y0 + W_F + 460, rot)
    box(LI, x0 + 60, y0 + W_F + 110, x0 + 710, y0 + W_F + 440, rot)     # gate tied to its strips


def block(bx, nets, rot, col):
    """One half-pair: 8 fingers A A B B B B A A; gates contacted by poly bars on the channel side."""
    src, da, db, ga, gb = nets
    y0 = YD
    net_of = {"S": src, "DA": da, "DB": db}
    box(DIFF, bx, y0, bx + BLOCK_W, y0 + W_F, rot)
    for k, x in enumerate(XS):
        finger_strip(bx + x, y0, rot)
        # via1 from each strip to its own met2 track (drain tracks run the row, the source is local)
        t0, t1 = TRACKS["S" if STRIPS[k] == "S" else net_of[STRIPS[k]]]
        for y in fill(y0 + t0 + 85, y0 + t1 - 85, 150, 170):
            box(CUT[2][0], bx + x - 75, y, bx + x + 75, y + 150, rot)
    for k in range(NF):                                  # gates, endcap 0.13 on the outer side
        gx = bx + XS[k] + 165
        box(POLY, gx, y0 - 130, gx + 150, y0 + W_F + 130, rot)
    # poly bars join the two gates around each drain strip (A: strips 1, 7; B: strips 3, 5)
    for k in range(1, NF, 2):
        x = bx + XS[k]
        box(POLY, x - 315, y0 - 460, x + 315, y0 - 130, rot)
        for lx in (x - 255, x + 85):
            box(LICON, lx, y0 - 380, lx + 170, y0 - 210, rot)
        box(LI, x - 315, y0 - 460, x + 315, y0 - 130, rot)
        ym = y0 - 1250 if STRIPS[k] == "DA" else y0 - 1850   # gate line gA (A) or gB (B)
        box(LI, x - 85, ym - 165, x + 85, y0 - 130, rot)
        box(MCON, x - 85, ym - 85, x + 85, ym + 85, rot)
    box(NPC, bx + XS[1] - 355, y0 - 480, bx + XS[-2] + 355, y0 - 110, rot)
    box(M[1], bx + XS[1] - 200, y0 - 1450, bx + XS[-2] + 200, y0 - 1050, rot)    # gA
    box(M[1], bx + XS[3] - 200, y0 - 2050, bx + XS[-4] + 200, y0 - 1650, rot)    # gB
    # met2 stubs from the gate lines to their LO lines (strip 1 for A, strip 3 for B; row 2 being
    # turned, its stubs fall on strips 7 and 5 of the column and never meet row 1's)
    for k, ym, lo in ((1, y0 - 1250, ga), (3, y0 - 1850, gb)):
        x = bx + XS[k]
        ly = LO_Y[lo] * (-1 if rot else 1)               # line's y in this block's frame
        box(CUT[2][0], x - 75, ym - 75, x + 75, ym + 75, rot)
        box(M[2], x - 160, min(ly, ym) - 185, x + 160, max(ly, ym) + 160, rot)
        box(CUT[3][0], x - 100, ly - 100, x + 100, ly + 100, rot)
    # local source bar (met2 track S) and its met3 riser to the source line beyond the row; the
    # lines step outward from west to east (staircase), so no two of them ever cross
    t0, t1 = TRACKS["S"]
    box(M[2], bx + 15, y0 + t0, bx + BLOCK_W - 15, y0 + t1, rot)
    step = (3 - col) if rot else col                    # the block's column counted from the west
    sx0, sx1 = bx + 300, bx + BLOCK_W - 300
    top = N_LINE[step] + 1600
    box(M[3], sx0, y0 + t0, sx1, top, rot)
    cuts(CUT[3][0], 200, 200, sx0 + 85, y0 + t0 + 85, sx1 - 85, y0 + t1 - 85, rot)
    # the line itself, in the array's own frame: west to the source's met4 riser
    sgn = -1 if rot else 1
    gx1 = -sx0 if rot else sx1
    ya, yb = sorted((sgn * N_LINE[step], sgn * top))
    rx = S_RISER[src]
    box(M[3], rx, ya, gx1, yb)
    cuts(CUT[4][0], 200, 200, rx + 90, ya + 90, rx + 1600 - 90, yb - 90)
    box(M[4], rx, ya, rx + 1600, yb)
    label(src, 3, (sx0 + sx1) // 2 * sgn, (ya + yb) // 2, port=False)


def row(rot):
    x = X0
    for col in range(4):
        dummy(x, rot)
        x += DUMMY_W + DIFF_SP
        block(x, BLOCKS[col], rot, col)
        x += BLOCK_W + DIFF_SP
    dummy(x, rot)
    xe = x + DUMMY_W
    box(NSDM, X0 - 125, YD - 125, xe + 125, YD + W_F + 125, rot)
    # drain tracks run the whole row and out east to their risers (both rows: drawn unturned)
    for net in ("IP", "IN", "QP", "QN"):
        t0, t1 = TRACKS[net]
        ya, yb = (-(YD + t1), -(YD + t0)) if rot else (YD + t0, YD + t1)
        rx = D_RISER[net]
        box(M[2], X0 + 15, ya, rx + 1600, yb)
        stack(rx, ya, rx + 1600, yb, 2, 4)
    # VSS rail on met1 along the outer side: dummy strips and gates, to the ring at both ends
    box(M[1], RING[0] - RING_W, YD + W_F + 600, RING[2] + RING_W, YD + W_F + 1200, rot)


row(False)
row(True)

# LO bundle: four lines of one length from the block's east edge to the array's west end,
# with grounded lines between the I and Q pairs and outside; the grounded ones go on to the ring.
X_EAST = RX + 73400
for name, y in LO_Y.items():
    x0 = RING[0] - RING_W if name.startswith("VSS") else X0 - 700
    box(M[3], x0, y - 250, X_EAST, y + 250)
    if name.startswith("VSS"):
        stack(RING[0] - RING_W, y - 250, RING[0], y + 250, 1, 3)
    else:
        pin(name, 3, X_EAST - 500, y - 250, X_EAST, y + 250)

# p-tap guard ring to VSS around the array: the one substrate tie (VSS is the one ground); every
# n-diffusion of the rows lies within 13.6 um of it (LU.2 asks 15)
rx0, ry0, rx1, ry1 = RING
for (a, b, c, d) in ((rx0 - RING_W, ry0 - RING_W, rx1 + RING_W, ry0), (rx0 - RING_W, ry1, rx1 + RING_W, ry1 + RING_W),
                     (rx0 - RING_W, ry0, rx0, ry1), (rx1, ry0, rx1 + RING_W, ry1)):
    box(TAP, a, b, c, d)
    box(LI, a, b, c, d)
    box(M[1], a, b, c, d)
    box(PSDM, a - 125, b - 125, c + 125, d + 125)
    cuts(LICON, 170, 170, a + 120, b + 120, c - 120, d - 120)
    cuts(MCON, 170, 190, a + 120, b + 120, c - 120, d - 120)
pin("VSS", 1, rx0 - RING_W, ry1, rx0 + 2000, ry1 + RING_W)

# ---------------------------------------------------------------------------------------------
# RS column (west): res_generic_po w 20 l 7.3, current along y, each head two rows of 58 licons
# (116 a head) across the 20 um. From north: dummy, SIP, SQP, SQN, SIN, dummy, mirror-symmetric
# about y = 0, so the I units (SIP, SIN) and the Q units (SQP, SQN) share the column's centre;
# SIP and SQP turn their X heads to each other under one XP plate, SQN and SIN likewise for XN.
RS_W, RS_L, GAP = 20000, 7300, 200           # GAP: body edge to the first licon row
HEAD = GAP + 170 + 170 + 170 + 80            # two licon rows; poly encloses the outer one by 0.08
RS_X1 = -RX - 9900                           # east edge of the column
RS_X0 = RS_X1 - RS_W
RS_P = RS_L + 2 * HEAD + 600                 # unit pitch: 0.6 um between the poly ends
RS_ROWS = [("dummy", 5 * RS_P // 2), ("SIP", 3 * RS_P // 2), ("SQP", RS_P // 2),
           ("SQN", -RS_P // 2), ("SIN", -3 * RS_P // 2), ("dummy", -5 * RS_P // 2)]


def rs_unit(yc):
    """One RS unit: POLYRES marks the body (Magic's mrp1); NPC over each head. Returns the heads'
    metal, south then north."""
    y0, y1 = yc - RS_L // 2, yc + RS_L // 2
    box(POLY, RS_X0, y0 - HEAD, RS_X1, y1 + HEAD)
    box(POLYRES, RS_X0, y0, RS_X1, y1)
    heads = []
    for y in (y0 - GAP - 510, y1 + GAP):
        for cy in (y, y + 340):
            for x in fill(RS_X0 + 60, RS_X1 - 60, 170, 170):
                box(LICON, x, cy, x + 170, cy + 170)
        box(NPC, RS_X0, y - 100, RS_X1, y + 610)
        box(LI, RS_X0 + 75, y - 80, RS_X1 - 75, y + 590)
        cuts(MCON, 170, 190, RS_X0 + 135, y - 20, RS_X1 - 135, y + 530)
        box(M[1], RS_X0 + 75, y - 80, RS_X1 - 75, y + 590)
        heads.append((RS_X0 + 75, y - 80, RS_X1 - 75, y + 590))
    return heads


XW0 = RS_X0 - 1500                           # west edge: the XP and XN pins
x_heads = {"XP": [], "XN": []}
for name, yc in RS_ROWS:
    south, north = rs_unit(yc)
    if name == "dummy":
        # both heads joined over the body and tied to the ring: shorted, on VSS
        box(M[1], RS_X1 - 2075, south[1], RS_X1 - 75, north[3])
        box(M[1], RS_X1 - 2075, yc - 500, RING[0], yc + 500)
        continue
    # each pair's X heads face each other (SIP south, SQP north; SQN south, SIN north)
    xh, sh = (south, north) if name in ("SIP", "SQN") else (north, south)
    x_heads["XP" if name in ("SIP", "SQP") else "XN"].append(xh)
    # source head: met2 over it and the body's end, then a 2 um stub east to its met4 riser, nearer
    # the centre than the source lines (its via stack at the riser must meet no other net's line)
    sy0, sy1 = (sh[1] - 2500, sh[1] - 500) if sh is north else (sh[3] + 500, sh[3] + 2500)
    stack(*sh, 1, 2)
    box(M[2], sh[0], min(sy0, sh[1]), sh[2], max(sy1, sh[3]))
    rx = S_RISER[name]
    box(M[2], sh[0], sy0, rx + 1600, sy1)
    stack(rx, sy0, rx + 1600, sy1, 2, 4)
# the source risers join the line above row 1 to the line below row 2
for name, rx in S_RISER.items():
    box(M[4], rx, -(N_LINE[3] + 1600), rx + 1600, N_LINE[3] + 1600)
# XP and XN: one met2 plate over the two facing X heads (2 mA each), out to the west edge
for name, heads in x_heads.items():
    for h in heads:
        stack(*h, 1, 2)
    y0, y1 = min(h[1] for h in heads), max(h[3] for h in heads)
    box(M[2], XW0, y0, RS_X1 - 75, y1)
    pin(name, 2, XW0, y0, XW0 + 1500, y1)

# ---------------------------------------------------------------------------------------------
# RL bank (east): res_high_po 5.73 x 21.5, 16 units in two rows of 8 plus a dummy at each end,
# common centroid: row 1  d IP IN QP QN QN QP IN IP d, row 2 (below) the mirror order.
# Identical units, heads of 8 slot licons (0.19 x 2.0) as the kit's PCell; the VDD heads face
# the LO bundle and sit under one met4 VDD plate that also shields the bundle from above.
RL_W, RL_L, RL_PITCH, RL_X0 = 5730, 21500, 6210, RX + 10400
RL_Y = 6000                                   # body from RL_Y to RL_Y + RL_L (row 1)
ORDER = [["dummy", "IP", "IN", "QP", "QN", "QN", "QP", "IN", "IP", "dummy"],
         ["dummy", "QN", "QP", "IN", "IP", "IP", "IN", "QP", "QN", "dummy"]]
BUS_Y = {"IP": 30600, "IN": 32600, "QP": 34600, "QN": 36600}   # output lines, 1.6 um met2


def rl_unit(x0, rot):
    """One RL unit as the kit's PCell draws it: RPM/PSDM/NPC over the poly, POLYRES on the 21.5 um body."""
    y0, y1 = RL_Y, RL_Y + RL_L
    box(POLY, x0, y0 - 2080, x0 + RL_W, y1 + 2080, rot)
    box(POLYRES, x0, y0, x0 + RL_W, y1, rot)
    box(NPC, x0 - 95, y0 - 2175, x0 + RL_W + 95, y1 + 2175, rot)
    for (a, b) in ((y0 - 2000, y0), (y1, y1 + 2000)):
        for i in range(8):
            box(LICON, x0 + 285 + 710 * i, a, x0 + 475 + 710 * i, b, rot)
    for (a, b) in ((y0 - 2080, y0 + 80), (y1 - 80, y1 + 2080)):
        box(LI, x0, a, x0 + RL_W, b, rot)
    for (a, b) in ((y0 - 2020, y0 + 25), (y1 - 25, y1 + 2020)):
        box(M[1], x0 + 20, a, x0 + RL_W - 20, b, rot)
        cuts(MCON, 170, 190, x0 + 80, a + 60, x0 + RL_W - 80, b - 60, rot)


for r, rot in ((0, False), (1, "my")):                # row 2 mirrored: its VDD heads face the bundle too
    for i, name in enumerate(ORDER[r]):
        xa = RL_X0 + i * RL_PITCH
        rl_unit(xa, rot)
        stack(xa + 20, RL_Y - 2020, xa + RL_W - 20, RL_Y + 25, 1, 4, rot)     # VDD head up to the plate
        if name == "dummy":
            box(M[1], xa + 2000, RL_Y, xa + RL_W - 2000, RL_Y + RL_L, rot)     # both heads on VDD
            continue
        yb = BUS_Y[name]
        box(M[1], xa + 2365, RL_Y + RL_L, xa + 3365, yb + 1600, rot)         # output head up to its line
        cuts(CUT[2][0], 150, 170, xa + 2365 + 85, yb + 85, xa + 3365 - 85, yb + 1600 - 85, rot)
    box(RPM, RL_X0 - 200, RL_Y - 2280, RL_X0 + 9 * RL_PITCH + RL_W + 200, RL_Y + RL_L + 2280, rot)
    box(PSDM, RL_X0 - 110, RL_Y - 2190, RL_X0 + 9 * RL_PITCH + RL_W + 110, RL_Y + RL_L + 2190, rot)
    for name, yb in BUS_Y.items():
        rx = D_RISER[name]
        box(M[2], rx, yb, X_EAST, yb + 1600, rot)
        stack(rx, yb, rx + 1600, yb + 1600, 2, 4, rot)
        if not rot:
            pin(name, 2, X_EAST - 1500, yb, X_EAST, yb + 1600)
for name, rx in D_RISER.items():                       # drain risers: row 1, row 2 and both output lines
    box(M[4], rx, -(BUS_Y["QN"] + 1600), rx + 1600, BUS_Y["QN"] + 1600)
VDD_X1 = RL_X0 + 9 * RL_PITCH + RL_W
box(M[4], RL_X0, -(RL_Y + 25), VDD_X1, RL_Y + 25)
pin("VDD", 4, VDD_X1 - 2000, -2000, VDD_X1, 2000)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pqm_quad_core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib = gdstk.Library("pqm_quad_core", unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"pqm_quad_core: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um^2 -> {out}")
