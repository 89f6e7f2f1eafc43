# Unit rows
from penvane.cells.sizes import UNIT_LENGTH, UNIT_WIDTH
from penvane.primitives.unit_device import UnitDevice

UNIT_ROW = UnitDevice(name="unit_row", device="nfet_01v8_lvt", width=UNIT_WIDTH, length=UNIT_LENGTH,
                      fingers=1, count=4, dummies=1)

# Same unit area in two fingers, for the sizing study
UNIT_ROW_F2 = UnitDevice(name="unit_row_f2", device="nfet_01v8_lvt", width=UNIT_WIDTH / 2,
                         length=UNIT_LENGTH, fingers=2, count=4, dummies=1)
