# Layout geometry and net checks
import shutil
import subprocess

import pytest

from penvane.cells import CELLS
from penvane.kit import Kit
from penvane.primitives.base import ParameterError, number
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import Device, Drawing, box, via1

DONE = "probe: layout written"

# Magic types that hold metal1, contacts included
METAL1_TYPES = ("metal1", "viali", "via1")

# Marker painted in the probe cell to find the file units (um)
MARKER = (-3.0, -3.0, -2.0, -2.0)

EXTRA_SIZES = [("pfet_01v8", 2.0, 0.5), ("nfet_03v3_nvt", 0.42, 0.9), ("nfet_01v8_lvt", 1.0, 0.15)]

# Placement of the probe devices (um)
PROBE_PITCH = 12.0
PROBE_OFFSET = 0.125


def drawn_sizes():
    sizes = {(device.model, device.width, device.length)
             for cell in CELLS.values() if isinstance(cell, DrawnPrimitive)
             for device in cell.drawing.devices}
    sizes = sorted(sizes)
    return sizes + [size for size in EXTRA_SIZES if size not in sizes]


SIZES = drawn_sizes()


def probe_devices():
    """One device per size, each at its own x and at one of three heights."""
    return [Device(f"probe{index}", model, width, length,
                   round(index * PROBE_PITCH + PROBE_OFFSET, 3), round(0.5 + 0.25 * (index % 3), 3),
                   "d", "g", "s", "b")
            for index, (model, width, length) in enumerate(SIZES)]


def probe_script(devices):
    lines = ["drc off", "snap internal", "load probe -silent", "select top cell", "erase *"]
    for device in devices:
        lines += [f"box {number(device.x)}um {number(device.y)}um {number(device.x)}um {number(device.y)}um",
                  f"magic::gencell sky130::{device.kit_model} {device.name} w {number(device.width)} "
                  f"l {number(device.length)} nf 1 guard 0 topc 1 botc 0 full_metal 1"]
    left, bottom, right, top = MARKER
    lines += [f"box {number(left)}um {number(bottom)}um {number(right)}um {number(top)}um", "paint metal3",
              "select top cell", "writeall force", f'puts "{DONE}"', "quit -noprompt"]
    return "\n".join(lines) + "\n"


def read_mag(path):
    """Header, rectangles by type and cell uses of one .mag file."""
    cell = {"magscale": None, "tech": None, "rects": {}, "uses": {}}
    layer = None
    use = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "<<":
            layer = words[1]
            use = None
        elif words[0] == "magscale":
            cell["magscale"] = tuple(int(word) for word in words[1:3])
        elif words[0] == "tech":
            cell["tech"] = words[1]
        elif words[0] == "use":
            layer = None
            use = {"cell": words[1]}
            cell["uses"][words[2]] = use
        elif words[0] == "transform" and use is not None:
            use["transform"] = tuple(int(word) for word in words[1:7])
        elif words[0] == "box" and use is not None:
            use["box"] = tuple(int(word) for word in words[1:5])
        elif words[0] == "rect" and layer is not None:
            cell["rects"].setdefault(layer, []).append(tuple(int(word) for word in words[1:5]))
    return cell


def transformed(rect, transform):
    a, b, c, d, e, f = transform
    xs = [a * x + b * y + c for x, y in ((rect[0], rect[1]), (rect[2], rect[3]))]
    ys = [d * x + e * y + f for x, y in ((rect[0], rect[1]), (rect[2], rect[3]))]
    return min(xs), min(ys), max(xs), max(ys)


