# biasgen layout: the constant-gm reference, its start-up, the en/listen buffers and the 3-unit output
# mirror of ip/biasgen.spice, drawn with the kit's PCells (layout/kit.py). Coordinates in um.
#
# Floor (outline 67.0 x 31.0, a ptap1 guard ring on vss all round):
#   top band    one PMOS row in one NWell, 33 fingers of 10u x 1u at 1.9 um pitch: dummy, the output
#               units mo1..mo3 (27 fingers, A B C C B A repeated), the reference pair mp1/mp2 as P Q Q P
#               after the 13th output finger (so the mirror's diode sits within 0.2 to 0.8 finger pitch
#               of each output unit's centroid), dummy; gates joined by one GatPoly strap (pg) along the
#               row's lower edge, vdd rail and ntap above.
#   lower band  west: the logic inverters, start-up and power-down devices (en, listen pins on the west
#               edge); middle: the reference NMOS row D B B A B B D (mn2a, mn2b, mn1, mn2c, mn2d between
#               dummies), mn1 under the centre of mp1/mp2, with rref a straight bar just above it and the
#               footer mnf at its east end; east: the series switches ms1..ms3 (iout pin on the east edge).
# Pins: iout Metal2 on the east edge (the edge that faces the core), en and listen Metal2 on the west
# edge, vdd Metal3 along the north edge, vss Metal3 along the south edge.
#
# Run: $PYTHON_EXE layout/biasgen.py writes build/gds/biasgen.gds. Checked alone with a scratch config of
# kind analog (cell biasgen, schematic ip/biasgen.spice, layout build/gds/biasgen.gds, corners tt, ss, ff):
# `signoff run build/bias/biasgen.toml --only drc,lvs -j 1` gave drc: no violation, lvs: 29 devices and
# 5 ports match (signoff 1.6c).
#
# Small primitives shared with layout/biasdist.py: Mos (a MOS PCell with its strip and gate places),
# stack() (a kit via stack, GatPoly or Metal1 up to TopMetal1, whose lone intermediate pads are grown to
# the metals' minimum area), ring().
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import box, pcell  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def fmt(v):
    return ("%.3f" % v).rstrip("0").rstrip(".") + "u"


class Mos:
    """One nmos/pmos PCell at (x, y), unrotated: fingers side by side along x, width along y. Strip k
    (k = 0 .. ng) is the S/D Metal1 strip k from the left (even: the PCell's source side); gate k its
    k-th poly finger. Active spans x .. x2, y .. y2."""

    def __init__(self, cell, kind, x, y, w, l, ng=1):
        pcell(cell, kind, x, y, w=fmt(w), l=fmt(l), ng=str(ng))
        self.x, self.y, self.l, self.ng = x, y, l, ng
        self.p = l + 0.38                       # strip pitch: 0.16 strip, 0.11 contact-to-gate each side
        self.x2 = x + ng * self.p + 0.30
        self.y2 = y + w / ng

    def strip(self, k):
        return self.x + 0.15 + k * self.p

    def gate(self, k):
        g = self.x + 0.34 + k * self.p
        return g, g + self.l


def stack(cell, x, y, bottom, top, rows=1, cols=1, pad="v"):
    """The kit's via stack centred at (x, y) from `bottom` to `top`. Intermediate metals of a stack stand
    alone, so their pads are grown to the minimum area (M1.d 0.09, M2.d 0.144 um2): 'v' tall pads
    (for vertical strips), 'h' wide ones, None none."""
    kit.via(cell, x, y, bottom, top, cols, rows)
    lo, hi = LAYERS.index(bottom), LAYERS.index(top)
    for m in LAYERS[lo + 1:hi]:
        if m == "Metal1":
            a, b = (0.13, 0.2) if pad == "v" else (0.2, 0.13)
        else:
            a, b = (0.13, 0.3) if pad == "v" else (0.3, 0.13)
        if pad:
            box(cell, m, x - a, y - b, x + a, y + b)


def m1pad(cell, x, y, pad="v"):
    """Metal1 grown round a lone one-cut Metal1 landing (a gate contact): trap M1.d."""
    a, b = (0.13, 0.2) if pad == "v" else (0.2, 0.13)
    box(cell, "Metal1", x - a, y - b, x + a, y + b)


