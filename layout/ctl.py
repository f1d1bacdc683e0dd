# ctl: the two static CMOS control gates that the trim banks place, ctl_inv (y a vdd vss) and ctl_nor2
# (y a b vdd vss), as in ip/ctl_inv.spice and ip/ctl_nor2.spice. The pins are static while the IP runs, so
# these are compact near-minimum cells; what matters here is a clean, well-tied cell that drops into a
# row: both cells are ROW_H tall with a vss rail at the bottom and a vdd rail at the top (Metal3, 3 um,
# so that the bank joins them by plain boxes), inputs on Metal2 at the west edge (b of the NOR2 at the
# east edge), the output on Metal2 at the east edge.
#
# Section, bottom to top: vss rail (ptap1 row under a Metal1 strap, via stacks up to the Metal3 rail),
# NMOS, the gate pads, PMOS in NWell, ntap1 row under the vdd strap. A gate pad never lies under another
# net's Metal1 (trap seen with Magic: a pad under the drain strip hung the extraction).
#
# Run: $PYTHON_EXE layout/ctl.py   writes build/gds/ctl_inv.gds and build/gds/ctl_nor2.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROW_H = 8.4            # cell height, the same for both cells, so the bank's row rails line up
RAIL = 3.0             # supply rails on Metal3, 3 um as the convention asks of supply pins
X0 = 1.2               # devices start here: room west of them for the input pad and its riser
Y_N = 1.8              # NMOS active bottom (0.5 um devices: active 1.8 to 2.3)
Y_P = 4.0              # PMOS active bottom; NWell from 3.5 keeps 1.2 um from the NMOS (NW.d 0.31)
Y_PAD = 3.15           # centre of the gate pads and of the input pins, between the two actives
PIN_LO, PIN_HI = 2.65, 3.65   # input pins: 1 um x 1 um Metal2 squares on the cell edge


def _rails(c, w):
    """Supply rails: ptap1 row + Metal1 strap + Metal3 rail (vss) at the bottom, the same with an ntap1 row
    in NWell (vdd) at the top. Returns the two pins."""
    # vss: ptap1 row the width of the cell, under a Metal1 strap; via stacks Metal1 -> Metal3 every 0.48 um
    kit.pcell(c, "ptap1", 0.2, 0.25, w="%.2fu" % (w - 0.4), l="0.9u")
    kit.box(c, "Metal1", 0.15, 0.15, w - 0.15, 1.25)
    kit.via(c, w / 2, 0.7, "Metal1", "Metal3", cols=int((w - 0.6) / 0.48), rows=2)
    # vdd: ntap1 row (1 um tall: its nBuLay-size marker stays over 1 um, NBL.a) inside the NWell
    kit.pcell(c, "ntap1", 0.35, 6.75, w="%.2fu" % (w - 0.7), l="1.0u")
    kit.box(c, "Metal1", 0.3, 6.7, w - 0.3, 7.8)
    kit.via(c, w / 2, 7.25, "Metal1", "Metal3", cols=int((w - 0.9) / 0.48), rows=2)
    # one NWell over the PMOS and the tap, 0.1 um inside the outline
    kit.box(c, "NWell", 0.1, 3.5, w - 0.1, ROW_H - 0.1)
    kit.pin(c, "vss", "Metal3", 0, 0, w, RAIL)
    kit.pin(c, "vdd", "Metal3", 0, ROW_H - RAIL, w, ROW_H)
    return {"vss": ("Metal3", 0, 0, w, RAIL), "vdd": ("Metal3", 0, ROW_H - RAIL, w, ROW_H)}


def _gate_west(c, xg):
    """Gate pad west of the poly column at xg (its left edge), joined to an input pin on the west edge.
    The pad sits between the NMOS and PMOS, where no source or drain strip runs."""
    kit.box(c, "GatPoly", xg - 0.55, Y_PAD - 0.15, xg + 0.13, Y_PAD + 0.15)
    kit.via(c, xg - 0.4, Y_PAD, "GatPoly", "Metal1")
    kit.box(c, "Metal1", 0.35, Y_PAD - 0.12, xg - 0.27, Y_PAD + 0.12)   # over 0.09 um2 (M1.d)
    kit.via(c, 0.5, Y_PAD, "Metal1", "Metal2")
    kit.box(c, "Metal2", 0, PIN_LO, 1.0, PIN_HI)


def draw_inv(ly):
    """ctl_inv: one NMOS w=0.5u, one PMOS w=1u (twice, for about equal drive), gates in one poly column."""
    name = "ctl_inv"
    w = 2.8
    if ly.has_cell(name):
        return ly.cell(name), _inv_pins(w)
    c = ly.create_cell(name)
    kit.pcell(c, "nmos", X0, Y_N, w="0.5u", l="0.13u", ng="1")
    kit.pcell(c, "pmos", X0, Y_P, w="1u", l="0.13u", ng="1")
    # the gate: one poly column from the NMOS to the PMOS, pad to the west
    kit.box(c, "GatPoly", X0 + 0.34, Y_N + 0.68, X0 + 0.47, Y_P - 0.18)
    _gate_west(c, X0 + 0.34)
    # sources to the rails (left strips), drains joined by one Metal1 strip on the right
    kit.box(c, "Metal1", X0 + 0.07, 1.0, X0 + 0.23, Y_N + 0.1)
    kit.box(c, "Metal1", X0 + 0.07, Y_P + 0.9, X0 + 0.23, 6.9)
    kit.box(c, "Metal1", X0 + 0.58, Y_N, X0 + 0.74, Y_P + 1.0)
    # output: via on the drain strip, Metal2 to the east edge
    kit.via(c, X0 + 0.66, Y_PAD, "Metal1", "Metal2")
    kit.box(c, "Metal2", X0 + 0.5, PIN_LO, w, PIN_HI)
    pins = _inv_pins(w)
    kit.pin(c, "a", *pins["a"])
    kit.pin(c, "y", *pins["y"])
    _rails(c, w)
    return c, pins


