# Cells
from penvane.cells.decoder import BINARY_BUFFER, CLOCK_BUFFER, DECODER
from penvane.cells.current_cell import CASCODE_MIRROR, CURRENT_CELL, CURRENT_CELL_32, SWITCH_PAIR
from penvane.cells.driver import LATCH, SRD_1, SRD_32, SWITCH_DRIVER_1, SWITCH_DRIVER_32, SWITCH_PAIR_32
from penvane.cells.unit_array import UNIT_ARRAY
from penvane.cells.unit_row import UNIT_ROW, UNIT_ROW_F2

CELLS = {cell.name: cell for cell in (UNIT_ROW, UNIT_ROW_F2, CASCODE_MIRROR, SWITCH_PAIR, CURRENT_CELL,
                                      UNIT_ARRAY, SRD_1, SRD_32, SWITCH_PAIR_32, LATCH, SWITCH_DRIVER_1,
                                      SWITCH_DRIVER_32, CURRENT_CELL_32, DECODER, BINARY_BUFFER,
                                      CLOCK_BUFFER)}
