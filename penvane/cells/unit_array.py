# Unit array of the DAC
from penvane.primitives.centroid_array import CentroidArray

UNIT_ARRAY = CentroidArray(name="unit_array", rows=17, columns=17, sequence="hierarchical")
