# Thermometer decoder and the binary path
from penvane.cells.sizes import REFERENCE_N, REFERENCE_P
from penvane.primitives.gate_row import GateRow
from penvane.sizing.gates import DECODER as DECODER_GATES
from penvane.sizing.gates import INPUTS, OUTPUTS, Gate

DECODER = GateRow(name="decoder", gates=DECODER_GATES, inputs=INPUTS, outputs=OUTPUTS,
                  reference_n=REFERENCE_N, reference_p=REFERENCE_P)

# Give each binary bit an input inverter and an output NAND with its other input high, as a decoder
# path of two levels ending in a NAND2 has, so the binary latch inputs see a decoder output's drive
BITS = 5
BINARY_GATES = tuple(gate for bit in range(BITS) for gate in (
    Gate(f"i{bit}", "inv", (f"d{bit}",), f"x{bit}"),
    Gate(f"n{bit}", "nand2", (f"x{bit}", "vdd"), f"q{bit}"),
))

BINARY_BUFFER = GateRow(name="binary_buffer", gates=BINARY_GATES,
                        inputs=tuple(f"d{bit}" for bit in range(BITS)),
                        outputs=tuple(f"q{bit}" for bit in range(BITS)),
                        reference_n=REFERENCE_N, reference_p=REFERENCE_P)

# Two reference inverters carry the clock for the static benches, where it is held high. They must be
# sized up to drive the twelve latch clock inputs before the clocked benches run.
CLOCK_BUFFER = GateRow(name="clock_buffer",
                       gates=(Gate("first", "inv", ("clk",), "clkb"), Gate("second", "inv", ("clkb",), "clko")),
                       inputs=("clk",), outputs=("clko",), reference_n=REFERENCE_N, reference_p=REFERENCE_P)
