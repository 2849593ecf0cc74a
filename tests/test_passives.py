# Passive primitives and the resistor size check

import argparse
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from lerailsizer import cli, resistors
from lerailsizer.errors import LerailError
from lerailsizer.layout import devices, layers
from lerailsizer.layout.passives import HEAD, mim_capacitor, poly_resistor
from lerailsizer.layout.primitives import LayoutError, pin, pin_on

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/resistors"
UNIT = "res_xhigh_po_1p41"


def region(part, layer):
    return db.Region(part.shapes.get(layer, [])).merged()


# Resistor primitive

@pytest.mark.parametrize("device, segments, length", [(UNIT, 3, 5.0), ("res_xhigh_po_0p35", 1, 0.51),
                                                      ("res_xhigh_po_5p73", 4, 2.0)])
def test_resistor_bodies_and_markers(device, segments, length):
    part = poly_resistor(device, segments, length, "a", "b", "vss")
    width = {"res_xhigh_po_1p41": 1410, "res_xhigh_po_0p35": 350, "res_xhigh_po_5p73": 5730}[device]
    print(f"{device}: {segments} x {length} um, bodies {part.bodies}")
    assert part.segments == segments and part.width == width and part.length == round(length * 1000)
    assert len(part.bodies) == segments
    assert all(body.width() == width and body.height() == part.length for body in part.bodies)
    assert sorted(part.shapes[layers.POLYRES], key=lambda box: box.left) == part.bodies
    for body, poly in zip(part.bodies, sorted(part.shapes[layers.POLY], key=lambda box: box.left)):
        assert poly == db.Box(body.left, body.bottom - HEAD, body.right, body.top + HEAD)
    implant = region(part, layers.URPM)
    assert (region(part, layers.POLY) - implant).is_empty()
    assert implant.bbox().width() >= 1270


@pytest.mark.parametrize("segments", [1, 2, 3, 4])
def test_resistor_segments_are_joined_in_series(segments):
    part = poly_resistor(UNIT, segments, 5.0, "a", "b", "vss")
    heads = [box for box in part.shapes[layers.LI] if box.width() == part.width]
    metal = region(part, layers.MET1)
    counts = sorted(sum(1 for head in heads if not (db.Region(head) & db.Region(piece)).is_empty())
                    for piece in metal.each())
    print(f"{segments} segments: heads under each met1 piece {counts}")
    assert len(heads) == 2 * segments
    assert counts == [1, 1] + [2] * (segments - 1)
    for net in ("a", "b"):
        track = part.tracks[net]
        piece = next(piece for piece in metal.each() if piece.bbox().contains(track.center()))
        assert piece.bbox().width() >= part.bbox([layers.POLY]).width()
    assert part.tracks["a"].top < part.bodies[0].bottom < part.bodies[0].top < part.tracks["b"].bottom
    assert [terminal.net for terminal in part.terminals] == ["a", "b"]


@pytest.mark.parametrize("segments", [0, -1, 1.5, True, "3", None])
def test_resistor_with_bad_segments_is_refused(segments):
    print(f"segments {segments!r}")
    with pytest.raises(LayoutError, match="segments"):
        poly_resistor(UNIT, segments, 5.0, "a", "b", "vss")


def test_resistor_just_under_the_least_length_is_refused():
    poly_resistor(UNIT, 1, 0.51, "a", "b", "vss")
    print("0.51 um drawn, 0.505 um refused")
    with pytest.raises(LayoutError, match="minimum"):
        poly_resistor(UNIT, 1, 0.505, "a", "b", "vss")


@pytest.mark.parametrize("length", [5.002, "long", None, -5.0])
def test_resistor_with_an_off_grid_or_garbled_length_is_refused(length):
    print(f"length {length!r}")
    with pytest.raises(LayoutError):
        poly_resistor(UNIT, 1, length, "a", "b", "vss")


@pytest.mark.parametrize("device", ["nokit", "sky130_fd_pr__res_nokit", "nfet_g5v0d10v5", "res_xhigh_po"])
def test_unknown_resistor_is_refused(device):
    print(f"device {device}")
    with pytest.raises(LayoutError, match="unknown resistor"):
        poly_resistor(device, 1, 5.0, "a", "b", "vss")