def pieces(rects):
    """Connected pieces of the union of rectangles, as bounding box and whether the box is full."""
    xs = sorted({x for rect in rects for x in (rect[0], rect[2])})
    ys = sorted({y for rect in rects for y in (rect[1], rect[3])})
    filled = set()
    for left, bottom, right, top in rects:
        for column in range(xs.index(left), xs.index(right)):
            for row in range(ys.index(bottom), ys.index(top)):
                filled.add((column, row))

    # Flood fill over cells that share an edge
    found = []
    while filled:
        seed = filled.pop()
        piece = {seed}
        stack = [seed]
        while stack:
            column, row = stack.pop()
            for neighbour in ((column + 1, row), (column - 1, row), (column, row + 1), (column, row - 1)):
                if neighbour in filled:
                    filled.remove(neighbour)
                    piece.add(neighbour)
                    stack.append(neighbour)
        left = xs[min(column for column, _ in piece)]
        right = xs[max(column for column, _ in piece) + 1]
        bottom = ys[min(row for _, row in piece)]
        top = ys[max(row for _, row in piece) + 1]
        area = sum((xs[column + 1] - xs[column]) * (ys[row + 1] - ys[row]) for column, row in piece)
        found.append(((left, bottom, right, top), area == (right - left) * (top - bottom)))
    return sorted(found)


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """Run Magic's generator once for every probe device and read back what it wrote."""
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH")
    # Run in a fresh folder, because Magic loads a stale probe.mag with empty subcells
    folder = tmp_path_factory.mktemp("generator")
    devices = probe_devices()
    script = folder / "probe.tcl"
    script.write_text(probe_script(devices))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(Kit().magicrc), str(script)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300,
                            stdin=subprocess.DEVNULL)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or DONE not in result.stdout:
        pytest.fail(f"magic did not finish the probe cell; see {folder / 'magic.log'}")
    print(f"generator run in {folder}")

    top = read_mag(folder / "probe.mag")
    cells = {use["cell"]: read_mag(folder / f"{use['cell']}.mag") for use in top["uses"].values()}
    return {"top": top, "cells": cells, "devices": {device.name: device for device in devices}}


def units_per_um(generated):
    marker = generated["top"]["rects"]["metal3"][0]
    return (marker[2] - marker[0]) / (MARKER[2] - MARKER[0])


def test_generator_file_units(generated):
    top = generated["top"]
    scale = units_per_um(generated)
    print(f"probe cell: tech {top['tech']}, magscale {top['magscale']}, {scale:g} units per um")

    # Expect 5 nm units, from sky130A's 10 nm lambda at magscale 1 2
    assert top["tech"] == "sky130A"
    assert top["magscale"] == (1, 2)
    assert scale == 200
    assert generated["top"]["rects"]["metal3"] == [tuple(round(value * scale) for value in MARKER)]
    for name, cell in generated["cells"].items():
        assert (cell["tech"], cell["magscale"]) == ("sky130A", (1, 2)), name


def size_id(size):
    model, width, length = size
    return f"{model}-{number(width)}x{number(length)}"


@pytest.mark.parametrize("size", SIZES, ids=size_id)
def test_device_metal_matches_generator(generated, size):
    index = SIZES.index(size)
    device = generated["devices"][f"probe{index}"]
    use = generated["top"]["uses"][device.name]
    cell = generated["cells"][use["cell"]]
    scale = units_per_um(generated)

    # Move the generated metal1 to where the instance sits
    rects = [transformed(rect, use["transform"])
             for layer in METAL1_TYPES for rect in cell["rects"].get(layer, [])]
    drawn = pieces(rects)
    assert all(full for _, full in drawn), f"{device.name}: metal1 piece that is not a rectangle: {drawn}"
    found = sorted(tuple(round(value / scale, 3) for value in rect) for rect, _ in drawn)
    expected = sorted((shape.left, shape.bottom, shape.right, shape.top) for shape in device.shapes())

    # Compare the cell width without implants
    outline = transformed(use["box"], use["transform"])
    width = (outline[2] - outline[0]) / scale
    print(f"{size_id(size)} at {device.x}, {device.y}: {len(found)} metal1 boxes, "
          f"cell {width:g} um wide, model {device.extent[0]:g} um")

    assert len(found) == len(expected) == 3, f"{device.name}: generator drew {found}"
    for got, model in zip(found, expected):
        assert got == pytest.approx(model, abs=0.001), f"{device.name}: generator {found}, model {expected}"
    assert width == pytest.approx(device.extent[0], abs=0.001)
    assert (outline[0] / scale, outline[1] / scale) == pytest.approx((device.x, device.y), abs=0.001)


