# Unit row
from penvane.primitives.unit_device import UnitDevice

UNIT_ROW = UnitDevice(name="unit_row", device="nfet_01v8_lvt", width=1.5, length=6.0,
                      fingers=1, count=4, dummies=1)