@pytest.mark.parametrize("nets", [("a", "a", "vss"), ("a b", "b", "vss"), ("a", "", "vss"), ("a", "b", None)])
def test_resistor_with_bad_nets_is_refused(nets):
    print(f"nets {nets}")
    with pytest.raises(LayoutError):
        poly_resistor(UNIT, 1, 5.0, *nets)


# MIM capacitor primitive

def test_capacitor_plates_and_clearances():
    part = mim_capacitor(10.0, 10.0, "top", "bottom")
    plate = part.plate
    metal3 = region(part, layers.MET3)
    bottom = metal3.interacting(db.Region(plate))
    others = metal3 - bottom
    cuts = region(part, layers.VIA3) & db.Region(plate)
    print(f"top plate {plate}, bottom plate {bottom.bbox()}, other met3 {others.bbox()}")
    assert plate == db.Box(0, 0, 10000, 10000)
    assert (db.Region(plate.enlarged(140, 140)) - bottom).is_empty()
    assert (cuts - db.Region(plate.enlarged(-140, -140))).is_empty() and not cuts.is_empty()
    assert not others.is_empty()
    assert others.separation_check(db.Region(plate), 1340).is_empty()
    assert (region(part, layers.VIA2) & db.Region(plate.enlarged(500, 500))).is_empty()
    nets = {(terminal.net, terminal.layer) for terminal in part.terminals}
    assert {("top", "met1"), ("top", "met4"), ("bottom", "met1"), ("bottom", "met3")} <= nets


def test_capacitor_just_under_the_kit_minimum_is_refused():
    mim_capacitor(1.0, 1.0, "top", "bottom")
    print("1.0 um x 1.0 um drawn, 0.995 um refused on either side")
    for w, l in ((0.995, 1.0), (1.0, 0.995)):
        with pytest.raises(LayoutError, match="minimum"):
            mim_capacitor(w, l, "top", "bottom")


@pytest.mark.parametrize("change", ["off grid", "garbled", "one net", "bad net", "unknown device"])
def test_bad_capacitor_is_refused(change):
    print(change)
    with pytest.raises(LayoutError):
        if change == "off grid":
            mim_capacitor(10.002, 10.0, "top", "bottom")
        elif change == "garbled":
            mim_capacitor("wide", 10.0, "top", "bottom")
        elif change == "one net":
            mim_capacitor(10.0, 10.0, "top", "top")
        elif change == "bad net":
            mim_capacitor(10.0, 10.0, "top plate", "bottom")
        else:
            mim_capacitor(10.0, 10.0, "top", "bottom", device="cap_nokit")


# Resistor size check

def write_layout(path, name, parts, dbu=0.001, widen=None):
    """Draw parts (in nm) flat into cell name of a GDS file with the given database unit.

    widen (index, amount) moves the right edge of that body's poly and marker out by amount, in
    database units, counting bodies from the left over all parts.
    """
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    scale = round(0.001 / dbu)
    stretched = None
    if widen:
        bodies = sorted((body for part in parts for body in part.bodies), key=lambda box: box.left)
        stretched = bodies[widen[0]]
    for part in parts:
        for layer, boxes in part.shapes.items():
            shapes = top.shapes(layout.layer(*layer))
            for box in boxes:
                if stretched is not None and layer in (layers.POLY, layers.POLYRES) and box.left == stretched.left:
                    box = db.Box(box.left * scale, box.bottom * scale, box.right * scale + widen[1], box.top * scale)
                else:
                    box = db.Box(box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)
                shapes.insert(box)
        for layer, text, point in part.texts:
            top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(point.x * scale, point.y * scale)))
    layout.write(str(path))
    return path


def labelled(part, *nets):
    """The part with a labelled met1 pin on the track of each net given."""
    for net in nets:
        part.add(pin_on(part, net))
    return part


def resistor_at(length, x=0, device=UNIT, segments=1, nets=("a", "b"), pins=None):
    part = poly_resistor(device, segments, length, *nets, "vss").moved(x, 0)
    return labelled(part, *(nets if pins is None else pins))


def one_resistor(tmp_path, length, name="one"):
    return write_layout(tmp_path / f"{name}.gds", name, [resistor_at(length)])