def drawing_of(*shapes):
    drawing = Drawing()
    drawing.group("Shapes under test", shapes)
    return drawing


@pytest.mark.parametrize("second", [
    box("m1", 0.9, 0.0, 2.0, 0.5, "b"),
    box("m1", 1.0, 0.0, 2.0, 0.5, "b"),
    box("m1", 1.13, 0.0, 2.0, 0.5, "b"),
    box("m1", 0.0, 0.63, 1.0, 1.0, "b"),
], ids=["overlap", "touch", "side_0.13", "above_0.13"])
def test_nets_too_close_refused(second):
    drawing = drawing_of(box("m1", 0.0, 0.0, 1.0, 0.5, "a"), second)
    with pytest.raises(ParameterError, match="clash"):
        drawing.check_nets()


@pytest.mark.parametrize("shapes", [
    [box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("m1", 1.14, 0.0, 2.0, 0.5, "b")],
    [box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("m1", 0.0, 0.64, 1.0, 1.0, "b")],
    [box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("m1", 0.5, 0.0, 2.0, 0.5, "a")],
    [box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("m2", 0.0, 0.0, 1.0, 0.5, "b")],
    [box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("psd", 0.0, 0.0, 1.0, 0.5, "b")],
], ids=["side_0.14", "above_0.14", "same_net", "m1_under_m2", "psd_over_m1"])
def test_nets_apart_accepted(shapes):
    drawing_of(*shapes).check_nets()


def test_via_counts_on_both_metals():
    under = drawing_of(via1(0.5, 0.25, "a"), box("m1", 0.0, 0.0, 1.0, 0.5, "b"))
    over = drawing_of(via1(0.5, 0.25, "a"), box("m2", 0.0, 0.0, 1.0, 0.5, "b"))
    for drawing in (under, over):
        with pytest.raises(ParameterError, match="clash"):
            drawing.check_nets()


def test_device_metal_is_checked():
    device = Device("probe", "nfet_01v8_lvt", 1.0, 0.5, 0.0, 0.0, "d", "g", "s", "b")
    stripe = device.terminal("drain")
    drawing = drawing_of(box("m1", stripe.right + 0.1, stripe.bottom, stripe.right + 1.0, stripe.top, "x"))
    drawing.place(device)
    with pytest.raises(ParameterError, match="clash"):
        drawing.check_nets()


def test_broken_net_refused():
    drawing = drawing_of(box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("m1", 2.0, 0.0, 3.0, 0.5, "a"))
    with pytest.raises(ParameterError, match="a is in more than one piece"):
        drawing.check_islands()


def test_net_joined_through_vias_accepted():
    drawing = drawing_of(box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("m1", 2.0, 0.0, 3.0, 0.5, "a"),
                         via1(0.5, 0.25, "a"), via1(2.5, 0.25, "a"), box("m2", 0.3, 0.05, 2.7, 0.45, "a"))
    drawing.check_islands()


def test_net_joined_without_one_via_refused():
    drawing = drawing_of(box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("m1", 2.0, 0.0, 3.0, 0.5, "a"),
                         via1(0.5, 0.25, "a"), box("m2", 0.3, 0.05, 2.7, 0.45, "a"))
    with pytest.raises(ParameterError, match="more than one piece"):
        drawing.check_islands()


def test_touching_boxes_are_one_piece():
    drawing_of(box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("m1", 1.0, 0.0, 2.0, 0.5, "a")).check_islands()


def test_corner_contact_is_two_pieces():
    drawing = drawing_of(box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("m1", 1.0, 0.5, 2.0, 1.0, "a"))
    with pytest.raises(ParameterError, match="more than one piece"):
        drawing.check_islands()


