# lna_core layout: the drawn core of the Provant LNA (ip/lna_core.spice), one KLayout script with the kit's
# PCells (layout/kit.py); the blocks come from layout/biasgen.py, layout/biasdist.py, layout/capbank.py
# (both trim banks with their control gates, layout/ctl.py). Coordinates in um; lower-left at (0, 0).
#
# Floor plan (x east, y north), outline 280 x 280 um:
#   signal row (y 146 .. 190)  Cblk, M1 as two 12-finger halves with the mirror diode md between them, Cc,
#                              M2; Cex above M1's gate feed; Ctap1 and Ctap2 south-east of M2.
#   above M2 (y 165 .. 270)    Cbyp, four 50 um cmim in 2 x 2 (sh on their joined top plates, vss below);
#                              the d1 and sh pins on the north edge, where Lint meets them, Rdq1 between.
#   east edge                  the decoupling (review D2): a cmim pair east of Cbyp and a pair under Ctap1,
#                              vdd on their top plates, joined by a TopMetal2 strap that is the vdd pin,
#                              between them d2 (Metal3) and rfout (TopMetal1).
#   below the row              bank_gs under M1's gate, bank_mid under Cc, the bias blocks at the south
#                              edge with the control pins.
# RF transistors (rf_mos): 4 um fingers contacted on both poly ends (gate resistance), a poly bar on the
# west joining the two end straps, the gate taken up a via stack there; every source/drain strip is a
# riser of 0.30 um on Metal2 + Metal3 (M2) or Metal2 + Metal3 + Metal4 (M1), cut to Metal1 and between its
# metals all along the finger, sources to one bus and drains to the other (Metal2 + Metal3 with a Via2
# array), so no strip crosses another net below Metal2; a ptap1 ring (vss) round each transistor on Metal1.
# md (review D5) is the middle finger of its own three-finger active in the gap between M1's halves, a
# dummy each side; M1's Metal1 gate straps cross it, md's gate leaves north and its iin on Metal5.
# Current density (review D3): every shape of the stack path (the fingers' strips, risers and their cuts,
# the buses, the farms up to the plates and pins, the pins where Ls, Lint and Lout land) is rated with its
# share of 1.25 x the ff_hot stack current against the LEF's DC limits (rate(), below); the script writes
# the table beside the GDS and stops with no GDS where a width or a cut count falls short.
# Ports (top-cell labels, at the edges): rfg and s1 west (Lg from the input pad, Ls to ground), d1 and sh
# north (Lint), d2, vdd and rfout east (Lout, the output pad), the control pins south.
#
# Run: $PYTHON_EXE layout/lna_core.py [out.gds]   (make layout: build/gds/lna_core.gds and doc/layout.png)
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import box, pcell  # noqa: E402
from biasgen import Mos, stack, fmt, ROOT  # noqa: E402


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """A regular array of square cuts `size` on `layer`, filling (x1, y1)-(x2, y2) at pitch size + space.
    Returns the number of cuts."""
    p = size + space
    nx, ny = max(1, int((x2 - x1 - size) / p) + 1), max(1, int((y2 - y1 - size) / p) + 1)
    ox = x1 + ((x2 - x1) - (nx - 1) * p - size) / 2
    oy = y1 + ((y2 - y1) - (ny - 1) * p - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = round((ox + i * p) * 200) / 200, round((oy + j * p) * 200) / 200
            box(cell, layer, x, y, x + size, y + size)
    return nx * ny


# Via layers between neighbouring metals: (cut layer, size, space, enclosure by the metals)
# (arrays of more than 3 x 3 cuts keep 0.29 um between cuts: Vn.b1)
VIAS = {("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05), ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05),
        ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05), ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05),
        ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.42)}
kit.LAYER.update({"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125})


def farm(cell, x1, y1, x2, y2, bottom, top):
    """Full via arrays joining every metal from `bottom` to `top` over the box (x1, y1)-(x2, y2): each metal
    drawn over the whole box, each via layer filled inside it with its enclosure. Returns {cut layer: count}."""
    ms = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
    for m in ms:
        box(cell, m, x1, y1, x2, y2)
    n = {}
    for a, b in zip(ms, ms[1:]):
        layer, size, space, enc = VIAS[(a, b)]
        n[layer] = cuts(cell, layer, x1 + enc, y1 + enc, x2 - enc, y2 - enc, size, space)
    return n


# ---- current density of the stack path (design review D3) ------------------------------------------------
# DC limits from the kit's technology LEF, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
# (DCCURRENTDENSITY AVERAGE): metals in mA per um of width, cuts in mA per cut. The LEF gives none for Cont,
# so the fingers' contact rows are listed with their current and no limit.
JMAX = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
        "TopMetal2": 16.0, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# The stack current (vdd, Lout, M2, sh, Lint, M1, Ls) at ff_hot (1.32 V, 85 C), its largest: 11.17 mA from
# `signoff sim signoff/lna.toml op --corner ff_hot` (istack_ma, extracted core, commit 3ab5f08, vss_in with its
# two bondwires). Every shape is sized for 1.25 times that (I_STACK): room for the mismatch samples' spread
# and a die hotter than 85 C.
I_OP_FF_HOT = 11.17
I_STACK = 1.25 * I_OP_FF_HOT
RATED = []      # (shape, current mA, limit mA, what the limit counts)


def rate(name, current, metals=(), cut=None):
    """Records a stack-path shape: `current` mA along `metals`, a list of (metal, width um) in parallel
    (joined at both ends by cut arrays that are rated themselves; Metal2 to Metal5 have one sheet resistance in
    the LEF, 0.103 ohm/sq, so equal widths share equally), or through `cut`, (cut layer, number of cuts)."""
    if cut:
        limit, what = JMAX[cut[0]] * cut[1], "%d %s cuts" % (cut[1], cut[0])
    elif metals:
        limit = sum(JMAX[m] * w for m, w in metals)
        what = " + ".join("%s %.2f um" % (m, w) for m, w in metals)
    else:
        limit, what = None, "Cont row (no limit in the LEF)"
    RATED.append((name, current, limit, what))


def check_density(report):
    """Writes every rated shape to the file `report`, prints the least margin; returns the shapes whose
    current exceeds their limit."""
    bad, lines = [], ["stack-path current density at %.2f mA (1.25 x %.2f mA, op ff_hot)" % (I_STACK, I_OP_FF_HOT)]
    for name, i, limit, what in RATED:
        ok = limit is None or i <= limit
        lines.append("%-46s %7.3f mA  limit %s  (%s)%s" % (name, i, "%7.3f mA" % limit if limit else "   none",
                                                          what, "" if ok else "  TOO SMALL"))
        if not ok:
            bad.append("%s carries %.3f mA, over its limit %.3f mA (%s)" % (name, i, limit, what))
    os.makedirs(os.path.dirname(os.path.abspath(report)), exist_ok=True)
    with open(report, "w") as f:
        f.write("\n".join(lines) + "\n")
    worst = min((r for r in RATED if r[2]), key=lambda r: r[2] / r[1])
    print("lna_core.py: %d stack-path shapes rated at %.2f mA; least margin %.2f x, %s (%s)" % (
        len(RATED), I_STACK, worst[2] / worst[1], worst[0], report))
    return bad


def ptap_ring(cell, x1, y1, x2, y2, t=0.8):
    """A ptap1 ring (vss) with Metal1 over it, outer edge (x1, y1)-(x2, y2)."""
    for a, b, c, d in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1 + t, x1 + t, y2 - t), (x2 - t, y1 + t, x2, y2 - t)):
        pcell(cell, "ptap1", a, b, w=fmt(c - a), l=fmt(d - b))
        box(cell, "Metal1", a, b, c, d)