@pytest.mark.parametrize("length", [5.05, 4.95])
def test_length_one_percent_off_passes(tmp_path, length):
    line = resistors.check("one", one_resistor(tmp_path, length), CASES / "one.spice")
    print(f"drawn {length} um against L=5: {line}")
    assert "1 resistor matches" in line and "1.00%" in line


@pytest.mark.parametrize("length", [5.055, 4.945])
def test_length_past_one_percent_fails(tmp_path, length):
    print(f"drawn {length} um against L=5")
    with pytest.raises(LerailError, match="1.1% off"):
        resistors.check("one", one_resistor(tmp_path, length), CASES / "one.spice")


# A 1.41 um body is 141000 units of 10 pm wide, so 1% is 1410 units and 1.1% 1551
@pytest.mark.parametrize("amount", [1410, -1410])
def test_width_one_percent_off_passes(tmp_path, amount):
    path = write_layout(tmp_path / "one.gds", "one", [resistor_at(5.0)], dbu=0.00001, widen=(0, amount))
    line = resistors.check("one", path, CASES / "one.spice")
    print(f"body {amount / 100000:+.4f} um wider: {line}")
    assert "1 resistor matches" in line and "1.00%" in line


@pytest.mark.parametrize("amount", [1551, -1551])
def test_width_past_one_percent_fails(tmp_path, amount):
    path = write_layout(tmp_path / "one.gds", "one", [resistor_at(5.0)], dbu=0.00001, widen=(0, amount))
    print(f"body {amount / 100000:+.5f} um wider")
    with pytest.raises(LerailError, match="wide, more than 1% off"):
        resistors.check("one", path, CASES / "one.spice")


# Contacts on a body

def contact(part, x, y, size=190):
    part.add_box(layers.LICON, db.Box(x, y, x + size, y + size))
    return part


@pytest.mark.parametrize("end", ["top", "bottom"])
def test_licon_just_inside_a_body_end_fails(tmp_path, end):
    part = resistor_at(5.0)
    body = part.bodies[0]
    y = body.top - 5 if end == "top" else body.bottom - 185
    path = write_layout(tmp_path / "one.gds", "one", [contact(part, body.left + 200, y)])
    print(f"licon 5 nm into the {end} end of the body {body}")
    with pytest.raises(LerailError, match=r"body at \(0.000, 0.000\) um has a licon inside it"):
        resistors.check("one", path, CASES / "one.spice")


@pytest.mark.parametrize("end", ["top", "bottom"])
def test_licon_just_outside_a_body_end_passes(tmp_path, end):
    part = resistor_at(5.0)
    body = part.bodies[0]
    y = body.top + 5 if end == "top" else body.bottom - 195
    path = write_layout(tmp_path / "one.gds", "one", [contact(part, body.left + 200, y)])
    line = resistors.check("one", path, CASES / "one.spice")
    print(f"licon 5 nm outside the {end} end of the body: {line}")
    assert "1 resistor matches" in line


def into_body(box, body, depth):
    """A head box whose inner edge lies at or near an end of body, carried depth further in."""
    if body.top - 100 <= box.bottom <= body.top:
        return db.Box(box.left, box.bottom - depth, box.right, box.top)
    if body.bottom <= box.top <= body.bottom + 100:
        return db.Box(box.left, box.bottom, box.right, box.top + depth)
    return box


def test_head_contacts_carried_into_the_body_fail(tmp_path):
    part = resistor_at(5.0)
    body = part.bodies[0]
    for layer in (layers.LICON, layers.LI):
        part.shapes[layer] = [into_body(box, body, 1000) for box in part.shapes[layer]]
    path = write_layout(tmp_path / "one.gds", "one", [part])
    print("head licons and li drawn 1 um into both ends of a 5 um body")
    with pytest.raises(LerailError, match=r"body at \(0.000, 0.000\) um has a licon inside it"):
        resistors.check("one", path, CASES / "one.spice")


