# Switch pair parameter set, netlist and layout script
import re
from dataclasses import replace

import pytest

from penvane.cells import SWITCH_PAIR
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


@pytest.mark.parametrize("changes", [
    {"width": 0.419},
    {"length": 0.149},
    {"length": 20.21},
    {"device": "nfet_01v8", "width": 0.419},
])
def test_size_past_bins_refused(changes):
    with pytest.raises(KitError, match="no model bin"):
        replace(SWITCH_PAIR, **changes)


@pytest.mark.parametrize("changes, message", [
    ({"device": "pfet_01v8"}, "drawn with"),
    ({"device": "nfet_03v3_nvt"}, "drawn with"),
    ({"dummies": -1}, "dummies"),
    ({"dummies": 3}, "dummies"),
    ({"name": "Switch-Pair"}, "cell name"),
])
def test_bad_parameters_refused(changes, message):
    with pytest.raises(ParameterError, match=message):
        replace(SWITCH_PAIR, **changes)


def test_kit_not_on_machine_refused():
    with pytest.raises(KitError, match="nokit"):
        replace(SWITCH_PAIR, kit="nokit")


@pytest.mark.parametrize("changes", [
    {"width": 0.42, "length": 0.15},
    {"length": 20.2},
    {"device": "nfet_01v8"},
    {"dummies": 0},
    {"dummies": 2},
])
def test_edges_accepted_and_drawn(changes):
    pair = replace(SWITCH_PAIR, **changes)
    drawing = pair.drawing
    print(f"{changes}: {len(drawing.devices)} devices drawn")
    assert len(drawing.devices) == 2 + 2 * pair.dummies + 2 * pair.pads


@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_netlist_wires_the_switches(dummies):
    pair = replace(SWITCH_PAIR, dummies=dummies)
    netlist = pair.spice()
    devices = instances(netlist)
    print(f"{dummies} dummies per side: {sorted(devices)}")

    assert not re.search(r"\bm\s*=", netlist)
    lines = [line for line in netlist.splitlines() if line.startswith("x")]
    assert len(lines) == len(devices) == 2 + 2 * dummies + 2 * pair.pads
    model = f"sky130_fd_pr__{pair.device}"
    assert devices["sp"] == ("outp", "gp", "cs", "vss", model)
    assert devices["sn"] == ("outn", "gn", "cs", "vss", model)
    dummy_names = {name for name in devices if name.startswith("dummy")}
    assert len(dummy_names) == 2 * dummies
    for name in dummy_names:
        assert devices[name] == ("vss", "vss", "vss", "vss", model)


def test_sources_face_each_other():
    devices = {device.name: device for device in SWITCH_PAIR.drawing.devices}
    positive, negative = devices["sp"], devices["sn"]
    assert positive.terminal("drain").left < positive.terminal("source").left
    assert positive.terminal("source").left < negative.terminal("source").left
    assert negative.terminal("source").left < negative.terminal("drain").left


@pytest.mark.parametrize("dummies", [0, 2])
def test_labelled_ports_are_the_ports(dummies):
    pair = replace(SWITCH_PAIR, dummies=dummies)
    labels = labelled_ports(pair.tcl())
    print(f"{dummies} dummies per side: labels {labels}")
    assert sorted(port for port, _, _ in labels) == sorted(pair.ports)
    for port, index, use in labels:
        assert int(index) == pair.ports.index(port) + 1
        assert use == ("ground" if port == "vss" else "signal")


def test_pads_sit_on_the_common_source_and_the_gates():
    padded = replace(SWITCH_PAIR, name="padded_pair", pads=31)
    netlist = padded.spice()
    pads = [line.split() for line in netlist.splitlines() if line.startswith("xpad_")]
    print(f"{len(pads)} pads in {padded.name}")
    assert len(pads) == 2 * padded.pads == 62
    for name, drain, gate, source, body, *_ in pads:
        assert (drain, source, body) == ("cs", "cs", "vss")
        assert gate == ("gp" if name.startswith("xpad_p") else "gn")


@pytest.mark.parametrize("pads, refused", [(-1, True), (0, False), (63, False), (64, True)])
def test_pad_count_limits(pads, refused):
    from penvane.cells import SWITCH_PAIR_32
    if refused:
        with pytest.raises(ParameterError, match="pads"):
            replace(SWITCH_PAIR_32, name="pads_case", width=0.42, pads=pads)
    else:
        replace(SWITCH_PAIR_32, name="pads_case", width=0.42, pads=pads)
