# DAC assembly
from penvane.dac.assembly import DAC8, Dac
