# Layout primitives and generators

import argparse
import json
from pathlib import Path

import klayout.db as db
import pytest

from lerailsizer import kit, resistors
from lerailsizer.errors import KitError
from lerailsizer.cells.input_stage import layout as input_stage
from lerailsizer.layout import build, devices, latchup, layers
from lerailsizer.layout.primitives import (
    CONTENT, RING_GAP, TAP_WIDTH, Finger, LayoutError, guard_ring, mos_group, mos_row, pattern, split, tap_strip)

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests/cases/input_stage_sample.json"
DEVICES_SCHEMATIC = ROOT / "cells/devices.spice"
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# Hand figures of a finger row, in nm: a source/drain column is a 0.17 um licon with 0.06 um of
# diffusion on each side, and a gate pitch is one column plus the finger length.
COLUMN = 170 + 2 * 60
BREAK = 600


def gate_pitch(length_nm):
    return COLUMN + length_nm


def diffusion_width(gates, length_nm):
    return gates * gate_pitch(length_nm) + COLUMN


def fingers(count, drain="d", gate="g", source="s", name="A"):
    return [Finger(drain, gate, source, name) for _ in range(count)]


def load(path):
    return build.load(path, "input_stage")


def draw_sample(layout, args):
    return input_stage.draw(layout, load(build.cells_path(args)))


def arguments(cells):
    return argparse.Namespace(root=str(ROOT), build="build", design="rropamp", cells=str(cells))


def sample_table():
    return json.loads(SAMPLE.read_text())


def write_table(tmp_path, table, name="cells.json"):
    path = tmp_path / name
    path.write_text(json.dumps(table))
    return path


def changed_sample(tmp_path, change):
    table = sample_table()
    groups = {group["name"]: group for group in table["cells"][0]["groups"]}
    change(groups)
    return write_table(tmp_path, table)


def row_of(part, match):
    for group in part.groups:
        for row in group.rows:
            if row.match == match:
                return row
    raise AssertionError(f"no row of matched set {match}")


