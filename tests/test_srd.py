# Swing-reduced driver parameter set and netlist
import re
from dataclasses import replace

import pytest

from penvane.cells.driver import SRD_1, SRD_32, srd_for
from penvane.cells.sizes import DRIVER_SIZES
from penvane.kit import KitError
from penvane.primitives.base import ParameterError
from penvane.primitives.srd import SwingReducedDriver


def instances(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("x"):
            name, drain, gate, source, body, model, width, length = line.split()
            found[name[1:]] = (drain, gate, source, body, model.removeprefix("sky130_fd_pr__"),
                               float(width[2:]), float(length[2:]))
    return found


def test_driver_topology():
    devices = instances(SRD_32.spice())
    print(f"srd_32: {sorted(devices)}")
    assert devices["m2"][:5] == ("out", "in", "vdd", "vdd", "pfet_01v8")
    assert devices["ms"][:5] == ("out", "in", "x", "vss", "nfet_01v8_lvt")
    assert devices["mb"][:5] == ("x", "vdd", "vss", "vss", "nfet_01v8_lvt")
    assert devices["m5"][:5] == ("vss", "inb", "out", "vdd", "pfet_01v8_hvt")

    # Check the native stack runs from the supply to the output with every gate at the supply
    stack = [devices[f"m3_{index}"] for index in range(1, SRD_32.holders + 1)]
    assert [device[4] for device in stack] == ["nfet_03v3_nvt"] * SRD_32.holders
    assert all(device[1] == "vdd" for device in stack)
    assert stack[0][0] == "vdd" and stack[-1][2] == "out"
    assert all(upper[2] == lower[0] for upper, lower in zip(stack, stack[1:]))
    assert not re.search(r"\bm\s*=", SRD_32.spice())


@pytest.mark.parametrize("weight", [1, 2, 4, 8, 16, 32])
def test_each_weight_draws_the_sizes_of_the_sizing_procedure(weight):
    driver = srd_for(weight)
    pull_up, pull_up_length, accelerator, accelerator_length = DRIVER_SIZES[weight]
    devices = instances(driver.spice())
    print(f"weight {weight}: m2 {devices['m2'][5:]}, m5 {devices['m5'][5:]}")
    assert devices["m2"][5:] == pytest.approx((pull_up, pull_up_length))
    assert devices["m5"][5:] == pytest.approx((accelerator, accelerator_length))
    assert driver.name == f"srd_{weight}" and driver.weight == weight


def test_sizes_given_to_a_driver_are_drawn():
    driver = srd_for(4, (0.84, 0.3, 0.42, 0.35))
    devices = instances(driver.spice())
    assert devices["m2"][5:] == pytest.approx((0.84, 0.3))
    assert devices["m5"][5:] == pytest.approx((0.42, 0.35))


@pytest.mark.parametrize("changes, error", [
    ({"weight": 0}, "weight"),
    ({"weight": 65}, "weight"),
    ({"holders": 0}, "holders"),
    ({"holders": 5}, "holders"),
    ({"holder_length": 0.91}, "no model bin"),
    ({"holder_length": 0.905}, "grid"),
    ({"limiter_length": 20.21}, "no model bin"),
    ({"accelerator_length": 0.145}, "grid"),
    ({"kit": "nokit"}, "nokit"),
])
def test_bad_parameters_refused(changes, error):
    with pytest.raises((ParameterError, KitError), match=error):
        replace(SRD_32, **changes)


@pytest.mark.parametrize("holders", [1, 2, 4])
def test_other_stacks_draw(holders):
    driver = replace(SRD_1, name=f"srd_h{holders}", holders=holders)
    devices = instances(driver.spice())
    assert len([name for name in devices if name.startswith("m3_")]) == holders
    labels = re.findall(r"^label (\S+) ", driver.tcl(), re.M)
    assert sorted(labels) == sorted(driver.ports)


def test_name_is_checked():
    with pytest.raises(ParameterError, match="cell name"):
        SwingReducedDriver(name="SRD")
