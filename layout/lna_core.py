# lna_core layout: the drawn core of the Provant LNA (ip/lna_core.spice), one KLayout script with the kit's
# PCells (layout/kit.py); the blocks come from layout/biasgen.py, layout/biasdist.py, layout/capbank.py
# (both trim banks with their control gates, layout/ctl.py). Coordinates in um; lower-left at (0, 0).
#
# Floor plan (x east, y north):
#   signal row (y 146 .. 190)  Cblk, M1 with the mirror diode md beside its last finger, Cc, M2; Cex above
#                              M1's gate feed; Ctap1 and Ctap2 south-east of M2, rfout on the east edge.
#   above M2 (y 165 .. 270)    Cbyp, four 50 um cmim in 2 x 2 (sh on their joined top plates, vss below);
#                              the d1 and sh pins on the north edge, where Lint meets them, Rdq1 between.
#   below the row              bank_gs under M1's gate, bank_mid under Cc, the bias blocks at the south
#                              edge with the control pins.
# RF transistors (rf_mos): 4 um fingers contacted on both poly ends (gate resistance), a poly bar on the
# west joining the two end straps, the gate taken up a via stack there; every source/drain strip goes up
# Via1 onto a Metal2 comb, sources to one bus and drains to the other (Metal2 + Metal3 stitched), so no
# strip crosses another net below Metal2; a ptap1 ring (vss) round each transistor on Metal1 only.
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
    """A regular array of square cuts `size` on `layer`, filling (x1, y1)-(x2, y2) at pitch size + space."""
    p = size + space
    nx, ny = max(1, int((x2 - x1 - size) / p) + 1), max(1, int((y2 - y1 - size) / p) + 1)
    ox = x1 + ((x2 - x1) - (nx - 1) * p - size) / 2
    oy = y1 + ((y2 - y1) - (ny - 1) * p - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = round((ox + i * p) * 200) / 200, round((oy + j * p) * 200) / 200
            box(cell, layer, x, y, x + size, y + size)


# Via layers between neighbouring metals: (cut layer, size, space, enclosure by the metals)
# (arrays of more than 3 x 3 cuts keep 0.29 um between cuts: Vn.b1)
VIAS = {("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05), ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05),
        ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05), ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05),
        ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.42)}
kit.LAYER.update({"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125})


def farm(cell, x1, y1, x2, y2, bottom, top):
    """Full via arrays joining every metal from `bottom` to `top` over the box (x1, y1)-(x2, y2): each metal
    drawn over the whole box, each via layer filled inside it with its enclosure."""
    ms = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
    for m in ms:
        box(cell, m, x1, y1, x2, y2)
    for a, b in zip(ms, ms[1:]):
        layer, size, space, enc = VIAS[(a, b)]
        cuts(cell, layer, x1 + enc, y1 + enc, x2 - enc, y2 - enc, size, space)


def ptap_ring(cell, x1, y1, x2, y2, t=0.8):
    """A ptap1 ring (vss) with Metal1 over it, outer edge (x1, y1)-(x2, y2)."""
    for a, b, c, d in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1 + t, x1 + t, y2 - t), (x2 - t, y1 + t, x2, y2 - t)):
        pcell(cell, "ptap1", a, b, w=fmt(c - a), l=fmt(d - b))
        box(cell, "Metal1", a, b, c, d)