def drawn(generator, name, args=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = generator(layout, args)
    assert top.name == name
    return layout, top


def labels_on_metal(layout, top):
    """Labels found on pin shapes over metal of their own layer, as (layer name, text) pairs."""
    found = []
    for name, label in layers.LABEL.items():
        metal = db.Region(top.shapes(layout.layer(*layers.METALS[name])))
        pins = db.Region(top.shapes(layout.layer(*layers.PIN[name])))
        for shape in top.shapes(layout.layer(*label)).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (spot & metal).is_empty(), f"label {shape.text.string} on {name} is off the metal"
            assert not (spot & pins).is_empty(), f"label {shape.text.string} on {name} is off its pin shape"
            found.append((name, shape.text.string))
    return found


def subckt_ports(path):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt "):
            return line.split()[2:]
    raise AssertionError(f"{path} holds no subcircuit")


# Finger rows against hand figures

def test_row_width_from_fingers_pitch_and_dummies():
    for count, dummies in ((1, 0), (4, 1), (7, 2)):
        row = mos_row(NFET, 2.5, 1.2, fingers(count), dummies=dummies)
        expected = diffusion_width(count + 2 * dummies, 1200)
        measured = row.bbox([layers.DIFF]).width()
        print(f"{count} fingers, {dummies} dummies at each end: {measured} nm, hand figure {expected} nm")
        assert measured == expected
        assert row.bbox([layers.DIFF]).height() == 2500
        assert len(row.shapes[layers.POLY]) == count + 2 * dummies


def test_row_width_across_a_break():
    order = fingers(2, "a", "ga", "sa", "A") + [None] + fingers(3, "b", "gb", "sb", "B")
    row = mos_row(PFET, 5.0, 0.5, order, dummies=1)
    expected = diffusion_width(4, 500) + BREAK + diffusion_width(5, 500)
    measured = row.bbox([layers.DIFF]).width()
    print(f"two diffusions of 4 and 5 gates at 0.5 um: {measured} nm, hand figure {expected} nm")
    assert measured == expected
    assert row.segments == 2


def test_split_breaks_only_where_no_net_is_shared():
    order = fingers(2, "x", "g", "s", "A") + fingers(2, "y", "g", "t", "B")
    result = split(order)
    print("breaks at", [index for index, finger in enumerate(result) if finger is None])
    assert [index for index, finger in enumerate(result) if finger is None] == [2]
    assert None not in split(fingers(2, "x", "g", "s", "A") + fingers(2, "y", "g", "s", "B"))


def test_dummies_are_tied_to_their_end_diffusion():
    row = mos_row(NFET, 2.5, 1.2, pattern({"A": ("d1", "g1", "vss"), "B": ("d2", "g2", "vss")}, "A B B A", 2))
    print("diffusions", row.diffusions)
    assert row.diffusions[0] == row.diffusions[1] == "vss"
    assert row.diffusions[-1] == row.diffusions[-2] == "vss"
    assert [finger.name for finger in row.active] == ["A", "A", "B", "B", "B", "B", "A", "A"]


def test_ring_and_tap_sizes():
    inner = db.Box(0, 0, 5000, 3000)
    ring = guard_ring("p", inner, "vss")
    print("ring outer", ring.outer)
    assert ring.outer == inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    assert TAP_WIDTH == 410
    strip = tap_strip("n", 3.0, "vdd")
    assert strip.bbox([layers.TAP]) == db.Box(0, 0, 3000, 410)
    assert strip.bbox([layers.NWELL]) == db.Box(-330, -330, 3330, 740)


def test_ring_bars_cross_from_side_to_side():
    inner = db.Box(0, 0, 5000, 3000)
    ring = guard_ring("n", inner, "vdd", [1000])
    print("bars", ring.bars)
    assert ring.bars == [db.Box(-410, 1000, 5410, 1410)]
    with pytest.raises(LayoutError, match="outside"):
        guard_ring("n", inner, "vdd", [2600])
    with pytest.raises(LayoutError, match="overlap"):
        guard_ring("n", inner, "vdd", [1000, 1400])


def test_group_puts_a_tap_bar_between_every_two_rows():
    rows = [mos_row(NFET, 2.5, 1.0, fingers(2, name=name)) for name in "ABC"]
    group = mos_group(rows, "vss")
    bars = group.ring.bars
    print("bars", bars)
    assert len(bars) == 2
    for bar, below, above in zip(bars, group.rows, group.rows[1:]):
        assert bar.left == group.ring.outer.left and bar.right == group.ring.outer.right
        assert bar.bottom - below.bbox(CONTENT).top == RING_GAP
        assert above.bbox(CONTENT).bottom - bar.top == RING_GAP


# Bad dimensions and devices

@pytest.mark.parametrize("device", [NFET, PFET])
def test_width_just_under_the_kit_minimum_is_refused(device):
    mos_row(device, 0.42, 0.5, fingers(1))
    print(f"{device}: 0.42 um drawn, 0.415 um refused")
    with pytest.raises(LayoutError, match="width"):
        mos_row(device, 0.415, 0.5, fingers(1))


@pytest.mark.parametrize("device", [NFET, PFET])
def test_length_just_under_half_a_micrometre_is_refused(device):
    mos_row(device, 1.0, 0.5, fingers(1))
    print(f"{device}: 0.5 um drawn, 0.495 um refused")
    with pytest.raises(LayoutError, match="length"):
        mos_row(device, 1.0, 0.495, fingers(1))


@pytest.mark.parametrize("width, length", [(1.0, 0.502), ("wide", 1.0), (None, 1.0)])
def test_off_grid_or_garbled_dimension_is_refused(width, length):
    print(f"w={width!r} l={length!r}")
    with pytest.raises(LayoutError):
        mos_row(NFET, width, length, fingers(1))


@pytest.mark.parametrize("device", ["nokit", "sky130_fd_pr__nokit", "nfet_01v8"])
def test_unknown_device_is_refused(device):
    print(f"device {device}")
    with pytest.raises(LayoutError, match="unknown device"):
        mos_row(device, 1.0, 1.0, fingers(1))


def test_no_kit_named_nokit_loads():
    print("kit nokit")
    with pytest.raises(KitError):
        kit.kit_folder("nokit")
    with pytest.raises(KitError):
        kit.combined_library("nokit")


@pytest.mark.parametrize("change", ["no fingers", "bad net", "mixed group", "bad dummies"])
def test_bad_rows_and_groups_are_refused(change):
    print(change)
    with pytest.raises(LayoutError):
        if change == "no fingers":
            mos_row(NFET, 1.0, 1.0, [])
        elif change == "bad net":
            mos_row(NFET, 1.0, 1.0, fingers(1, drain="two words"))
        elif change == "mixed group":
            mos_group([mos_row(NFET, 1.0, 1.0, fingers(1)), mos_row(PFET, 1.0, 1.0, fingers(1))], "vss")
        else:
            mos_row(NFET, 1.0, 1.0, fingers(1), dummies=-1)


# Devices cell

def test_devices_cell_labels_every_port_on_metal():
    layout, top = drawn(devices.generate, "devices")
    found = labels_on_metal(layout, top)
    ports = subckt_ports(DEVICES_SCHEMATIC)
    print(f"{len(found)} labels for {len(ports)} ports")
    assert {text for _, text in found} == set(ports)
    assert ("met1", "vss") in found and ("met1", "vdd") in found


def test_devices_cell_resistor_bodies_match_its_schematic(tmp_path):
    layout, top = drawn(devices.generate, "devices")
    path = tmp_path / "devices.gds"
    layout.write(str(path))
    line = resistors.check("devices", path, DEVICES_SCHEMATIC)
    print(line)
    assert line.startswith("resistors: devices: 3 resistors match")


def test_devices_cell_capacitor_plate_is_the_schematic_size():
    layout, top = drawn(devices.generate, "devices")
    plates = list(db.Region(top.begin_shapes_rec(layout.layer(*layers.CAPM))).merged().each())
    sizes = [line.split()[-2:] for line in DEVICES_SCHEMATIC.read_text().splitlines() if "cap_mim_m3_1" in line]
    print("plates", [plate.bbox() for plate in plates], "schematic", sizes)
    assert len(plates) == 1 and plates[0].is_box()
    assert (plates[0].bbox().width(), plates[0].bbox().height()) == (10000, 10000)
    assert sizes == [["W=10", "L=10"]]


def test_devices_schematic_is_hand_written():
    header = DEVICES_SCHEMATIC.read_text().splitlines()[0]
    print(header)
    assert "by hand" in header


# Input stage generator

@pytest.fixture(scope="module")
def sample_part():
    print(f"building the input stage from {SAMPLE.name}")
    return input_stage.build(load(SAMPLE))


def test_sample_builds_and_labels_every_port(tmp_path):
    layout, top = drawn(draw_sample, "input_stage", arguments(SAMPLE))
    found = labels_on_metal(layout, top)
    ports = sample_table()["cells"][0]["ports"]
    box = top.dbbox()
    print(f"input stage {box.width():.2f} um x {box.height():.2f} um, {len(found)} labels")
    assert {text for _, text in found} == set(ports)
    assert ("met1", "vss") in found and ("met1", "vdd") in found


def test_sample_has_one_finger_per_schematic_instance(sample_part):
    drawn_fingers = {}
    for group in sample_part.groups:
        for row in group.rows:
            for name, *_ in row.devices():
                drawn_fingers[name] = drawn_fingers.get(name, 0) + 1
    expected = {group["name"]: group["fingers"] for group in sample_table()["cells"][0]["groups"]}
    print(f"{sum(drawn_fingers.values())} fingers drawn")
    assert drawn_fingers == expected


def test_sample_wells_and_bodies(sample_part):
    wells = {}
    for group in sample_part.groups:
        names = sorted(name for row in group.rows for name in row.groups)
        wells.setdefault((group.kind, group.net), []).extend(names)
    print(wells)
    assert sorted(wells[("p", "tailp")]) == ["P1", "P2", "SWP"]
    assert wells[("p", "xp")] == ["MRP1"]
    assert sorted(wells[("p", "vdd")]) == ["MRP2", "P3", "P4", "PB", "PR", "PT"]
    assert set(wells) == {("n", "vss"), ("p", "tailp"), ("p", "xp"), ("p", "vdd")}


def test_pairs_are_interdigitated_with_dummies(sample_part):
    for match in ("npair", "ppair"):
        row = row_of(sample_part, match)
        names = [finger.name for finger in row.active]
        print(match, " ".join(names))
        assert row.arrangement == "pair" and row.dummies == 1 and row.segments == 1
        assert names == names[::-1]
        assert len(set(names[:len(names) // 2])) == 2


@pytest.mark.parametrize("count", [2, 4, 6, 8, 10, 12])
def test_pair_centroids_are_as_close_as_one_row_allows(tmp_path, count):
    def change(groups):
        groups["N1"]["fingers"] = groups["N2"]["fingers"] = count

    row = row_of(input_stage.build(load(changed_sample(tmp_path, change))), "npair")
    names = [finger.name for finger in row.active]
    centres = {name: sum(index for index, each in enumerate(names) if each == name) / count for name in ("N1", "N2")}
    offset = abs(centres["N1"] - centres["N2"])

    # Units of two fingers keep the tail at both ends of the row, so an odd number of units
    # per side leaves one unit unpaired and the centroids two fingers over the unit count apart.
    units = count // 2
    least = 0 if units % 2 == 0 else 2 / units
    print(f"{count} fingers a side: {' '.join(names)}, centroids {offset:.3f} fingers apart, least {least:.3f}")
    assert row.segments == 1 and row.diffusions[0] == row.diffusions[-1] == "tailn"
    assert offset == pytest.approx(least)


def mirror_units(row, unit):
    names = [finger.name for finger in row.active]
    return [names[index] for index in range(0, len(names), unit)
            if len(set(names[index:index + unit])) == 1]


@pytest.mark.parametrize("counts", [(2, 6), (3, 9), (1, 3)])
def test_mirror_is_four_units_in_a_row(tmp_path, counts):
    reference, output = counts

    def change(groups):
        groups["N3"]["fingers"], groups["N4"]["fingers"] = reference, output
        groups["P3"]["fingers"], groups["P4"]["fingers"] = reference, output

    part = input_stage.build(load(changed_sample(tmp_path, change)))
    for match, small, large in (("nmirror", "N3", "N4"), ("pmirror", "P3", "P4")):
        row = row_of(part, match)
        units = mirror_units(row, reference)
        print(match, counts, units)
        assert len(units) == 4 and len(row.active) == 4 * reference
        assert units.count(small) == 1 and units.count(large) == 3


def test_matched_rows_use_one_width(sample_part):
    widths = {group["name"]: group["w"] for group in sample_table()["cells"][0]["groups"]}
    for group in sample_part.groups:
        for row in group.rows:
            assert {widths[name] * 1000 for name in row.groups} == {row.w}
            assert row.bbox([layers.DIFF]).height() == row.w


def test_count_change_moves_the_pair_row_width_as_computed(tmp_path, sample_part):
    before = row_of(sample_part, "npair").bbox([layers.DIFF]).width()

    def change(groups):
        groups["N1"]["fingers"] = groups["N2"]["fingers"] = 8

    after = row_of(input_stage.build(load(changed_sample(tmp_path, change))), "npair")
    measured = after.bbox([layers.DIFF]).width()
    print(f"n pair diffusion {before} nm at 4 + 4 fingers, {measured} nm at 8 + 8")
    assert before == diffusion_width(8 + 2, 1200)
    assert measured == diffusion_width(16 + 2, 1200)


def test_longer_replica_gets_a_row_of_its_own(tmp_path):
    def change(groups):
        groups["MRN1"]["l"] = 2.0
        groups["MRN1"]["role"] = "n_replica"

    part = input_stage.build(load(changed_sample(tmp_path, change)))
    rows = [row for group in part.groups for row in group.rows if row.match == "swn"]
    print([(row.groups, row.l) for row in rows])
    assert sorted((row.groups[0], row.l) for row in rows) == [("MRN1", 2000), ("SWN", 1200)]


def test_matched_set_of_two_widths_is_refused(tmp_path):
    def change(groups):
        groups["MRN1"]["w"] = 5.0

    path = changed_sample(tmp_path, change)
    print("MRN1 at 5 um beside SWN at 2.5 um")
    with pytest.raises(LayoutError, match="finger width"):
        input_stage.build(load(path))


@pytest.mark.parametrize("field", ["device", "fingers", "w", "l", "d", "b"])
def test_group_with_a_missing_field_is_refused(tmp_path, field):
    path = changed_sample(tmp_path, lambda groups: groups["N1"].pop(field))
    print(f"N1 without {field}")
    with pytest.raises(LayoutError):
        input_stage.build(load(path))


@pytest.mark.parametrize("device", ["nokit", "sky130_fd_pr__nfet_01v8"])
def test_group_with_an_unknown_device_is_refused(tmp_path, device):
    def change(groups):
        groups["SWP"]["device"] = device

    path = changed_sample(tmp_path, change)
    print(f"SWP as {device}")
    with pytest.raises(LayoutError, match="unknown device"):
        input_stage.build(load(path))


@pytest.mark.parametrize("change", ["short length", "zero fingers"])
def test_group_with_a_bad_size_is_refused(tmp_path, change):
    def edit(groups):
        if change == "short length":
            groups["N1"]["l"] = 0.495
        else:
            groups["N1"]["fingers"] = 0

    path = changed_sample(tmp_path, edit)
    print(change)
    with pytest.raises(LayoutError):
        input_stage.build(load(path))


@pytest.mark.parametrize("text", ["", "{", '{"cells": 3}'])
def test_garbled_or_missing_cells_file_is_refused(tmp_path, text):
    path = tmp_path / "cells.json"
    if text:
        path.write_text(text)
    print(f"cells file {text!r}")
    with pytest.raises(LayoutError):
        load(path)


def test_default_cells_path_follows_the_design():
    args = argparse.Namespace(root="/project", build="build", design="rropamp", cells=None)
    assert build.cells_path(args) == Path("/project/build/sizing/rropamp.json")


# Latch-up tap distance against hand geometry

def measured(shapes, check=False, **options):
    """Tap distances of a cell drawn from (layer, box) pairs, by latchup.distances or latchup.check."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(box)
    return (latchup.check if check else latchup.distances)(top, **options)


def diffusion(kind, box):
    implant = layers.NSDM if kind == "n" else layers.PSDM
    return [(layers.DIFF, box), (implant, box.enlarged(125, 125))]


def tap(kind, box):
    implant = layers.PSDM if kind == "p" else layers.NSDM
    return [(layers.TAP, box), (implant, box.enlarged(125, 125))]


def beside_a_tap(kind, distance, y=0):
    """A tap for diffusion of kind at x = 0 to 0.41 um, and diffusion whose right end is distance from it."""
    other = "p" if kind == "n" else "n"
    return tap(other, db.Box(0, y, 410, y + 1000)) + diffusion(kind, db.Box(1000, y, 410 + distance, y + 1000))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_tap_distance_just_past_the_limit_is_refused(kind):
    inside = measured(beside_a_tap(kind, 13995), check=True)
    print(f"{kind}-diffusion: 13.995 um measured {inside[kind]} nm")
    assert inside == {kind: 13995}
    with pytest.raises(LayoutError, match="latch-up"):
        measured(beside_a_tap(kind, 14005), check=True)


def test_tap_distance_takes_the_farthest_diffusion_in_either_order():
    near, far = beside_a_tap("n", 5000), beside_a_tap("n", 12000, y=3000)
    for shapes in (near + far, far + near):
        found = measured(shapes)
        print("two n-diffusions at 5 um and 12 um:", found)
        assert found == {"n": 12000}


def test_tap_distance_reports_the_kind_that_is_too_far():
    for n_distance, p_distance, refused in ((12000, 7000, "n"), (7000, 12000, "p")):
        shapes = beside_a_tap("n", n_distance) + beside_a_tap("p", p_distance, y=3000)
        found = measured(shapes)
        print(f"n at {n_distance} nm, p at {p_distance} nm:", found)
        assert found == {"n": n_distance, "p": p_distance}
        with pytest.raises(LayoutError, match=f"{refused}-diffusion"):
            measured(shapes, check=True, limit=10000)


def test_tap_distance_into_a_ring_with_a_hole():
    ring = guard_ring("p", db.Box(0, 0, 30000, 20000), "vss")
    shapes = [(layer, box) for layer, boxes in ring.shapes.items() for box in boxes]
    shapes += diffusion("n", db.Box(10000, 9000, 20000, 11000))
    found = measured(shapes)
    print("n-diffusion in the middle of a 30 um x 20 um ring:", found)
    assert found == {"n": 10000}


@pytest.mark.parametrize("case", ["no diffusion", "no tap of the other type", "no implant"])
def test_tap_distance_of_a_garbled_cell_is_refused(case):
    if case == "no diffusion":
        shapes = tap("p", db.Box(0, 0, 410, 1000))
    elif case == "no tap of the other type":
        shapes = tap("n", db.Box(0, 0, 410, 1000)) + diffusion("n", db.Box(1000, 0, 2000, 1000))
    else:
        shapes = tap("p", db.Box(0, 0, 410, 1000)) + [(layers.DIFF, db.Box(1000, 0, 2000, 1000))]
    print(case)
    with pytest.raises(LayoutError):
        measured(shapes)


# Latch-up tap distance of the generated cells

def design_sizes(groups):
    """The sample changed to the unit sizes of the rropamp design: wide bias units, long references."""
    for name in ("NB", "NT", "NP", "NR", "N3", "N4"):
        groups[name]["w"] = 10.0
    for name in ("PB", "PT", "PR", "P3", "P4"):
        groups[name]["w"] = 20.0
    counts = {"MRN2": 3, "SWN": 16, "MRN1": 4, "MRP2": 5, "P1": 6, "P2": 6, "SWP": 24, "MRP1": 6}
    for name, count in counts.items():
        groups[name]["fingers"] = count
    for name, match in (("SWN", "nswitch"), ("MRN1", "nswitch"), ("SWP", "pswitch"), ("MRP1", "preplica")):
        groups[name]["match"] = match
    groups["MRN2"].update(l=5.0, role="n_ref", match="nref")
    groups["MRP2"].update(l=5.0, role="p_ref", match="pref")


def doubled(groups):
    for group in groups.values():
        group["fingers"] *= 2


VARIANTS = {
    "sample": [],
    "sample, doubled fingers": [doubled],
    "design": [design_sizes],
    "design, doubled fingers": [design_sizes, doubled],
}


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_every_diffusion_is_within_14_um_of_a_tap(tmp_path, variant):
    def change(groups):
        for edit in VARIANTS[variant]:
            edit(groups)

    layout, top = drawn(draw_sample, "input_stage", arguments(changed_sample(tmp_path, change)))
    found = latchup.distances(top)
    box = top.dbbox()
    print(f"{variant}: {box.width():.2f} um x {box.height():.2f} um, farthest from a tap {found}")
    assert set(found) == {"n", "p"}
    assert max(found.values()) < 14000


def test_devices_cell_is_within_14_um_of_a_tap():
    layout, top = drawn(devices.generate, "devices")
    found = latchup.distances(top)
    print("devices: farthest from a tap", found)
    assert set(found) == {"n", "p"} and max(found.values()) < 14000


def test_finger_too_wide_for_the_tap_bars_is_refused(tmp_path):
    def change(groups):
        for name in ("NB", "NT", "NP", "NR", "N3", "N4"):
            groups[name]["w"] = 30.0

    args = arguments(changed_sample(tmp_path, change))
    args.root, args.cell = str(tmp_path), ["input_stage"]
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "rropamp").symlink_to(ROOT / "designs" / "rropamp")
    print("n bias units 30 um wide")
    with pytest.raises(LayoutError, match="latch-up"):
        build.command(args)
    assert not (tmp_path / "build/gds/input_stage.gds").exists()


# Elements that a floorplan must place

@pytest.mark.parametrize("extra", ["resistor", "capacitor", "instance"])
def test_a_sized_element_left_out_of_the_layout_is_refused(tmp_path, extra):
    table = sample_table()
    cell = table["cells"][0]
    if extra == "resistor":
        cell["resistors"] = [{"name": "RX", "device": "res_xhigh_po_1p41", "segments": 2, "l": 5.0,
                              "a": "ibias", "b": "n3g", "body": "vss"}]
    elif extra == "capacitor":
        cell["capacitors"] = [{"name": "CX", "device": "cap_mim_m3_1", "w": 5.0, "l": 5.0, "top": "n3g", "bottom": "vss"}]
    else:
        table["cells"].insert(0, {"name": "load", "ports": ["a", "b"], "generator": "test",
                                  "groups": [], "resistors": [{"name": "RL", "device": "res_xhigh_po_1p41",
                                                               "segments": 1, "l": 5.0, "a": "a", "b": "b",
                                                               "body": "b"}]})
        cell["instances"] = [{"name": "xload", "cell": "load", "nets": ["n3g", "vss"]}]
    path = write_table(tmp_path, table)
    print(f"the input stage with a {extra} that its floorplan does not place")
    args = argparse.Namespace(root=str(ROOT), build=str(tmp_path / "build"), design="rropamp", cells=str(path),
                              cell=["input_stage"])
    with pytest.raises(LayoutError, match=f"{'resistor bodies' if extra == 'resistor' else 'MIM top plates' if extra == 'capacitor' else 'no instance of load'}"):
        build.command(args)


def test_element_counts_of_the_devices_cell():
    layout, top = drawn(devices.generate, "devices")
    print("devices cell: resistor bodies and MIM plates")
    assert build.count(top, layers.POLYRES, layers.POLY) == 3
    assert build.count(top, layers.CAPM) == 1
