# Switch drivers and the switch pair they drive
from penvane.cells.switch_driver import SwitchDriver
from penvane.primitives.latch import Latch
from penvane.primitives.srd import SwingReducedDriver
from penvane.primitives.switch_pair import SwitchPair

SRD_1 = SwingReducedDriver(name="srd_1", weight=1)

SRD_32 = SwingReducedDriver(name="srd_32", weight=32)

# The 32 LSB switch pair, one finger of 32 unit widths
SWITCH_PAIR_32 = SwitchPair(name="switch_pair_32", width=13.44)

LATCH = Latch(name="latch", output_n=2.0, output_p=0.84, gate_p=0.84)

SWITCH_DRIVER_1 = SwitchDriver(name="switch_driver_1", latch=LATCH, driver=SRD_1)

SWITCH_DRIVER_32 = SwitchDriver(name="switch_driver_32", latch=LATCH, driver=SRD_32)