def test_licon_in_the_middle_of_a_body_fails(tmp_path):
    part = resistor_at(10.0)
    contact(part, 610, 4915, 170)
    part.add_box(layers.LI, db.Box(530, 4835, 860, 5165))
    path = write_layout(tmp_path / "one.gds", "one", [part])
    print("one licon under li at the middle of a 10 um body")
    with pytest.raises(LerailError, match=r"body at \(0.000, 0.000\) um has a licon inside it at \(0.610, 4.915\) um"):
        resistors.check("one", path, CASES / "one.spice")


# Series chains

def joined_pair(first, second, x=0, devices=(UNIT, UNIT), pins=("a", "c"), joined=True):
    """Two one-segment resistors with their tops level and their top tracks joined on met1, and a
    pin on each bottom track. Returns both parts and the joining box."""
    low = resistor_at(first, x, devices[0], nets=(pins[0], "middle"), pins=pins[:1])
    high = resistor_at(second, x + 10000, devices[1], nets=(pins[1], "middle"), pins=pins[1:])
    high = high.moved(0, low.bodies[0].top - high.bodies[0].top)
    left, right = low.tracks["middle"], high.tracks["middle"]
    bridge = db.Box(left.right, left.bottom, right.left, left.top)
    if joined:
        low.add_box(layers.MET1, bridge)
    return low, high, bridge


def series(tmp_path, first, second, devices=(UNIT, UNIT), name="pair", joined=True, tap=None):
    """Resistors a to b and c to b in series through b, as joined_pair draws them.

    tap adds one more thing to net b: a contact to diffusion, a gate, a capacitor's bottom plate
    or a pin of net b.
    """
    low, high, bridge = joined_pair(first, second, 0, devices, joined=joined)

    # Add the tap at the middle of the bridge, or beside the first body's top head
    middle = bridge.center()
    if tap == "contact":
        low.add_box(layers.DIFF, db.Box(middle.x - 250, middle.y - 250, middle.x + 250, middle.y + 250))
        contact(low, middle.x - 85, middle.y - 85, 170)
        low.add_box(layers.LI, db.Box(middle.x - 165, middle.y - 165, middle.x + 165, middle.y + 165))
        low.add_box(layers.MCON, db.Box(middle.x - 85, middle.y - 85, middle.x + 85, middle.y + 85))
    elif tap == "gate":
        body = low.bodies[0]
        low.add_box(layers.POLY, db.Box(body.right, body.top + 500, body.right + 1500, body.top + 1000))
        low.add_box(layers.DIFF, db.Box(body.right + 500, body.top, body.right + 1000, body.top + 1500))
    elif tap == "plate":
        for layer, half in ((layers.VIA1, 75), (layers.MET2, 300), (layers.VIA2, 100), (layers.MET3, 2000)):
            low.add_box(layer, db.Box(middle.x - half, middle.y - half, middle.x + half, middle.y + half))
        low.add_box(layers.CAPM, db.Box(middle.x - 1500, middle.y - 1500, middle.x + 1500, middle.y + 1500))
    elif tap == "pin":
        low.add(pin("met1", db.Box(middle.x - 250, bridge.bottom, middle.x + 250, bridge.top), "b"))
    return write_layout(tmp_path / f"{name}.gds", name, [low, high])


@pytest.mark.parametrize("schematic", ["two_lengths.spice", "two_lengths_reversed.spice"])
@pytest.mark.parametrize("drawn", [(5.0, 10.0), (10.0, 5.0)])
def test_two_lengths_pair_in_any_order(tmp_path, schematic, drawn):
    line = resistors.check("pair", series(tmp_path, *drawn), CASES / schematic)
    print(f"drawn {drawn} in series against {schematic}: {line}")
    assert "2 resistors match" in line


@pytest.mark.parametrize("schematic", ["two_lengths.spice", "two_lengths_reversed.spice"])
@pytest.mark.parametrize("drawn", [(5.0, 10.2), (10.2, 5.0), (4.9, 10.0), (10.0, 4.9)])
def test_two_lengths_mismatch_is_found_in_any_order(tmp_path, schematic, drawn):
    print(f"drawn {drawn} in series against {schematic}")
    with pytest.raises(LerailError, match="2.0% off"):
        resistors.check("pair", series(tmp_path, *drawn), CASES / schematic)


