# Current cell parameter set, netlist and layout script
import re
from dataclasses import replace

import pytest

from penvane.cells import CASCODE_MIRROR, CURRENT_CELL, SWITCH_PAIR
from penvane.kit import KitError
from penvane.primitives.base import ParameterError


def instances(netlist):
    """Instance lines by name, as drain, gate, source, body and model."""
    found = {}
    for line in netlist.splitlines():
        if line.startswith("x"):
            name, drain, gate, source, body, model = line.split()[:6]
            found[name[1:]] = (drain, gate, source, body, model)
    return found


def labelled_ports(script):
    return re.findall(r"^label (\S+) .*\nport make (\d+)\nport use (\S+)$", script, re.M)


def test_kit_not_on_machine_refused():
    with pytest.raises(KitError, match="nokit"):
        replace(CURRENT_CELL, kit="nokit")


@pytest.mark.parametrize("part", ["mirror", "pair"])
def test_parts_of_another_kit_refused(part):
    # Force the field because only one kit is installed, so a part of another kit cannot be built
    other = replace(getattr(CURRENT_CELL, part))
    object.__setattr__(other, "kit", "nokit")
    with pytest.raises(ParameterError, match="one kit"):
        replace(CURRENT_CELL, **{part: other})


def test_bad_name_refused():
    with pytest.raises(ParameterError, match="cell name"):
        replace(CURRENT_CELL, name="Current Cell")


def test_netlist_wires_the_cell():
    netlist = CURRENT_CELL.spice()
    devices = instances(netlist)
    mirror = instances(CASCODE_MIRROR.spice())
    pair = instances(SWITCH_PAIR.spice())
    print(f"{len(devices)} devices: {len(mirror)} from the mirror and {len(pair)} from the pair")

    # Check every unit is its own instance
    assert not re.search(r"\bm\s*=", netlist)
    lines = [line for line in netlist.splitlines() if line.startswith("x")]
    assert len(lines) == len(devices) == len(mirror) + len(pair)
    assert {f"sw_{name}" for name in pair} | set(mirror) == set(devices)

    # Check the output cascode drives both switch sources
    assert devices["cu"][:3] == ("cs", "vcas", devices["u"][0])
    assert devices["sw_sp"][:3] == ("outp", "gp", "cs")
    assert devices["sw_sn"][:3] == ("outn", "gn", "cs")
    on_source = sorted(name for name, device in devices.items() if "cs" in device[:3] and "pad" not in name)
    assert on_source == ["cu", "sw_sn", "sw_sp"]
    assert all(device[0] == device[2] == "cs" for name, device in devices.items() if "pad" in name)
    assert not any("out" in device[:4] for device in devices.values())

    # Check the mirror keeps its own wiring
    for name, device in mirror.items():
        if name != "cu":
            assert devices[name] == device
    assert devices["u"][1] == "iref" and devices["cu"][1] == "vcas"
    for name, device in pair.items():
        assert devices[f"sw_{name}"] == device


def test_labelled_ports_are_the_ports():
    labels = labelled_ports(CURRENT_CELL.tcl())
    print(f"labels {labels}")
    assert sorted(port for port, _, _ in labels) == sorted(CURRENT_CELL.ports)
    uses = {"vdda": "power", "vss": "ground"}
    for port, index, use in labels:
        assert int(index) == CURRENT_CELL.ports.index(port) + 1
        assert use == uses.get(port, "signal")


VARIANTS = [
    ("mirror", {"references": 2}),
    ("mirror", {"replicas": 1}),
    ("pair", {"dummies": 2}),
    ("pair", {"width": 1.0}),
    ("mirror", {"ratio": 2}),
    ("pair", {"dummies": 0}),
]


def variant_id(value):
    if isinstance(value, dict):
        return ",".join(f"{key}={number}" for key, number in value.items())
    return value


@pytest.mark.parametrize("part, changes", VARIANTS, ids=variant_id)
def test_variant_draws_and_renders(part, changes):
    cell = replace(CURRENT_CELL, **{part: replace(getattr(CURRENT_CELL, part), **changes)})
    drawing = cell.drawing
    print(f"{part} {changes}: {len(drawing.devices)} devices drawn")
    labels = labelled_ports(cell.tcl())
    assert sorted(port for port, _, _ in labels) == sorted(cell.ports)

    # Check every output cascode still drives the switches
    devices = instances(cell.spice())
    cascodes = [name for name in devices if re.fullmatch(r"cu\d*", name)]
    assert len(cascodes) == cell.mirror.ratio
    assert all(devices[name][0] == "cs" for name in cascodes)
    assert devices["sw_sp"][2] == devices["sw_sn"][2] == "cs"