RW = 0.30       # riser width on each metal: strips at 0.51 um pitch leave 0.21 um between neighbours (M2.b)
GAP = 3.0       # active edge to a bus: the gate strap and the ptap ring lie between


def rf_mos(cell, name, x, y, ng, wf, source_up, metals, bar=True):
    """An RF NMOS of ng fingers of wf um (l = 0.13 um) at (x, y) (active lower-left), as in the header: poly
    straps at both finger ends (Metal1 over them, contacted at every finger), with bar=True a poly bar on
    the west joining them. Each source/drain strip is Metal1 under a riser of `metals` (each RW wide, Via1 and
    the upper cuts all along the finger); sources run GAP + 2 um past the active to one side, drains to the
    other, into the buses that the caller draws. The top riser metal, where it is above Metal3, comes down
    into the bus's Metal3 by Via3 cuts on its last 2 um. Rates every strip for its share of I_STACK."""
    m = Mos(cell, "nmos", x, y, ng * wf, 0.13, ng)
    xe = x + 0.405 + 0.51 * (ng - 1) + 0.2            # east end of the gate straps
    xw = x - 2.2 if bar else x + 0.2                  # west end
    for yb in (y - 0.58, y + wf + 0.18):              # poly straps at both finger ends, contacted at every finger
        box(cell, "GatPoly", xw, yb, xe, yb + 0.4)
        box(cell, "Metal1", xw, yb + 0.05, xe, yb + 0.35)
        for k in range(ng):
            xg = x + 0.405 + 0.51 * k
            box(cell, "Cont", xg - 0.08, yb + 0.12, xg + 0.08, yb + 0.28)
    if bar:
        box(cell, "GatPoly", x - 2.2, y - 0.58, x - 0.5, y + wf + 0.58)   # west bar joining the two straps
    i_finger = I_STACK / NG_STACK[name[:2]]
    for k in range(ng):
        rate("%s finger %d" % (name, k), i_finger)
    for k in range(ng + 1):
        xs = m.strip(k)
        kind = "source" if k % 2 == 0 else "drain"
        up = (k % 2 == 0) == source_up
        i = i_finger * (1 if k in (0, ng) else 2)
        y1, y2 = (y, y + wf + GAP + 2.0) if up else (y - GAP - 2.0, y + wf)
        box(cell, "Metal1", xs - 0.13, y, xs + 0.13, y + wf)
        n1 = cuts(cell, "Via1", xs - 0.095, y + 0.1, xs + 0.095, y + wf - 0.1, 0.19, 0.25)
        rate("%s %s strip %d Metal1" % (name, kind, k), i / n1, [("Metal1", 0.26)])
        rate("%s %s strip %d Via1" % (name, kind, k), i, cut=("Via1", n1))
        rw = RW
        for mt in metals:
            box(cell, mt, xs - rw / 2, y1, xs + rw / 2, y2)
        rate("%s %s riser %d" % (name, kind, k), i, [(mt, rw) for mt in metals])
        for j, (a, b) in enumerate(zip(metals, metals[1:])):
            layer = VIAS[(a, b)][0]
            n = cuts(cell, layer, xs - 0.095, y + 0.1, xs + 0.095, y + wf - 0.1, 0.19, 0.25)
            rate("%s %s strip %d %s" % (name, kind, k, layer), i * (len(metals) - 1 - j) / len(metals), cut=(layer, n))
        if len(metals) > 2:                           # Metal4 down into the bus's Metal3
            yb1, yb2 = (y2 - 2.0, y2) if up else (y1, y1 + 2.0)
            n = cuts(cell, "Via3", xs - 0.095, yb1 + 0.1, xs + 0.095, yb2 - 0.1, 0.19, 0.25)
            rate("%s %s riser %d Via3 at the bus" % (name, kind, k), i / len(metals), cut=("Via3", n))
    return m


def bus(cell, name, x1, y1, x2, y2, current):
    """A bus along x on Metal2 and Metal3, joined by a Via2 array over its whole box; rated for `current`
    along it, and its Via2 array for the half that changes layer where the bus meets a one-metal end."""
    for mt in ("Metal2", "Metal3"):
        box(cell, mt, x1, y1, x2, y2)
    n = cuts(cell, "Via2", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.19, 0.29)
    rate(name, current, [("Metal2", y2 - y1), ("Metal3", y2 - y1)])
    rate(name + " Via2", current / 2, cut=("Via2", n))
    return (x1, y1, x2, y2)


