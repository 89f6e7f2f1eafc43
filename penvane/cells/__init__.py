# Cells
from penvane.cells.unit_row import UNIT_ROW

CELLS = {cell.name: cell for cell in (UNIT_ROW,)}
