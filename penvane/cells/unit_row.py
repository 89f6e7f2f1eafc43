# Unit rows
from penvane.primitives.unit_device import UnitDevice

UNIT_ROW = UnitDevice(name="unit_row", device="nfet_01v8_lvt", width=1.5, length=6.0,
                      fingers=1, count=4, dummies=1)

# Same unit area in two fingers, for the sizing study
UNIT_ROW_F2 = UnitDevice(name="unit_row_f2", device="nfet_01v8_lvt", width=0.75, length=6.0,
                         fingers=2, count=4, dummies=1)