def rsil(cell, x, y, l):
    """A silicided poly resistor rsil, 2 um wide and l um long, at (x, y): contact heads south of y and north
    of y + l, as the kit's PCell draws them."""
    pcell(cell, "rsil", x, y, w="2u", l=fmt(l), b="0")


def mim(cell, x, y, s, t=None):
    """A cap_cmim of s x t um (t = s unless given) with its MIM at (x, y): bottom plate Metal5 0.6 um round,
    top plate TopMetal1."""
    pcell(cell, "cmim", x, y, w=fmt(s), l=fmt(s if t is None else t))


# ---- the signal path ---------------------------------------------------------------------------------
W, H = 280.0, 280.0
RING = 3.0                      # the vss ring on Metal4 round the outline
Y0 = 162.0                      # active bottom of M1, md and M2
YV = Y0 - 12.0                  # the vss bus on Metal4 under the signal row (3 um)
X_M1, X_M2 = 52.0, 122.0
L_RG, L_RG2 = 1.6, 4.5          # Rg (about 10 ohm) and Rg2 (about 20 ohm): rsil 2 um wide, R = 4.5 + 3.47 l ohm, l in um
XT = 182.0                      # Ctap1's MIM west edge; Ctap2 and Rdq2 follow it
X_VDD = 243.0                   # the vdd trunk's riser on Metal3 (under the lower decoupling pair)
X_IIN = 73.3                    # iin's Metal2 run south, between M1's ring and Cc
NG_STACK = {"M1": 24, "M2": 50}  # fingers that share the stack current in each stage
M1_METALS = ("Metal2", "Metal3", "Metal4")   # M1's risers carry 2/24 of the stack: three metals of 0.30 um
M2_METALS = ("Metal2", "Metal3")             # M2's carry 2/50: two
HB = 5.0                        # bus height (Metal2 + Metal3: 20 mA)
HP = 8.0                        # height of the s1 and d2 runs to their pins, on Metal3 alone there (16 mA)