def ring(cell, W, H, t=0.8, inset=0.3):
    """A ptap1 guard ring (vss) just inside the outline W x H: four abutted bars, Metal1 over all."""
    a, b = inset, inset + t
    pcell(cell, "ptap1", a, a, w=fmt(W - 2 * a), l=fmt(t))
    pcell(cell, "ptap1", a, H - b, w=fmt(W - 2 * a), l=fmt(t))
    pcell(cell, "ptap1", a, b, w=fmt(t), l=fmt(H - 2 * b))
    pcell(cell, "ptap1", W - b, b, w=fmt(t), l=fmt(H - 2 * b))
    for x1, y1, x2, y2 in ((a, a, W - a, b), (a, H - b, W - a, H - a), (a, a, b, H - a), (W - b, a, W - a, H - a)):
        box(cell, "Metal1", x1, y1, x2, y2)


def vline(cell, x, y1, y2, w=0.2, metal="Metal3"):
    box(cell, metal, x - w / 2, y1, x + w / 2, y2)


def hline(cell, y, x1, x2, w=0.3, metal="Metal2"):
    box(cell, metal, x1, y - w / 2, x2, y + w / 2)


# ---- biasgen ----------------------------------------------------------------------------------------
W, H = 67.0, 31.0

# top band (PMOS row)
XP0, PP = 2.6, 1.9          # first finger, finger pitch (D via pad to next S strip 0.3 um)
YP, WP = 17.6, 10.0         # active bottom, finger width
# Output fingers in the sequence A B C C B A repeated (o1 o2 o3 o3 o2 o1 ...), the reference quad P Q Q P
# after the 13th: the centroids of o1, o2, o3 lie 0.17, 0.72 and 0.83 finger pitches east of mp1's
# (A B C A B C ... with the quad after the 12th gave 0.72, 1.72 and 2.72).
_SEQ = (["o1", "o2", "o3", "o3", "o2", "o1"] * 5)[:27]
ROW = ["d"] + _SEQ[:13] + ["mp1", "mp2", "mp2", "mp1"] + _SEQ[13:] + ["d"]
BAR_P = {"mp1": 18.6, "mp2": 20.6, "o1": 22.6, "o2": 24.6, "o3": 26.6}   # Metal2 drain bars (centre y)
NET_P = {"mp1": "pg", "mp2": "ng", "o1": "o1", "o2": "o2", "o3": "o3"}
YSTRAP_P = 17.15            # gate strap contact row (poly 16.9 .. 17.5, 0.37 um below the active)
YRAIL = (27.85, 29.3)       # vdd Metal1 rail over the ntap (28.3 .. 29.3)

# lower band
X0 = 2.0                    # logic cluster: column origin
YN, YPL = 2.4, 4.4          # cluster NMOS / PMOS active bottoms
YG = 3.65                   # cluster gate-contact row, between the NMOS and PMOS actives
XN0, PN, YR = 21.65, 3.3, 2.0   # reference NMOS row: first unit, pitch, active bottom (8u units)
REF = ["d", "mn2a", "mn2b", "mn1", "mn2c", "mn2d", "d"]
XS, PS, YS = 53.8, 3.96, 2.4    # switches ms1..ms3: first origin, pitch, active bottom

# Metal2 tracks in the channel above the lower band (centre y). Tracks that run east end in this order
# (enh at mnf, enb at ms1, lsh at ms3), lowest first, so no gate stub crosses a live track.
TR = {"pg": 9.0, "ng": 9.7, "x": 10.4, "lsb": 11.1, "en": 11.6, "listen": 12.9,
      "enh": 13.9, "enb": 14.6, "lsh": 15.3}
XPG, XNG = 31.8, 33.8       # Metal3 drops of pg and ng between the PMOS row and the reference row


