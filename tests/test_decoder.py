# Thermometer decoder and binary buffer cells
import re
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path
from typing import NamedTuple

import pytest

from penvane.cells.decoder import BINARY_BUFFER, DECODER
from penvane.cells.sizes import REFERENCE_N, REFERENCE_P
from penvane.code_table import read_table
from penvane.kit import DEFAULT_KIT, KitError
from penvane.primitives.base import ParameterError
from penvane.primitives.logic_row import LogicRow
from penvane.sizing.gates import Gate, Reference, widths

REPORT = Path(__file__).resolve().parent.parent / "doc" / "sizing" / "gates.md"
NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
RAILS = ("vdd", "vss")
CELLS = (DECODER, BINARY_BUFFER)


class Instance(NamedTuple):
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float


def instances(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("x"):
            name, drain, gate, source, body, model, width, length = line.split()
            assert width.startswith("w=") and length.startswith("l="), line
            found[name[1:]] = Instance(drain, gate, source, body, model.removeprefix("sky130_fd_pr__"),
                                       float(width[2:]), float(length[2:]))
    return found


def channel(devices, net):
    """Devices whose channels reach net without passing through a rail."""
    reached, nets, pending = set(), {net}, [net]
    while pending:
        current = pending.pop()
        for name, device in devices.items():
            if name in reached or current not in (device.drain, device.source):
                continue
            reached.add(name)
            for other in (device.drain, device.source):
                if other not in RAILS and other not in nets:
                    nets.add(other)
                    pending.append(other)
    return {name: devices[name] for name in reached}


def reaches(group, net, rail, model, values):
    """True where devices of one model that are on join net to rail."""
    seen, pending = {net}, [net]
    while pending:
        current = pending.pop()
        for device in group.values():
            if device.model != model or values[device.gate] != (model == NMOS):
                continue
            if current not in (device.drain, device.source):
                continue
            other = device.source if current == device.drain else device.drain
            if other == rail:
                return True
            if other not in RAILS and other not in seen:
                seen.add(other)
                pending.append(other)
    return False


def settle(devices, inputs):
    """Logic value of every gate output, found at switch level."""
    values = {"vdd": True, "vss": False, **inputs}
    pending = sorted({net for device in devices.values() if device.model == PMOS
                      for net in (device.drain, device.source)} - set(RAILS))
    while pending:
        ready = [net for net in pending
                 if all(device.gate in values for device in channel(devices, net).values())]
        assert ready, f"nets {', '.join(pending)} never settle for {inputs}"
        for net in ready:
            group = channel(devices, net)
            low = reaches(group, net, "vss", NMOS, values)
            high = reaches(group, net, "vdd", PMOS, values)
            assert low != high, f"{net} is {'pulled both ways' if low else 'floating'} for {inputs}"
            values[net] = high
            pending.remove(net)
    return values


def gate_sizes(devices, gate):
    """W_N and W_P of the devices on one gate's output."""
    group = channel(devices, gate.output).values()
    sizes = []
    for model in (NMOS, PMOS):
        found = {device.width for device in group if device.model == model}
        assert len(found) == 1, f"{gate.name} has {model} widths {sorted(found)}"
        sizes += found
    return tuple(sizes)


def test_decoder_follows_the_code_table():
    devices = instances(DECODER.spice())
    table = read_table()
    for code in range(8):
        values = settle(devices, {"a": bool(code & 4), "b": bool(code & 2), "c": bool(code & 1)})
        got = {output: values[output] for output in table[code]}
        print(f"decoder: code {code} gives t7..t1 = "
              + "".join(str(int(got[f"t{index}"])) for index in range(7, 0, -1)))
        assert got == table[code], f"code {code}"


def test_binary_buffer_passes_each_bit():
    devices = instances(BINARY_BUFFER.spice())
    for bits in product((False, True), repeat=5):
        values = settle(devices, {f"d{bit}": level for bit, level in enumerate(bits)})
        assert [values[f"q{bit}"] for bit in range(5)] == list(bits), bits
    print("binary_buffer: q follows d for all 32 words")


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_devices_are_sized_to_the_reference(cell):
    devices = instances(cell.spice())
    reference = Reference(REFERENCE_N, REFERENCE_P)
    claimed = set()
    for gate in cell.gates:
        wn, wp = widths(gate.kind, reference)
        group = channel(devices, gate.output)
        claimed |= set(group)
        nmos = [device for device in group.values() if device.model == NMOS]
        pmos = [device for device in group.values() if device.model == PMOS]

        # Check one device of each kind per input
        assert sorted(device.gate for device in nmos) == sorted(gate.inputs), gate.name
        assert sorted(device.gate for device in pmos) == sorted(gate.inputs), gate.name
        assert all(device.width == pytest.approx(wn) and device.body == "vss" for device in nmos), gate.name
        assert all(device.width == pytest.approx(wp) and device.body == "vdd" for device in pmos), gate.name
        assert all((device.drain, device.source) == (gate.output, "vdd") for device in pmos), gate.name

        # Check the first input is at the output end of the stack
        top = [device.gate for device in nmos if gate.output in (device.drain, device.source)]
        assert top == [gate.inputs[0]], f"{gate.name} has {top} at its output"

    print(f"{cell.name}: {len(devices)} devices in {len(cell.gates)} gates, reference "
          f"{REFERENCE_N:g}/{REFERENCE_P:g}")
    assert claimed == set(devices), f"devices outside every gate: {sorted(set(devices) - claimed)}"
    assert {device.model for device in devices.values()} == {NMOS, PMOS}
    assert all(device.length == 0.15 for device in devices.values())


def test_report_table_matches_the_netlist():
    text = REPORT.read_text(encoding="utf-8")
    section = text.split("\n## Decoder\n", 1)[1].split("\n## ", 1)[0]
    rows = re.findall(r"^\| (\w+) \| (INV|NAND\d) \| ([\w, ]+) \| (\w+) \| ([\d.]+) \| ([\d.]+) \|$",
                      section, re.M)
    print(f"gates.md: {len(rows)} gates in the decoder table")
    assert sorted(row[0] for row in rows) == sorted(gate.name for gate in DECODER.gates)

    # Compare each row with the cell's gate and its drawn devices
    gates = {gate.name: gate for gate in DECODER.gates}
    devices = instances(DECODER.spice())
    for name, kind, inputs, output, wn, wp in rows:
        gate = gates[name]
        assert (kind.lower(), inputs.lower().split(", "), output.lower()) == (
            gate.kind, list(gate.inputs), gate.output), name
        assert gate_sizes(devices, gate) == (float(wn), float(wp)), name


GATES = DECODER.gates
NAMES = [gate.name for gate in GATES]


def swapped(name, **changes):
    """The decoder gates with one gate changed."""
    return tuple(replace(gate, **changes) if gate.name == name else gate for gate in GATES)


@pytest.mark.parametrize("changes, message", [
    ({"reference_n": 0.41}, "no model bin"),
    ({"reference_p": 1.165}, "off the 10 nm grid"),
    ({"gates": swapped("g2", kind="nor2")}, "g2 is a nor2 with 2 inputs"),
    ({"gates": swapped("g2", inputs=("an", "bn", "cn"))}, "g2 is a nand2 with 3 inputs"),
    ({"gates": swapped("g7", inputs=("abc",))}, "g7 has undriven inputs abc"),
    ({"gates": swapped("g6", output="t5")}, "two gates drive one net"),
    ({"outputs": DECODER.outputs + ("t8",)}, "outputs t8 have no gate"),
    ({"gates": ()}, "at least one gate"),
    ({"gates": GATES + (Gate("g7", "inv", ("a",), "t8"),)}, "two gates share a name"),
    ({"kit": "nokit"}, "nokit"),
    ({"name": "Decoder"}, "cell name"),
], ids=["reference_n", "reference_p", "nor2", "nand2_three", "undriven", "two_drivers", "no_gate", "empty",
        "same_name", "kit", "name"])
def test_bad_parameters_refused(changes, message):
    with pytest.raises((ParameterError, KitError), match=message) as caught:
        replace(DECODER, **changes)
    print(f"{sorted(changes)}: {caught.value}")


@dataclass(frozen=True)
class Row(LogicRow):
    name: str = "row_case"
    rows: tuple = ()
    joined: tuple = ()
    empty: tuple = ()
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        pass

    @property
    def ports(self):
        return ("a", "b", "y", "vdd", "vss")

    def devices(self):
        return self.rows

    def links(self):
        return self.joined

    def gaps(self):
        return dict(self.empty)


# NAND2 of a and b, n-channel stack first, each pull-up over its stack device
STACK = (("n0", NMOS, 0.84, 0.15, "y", "a", "s1", True), ("n1", NMOS, 0.84, 0.15, "s1", "b", "vss", True))
PULL_UP = (("p0", PMOS, 1.16, 0.15, "y", "a", "vdd", True), ("p1", PMOS, 1.16, 0.15, "y", "b", "vdd", True))
SPACER = (("n2", NMOS, 0.42, 0.15, "y", "a", "vss", True),)

# Two positions whose gates cross, so each net must run both above and below the other
CROSSED = (("n0", NMOS, 0.42, 0.15, "y", "a", "vss", True), ("n1", NMOS, 0.42, 0.15, "y", "b", "vss", True),
           ("p0", PMOS, 1.16, 0.15, "y", "b", "vdd", True), ("p1", PMOS, 1.16, 0.15, "y", "a", "vdd", True))


def test_row_draws_a_nand():
    row = Row(rows=STACK + PULL_UP, joined=("s1",))
    print(f"row: {len(row.drawing.devices)} devices, {len(row.drawing.shapes())} shapes")
    assert instances(row.spice())["n0"][:3] == ("y", "a", "s1")

    # Check each input is one straight column from its n-channel gate to its p-channel gate
    columns = [shape for shape in row.drawing.shapes() if shape.layer == "m2" and shape.net in ("a", "b")]
    assert len(columns) == 2, columns
    n_top = max(device.y + device.extent[1] for device in row.drawing.devices if device.model == NMOS)
    p_bottom = min(device.y for device in row.drawing.devices if device.model == PMOS)
    assert all(column.bottom < n_top and column.top > p_bottom for column in columns)


@pytest.mark.parametrize("changes, message", [
    ({"rows": PULL_UP + STACK}, "n-channel devices must come before"),
    ({"rows": STACK}, "needs n-channel and p-channel devices"),
    ({"rows": STACK[:1] + SPACER + STACK[1:] + PULL_UP}, "s1 is in more than one piece"),
    ({"rows": STACK[:1] + (("n1", NMOS, 0.84, 0.15, "s1", "vss", "vss", True),) + PULL_UP},
     "a gate tied to vss is not drawn"),
    ({"rows": CROSSED, "joined": ()}, "cannot order the tracks of a, b"),
    ({"joined": ("s1", "vdd")}, "a rail cannot be a link"),
], ids=["order", "one_row", "apart", "gate_at_vss", "crossed", "rail_link"])
def test_row_refusals(changes, message):
    settings = {"rows": STACK + PULL_UP, "joined": ("s1",), **changes}
    with pytest.raises(ParameterError, match=message) as caught:
        Row(**settings)
    print(f"row {sorted(changes)}: {caught.value}")


# An inverter of a and a lone pull-up of b over a gap in the n-channel row
INVERTER = (("n0", NMOS, 0.42, 0.15, "y", "a", "vss", True), ("p0", PMOS, 1.16, 0.15, "y", "a", "vdd", True))
LONE = (("p1", PMOS, 1.16, 0.15, "y", "b", "vdd", True),)


@pytest.mark.parametrize("gap", [0, 1])
def test_row_leaves_a_gap_under_a_lone_device(gap):
    order = INVERTER + LONE if gap else INVERTER[:1] + LONE + INVERTER[1:]
    row = Row(rows=order, empty=((NMOS, (gap,)),))
    devices = {device.name: device for device in row.drawing.devices}
    print(f"gap at {gap}: {', '.join(f'{name} x={device.x:.2f}' for name, device in sorted(devices.items()))}")
    assert abs(devices["n0"].x - devices["p0"].x) < 0.5
    assert abs(devices["n0"].x - devices["p1"].x) > 1.0
    assert (devices["p1"].x > devices["p0"].x) == bool(gap)


@pytest.mark.parametrize("empty, message", [
    (((NMOS, (3,)),), "lies past its end"),
    (((NMOS, (0,)), (PMOS, (0,))), "position 0 holds no device"),
    (((NMOS, (1, 1)),), "distinct positions"),
    (((NMOS, (-1,)),), "distinct positions"),
    ((("nfet_01v8_lvt", (1,)),), "gaps are for"),
], ids=["past_end", "empty_position", "repeated", "negative", "model"])
def test_row_gap_refusals(empty, message):
    with pytest.raises(ParameterError, match=message) as caught:
        Row(rows=INVERTER + LONE, empty=empty)
    print(f"gaps {empty}: {caught.value}")


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_labels_are_the_ports(cell):
    labels = re.findall(r"^label (\S+) .*\nport make (\d+)", cell.tcl(), re.M)
    print(f"{cell.name}: labels {labels}")
    assert sorted(port for port, _ in labels) == sorted(cell.ports)
    assert {port: int(index) for port, index in labels} == {
        port: index for index, port in enumerate(cell.ports, 1)}


def test_binary_buffer_ties_its_gates_to_the_rail():
    drawing = BINARY_BUFFER.drawing
    shapes = drawing.shapes()
    supply = next(label.shape for label in drawing.labels if label.text == "vdd")

    # Find the gate columns tied high, one for each bit
    columns = [shape for shape in shapes if shape.layer == "m2" and shape.net == "vdd"]
    print(f"binary_buffer: {len(columns)} vdd columns at x = {[column.centre[0] for column in columns]}")
    assert len(columns) == 5

    # Check each one crosses the supply rail with a via there
    vias = [shape for shape in shapes if shape.layer == "via1" and shape.net == "vdd"]
    for column in columns:
        assert column.bottom < supply.bottom and column.top > supply.top
        assert any(via.centre[0] == pytest.approx(column.centre[0]) and supply.bottom <= via.centre[1] <= supply.top
                   for via in vias), column
