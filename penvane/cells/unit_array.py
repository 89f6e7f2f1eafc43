# Unit array of the DAC
from penvane.cells.sizes import UNIT_LENGTH, UNIT_WIDTH
from penvane.primitives.centroid_array import CentroidArray

UNIT_ARRAY = CentroidArray(name="unit_array", rows=17, columns=17, sequence="hierarchical",
                           width=UNIT_WIDTH, length=UNIT_LENGTH)
