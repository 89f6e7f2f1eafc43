# Cascode mirror parameter set, netlist and layout script
import re
from dataclasses import replace

import pytest

from penvane.cells import CASCODE_MIRROR
from penvane.kit import KitError
from penvane.primitives.base import ParameterError


def instances(netlist):
    """Instance lines by name, as drain, gate, source, body, model, W and L."""
    found = {}
    for line in netlist.splitlines():
        if line.startswith("x"):
            name, drain, gate, source, body, model, width, length = line.split()
            found[name[1:]] = (drain, gate, source, body, model, width.removeprefix("w="),
                               length.removeprefix("l="))
    return found


def labelled_ports(script):
    return re.findall(r"^label (\S+) .*\nport make (\d+)\nport use (\S+)$", script, re.M)


def named(devices, pattern):
    matches = [name for name in devices if re.fullmatch(pattern, name)]
    return sorted(matches, key=lambda name: (len(name), name))


@pytest.mark.parametrize("changes", [
    {"unit_width": 0.419},
    {"unit_length": 0.149},
    {"unit_length": 20.21},
    {"cascode_width": 0.419},
    {"cascode_length": 0.499},
    {"cascode_length": 0.909},
    {"replica_length": 0.499},
    {"replica_length": 0.909},
    {"bias_width": 0.419},
    {"bias_length": 0.149},
])
def test_size_past_bins_refused(changes):
    with pytest.raises(KitError, match="no model bin"):
        replace(CASCODE_MIRROR, **changes)


@pytest.mark.parametrize("changes, message", [
    ({"unit_device": "pfet_01v8"}, "units are drawn with"),
    ({"unit_device": "nfet_03v3_nvt"}, "units are drawn with"),
    ({"cascode_device": "nfet_01v8_lvt"}, "native"),
    ({"cascode_device": "nfet_01v8"}, "native"),
    ({"bias_device": "pfet_01v8_lvt"}, "bias mirror"),
    ({"bias_device": "nfet_01v8"}, "bias mirror"),
    ({"references": 0}, "references"),
    ({"references": 3}, "references"),
    ({"references": 10}, "references"),
    ({"ratio": 0}, "ratio"),
    ({"ratio": 33}, "ratio"),
    ({"replicas": 0}, "replicas"),
    ({"replicas": 7}, "replicas"),
    ({"dummies": -1}, "dummies"),
    ({"dummies": 5}, "dummies"),
    ({"name": "Mirror"}, "cell name"),
])
def test_bad_parameters_refused(changes, message):
    with pytest.raises(ParameterError, match=message):
        replace(CASCODE_MIRROR, **changes)


def test_kit_not_on_machine_refused():
    with pytest.raises(KitError, match="nokit"):
        replace(CASCODE_MIRROR, kit="nokit")


EDGES = [
    {"references": 2},
    {"references": 6},
    {"references": 8},
    {"ratio": 1},
    {"ratio": 8},
    {"replicas": 1},
    {"replicas": 6},
    {"dummies": 0},
    {"dummies": 4},
    {"unit_device": "nfet_01v8"},
    {"unit_width": 0.42},
    {"unit_length": 0.15},
    {"cascode_width": 0.42},
    {"cascode_length": 0.5},
    {"cascode_length": 0.9},
    {"replica_length": 0.5},
    {"replica_length": 0.9},
    {"bias_width": 0.42},
    {"bias_length": 0.15},
]

# Edges inside the kit's bins that the drawing code cannot place yet, so the set is refused
UNDRAWABLE = {
    "unit_length=0.15": "with short units the bias mirror sits over the replica stack, so the metal1 feed "
                        "from p2 to vcas crosses the stack's links",
    "bias_length=0.15": "with a short bias mirror the metal1 feed from p2 to vcas crosses the ground of the "
                        "replica stack",
}


def edge_id(changes):
    return ",".join(f"{key}={value}" for key, value in changes.items())


@pytest.mark.parametrize("changes", [
    pytest.param(changes, marks=pytest.mark.xfail(strict=True, raises=ParameterError,
                                                  reason=UNDRAWABLE[edge_id(changes)]))
    if edge_id(changes) in UNDRAWABLE else changes for changes in EDGES], ids=edge_id)
def test_edges_accepted(changes):
    replace(CASCODE_MIRROR, **changes)


@pytest.mark.parametrize("changes", [{"cascode_length": 0.908}, {"replica_length": 0.907},
                                     {"unit_width": 1.501}, {"bias_length": 2.0025}])
def test_sizes_off_the_grid_refused(changes):
    with pytest.raises(ParameterError, match="off the 10 nm grid"):
        replace(CASCODE_MIRROR, **changes)


@pytest.mark.parametrize("changes", [
    pytest.param(changes, marks=pytest.mark.xfail(strict=True, raises=ParameterError,
                                                  reason=UNDRAWABLE[edge_id(changes)]))
    if edge_id(changes) in UNDRAWABLE else changes for changes in EDGES], ids=edge_id)