def draw(ly):
    c = ly.create_cell("biasgen")
    pins = {}
    ring(c, W, H)

    # ---- top band: the PMOS row --------------------------------------------------------------------
    xs = [XP0 + PP * i for i in range(len(ROW))]
    fingers = [Mos(c, "pmos", x, YP, WP, 1.0) for x in xs]
    box(c, "NWell", XP0 - 0.31, 16.4, xs[-1] + 1.68 + 0.31, 29.6)
    pcell(c, "ntap1", XP0 - 0.2, 28.3, w=fmt(xs[-1] + 1.68 + 0.4 - XP0), l="1u")
    box(c, "Metal1", XP0 - 0.3, YRAIL[0], xs[-1] + 1.98, YRAIL[1])
    for f, kind in zip(fingers, ROW):
        # sources (left strips) up into the vdd rail
        box(c, "Metal1", f.strip(0) - 0.08, f.y2, f.strip(0) + 0.08, YRAIL[0] + 0.1)
        if kind == "d":
            # dummy: drain up into the rail too, gate contacted above the active under the rail (all vdd)
            box(c, "Metal1", f.strip(1) - 0.08, f.y2, f.strip(1) + 0.08, YRAIL[0] + 0.1)
            g0, g1 = f.gate(0)
            box(c, "GatPoly", g0, f.y2 + 0.1, g1, 28.1)
            stack(c, (g0 + g1) / 2, 27.95, "GatPoly", "Metal1")
        else:
            stack(c, f.strip(1), BAR_P[kind], "Metal1", "Metal2", rows=2)
    # pg gate strap of the 31 live fingers, contacted at every finger, Metal1 over it
    g_first, g_last = fingers[1].gate(0)[0], fingers[-2].gate(0)[1]
    box(c, "GatPoly", g_first, 16.9, g_last, 17.5)
    box(c, "Metal1", g_first, 17.0, g_last, 17.3)
    for f in fingers[1:-1]:
        stack(c, sum(f.gate(0)) / 2, YSTRAP_P, "GatPoly", "Metal1")
    # drain bars: pg and ng over the reference pair only, o1..o3 from the first to the last output finger
    quad = [f for f, k in zip(fingers, ROW) if k in ("mp1", "mp2")]
    hline(c, BAR_P["mp1"], quad[0].strip(1) - 0.3, quad[-1].strip(1) + 0.3, 0.6)
    hline(c, BAR_P["mp2"], quad[1].strip(1) - 0.3, quad[2].strip(1) + 0.3, 0.6)
    for o in ("o1", "o2", "o3"):
        hline(c, BAR_P[o], fingers[1].strip(1) - 0.3, fingers[-2].strip(1) + 0.3, 0.6)
    # vdd pin along the north edge, over the rail; stacks every 4.75 um
    kit.pin(c, "vdd", "Metal3", 2.0, 28.0, 65.0, H)
    pins["vdd"] = ("Metal3", 2.0, 28.0, 65.0, H)
    x = 3.0
    while x < 64.5:
        stack(c, x, 28.55, "Metal1", "Metal3", rows=2, cols=2, pad=None)
        x += 4.75

    # ---- reference NMOS row -------------------------------------------------------------------------
    units = [Mos(c, "nmos", XN0 + PN * u, YR, 8.0, 2.0) for u in range(len(REF))]
    for u, kind in zip(units, REF):
        s, d = u.strip(0), u.strip(1)
        if kind == "d":
            # dummy: gate, source and drain on vss (the ring below): LVS drops it
            g0, g1 = u.gate(0)
            box(c, "GatPoly", g0, 1.45, g1, YR - 0.18)
            stack(c, (g0 + g1) / 2, 1.6, "GatPoly", "Metal1")
            box(c, "Metal1", u.x, 1.0, u.x2, 1.8)
            box(c, "Metal1", s - 0.08, 1.0, s + 0.08, YR)
            box(c, "Metal1", d - 0.08, 1.0, d + 0.08, YR)
        elif kind == "mn1":
            box(c, "Metal1", s - 0.08, 1.0, s + 0.08, YR)        # source on the ring (vss)
            box(c, "Metal1", d - 0.08, u.y2, d + 0.08, 10.65)    # diode: drain up into the ng strap
        else:
            stack(c, s, 3.9, "Metal1", "Metal2", rows=2)          # source to nr
            stack(c, d, 6.9, "Metal1", "Metal2", rows=2)          # drain to pg
    g_first, g_last = units[1].gate(0)[0], units[-2].gate(0)[1]
    box(c, "GatPoly", g_first, 10.1, g_last, 10.8)
    box(c, "Metal1", g_first, 10.25, g_last, 10.65)
    for u in units[1:-1]:
        stack(c, sum(u.gate(0)) / 2, 10.45, "GatPoly", "Metal1")
    hline(c, 3.9, 17.72, units[-2].strip(0) + 0.3, 0.6)             # nr bar (from rref's west end)
    hline(c, 6.9, units[1].strip(1) - 0.3, units[-2].strip(1) + 0.3, 0.6)   # pg bar

    # rref: rppd w=2u l=32u, one straight bar lying along the row 1.3 um above the gate strap
    pcell(c, "rppd", 50.2, 11.5, rot=90, w="2u", l="32u", b="0")
    # west end (x 17.77 .. 18.07) is nr: down to the nr bar on Metal3
    stack(c, 17.92, 12.5, "Metal1", "Metal3")
    vline(c, 17.92, 3.8, 12.6)
    stack(c, 17.92, 3.9, "Metal2", "Metal3")
    # east end (x 50.33 .. 50.63) is nf: to mnf's drain on Metal2
    stack(c, 50.48, 12.0, "Metal1", "Metal2", rows=2)

    # mnf: footer under rref, nmos 20u ng=2; sources to the ring, drain (nf) to rref, gate strap on top
    mnf = Mos(c, "nmos", 51.6, YR, 20.0, 0.13, ng=2)
    for k in (0, 2):
        box(c, "Metal1", mnf.strip(k) - 0.08, 1.0, mnf.strip(k) + 0.08, YR)
    stack(c, mnf.strip(1), 11.0, "Metal1", "Metal2", rows=2)
    hline(c, 11.0, 50.38, mnf.strip(1) + 0.1, 0.3)
    vline(c, 50.48, 10.85, 12.35, 0.2, "Metal2")
    box(c, "GatPoly", mnf.gate(0)[0], 12.1, mnf.gate(1)[1], 12.8)
    stack(c, mnf.strip(1), 12.45, "GatPoly", "Metal2")
    vline(c, mnf.strip(1), 12.45, TR["enh"], 0.3, "Metal2")

    # pg and ng between the bands on Metal3
    vline(c, XPG, 6.8, BAR_P["mp1"] + 0.1)
    for y in (6.9, TR["pg"], BAR_P["mp1"]):
        stack(c, XPG, y, "Metal2", "Metal3")
    stack(c, XPG, YSTRAP_P, "Metal1", "Metal3")           # the row's gate strap (mp1 is the diode)
    vline(c, XNG, TR["ng"] - 0.1, BAR_P["mp2"] + 0.1)
    for y in (TR["ng"], BAR_P["mp2"]):
        stack(c, XNG, y, "Metal2", "Metal3")
    stack(c, XNG, 10.45, "Metal1", "Metal3")              # the reference row's gate strap (ng)

    # vss pin along the south edge over the ring, between the cluster and the switches
    kit.pin(c, "vss", "Metal3", 17.0, 0.0, 52.0, 3.0)
    pins["vss"] = ("Metal3", 17.0, 0.0, 52.0, 3.0)
    x = 17.6
    while x < 51.6:
        stack(c, x, 0.7, "Metal1", "Metal3", rows=2, cols=2, pad=None)
        x += 3.0

    # ---- series switches ms1..ms3 -------------------------------------------------------------------
    sw = [Mos(c, "pmos", XS + PS * k, YS, 54.0, 0.13, ng=6) for k in range(3)]
    box(c, "NWell", XS - 0.31, YS - 0.31, xs[-1] + 1.68 + 0.31, 16.4)
    box(c, "pSD", XS - 0.18, YS - 0.3, sw[-1].x2 + 0.18, sw[-1].y2 + 0.3)   # one implant over the three
    pcell(c, "ntap1", XS, 12.8, w=fmt(65.0 - XS), l="1u")
    stack(c, 64.4, 13.3, "Metal1", "Metal3")
    vline(c, 64.4, 13.2, 28.1)
    for k, m in enumerate(sw):
        for j in range(7):
            stack(c, m.strip(j), 6.5 if j % 2 == 0 else 4.2, "Metal1", "Metal2", rows=2)
        hline(c, 6.5, m.x, m.x2, 0.6)                              # o_k bar (sources)
        xd = m.x + 1.17                                             # o_k drop from the PMOS row
        vline(c, xd, 6.4, BAR_P["o%d" % (k + 1)] + 0.1)
        stack(c, xd, 6.5, "Metal2", "Metal3")
        stack(c, xd, BAR_P["o%d" % (k + 1)], "Metal2", "Metal3")
    hline(c, 4.2, XS, W, 0.6)                                       # iout bar (drains), to the east edge
    kit.pin(c, "iout", "Metal2", W - 1.2, 3.7, W, 4.7)
    pins["iout"] = ("Metal2", W - 1.2, 3.7, W, 4.7)
    # gate straps: ms1 (enb) alone, ms2 and ms3 (lsh) joined
    box(c, "GatPoly", sw[0].gate(0)[0], 11.5, sw[0].gate(5)[1], 12.2)
    box(c, "GatPoly", sw[1].gate(0)[0], 11.5, sw[2].gate(5)[1], 12.2)
    xe = sw[0].x + 1.7
    stack(c, xe, 11.85, "GatPoly", "Metal2")
    vline(c, xe, 11.85, TR["enb"], 0.3, "Metal2")
    xl = sw[1].x2 + 0.3
    stack(c, xl, 11.85, "GatPoly", "Metal2")
    vline(c, xl, 11.85, TR["lsh"], 0.3, "Metal2")

    # ---- logic cluster (west) -----------------------------------------------------------------------
    # columns: N at YN, P at YPL, gates contacted between them at YG, verticals on Metal3 up to the tracks
    col = {}
    inv = [("mi1", "en", "enb"), ("mi2", "enb", "enh"), ("mi3", "listen", "lsb"), ("mi4", "lsb", "lsh")]
    vert = []   # (x, y_terminal, net, bottom layer of the terminal stack)
    for i, (name, a, y) in enumerate(inv):
        xc = X0 + 1.6 * i
        n = Mos(c, "nmos", xc, YN, 0.5, 0.13)
        p = Mos(c, "pmos", xc, YPL, 1.0, 0.13)
        g0, g1 = n.gate(0)
        box(c, "GatPoly", g0, n.y2, g1, YPL)                        # one poly line through both
        box(c, "GatPoly", xc + 0.07, YG - 0.15, g1, YG + 0.15)
        vert.append((xc + 0.07, YG, a, "GatPoly"))
        box(c, "Metal1", n.strip(1) - 0.08, YN, n.strip(1) + 0.08, p.y2)   # output: drain to drain
        vert.append((n.strip(1), YG, y, "Metal1"))
        box(c, "Metal1", n.strip(0) - 0.08, 1.0, n.strip(0) + 0.08, YN)    # N source to the ring
        box(c, "Metal1", p.strip(0) - 0.08, p.y2, p.strip(0) + 0.08, 6.1)  # P source to the rail
    # c4 mxo: G enb, D x; c5 mno: G enb, D ng
    # (the gate contact sits 0.37 um above each active, its Metal1 pad 0.25 um above the source strip)
    for i, w, yg, g, d in ((4, 0.5, YG, "enb", "x"), (5, 1.0, 3.85, "enb", "ng")):
        xc = X0 + 1.6 * i
        n = Mos(c, "nmos", xc, YN, w, 0.13)
        g0, g1 = n.gate(0)
        box(c, "GatPoly", g0, n.y2, g1, yg + 0.15)
        box(c, "GatPoly", xc + 0.07, yg - 0.15, g1, yg + 0.15)
        vert.append((xc + 0.07, yg, g, "GatPoly"))
        vert.append((n.strip(1), YN + 0.25, d, "Metal1"))
        box(c, "Metal1", n.strip(0) - 0.08, 1.0, n.strip(0) + 0.08, YN)
        col[i] = n
    # c6 msk: G x, D pg, S ng (jumper under the row to mno's drain)
    xc = X0 + 1.6 * 6
    msk = Mos(c, "nmos", xc, YN, 1.0, 0.5)
    g0, g1 = msk.gate(0)
    box(c, "GatPoly", g0, msk.y2, g1, 4.0)
    box(c, "GatPoly", xc + 0.07 - 0.15, 3.7, g1, 4.0)
    vert.append((xc + 0.07, 3.85, "x", "GatPoly"))
    vert.append((msk.strip(1), YN + 0.5, "pg", "Metal1"))
    mno = col[5]
    box(c, "Metal1", mno.strip(1) - 0.08, 1.75, mno.strip(1) + 0.08, YN)
    box(c, "Metal1", msk.strip(0) - 0.08, 1.75, msk.strip(0) + 0.08, YN)
    box(c, "Metal1", mno.strip(1) - 0.08, 1.75, msk.strip(0) + 0.08, 2.05)
    # c7 msd: G ng (contact above the active), D x, S vss
    xc = X0 + 1.6 * 7
    msd = Mos(c, "nmos", xc, YN, 2.0, 0.5)
    g0, g1 = msd.gate(0)
    box(c, "GatPoly", g0, msd.y2, g1, 5.0)
    box(c, "GatPoly", xc + 0.07 - 0.15, 4.7, g1, 5.0)
    vert.append((xc + 0.07, 4.85, "ng", "GatPoly"))
    vert.append((msd.strip(1), YN + 1.0, "x", "Metal1"))
    box(c, "Metal1", msd.strip(0) - 0.08, 1.0, msd.strip(0) + 0.08, YN)
    # c8 mpo: pmos, G enh (contact below the active), D pg, S vdd
    xc = X0 + 13.1
    mpo = Mos(c, "pmos", xc, YPL, 1.0, 0.13)
    g0, g1 = mpo.gate(0)
    box(c, "GatPoly", g0, YG - 0.15, g1, YPL)
    box(c, "GatPoly", xc + 0.07, YG - 0.15, g1, YG + 0.15)
    vert.append((xc + 0.07, YG, "enh", "GatPoly"))
    vert.append((mpo.strip(1), YPL + 0.5, "pg", "Metal1"))
    box(c, "Metal1", mpo.strip(0) - 0.08, mpo.y2, mpo.strip(0) + 0.08, 6.1)
    # msu: pmos 0.3u x 10u above the rail; drain on msd's drain vertical (x), gate on mxo's (enb)
    xu = msd.strip(1) - 10.53
    msu = Mos(c, "pmos", xu, 7.6, 0.3, 10.0)
    box(c, "Metal1", msu.strip(0) - 0.08, 6.9, msu.strip(0) + 0.08, 7.6)
    stack(c, msu.strip(1), 7.75, "Metal1", "Metal3")
    m1pad(c, msu.strip(1), 7.75)
    xg = X0 + 1.6 * 4 + 0.07
    box(c, "GatPoly", xg - 0.15, 7.9, xg + 0.15, 8.45)
    stack(c, xg, 8.3, "GatPoly", "Metal3")
    # cluster NWell: the inverters' PMOS, the rail and msu, mpo; ntap under the rail
    box(c, "NWell", X0 - 0.31, 3.9, X0 + 1.6 * 3 + 0.81 + 0.31, 8.4)
    box(c, "NWell", X0 - 0.31, 5.5, 16.6, 8.4)
    box(c, "NWell", X0 + 13.1 - 0.31, 3.9, 16.6, 8.4)
    pcell(c, "ntap1", X0 - 0.2, 6.0, w=fmt(16.5 - X0 + 0.2), l="1u")
    box(c, "Metal1", X0 - 0.2, 6.0, 16.5, 7.0)
    stack(c, 16.3, 6.5, "Metal1", "Metal3")
    vline(c, 16.3, 6.4, 28.1)                               # cluster rail to the vdd pin
    # verticals and tracks
    for x, y, net, bottom in vert:
        stack(c, x, y, bottom, "Metal3")
        if bottom == "GatPoly":
            m1pad(c, x, y)
        vline(c, x, y - 0.1, TR[net] + 0.1)
        stack(c, x, TR[net], "Metal2", "Metal3")
    ends = {"pg": XPG, "ng": XNG, "enh": mnf.strip(1), "enb": xe, "lsh": xl, "en": 0.0, "listen": 0.0}
    for net, y in TR.items():
        xsn = [v[0] for v in vert if v[2] == net] + ([ends[net]] if net in ends else [])
        hline(c, y, max(0.0, min(xsn) - 0.15), max(xsn) + 0.15)
    for net in ("en", "listen"):
        y = TR[net]
        y1 = y - 0.5 if net == "en" else y - 0.5
        kit.pin(c, net, "Metal2", 0.0, y1, 1.0, y1 + 1.0)
        pins[net] = ("Metal2", 0.0, y1, 1.0, y1 + 1.0)
    return c, pins


if __name__ == "__main__":
    ly = kit.new_layout()
    cell, _ = draw(ly)
    kit.write(cell, os.path.join(ROOT, "build", "gds", "biasgen.gds"))
