# biasdist layout: the vg1 filter (rf1, cf1), the vg2 divider (ten rppd units, mps, cf2), mdo and the en
# inverter of ip/biasdist.spice, drawn with the kit's PCells (layout/kit.py). Coordinates in um.
# xmd, the M1 mirror diode, is not here: it is drawn inside M1's finger array in the core (between its two halves,
# a dummy finger each side; layout/lna_core.py), and iin leaves this
# block as a pin to reach it and biasgen's iout.
#
# Floor (outline 55.2 x 106.6, a ptap1 guard ring on vss all round): cf2 (south) and cf1 (north), each
# cmim 52u x 52u, fill the block; their Metal5 bottom plates (vss) are joined into one. Everything else
# lies under cf2 on Metal1..Metal3, where the vss plate above shields it:
#   south row   the en inverter and mps (one NWell, one ntap), then the ten divider units side by side,
#               same orientation, rt in the middle of the row (position 5 of 0..9) so that a linear
#               gradient along the row moves rt and the nine lower units alike, and a dummy unit (both
#               heads on vss) at each end of the row;
#   east        rf1 and mdo at the iin node, below cf1's top-plate tab.
# Each top plate leaves its cap on a TopMetal1 tab at the east edge and comes down a via stack to its pin
# (vg1 from Metal3, vg2 from Metal2); the bottom plates come down stacks in cf2's south margin onto the vss
# pin (the stacks' Metal4 and Metal5 landings are the only Metal4/Metal5 outside the plates).
# Pins: vg1, vg2 and iin Metal3 on the east edge (the edge that faces the core), en Metal2 and vdd
# Metal3 on the west edge, vss Metal3 along the south edge.
#
# Run: $PYTHON_EXE layout/biasdist.py writes build/gds/biasdist.gds. Checked alone with a scratch config of
# kind analog (cell biasdist, layout build/gds/biasdist.gds, corners tt, ss, ff) whose schematic is
# ip/biasdist.spice with the xmd line deleted (build/bias/biasdist_noxmd.spice, made by sed):
# `signoff run build/bias/biasdist.toml --only drc,lvs -j 1` gave drc: no violation, lvs: 17 devices and
# 6 ports match (signoff 1.6c; the two end dummies extract shorted on vss and are dropped).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import box, pcell  # noqa: E402
from biasgen import Mos, stack, m1pad, ring, vline, hline, fmt, ROOT  # noqa: E402,F401

W, H = 55.2, 106.6
CAP = 52.0
YC2, YC1 = 0.6, 0.6 + CAP + 1.4      # MIM lower edges: 1.4 um apart, so the top plates are 1.74 apart (TM1.b)
XT = 53.85                           # top-plate via stacks: Metal5 landing 0.3 um clear of the bottom plate
XR0, PR, YR = 10.0, 2.0, 5.0         # divider: first unit, pitch, body bottom (rppd w=1u l=15u)
ORDER = ["rb5", "rb4", "rb3", "rb2", "rb1", "rt", "rb6", "rb7", "rb8", "rb9"]   # along the row