def _inv_pins(w):
    p = {"a": ("Metal2", 0, PIN_LO, 1.0, PIN_HI), "y": ("Metal2", X0 + 0.5, PIN_LO, w, PIN_HI)}
    p.update({"vss": ("Metal3", 0, 0, w, RAIL), "vdd": ("Metal3", 0, ROW_H - RAIL, w, ROW_H)})
    return p


def draw_nor2(ly):
    """ctl_nor2: two parallel NMOS w=0.5u sharing their drain (y), two series PMOS w=2u sharing their
    middle node n1; gate a in the west poly column, gate b in the east one. Each device is its own PCell
    instance, as in the schematic; neighbours overlap by one diffusion strip."""
    name = "ctl_nor2"
    w = 3.5
    if ly.has_cell(name):
        return ly.cell(name), _nor2_pins(w)
    c = ly.create_cell(name)
    kit.pcell(c, "nmos", X0, Y_N, w="0.5u", l="0.13u", ng="1")          # xmn1: vss | a | y
    kit.pcell(c, "nmos", X0 + 0.51, Y_N, w="0.5u", l="0.13u", ng="1")   # xmn2: y | b | vss
    kit.pcell(c, "pmos", X0, Y_P, w="2u", l="0.13u", ng="1")            # xmp1: vdd | a | n1
    kit.pcell(c, "pmos", X0 + 0.51, Y_P, w="2u", l="0.13u", ng="1")     # xmp2: n1 | b | y
    # gate columns a and b from the NMOS to the PMOS
    for xg in (X0 + 0.34, X0 + 0.85):
        kit.box(c, "GatPoly", xg, Y_N + 0.68, xg + 0.13, Y_P - 0.18)
    _gate_west(c, X0 + 0.34)
    # b: pad east of its column; the NMOS's east strip runs down to vss and the PMOS's east strip takes its
    # via inside the PMOS, so nothing else is on Metal1 here
    xb = X0 + 0.85
    kit.box(c, "GatPoly", xb, Y_PAD - 0.15, xb + 0.85, Y_PAD + 0.15)
    kit.via(c, xb + 0.7, Y_PAD, "GatPoly", "Metal1")
    kit.box(c, "Metal1", xb + 0.57, Y_PAD - 0.12, w - 0.35, Y_PAD + 0.12)
    kit.via(c, w - 0.5, Y_PAD, "Metal1", "Metal2")
    kit.box(c, "Metal2", w - 1.0, PIN_LO, w, PIN_HI)
    # sources: NMOS outer strips down to vss, PMOS west strip up to vdd
    kit.box(c, "Metal1", X0 + 0.07, 1.0, X0 + 0.23, Y_N + 0.1)
    kit.box(c, "Metal1", X0 + 1.09, 1.0, X0 + 1.25, Y_N + 0.1)
    kit.box(c, "Metal1", X0 + 0.07, Y_P + 1.9, X0 + 0.23, 6.9)
    # output y: the NMOS shared drain and the PMOS east strip, joined on Metal2 and taken to the east edge
    kit.via(c, X0 + 0.66, Y_N + 0.25, "Metal1", "Metal2")
    kit.via(c, X0 + 1.17, Y_P + 0.6, "Metal1", "Metal2")
    kit.box(c, "Metal2", X0 + 0.56, Y_N + 0.15, X0 + 0.76, Y_P + 0.8)
    kit.box(c, "Metal2", X0 + 0.56, Y_P + 0.4, w, Y_P + 0.8)
    pins = _nor2_pins(w)
    for net in ("a", "b", "y"):
        kit.pin(c, net, *pins[net])
    _rails(c, w)
    return c, pins


def _nor2_pins(w):
    p = {"a": ("Metal2", 0, PIN_LO, 1.0, PIN_HI), "b": ("Metal2", w - 1.0, PIN_LO, w, PIN_HI),
         "y": ("Metal2", w - 1.0, Y_P + 0.1, w, Y_P + 1.1)}
    p.update({"vss": ("Metal3", 0, 0, w, RAIL), "vdd": ("Metal3", 0, ROW_H - RAIL, w, ROW_H)})
    return p


def draw(ly, name="ctl_inv"):
    """(cell, pins) of ctl_inv or ctl_nor2, drawn once per layout."""
    return {"ctl_inv": draw_inv, "ctl_nor2": draw_nor2}[name](ly)


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for n in ("ctl_inv", "ctl_nor2"):
        layout = kit.new_layout()
        cell, _ = draw(layout, n)
        kit.write(cell, os.path.join(root, "build", "gds", n + ".gds"))
