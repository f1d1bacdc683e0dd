# capbank: the two 3-bit trim banks of ip/capbank_gs.spice (capbank_gs: top bot vdd vss en c0 c1 c2) and
# ip/capbank_mid.spice (capbank_mid: top vdd vss en c0 c1 c2), drawn from one script with the kit's PCells
# (layout/kit.py) and the control gates of layout/ctl.py. Coordinates in um. LVS flattens, so the bit
# sub-circuits of the netlist are not copied as cells; every device and net is.
#
# Floor plan (both banks; a ptap1 guard ring on vss all round):
#   west      the three rppd pull-ups (w=0.5u l=20u b=19), turned 90 degrees and stacked, bit 0 lowest;
#             both ends of each face east: lower end cb_k, upper end n1_k.
#   channel   four Metal3 lanes between the pull-ups and the rest: {cb0, n1_0}, {cb1, n1_1}, cb2, n1_2.
#   east      bottom up: the logic row (nor_k, inv_k of each bit, then the en inverter; ctl cells mirrored,
#             vdd rail at the bottom, vss rail on top), a Metal3 band where cb_k turns west, the switch
#             row (switch k over its own nor/inv pair, gate strap below, source bar low, drain bar high),
#             three Metal2 tracks n1_0..n1_2, and the unit-capacitor array.
# Matching: one 5 x 5 array of unit cmim per bank. The inner 3 x 3 is common-centroid:
#             C B C        A = bit 0 (1 unit) at the centre, B = bit 1 (2 units) above and below it,
#             D A D        C = bit 2 (4 units) at the corners; D are two inner dummies;
#             C B C        every centroid is the array's centre.
#           The outer ring of 16 units are dummies. Every dummy has both plates on 'top' (their Metal5
#           bottom plates are joined and tied up to the TopMetal1 sheet by TopVia1 in the gaps), so it is a
#           shorted device that LVS drops (seen in both runs: 25 cmim extracted, 18 with both plates on
#           top); it adds no MIM capacitance, only the wiring capacitance of its Metal5 plate on 'top'.
#           Each live unit's bottom plate (n1_k) drops by a Metal3-Metal5 stack in its south margin onto a
#           Metal3 line under the array, down to its bit's Metal2 track.
# Nets:     'top' is one TopMetal1 sheet over the whole array (short and wide), its pin on the north edge.
#           capbank_gs: 'bot' (the switches' sources, RF return) is a Metal3 strap along the source bars and
#           a 3 um Metal3 riser east of the array, its pin on the north edge beside 'top'.
#           capbank_mid: the sources are vss: the strap drops straight onto the logic row's vss rail.
# Pins:     top TopMetal1 and (gs) bot Metal3 on the north edge; en, c0, c1, c2 Metal2 on the south edge;
#           vdd Metal3 (3 um) on the south edge; vss Metal3 (3 um) on the east edge.
#
# Outlines: capbank_gs 60.7 x 52.2 um, capbank_mid 91.9 x 74.5 um (lower-left at 0, 0; ring inset 0.3 um).
# Run: $PYTHON_EXE layout/capbank.py   writes build/gds/capbank_gs.gds and build/gds/capbank_mid.gds.
# Checked alone with scratch configs build/banks/capbank_{gs,mid}.toml (schematic: ip/ctl_inv.spice,
# ip/ctl_nor2.spice and the bank file): `signoff run build/banks/capbank_gs.toml --only drc,lvs -j 1`, the
# same for mid: zero DRC errors and an LVS match for each bank.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import ctl  # noqa: E402
from kit import box, pcell  # noqa: E402
from biasgen import Mos, stack, ring, hline, vline, fmt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The two banks: unit capacitor side (u, the MIM drawn, as ip/capbank_*.spice), the array's cell side that the
# floor is drawn for (cell: pitch, dummy ring, drop vias; u may not exceed it, a smaller unit is centred east-west
# on its cell with its bottom edge kept, so that its drop via stays on its plate), switch finger width, fingers
# per bit (1x, 2x, 4x the unit switch). A unit that is not square gives its east-west side as ux (cell as cellx;
# both default to u and cell): capbank_mid's 10 x 8 um unit (cap_cmim w=10u l=8u) widens the array, not its height.
BANKS = {
    "capbank_gs": {"u": 3.4, "cell": 3.4, "fw": 7.0, "ng": (2, 4, 8), "bot": True},
    "capbank_mid": {"u": 8.0, "cell": 8.0, "ux": 10.0, "cellx": 10.0, "fw": 6.25, "ng": (16, 32, 64), "bot": False},
}
GAP = 1.0               # between unit bottom plates (Metal5)
RX0, RY0 = 2.0, 2.0     # pull-up column: lower-left corner
R_H, R_GAP = 13.82, 1.0  # a turned rppd's height (PCell width), gap between the three
LANE0, LANE_P = 24.6, 0.8   # channel lanes: first centre, pitch (0.4 um wide)
XL0 = 27.7              # logic row and switch row start
YL0 = 2.0               # logic row bottom (mirrored ctl cells: vdd rail 2..5, vss rail 7.4..10.4)
ROW_H = ctl.ROW_H
Y_CB = (11.0, 11.7, 12.4)   # cb_k turns west on Metal3 here
Y_SW = 13.8             # switch active bottom
PAIR = 7.2              # nor2 (3.5) + 0.9 gap + inv (2.8)


