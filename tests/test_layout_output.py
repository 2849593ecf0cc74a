# Output stage layout

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from lerailsizer import resistors as resistor_check
from lerailsizer.cells.output_stage import layout as output
from lerailsizer.circuit import Cell
from lerailsizer.layout import build, latchup, layers, place, route
from lerailsizer.layout.primitives import CONTENT, TRACK_OVERHANG, LayoutError

ROOT = Path(__file__).resolve().parent.parent
SIZED = ROOT / "build/sizing/rropamp.json"
SCHEMATIC = ROOT / "build/cells/output_stage.spice"
CELL = "output_stage"


def table():
    return json.loads(SIZED.read_text())


def entry_of(found):
    return next(entry for entry in found["cells"] if entry["name"] == CELL)


def load_changed(tmp_path, change):
    """The sized output stage with change(entry) applied, read back as the layout step reads it."""
    found = table()
    change(entry_of(found))
    path = tmp_path / "cells.json"
    path.write_text(json.dumps(found))
    return build.load(path, CELL)


def drawn(cell):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, output.draw(layout, cell)


def fingers_of(part):
    counted = {}
    for group in part.groups:
        for row in group.rows:
            for name, *_ in row.devices():
                counted[name] = counted.get(name, 0) + 1
    return counted


def row_of(part, name):
    return next(row for group in part.groups for row in group.rows if name in row.groups)


@pytest.fixture(scope="module")
def sized():
    print(f"reading the output stage from {SIZED.relative_to(ROOT)}")
    return build.load(SIZED, CELL)


@pytest.fixture(scope="module")
def part(sized):
    return output.build(sized)


# Devices, passives and pins of the sized cell

def test_sized_output_draws_every_finger_segment_and_plate(sized, part):
    counted = fingers_of(part)
    bodies = [body for block in part.blocks if block.kind == "resistor" for body in block.bodies]
    plates = part.shapes[layers.CAPM]
    box = part.bbox()
    print(f"output_stage {box.width() / 1000} um x {box.height() / 1000} um, fingers {counted}, "
          f"{len(bodies)} bodies, plates {plates}")
    assert counted == {group.name: group.fingers for group in sized.groups}
    assert len(bodies) == sum(resistor.segments for resistor in sized.resistors)
    assert all(body.height() == round(sized.resistors[0].l * 1000) for body in bodies)
    assert [(plate.width(), plate.height()) for plate in plates] == [
        (round(capacitor.w * 1000), round(capacitor.l * 1000)) for capacitor in sized.capacitors]


def test_sized_output_follows_changed_counts(tmp_path):
    def change(entry):
        for group in entry["groups"]:
            group["fingers"] = {"N15": 9, "P15": 12}.get(group["name"], group["fingers"])
        entry["resistors"][0].update(segments=2, l=6.0)
        entry["capacitors"][0].update(w=30.0, l=30.0)

    changed = load_changed(tmp_path, change)
    part = output.build(changed)
    counted = fingers_of(part)
    bodies = [block.bodies for block in part.blocks if block.kind == "resistor"]
    print(f"N15 {counted['N15']} and P15 {counted['P15']} fingers, RC in {len(bodies[0])} bodies, "
          f"plate {part.shapes[layers.CAPM]}")
    assert counted == {group.name: group.fingers for group in changed.groups}
    assert len(bodies) == 1 and [body.height() for body in bodies[0]] == [6000, 6000]
    assert [(plate.width(), plate.height()) for plate in part.shapes[layers.CAPM]] == [(30000, 30000)]


def test_every_port_is_a_labelled_pin(sized):
    layout, top = drawn(sized)
    labels = {}
    for metal, label in layers.LABEL.items():
        pins = db.Region(top.begin_shapes_rec(layout.layer(*layers.PIN[metal])))
        for shape in top.shapes(layout.layer(*label)).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                on_pin = not pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
                labels.setdefault(shape.text.string, []).append((metal, on_pin))
    print("labels", labels)
    assert set(labels) == set(sized.ports)
    assert all(on_pin for found in labels.values() for _, on_pin in found)


def test_drawn_resistor_matches_the_schematic(tmp_path, sized):
    layout, _ = drawn(sized)
    path = tmp_path / f"{CELL}.gds"
    layout.write(str(path))
    line = resistor_check.check(CELL, path, SCHEMATIC)
    print(line)
    segments = sum(resistor.segments for resistor in sized.resistors)
    assert re.match(rf"resistors: {CELL}: {segments} resistors? match(es)? the schematic", line)


# Passives left out of the drawing

def test_whole_drawing_is_accepted(sized):
    layout, top = drawn(sized)
    print("intact drawing")
    build.placed(sized, top)


@pytest.mark.parametrize("layer, message", [(layers.CAPM, "0 MIM top plates"), (layers.POLYRES, "0 resistor bodies")])
def test_drawing_without_cc_or_rc_is_refused(sized, layer, message):
    layout, top = drawn(sized)
    top.shapes(layout.layer(*layer)).clear()
    print(f"{layers.NAMES[layer]} cleared")
    with pytest.raises(LayoutError, match=message):
        build.placed(sized, top)