def rf_mos(cell, x, y, ng, wf, source_up):
    """An RF NMOS of ng fingers of wf um (l = 0.13 um) at (x, y) (active lower-left), as in the header.
    Returns the places the core wires to: the gate stack centre, the two buses (south, north) as boxes."""
    m = Mos(cell, "nmos", x, y, ng * wf, 0.13, ng)
    xe = x + 0.405 + 0.51 * (ng - 1) + 0.2            # east end of the gate straps
    for yb in (y - 0.58, y + wf + 0.18):              # poly straps at both finger ends, contacted at every finger
        box(cell, "GatPoly", x - 2.2, yb, xe, yb + 0.4)
        box(cell, "Metal1", x - 2.2, yb + 0.05, xe, yb + 0.35)
        for k in range(ng):
            xg = x + 0.405 + 0.51 * k
            box(cell, "Cont", xg - 0.08, yb + 0.12, xg + 0.08, yb + 0.28)
    box(cell, "GatPoly", x - 2.2, y - 0.58, x - 0.5, y + wf + 0.58)   # west bar joining the two straps
    gx, gy = x - 1.35, y + wf / 2
    south, north = (x - 0.1, y - 6.0, m.x2 + 0.1, y - 3.0), (x - 0.1, y + wf + 3.0, m.x2 + 0.1, y + wf + 6.0)
    for k in range(ng + 1):
        xs = m.strip(k)
        box(cell, "Metal1", xs - 0.13, y, xs + 0.13, y + wf)
        cuts(cell, "Via1", xs - 0.095, y + 0.1, xs + 0.095, y + wf - 0.1, 0.19, 0.25)
        up = (k % 2 == 0) == source_up
        box(cell, "Metal2", xs - 0.13, y, xs + 0.13, y + wf + 3.0) if up else box(cell, "Metal2", xs - 0.13, y - 3.0, xs + 0.13, y + wf)
    for b in (south, north):
        box(cell, "Metal2", *b)
        box(cell, "Metal3", *b)
        cuts(cell, "Via2", b[0] + 0.1, b[1] + 0.1, b[2] - 0.1, b[3] - 0.1, 0.19, 0.29)
    return m, (gx, gy), south, north


def mim(cell, x, y, s):
    """A square cap_cmim of side s with its MIM at (x, y): bottom plate Metal5 0.6 um round, top plate TopMetal1."""
    pcell(cell, "cmim", x, y, w=fmt(s), l=fmt(s))


# ---- the signal path ---------------------------------------------------------------------------------
W, H = 220.0, 270.0
RING = 3.0                      # the vss ring on Metal4 round the outline
YV = 140.0                      # the vss bus on Metal4 under the signal row (y 140 .. 143)
Y0 = 152.0                      # active bottom of M1, md and M2
X_M1, X_M2 = 52.0, 122.0