@pytest.mark.parametrize("drawn", [(5.05, 10.0), (10.0, 4.95), (5.0, 10.1), (9.9, 5.0)])
def test_chain_with_one_segment_one_percent_off_passes(tmp_path, drawn):
    line = resistors.check("pair", series(tmp_path, *drawn), CASES / "two_lengths.spice")
    print(f"drawn {drawn} in series against 5 and 10: {line}")
    assert "2 resistors match" in line and "1.00%" in line


@pytest.mark.parametrize("drawn", [(5.055, 10.0), (10.0, 4.945), (5.0, 10.11), (9.89, 5.0)])
def test_chain_with_one_segment_past_one_percent_fails(tmp_path, drawn):
    print(f"drawn {drawn} in series against 5 and 10")
    with pytest.raises(LerailError, match="1.1% off"):
        resistors.check("pair", series(tmp_path, *drawn), CASES / "two_lengths.spice")


def test_bodies_left_apart_do_not_match_a_series_chain(tmp_path):
    print("5 um and 10 um drawn apart against XR1 and XR2 in series through b")
    with pytest.raises(LerailError, match=r"1 chain of resistors between pins a and c \(XR1, XR2 at .*\), the layout 0"):
        resistors.check("pair", series(tmp_path, 5.0, 10.0, joined=False), CASES / "two_lengths.spice")


# The lexical order of the two drawn chains is the reverse of the schematic's, so only a
# pairing by closest lengths matches them
CLOSE_CHAINS = [(5.03, 10.0), (5.0, 6.0)]


@pytest.mark.parametrize("drawn", [CLOSE_CHAINS, CLOSE_CHAINS[::-1]])
def test_parallel_chains_pair_by_their_closest_lengths(tmp_path, drawn):
    parts = [*joined_pair(*drawn[0], 0, pins=("a", "b"))[:2], *joined_pair(*drawn[1], 25000, pins=("a", "b"))[:2]]
    path = write_layout(tmp_path / "parallel.gds", "parallel", parts)
    line = resistors.check("parallel", path, CASES / "parallel_chains.spice")
    print(f"chains {drawn} between pins a and b against 5 + 10 and 5.02 + 6: {line}")
    assert "4 resistors match" in line and "0.60%" in line


@pytest.mark.parametrize("drawn", [[(5.0, 10.0), (5.0, 6.1)], [(5.0, 6.1), (5.0, 10.0)]])
def test_parallel_chains_past_one_percent_fail_in_any_order(tmp_path, drawn):
    parts = [*joined_pair(*drawn[0], 0, pins=("a", "b"))[:2], *joined_pair(*drawn[1], 25000, pins=("a", "b"))[:2]]
    path = write_layout(tmp_path / "parallel.gds", "parallel", parts)
    print(f"chains {drawn} between pins a and b against 5 + 10 and 5.02 + 6")
    with pytest.raises(LerailError, match="6.1 um long where XR4 has L=6 .*1.7% off"):
        resistors.check("parallel", path, CASES / "parallel_chains.spice")


@pytest.mark.parametrize("schematic", ["two_widths.spice", "two_widths_reversed.spice"])
@pytest.mark.parametrize("order", [("res_xhigh_po_0p69", UNIT), (UNIT, "res_xhigh_po_0p69")])
def test_two_widths_pair_in_any_order(tmp_path, schematic, order):
    line = resistors.check("pair", series(tmp_path, 5.0, 5.0, order), CASES / schematic)
    print(f"drawn {order} in series against {schematic}: {line}")
    assert "2 resistors match" in line


@pytest.mark.parametrize("schematic", ["two_widths.spice", "two_widths_reversed.spice"])
@pytest.mark.parametrize("order", [("res_xhigh_po_0p69", UNIT), (UNIT, "res_xhigh_po_0p69")])
def test_two_widths_mismatch_is_found_in_any_order(tmp_path, schematic, order):
    lengths = [5.2 if device == UNIT else 5.0 for device in order]
    print(f"drawn {list(zip(order, lengths))} in series against {schematic}")
    with pytest.raises(LerailError, match="4.0% off"):
        resistors.check("pair", series(tmp_path, *lengths, order), CASES / schematic)
    print(f"two 1.41 um bodies against {schematic}")
    with pytest.raises(LerailError, match="0 bodies 0.69 um wide"):
        resistors.check("pair", series(tmp_path, 5.0, 5.0), CASES / schematic)


