# DAC assembly
from dataclasses import dataclass

from penvane.cells import (BINARY_BUFFER, CASCODE_MIRROR, CLOCK_BUFFER, DECODER, SWITCH_DRIVERS, SWITCH_PAIRS,
                           UNIT_ARRAY)
from penvane.cells.driver import SWITCH_WIDTH
from penvane.cells.switch_driver import SwitchDriver
from penvane.kit import DEFAULT_KIT, Kit
from penvane.primitives.base import NAME, ParameterError, Transistor, check_grid, render
from penvane.primitives.cascode_mirror import CascodeMirror
from penvane.primitives.centroid_array import CentroidArray
from penvane.primitives.gate_row import GateRow
from penvane.primitives.sequences import unary_sources

# Segmentation of the 8-bit code
UNARY_COUNT = 7
UNARY_WEIGHT = 32
BINARY_WEIGHTS = (16, 8, 4, 2, 1)
BITS = 8

# Nets of the top cell
GATE = "iref"
CLOCK = "clkbuf"


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str


def listed(numbers):
    words = [str(value) for value in numbers]
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def connect(cell, nets):
    """Nets of an instance in the order of the cell's ports."""
    missing = [port for port in cell.ports if port not in nets]
    if missing:
        raise ParameterError(f"{cell.name}: no net for {', '.join(missing)}")
    return tuple(nets[port] for port in cell.ports)


