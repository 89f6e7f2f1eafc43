# DAC assembly
import re
import subprocess
import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path
from typing import NamedTuple

import pytest

from penvane import build
from penvane.cells import BINARY_BUFFER, CASCODE_MIRROR, CLOCK_BUFFER, DECODER, SWITCH_PAIR, SWITCH_PAIR_32, UNIT_ARRAY
from penvane.dac import DAC8
from penvane.cells.driver import SWITCH_DRIVERS, SWITCH_WIDTH, switch_driver_for, srd_for
from penvane.dac.assembly import DAC8 as _DAC8

SWITCH_PAIRS = _DAC8.pairs
DRIVERS = _DAC8.drivers
from penvane.kit import Kit, KitError
from penvane.primitives.base import ParameterError
from penvane.primitives.sequences import DAC_SOURCES, Source
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = DAC8.spice()
PORTS = ("d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "clk", "iref", "outp", "outn", "vdda", "vddd", "vss")
KIT_PREFIX = "sky130_fd_pr__"
TRANSISTOR_PINS = ("d", "g", "s", "b")

# Bench of the operating point
SUPPLY = 1.5
REFERENCE_UA = 10.0
LOAD_OHM = 500
LSB_UA = 2.5
FULL_SCALE_UA = 255 * LSB_UA
CODES = (0, 1, 37, 255)


class Element(NamedTuple):
    name: str
    nets: tuple
    cell: str
    sizes: dict


class Circuit(NamedTuple):
    ports: tuple
    elements: list
    others: list


def parse(text):
    """Every subcircuit by name and the number of times each is defined."""
    circuits, definitions = {}, Counter()
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            definitions[current] += 1
            circuits[current] = Circuit(tuple(words[2:]), [], [])
        elif keyword == ".ends":
            current = None
        elif current is None:
            raise AssertionError(f"line outside a subcircuit: {line}")
        elif keyword.startswith("x"):
            positional = [word for word in words if "=" not in word]
            sizes = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
            circuits[current].elements.append(Element(positional[0][1:], tuple(positional[1:-1]),
                                                      positional[-1], sizes))
        else:
            circuits[current].others.append(line)
    return circuits, definitions


def pins(circuits, element):
    """Net on every port of an instance, or on d, g, s and b of a transistor."""
    if element.cell.startswith(KIT_PREFIX):
        return dict(zip(TRANSISTOR_PINS, element.nets))
    return dict(zip(circuits[element.cell].ports, element.nets))


def transistors(circuit, model=None):
    found = [element for element in circuit.elements if element.cell.startswith(KIT_PREFIX)]
    return [element for element in found if model is None or element.cell == KIT_PREFIX + model]


def instances(circuits, parent, cell):
    return [element for element in circuits[parent].elements if element.cell == cell]


def one(items, what):
    assert len(items) == 1, f"{len(items)} {what}, expected one"
    return items[0]


def check_definitions(circuits, definitions):
    twice = sorted(name for name, count in definitions.items() if count != 1)
    assert not twice, f"defined more than once: {', '.join(twice)}"
    for name, circuit in circuits.items():
        assert not circuit.others, f"{name} holds other elements: {circuit.others}"
        names = [element.name for element in circuit.elements]
        assert len(set(names)) == len(names), f"{name} uses an instance name twice"
        for element in circuit.elements:
            # Allow a multiplier on the cascodes of a source only, never on a unit
            if "m" in element.sizes:
                assert element.cell == KIT_PREFIX + CASCODE_MIRROR.cascode_device and element.name.startswith("c_"), \
                    f"{name}.{element.name} has a multiplier"
            if element.cell.startswith(KIT_PREFIX):
                assert len(element.nets) == 4, f"{name}.{element.name} has {len(element.nets)} terminals"
                continue
            assert element.cell in circuits, f"{name}.{element.name} uses {element.cell}, which is not defined"
            assert len(element.nets) == len(circuits[element.cell].ports), f"{name}.{element.name} pin count"


def check_array(circuits, array=UNIT_ARRAY):
    units = circuits[array.name]
    drains = Counter(element.nets[0] for element in units.elements)
    expected = {source.name: source.weight for source in array.sources}
    expected |= {f"ref{index}": 1 for index in range(1, array.references + 1)}
    assert {net: drains[net] for net in expected} == expected
    for element in units.elements:
        assert element.cell == KIT_PREFIX + array.device
        assert (element.sizes["w"], element.sizes["l"]) == (array.width, array.length)
    placed = one(instances(circuits, "dac8", array.name), "unit arrays")
    connected = pins(circuits, placed)
    assert connected["g"] == "iref" and connected["vss"] == "vss"
    assert all(connected[net] == net for net in expected)


def check_bias(circuits, mirror=CASCODE_MIRROR, array=UNIT_ARRAY):
    top = circuits["dac8"]
    cascode = {"w": mirror.cascode_width, "l": mirror.cascode_length}

    # Reference cascodes
    references = [pins(circuits, element) for element in transistors(top, mirror.cascode_device)
                  if element.nets[0] == "iref"]
    assert sorted(found["s"] for found in references) == [f"ref{index}" for index in range(1, array.references + 1)]
    assert all(found["g"] == "vcas" for found in references)
    assert all(element.sizes == cascode for element in transistors(top, mirror.cascode_device)
               if element.nets[0] == "iref")

    # Bias unit and PMOS mirror
    unit = one(transistors(top, mirror.unit_device), "bias units")
    assert unit.nets == ("pbias", "iref", "vss", "vss")
    assert unit.sizes == {"w": mirror.unit_width, "l": mirror.unit_length}
    pmos = transistors(top, mirror.bias_device)
    assert sorted(element.nets for element in pmos) == [("pbias", "pbias", "vdda", "vdda"),
                                                        ("vcas", "pbias", "vdda", "vdda")]
    assert all(element.sizes == {"w": mirror.bias_width, "l": mirror.bias_length} for element in pmos)

    # Replica stack from vcas down to vss
    stack = [element for element in transistors(top, mirror.cascode_device)
             if element.sizes["l"] == mirror.replica_length]
    assert len(stack) == mirror.replicas
    assert all(element.nets[1] == "vcas" and element.sizes["w"] == mirror.cascode_width for element in stack)
    node = "vcas"
    for _ in range(mirror.replicas):
        node = one([element for element in stack if element.nets[0] == node], f"replicas below {node}").nets[2]
    assert node == "vss"


def check_cascodes(circuits, mirror=CASCODE_MIRROR, array=UNIT_ARRAY):
    top = circuits["dac8"]
    placed = pins(circuits, one(instances(circuits, "dac8", array.name), "unit arrays"))
    for source in array.sources:
        found = [element for element in transistors(top) if element.nets[2] == placed[source.name]]
        assert len(found) == 1, f"{source.name} has {len(found)} cascode instances"
        element = found[0]
        assert element.cell == KIT_PREFIX + mirror.cascode_device
        assert element.nets == (f"cs_{source.name}", "vcas", placed[source.name], "vss")
        assert element.sizes == {"w": mirror.cascode_width, "l": mirror.cascode_length, "m": source.weight}


def switch_of(circuits, source):
    found = [element for element in circuits["dac8"].elements if element.cell in circuits
             and pins(circuits, element).get("cs") == f"cs_{source.name}"]
    return one(found, f"switch pairs on cs_{source.name}")


def check_switches(circuits, sources=DAC_SOURCES):
    for source in sources:
        switch = switch_of(circuits, source)
        connected = pins(circuits, switch)
        assert (connected["outp"], connected["outn"]) == ("outp", "outn")
        switches = [element for element in transistors(circuits[switch.cell]) if element.nets[2] == "cs"
                    and element.nets[0] in ("outp", "outn")]
        assert len(switches) == 2
        for element in switches:
            assert element.sizes["w"] == pytest.approx(source.weight * SWITCH_WIDTH, abs=1e-9), \
                f"{switch.cell} of {source.name} is {element.sizes['w']} um wide"
            assert element.sizes["l"] == SWITCH_PAIR.length


def driver_inputs(circuits, sources=DAC_SOURCES):
    """Logic output that steers every source, traced from its switch pair through its driver."""
    top = circuits["dac8"]
    logic = {DECODER.name: DECODER.outputs, BINARY_BUFFER.name: BINARY_BUFFER.outputs}
    drivers = [element for element in top.elements if element.cell in circuits
               and {"d", "gp", "gn"} <= set(circuits[element.cell].ports)]
    found = {}
    for source in sources:
        gates = pins(circuits, switch_of(circuits, source))
        driver = one([element for element in drivers if pins(circuits, element)["gp"] == gates["gp"]
                      and pins(circuits, element)["gn"] == gates["gn"]], f"drivers of {source.name}")
        data = pins(circuits, driver)["d"]
        found[source.name] = one([(element.cell, port) for element in top.elements if element.cell in logic
                                  for port in logic[element.cell] if pins(circuits, element)[port] == data],
                                 f"logic outputs on {data}")
    return found, drivers


def expected_inputs(sources=DAC_SOURCES):
    unary = [source for source in sources if source.weight == 32]
    expected = {source.name: (DECODER.name, f"t{index}") for index, source in enumerate(unary, 1)}
    expected |= {source.name: (BINARY_BUFFER.name, f"q{source.weight.bit_length() - 1}")
                 for source in sources if source.weight < 32}
    return expected


def check_drivers(circuits, sources=DAC_SOURCES):
    found, drivers = driver_inputs(circuits, sources)
    assert found == expected_inputs(sources)

    # Every logic output drives one driver
    data = Counter(pins(circuits, element)["d"] for element in drivers)
    assert len(drivers) == len(sources) and set(data.values()) == {1}, f"driver inputs {dict(data)}"

    # Driver cells, supplies and the buffered clock
    clock = pins(circuits, one(instances(circuits, "dac8", CLOCK_BUFFER.name), "clock buffers"))
    assert clock["clk"] == "clk"
    weights = {source.name: source.weight for source in sources}
    for source in sources:
        gates = pins(circuits, switch_of(circuits, source))
        driver = next(element for element in drivers if pins(circuits, element)["gp"] == gates["gp"])
        cell = SWITCH_DRIVERS[weights[source.name]]
        assert driver.cell == cell.name
        assert pins(circuits, driver)["clk"] == clock["clko"]
        assert pins(circuits, driver)["vdd"] == "vddd"

    # Code bits on the logic
    decoder = pins(circuits, one(instances(circuits, "dac8", DECODER.name), "decoders"))
    assert (decoder["a"], decoder["b"], decoder["c"], decoder["vdd"]) == ("d7", "d6", "d5", "vddd")
    binary = pins(circuits, one(instances(circuits, "dac8", BINARY_BUFFER.name), "binary buffers"))
    assert all(binary[f"d{bit}"] == f"d{bit}" for bit in range(5)) and binary["vdd"] == "vddd"


def swap_driver_inputs(text, first, second):
    """The netlist with the data inputs of the drivers on two nets exchanged."""
    pattern = re.compile(rf"^(x\S+ )({first}|{second})( .* switch_driver_\d+)$", re.M)
    swapped = pattern.sub(lambda match: match[1] + (second if match[2] == first else first) + match[3], text)
    assert swapped != text
    return swapped


def test_ports_and_definitions():
    circuits, definitions = parse(NETLIST)
    print(f"{len(circuits)} subcircuits, dac8 holds {len(circuits['dac8'].elements)} elements")
    assert NETLIST.startswith("* dac8: ")
    assert circuits["dac8"].ports == PORTS == DAC8.ports
    check_definitions(circuits, definitions)
    expected = {UNIT_ARRAY, *SWITCH_PAIRS, *DRIVERS, DECODER, BINARY_BUFFER, CLOCK_BUFFER}
    assert set(circuits) == {cell.name for cell in expected} | {"dac8"}


def test_duplicate_or_missing_subcircuit_is_found():
    circuits, definitions = parse(NETLIST + CLOCK_BUFFER.spice())
    with pytest.raises(AssertionError, match="more than once"):
        check_definitions(circuits, definitions)
    circuits, definitions = parse(NETLIST.replace(CLOCK_BUFFER.spice(), ""))
    with pytest.raises(AssertionError, match="not defined"):
        check_definitions(circuits, definitions)
    print("a repeated and a missing subcircuit were found")


def test_subcircuits_come_from_the_cells():
    for cell in (UNIT_ARRAY, *SWITCH_PAIRS, *DRIVERS, DECODER, BINARY_BUFFER, CLOCK_BUFFER):
        print(f"{cell.name}: as the cell writes it")
        assert NETLIST.count(cell.spice()) == 1
    assert SWITCH_PAIRS[0] is SWITCH_PAIR and SWITCH_PAIRS[-1] is SWITCH_PAIR_32
    assert [driver.driver.weight for driver in DRIVERS] == [1, 2, 4, 8, 16, 32]


def test_every_unit_is_its_own_instance():
    circuits, _ = parse(NETLIST)
    check_array(circuits)
    units = len(transistors(circuits[UNIT_ARRAY.name]))
    print(f"unit_array: {units} unit instances, 255 sources and 4 references among them")
    assert sum(source.weight for source in UNIT_ARRAY.sources) == 255
    assert len(transistors(circuits["dac8"], CASCODE_MIRROR.unit_device)) == 1


def test_bias_as_in_the_mirror():
    circuits, _ = parse(NETLIST)
    check_bias(circuits)
    print(f"bias: 4 reference cascodes, bias unit, PMOS mirror and {CASCODE_MIRROR.replicas} replicas")


def test_every_source_has_its_cascodes():
    circuits, _ = parse(NETLIST)
    check_cascodes(circuits)
    print(f"{sum(source.weight for source in DAC_SOURCES)} cascodes, weight of each source")


def test_switch_widths_scale_with_the_weight():
    circuits, _ = parse(NETLIST)
    check_switches(circuits)
    print(", ".join(f"{source.name} {switch_of(circuits, source).cell}" for source in DAC_SOURCES))


def test_drivers_take_the_right_bits():
    circuits, _ = parse(NETLIST)
    check_drivers(circuits)
    found, _ = driver_inputs(circuits)
    print(", ".join(f"{name} <- {port}" for name, (_, port) in found.items()))


@pytest.mark.parametrize("first, second", [("t1", "t2"), ("t6", "t7"), ("q0", "q1"), ("q4", "t1")])
def test_swapped_drivers_are_found(first, second):
    circuits, _ = parse(swap_driver_inputs(NETLIST, first, second))
    print(f"drivers on {first} and {second} swapped")
    with pytest.raises(AssertionError):
        check_drivers(circuits)


def test_shared_driver_input_is_found():
    text = re.sub(r"^(x\S+ )t2( .* switch_driver_32)$", r"\1t1\2", NETLIST, flags=re.M)
    assert text != NETLIST
    circuits, _ = parse(text)
    print("two drivers on t1")
    with pytest.raises(AssertionError):
        check_drivers(circuits)


def sources_without(name):
    return tuple(source for source in DAC_SOURCES if source.name != name)


@pytest.mark.parametrize("change, message", [
    (lambda: {"array": replace(UNIT_ARRAY, sources=sources_without("u7"))}, "7 of 32"),
    (lambda: {"array": replace(UNIT_ARRAY, sources=sources_without("b1"))}, "7 of 32"),
    (lambda: {"array": replace(UNIT_ARRAY, sources=sources_without("b16") + (Source("b12", 12),))}, "7 of 32"),
    (lambda: {"mirror": replace(CASCODE_MIRROR, references=2)}, "reference units"),
    (lambda: {"mirror": replace(CASCODE_MIRROR, unit_width=CASCODE_MIRROR.unit_width - 0.01)}, "mirror unit"),
    (lambda: {"switch_width": SWITCH_WIDTH + 0.01}, "switch pairs"),
    (lambda: {"pairs": SWITCH_PAIRS[:-1]}, "switch pairs"),
    (lambda: {"pairs": SWITCH_PAIRS + (replace(SWITCH_PAIR, name="switch_pair_1"),)}, "switch pairs"),
    (lambda: {"pairs": SWITCH_PAIRS[:4] + (replace(SWITCH_PAIRS[4], name="switch_pair_32"), SWITCH_PAIR_32)},
     "share a cell name"),
    (lambda: {"drivers": DRIVERS[:-1]}, "switch drivers sized for 32"),
    (lambda: {"drivers": DRIVERS + (replace(switch_driver_for(4), name="switch_driver_4b"),)},
     "2 switch drivers sized for 4"),
    (lambda: {"drivers": DRIVERS + (switch_driver_for(64, srd_for(64, (3.0, 0.15, 1.0, 0.25))),)},
     "which no source has"),
    (lambda: {"decoder": BINARY_BUFFER}, "expected 3 and 7"),
    (lambda: {"binary_buffer": DECODER}, "expected 5 and 5"),
    (lambda: {"clock_buffer": replace(CLOCK_BUFFER, outputs=("clkb", "clko"))}, "expected 1 and 1"),
    (lambda: {"name": "Dac8"}, "cell name"),
], ids=["six_unary", "no_b1", "b12", "references", "unit_width", "switch_width", "pair_missing",
        "pair_twice", "pair_name", "driver_missing", "driver_twice", "driver_extra", "decoder", "binary_buffer", "clock_buffer", "name"])
def test_refusals(change, message):
    with pytest.raises(ParameterError, match=message) as refused:
        replace(DAC8, **change())
    print(f"refused: {refused.value}")


def test_kit_not_on_machine_refused():
    with pytest.raises(KitError, match="nokit"):
        replace(DAC8, kit="nokit")
    print("kit nokit refused")


def test_committed_netlists_match():
    for name, text in (("dac8", NETLIST), ("clock_buffer", CLOCK_BUFFER.spice())):
        print(f"views/spice/{name}.spice")
        assert (ROOT / "views" / "spice" / f"{name}.spice").read_text() == text


def test_command_writes_the_netlist(tmp_path):
    result = subprocess.run([sys.executable, "-m", "penvane.dac", "--out", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "spice" / "dac8.spice").read_text() == NETLIST


def test_full_build_writes_the_netlist(tmp_path, capsys):
    build.main(["--out", str(tmp_path / "all"), "--netlists-only"])
    build.main(["--out", str(tmp_path / "one"), "--netlists-only", "clock_buffer"])
    written = [line for line in capsys.readouterr().out.splitlines() if line.endswith("dac8.spice")]
    print("\n".join(written))
    assert len(written) == 1
    assert (tmp_path / "all" / "spice" / "dac8.spice").read_text() == NETLIST
    assert not (tmp_path / "one" / "spice" / "dac8.spice").exists()


def bench(netlist):
    """dac8 at tt and 27 C with 500 ohm loads, stepped through the codes by altering the bit sources."""
    bits = [f"d{bit}" for bit in reversed(range(8))]
    lines = ["dac8 operating point at every test code", Kit().header("tt", 27).rstrip(), netlist.rstrip(),
             f"vanalog vdda 0 {SUPPLY}", f"vdigital vddd 0 {SUPPLY}", f"vclock clk 0 {SUPPLY}",
             f"ireference vdda iref {REFERENCE_UA}u",
             f"rloadp vdda outp {LOAD_OHM}", f"rloadn vdda outn {LOAD_OHM}"]
    lines += [f"v{bit} {bit} 0 0" for bit in bits]
    lines += ["xdac " + " ".join(PORTS[:-1]) + " 0 dac8", ".control", "set num_threads=1"]
    for code in CODES:
        lines += [f"alter vd{bit} dc = {SUPPLY if code >> bit & 1 else 0}" for bit in range(8)]
        lines += ["op", f"let outp_ua = (v(vdda) - v(outp)) / {LOAD_OHM} * 1e6",
                  f"let outn_ua = (v(vdda) - v(outn)) / {LOAD_OHM} * 1e6",
                  f"echo \"outp_{code} = $&outp_ua\"", f"echo \"outn_{code} = $&outn_ua\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_currents(currents):
    """Outp current of every code within half an LSB and 1 % of its ideal, and the sum at full scale.

    The limit is tighter than a share of full scale, so that a dead 1 LSB source fails at code 1.
    """
    for code in CODES:
        outp, outn = currents[f"outp_{code}"], currents[f"outn_{code}"]
        ideal = code * LSB_UA
        assert abs(outp - ideal) <= LSB_UA / 2 + 0.01 * ideal, f"code {code}: {outp:.3f} uA into outp"
        assert outp + outn == pytest.approx(FULL_SCALE_UA, rel=0.02), f"code {code}: {outp + outn:.3f} uA"


def ideal_currents(code_of=lambda code: code, dead=0):
    currents = {}
    for code in CODES:
        outp = max(code_of(code) * LSB_UA - (dead * LSB_UA if code & 1 else 0), 0)
        currents |= {f"outp_{code}": outp, f"outn_{code}": FULL_SCALE_UA - outp}
    return currents


@pytest.mark.parametrize("currents", [
    {f"{'outn' if key.startswith('outp') else 'outp'}{key[4:]}": value for key, value in ideal_currents().items()},
    ideal_currents(lambda code: int(f"{code:08b}"[::-1], 2)),
    ideal_currents(dead=1),
], ids=["swapped_outputs", "reversed_bits", "dead_b1"])
def test_current_check_finds_wiring_faults(currents):
    check_currents(ideal_currents())
    with pytest.raises(AssertionError) as failed:
        check_currents(currents)
    print(f"found: {failed.value}".splitlines()[0])


def test_operating_point(tmp_path):
    log = ngspice.run(bench(NETLIST), tmp_path, "dac8_op")
    names = [f"{side}_{code}" for code in CODES for side in ("outp", "outn")]
    currents = ngspice.figures(log, names)
    for code in CODES:
        print(f"code {code:3d}: outp {currents[f'outp_{code}']:9.3f} uA (ideal {code * LSB_UA:7.2f}), "
              f"outn {currents[f'outn_{code}']:9.3f} uA")
    check_currents(currents)
