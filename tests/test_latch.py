# Dynamic latch parameter set and netlist
import re
from dataclasses import replace

import pytest

from penvane.cells.driver import LATCH
from penvane.kit import KitError
from penvane.primitives.base import ParameterError


def instances(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("x"):
            name, drain, gate, source, body, model, width, length = line.split()
            found[name[1:]] = (drain, gate, source, body, model.removeprefix("sky130_fd_pr__"),
                               float(width[2:]), float(length[2:]))
    return found


def test_outputs_come_through_matched_paths():
    devices = instances(LATCH.spice())
    print(f"latch: {sorted(devices)}")

    # Check each output is one transmission gate and one inverter from the data
    assert devices["t1n"][:3] == ("s1", "clk", "d") and devices["t1p"][:3] == ("s1", "clkb", "d")
    assert devices["t2n"][:3] == ("s2", "clk", "db") and devices["t2p"][:3] == ("s2", "clkb", "db")
    assert devices["o1n"][:3] == ("qb", "s1", "vss") and devices["o1p"][:3] == ("qb", "s1", "vdd")
    assert devices["o2n"][:3] == ("q", "s2", "vss") and devices["o2p"][:3] == ("q", "s2", "vdd")

    # Check the two paths use the same sizes
    for first, second in (("t1n", "t2n"), ("t1p", "t2p"), ("o1n", "o2n"), ("o1p", "o2p")):
        assert devices[first][4:] == devices[second][4:]

    # Check the input and clock inverters
    assert devices["idn"][:3] == ("db", "d", "vss") and devices["idp"][:3] == ("db", "d", "vdd")
    assert devices["icn"][:3] == ("clkb", "clk", "vss") and devices["icp"][:3] == ("clkb", "clk", "vdd")
    assert not re.search(r"\bm\s*=", LATCH.spice())


@pytest.mark.parametrize("changes, error", [
    ({"gate_length": 0.29}, "0.3 um or more"),
    ({"gate_length": 0.305}, "grid"),
    ({"inverter_n": 0.41}, "no model bin"),
    ({"output_p": 0.41}, "no model bin"),
    ({"kit": "nokit"}, "nokit"),
    ({"name": "Latch"}, "cell name"),
])
def test_bad_parameters_refused(changes, error):
    with pytest.raises((ParameterError, KitError), match=error):
        replace(LATCH, **changes)


@pytest.mark.parametrize("changes", [{"gate_length": 0.3}, {"gate_length": 0.5}, {"output_n": 1.68, "output_p": 4.64}])
def test_other_sizes_draw(changes):
    latch = replace(LATCH, name="latch_case", **changes)
    labels = re.findall(r"^label (\S+) .*\nport make (\d+)", latch.tcl(), re.M)
    print(f"{changes}: {len(latch.drawing.devices)} devices, labels {labels}")
    assert sorted(port for port, _ in labels) == sorted(latch.ports)