def swap_layout(tmp_path, drawn, flipped=False):
    """Resistors given as (segments, length, a, b), placed left to right or right to left."""
    order = list(reversed(drawn)) if flipped else drawn
    parts = [resistor_at(length, index * 10000, segments=segments, nets=nets)
             for index, (segments, length, *nets) in enumerate(order)]
    return write_layout(tmp_path / "swap.gds", "swap", parts)


SWAPPED = [(2, 0.51, "a", "b"), (1, 1.02, "c", "d")]
MATCHED = [(1, 1.02, "a", "b"), (2, 0.51, "c", "d")]


@pytest.mark.parametrize("flipped", [False, True])
@pytest.mark.parametrize("schematic, message", [
    ("swapped.spice", r"XRA \(.*line 3\) is 1 segment 1.41 um wide in series between pins a and b, "
                      r"but the layout draws 2 segments 1.41 um wide there"),
    ("swapped_reversed.spice", r"XRB1, XRB2 \(.*line 3\) is 2 segments 1.41 um wide in series between pins c and d, "
                               r"but the layout draws 1 segment 1.41 um wide there")])
def test_swapped_segment_counts_fail_in_any_order(tmp_path, flipped, schematic, message):
    print(f"a to b drawn as two 0.51 um segments and c to d as one 1.02 um, "
          f"{'right to left' if flipped else 'left to right'}, against {schematic}")
    with pytest.raises(LerailError, match=message):
        resistors.check("swap", swap_layout(tmp_path, SWAPPED, flipped), CASES / schematic)


@pytest.mark.parametrize("flipped", [False, True])
@pytest.mark.parametrize("schematic", ["swapped.spice", "swapped_reversed.spice"])
def test_two_chains_pair_in_any_order(tmp_path, flipped, schematic):
    line = resistors.check("swap", swap_layout(tmp_path, MATCHED, flipped), CASES / schematic)
    print(f"a to b as one 1.02 um segment and c to d as two 0.51 um, against {schematic}: {line}")
    assert line == "resistors: swap: 3 resistors match the schematic within 1% (largest difference 0.00%)"


# Taps on the net between two segments

@pytest.mark.parametrize("tap", ["contact", "gate", "plate"])
def test_tapped_middle_net_ends_both_chains(tmp_path, tap):
    line = resistors.check("pair", series(tmp_path, 5.0, 10.0, tap=tap), CASES / "tapped.spice")
    print(f"middle net tapped by a {tap} against tapped.spice: {line}")
    assert "2 resistors match" in line
    print(f"middle net tapped by a {tap} against two_lengths.spice")
    with pytest.raises(LerailError, match=r"1 chain of resistors between pins a and c .*, the layout 0"):
        resistors.check("pair", series(tmp_path, 5.0, 10.0, tap=tap), CASES / "two_lengths.spice")


def test_pin_on_the_middle_net_ends_both_chains_only_where_it_is_a_port(tmp_path):
    path = series(tmp_path, 5.0, 10.0, tap="pin")
    line = resistors.check("pair", path, CASES / "tapped_port.spice")
    print(f"pin b on the middle net against tapped_port.spice: {line}")
    assert "2 resistors match" in line
    line = resistors.check("pair", path, CASES / "two_lengths.spice")
    print(f"pin b, which names no port, against two_lengths.spice: {line}")
    assert "2 resistors match" in line


@pytest.mark.parametrize("schematic", ["tapped.spice", "tapped_port.spice"])
def test_untapped_layout_against_a_tapped_schematic_fails(tmp_path, schematic):
    print(f"middle net joins two heads and nothing else, against {schematic}")
    with pytest.raises(LerailError, match=r"\(XR1 at .*\), the layout 0"):
        resistors.check("pair", series(tmp_path, 5.0, 10.0), CASES / schematic)


# Shorted and looped chains

def strap_ends(part):
    """The part with its two terminal tracks joined on met1 left of the bodies."""
    low, high = part.tracks[part.a], part.tracks[part.b]
    part.add_box(layers.MET1, db.Box(low.left - 290, low.bottom, low.left + 50, high.top))
    return part