def draw_signal(c, pins):
    # Cblk: top plate rfg (west pin on TopMetal1), bottom plate g1 (Metal5)
    mim(c, 4.0, Y0, 36.5)
    kit.pin(c, "rfg", "TopMetal1", 0.0, 163.0, 6.0, 173.0)
    pins["rfg"] = ("TopMetal1", 0.0, 163.0, 6.0, 173.0)

    # M1: 24 x 4 um; sources (s1) south, drains (d1) north; ring round M1 and md
    m1, g1, s1_bus, d1_bus = rf_mos(c, X_M1, Y0, 24, 4.0, source_up=False)
    kit.via(c, g1[0], g1[1], "GatPoly", "Metal5", cols=3, rows=8)
    box(c, "Metal5", 40.5, Y0 + 1.0, g1[0] + 0.6, Y0 + 11.0)                   # g1: Cblk's plate to M1's gate
    # md: one finger of M1 beside its last finger; gate and drain joined north of the active (iin)
    xm = m1.x2 + 1.2
    md = Mos(c, "nmos", xm, Y0, 4.0, 0.13, 1)
    box(c, "GatPoly", xm + 0.255, Y0 + 4.18, xm + 0.555, Y0 + 4.62)
    box(c, "Cont", xm + 0.325, Y0 + 4.34, xm + 0.485, Y0 + 4.5)
    box(c, "Metal1", xm + 0.27, Y0 + 4.29, md.strip(1) + 0.08, Y0 + 4.55)
    box(c, "Metal1", md.strip(1) - 0.08, Y0, md.strip(1) + 0.08, Y0 + 4.55)
    ring_m1 = (X_M1 - 3.4, Y0 - 2.4, md.x2 + 1.2, Y0 + 4.0 + 2.4)
    ptap_ring(c, *ring_m1)
    box(c, "Metal1", md.strip(0) - 0.08, ring_m1[1] + 0.4, md.strip(0) + 0.08, Y0)   # md source to the ring
    # s1: the south bus west to the s1 pin
    box(c, "Metal2", 0.0, s1_bus[1], s1_bus[2], s1_bus[3])
    box(c, "Metal3", 0.0, s1_bus[1], s1_bus[2], s1_bus[3])
    kit.pin(c, "s1", "Metal3", 0.0, s1_bus[1], 3.0, s1_bus[3])
    pins["s1"] = ("Metal3", 0.0, s1_bus[1], 3.0, s1_bus[3])

    # Cex: bottom plate on g1's Metal5, top plate (s1) up a via stack and down Metal3 to the s1 bus
    mim(c, 43.0, Y0 + 14.0, 5.0)
    box(c, "Metal5", 42.4, Y0 + 10.0, 48.6, Y0 + 14.0)
    box(c, "TopMetal1", 43.5, Y0 + 18.0, 47.5, Y0 + 26.0)
    farm(c, 44.5, Y0 + 23.0, 46.5, Y0 + 25.0, "Metal3", "TopMetal1")
    box(c, "Metal3", 44.5, s1_bus[1], 46.5, Y0 + 25.0)

    # Cc: bottom plate d1 (Metal5) fed from M1's north bus; top plate g2 (TopMetal1) east to M2's gate
    xc = 76.0
    mim(c, xc, Y0, 36.5)
    box(c, "Metal2", d1_bus[0], d1_bus[1], xc + 4.0, d1_bus[3])
    box(c, "Metal3", d1_bus[0], d1_bus[1], xc + 4.0, d1_bus[3])
    farm(c, xc + 0.5, d1_bus[1] + 0.2, xc + 3.8, d1_bus[3] - 0.2, "Metal3", "Metal5")
    # d1 north to its pin: Metal5 off Cc's plate, TopMetal1 to the north edge
    box(c, "Metal5", 94.0, 188.0, 102.0, 203.0)
    farm(c, 94.0, 197.0, 102.0, 203.0, "Metal5", "TopMetal1")
    kit.pin(c, "d1", "TopMetal1", 94.0, 197.0, 102.0, H)
    pins["d1"] = ("TopMetal1", 94.0, 197.0, 102.0, H)

    # M2: 50 x 4 um; sources (sh) north, drains (d2) south; own ring
    m2, g2, d2_bus, sh_bus = rf_mos(c, X_M2, Y0, 50, 4.0, source_up=True)
    ptap_ring(c, X_M2 - 3.4, Y0 - 2.4, m2.x2 + 1.2, Y0 + 4.0 + 2.4)
    kit.via(c, g2[0], g2[1], "GatPoly", "TopMetal1", cols=3, rows=8, tcols=1, trows=3)
    box(c, "TopMetal1", xc + 34.0, g2[1] - 2.0, g2[0] + 0.8, g2[1] + 2.0)       # g2: Cc's top plate to M2's gate

    # Cbyp: 4 x 50 um in 2 x 2, MIMs 2 um apart; top plates joined (sh), bottom plates joined (vss)
    xb, yb, s, gap = 115.0, 166.0, 50.0, 2.0
    for i in range(2):
        for j in range(2):
            mim(c, xb + i * (s + gap), yb + j * (s + gap), s)
    box(c, "TopMetal1", xb, yb, xb + 2 * s + gap, yb + 2 * s + gap)
    box(c, "Metal5", xb - 0.6, yb - 0.6, xb + 2 * s + gap + 0.6, yb + 2 * s + gap + 0.6)
    # sh: a TopMetal1 tab south onto M2's north bus
    box(c, "TopMetal1", 126.0, sh_bus[1], 136.0, yb + 1.0)
    farm(c, 126.0, sh_bus[1] + 0.2, 136.0, sh_bus[3] - 0.2, "Metal3", "TopMetal1")
    # sh pin on the north edge, beside d1 (Lint's two ends), with Rdq1 between them
    box(c, "TopMetal1", 104.0, 250.0, xb + 1.0, 258.0)
    kit.pin(c, "sh", "TopMetal1", 104.0, 250.0, 112.0, H)
    pins["sh"] = ("TopMetal1", 104.0, 250.0, 112.0, H)
    pcell(c, "rppd", 106.0, 215.0, w="1u", l="8u", b="0")                         # Rdq1: d1 (south) to sh (north)
    box(c, "Metal1", 103.0, 214.57, 106.98, 214.87)
    farm(c, 101.0, 214.0, 103.2, 216.2, "Metal1", "TopMetal1")
    box(c, "Metal1", 106.02, 223.13, 107.0, 230.0)
    farm(c, 105.2, 229.0, 107.6, 231.4, "Metal1", "TopMetal1")
    box(c, "TopMetal1", 105.2, 229.0, 112.0, 252.0)

    # Ctap1 (bottom plate d2, on M2's south bus), Ctap2 (bottom plate vss); their top plates are rfout
    mim(c, 152.0, 100.0, 41.0)
    box(c, "Metal5", 155.0, 141.0, 190.0, d2_bus[3])
    box(c, "Metal2", d2_bus[0], d2_bus[1], W, d2_bus[3])
    box(c, "Metal3", d2_bus[0], d2_bus[1], W, d2_bus[3])
    farm(c, 155.5, d2_bus[1] + 0.2, 189.5, d2_bus[3] - 0.2, "Metal3", "Metal5")
    kit.pin(c, "d2", "Metal3", W - 3.0, d2_bus[1], W, d2_bus[3])
    pins["d2"] = ("Metal3", W - 3.0, d2_bus[1], W, d2_bus[3])
    box(c, "TopMetal1", 190.0, 112.0, W, 124.0)
    kit.pin(c, "rfout", "TopMetal1", W - 4.0, 112.0, W, 124.0)
    pins["rfout"] = ("TopMetal1", W - 4.0, 112.0, W, 124.0)
    # Rdq2: d2 (north, onto the d2 bus) to vdd (south, the vdd pin on the east edge, where Lout meets it)
    pcell(c, "rppd", 205.0, 131.0, w="1u", l="8u", b="0")
    box(c, "Metal1", 205.02, 139.13, 205.98, 146.6)
    farm(c, 204.5, d2_bus[1] + 0.2, 206.5, d2_bus[3] - 0.2, "Metal1", "Metal3")
    box(c, "Metal1", 205.02, 128.2, 205.98, 130.87)
    farm(c, 204.5, 127.6, 206.5, 130.0, "Metal1", "Metal3")
    box(c, "Metal3", 204.5, 127.0, W, 130.0)
    kit.pin(c, "vdd", "Metal3", W - 3.0, 127.0, W, 130.0)
    pins["vdd"] = ("Metal3", W - 3.0, 127.0, W, 130.0)
    mim(c, 198.0, 110.0, 16.0)

    # ---- vss: a Metal4 ring on the outline; each transistor ring, Ctap2 and Cbyp's plates drop onto it
    for b in ((0.0, 0.0, W, RING), (0.0, H - RING, W, H), (0.0, 0.0, RING, H), (W - RING, 0.0, W, H)):
        box(c, "Metal4", *b)
    kit.pin(c, "vss", "Metal4", 20.0, 0.0, 40.0, RING)
    pins["vss"] = ("Metal4", 20.0, 0.0, 40.0, RING)
    x1 = ring_m1[2]
    box(c, "Metal1", x1 - 0.8, 146.0, 74.0, Y0 - 1.6)
    farm(c, x1 + 0.5, 146.0, 74.0, Y0 - 1.6, "Metal1", "Metal4")
    box(c, "Metal1", 114.5, Y0 - 1.6, X_M2 - 2.6, Y0 + 5.6)
    farm(c, 114.5, Y0 - 1.6, 117.8, Y0 + 5.6, "Metal1", "Metal4")
    # both drop onto a Metal4 bus under the row, from the west side of the ring
    box(c, "Metal4", x1 + 0.5, YV, 74.0, Y0 - 1.6)
    box(c, "Metal4", 114.5, YV, 117.8, Y0 + 5.6)
    box(c, "Metal4", 0.0, YV, 117.8, YV + 3.0)
    farm(c, 200.0, 109.6, 212.0, 112.0, "Metal4", "Metal5")
    box(c, "Metal4", 200.0, 109.6, W, 112.0)
    box(c, "Metal5", xb + 2 * s + gap, 200.0, W, 230.0)
    farm(c, W - RING + 0.2, 200.2, W - 0.2, 229.8, "Metal4", "Metal5")
    return dict(m1=m1, m2=m2, md=md, g1=g1, g2=g2)


def draw(ly):
    c = ly.create_cell("lna_core")
    pins = {}
    draw_signal(c, pins)
    return c, pins


if __name__ == "__main__":
    ly = kit.new_layout()
    cell, _ = draw(ly)
    kit.write(cell, sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "lna_core.gds"))
