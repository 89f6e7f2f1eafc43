# Cells
from penvane.cells.current_cell import CASCODE_MIRROR, CURRENT_CELL, SWITCH_PAIR
from penvane.cells.driver import LATCH, SRD_1, SRD_32, SWITCH_PAIR_32
from penvane.cells.unit_array import UNIT_ARRAY
from penvane.cells.unit_row import UNIT_ROW, UNIT_ROW_F2

CELLS = {cell.name: cell for cell in (UNIT_ROW, UNIT_ROW_F2, CASCODE_MIRROR, SWITCH_PAIR, CURRENT_CELL,
                                      UNIT_ARRAY, SRD_1, SRD_32, SWITCH_PAIR_32, LATCH)}