def draw_signal(c, pins):
    # Cblk: top plate rfg (west pin on TopMetal1), bottom plate g1 (Metal5)
    mim(c, 4.0, Y0, 36.5)
    kit.pin(c, "rfg", "TopMetal1", 0.0, Y0 + 11.0, 6.0, Y0 + 21.0)
    pins["rfg"] = ("TopMetal1", 0.0, Y0 + 11.0, 6.0, Y0 + 21.0)

    # M1: 24 x 4 um as two halves of 12 fingers with the mirror diode md between them (review D5); sources
    # (s1) south, drains (d1) north. The halves' Metal1 gate straps run on across md's active.
    m1w = rf_mos(c, "M1W", X_M1, Y0, 12, 4.0, False, M1_METALS)
    md = Mos(c, "nmos", m1w.x2 + 0.3, Y0, 12.0, 0.13, 3)
    m1e = rf_mos(c, "M1E", md.x2 + 0.3, Y0, 12, 4.0, False, M1_METALS, bar=False)
    for yb in (Y0 - 0.58, Y0 + 4.18):
        box(c, "Metal1", m1w.x + 6.0, yb + 0.05, m1e.x + 0.4, yb + 0.35)
    g1 = (X_M1 - 1.35, Y0 + 2.0)
    kit.via(c, g1[0], g1[1], "GatPoly", "Metal2", cols=3, rows=8)              # M1's gate g1m
    box(c, "Metal5", 40.5, Y0 + 1.0, g1[0] + 0.6, Y0 + 11.0)                   # g1: Cblk's plate, Cex, bank_gs, Rb1
    # Rg (rsil 2 x 1.6 um, about 10 ohm) west of M1's ring: south end on g1 (up to the Metal5 above),
    # north end on Metal2 east to M1's gate stack
    xr, yr = 41.5, Y0 - 0.5
    rsil(c, xr, yr, L_RG)
    box(c, "Metal1", xr + 0.02, yr - 1.5, xr + 1.98, yr - 0.07)
    farm(c, xr, yr - 2.0, xr + 2.0, yr - 1.2, "Metal1", "Metal5")
    box(c, "Metal5", xr, yr - 2.0, xr + 2.0, Y0 + 1.5)
    yt = yr + L_RG                                   # the north contact head
    farm(c, xr + 0.02, yt + 0.07, xr + 1.98, yt + 0.33, "Metal1", "Metal2")
    box(c, "Metal2", xr + 0.02, yt, xr + 1.98, yt + 0.4)
    box(c, "Metal2", xr + 1.5, yt - 1.2, xr + 1.98, yt + 0.4)
    box(c, "Metal2", xr + 1.5, yt - 1.2, g1[0] + 0.35, yt - 0.8)
    box(c, "Metal2", g1[0] - 0.6, yt - 1.2, g1[0] + 0.6, g1[1])                 # into the stack, no notch
    # md: one active of three 4 um fingers, dummy, md, dummy, 0.3 um from each half (the halves' pitch is
    # kept by md's own gate pitch). Strips 0 and 1 on vss, 2 and 3 on iin: the west dummy is all vss, the
    # east one has source, drain and gate on iin; LVS drops both as shorted.
    for k in range(4):
        xs = md.strip(k)
        box(c, "Metal1", xs - 0.13, Y0, xs + 0.13, Y0 + 4.0)
        cuts(c, "Via1", xs - 0.095, Y0 + 0.1, xs + 0.095, Y0 + 3.9, 0.19, 0.25)
        if k < 2:       # vss: Metal2 down across the gate strap onto the ring's Metal1
            box(c, "Metal2", xs - 0.15, Y0 - 2.3, xs + 0.15, Y0 + 4.0)
            box(c, "Via1", xs - 0.095, Y0 - 2.095, xs + 0.095, Y0 - 1.905)
        else:
            box(c, "Metal2", xs - 0.15, Y0, xs + 0.15, Y0 + 5.2)
    for k in (0,):      # the west dummy's gate: poly south under the strap, contacted onto the ring's Metal1
        a, b = md.gate(k)
        gc = (a + b) / 2
        box(c, "GatPoly", a, Y0 - 1.5, b, Y0)
        box(c, "GatPoly", gc - 0.15, Y0 - 1.5, gc + 0.15, Y0 - 1.2)
        box(c, "Cont", gc - 0.08, Y0 - 1.43, gc + 0.08, Y0 - 1.27)
        box(c, "Metal1", gc - 0.15, Y0 - 1.6, gc + 0.15, Y0 - 1.22)
    a, b = md.gate(1)   # md's gate: poly north under the strap, contacted, up to the drain's Metal2 (iin)
    gc = (a + b) / 2
    box(c, "GatPoly", a, Y0 + 4.0, b, Y0 + 5.15)
    a2, b2 = md.gate(2)  # the east dummy's gate joined to it: source, drain and gate on iin
    box(c, "GatPoly", a2, Y0 + 4.0, b2, Y0 + 5.15)
    box(c, "GatPoly", a, Y0 + 4.85, b2, Y0 + 5.15)
    box(c, "GatPoly", gc - 0.15, Y0 + 4.85, gc + 0.15, Y0 + 5.15)
    box(c, "Cont", gc - 0.08, Y0 + 4.92, gc + 0.08, Y0 + 5.08)
    box(c, "Metal1", gc - 0.2, Y0 + 4.87, gc + 0.2, Y0 + 5.13)
    box(c, "Via1", gc - 0.095, Y0 + 4.905, gc + 0.095, Y0 + 5.095)
    box(c, "Metal2", gc - 0.2, Y0 + 4.8, md.strip(3) + 0.15, Y0 + 5.2)
    # iin leaves on Metal5, over M1's east half, to its Metal2 run south (drawn in draw())
    stack(c, md.strip(2), Y0 + 2.0, "Metal2", "Metal5")
    box(c, "Metal5", md.strip(2) - 0.3, Y0 + 1.7, X_IIN + 0.3, Y0 + 2.3)
    stack(c, X_IIN, Y0 + 2.0, "Metal2", "Metal5")
    ring_m1 = (X_M1 - 3.4, Y0 - 2.4, m1e.x2 + 1.2, Y0 + 4.0 + 2.4)
    ptap_ring(c, *ring_m1)
    # s1: the south bus, 8 um on Metal2 and Metal3, west to the s1 pin (Ls), Metal3 there
    s1_bus = bus(c, "M1 source bus to the s1 pin (s1)", 0.0, Y0 - GAP - HP, m1e.x2 + 0.1, Y0 - GAP, I_STACK)
    kit.pin(c, "s1", "Metal3", 0.0, s1_bus[1], 3.0, s1_bus[3])
    pins["s1"] = ("Metal3", 0.0, s1_bus[1], 3.0, s1_bus[3])
    rate("s1 pin (Ls's landing)", I_STACK, [("Metal3", s1_bus[3] - s1_bus[1])])

    # Cex: bottom plate on g1's Metal5, top plate (s1) up a via stack and down Metal3 to the s1 bus
    mim(c, 43.0, Y0 + 14.0, 5.0)
    box(c, "Metal5", 42.4, Y0 + 10.0, 48.6, Y0 + 14.0)
    box(c, "TopMetal1", 43.5, Y0 + 18.0, 47.5, Y0 + 26.0)
    farm(c, 44.5, Y0 + 23.0, 46.5, Y0 + 25.0, "Metal3", "TopMetal1")
    box(c, "Metal3", 44.5, s1_bus[1], 46.5, Y0 + 25.0)

    # Cc: bottom plate d1 (Metal5) fed from M1's north bus; top plate g2 (TopMetal1) east to M2's gate
    xc = 76.0
    mim(c, xc, Y0, 36.5)
    d1_bus = bus(c, "M1 drain bus to Cc (d1)", m1w.x - 0.1, Y0 + 4.0 + GAP, xc + 4.0, Y0 + 4.0 + GAP + HB, I_STACK)
    n = farm(c, xc + 0.5, d1_bus[1] + 0.2, xc + 3.8, d1_bus[3] - 0.2, "Metal3", "Metal5")
    for layer in ("Via3", "Via4"):
        rate("d1 bus up to Cc's plate, " + layer, I_STACK, cut=(layer, n[layer]))
    rate("Cc's bottom plate (d1)", I_STACK, [("Metal5", 36.5 + 1.2)])
    # d1 north to its pin: Metal5 off Cc's plate, TopMetal1 to the north edge
    box(c, "Metal5", 94.0, Y0 + 36.0, 102.0, Y0 + 51.0)
    n = farm(c, 94.0, Y0 + 45.0, 102.0, Y0 + 51.0, "Metal5", "TopMetal1")
    kit.pin(c, "d1", "TopMetal1", 94.0, Y0 + 45.0, 102.0, H)
    pins["d1"] = ("TopMetal1", 94.0, Y0 + 45.0, 102.0, H)
    rate("d1 Metal5 off Cc's plate", I_STACK, [("Metal5", 8.0)])
    rate("d1 Metal5 to TopMetal1, TopVia1", I_STACK, cut=("TopVia1", n["TopVia1"]))
    rate("d1 pin (Lint's landing)", I_STACK, [("TopMetal1", 8.0)])

    # M2: 50 x 4 um; sources (sh) north, drains (d2) south; own ring
    m2 = rf_mos(c, "M2", X_M2, Y0, 50, 4.0, True, M2_METALS)
    g2 = (X_M2 - 1.35, Y0 + 2.0)
    d2_bus = bus(c, "M2 drain bus (d2)", m2.x - 0.1, Y0 - GAP - HB, m2.x2 + 0.1, Y0 - GAP, I_STACK)
    sh_bus = bus(c, "M2 source bus (sh)", m2.x - 0.1, Y0 + 4.0 + GAP, m2.x2 + 0.1, Y0 + 4.0 + GAP + HB, I_STACK)
    ptap_ring(c, X_M2 - 3.4, Y0 - 2.4, m2.x2 + 1.2, Y0 + 4.0 + 2.4)
    kit.via(c, g2[0], g2[1], "GatPoly", "Metal2", cols=3, rows=8)                 # M2's gate g2 (Rb2 joins it)
    # Rg2 (rsil 2 x 4.5 um, about 20 ohm) between Cc's top plate (g2c) and M2's gate, in the free column
    # between Cc and M2's ring: Cc's plate east on TopMetal1 and down a stack to the resistor's south head,
    # its north head on Metal2 east and south to M2's gate stack
    xr2, yr2 = 114.5, Y0 + 10.5
    box(c, "TopMetal1", xc + 34.0, Y0 + 5.0, 117.4, Y0 + 9.0)                  # g2c: Cc's top plate
    farm(c, 113.6, Y0 + 6.4, 117.4, Y0 + 9.0, "Metal1", "TopMetal1")
    box(c, "Metal1", xr2 + 0.02, Y0 + 8.9, xr2 + 1.98, yr2 - 0.07)
    rsil(c, xr2, yr2, L_RG2)
    yt2 = yr2 + L_RG2
    farm(c, xr2 + 0.02, yt2 + 0.07, xr2 + 1.98, yt2 + 0.33, "Metal1", "Metal2")
    box(c, "Metal2", xr2 + 0.02, yt2, g2[0] + 0.35, yt2 + 0.4)
    box(c, "Metal2", g2[0] - 0.35, g2[1], g2[0] + 0.35, yt2 + 0.4)

    # Cbyp: 4 x 50 um in 2 x 2, MIMs 2 um apart; top plates joined (sh), bottom plates joined (vss)
    xb, yb, s, gap = 115.0, Y0 + 14.0, 50.0, 2.0
    for i in range(2):
        for j in range(2):
            mim(c, xb + i * (s + gap), yb + j * (s + gap), s)
    box(c, "TopMetal1", xb, yb, xb + 2 * s + gap, yb + 2 * s + gap)
    box(c, "Metal5", xb - 0.6, yb - 0.6, xb + 2 * s + gap + 0.6, yb + 2 * s + gap + 0.6)
    # sh: a TopMetal1 tab south onto M2's north bus
    box(c, "TopMetal1", 126.0, sh_bus[1], 136.0, yb + 1.0)
    n = farm(c, 126.0, sh_bus[1] + 0.2, 136.0, sh_bus[3] - 0.2, "Metal3", "TopMetal1")
    for layer in ("Via3", "Via4", "TopVia1"):
        rate("sh bus up to Cbyp's top plate, " + layer, I_STACK, cut=(layer, n[layer]))
    rate("sh tab to Cbyp's top plate", I_STACK, [("TopMetal1", 10.0)])
    # sh pin on the north edge, beside d1 (Lint's two ends), with Rdq1 between them
    yt = yb + 2 * s + gap                                                           # Cbyp's north MIM edge
    box(c, "TopMetal1", 104.0, yt - 18.0, xb + 1.0, yt - 10.0)
    kit.pin(c, "sh", "TopMetal1", 104.0, yt - 18.0, 112.0, H)
    pins["sh"] = ("TopMetal1", 104.0, yt - 18.0, 112.0, H)
    rate("sh from Cbyp's top plate to the pin", I_STACK, [("TopMetal1", 8.0)])
    rate("sh pin (Lint's landing)", I_STACK, [("TopMetal1", 8.0)])
    yr = Y0 + 63.0                                                                  # Rdq1: d1 (south) to sh (north)
    pcell(c, "rppd", 106.0, yr, w="1u", l="8u", b="0")
    box(c, "Metal1", 103.0, yr - 0.43, 106.98, yr - 0.13)
    farm(c, 101.0, yr - 1.0, 103.2, yr + 1.2, "Metal1", "TopMetal1")
    box(c, "Metal1", 106.02, yr + 8.13, 107.0, yr + 15.0)
    farm(c, 105.2, yr + 14.0, 107.6, yr + 16.4, "Metal1", "TopMetal1")
    box(c, "TopMetal1", 105.2, yr + 14.0, 112.0, yt - 16.0)

    # Ctap1 (bottom plate d2, on the d2 run), Ctap2 (bottom plate vss); their top plates are rfout
    mim(c, XT, Y0 - 52.0, 41.0)
    box(c, "Metal5", XT + 3.0, Y0 - 11.0, XT + 38.0, d2_bus[3])
    # d2 east of M2 to its pin (Lout): Metal3, 8 um
    box(c, "Metal3", d2_bus[2] - 2.0, Y0 - GAP - HP, W, Y0 - GAP)
    rate("d2 run east of M2 to the pin", I_STACK, [("Metal3", HP)])
    farm(c, XT + 3.5, Y0 - GAP - HP + 0.2, XT + 37.5, Y0 - GAP - 0.2, "Metal3", "Metal5")
    kit.pin(c, "d2", "Metal3", W - 3.0, Y0 - GAP - HP, W, Y0 - GAP)
    pins["d2"] = ("Metal3", W - 3.0, Y0 - GAP - HP, W, Y0 - GAP)
    rate("d2 pin (Lout's landing)", I_STACK, [("Metal3", HP)])
    mim(c, XT + 46.0, Y0 - 42.0, 16.0)
    box(c, "TopMetal1", XT + 38.0, Y0 - 40.0, W, Y0 - 28.0)
    kit.pin(c, "rfout", "TopMetal1", W - 4.0, Y0 - 40.0, W, Y0 - 28.0)
    pins["rfout"] = ("TopMetal1", W - 4.0, Y0 - 40.0, W, Y0 - 28.0)
    # Rdq2: d2 (north, onto the d2 run) to vdd (south, on the vdd line east to the decoupling's strap)
    xq = XT + 53.0
    pcell(c, "rppd", xq, Y0 - 21.0, w="1u", l="8u", b="0")
    box(c, "Metal1", xq + 0.02, Y0 - 12.87, xq + 0.98, Y0 - 5.4)
    farm(c, xq - 0.5, d2_bus[1] + 0.2, xq + 1.5, d2_bus[3] - 0.2, "Metal1", "Metal3")
    box(c, "Metal1", xq + 0.02, Y0 - 23.8, xq + 0.98, Y0 - 21.13)
    farm(c, xq - 0.5, Y0 - 24.4, xq + 1.5, Y0 - 22.0, "Metal1", "Metal3")

    # ---- decoupling (review D2): four cap_cmim, top plates vdd, bottom plates vss, beside Lout's landing:
    # an upper pair east of Cbyp, a lower pair under Ctap1. A TopMetal2 strap on the east edge joins the two
    # pairs' top plates; it is the vdd pin, where Lout and the supply's bondwire land.
    xu, xl, xd = 219.6, 187.0, W - RING - 0.6
    yu, hu, hl = (Y0 + 2.0, Y0 + 59.5), 55.5, 104.0
    wl = (xd - xl - 2.0) / 2
    for y in yu:
        mim(c, xu, y, xd - xu, hu)
    for x in (xl, xl + wl + 2.0):
        mim(c, x, 4.0, wl, hl)
    box(c, "TopMetal1", xu, yu[0], xd, yu[1] + hu)
    box(c, "TopMetal1", xl, 4.0, xd, 4.0 + hl)
    box(c, "Metal5", xb + 2 * s + gap, yu[0] - 0.6, W, yu[1] + hu + 0.6)        # joined to Cbyp's plate
    box(c, "Metal5", xl - 0.6, 0.2, W, 4.0 + hl + 0.6)
    farm(c, W - RING + 0.2, yu[0], W - 0.2, yu[1] + hu, "Metal4", "Metal5")    # bottom plates onto the ring
    farm(c, W - RING + 0.2, 4.0, W - 0.2, 4.0 + hl, "Metal4", "Metal5")
    farm(c, xl, 0.2, xd, RING - 0.2, "Metal4", "Metal5")
    xs = xd - 9.0
    box(c, "TopMetal2", xs, 96.0, W, yu[0] + 14.0)
    kit.via(c, (xs + xd) / 2, 102.0, "TopMetal1", "TopMetal2", tcols=3, trows=3)
    kit.via(c, (xs + xd) / 2, yu[0] + 8.0, "TopMetal1", "TopMetal2", tcols=3, trows=3)
    kit.pin(c, "vdd", "TopMetal2", W - 4.0, Y0 - 25.0, W, Y0 - 12.0)
    pins["vdd"] = ("TopMetal2", W - 4.0, Y0 - 25.0, W, Y0 - 12.0)
    rate("vdd pin (Lout's landing), the strap", I_STACK, [("TopMetal2", W - xs)])
    # the core's own vdd (Rdq2, the trunk to the blocks) on Metal3, up to the strap
    box(c, "Metal3", xq - 0.5, Y0 - 25.0, (xs + xd) / 2 + 1.0, Y0 - 22.0)
    kit.via(c, (xs + xd) / 2, Y0 - 23.5, "Metal3", "TopMetal2", cols=2, rows=2)

    # ---- vss: a Metal4 ring on the outline; each transistor ring, Ctap2 and the plates drop onto it
    for b in ((0.0, 0.0, W, RING), (0.0, H - RING, W, H), (0.0, 0.0, RING, H), (W - RING, 0.0, W, H)):
        box(c, "Metal4", *b)
    x1 = ring_m1[2]
    box(c, "Metal1", x1 - 0.8, Y0 - 6.0, 74.0, Y0 - 1.6)
    farm(c, x1 + 0.5, Y0 - 6.0, X_IIN - 0.7, Y0 - 1.6, "Metal1", "Metal4")
    box(c, "Metal1", 114.5, Y0 - 1.6, X_M2 - 2.6, Y0 + 5.6)
    farm(c, 114.5, Y0 - 1.6, 117.8, Y0 + 5.6, "Metal1", "Metal4")
    # both drop onto a Metal4 bus under the row, from the west side of the ring
    box(c, "Metal4", x1 + 0.5, YV, 74.0, Y0 - 1.6)
    box(c, "Metal4", 114.5, YV, 117.8, Y0 + 5.6)
    box(c, "Metal4", 0.0, YV, 117.8, YV + 3.0)
    farm(c, XT + 48.0, Y0 - 42.4, XT + 60.0, Y0 - 40.0, "Metal4", "Metal5")
    box(c, "Metal4", XT + 48.0, Y0 - 42.4, W, Y0 - 40.0)
    return dict(m1w=m1w, m1e=m1e, m2=m2, md=md, g1=g1, g2=g2, s1_bus=s1_bus, d2_bus=d2_bus)


