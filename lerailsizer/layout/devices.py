# Devices cell: one of each primitive

import klayout.db as db

from lerailsizer.layout import layers
from lerailsizer.layout.passives import mim_capacitor, poly_resistor
from lerailsizer.layout.primitives import (
    HVI_CLEAR, Part, mos_group, mos_row, pattern, pin_on, tap_strip, via_stack)

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
RESISTOR = "res_xhigh_po_1p41"

# Space kept between the passives and the transistor groups
PASSIVE_CLEAR = 2000


def generate(layout, args=None):
    """One of each primitive: n-channel rows in a substrate ring, p-channel rows in an n-well ring,
    a substrate tap strip, a via stack, a poly resistor, a MIM capacitor and the pins."""
    top = layout.create_cell("devices")

    # n-channel pair and 1:1 mirror, inside a substrate ring
    n_pair = mos_row(NFET, 2.5, 1.2, pattern({"A": ("n1d", "inp", "ntail"), "B": ("n2d", "inn", "ntail")}, "A B B A"))
    n_mirror = mos_row(NFET, 2.5, 2.5, pattern({"A": ("nbias", "nbias", "vss"), "B": ("nmir", "nbias", "vss")}, "A B", 2))
    n_group = mos_group([n_mirror, n_pair], "vss")

    # p-channel pair and 1:1 mirror, in an n-well on vdd
    p_pair = mos_row(PFET, 5.0, 1.2, pattern({"A": ("p1d", "pinp", "ptail"), "B": ("p2d", "pinn", "ptail")}, "A B"))
    p_mirror = mos_row(PFET, 5.0, 2.5, pattern({"A": ("pbias", "pbias", "vdd"), "B": ("pmir", "pbias", "vdd")}, "A B"))
    p_group = mos_group([p_pair, p_mirror], "vdd")

    # Place the p-channel group above, both centred on x = 0
    n_box = n_group.bbox()
    n_group = n_group.moved(-n_box.center().x, -n_box.bottom)
    n_box = n_group.bbox()
    p_box = p_group.bbox()
    p_group = p_group.moved(-p_box.center().x, n_box.top + HVI_CLEAR - p_box.bottom)
    cell = Part("devices").add(n_group).add(p_group)

    # Substrate tap strip below the ring, strapped to it on met1
    ring = n_group.ring
    strip = tap_strip("p", 3.0, "vss")
    strip_box = strip.bbox()
    strip = strip.moved(ring.outer.center().x - strip_box.center().x, n_box.bottom - HVI_CLEAR - strip_box.top)
    strip_metal = strip.boxes("vss")[0]
    ring_bottom = ring.metal["bottom"]
    middle = strip_metal.center().x
    cell.add(strip)
    cell.add_box(layers.MET1, db.Box(middle - 145, strip_metal.bottom, middle + 145, ring_bottom.top))

    # Via stack from li to met4 right of the ring, strapped to its right side on met1
    stack = via_stack("vss").moved(n_box.right + 1500, ring.outer.center().y)
    ring_right = ring.metal["right"]
    cell.add(stack)
    y = ring.outer.center().y
    cell.add_box(layers.MET1, db.Box(ring_right.left, y - 145, stack.bbox().center().x, y + 145))

    # Place a resistor of three segments on the substrate left of the groups, and the capacitor above it
    right = cell.bbox().left - PASSIVE_CLEAR
    resistor = poly_resistor(RESISTOR, 3, 5.0, "ra", "rb", "vss")
    box = resistor.bbox()
    resistor = resistor.moved(right - box.right, n_box.bottom - box.bottom)
    capacitor = mim_capacitor(10.0, 10.0, "ctop", "cbot")
    box = capacitor.bbox()
    capacitor = capacitor.moved(right - box.right, resistor.bbox().top + PASSIVE_CLEAR - box.bottom)
    cell.add(resistor).add(capacitor)

    # Pins of every net, on met1, and vss again on met4
    for net in cell.nets():
        cell.add(pin_on(cell, net))
    cell.add(pin_on(stack, "vss", "met4"))
    cell.draw(top)
    return top