def draw(ly):
    c = ly.create_cell("biasdist")
    pins = {}
    ring(c, W, H)

    # ---- capacitors: bottom plates (Metal5) joined, top plates out on TopMetal1 tabs -----------------
    pcell(c, "cmim", 0.6, YC2, w=fmt(CAP), l=fmt(CAP))      # cf2 (vg2)
    pcell(c, "cmim", 0.6, YC1, w=fmt(CAP), l=fmt(CAP))      # cf1 (vg1)
    box(c, "Metal5", 0.0, YC2 + CAP + 0.6, CAP + 1.2, YC1 - 0.6)
    for yc in (21.5, YC1 + 2.0):                             # vg2 tab, vg1 tab
        box(c, "TopMetal1", CAP, yc - 0.82, XT + 0.82, yc + 0.82)
    # bottom plates to vss: stacks in the plates' south margin, down onto the vss pin
    kit.pin(c, "vss", "Metal3", 1.0, 0.0, 50.0, 3.0)
    pins["vss"] = ("Metal3", 1.0, 0.0, 50.0, 3.0)
    x = 1.5
    while x < 49.6:
        stack(c, x, 0.3, "Metal3", "Metal5", cols=2, pad="h")       # Metal4 landing grown (M4.d)
        stack(c, x + 1.5, 0.7, "Metal1", "Metal3", rows=2, cols=2, pad=None)   # and the ring
        x += 3.0

    # ---- divider: ten equal rppd units in one row ---------------------------------------------------
    unit = {}
    for k, name in enumerate(ORDER):
        x = XR0 + PR * k
        pcell(c, "rppd", x, YR, w="1u", l="15u", b="0")
        unit[name] = x + 0.5                                  # head centre x
    yb, yt = YR - 0.28, YR + 15.0 + 0.28                      # bottom and top head centres
    # a dummy unit at each end of the row, both heads on vss (a Metal1 strip over the body to the ring):
    # the outer live units rb5 and rb9 see the same neighbours as the inner ones
    for x in (XR0 - PR, XR0 + PR * len(ORDER)):
        pcell(c, "rppd", x, YR, w="1u", l="15u", b="0")
        box(c, "Metal1", x + 0.35, 1.0, x + 0.65, yt + 0.15)
    # chain rt (dt bottom, vg2 top) - rb1 - ... - rb9 (vss bottom); neighbours joined on Metal1 heads
    for a, b, y in (("rt", "rb1", yt), ("rb1", "rb2", yb), ("rb2", "rb3", yt), ("rb3", "rb4", yb),
                    ("rb4", "rb5", yt), ("rb6", "rb7", yt), ("rb7", "rb8", yb), ("rb8", "rb9", yt)):
        box(c, "Metal1", min(unit[a], unit[b]) - 0.48, y - 0.15, max(unit[a], unit[b]) + 0.48, y + 0.15)
    # rb5 - rb6 (n5) spans rt: Metal2 under the row's bottom heads
    for n in ("rb5", "rb6"):
        stack(c, unit[n], yb, "Metal1", "Metal2", pad="h")
        vline(c, unit[n], 3.7, yb, 0.3, "Metal2")
    hline(c, 3.8, unit["rb5"] - 0.15, unit["rb6"] + 0.15, 0.3)
    # rb9's lower end on the ring (vss)
    box(c, "Metal1", unit["rb9"] - 0.15, 1.0, unit["rb9"] + 0.15, yb)
    # vg2: rt's upper head to cf2's tab on Metal2
    stack(c, unit["rt"], yt, "Metal1", "Metal2", pad="h")
    vline(c, unit["rt"], yt, 21.65, 0.3, "Metal2")
    hline(c, 21.5, unit["rt"] - 0.15, XT)
    stack(c, XT, 21.5, "Metal2", "TopMetal1", rows=2, cols=2, pad=None)
    kit.pin(c, "vg2", "Metal3", W - 1.2, 20.9, W, 22.1)
    pins["vg2"] = ("Metal3", W - 1.2, 20.9, W, 22.1)

    # ---- west: en inverter and mps in one NWell -------------------------------------------------------
    xi = 3.0
    n = Mos(c, "nmos", xi, 5.0, 0.5, 0.13)
    p = Mos(c, "pmos", xi, 7.0, 1.0, 0.13)
    g0, g1 = n.gate(0)
    box(c, "GatPoly", g0, n.y2, g1, p.y)
    box(c, "GatPoly", xi + 0.07, 6.1, g1, 6.4)
    stack(c, xi + 0.07, 6.25, "GatPoly", "Metal2")             # en
    m1pad(c, xi + 0.07, 6.25)
    hline(c, 6.25, 0.0, xi + 0.2)
    kit.pin(c, "en", "Metal2", 0.0, 5.75, 1.0, 6.75)
    pins["en"] = ("Metal2", 0.0, 5.75, 1.0, 6.75)
    box(c, "Metal1", n.strip(1) - 0.08, n.y, n.strip(1) + 0.08, p.y2)   # enb: drain to drain
    box(c, "Metal1", n.strip(0) - 0.08, 1.0, n.strip(0) + 0.08, n.y)    # N source to the ring
    box(c, "Metal1", p.strip(0) - 0.08, p.y2, p.strip(0) + 0.08, 8.7)   # P source over to the ntap
    box(c, "Metal1", p.strip(0) - 0.08, 8.4, 5.5, 8.7)
    # enb on Metal3: up the west side, east along y 25.5 over mps's gate, on to mdo
    xe = n.strip(1)
    stack(c, xe, 6.25, "Metal1", "Metal3")
    vline(c, xe, 6.15, 25.6)
    mps = Mos(c, "pmos", 6.2, YR, 20.0, 0.13)                  # one 20 um finger, as drawn in the schematic
    g0, g1 = mps.gate(0)
    box(c, "GatPoly", g0, mps.y2, g1, 25.5)
    stack(c, (g0 + g1) / 2, 25.5, "GatPoly", "Metal3")
    m1pad(c, (g0 + g1) / 2, 25.5)
    # mps source (vdd) to the ntap; drain (dt) to rt's lower head on Metal3 under the heads
    pcell(c, "ntap1", 4.6, 7.0, w="1u", l="17u")
    box(c, "Metal1", 4.6, 7.0, 5.6, 24.0)
    box(c, "Metal1", 5.4, 14.0, mps.strip(0) + 0.08, 14.4)
    box(c, "Metal1", mps.strip(1) - 0.08, 4.6, mps.strip(1) + 0.08, YR)
    stack(c, mps.strip(1), yb, "Metal1", "Metal3")
    stack(c, unit["rt"], yb, "Metal1", "Metal3", pad="h")
    hline(c, yb, mps.strip(1), unit["rt"], 0.2, "Metal3")
    box(c, "NWell", 2.69, 6.5, 7.32, 25.31)
    box(c, "NWell", 4.3, 4.69, 7.32, 6.5)
    # vdd pin on the west edge, tied to the ntap on Metal1
    kit.pin(c, "vdd", "Metal3", 0.0, 10.0, 3.0, 13.0)
    pins["vdd"] = ("Metal3", 0.0, 10.0, 3.0, 13.0)
    box(c, "Metal1", 1.6, 11.2, 4.8, 11.8)
    stack(c, 2.1, 11.5, "Metal1", "Metal3", rows=2, cols=2, pad=None)

    # ---- east: rf1 and mdo at iin -----------------------------------------------------------------------
    xr, yr = 50.0, 40.0
    pcell(c, "rppd", xr, yr, w="1u", l="11.3u", b="0")         # rf1: iin (lower head) to vg1 (upper head)
    mdo = Mos(c, "nmos", xr, 37.0, 0.5, 0.13)
    box(c, "Metal1", mdo.strip(1) - 0.08, mdo.y2, mdo.strip(1) + 0.08, yr - 0.28)   # drain up to iin
    box(c, "Metal1", mdo.strip(0) - 0.08, 36.15, mdo.strip(0) + 0.08, mdo.y)
    box(c, "Metal1", mdo.strip(0) - 0.08, 36.15, W - 0.3, 36.45)                      # source east to the ring
    g0, g1 = mdo.gate(0)
    box(c, "GatPoly", g0, mdo.y2, g1, 38.15)
    box(c, "GatPoly", xr + 0.2 - 0.15, 37.7, g1, 38.15)
    stack(c, xr + 0.2, 38.0, "GatPoly", "Metal3")
    m1pad(c, xr + 0.2, 38.0)
    hline(c, 25.5, xe - 0.1, xr + 0.3, 0.2, "Metal3")
    vline(c, xr + 0.2, 25.4, 38.1)
    # iin: rf1's lower head to the east edge
    stack(c, xr + 0.5, yr - 0.28, "Metal1", "Metal3", pad="h")
    hline(c, yr - 0.28, xr + 0.3, W, 0.4, "Metal3")
    kit.pin(c, "iin", "Metal3", W - 1.2, yr - 0.78, W, yr + 0.22)
    pins["iin"] = ("Metal3", W - 1.2, yr - 0.78, W, yr + 0.22)
    # vg1: rf1's upper head to cf1's tab
    yv = YC1 + 2.0
    stack(c, xr + 0.5, yr + 11.3 + 0.28, "Metal1", "Metal3", pad="h")
    vline(c, xr + 0.5, yr + 11.3 + 0.18, yv + 0.2, 0.4)
    hline(c, yv, xr + 0.3, XT, 0.4, "Metal3")
    stack(c, XT, yv, "Metal3", "TopMetal1", rows=2, cols=2, pad=None)
    kit.pin(c, "vg1", "Metal3", W - 1.2, yv - 0.6, W, yv + 0.6)
    pins["vg1"] = ("Metal3", W - 1.2, yv - 0.6, W, yv + 0.6)
    return c, pins


if __name__ == "__main__":
    ly = kit.new_layout()
    cell, _ = draw(ly)
    kit.write(cell, os.path.join(ROOT, "build", "gds", "biasdist.gds"))
