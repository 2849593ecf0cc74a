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
from lerailsizer.layout.primitives import LayoutError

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
    layout.write(str(path))
    return path


def resistor_at(length, x=0, device=UNIT):
    return poly_resistor(device, 1, length, "a", "b", "vss").moved(x, 0)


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


def pair_layout(tmp_path, first, second, devices=(UNIT, UNIT)):
    parts = [resistor_at(first, 0, devices[0]), resistor_at(second, 10000, devices[1])]
    return write_layout(tmp_path / "pair.gds", "pair", parts)


@pytest.mark.parametrize("schematic", ["two_lengths.spice", "two_lengths_reversed.spice"])
@pytest.mark.parametrize("drawn", [(5.0, 10.0), (10.0, 5.0)])
def test_two_lengths_pair_in_any_order(tmp_path, schematic, drawn):
    line = resistors.check("pair", pair_layout(tmp_path, *drawn), CASES / schematic)
    print(f"drawn {drawn} against {schematic}: {line}")
    assert "2 resistors match" in line


@pytest.mark.parametrize("schematic", ["two_lengths.spice", "two_lengths_reversed.spice"])
@pytest.mark.parametrize("drawn", [(5.0, 10.2), (10.2, 5.0), (4.9, 10.0), (10.0, 4.9)])
def test_two_lengths_mismatch_is_found_in_any_order(tmp_path, schematic, drawn):
    print(f"drawn {drawn} against {schematic}")
    with pytest.raises(LerailError, match="2.0% off"):
        resistors.check("pair", pair_layout(tmp_path, *drawn), CASES / schematic)


@pytest.mark.parametrize("schematic", ["two_widths.spice", "two_widths_reversed.spice"])
@pytest.mark.parametrize("order", [("res_xhigh_po_0p69", UNIT), (UNIT, "res_xhigh_po_0p69")])
def test_two_widths_pair_in_any_order(tmp_path, schematic, order):
    line = resistors.check("pair", pair_layout(tmp_path, 5.0, 5.0, order), CASES / schematic)
    print(f"drawn {order} against {schematic}: {line}")
    assert "2 resistors match" in line


@pytest.mark.parametrize("schematic", ["two_widths.spice", "two_widths_reversed.spice"])
@pytest.mark.parametrize("order", [("res_xhigh_po_0p69", UNIT), (UNIT, "res_xhigh_po_0p69")])
def test_two_widths_mismatch_is_found_in_any_order(tmp_path, schematic, order):
    lengths = [5.2 if device == UNIT else 5.0 for device in order]
    print(f"drawn {list(zip(order, lengths))} against {schematic}")
    with pytest.raises(LerailError, match="4.0% off"):
        resistors.check("pair", pair_layout(tmp_path, *lengths, order), CASES / schematic)
    print(f"two 1.41 um bodies against {schematic}")
    with pytest.raises(LerailError, match="0 bodies 0.69 um wide"):
        resistors.check("pair", pair_layout(tmp_path, 5.0, 5.0), CASES / schematic)


def test_count_mismatch_fails(tmp_path):
    path = write_layout(tmp_path / "one.gds", "one", [resistor_at(5.0), resistor_at(5.0, 10000)])
    print("two bodies against one line")
    with pytest.raises(LerailError, match="2 resistor bodies in the layout, 1 resistor lines"):
        resistors.check("one", path, CASES / "one.spice")


def test_settings_continuation_and_other_devices_are_read():
    found = resistors.lines(CASES / "settings.spice", "pair")
    print([(line.name, float(line.length)) for line in found])
    assert [(line.name, line.length) for line in found] == [("XR1", 5), ("XR2", 10)]


def test_calls_of_own_cells_are_followed(tmp_path):
    found = resistors.lines(CASES / "parent.spice", "parent", CASES)
    print(f"{len(found)} resistor lines through two calls of cell one")
    assert len(found) == 2
    with pytest.raises(LerailError, match="cannot follow"):
        resistors.lines(CASES / "parent.spice", "parent")
    with pytest.raises(LerailError, match="missing"):
        resistors.lines(CASES / "parent.spice", "parent", tmp_path)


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