def ry(yc):
    """Row y of a ctl cell's own y (the cells are mirrored about x: vdd rail at the bottom)."""
    return YL0 + ROW_H - yc


def draw(ly, name="capbank_gs"):
    p = BANKS[name]
    u, cell, fw, ngs = p["u"], p["cell"], p["fw"], p["ng"]
    ux, cellx = p.get("ux", u), p.get("cellx", cell)     # east-west side of the unit and of its cell
    for a, b in ((u, cell), (ux, cellx)):
        if not 1.14 <= a <= b:
            raise ValueError(f"{name}: unit side {a} um outside 1.14 um (the kit's least MIM width) .. its cell {b} um")
    c = ly.create_cell(name)
    pins = {}
    inv, invp = ctl.draw(ly, "ctl_inv")
    nor, norp = ctl.draw(ly, "ctl_nor2")

    # ---- switch row: switch k over its own logic pair -------------------------------------------------
    widths = [ng * 0.51 + 0.30 for ng in ngs]      # PCell active width at l=0.13 (0.51 um finger pitch)
    xs, gx = [], []
    x = XL0
    for k in range(3):
        # g_k rises at the east edge of inv_k (0.3 wide); it must land inside switch k's gate strap
        g = max(x + PAIR, (gx[-1] + 0.3 + 0.5 + PAIR) if gx else 0)
        sx = max(x, g + 0.15 - widths[k] / 2)
        xs.append(sx)
        gx.append(g)
        x = sx + widths[k] + 0.8
    sw = []
    for k in range(3):
        m = Mos(c, "nmos", xs[k], Y_SW, fw * ngs[k], 0.13, ng=ngs[k])
        sw.append(m)
    ys_src = (Y_SW + 0.3, Y_SW + 0.3 + (2.0 if fw >= 7 else 1.6))        # source bar (Metal2)
    ys_drn = (Y_SW + fw - 0.3 - (2.0 if fw >= 7 else 1.6), Y_SW + fw - 0.3)  # drain bar (Metal2)
    rows = 4 if fw >= 7 else 3
    for m in sw:
        for j in range(m.ng + 1):
            yb = ys_src if j % 2 == 0 else ys_drn
            stack(c, m.strip(j), sum(yb) / 2, "Metal1", "Metal2", rows=rows, pad=None)
        hline(c, sum(ys_src) / 2, m.x, m.x2, ys_src[1] - ys_src[0])
        hline(c, sum(ys_drn) / 2, m.x, m.x2, ys_drn[1] - ys_drn[0])
        # Metal2 -> Metal3 along the source bar, every second source strip
        for j in range(0, m.ng + 1, 2):
            stack(c, m.strip(j), sum(ys_src) / 2, "Metal2", "Metal3", rows=rows, pad=None)
        # gate strap: poly under the fingers' lower ends, a contact at every finger, Metal1 over it
        g0, g1 = m.gate(0)[0], m.gate(m.ng - 1)[1]
        box(c, "GatPoly", g0, Y_SW - 0.7, g1, Y_SW - 0.1)
        box(c, "Metal1", g0, Y_SW - 0.6, g1, Y_SW - 0.3)
        for j in range(m.ng):
            stack(c, sum(m.gate(j)) / 2, Y_SW - 0.45, "GatPoly", "Metal1", pad=None)
    # source strap (Metal3) over all source bars: 'bot' for gs, vss for mid
    x_src_end = sw[-1].x2
    box(c, "Metal3", sw[0].x, ys_src[0], x_src_end, ys_src[1])

    # ---- logic row ------------------------------------------------------------------------------------
    xn = [g - PAIR for g in gx]                     # nor_k west edges
    xi = [g - 2.8 for g in gx]                      # inv_k west edges
    xe = gx[-1] + 0.3 + 0.6                         # en inverter
    for k in range(3):
        kit.place(c, nor, xn[k], YL0 + ROW_H, mirror=True)
        kit.place(c, inv, xi[k], YL0 + ROW_H, mirror=True)
    kit.place(c, inv, xe, YL0 + ROW_H, mirror=True)
    x_row_end = xe + 2.8
    box(c, "NWell", xn[0] + 0.1, ry(8.3), x_row_end - 0.1, ry(3.5))
    # the cells' ntap1 rows carry nBuLay markers 0.24 um round them: joined along the row (NBL.b 1.5)
    c.shapes(ly.layer(32, 0)).insert(kit.db.Box(kit.um(xn[0] + 0.11), kit.um(ry(7.99)), kit.um(x_row_end - 0.11),
                                                 kit.um(ry(6.51))))   # nBuLay (32/0), not in kit.LAYER
    box(c, "Metal3", xn[0], YL0, x_row_end, YL0 + 3.0)                    # vdd rail
    pad_lo, pad_hi = ry(ctl.PIN_HI), ry(ctl.PIN_LO)                       # input pads (a, b) and inv y
    ny_lo, ny_hi = ry(ctl.Y_P + 1.1), ry(ctl.Y_P + 0.1)                   # nor2's y pad
    # enb: en inverter's y, along a Metal3 track between the rails, to every nor2's b
    y_enb = pad_lo + 0.2
    box(c, "Metal3", xn[0] + 3.0, y_enb - 0.15, xe + 2.65, y_enb + 0.15)
    stack(c, xe + 2.5, y_enb, "Metal2", "Metal3", pad=None)
    for k in range(3):
        stack(c, xn[k] + 3.0, y_enb, "Metal2", "Metal3", pad=None)
    # control inputs: Metal2 down the west edge of each gate to the south edge
    ctl_x = {"c%d" % k: xn[k] for k in range(3)}
    ctl_x["en"] = xe
    for net, x in ctl_x.items():
        box(c, "Metal2", x, 1.2, x + 0.3, pad_hi)
        kit.pin(c, net, "Metal2", x - 0.05, 0.0, x + 0.35, 1.2)
        pins[net] = ("Metal2", x - 0.05, 0.0, x + 0.35, 1.2)
    # cb_k: nor_k's y and inv_k's a, in the gap between them, up to the band, west to its lane
    lanes = [LANE0 + LANE_P * i for i in range(4)]
    lane_cb = lanes[:3]
    lane_n1 = [lanes[0], lanes[1], lanes[3]]
    for k in range(3):
        xv = xi[k] - 0.3
        box(c, "Metal2", xn[k] + 3.4, ny_lo, xv + 0.3, ny_hi)              # nor y pad east to the riser
        box(c, "Metal2", xv, ny_lo, xv + 0.3, Y_CB[k] + 0.15)
        stack(c, xv + 0.15, Y_CB[k], "Metal2", "Metal3", pad=None)
        box(c, "Metal3", lane_cb[k] - 0.2, Y_CB[k] - 0.2, xv + 0.3, Y_CB[k] + 0.2)
    # g_k: inv_k's y, up the gap east of inv_k to switch k's gate strap
    for k in range(3):
        box(c, "Metal2", gx[k] - 0.3, pad_lo, gx[k] + 0.3, pad_hi)
        box(c, "Metal2", gx[k], pad_lo, gx[k] + 0.3, Y_SW - 0.3)
        stack(c, gx[k] + 0.15, Y_SW - 0.45, "Metal1", "Metal2", pad=None)
        box(c, "Metal1", gx[k] - 0.05, Y_SW - 0.6, gx[k] + 0.35, Y_SW - 0.3)

    # ---- pull-ups: rppd turned 90 degrees, ends on the east side --------------------------------------
    rterm = []
    for k in range(3):
        x0, y0 = RX0 + 21.325, RY0 + 0.2 + k * (R_H + R_GAP)
        pcell(c, "rppd", x0, y0, rot=90, w="0.5u", l="20u", b="19")
        rterm.append(((x0 + 0.28, y0 + 0.25), (x0 + 0.38, y0 + 13.17)))    # (cb end, n1 end)
    for k in range(3):
        (xa, ya), (xb, yb) = rterm[k]
        for (xt, yt), lane in (((xa, ya), lane_cb[k]), ((xb, yb), lane_n1[k])):
            stack(c, xt, yt, "Metal1", "Metal2", pad=None)
            box(c, "Metal2", xt - 0.15, yt - 0.15, lane + 0.2, yt + 0.15)
            stack(c, lane, yt, "Metal2", "Metal3", pad=None)
        # cb lane from its end up (or down) to the band
        vline(c, lane_cb[k], min(ya, Y_CB[k]) - 0.15, max(ya, Y_CB[k]) + 0.2, 0.4)

    # ---- n1 tracks (Metal2) above the switches --------------------------------------------------------
    y_top_sw = Y_SW + fw
    y_tr = [y_top_sw + 0.7 + 0.7 * k for k in range(3)]
    # ---- the unit-capacitor array ---------------------------------------------------------------------
    Px, P = cellx + 1.2 + GAP, cell + 1.2 + GAP     # unit pitch east-west, north-south: plate (MIM + 2 x 0.6), gap
    xa0 = XL0                                       # array: lower-left of the first bottom plate
    ya0 = y_tr[-1] + 0.8
    live = {(1, 3): 2, (2, 3): 1, (3, 3): 2, (2, 2): 0, (1, 1): 2, (2, 1): 1, (3, 1): 2}
    mim = {}
    for i in range(5):
        for j in range(5):
            mx, my = xa0 + 0.6 + i * Px, ya0 + 0.6 + j * P
            pcell(c, "cmim", mx + (cellx - ux) / 2, my, w=fmt(ux), l=fmt(u))
            mim[(i, j)] = (mx, my)
    spanx, span = 5 * Px - GAP, 5 * P - GAP         # array extent (bottom plates)
    # dummies: Metal5 joined round the ring and to the two inner dummies; TopVia1 in the ring's gaps
    box(c, "Metal5", xa0, ya0, xa0 + spanx, ya0 + cell + 1.2)
    box(c, "Metal5", xa0, ya0 + span - cell - 1.2, xa0 + spanx, ya0 + span)
    box(c, "Metal5", xa0, ya0, xa0 + cellx + 1.2, ya0 + span)
    box(c, "Metal5", xa0 + spanx - cellx - 1.2, ya0, xa0 + spanx, ya0 + span)
    yc2 = ya0 + 2 * P
    box(c, "Metal5", xa0, yc2, xa0 + 2 * Px - GAP, yc2 + cell + 1.2)
    box(c, "Metal5", xa0 + 3 * Px, yc2, xa0 + spanx, yc2 + cell + 1.2)
    ccx, cc = 0.6 + cellx / 2, 0.6 + cell / 2       # centre of a ring unit from the array's west and south edges
    for i in range(4):
        gxm = xa0 + (i + 1) * Px - GAP / 2          # centre of a gap along the ring's rows
        gym = ya0 + (i + 1) * P - GAP / 2           # and along its columns
        for (vx, vy) in ((gxm, ya0 + cc), (gxm, ya0 + span - cc), (xa0 + ccx, gym), (xa0 + spanx - ccx, gym)):
            kit.via(c, vx, vy, "Metal5", "TopMetal1")
    for vx in (xa0 + Px - GAP / 2, xa0 + 4 * Px - GAP / 2):   # inner dummies' joins
        kit.via(c, vx, yc2 + 0.6 + cell / 2, "Metal5", "TopMetal1")
    # 'top': one TopMetal1 sheet over every unit, up to the north edge
    box(c, "TopMetal1", xa0 + 0.6, ya0 + 0.6, xa0 + spanx - 0.6, ya0 + span - 0.6)

    # live units: drop n1 from the south margin onto a Metal3 line, down to the bit's track
    lines = {0: [], 1: [], 2: []}
    for (i, j), k in live.items():
        mx, my = mim[(i, j)]
        xc = mx + cellx / 2 + {2: 0.0, 1: -1.0, 0: 1.0}[k]
        lines[k].append((xc, my - 0.3))
        kit.via(c, xc, my - 0.3, "Metal3", "Metal5")
        box(c, "Metal4", xc - 0.2, my - 0.5, xc + 0.2, my - 0.1)
    for k, pts in lines.items():
        for x in sorted(set(round(p[0], 3) for p in pts)):
            ytop = max(p[1] for p in pts if round(p[0], 3) == x)
            vline(c, x, y_tr[k] - 0.2, ytop + 0.15, 0.4)
            stack(c, x, y_tr[k], "Metal2", "Metal3", pad=None)
    # drain risers: Metal3 from each drain bar up to its track, clear of the array lines
    line_x = [p[0] for pts in lines.values() for p in pts]
    riser = []
    for k, m in enumerate(sw):
        cands = [m.strip(j) for j in range(1, m.ng + 1, 2)]
        xr = min(cands, key=lambda x: (min(abs(x - lx) for lx in line_x) < 0.9, abs(x - (m.x + m.x2) / 2)))
        riser.append(xr)
        vline(c, xr, ys_drn[0], y_tr[k] + 0.2, 0.6)
        stack(c, xr, sum(ys_drn) / 2, "Metal2", "Metal3", rows=rows, pad=None)
        stack(c, xr, y_tr[k], "Metal2", "Metal3", pad=None)
    # tracks: from the channel lane to the furthest of the bit's lines and riser
    for k in range(3):
        xs_k = [lane_n1[k], riser[k]] + [p[0] for p in lines[k]]
        hline(c, y_tr[k], min(xs_k) - 0.2, max(xs_k) + 0.2, 0.4)
        stack(c, lane_n1[k], y_tr[k], "Metal2", "Metal3", pad=None)
        yb = rterm[k][1][1]
        vline(c, lane_n1[k], min(yb, y_tr[k]) - 0.2, max(yb, y_tr[k]) + 0.2, 0.4)

    # ---- outline, ring, supplies, pins ---------------------------------------------------------------
    x_east = max(xa0 + spanx, x_src_end, x_row_end)
    if p["bot"]:
        xb0 = max(xa0 + spanx, x_src_end) + 0.8
        x_east = xb0 + 3.0
    W = round(x_east + 1.5, 1)
    H = round(max(ya0 + span, RY0 + 3 * R_H + 2 * R_GAP) + 1.5, 1)
    ring(c, W, H)
    # vss rail: along the logic row's top, on to the east edge (pin), tied to the ring there
    yv0, yv1 = YL0 + ROW_H - 3.0, YL0 + ROW_H
    box(c, "Metal3", xn[0], yv0, W, yv1)
    kit.pin(c, "vss", "Metal3", W - 1.2, yv0, W, yv1)
    pins["vss"] = ("Metal3", W - 1.2, yv0, W, yv1)
    stack(c, W - 0.7, yv0 + 1.5, "Metal1", "Metal3", rows=6, pad=None)
    # vdd: a 3 um tab from the vdd rail to the south edge, under nor_0 (east of c0's Metal2 riser)
    xv = xn[0] + 0.6
    box(c, "Metal3", xv, 0.0, xv + 3.0, YL0 + 3.0)
    kit.pin(c, "vdd", "Metal3", xv, 0.0, xv + 3.0, 1.2)
    pins["vdd"] = ("Metal3", xv, 0.0, xv + 3.0, 1.2)
    # top: TopMetal1 from the sheet to the north edge
    xt0 = xa0 + spanx / 2 - 3.0
    box(c, "TopMetal1", xt0, ya0 + span - 1.0, xt0 + 6.0, H)
    kit.pin(c, "top", "TopMetal1", xt0, H - 1.2, xt0 + 6.0, H)
    pins["top"] = ("TopMetal1", xt0, H - 1.2, xt0 + 6.0, H)
    if p["bot"]:
        # bot: the source strap east to a 3 um Metal3 riser up to the north edge
        box(c, "Metal3", x_src_end, ys_src[0], xb0 + 3.0, ys_src[1])
        box(c, "Metal3", xb0, ys_src[0], xb0 + 3.0, H)
        kit.pin(c, "bot", "Metal3", xb0, H - 1.2, xb0 + 3.0, H)
        pins["bot"] = ("Metal3", xb0, H - 1.2, xb0 + 3.0, H)
    else:
        # sources on vss: the strap drops onto the vss rail east of the logic row
        box(c, "Metal3", x_row_end + 0.6, yv0, x_src_end, ys_src[1])
    return c, pins


if __name__ == "__main__":
    for n in BANKS:
        layout = kit.new_layout()
        cell, pn = draw(layout, n)
        kit.write(cell, os.path.join(ROOT, "build", "gds", n + ".gds"))
        b = cell.bbox().to_dtype(0.001)
        print(n, "extent %.1f x %.1f" % (b.right, b.top), {k: (v[0],) + tuple(round(t, 2) for t in v[1:])
                                                              for k, v in pn.items()})
