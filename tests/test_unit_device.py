# Unit device parameter set, netlist and layout script
import re
from dataclasses import replace

import pytest

from penvane.cells import CELLS, UNIT_ROW, UNIT_ROW_F2
from penvane.cells.sizes import UNIT_LENGTH, UNIT_WIDTH
from penvane.kit import KitError
from penvane.primitives.base import ParameterError
from penvane.primitives.unit_device import UnitDevice


def subckt_ports(netlist):
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", netlist, re.M)
    return match.group(1), match.group(2).split()


def instances(netlist):
    return [line for line in netlist.splitlines() if line.startswith("x")]


def test_unit_row_is_the_sized_unit():
    assert UNIT_ROW.device == "nfet_01v8_lvt"
    assert (UNIT_ROW.width, UNIT_ROW.length) == (UNIT_WIDTH, UNIT_LENGTH)
    assert UNIT_ROW.count == 4 and UNIT_ROW.dummies >= 1


@pytest.mark.parametrize("changes", [
    {"length": 0.149},
    {"length": 20.21},
    {"width": 0.419},
    {"width": 1010.01},
])
def test_size_past_bins_refused(changes):
    with pytest.raises(KitError, match="no model bin"):
        replace(UNIT_ROW, **changes)


@pytest.mark.parametrize("changes", [
    {"length": 0.15},
    {"length": 20.2},
    {"width": 0.42},
])
def test_size_at_bin_edges_accepted(changes):
    replace(UNIT_ROW, **changes)


@pytest.mark.parametrize("changes, message", [
    ({"count": 0}, "count"),
    ({"count": 65}, "count"),
    ({"dummies": -1}, "dummies"),
    ({"dummies": 5}, "dummies"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 17}, "fingers"),
    ({"device": "pfet_01v8"}, "drawn with"),
    ({"name": "Unit-Row"}, "cell name"),
])
def test_bad_parameters_refused(changes, message):
    with pytest.raises(ParameterError, match=message):
        replace(UNIT_ROW, **changes)


def test_kit_not_on_machine_refused():
    with pytest.raises(KitError, match="nokit"):
        replace(UNIT_ROW, kit="nokit")


@pytest.mark.parametrize("fingers", [1, 3])
def test_finger_stripes_alternate(fingers):
    cell = replace(UNIT_ROW, fingers=fingers, length=1.0)
    sources, drains = cell.stripes(0.0)
    print(f"{fingers} fingers: sources at {sources}, drains at {drains}")
    assert len(sources) + len(drains) == fingers + 1
    assert len(drains) == (fingers + 1) // 2
    assert sources[0] < drains[0]


def test_every_unit_is_its_own_instance():
    netlist = UnitDevice(name="source32", count=32, dummies=0).spice()
    lines = instances(netlist)
    print(f"{len(lines)} instances for 32 units")
    assert len(lines) == 32
    assert not any(re.search(r"\bm\s*=", line) for line in lines)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_netlist_and_layout_script_agree(name):
    cell = CELLS[name]
    netlist = cell.spice()
    script = cell.tcl()

    subckt, ports = subckt_ports(netlist)
    assert subckt == name
    assert tuple(ports) == cell.ports

    # Compare port labels and their order
    labels = re.findall(r"^label (\S+) .*\n(?:port make (\d+))", script, re.M)
    assert [(port, int(index)) for port, index in labels] == [
        (port, cell.ports.index(port) + 1) for port, _ in labels]
    assert sorted(port for port, _ in labels) == sorted(cell.ports)

    # Compare devices, names and sizes
    placed = re.findall(r"magic::gencell sky130::(\S+) (\S+) w (\S+) l (\S+) nf (\d+)", script)
    fingers = sorted((model, f"{device}_f{finger}" if int(nf) > 1 else device, w, l)
                     for model, device, w, l, nf in placed for finger in range(1, int(nf) + 1))
    listed = [re.match(r"x(\S+) \S+ \S+ \S+ \S+ (\S+) w=(\S+) l=(\S+)$", line).groups()
              for line in instances(netlist)]
    print(f"{name}: {len(placed)} devices placed with {len(fingers)} fingers, {len(listed)} in the netlist")
    assert fingers == sorted((model, device, w, l) for device, model, w, l in listed)


def test_dummies_are_off_and_at_both_ends():
    order = [name for name, _, _ in UNIT_ROW.devices()]
    assert order[0].startswith("dummy_l") and order[-1].startswith("dummy_r")
    for device in UNIT_ROW.transistors():
        if device.name.startswith("dummy"):
            assert (device.drain, device.gate, device.source) == ("vss", "vss", "vss")


def test_placement_pitch_is_uniform():
    positions = [x for _, _, x in UNIT_ROW.devices()]
    steps = {round(b - a, 3) for a, b in zip(positions, positions[1:])}
    assert len(steps) == 1
    assert steps.pop() > UNIT_ROW.device_width


def test_fingers_keep_the_unit_area():
    area = sum(t.width * t.length for t in UNIT_ROW_F2.transistors() if t.gate == "g")
    assert area == pytest.approx(sum(t.width * t.length for t in UNIT_ROW.transistors() if t.gate == "g"))
