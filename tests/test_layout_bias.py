# Passive blocks in the placer and router, and the bias cell

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from lerailsizer import resistors as resistor_check
from lerailsizer.cells.bias import layout as bias
from lerailsizer.circuit import Capacitor, Cell, Group, Resistor
from lerailsizer.layout import build, latchup, layers, place, route
from lerailsizer.layout.primitives import CONTENT, HVI_CLEAR, LayoutError

ROOT = Path(__file__).resolve().parent.parent
SIZED = ROOT / "build/sizing/rropamp.json"
SCHEMATIC = ROOT / "build/cells/bias.spice"
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
UNIT = "res_xhigh_po_1p41"
MIM = "cap_mim_m3_1"


def small_cell(resistors=None, capacitors=None, ports=("vdd", "vss", "pd")):
    """A mirror with a source resistor and a capacitor on a start-up node, like a small bias core."""
    groups = [
        Group("NA", NFET, 1.0, 2.5, 2, "a", "a", "vss", "vss", "nm"),
        Group("NB", NFET, 1.0, 2.5, 2, "b", "a", "rs", "vss", "nm"),
        Group("NC", NFET, 1.0, 2.5, 1, "su", "pd", "vss", "vss", "nc"),
        Group("PA", PFET, 1.0, 5.0, 2, "a", "b", "vdd", "vdd", "pm"),
        Group("PB", PFET, 1.0, 5.0, 2, "b", "b", "vdd", "vdd", "pm"),
        Group("PC", PFET, 1.0, 5.0, 1, "su", "b", "vdd", "vdd", "pc"),
    ]
    if resistors is None:
        resistors = [Resistor("R1", UNIT, 1, 12.0, "rs", "vss", "vss")]
    if capacitors is None:
        capacitors = [Capacitor("C1", MIM, 8.0, 8.0, "su", "vss")]
    return Cell("probe", list(ports), groups, "test", resistors, capacitors)


def drawn_region(part, layer):
    return db.Region(part.shapes.get(layer, [])).merged()


def lands(part, net, track):
    """True where a via1 of the net's column sits on the track."""
    spot = db.Point(part.columns[net][0], track.center().y)
    return track.contains(spot) and any(via.contains(spot) for via in part.shapes[layers.VIA1])


def grouped(cell):
    """The cell's groups, their rows widened as the bias floorplan widens them."""
    rows = place.rows_of(cell)
    width = max([row.bbox(CONTENT).width() for row in rows] + [route.room(place.passives_of(cell), cell.nets())])
    for row in rows:
        place.widen(row, width)
    return place.groups_of(cell, rows)


def block_of(part, element):
    return next(block for block in part.blocks if block.element == element)


# Placement and joining

def test_resistor_and_capacitor_are_placed_with_every_terminal_joined():
    part = bias.build(small_cell())
    kinds = sorted((block.kind, block.element) for block in part.blocks)
    print("blocks", kinds, "columns", sorted(part.columns))
    assert kinds == [("capacitor", "C1"), ("resistor", "R1")]
    for block in part.blocks:
        for net, track in block.tracks.items():
            print(f"{block.element} {net}: column at x = {part.columns[net][0]} nm, track {track}")
            assert net in part.columns
            assert track in part.columns[net][3]
            assert lands(part, net, track)