@dataclass(frozen=True)
class Dac:
    """Segmented current-steering DAC: unary sources on a thermometer decoder, binary sources on buffers.

    The array's unary sources are switched in the order they are listed, so the k-th takes
    thermometer output k, and the binary source of weight 2^j takes bit j of the code.
    """

    name: str
    array: CentroidArray
    mirror: CascodeMirror
    switch_width: float
    pairs: tuple
    drivers: tuple
    decoder: GateRow
    binary_buffer: GateRow
    clock_buffer: GateRow
    kit: str = DEFAULT_KIT

    def __post_init__(self):
        if not NAME.match(self.name):
            raise ParameterError(f"cell name {self.name!r} must be lower case letters, digits and _")
        self.validate(Kit(self.kit))

    def validate(self, kit):
        parts = (self.array, self.mirror, *self.pairs, *self.drivers, self.decoder,
                 self.binary_buffer, self.clock_buffer)
        if any(part.kit != self.kit for part in parts):
            raise ParameterError("every part and the DAC must use one kit")

        # Check the sources and units of the array
        weights = sorted((source.weight for source in self.array.sources), reverse=True)
        expected = [UNARY_WEIGHT] * UNARY_COUNT + list(BINARY_WEIGHTS)
        if weights != expected:
            raise ParameterError(f"the array holds sources of {', '.join(map(str, weights))} units, the DAC "
                                 f"needs {UNARY_COUNT} of {UNARY_WEIGHT} and {listed(BINARY_WEIGHTS)}")
        if self.array.references != self.mirror.references:
            raise ParameterError(f"the array holds {self.array.references} reference units, the mirror "
                                 f"{self.mirror.references}")
        array_unit = (self.array.device, self.array.width, self.array.length)
        mirror_unit = (self.mirror.unit_device, self.mirror.unit_width, self.mirror.unit_length)
        if array_unit != mirror_unit:
            raise ParameterError(f"the array unit {array_unit} differs from the mirror unit {mirror_unit}")

        # Check the switch pairs
        check_grid(switch_width=self.switch_width)
        names = [part.name for part in {id(part): part for part in parts}.values()]
        if len(set(names)) != len(names) or self.name in names:
            raise ParameterError("two parts or a part and the DAC share a cell name")
        for weight in sorted(set(weights)):
            matches = [pair for pair in self.pairs if abs(pair.width - weight * self.switch_width) < 1e-6]
            if len(matches) != 1:
                raise ParameterError(f"{len(matches)} switch pairs of width {weight * self.switch_width:g} um "
                                     f"for the {weight} LSB sources, expected one")

        # Check the drivers, one sized for each weight, and the logic
        for driver in self.drivers:
            if not isinstance(driver, SwitchDriver):
                raise ParameterError(f"{driver.name} is not a switch driver")
        for weight in sorted(set(weights)):
            matches = [driver for driver in self.drivers if driver.driver.weight == weight]
            if len(matches) != 1:
                raise ParameterError(f"{len(matches)} switch drivers sized for {weight} LSB, expected one")
        extra = sorted({driver.driver.weight for driver in self.drivers} - set(weights))
        if extra:
            raise ParameterError(f"switch drivers sized for {listed(extra)} LSB, which no source has")
        for cell, inputs, outputs in ((self.decoder, BITS - len(BINARY_WEIGHTS), UNARY_COUNT),
                                      (self.binary_buffer, len(BINARY_WEIGHTS), len(BINARY_WEIGHTS)),
                                      (self.clock_buffer, 1, 1)):
            if len(cell.inputs) != inputs or len(cell.outputs) != outputs:
                raise ParameterError(f"{cell.name} has {len(cell.inputs)} inputs and {len(cell.outputs)} "
                                     f"outputs, expected {inputs} and {outputs}")

    @property
    def ports(self):
        bits = tuple(f"d{bit}" for bit in reversed(range(BITS)))
        return bits + ("clk", "iref", "outp", "outn", "vdda", "vddd", "vss")

    def title(self):
        return (f"{self.name}: {BITS}-bit segmented current-steering DAC, {UNARY_COUNT} unary sources of "
                f"{UNARY_WEIGHT} LSB and binary sources of {listed(BINARY_WEIGHTS)} LSB, "
                f"{self.array.sequence} sequence")

    def unary(self):
        return unary_sources(self.array.sources)

    def binary(self):
        return [source for source in self.array.sources if source not in self.unary()]

    def pair(self, weight):
        return next(pair for pair in self.pairs if abs(pair.width - weight * self.switch_width) < 1e-6)

    def driver(self, weight):
        return next(driver for driver in self.drivers if driver.driver.weight == weight)

    def inputs(self):
        """Net that drives the switch driver of every source."""
        nets = {source.name: f"t{index}" for index, source in enumerate(self.unary(), 1)}
        nets |= {source.name: f"q{source.weight.bit_length() - 1}" for source in self.binary()}
        return nets

    def bias(self):
        """Reference cascodes, bias unit, PMOS mirror and the replica stack of the cascode gate."""
        mirror = self.mirror
        cascode = (mirror.cascode_device, mirror.cascode_width, mirror.cascode_length)
        references = self.array.nets[-self.array.references:]
        devices = [Transistor(f"cr{index}", cascode[0], GATE, "vcas", reference, "vss", *cascode[1:])
                   for index, reference in enumerate(references, 1)]
        devices.append(Transistor("ubias", mirror.unit_device, "pbias", GATE, "vss", "vss", mirror.unit_width,
                                  mirror.unit_length))
        for name, drain in (("p1", "pbias"), ("p2", "vcas")):
            devices.append(Transistor(name, mirror.bias_device, drain, "pbias", "vdda", "vdda", mirror.bias_width,
                                      mirror.bias_length))
        for index in range(1, mirror.replicas + 1):
            drain = "vcas" if index == 1 else f"s{index - 1}"
            source = "vss" if index == mirror.replicas else f"s{index}"
            devices.append(Transistor(f"n{index}", mirror.cascode_device, drain, "vcas", source, "vss",
                                      mirror.cascode_width, mirror.replica_length))
        return devices

    def cascode(self, source):
        """One cascode of the unit size for each unit of a source, written as one instance with m = weight.

        The cascodes share one mismatch draw, which moves the source current far less than a unit's
        draw does, and the netlist stays small enough for the linearity sweeps.
        """
        mirror = self.mirror
        return Transistor(f"c_{source.name}", mirror.cascode_device, f"cs_{source.name}", "vcas", source.name,
                          "vss", mirror.cascode_width, mirror.cascode_length)

    def sources(self):
        """Cascodes, switch pair and driver of every source, unary sources first."""
        inputs = self.inputs()
        unary = self.unary()
        entries = []
        for source in unary + self.binary():
            pair = self.pair(source.weight)
            driver = self.driver(source.weight)
            gates = {"gp": f"gp_{source.name}", "gn": f"gn_{source.name}"}
            switch = Instance(f"switch_{source.name}", connect(pair, {
                "outp": "outp", "outn": "outn", "cs": f"cs_{source.name}", "vss": "vss"} | gates), pair.name)
            drive = Instance(f"driver_{source.name}", connect(driver, {
                "d": inputs[source.name], "clk": CLOCK, "vdd": "vddd", "vss": "vss"} | gates), driver.name)
            entries.append({"name": source.name, "weight": source.weight, "cascode": self.cascode(source),
                            "switch": switch, "driver": drive})
        return entries

    def logic(self):
        """Decoder on the three MSBs, the binary buffer on the rest and the clock buffer."""
        msbs = [f"d{bit}" for bit in reversed(range(len(BINARY_WEIGHTS), BITS))]
        decoder = dict(zip(self.decoder.inputs, msbs))
        decoder |= {port: f"t{index}" for index, port in enumerate(self.decoder.outputs, 1)}
        binary = {port: f"d{bit}" for bit, port in enumerate(self.binary_buffer.inputs)}
        binary |= {port: f"q{bit}" for bit, port in enumerate(self.binary_buffer.outputs)}
        clock = {self.clock_buffer.inputs[0]: "clk", self.clock_buffer.outputs[0]: CLOCK}
        supplies = {"vdd": "vddd", "vss": "vss"}
        return [Instance("decoder", connect(self.decoder, decoder | supplies), self.decoder.name),
                Instance("binary", connect(self.binary_buffer, binary | supplies), self.binary_buffer.name),
                Instance("clock", connect(self.clock_buffer, clock | supplies), self.clock_buffer.name)]

    def subcircuits(self):
        """Every cell the DAC instantiates, each once, in the order of first use."""
        weights = sorted({source.weight for source in self.array.sources}, reverse=True)
        cells = [self.array, *(self.pair(weight) for weight in weights), *(self.driver(weight) for weight in weights),
                 self.decoder, self.binary_buffer, self.clock_buffer]
        unique = {}
        for cell in cells:
            unique.setdefault(cell.name, cell)
        return list(unique.values())

    def context(self):
        array = {net: net for net in self.array.nets} | {"g": GATE, "vss": "vss"}
        return {"title": self.title(), "name": self.name, "ports": self.ports,
                "subcircuits": [cell.spice() for cell in self.subcircuits()],
                "array": Instance("array", connect(self.array, array), self.array.name),
                "bias": self.bias(), "sources": self.sources(), "logic": self.logic()}

    def spice(self):
        return render("dac8.spice.j2", self.context())


DAC8 = Dac(name="dac8", array=UNIT_ARRAY, mirror=CASCODE_MIRROR, switch_width=SWITCH_WIDTH,
           pairs=tuple(SWITCH_PAIRS.values()), drivers=tuple(SWITCH_DRIVERS.values()), decoder=DECODER,
           binary_buffer=BINARY_BUFFER, clock_buffer=CLOCK_BUFFER)