def test_body_with_both_heads_on_one_net_fails(tmp_path):
    path = write_layout(tmp_path / "one.gds", "one", [strap_ends(resistor_at(5.0))])
    print("tracks a and b of one body joined")
    with pytest.raises(LerailError, match=r"both ends of the body at \(0.000, 0.000\) um are on one net"):
        resistors.check("one", path, CASES / "one.spice")


@pytest.mark.parametrize("pins", [True, False])
def test_chain_closed_on_itself_fails(tmp_path, pins):
    part = poly_resistor(UNIT, 2, 5.0, "a", "c", "vss")
    if pins:
        labelled(part, "a", "c")
    path = write_layout(tmp_path / "pair.gds", "pair", [strap_ends(part)])
    print(f"two segments with their ends joined, {'with' if pins else 'without'} pins")
    message = "in series are on one net" if pins else "close a loop"
    with pytest.raises(LerailError, match=message):
        resistors.check("pair", path, CASES / "two_lengths.spice")


def test_schematic_resistor_with_both_ends_on_one_net_fails(tmp_path):
    path = one_resistor(tmp_path, 5.0, name="both_ends")
    print("XR1 from a to a")
    with pytest.raises(LerailError, match="XR1 has both ends on net a"):
        resistors.check("both_ends", path, CASES / "refused.spice")


def test_schematic_loop_fails(tmp_path):
    path = series(tmp_path, 5.0, 10.0, name="loop")
    print("XR1 a to b and XR2 b to a, no port on either net")
    with pytest.raises(LerailError, match="XR1, XR2 close a loop"):
        resistors.check("loop", path, CASES / "refused.spice")


def test_call_with_too_few_nets_fails():
    print("X1 gives two nets to cell one, which has three ports")
    with pytest.raises(LerailError, match="gives 2 nets to cell one, which has 3 ports"):
        resistors.schematic(CASES / "refused.spice", "short_call", CASES)


# Schematic reading

def test_settings_continuation_and_other_devices_are_read():
    found = resistors.schematic(CASES / "settings.spice", "pair")
    print([(line.name, float(line.length)) for line in found.lines], dict(found.others))
    assert [(line.name, line.length) for line in found.lines] == [("XR1", 5), ("XR2", 10)]
    assert found.others == {"vss": 4, "a": 2, "c": 2}


def test_calls_of_own_cells_are_followed(tmp_path):
    found = resistors.lines(CASES / "parent.spice", "parent", CASES)
    print(f"{len(found)} resistor lines through two calls of cell one: "
          f"{[(line.name, line.ends) for line in found]}")
    assert [(line.name, line.ends) for line in found] == [("X1/XR1", ("a", "b")), ("X2/XR1", ("b", "c"))]
    with pytest.raises(LerailError, match="cannot follow"):
        resistors.lines(CASES / "parent.spice", "parent")
    with pytest.raises(LerailError, match="missing"):
        resistors.lines(CASES / "parent.spice", "parent", tmp_path)


def test_count_mismatch_fails(tmp_path):
    path = write_layout(tmp_path / "one.gds", "one", [resistor_at(5.0), resistor_at(5.0, 10000)])
    print("two bodies against one line")
    with pytest.raises(LerailError, match="2 resistor bodies in the layout, 1 resistor lines"):
        resistors.check("one", path, CASES / "one.spice")


def test_cell_with_no_resistor_passes(tmp_path):
    path = write_layout(tmp_path / "none.gds", "none", [])
    line = resistors.check("none", path, CASES / "none.spice")
    print(line)
    assert line == "resistors: none: 0 resistors"


@pytest.mark.parametrize("name, message", [
    ("no_length", "has no L"), ("bad_length", "not a plain number"), ("zero_length", "no length"),
    ("m_two", "m=2"), ("mult_two", "mult=2"), ("two_nets", "two ends and a body net"),
    ("with_width", "takes only L"), ("unknown_model", "unknown resistor"), ("repeated", "garbled or repeated"),
    ("setting_first", "before the settings"), ("called_with_m", "m=2"), ("plain_element", "only subcircuit calls")])