def test_edges_drawn(changes):
    mirror = replace(CASCODE_MIRROR, **changes)
    drawing = mirror.drawing
    print(f"{edge_id(changes)}: {len(drawing.devices)} devices drawn")
    assert len(drawing.devices) == len(instances(mirror.spice()))


VARIANTS = [{}, {"ratio": 2}, {"references": 2}, {"references": 8, "ratio": 3, "replicas": 6},
            {"references": 2, "ratio": 2, "replicas": 1, "dummies": 2}]


@pytest.mark.parametrize("changes", VARIANTS, ids=lambda changes: edge_id(changes) or "default")
def test_netlist_wires_the_mirror(changes):
    mirror = replace(CASCODE_MIRROR, **changes)
    netlist = mirror.spice()
    devices = instances(netlist)
    references = named(devices, r"r\d+")
    outputs = named(devices, r"u\d*")
    cascodes = named(devices, r"c(r|u)\d*")
    replicas = named(devices, r"n\d+")
    print(f"{edge_id(changes) or 'default'}: references {references}, outputs {outputs}, "
          f"cascodes {cascodes}, replicas {replicas}")

    # Check every unit is its own instance
    assert not re.search(r"\bm\s*=", netlist)
    lines = [line for line in netlist.splitlines() if line.startswith("x")]
    assert len(lines) == len(devices)
    units = [name for name, device in devices.items() if device[4] == f"sky130_fd_pr__{mirror.unit_device}"]
    assert len(units) == mirror.references + mirror.ratio + 1 + 2 * mirror.dummies
    assert len(references) == mirror.references and len(outputs) == mirror.ratio
    assert len(cascodes) == mirror.references + mirror.ratio and len(replicas) == mirror.replicas

    # Check the low-voltage cascode connection of the references
    for name in references:
        drain, gate, source = devices[name][:3]
        assert (gate, source) == ("iref", "vss")
        assert devices[f"c{name}"][:3] == ("iref", "vcas", drain)

    # Check the output units share one drain node under their cascodes, one cascode each
    output_drains = {devices[name][0] for name in outputs}
    assert output_drains == {"du"}
    users = sorted(other for other, device in devices.items() if "du" in device[:3])
    assert users == sorted(outputs + [f"c{name}" for name in outputs])
    for name in outputs:
        assert devices[name][1:3] == ("iref", "vss")
        assert devices[f"c{name}"][:3] == ("out", "vcas", "du")

    # Check the cascode gates and the replica stack
    for name in cascodes + replicas:
        assert devices[name][1] == "vcas"
        assert devices[name][4] == "sky130_fd_pr__nfet_03v3_nvt"
    assert devices[replicas[0]][0] == "vcas"
    assert devices[replicas[-1]][2] == "vss"
    for upper, lower in zip(replicas, replicas[1:]):
        link = devices[upper][2]
        assert link == devices[lower][0] and link not in ("vcas", "vss")
        assert [name for name, device in devices.items() if link in device[:3]] == [upper, lower]
    assert {devices[name][6] for name in replicas} == {f"{mirror.replica_length:g}"}

    # Check the bias mirror feeds the stack
    assert devices["ubias"][:3] == ("pbias", "iref", "vss")
    assert devices["p1"][:3] == ("pbias", "pbias", "vdda")
    assert devices["p2"][:3] == ("vcas", "pbias", "vdda")


def test_ratio_two_has_two_output_cascodes():
    devices = instances(replace(CASCODE_MIRROR, ratio=2).spice())
    assert named(devices, r"u\d*") == ["u1", "u2"]
    assert named(devices, r"cu\d*") == ["cu1", "cu2"]
    assert devices["cu1"][0] == devices["cu2"][0] == "out"
    assert devices["cu1"][2] == devices["u1"][0] == devices["cu2"][2] == devices["u2"][0] == "du"


@pytest.mark.parametrize("changes", [{"ratio": 2}, {"references": 2}], ids=edge_id)
def test_variant_draws_and_renders(changes):
    mirror = replace(CASCODE_MIRROR, **changes)
    drawing = mirror.drawing
    script = mirror.tcl()
    placed = re.findall(r"^magic::gencell sky130::\S+ (\S+) ", script, re.M)
    print(f"{edge_id(changes)}: {len(placed)} devices in the script")
    assert sorted(placed) == sorted(device.name for device in drawing.devices)
    assert script.rstrip().endswith("quit -noprompt")


@pytest.mark.parametrize("changes", VARIANTS, ids=lambda changes: edge_id(changes) or "default")
def test_labelled_ports_are_the_ports(changes):
    mirror = replace(CASCODE_MIRROR, **changes)
    labels = labelled_ports(mirror.tcl())
    print(f"{edge_id(changes) or 'default'}: labels {labels}")
    assert sorted(port for port, _, _ in labels) == sorted(mirror.ports)
    uses = {"vdda": "power", "vss": "ground"}
    for port, index, use in labels:
        assert int(index) == mirror.ports.index(port) + 1
        assert use == uses.get(port, "signal")
