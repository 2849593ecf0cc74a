# Passive primitives

import klayout.db as db

from lerailsizer.errors import LerailError
from lerailsizer.kit import capacitor as kit_capacitor
from lerailsizer.kit import resistor as kit_resistor
from lerailsizer.layout import layers
from lerailsizer.layout.primitives import (
    CUT, MCON, MCON_PITCH, M1_OVER_MCON, M1_OVER_MCON_END, TRACK, TRACK_OVERHANG, LayoutError, Part, fit, nm, via_stack)

# Resistor heads: 0.19 um x 2.0 um licons from the body's end (licon.1b, licon.1c), 0.08 um inside
# the poly, and li over the whole head from 0.08 um inside the body marker (li.5)
HEAD_LICON_WIDTH = 190
HEAD_LICON_LENGTH = 2000
HEAD_LICON_PITCH = 360
HEAD_LICON_SIDE = 80
HEAD = HEAD_LICON_LENGTH + 80
HEAD_LI_INTO_BODY = 80
HEAD_MCON_MARGIN = 80

# Magic reports the drawn marker length as the body's length. Its extraction takes the marker
# less 0.08 um at each end and adds 0.16 um back.
# The unit body is 1.41 um wide. The kit's model card gives each head 188.2 / (weff + 1.41) ohm
# with weff = w - 0.056 um, so 68.09 ohm at tt, which ngspice also gave at 25 C.

# Bodies side by side, their poly 0.48 um apart, as poly.9 asks of a resistor and other poly
BODY_GAP = 480

# Implants around the resistor's poly
PSDM_OVER_POLY = 110
NPC_OVER_POLY = 95
URPM_OVER_POLY = 200
URPM_MIN_WIDTH = 1270

# Terminal tracks, above and below the heads
RESISTOR_TRACK_GAP = 300
SIDE_STRAP = 290
SIDE_STRAP_GAP = 200

# MIM capacitor: met3 around the top plate (capm.3), via3 inside it (capm.4), and other met3
# kept 1.2 um from the bottom plate (capm.2b), so 1.34 um from the top plate
CAPM_IN_MET3 = 140
CAPM_OVER_VIA3 = 140
CAPM_CLEAR = 1500
BOTTOM_STACK_GAP = 400
STACK_WIDTH = 800


def _net(name, what):
    if not isinstance(name, str) or not name or any(char.isspace() for char in name):
        raise LayoutError(f"{what} has a bad net name {name!r}")
    return name


def _head(part, poly, inner, outward):
    """Licons, li, mcons and met1 on one head; inner is the y of the body's end, outward +1 or -1.

    Returns the head's li and met1 boxes.
    """
    outer = inner + outward * HEAD
    licon_far = inner + outward * HEAD_LICON_LENGTH
    licons = fit(poly.left + HEAD_LICON_SIDE, poly.right - HEAD_LICON_SIDE, HEAD_LICON_WIDTH, HEAD_LICON_PITCH)
    if not licons:
        raise LayoutError(f"a {poly.width() / 1000} um resistor head has no room for its contact")
    for x in licons:
        part.add_box(layers.LICON, db.Box(x, min(inner, licon_far), x + HEAD_LICON_WIDTH, max(inner, licon_far)))
    near = inner - outward * HEAD_LI_INTO_BODY
    li = part.add_box(layers.LI, db.Box(poly.left, min(near, outer), poly.right, max(near, outer)))
    xs = fit(li.left + HEAD_MCON_MARGIN, li.right - HEAD_MCON_MARGIN, MCON, MCON_PITCH)
    ys = fit(li.bottom + HEAD_MCON_MARGIN, li.top - HEAD_MCON_MARGIN, MCON, MCON_PITCH)
    for x in xs:
        for y in ys:
            part.add_box(layers.MCON, db.Box(x, y, x + MCON, y + MCON))
    metal = part.add_box(layers.MET1, db.Box(xs[0] - M1_OVER_MCON, ys[0] - M1_OVER_MCON_END,
                                             xs[-1] + MCON + M1_OVER_MCON, ys[-1] + MCON + M1_OVER_MCON_END))
    return li, metal


