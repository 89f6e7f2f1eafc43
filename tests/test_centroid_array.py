# Common-centroid unit array
import re
from collections import Counter
from dataclasses import replace

import pytest

from penvane.cells import CELLS
from penvane.cells.sizes import UNIT_LENGTH, UNIT_WIDTH
from penvane.cells.unit_array import UNIT_ARRAY
from penvane.kit import KitError
from penvane.primitives.base import ParameterError
from penvane.primitives.centroid_array import CentroidArray
from penvane.primitives.sequences import DAC_SOURCES, SEQUENCES, Source

# Three unary sources of 4 with a 2 and a 1 fill every quadrant of a 5 x 5 core
SMALL_SOURCES = (Source("a", 4), Source("b", 4), Source("c", 4), Source("d", 2), Source("e", 1))
INSTANCE = re.compile(r"^x(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


def instances(netlist):
    return [INSTANCE.match(line).groups() for line in netlist.splitlines() if line.startswith("x")]


def check_counts(cell, sources, references):
    """Check units per net, dummies and gates of one netlist, and return the dummy count."""
    netlist = cell.spice()
    lines = [line for line in netlist.splitlines() if line.startswith("x")]
    assert not any(re.search(r"\bm\s*=", line) for line in lines)
    devices = instances(netlist)

    nets = [source.name for source in sources] + [f"ref{index}" for index in range(1, references + 1)]
    weights = {source.name: source.weight for source in sources} | dict.fromkeys(nets[len(sources):], 1)
    units = [device for device in devices if device[1] in nets]
    dummies = [device for device in devices if device[1] not in nets]
    assert Counter(device[1] for device in units) == weights
    assert sum(weights.values()) == len(units)
    for _, drain, gate, source, body, *_ in units:
        assert (gate, source, body) == ("g", "vss", "vss")
    for _, drain, gate, source, body, *_ in dummies:
        assert (drain, gate, source, body) == ("vss", "g", "vss", "vss")
    assert {device[2] for device in devices} == {"g"}
    print(f"{cell.name}: {len(devices)} instances, {len(units)} units, {len(dummies)} dummies")
    return len(dummies)


def test_dac_array_counts():
    devices = instances(UNIT_ARRAY.spice())
    assert len(devices) == 19 * 19 == 361
    assert check_counts(UNIT_ARRAY, DAC_SOURCES, 4) == 361 - 259 == 102


def test_dac_array_sizes():
    models = {(model, width, length) for _, _, _, _, _, model, width, length in instances(UNIT_ARRAY.spice())}
    assert models == {("sky130_fd_pr__nfet_01v8_lvt", f"{UNIT_WIDTH:g}", f"{UNIT_LENGTH:g}")}


def test_every_port_is_labelled_once():
    labels = re.findall(r"^label (\S+) .*\nport make (\d+)", UNIT_ARRAY.tcl(), re.M)
    print(f"labels {labels}")
    assert sorted(port for port, _ in labels) == sorted(UNIT_ARRAY.ports)
    assert [int(index) for _, index in labels] == [UNIT_ARRAY.ports.index(port) + 1 for port, _ in labels]


def test_unit_array_is_a_library_cell():
    # The netlist and layout script comparison in test_unit_device.py covers every cell listed here
    assert CELLS["unit_array"] is UNIT_ARRAY
    assert (UNIT_ARRAY.rows, UNIT_ARRAY.columns, UNIT_ARRAY.sequence) == (17, 17, "hierarchical")


@pytest.mark.parametrize("size, message", [(16, "no centre unit"), (15, "do not fit a 15 x 15 core")])
def test_small_or_even_core_refused(size, message):
    with pytest.raises(ParameterError, match=message):
        replace(UNIT_ARRAY, rows=size, columns=size)


def test_unknown_sequence_refused():
    with pytest.raises(ParameterError, match="unknown sequence 'spiral'"):
        replace(UNIT_ARRAY, sequence="spiral")


@pytest.mark.parametrize("device", ["pfet_01v8", "nfet_g5v0d10v5"])
def test_device_outside_the_list_refused(device):
    with pytest.raises(ParameterError, match="drawn with nfet_01v8_lvt or nfet_01v8 only"):
        replace(UNIT_ARRAY, device=device)


@pytest.mark.parametrize("changes", [{"length": 20.21}, {"length": 0.14}, {"width": 0.41}])
def test_size_outside_the_bins_refused(changes):
    with pytest.raises(KitError, match="no model bin"):
        replace(UNIT_ARRAY, **changes)


def test_kit_not_on_machine_refused():
    with pytest.raises(KitError, match="nokit"):
        replace(UNIT_ARRAY, kit="nokit")


@pytest.mark.parametrize("sequence", [
    "rowwise",
    "centroid",
    "hierarchical",
])
def test_every_sequence_draws(sequence):
    cell = UNIT_ARRAY if sequence == UNIT_ARRAY.sequence else replace(UNIT_ARRAY, sequence=sequence)
    print(f"{sequence}: {len(cell.drawing.devices)} devices")
    assert len(cell.drawing.devices) == 361
    assert check_counts(cell, DAC_SOURCES, 4) == 102


def test_one_ring_holds_every_device():
    rings = UNIT_ARRAY.rings()
    assert len(rings) == 1 and rings[0].kind == "p"
    left, bottom, right, top = rings[0].inner
    for device in UNIT_ARRAY.drawing.devices:
        width, height = device.extent
        assert left <= device.x and device.x + width <= right, device.name
        assert bottom <= device.y and device.y + height <= top, device.name
    print(f"ring inner {rings[0].inner}, outer {rings[0].outer}")


@pytest.mark.parametrize("sequence", SEQUENCES)
def test_small_array_draws(sequence):
    cell = CentroidArray(name="small_array", rows=5, columns=5, sources=SMALL_SOURCES, references=4,
                         sequence=sequence)
    assert cell.ports == ("a", "b", "c", "d", "e", "ref1", "ref2", "ref3", "ref4", "g", "vss")
    assert len(instances(cell.spice())) == 7 * 7
    assert check_counts(cell, SMALL_SOURCES, 4) == 49 - 19


def test_small_array_too_full_for_its_quadrants_refused():
    sources = (Source("a", 8), Source("b", 4), Source("c", 4), Source("d", 4), Source("e", 1))
    with pytest.raises(ParameterError, match="quarters need 5 units in each quadrant"):
        CentroidArray(name="small_array", rows=5, columns=5, sources=sources, references=4)