def test_blocks_sit_between_the_n_and_p_groups_clear_of_columns():
    part = bias.build(small_cell())
    n_group, p_group = part.groups
    for block in part.blocks:
        print(f"{block.element}: core {block.core}, n group top {n_group.bbox().top}, p group bottom {p_group.bbox().bottom}")
        assert block.core.bottom >= n_group.bbox().top + place.PASSIVE_CLEAR
        assert block.core.top <= p_group.bbox().bottom - place.PASSIVE_CLEAR
        for net, (x, low, high, _) in part.columns.items():
            column = db.Box(x - route.COLUMN // 2, low, x + route.COLUMN // 2, high)
            assert not column.enlarged(route.COLUMN_SPACE, route.COLUMN_SPACE).overlaps(block.core), net


def test_nothing_but_the_resistor_over_its_body_and_no_met3_but_the_capacitor():
    part = bias.build(small_cell())
    resistor, capacitor = block_of(part, "R1"), block_of(part, "C1")
    body = db.Region(resistor.bodies).merged()
    for layer in (layers.DIFF, layers.TAP, layers.NWELL, layers.VIA1, layers.MET2, layers.MET3, layers.MET4,
                  layers.CAPM, layers.LI, layers.MCON, layers.MET1):
        overlap = (drawn_region(part, layer) - drawn_region(resistor, layer)) & body
        print(f"{layers.NAMES[layer]} of other parts over the body: {overlap.area()} nm2")
        assert overlap.is_empty()
    extra = drawn_region(part, layers.MET3) - drawn_region(capacitor, layers.MET3)
    print(f"met3 outside the capacitor {extra.area()} nm2")
    assert extra.is_empty()


def test_shorter_capacitor_nests_beside_the_resistor_in_either_order():
    made = place.passives_of(small_cell())
    found = []
    for order in (made, made[::-1]):
        bands = place.bands(order)
        shape = [[(block.element, block.core.left, block.core.bottom) for block in band] for band in bands]
        print([block.element for block in order], shape)
        found.append(shape)
    assert found[0] == found[1]
    assert len(found[0]) == 1 and [element for element, *_ in found[0][0]] == ["R1", "C1"]


def nesting_length():
    """Resistor length at which an 8 um capacitor fits exactly between its tracks."""
    resistor = place.passives_of(small_cell(capacitors=[]))[0]
    capacitor = place.passives_of(small_cell(resistors=[]))[0]
    below, above = sorted(resistor.tracks.values(), key=lambda box: box.bottom)
    short = capacitor.core.height() + 2 * place.NEST_GAP - (above.bottom - below.top)
    return 12.0 + short / 1000


def test_capacitor_nests_exactly_at_the_gap_and_not_5_nm_short_of_it():
    length = round(nesting_length(), 3)
    for given, expected in ((length, 1), (round(length - 0.005, 3), 2)):
        blocks = place.passives_of(small_cell(resistors=[Resistor("R1", UNIT, 1, given, "rs", "vss", "vss")]))
        count = len(place.bands(blocks))
        print(f"R1 {given} um: {count} bands")
        assert count == expected


def test_two_resistors_that_do_not_nest_stack_tallest_band_first_in_either_order():
    short = Resistor("R1", UNIT, 2, 10.0, "rs", "rm", "vss")
    tall = Resistor("R2", UNIT, 3, 10.5, "rm", "vss", "vss")
    widths = []
    for order in ([short, tall], [tall, short]):
        cell = small_cell(resistors=order, capacitors=[])
        bands = place.bands(place.passives_of(cell))
        names = [[block.element for block in band] for band in bands]
        room = route.room(place.passives_of(cell), cell.nets())
        print([resistor.name for resistor in order], "bands", names, "room", room)
        assert names == [["R2"], ["R1"]]
        widths.append(room)
    widest = place.extent(place.bands(place.passives_of(small_cell(resistors=[tall], capacitors=[])))[0],
                          core=True).width()
    assert widths[0] == widths[1]
    assert widths[0] == route.COLUMN_MARGIN + len(small_cell(resistors=[short, tall]).nets()) * route.COLUMN_PITCH \
        + route.COLUMN_SPACE + widest


def test_series_resistors_both_join_through_their_middle_net():
    cell = small_cell(resistors=[Resistor("R1", UNIT, 2, 10.0, "rs", "rm", "vss"),
                                  Resistor("R2", UNIT, 3, 10.5, "rm", "vss", "vss")], capacitors=[])
    part = bias.build(cell)
    print("columns", sorted(part.columns))
    for block in part.blocks:
        for net, track in block.tracks.items():
            assert lands(part, net, track)


# Refused passives

def test_capacitor_on_a_net_that_reaches_nothing_else_is_refused():
    cell = small_cell(capacitors=[Capacitor("C1", MIM, 8.0, 8.0, "lone", "vss")])
    print("C1 top on lone")
    with pytest.raises(LayoutError, match="net lone of capacitor C1 reaches nothing else"):
        bias.build(cell)


def test_passive_net_that_is_only_a_port_gets_its_pin_on_the_block():
    cell = small_cell(capacitors=[Capacitor("C1", MIM, 8.0, 8.0, "cext", "vss")], ports=("vdd", "vss", "pd", "cext"))
    part = bias.build(cell)
    track = block_of(part, "C1").tracks["cext"]
    pins = [box for box in part.shapes[layers.PIN["met1"]] if track.contains(box.center())]
    texts = [text for layer, text, point in part.texts if text == "cext" and track.contains(point)]
    print("cext pin", pins, texts)
    assert "cext" not in part.columns
    assert len(pins) == 1 and texts == ["cext"]


@pytest.mark.parametrize("body", ["vdd", "rs"])
def test_resistor_body_off_the_substrate_net_is_refused(body):
    cell = small_cell(resistors=[Resistor("R1", UNIT, 1, 12.0, "rs", "vss", body)])
    print(f"R1 body on {body}")
    with pytest.raises(LayoutError, match="body on"):
        bias.build(cell)


def test_resistor_in_a_cell_without_n_channel_devices_is_refused():
    cell = small_cell()
    cell.groups = [group for group in cell.groups if group.polarity == "p"]
    print("p rows only")
    with pytest.raises(LayoutError, match="no n-channel device"):
        place.passives_of(cell)


@pytest.mark.parametrize("change", ["unknown capacitor", "tiny capacitor", "resistor without segments",
                                    "short resistor", "plates on one net"])
def test_garbled_passive_is_refused(change):
    resistor = Resistor("R1", UNIT, 1, 12.0, "rs", "vss", "vss")
    capacitor = Capacitor("C1", MIM, 8.0, 8.0, "su", "vss")
    if change == "unknown capacitor":
        capacitor.device = "nokit"
    elif change == "tiny capacitor":
        capacitor.w = 0.5
    elif change == "resistor without segments":
        resistor.segments = 0
    elif change == "short resistor":
        resistor.l = 0.2
    else:
        capacitor.top = "vss"
    print(change)
    with pytest.raises(LayoutError):
        place.passives_of(small_cell(resistors=[resistor], capacitors=[capacitor]))


@pytest.mark.parametrize("field", ["body", "segments", "top"])
def test_sized_passive_with_a_missing_field_is_refused(tmp_path, field):
    table = {"cells": [{"name": "probe", "ports": ["vdd", "vss", "pd"], "groups": [],
                        "resistors": [{"name": "R1", "device": UNIT, "segments": 1, "l": 12.0, "a": "rs",
                                       "b": "vss", "body": "vss"}],
                        "capacitors": [{"name": "C1", "device": MIM, "w": 8.0, "l": 8.0, "top": "su",
                                        "bottom": "vss"}]}]}
    part = table["cells"][0]["resistors" if field in ("body", "segments") else "capacitors"][0]
    part.pop(field)
    path = tmp_path / "cells.json"
    path.write_text(json.dumps(table))
    print(f"passive without {field}")
    with pytest.raises(LayoutError):
        build.load(path, "probe")


# Cells the placer cannot fit

def test_band_exactly_as_wide_as_the_rows_fits_and_5_nm_wider_does_not():
    cell = small_cell(resistors=[], capacitors=[Capacitor("C1", MIM, 30.0, 8.0, "su", "vss")])
    band = place.bands(place.passives_of(cell))
    needed = place.extent(band[0], core=True).width()
    for width, fits in ((needed, True), (needed - 5, False)):
        rows = place.rows_of(cell)
        for row in rows:
            place.widen(row, width)
        groups = place.groups_of(cell, rows)
        print(f"rows {width} nm wide, band {needed} nm")
        if fits:
            place.column(groups[:1] + band + groups[1:])
        else:
            with pytest.raises(LayoutError, match="wider than the rows"):
                place.column(groups[:1] + band + groups[1:])


def test_column_at_the_clearance_passes_and_5_nm_closer_runs_into_the_block():
    cell = small_cell()
    groups = grouped(cell)
    groups, blocks = place.stack_passives(groups, place.passives_of(cell))
    chosen = route.columns(groups, blocks, cell.ports)

    # Shift the blocks left until the nearest column is exactly its clearance away
    reach = route.COLUMN // 2 + route.COLUMN_SPACE
    shift = max(x + reach - block.core.left for block in blocks for x, low, high, _ in chosen.values()
                if low - route.COLUMN_SPACE < block.core.top and high + route.COLUMN_SPACE > block.core.bottom)
    for amount, fits in ((shift, True), (shift - 5, False)):
        moved = [block.moved(amount, 0) for block in blocks]
        print(f"blocks moved {amount} nm, leftmost side {min(block.core.left for block in moved)} nm")
        if fits:
            route.columns(groups, moved, cell.ports)
        else:
            with pytest.raises(LayoutError, match="runs into"):
                route.columns(groups, moved, cell.ports)


def test_blocks_without_rows_are_refused():
    blocks = place.passives_of(small_cell())
    print("blocks alone")
    with pytest.raises(LayoutError, match="rows of transistors"):
        place.column(place.bands(blocks))


def test_gaps_between_groups_and_bands():
    cell = small_cell()
    groups = grouped(cell)
    alone = place.stack(groups)
    together = place.column(groups[:1] + place.bands(place.passives_of(cell)) + groups[1:])
    boxes = [item.bbox() for item in together]
    print("groups alone", [group.bbox() for group in alone], "with the band", boxes)
    assert alone[1].bbox().bottom - alone[0].bbox().top == HVI_CLEAR
    n_group, p_group = together[0], together[-1]
    band = place.extent(together[1:-1])
    assert band.bottom - n_group.bbox().top == place.PASSIVE_CLEAR
    assert p_group.bbox().bottom - band.top == place.PASSIVE_CLEAR


# The sized bias cell

@pytest.fixture(scope="module")
def sized():
    print(f"reading the bias cell from {SIZED.relative_to(ROOT)}")
    return build.load(SIZED, "bias")


def test_sized_bias_draws_every_finger_segment_and_plate(sized):
    part = bias.build(sized)
    drawn = {}
    for group in part.groups:
        for row in group.rows:
            for name, *_ in row.devices():
                drawn[name] = drawn.get(name, 0) + 1
    bodies = sum(len(block.bodies) for block in part.blocks if block.kind == "resistor")
    box = part.bbox()
    print(f"bias {box.width() / 1000} um x {box.height() / 1000} um, {sum(drawn.values())} fingers, {bodies} bodies")
    assert drawn == {group.name: group.fingers for group in sized.groups}
    assert bodies == sum(resistor.segments for resistor in sized.resistors)
    assert len(part.shapes[layers.CAPM]) == len(sized.capacitors)


def test_sized_bias_follows_changed_counts(tmp_path):
    table = json.loads(SIZED.read_text())
    cell = next(entry for entry in table["cells"] if entry["name"] == "bias")
    for group in cell["groups"]:
        if group["name"] in ("N1", "N2"):
            group["fingers"] *= 2
    cell["resistors"][0].update(segments=3, l=6.0)
    path = tmp_path / "cells.json"
    path.write_text(json.dumps(table))
    changed = build.load(path, "bias")
    part = bias.build(changed)
    drawn = {}
    for group in part.groups:
        for row in group.rows:
            for name, *_ in row.devices():
                drawn[name] = drawn.get(name, 0) + 1
    bodies = [block.bodies for block in part.blocks if block.kind == "resistor"]
    print(f"N1 {drawn['N1']} and N2 {drawn['N2']} fingers, R1 in {len(bodies[0])} bodies")
    assert drawn == {group.name: group.fingers for group in changed.groups}
    assert len(bodies) == 1 and len(bodies[0]) == 3
    assert all(body.height() == 6000 for body in bodies[0])


def test_sized_bias_labels_ports_taps_and_resistor_match(tmp_path, sized):
    layout = db.Layout()
    layout.dbu = 0.001
    top = bias.draw(layout, sized)
    labels = set()
    for name, label in layers.LABEL.items():
        labels |= {shape.text.string for shape in top.shapes(layout.layer(*label)).each() if shape.is_text()}
    found = latchup.distances(top)
    path = tmp_path / "bias.gds"
    layout.write(str(path))
    line = resistor_check.check("bias", path, SCHEMATIC)
    print("labels", sorted(labels), "taps", found, line)
    assert labels == set(sized.ports)
    assert max(found.values()) < 14000
    segments = sum(resistor.segments for resistor in sized.resistors)
    assert re.match(rf"resistors: bias: {segments} resistors? match(es)? the schematic", line)