def poly_resistor(device, segments, length, a, b, body):
    """A high-resistance poly resistor of segments straight bodies of length um, in series.

    device is one of kit.RESISTORS (its body width is fixed). The bodies stand upright side by
    side, the first from x = 0 and y = 0, and are joined alternately at their top and bottom
    heads on li and met1. Net a leaves the first body's bottom head, net b the last body's free
    head. body is the net of the substrate or well under the resistor, which the caller ties.

    Returns a Part with model, device, segments, length and width (nm), bodies (the marker
    boxes), a, b, body, and tracks (net -> met1 box): a below the part, b above it, both
    spanning it, and terminals on both tracks.
    """
    try:
        key, facts = kit_resistor(device)
    except LerailError as error:
        raise LayoutError(str(error)) from None
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise LayoutError(f"a resistor needs a whole number of segments, at least one, not {segments!r}")
    size = nm(length, "resistor length")
    if size < nm(facts["lmin"]):
        raise LayoutError(f"resistor length {length} um is under the kit minimum of {facts['lmin']} um for {key}")
    a, b, body = _net(a, "terminal a"), _net(b, "terminal b"), _net(body, "the resistor body")
    if a == b:
        raise LayoutError(f"both ends of the resistor are on net {a}")
    width = nm(facts["w"], "resistor width")

    part = Part(f"{key} {segments} x {length}")
    part.device, part.model, part.segments = key, facts["model"], segments
    part.length, part.width, part.a, part.b, part.body = size, width, a, b, body

    # Draw the bodies and their heads
    part.bodies, bottoms, tops = [], [], []
    for index in range(segments):
        left = index * (width + BODY_GAP)
        poly = part.add_box(layers.POLY, db.Box(left, -HEAD, left + width, size + HEAD))
        part.bodies.append(part.add_box(layers.POLYRES, db.Box(left, 0, left + width, size)))
        bottoms.append(_head(part, poly, 0, -1))
        tops.append(_head(part, poly, size, 1))

    # Cover the bodies and heads with the implants, URPM no narrower than urpm.1a allows
    poly = part.bbox([layers.POLY])
    part.add_box(layers.PSDM, poly.enlarged(PSDM_OVER_POLY, PSDM_OVER_POLY))
    part.add_box(layers.NPC, poly.enlarged(NPC_OVER_POLY, NPC_OVER_POLY))
    implant = poly.enlarged(URPM_OVER_POLY, URPM_OVER_POLY)
    short = max(0, URPM_MIN_WIDTH - implant.width())
    part.add_box(layers.URPM, implant.enlarged(-(-short // 10) * 5, 0))

    # Join neighbours in series, tops first
    for index in range(segments - 1):
        heads = tops if index % 2 == 0 else bottoms
        (left_li, left_metal), (right_li, right_metal) = heads[index], heads[index + 1]
        part.add_box(layers.LI, db.Box(left_li.left, left_li.bottom, right_li.right, left_li.top))
        part.add_box(layers.MET1, db.Box(left_metal.left, left_metal.bottom, right_metal.right, left_metal.top))

    # Strap track a below and track b above to their heads on met1
    first = bottoms[0][1]
    last = (tops if segments % 2 else bottoms)[-1][1]
    right = poly.right + TRACK_OVERHANG
    if segments % 2 == 0:
        right += SIDE_STRAP_GAP + SIDE_STRAP
    low = first.bottom - RESISTOR_TRACK_GAP
    high = tops[0][1].top + RESISTOR_TRACK_GAP
    track_a = part.add_box(layers.MET1, db.Box(-TRACK_OVERHANG, low - TRACK, right, low))
    track_b = part.add_box(layers.MET1, db.Box(-TRACK_OVERHANG, high, right, high + TRACK))
    part.add_box(layers.MET1, db.Box(first.left, track_a.bottom, first.right, first.top))
    if segments % 2:
        part.add_box(layers.MET1, db.Box(last.left, last.bottom, last.right, track_b.top))
    else:
        # The last free head is at the bottom, so a strap beside the bodies takes it up to track b
        strap = poly.right + SIDE_STRAP_GAP
        part.add_box(layers.MET1, db.Box(last.left, last.bottom, strap + SIDE_STRAP, last.top))
        part.add_box(layers.MET1, db.Box(strap, last.bottom, strap + SIDE_STRAP, track_b.top))
    part.tracks = {a: track_a, b: track_b}
    part.add_terminal(a, "met1", track_a)
    part.add_terminal(b, "met1", track_b)
    return part


def mim_capacitor(w, l, top, bottom, device="cap_mim_m3_1"):
    """A MIM capacitor with a w x l um top plate (capm) from x = 0 and y = 0 over its met3 bottom plate.

    The top plate reaches met4 through via3 and goes down to met1 through a via stack right of
    the capacitor, clear of the bottom plate. The bottom plate widens to the left, where a via
    stack takes it down to met1. Returns a Part with model, w and l (nm), plate (capm box),
    bottom_plate (met3 box), top and bottom, and terminals on met1 for both nets, on met4 for the
    top plate and on met3 for the bottom plate.
    """
    try:
        key, facts = kit_capacitor(device)
    except LerailError as error:
        raise LayoutError(str(error)) from None
    width, height = nm(w, "capacitor width"), nm(l, "capacitor length")
    least = nm(facts["wmin"])
    if min(width, height) < least:
        raise LayoutError(f"a {w} um x {l} um top plate is under the kit minimum of {facts['wmin']} um for {key}")
    top, bottom = _net(top, "the top plate"), _net(bottom, "the bottom plate")
    if top == bottom:
        raise LayoutError(f"both plates of the capacitor are on net {top}")

    part = Part(f"{key} {w} x {l}")
    part.device, part.model, part.w, part.l, part.top, part.bottom = key, facts["model"], width, height, top, bottom

    # Land via3 on the top plate, under its met4
    plate = part.add_box(layers.CAPM, db.Box(0, 0, width, height))
    cut, pitch, margin = CUT["met4"]
    xs = fit(CAPM_OVER_VIA3, width - CAPM_OVER_VIA3, cut, pitch)
    ys = fit(CAPM_OVER_VIA3, height - CAPM_OVER_VIA3, cut, pitch)
    for x in xs:
        for y in ys:
            part.add_box(layers.VIA3, db.Box(x, y, x + cut, y + cut))
    met4 = db.Box(xs[0] - margin, ys[0] - margin, xs[-1] + cut + margin, ys[-1] + cut + margin)

    # Widen the bottom plate to the left over its own via stack
    outer = plate.enlarged(CAPM_IN_MET3, CAPM_IN_MET3)
    stack_right = outer.left - BOTTOM_STACK_GAP
    down = via_stack(bottom, STACK_WIDTH / 1000, outer.height() / 1000, bottom="met1", top="met3")
    down = down.moved(stack_right - down.bbox().right, outer.center().y - down.bbox().center().y)
    part.add(down)
    bottom_plate = part.add_box(layers.MET3, db.Box(down.bbox().left, outer.bottom, outer.right, outer.top))

    # Take the top plate down to met1 right of the capacitor, its met3 clear of the bottom plate
    up = via_stack(top, STACK_WIDTH / 1000, outer.height() / 1000, bottom="met1", top="met4")
    up = up.moved(plate.right + CAPM_CLEAR - up.bbox().left, outer.center().y - up.bbox().center().y)
    part.add(up)
    strap = part.add_box(layers.MET4, db.Box(met4.left, met4.bottom, up.bbox().right, met4.top))

    part.plate, part.bottom_plate = plate, bottom_plate
    part.add_terminal(top, "met4", strap)
    part.add_terminal(bottom, "met3", bottom_plate)
    return part