def place_block(c, child, pins, x, y, rot=0, mirror=False):
    """Places a block cell so that its outline's lower-left lands at (x, y): rot 0 or 90 (anticlockwise), or
    mirror=True for the block mirrored east-west. Returns its pins in core coordinates, net -> (metal, box)."""
    bb = child.dbbox()
    w, h = bb.right, bb.top
    if mirror:
        t = kit.db.DTrans(2, True, x + w, y)
    elif rot == 90:
        t = kit.db.DTrans(1, False, x + h, y)
    else:
        t = kit.db.DTrans(0, False, x, y)
    c.insert(kit.db.DCellInstArray(child.cell_index(), t))
    out = {}
    for net, (metal, x1, y1, x2, y2) in pins.items():
        r = t * kit.db.DBox(x1, y1, x2, y2)
        out[net] = (metal, r.left, r.bottom, r.right, r.top)
    return out


def cx(p):
    return (p[1] + p[3]) / 2


def cy(p):
    return (p[2] + p[4]) / 2


def jog(c, x1, y1, x2, y2, metal, w=0.4):
    """A straight wire of width w on `metal` from (x1, y1) to (x2, y2), horizontal or vertical."""
    if y1 == y2:
        box(c, metal, min(x1, x2) - w / 2, y1 - w / 2, max(x1, x2) + w / 2, y1 + w / 2)
    else:
        box(c, metal, x1 - w / 2, min(y1, y2) - w / 2, x1 + w / 2, max(y1, y2) + w / 2)