def test_drawing_with_a_second_plate_is_refused(sized):
    layout, top = drawn(sized)
    shapes = top.shapes(layout.layer(*layers.CAPM))
    plate = next(iter(shapes.each())).box
    shapes.insert(plate.moved(0, plate.height() * 3))
    print("second plate drawn")
    with pytest.raises(LayoutError, match="2 MIM top plates"):
        build.placed(sized, top)


# Latch-up

def test_tap_distances_are_within_the_rule(sized):
    layout, top = drawn(sized)
    found = latchup.check(top)
    print("farthest from a tap, nm", found)
    assert set(found) == {"n", "p"}
    assert max(found.values()) <= latchup.LIMIT


def test_tap_distance_at_its_own_value_passes_and_1_nm_under_is_refused(sized):
    layout, top = drawn(sized)
    farthest = max(latchup.distances(top).values())
    print(f"farthest {farthest} nm")
    latchup.check(top, limit=farthest)
    with pytest.raises(LayoutError, match="from the nearest tap"):
        latchup.check(top, limit=farthest - 1)


# Floorplan of the quiet nets

def test_compensation_nets_of_the_sized_cell(sized):
    quiet, output_nets = output.compensation(sized)
    print("quiet", quiet, "output", output_nets)
    assert quiet == ["sum", "zc"]
    assert output_nets == ["out"]


def test_quiet_columns_take_the_first_slot_and_out_the_last(part):
    xs = {net: x for net, (x, *_) in part.columns.items()}
    print("columns", xs)
    assert xs["sum"] == xs["zc"] == min(xs.values())
    assert xs["out"] == max(xs.values())
    assert xs["out"] - xs["sum"] >= 2 * route.COLUMN_PITCH


@pytest.mark.parametrize("first", [("sum", "out"), ("out", "sum")])
def test_first_nets_take_their_slots_in_the_order_given(sized, part, first):
    chosen = route.columns(part.groups, part.blocks, sized.ports, first=first)
    xs = {net: x for net, (x, *_) in chosen.items()}
    print(first, xs)
    assert xs[first[0]] < xs[first[1]]
    assert xs[first[0]] == min(xs.values())


def test_no_dummy_sits_on_a_quiet_net(part):
    rows = [row for group in part.groups for row in group.rows]
    ending = [row for row in rows if {row.diffusions[0], row.diffusions[-1]} & {"sum", "zc"}]
    print([(row.groups, row.dummies, row.diffusions[0], row.diffusions[-1]) for row in rows])
    assert ending, "no row ends on sum or zc, so the case is empty"
    assert all(row.dummies == 0 for row in ending)
    assert row_of(part, "N15").dummies == 1


def test_sum_tracks_stop_at_their_last_contact(part):
    cuts = part.shapes[layers.MCON]
    found = 0
    for group in part.groups:
        for row in group.rows:
            for tracks in (row.gate_tracks, row.sd_tracks):
                box = tracks.get("sum")
                if box is None:
                    continue
                last = max(cut.right for cut in cuts if box.bottom <= cut.center().y <= box.top
                           and box.left <= cut.left and cut.right <= box.right)
                print(f"{row.groups} sum track {box.left}..{box.right}, last contact {last}")
                assert box.right == last + TRACK_OVERHANG
                found += 1
    assert found == 2


def test_output_rows_keep_to_the_outer_ends_in_either_order(sized):
    for groups in (sized.groups, sized.groups[::-1]):
        cell = Cell(sized.name, sized.ports, list(groups), sized.generator,
                    sized.resistors, sized.capacitors)
        built = output.build(cell)
        n_group, p_group = built.groups
        print([group.name for group in groups][:3], [row.groups for row in n_group.rows],
              [row.groups for row in p_group.rows])
        assert "N15" in n_group.rows[0].groups
        assert "P15" in p_group.rows[-1].groups


# Limits of the flush rows and the inset band

def test_row_flush_in_exactly_its_width_and_refused_5_nm_narrower(sized):
    zone = route.zone(sized.nets())
    for spare, fits in ((0, True), (-5, False)):
        row = place.rows_of(sized, ["sum", "zc"])[1]
        width = row.bbox(CONTENT).width() + zone + spare
        print(f"row {row.groups} in {width} nm")
        if fits:
            place.flush(row, zone, width)
            assert row.bbox(CONTENT).width() == width
        else:
            with pytest.raises(LayoutError, match="do not fit"):
                place.flush(row, zone, width)


def test_band_inset_to_the_rows_edge_fits_and_5_nm_further_does_not(sized):
    blocks = place.passives_of(sized)
    band = place.bands(blocks)
    core = place.extent(band[0], core=True).width()
    zone = route.zone(sized.nets())
    rows = place.rows_of(sized, ["sum", "zc"])
    width = max([zone + row.bbox(CONTENT).width() for row in rows] + [route.room(blocks, sized.nets())])
    for row in rows:
        place.flush(row, zone, width)
    groups = place.groups_of(sized, rows)
    for inset, fits in ((width - core, True), (width - core + 5, False)):
        print(f"band {core} nm wide at {inset} nm in rows {width} nm wide")
        if fits:
            placed = place.column(groups[:1] + band + groups[1:], inset)
            content = placed[0].rows[0].bbox(CONTENT)
            left = min(item.core.left for item in placed if item.kind in ("resistor", "capacitor"))
            assert left == content.left + inset
        else:
            with pytest.raises(LayoutError, match="wider than the rows"):
                place.column(groups[:1] + band + groups[1:], inset)
