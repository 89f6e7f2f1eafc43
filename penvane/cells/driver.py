# Switch drivers and the switch pairs they drive, one of each for every weight of the DAC
from dataclasses import replace

from penvane.cells.sizes import DRIVER_SIZES
from penvane.cells.switch_driver import SwitchDriver
from penvane.primitives.latch import Latch
from penvane.primitives.srd import SwingReducedDriver
from penvane.primitives.switch_pair import SwitchPair

# Weights of the DAC's sources (LSB) and the switch width of one LSB (um)
WEIGHTS = (1, 2, 4, 8, 16, 32)
SWITCH_WIDTH = 0.42

# The 1 LSB switch pair, unpadded, because pads on its gates slowed the real 1 LSB cell to 10 ns to 18 ns
SWITCH_PAIR = SwitchPair(name="switch_pair", pads=0)


def pair_for(weight):
    """The switch pair of one weight, the 1 LSB pair widened to weight times the unit width."""
    if weight == 1:
        return SWITCH_PAIR
    return replace(SWITCH_PAIR, name=f"switch_pair_{weight}", width=round(weight * SWITCH_WIDTH, 2))


def srd_for(weight, sizes=None):
    """The swing-reduced driver of one weight, at the sizes of the driver sizing procedure unless given."""
    pull_up, pull_up_length, accelerator, accelerator_length = sizes or DRIVER_SIZES[weight]
    return SwingReducedDriver(name=f"srd_{weight}", weight=weight, pull_up_width=pull_up,
                              pull_up_length=pull_up_length, accelerator_width=accelerator,
                              accelerator_length=accelerator_length)


LATCH = Latch(name="latch")


def switch_driver_for(weight, driver=None, latch=LATCH):
    """The latch and the two drivers of one weight's switch pair."""
    return SwitchDriver(name=f"switch_driver_{weight}", latch=latch, driver=driver or srd_for(weight))


SWITCH_PAIRS = {weight: pair_for(weight) for weight in WEIGHTS}
SRDS = {weight: srd_for(weight) for weight in WEIGHTS}
SWITCH_DRIVERS = {weight: switch_driver_for(weight) for weight in WEIGHTS}

SRD_1 = SRDS[1]
SRD_32 = SRDS[32]
SWITCH_PAIR_32 = SWITCH_PAIRS[32]
SWITCH_DRIVER_1 = SWITCH_DRIVERS[1]
SWITCH_DRIVER_32 = SWITCH_DRIVERS[32]