def test_garbled_schematic_line_fails(name, message):
    print(f"subcircuit {name}")
    with pytest.raises(LerailError, match=message):
        resistors.lines(CASES / "garbled.spice", name, CASES)


@pytest.mark.parametrize("case", ["no layout", "not gds", "no such cell", "no schematic", "no such subcircuit"])
def test_missing_or_garbled_input_fails(tmp_path, case):
    layout, schematic, name = one_resistor(tmp_path, 5.0), CASES / "one.spice", "one"
    if case == "no layout":
        layout = tmp_path / "absent.gds"
    elif case == "not gds":
        layout = tmp_path / "text.gds"
        layout.write_text("not a layout\n")
    elif case == "no such cell":
        layout = one_resistor(tmp_path, 5.0, name="other")
    elif case == "no schematic":
        schematic = tmp_path / "absent.spice"
    else:
        schematic = CASES / "none.spice"
    print(case)
    with pytest.raises(LerailError):
        resistors.check(name, layout, schematic)


@pytest.mark.parametrize("shape", ["notched body", "one head", "no implant"])
def test_body_that_is_not_a_clean_rectangle_fails(tmp_path, shape):
    part = resistor_at(5.0)
    body = part.bodies[0]
    if shape == "notched body":
        part.add_box(layers.POLYRES, db.Box(body.right, 2000, body.right + 300, 2500))
        part.add_box(layers.POLY, db.Box(body.right, 2000, body.right + 300, 2500))
    elif shape == "one head":
        part.shapes[layers.POLY] = [db.Box(body.left, body.bottom - HEAD, body.right, body.top)]
    else:
        del part.shapes[layers.URPM]
    path = write_layout(tmp_path / "one.gds", "one", [part])
    print(shape)
    with pytest.raises(LerailError, match="resistor body"):
        resistors.check("one", path, CASES / "one.spice")


def command_args(root, design="probe", cell=None):
    return argparse.Namespace(root=str(root), build="build", design=design, jobs=1, cell=cell)


def project(tmp_path, cells='["one"]'):
    """A project root with the devices schematic, a design of the given cells and their built views."""
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells/devices.spice", tmp_path / "cells/devices.spice")
    (tmp_path / "designs/probe").mkdir(parents=True)
    (tmp_path / "designs/probe/design.toml").write_text(f"cells = {cells}\n" if cells else "[supply]\n")
    (tmp_path / "build/gds").mkdir(parents=True)
    (tmp_path / "build/cells").mkdir()
    layout = db.Layout()
    layout.dbu = 0.001
    devices.generate(layout)
    layout.write(str(tmp_path / "build/gds/devices.gds"))
    one_resistor(tmp_path / "build/gds", 5.0)
    shutil.copy(CASES / "one.spice", tmp_path / "build/cells/one.spice")
    return tmp_path


def test_command_checks_the_devices_cell_and_each_design_cell(tmp_path, capsys):
    root = project(tmp_path)
    assert resistors.command(command_args(root)) == 0
    printed = capsys.readouterr().out.splitlines()
    print("\n".join(printed))
    assert printed == ["resistors: devices: 3 resistors match the schematic within 1% (largest difference 0.00%)",
                       "resistors: one: 1 resistor matches the schematic within 1% (largest difference 0.00%)"]


@pytest.mark.parametrize("case", ["no devices layout", "no cell layout", "no cell schematic", "no cells key"])
def test_command_fails_on_a_missing_input(tmp_path, case):
    root = project(tmp_path, cells=None if case == "no cells key" else '["one"]')
    if case == "no devices layout":
        (root / "build/gds/devices.gds").unlink()
    elif case == "no cell layout":
        (root / "build/gds/one.gds").unlink()
    elif case == "no cell schematic":
        (root / "build/cells/one.spice").unlink()
    print(case)
    with pytest.raises(LerailError):
        resistors.command(command_args(root))


def test_command_line_exits_1_with_one_line(tmp_path, capsys):
    root = project(tmp_path)
    one_resistor(root / "build/gds", 5.2)
    status = cli.main(["--root", str(root), "--design", "probe", "resistors"])
    error = capsys.readouterr().err.strip().splitlines()
    print(error)
    assert status == 1 and len(error) == 1 and "4.0% off" in error[0]
