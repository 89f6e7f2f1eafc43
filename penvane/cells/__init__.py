# Cells
from penvane.cells.unit_row import UNIT_ROW, UNIT_ROW_F2

CELLS = {cell.name: cell for cell in (UNIT_ROW, UNIT_ROW_F2)}
