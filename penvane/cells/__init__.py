# Cells
from penvane.cells.decoder import BINARY_BUFFER, CLOCK_BUFFER, DECODER
from penvane.cells.current_cell import CASCODE_MIRROR, CURRENT_CELL, CURRENT_CELL_32, CURRENT_CELLS, SWITCH_PAIR
from penvane.cells.driver import (LATCH, SRD_1, SRD_32, SRDS, SWITCH_DRIVER_1, SWITCH_DRIVER_32, SWITCH_DRIVERS,
                                  SWITCH_PAIR_32, SWITCH_PAIRS)
from penvane.cells.unit_array import UNIT_ARRAY
from penvane.cells.unit_row import UNIT_ROW, UNIT_ROW_F2

# Every cell of the library, each weight's switch pair, driver, switch driver and current cell in weight order
CELLS = {cell.name: cell for cell in (UNIT_ROW, UNIT_ROW_F2, CASCODE_MIRROR, *CURRENT_CELLS.values(), UNIT_ARRAY,
                                      *SRDS.values(), *SWITCH_PAIRS.values(), LATCH, *SWITCH_DRIVERS.values(),
                                      DECODER, BINARY_BUFFER, CLOCK_BUFFER)}