def test_non_metal_layers_ignored_by_island_check():
    drawing = drawing_of(box("m1", 0.0, 0.0, 1.0, 0.5, "a"), box("psd", 5.0, 0.0, 6.0, 0.5, "a"),
                         box("nwell", 8.0, 0.0, 9.0, 0.5, "a"))
    drawing.check_islands()


def test_merge_moves_renames_and_returns_ports():
    child = Drawing()
    child.place(Device("sw", "nfet_01v8_lvt", 0.42, 0.15, 1.0, 2.0, "out", "in", "tail", "vss"))
    child.group("Wire the switch", [box("m1", 0.0, 0.0, 1.0, 1.0, "out"),
                                    box("m2", 0.0, 0.0, 1.0, 1.0, "keep")])
    child.label("out", "metal1", box("m1", 0.0, 0.0, 1.0, 1.0, "out"), 1)
    child.wells.append(box("nwell", 0.0, 0.0, 1.0, 1.0))
    parent = Drawing()
    parent.place(Device("own", "nfet_01v8_lvt", 0.42, 0.15, 0.0, 0.0, "a", "b", "c", "vss"))

    ports = parent.merge(child, 10.0, -1.0, nets={"out": "cs", "tail": "vss"}, prefix="p_")
    print(f"merged: {[device.name for device in parent.devices]}, ports {ports}")

    assert [device.name for device in parent.devices] == ["own", "p_sw"]
    moved = parent.devices[1]
    assert (moved.x, moved.y) == (11.0, 1.0)
    assert (moved.drain, moved.gate, moved.source, moved.body) == ("cs", "in", "vss", "vss")
    assert parent.groups == [("Wire the switch", [box("m1", 10.0, -1.0, 11.0, 0.0, "cs"),
                                                  box("m2", 10.0, -1.0, 11.0, 0.0, "keep")])]
    assert parent.wells == [box("nwell", 10.0, -1.0, 11.0, 0.0)]
    assert ports == {"out": box("m1", 10.0, -1.0, 11.0, 0.0, "cs")}
    assert parent.labels == []

    # Leave the child as it was
    assert (child.devices[0].name, child.devices[0].x, child.devices[0].drain) == ("sw", 1.0, "out")


def test_terminals_follow_flip():
    plain = Device("probe", "nfet_01v8_lvt", 1.0, 0.5, 0.0, 0.0, "d", "g", "s", "b")
    flipped = Device("probe", "nfet_01v8_lvt", 1.0, 0.5, 0.0, 0.0, "d", "g", "s", "b", flip=True)

    assert plain.terminal("drain") == plain.stripe("right")
    assert plain.terminal("source") == plain.stripe("left")
    assert flipped.terminal("drain") == flipped.stripe("left")
    assert flipped.terminal("source") == flipped.stripe("right")
    for device in (plain, flipped):
        assert device.terminal("drain").net == "d"
        assert device.terminal("source").net == "s"
        assert device.gate_bar.net == "g"
    assert plain.terminal("drain").left > plain.terminal("source").left
    assert flipped.terminal("drain").left < flipped.terminal("source").left


@pytest.mark.parametrize("name", ["gate", "body", "Drain"])
def test_unknown_terminal_refused(name):
    device = Device("probe", "nfet_01v8_lvt", 1.0, 0.5, 0.0, 0.0, "d", "g", "s", "b")
    with pytest.raises(ParameterError, match="no terminal"):
        device.terminal(name)


@pytest.mark.parametrize("gap, refused", [(0.29, True), (0.3, False), (0.0, True)])
def test_devices_closer_than_the_spacing_refused(gap, refused):
    drawing = Drawing()
    first = drawing.place(Device("a", "nfet_01v8_lvt", 0.42, 0.15, 0.0, 0.0, "d", "g", "s", "b"))
    drawing.place(Device("b", "nfet_01v8_lvt", 0.42, 0.15, first.extent[0] + gap, 0.0, "d", "g", "s", "b"))
    print(f"{gap} um apart: {'refused' if refused else 'accepted'}")
    if refused:
        with pytest.raises(ParameterError, match="apart"):
            drawing.check_devices()
    else:
        drawing.check_devices()
