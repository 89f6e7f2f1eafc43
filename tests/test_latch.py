# Dynamic latch parameter set and netlist
import re
from dataclasses import replace

import pytest

from penvane.cells.driver import LATCH
from penvane.kit import KitError
from penvane.primitives.base import ParameterError
from penvane.primitives.logic_row import NMOS, PMOS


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

    # Check each output is one transmission gate and one inverter from a buffered copy of the data
    assert devices["t1n"][:3] == ("s1", "clk", "dd") and devices["t1p"][:3] == ("s1", "clkb", "dd")
    assert devices["t2n"][:3] == ("s2", "clk", "db") and devices["t2p"][:3] == ("s2", "clkb", "db")
    assert devices["o1n"][:3] == ("qb", "s1", "vss") and devices["o1p"][:3] == ("qb", "s1", "vdd")
    assert devices["o2n"][:3] == ("q", "s2", "vss") and devices["o2p"][:3] == ("q", "s2", "vdd")

    # Check the data reaches both transmission gates through inverters of one size
    assert devices["idn"][:3] == ("db", "d", "vss") and devices["idp"][:3] == ("db", "d", "vdd")
    assert devices["ibn"][:3] == ("dd", "db", "vss") and devices["ibp"][:3] == ("dd", "db", "vdd")
    assert devices["icn"][:3] == ("clkb", "clk", "vss") and devices["icp"][:3] == ("clkb", "clk", "vdd")

    # Check the keepers and the output pair are cross-coupled
    assert devices["k1p"][:3] == ("s1", "s2", "vdd") and devices["k2p"][:3] == ("s2", "s1", "vdd")
    assert devices["c1n"][:3] == ("q", "qb", "vss") and devices["c1p"][:3] == ("q", "qb", "vdd")
    assert devices["c2n"][:3] == ("qb", "q", "vss") and devices["c2p"][:3] == ("qb", "q", "vdd")
    assert not any(name.startswith("k") and name.endswith("n") for name in devices)

    # Check the two sides use the same sizes
    for first, second in (("t1n", "t2n"), ("t1p", "t2p"), ("o1n", "o2n"), ("o1p", "o2p"), ("k1p", "k2p"),
                          ("c1n", "c2n"), ("c1p", "c2p"), ("idn", "ibn"), ("idp", "ibp")):
        assert devices[first][4:] == devices[second][4:]
    assert not re.search(r"\bm\s*=", LATCH.spice())


def test_keepers_stand_alone_over_gaps():
    devices = LATCH.drawing.devices
    nmos = [device for device in devices if device.model == NMOS]
    keepers = [device for device in devices if device.name in ("k1p", "k2p")]
    print(f"keepers at x = {[device.x for device in keepers]}")
    assert len(keepers) == 2

    # Check no n-channel device stands under a keeper and every other p-channel device has its partner below
    for device in keepers:
        assert not any(abs(other.x - device.x) < 0.5 for other in nmos)
    for device in devices:
        if device.model == PMOS and device not in keepers:
            partner = next(other for other in nmos if other.name == device.name[:-1] + "n")
            assert abs(partner.x - device.x) < 0.5


@pytest.mark.parametrize("changes, error", [
    ({"gate_length": 0.29}, "0.3 um or more"),
    ({"gate_length": 0.305}, "grid"),
    ({"inverter_n": 0.41}, "no model bin"),
    ({"output_p": 0.41}, "no model bin"),
    ({"keeper_p": 0.41}, "no model bin"),
    ({"pair_n": 0}, "both of its devices, or neither"),
    ({"pair_p": 0}, "both of its devices, or neither"),
    ({"kit": "nokit"}, "nokit"),
    ({"name": "Latch"}, "cell name"),
])
def test_bad_parameters_refused(changes, error):
    with pytest.raises((ParameterError, KitError), match=error):
        replace(LATCH, **changes)


@pytest.mark.parametrize("changes", [{"gate_length": 0.3}, {"gate_length": 0.5}, {"output_n": 1.68, "output_p": 4.64},
                                     {"keeper_p": 0}, {"pair_n": 0, "pair_p": 0},
                                     {"keeper_p": 0, "pair_n": 0, "pair_p": 0}])
def test_other_sizes_draw(changes):
    latch = replace(LATCH, name="latch_case", **changes)
    labels = re.findall(r"^label (\S+) .*\nport make (\d+)", latch.tcl(), re.M)
    names = sorted(device.name for device in latch.drawing.devices)
    print(f"{changes}: {len(names)} devices, labels {labels}")
    assert sorted(port for port, _ in labels) == sorted(latch.ports)
    assert any(name.startswith("k") for name in names) == bool(latch.keeper_p)
    assert any(name.startswith("c") for name in names) == bool(latch.pair_n)