def v23(c, x, y):
    """One Via2 with its Metal2 and Metal3 pads (0.4 um squares), centred on (x, y)."""
    kit.via(c, x, y, "Metal2", "Metal3")
    box(c, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(c, "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Under the row (y from the south edge): the bias band (biasdist turned, biasgen), the supply trunk, the
# control tracks, then the two banks with Rb1 between them and Rb2 east of bank_mid.
Y_BIAS = 3.5                    # bias blocks' south edge
Y_IIN, Y_VG1 = 59.3, 60.5       # iin (Metal3) over the bias band; vg1's Metal3 run
Y_VDD = (62.0, 65.0)            # vdd trunk, Metal3
Y_TRK = 66.2                    # first control track (Metal3, 0.9 um pitch)
X_CH = 111.15                   # first channel line (Metal2, 0.8 um pitch) between biasdist and biasgen
CHANNEL = ["en", "cmid2", "cin2", "cin1", "cin0", "cmid1", "cmid0", "spare", "listen"]


def draw(ly):
    import biasgen
    import biasdist
    import capbank
    c = ly.create_cell("lna_core")
    pins = {}
    sig = draw_signal(c, pins)

    # ---- blocks ---------------------------------------------------------------------------------------
    bd = place_block(c, *biasdist.draw(ly), 4.0, Y_BIAS, rot=90)
    bg = place_block(c, *biasgen.draw(ly), 118.0, Y_BIAS)
    gs = place_block(c, *capbank.draw(ly, "capbank_gs"), 4.0, 96.5)
    mid = place_block(c, *capbank.draw(ly, "capbank_mid"), 77.7, 74.2, mirror=True)   # south edge 1.3 um lower than at 75.5: the 10 x 8 um units lengthen the switches (fw 6.25 um), north edge kept at 148.7

    # ---- g1: bank_gs's top up to g1's Metal5 (Cblk's plate); Rb1 between the banks, its g1 end on TopMetal1
    t = gs["top"]
    box(c, "TopMetal1", t[1], t[4] - 0.5, t[3], Y0 + 4.0)
    farm(c, t[1] + 0.8, Y0 + 1.2, t[3] - 0.2, Y0 + 3.8, "Metal5", "TopMetal1")
    pcell(c, "rppd", 76.2, 148.0, rot=180, w="0.5u", l="19.2u", b="9")           # Rb1: pads north
    box(c, "Metal1", 69.6, 148.1, 70.06, 149.6)
    farm(c, 69.0, 148.1, 70.6, 149.6, "Metal1", "Metal5")
    box(c, "Metal5", 49.0, 148.9, 70.6, 150.5)                                   # north of bank_gs, west to g1
    box(c, "Metal5", 49.0, 148.9, 51.0, Y0 + 1.5)
    # s1: bank_gs's bot up to the s1 bus
    b = gs["bot"]
    box(c, "Metal3", b[1], b[4] - 0.5, b[3], sig["s1_bus"][1] + 1.0)
    # d1: bank_mid's top up to Cc's bottom plate
    t = mid["top"]
    box(c, "TopMetal1", t[1], t[4] - 0.5, t[3], 150.6)
    farm(c, t[1], 148.9, t[1] + 2.3, 150.6, "Metal5", "TopMetal1")
    box(c, "Metal5", 110.5, 148.9, t[1] + 2.3, 150.6)
    box(c, "Metal5", 110.5, 148.9, 113.1, Y0 - 0.4)
    # g2: Rb2 east of bank_mid, its g2 end up Metal2 and west under the row to M2's gate stack
    pcell(c, "rppd", 173.0, 148.0, rot=180, w="0.5u", l="20u", b="1")             # Rb2: pads north
    xg2 = sig["g2"][0] - 0.2
    jog(c, 172.07, 148.3, 172.07, 153.0, "Metal2")
    kit.via(c, 172.07, 148.3, "Metal1", "Metal2")
    jog(c, 172.07, 153.0, xg2, 153.0, "Metal2")
    jog(c, xg2, 153.0, xg2, sig["g2"][1], "Metal2")

    # ---- iin: md's drain down Metal2, biasdist's iin, biasgen's iout -----------------------------------
    xmd = X_IIN
    box(c, "Metal2", xmd - 0.2, Y_IIN - 0.2, xmd + 0.2, Y0 + 2.0)
    p = bd["iin"]
    jog(c, xmd, Y_IIN, cx(p), Y_IIN, "Metal2")
    box(c, "Metal3", p[1], p[2], p[3], Y_IIN + 0.3)
    v23(c, cx(p), Y_IIN)
    p = bg["iout"]
    xe = p[3] + 1.5
    jog(c, cx(bd["iin"]), Y_IIN, xe, Y_IIN, "Metal3")
    jog(c, xe, Y_IIN, xe, cy(p), "Metal3")
    v23(c, xe, cy(p))
    jog(c, p[1], cy(p), xe, cy(p), "Metal2")

    # ---- vg1: Rb1's east pad down Metal2, west on Metal3 to biasdist's vg1 ------------------------------
    xv1 = 75.95
    kit.via(c, xv1, 148.28, "Metal1", "Metal2")
    jog(c, xv1, 148.28, xv1, Y_VG1, "Metal2")
    v23(c, xv1, Y_VG1)
    p = bd["vg1"]
    jog(c, xv1, Y_VG1, cx(p), Y_VG1, "Metal3")
    jog(c, cx(p), Y_VG1, cx(p), p[4] - 0.2, "Metal3")

    # ---- vg2: biasdist's vg2 up Metal2 to a track, east on Metal3, up Metal2 to Rb2's east pad ------------
    p = bd["vg2"]
    yt = Y_TRK
    v23(c, cx(p), p[4] - 0.3)
    jog(c, cx(p), p[4] - 0.3, cx(p), yt, "Metal2")
    v23(c, cx(p), yt)
    xr2 = 174.8
    jog(c, cx(p), yt, xr2, yt, "Metal3")
    v23(c, xr2, yt)
    jog(c, xr2, yt, xr2, 148.28, "Metal2")
    kit.via(c, xr2, 148.28, "Metal1", "Metal2")
    box(c, "Metal1", 172.52, 148.13, xr2 + 0.2, 148.43)

    # ---- controls: each bank pin down Metal2 to its own track, along Metal3 to its channel line, down to
    # the south edge; biasgen and biasdist join en (and listen) from the channel ----------------------------
    xch = {net: X_CH + 0.8 * k for k, net in enumerate(CHANNEL)}
    taps = [(gs, "c0", "cin0"), (gs, "c1", "cin1"), (gs, "c2", "cin2"), (gs, "en", "en"),
            (mid, "en", "en"), (mid, "c1", "cmid1"), (mid, "c0", "cmid0")]
    ytrk = {"cin0": Y_TRK + 0.9, "cin1": Y_TRK + 1.8, "cin2": Y_TRK + 2.7, "en": Y_TRK + 3.6,
            "cmid1": Y_TRK + 4.5, "cmid0": Y_TRK + 5.4}
    for blk, pin_, net in taps:
        p = blk[pin_]
        jog(c, cx(p), p[2] + 0.2, cx(p), ytrk[net], "Metal2", 0.3)
        v23(c, cx(p), ytrk[net])
    for net, y in ytrk.items():
        xs = [cx(blk[pn]) for blk, pn, n in taps if n == net] + [xch[net]]
        jog(c, min(xs), y, max(xs), y, "Metal3")
        v23(c, xch[net], y)
    ytop = {net: ytrk.get(net, 0.0) for net in CHANNEL}
    ytop["cmid2"] = mid["c2"][2] + 0.2
    ytop["listen"] = cy(bg["listen"])
    assert abs(xch["cmid2"] - cx(mid["c2"])) < 0.05, "cmid2's channel line must sit under bank_mid's c2 pin"
    for net in CHANNEL:
        if net == "spare":
            continue
        jog(c, xch[net], 0.15, xch[net], ytop[net], "Metal2", 0.3)
        kit.pin(c, net, "Metal2", xch[net] - 0.15, 0.0, xch[net] + 0.15, 1.0)
        pins[net] = ("Metal2", xch[net] - 0.15, 0.0, xch[net] + 0.15, 1.0)
    p = bg["listen"]
    jog(c, xch["listen"], cy(p), p[3] - 0.3, cy(p), "Metal2", 0.3)
    p = bg["en"]
    v23(c, xch["en"], cy(p))
    jog(c, xch["en"], cy(p), p[3] - 0.3, cy(p), "Metal3", 0.3)
    v23(c, p[3] - 0.3, cy(p))
    p = bd["en"]
    jog(c, cx(p), p[4] - 0.3, cx(p), 1.6, "Metal2", 0.3)
    v23(c, cx(p), 1.6)
    jog(c, cx(p), 1.6, xch["en"], 1.6, "Metal3", 0.3)
    v23(c, xch["en"], 1.6)

    # ---- vdd: the east pin down Metal3 to the trunk; Metal4 drops to each block's vdd pin ----------------
    xe = X_VDD
    box(c, "Metal3", xe, Y_VDD[0], xe + 3.0, Y0 - 22.0)
    box(c, "Metal3", 30.0, Y_VDD[0], xe + 3.0, Y_VDD[1])
    for blk in (gs, mid, bd):
        p = blk["vdd"]
        box(c, "Metal4", p[1], min(p[2], Y_VDD[0]), p[3], max(p[4], Y_VDD[1]))
        farm(c, p[1], Y_VDD[0] + 0.2, p[3], Y_VDD[1] - 0.2, "Metal3", "Metal4")
        farm(c, p[1], p[2], p[3], p[4], "Metal3", "Metal4")
    p = bg["vdd"]
    box(c, "Metal4", 150.0, p[2], 153.0, Y_VDD[1])
    farm(c, 150.0, Y_VDD[0] + 0.2, 153.0, Y_VDD[1] - 0.2, "Metal3", "Metal4")
    farm(c, 150.0, p[2], 153.0, p[4], "Metal3", "Metal4")

    # ---- vss: each block's vss pin onto the Metal4 ring ---------------------------------------------------
    p = gs["vss"]
    box(c, "Metal3", p[1], p[2], p[3] + 1.1, p[4])
    farm(c, p[3] - 0.7, p[2], p[3] + 1.1, p[4], "Metal3", "Metal4")
    box(c, "Metal4", p[3] - 0.7, 0.0, p[3] + 1.1, p[4])
    p = mid["vss"]
    box(c, "Metal3", p[1] - 0.9, p[2], p[3], p[4])
    farm(c, p[1] - 0.9, p[2], p[1] + 0.9, p[4], "Metal3", "Metal4")
    box(c, "Metal4", p[1] - 0.9, 0.0, p[1] + 0.9, p[4])
    p = bd["vss"]
    box(c, "Metal4", p[3] - 0.8, 0.0, p[3], p[4])      # over biasdist's own Metal3-Metal5 vss stacks
    p = bg["vss"]
    farm(c, p[1] + 0.5, p[2] + 0.2, p[3] - 0.5, p[4] - 0.2, "Metal3", "Metal4")
    box(c, "Metal4", p[1] + 0.5, 0.0, p[3] - 0.5, p[4] - 0.2)
    kit.pin(c, "vss", "Metal4", 20.0, 0.0, 30.0, RING)
    pins["vss"] = ("Metal4", 20.0, 0.0, 30.0, RING)
    return c, pins


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "lna_core.gds")
    ly = kit.new_layout()
    cell, _ = draw(ly)
    bad = check_density(os.path.splitext(out)[0] + "_density.txt")
    if bad:
        if os.path.exists(out):
            os.remove(out)          # no stale GDS for a later step to take
        for b in bad:
            print("lna_core.py: current density: " + b, file=sys.stderr)
        sys.exit(1)
    kit.write(cell, out)
